#!/usr/bin/env python3
"""Model bench: block runs at the corner, their parameter file, then the link model on it."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gangtrack import cputime, waves  # noqa: E402
from model import blocks, extract, pi_table, spice  # noqa: E402

# Block runs at once. MODEL_BLOCK_JOBS lowers it for hand runs on a shared machine.
JOBS = 4
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")


def link_model(params_file, folder):
    """Figures of the link model run on the parameter file, as printed by it."""
    if not (ROOT / "model" / "run.py").exists():
        raise spice.SimulationError("model/run.py, the link model, is not in the tree")
    before = spice.children_cpu()
    result = subprocess.run([sys.executable, "-m", "model.run", "--params", str(params_file)], cwd=ROOT,
                            capture_output=True, text=True)
    (folder / "link_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"the link model failed (exit {result.returncode}), see link_model.log")
    return parse_figures(result.stdout), spice.children_cpu() - before


def block_jobs(environment):
    text = environment.get("MODEL_BLOCK_JOBS", str(JOBS))
    if not text.strip().isdigit() or int(text) < 1:
        raise spice.SimulationError(f"MODEL_BLOCK_JOBS is {text!r}, not a count of runs")
    return int(text)


def parse_figures(text):
    """Figures printed as name = number, one a line; comment lines are skipped and a repeated name fails."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise spice.SimulationError(f"the link model printed an unreadable line: {line.strip()!r}")
        if match.group(1) in figures:
            raise spice.SimulationError(f"the link model printed {match.group(1)} twice")
        figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise spice.SimulationError("the link model printed no figures")
    return figures


def main():
    corner = spice.Corner.from_signoff()
    corner.folder.mkdir(parents=True, exist_ok=True)
    cputime.record_at_exit(corner.folder, "model")
    results = blocks.measure_blocks(corner, block_jobs(os.environ))
    params = blocks.parameters(corner, results, "python3 benches/model_bench.py under signoff")
    params_file = corner.folder / "params.json"
    params_file.write_text(blocks.json.dumps(params, indent=1) + "\n")
    (corner.folder / "cursors.txt").write_text("\n".join(blocks.cursor_lines(params)) + "\n")

    _, cursors = blocks.cursor_table(params)
    for tap, value in cursors.items():
        print(f"cursor_h{'m' if tap < 0 else ''}{abs(tap)}_mv = {value * 1e3:.3f}")
    print("\n".join(blocks.figure_lines(results)))
    block_cpu = sum(cpu for _, _, cpu in results.values())

    figures, model_cpu = link_model(params_file, corner.folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"blocks_cpu_s = {block_cpu:.1f}")
    print(f"link_process_cpu_s = {model_cpu:.1f}")
    print(f"cpu_minutes = {(block_cpu + model_cpu) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, extract.ExtractError, pi_table.TableError, waves.WaveError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
