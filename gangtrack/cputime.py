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


def run_child(command, cwd, log):
    """Run command in cwd with its output into the open file log; return its exit code and the user plus system
    seconds of that child alone. Reading RUSAGE_CHILDREN around the call would also count any other child that
    ended meanwhile, as one run in a thread of a pool does."""
    import subprocess

    process = subprocess.Popen(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime
