"""CPU time of a bench or test run, recorded for the CI's account of where the minutes go."""

import atexit
import json
import os
import pathlib
import resource

RECORD = "cpu_seconds.json"


def used_seconds():
    """User plus system time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def write(folder, bench, corner=None):
    """Write the record of this process into folder now."""
    record = {"bench": bench, "corner": corner or os.environ.get("SIGNOFF_CORNER", "none"),
              "seconds": used_seconds()}
    path = pathlib.Path(folder) / RECORD
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record) + "\n")
    return path


def record_at_exit(folder, bench, corner=None):
    """Write the record when the process ends, whatever the way it ends."""
    atexit.register(write, folder, bench, corner)
