#!/usr/bin/env python3
"""Yosys synthesis check of the logic: fails on latches, multiple drivers and unknown modules."""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["gt_deser.sv", "gt_cdr.sv", "gt_trim.sv", "gt_adapt.sv", "gt_prbs.sv", "gt_seq.sv",
           "gt_regs.sv", "gt_logic.sv"]

BAD_LINE = re.compile(r"latch|multiple (conflicting )?drivers|conflicting driver|driven by (more|multiple)"
                      r"|unknown module|module .* not found|not part of the design|undefined module",
                      re.IGNORECASE)
CELL_LINE = re.compile(r"^\s+(\d+)\s+(\$_\w+)\s*$")


def problems_in(log_text):
    found = []
    for line in log_text.splitlines():
        lowered = line.lower()
        if ("warning" in lowered or "error" in lowered) and BAD_LINE.search(line):
            found.append(line.strip())
        if re.search(r"\$_DLATCH|\$dlatch|\$_SR_", line):
            found.append(line.strip())
    return found


def cell_count(log_text):
    cells = {}
    for line in log_text.splitlines():
        if line.startswith("==="):
            cells = {}
        match = CELL_LINE.match(line)
        if match:
            cells[match.group(2)] = int(match.group(1))
    return cells


def synthesise(files, top, work):
    if shutil.which("yosys") is None:
        raise RuntimeError("yosys is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    script = work / "synth.ys"
    # Latches, drivers and modules are all found ahead of ABC, which took 90 of the check's 100 s.
    script.write_text("read_slang %s --top %s\nsynth -top %s -noabc\ncheck -assert\nstat\n"
                      % (" ".join(str(f) for f in files), top, top))
    log = work / "synth.log"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)],
                            capture_output=True, text=True)
    text = log.read_text() if log.exists() else ""
    text += result.stdout + result.stderr
    problems = problems_in(text)
    if result.returncode != 0:
        problems.append("yosys exited with %d" % result.returncode)
    return problems, cell_count(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--top", default="gt_logic")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "synth")
    parser.add_argument("files", nargs="*", type=pathlib.Path)
    arguments = parser.parse_args()
    files = arguments.files or [ROOT / "rtl" / name for name in SOURCES]
    for path in files:
        if not path.exists():
            print("missing source %s" % path, file=sys.stderr)
            return 2
    problems, cells = synthesise(files, arguments.top, arguments.work)
    for line in problems:
        print("synth problem: %s" % line)
    total = sum(cells.values())
    print("synth_cells = %d" % total)
    print("synth_problems = %d" % len(problems))
    if not cells:
        print("no cell statistics in the Yosys log", file=sys.stderr)
        return 1
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
