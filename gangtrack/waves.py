"""Waveforms from ngspice wrdata files."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that cannot be used as written."""


class Waves(dict):
    """Vectors of one wrdata file by lower-case name, with the shared time axis as .time."""

    def __init__(self, time, vectors):
        super().__init__(vectors)
        self.time = time

    def __missing__(self, name):
        if isinstance(name, str) and name.lower() in self:
            return self[name.lower()]
        raise WaveError(f"no vector {name!r}; the file has {', '.join(self) or 'none'}")


def read_wrdata(path, names=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames, and require the named vectors."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror})") from error

    lines = text.splitlines()
    numbers = [number for number, line in enumerate(lines, 1) if line.strip()]
    if not numbers:
        raise WaveError(f"{path}: empty file")
    header = [name.lower() for name in lines[numbers[0] - 1].split()]
    rows = [(number, lines[number - 1]) for number in numbers[1:]]
    _check_header(path, header)
    if not rows:
        raise WaveError(f"{path}: header only, no data rows")

    table = _parse_rows(path, rows, len(header))
    time = table[:, 0]
    _check_time(path, time, rows)

    waves = Waves(time, {name: table[:, column] for column, name in enumerate(header[1:], 1)})
    missing = [name for name in names if name.lower() not in waves]
    if missing:
        raise WaveError(f"{path}: missing vector(s) {', '.join(missing)}; the file has {', '.join(waves)}")
    return waves


def _check_header(path, header):
    if header[0] != "time":
        raise WaveError(f"{path}: first column is {header[0]!r}, not time (a transient written with wr_vecnames is needed)")
    if len(header) < 2:
        raise WaveError(f"{path}: no vectors beside time")

    # Without wr_singlescale ngspice repeats the time column before every vector.
    if "time" in header[1:]:
        raise WaveError(f"{path}: time appears more than once (written without wr_singlescale)")
    if len(set(header)) != len(header):
        raise WaveError(f"{path}: a vector name appears twice in the header")


def _parse_rows(path, rows, width):
    try:
        table = np.loadtxt([line for _, line in rows], dtype=float, comments=None, ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape[1] != width:
        _diagnose_rows(path, rows, width)

    finite = np.isfinite(table)
    if not finite.all():
        row = int(np.argmin(finite.all(axis=1)))
        raise WaveError(f"{path}:{rows[row][0]}: NaN or infinite value")
    return table


def _diagnose_rows(path, rows, width):
    for number, line in rows:
        fields = line.split()
        if len(fields) != width:
            raise WaveError(f"{path}:{number}: {len(fields)} fields where the header has {width}")
        for field in fields:
            try:
                float(field)
            except ValueError:
                raise WaveError(f"{path}:{number}: {field!r} is not a number") from None
    raise WaveError(f"{path}: data rows cannot be read as numbers")


def _check_time(path, time, rows):
    steps = np.diff(time)
    if (steps < 0).any():
        row = int(np.argmax(steps < 0)) + 1
        raise WaveError(f"{path}:{rows[row][0]}: time runs backwards ({time[row - 1]:g} then {time[row]:g})")
    if time[-1] <= time[0]:
        raise WaveError(f"{path}: time does not advance")
