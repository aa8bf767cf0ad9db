"""The channel ladder that every run of one bench invocation includes."""

import dataclasses
import os
import pathlib

from gangtrack import rlgc

ROOT = pathlib.Path(__file__).resolve().parent.parent
VARIABLE = "GANGTRACK_CHANNEL"
DEFAULT = "channel/channel.sp"


class ChannelError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Channel:
    name: str
    path: pathlib.Path
    line: rlgc.Line


def file_of(name):
    """The generated ladder of a named set of line constants."""
    if name not in rlgc.LINES:
        raise ChannelError(f"no line constants named {name!r} in gangtrack/rlgc.py")
    return ROOT / "channel" / ("channel.sp" if name == "base" else f"channel_{name}.sp")


def selected(environment=None):
    """The ladder named by GANGTRACK_CHANNEL, a path relative to the repository.

    Only a ladder generated from a named set of constants is taken, because the model's channel block
    compares it with that set's closed-form line. Anything else fails, never falls back to the default.
    """
    environment = os.environ if environment is None else environment
    value = environment.get(VARIABLE, DEFAULT)
    if not value.strip():
        raise ChannelError(f"{VARIABLE} is set but empty")
    path = (ROOT / value).resolve()
    known = {file_of(name).resolve(): name for name in rlgc.LINES}
    if path not in known:
        names = ", ".join(str(item.relative_to(ROOT)) for item in known)
        raise ChannelError(f"{VARIABLE}={value} is not a generated channel ladder (known: {names})")
    if not path.is_file():
        raise ChannelError(f"{VARIABLE}={value}: {path} does not exist, run channel/gen_channel.py")
    name = known[path]
    return Channel(name, path, rlgc.LINES[name])
