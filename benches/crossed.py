#!/usr/bin/env python3
"""Block benches at the crossed corners that the specification's ranges allow, outside CI."""

import argparse
import concurrent.futures
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/gangtrack.toml"

CROSSINGS = {
    "ss_cold": ("ss", {"temp": 0}),
    "ff_hot_low": ("ff", {"temp": 105, "vdd": 0.665}),
    "ss_passives_low": ("ss", {"res_scale": 0.85, "cap_scale": 0.85}),
    "ff_passives_high": ("ff", {"res_scale": 1.15, "cap_scale": 1.15}),
}
BENCHES = ["channel", "ctle", "assist", "pi", "slicer"]

def run_bench(bench, log_folder):
    """Every crossing of one bench in turn, each in its own run folder so that its decks and logs stay."""
    results = []
    for name, (corner, settings) in CROSSINGS.items():
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(log_folder / f"{bench}_{name}")]
        for key, value in settings.items():
            command += ["--at", f"{key}={value}"]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output = done.stdout + done.stderr
        (log_folder / f"{bench}_{name}.log").write_text(output)
        results.append((name, done.returncode, output))
    return bench, results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()
    log_folder = ROOT / "build" / "crossed"
    log_folder.mkdir(parents=True, exist_ok=True)

    benches = [bench for bench in args.benches.split(",") if bench]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        done = list(pool.map(lambda bench: run_bench(bench, log_folder), benches))

    status = 0
    for bench, results in done:
        for name, code, output in results:
            print(f"== {bench} at {name} (signoff sim exit {code})")
            print(output.rstrip())
            status |= code != 0
    print("crossed: logs in build/crossed")
    return status


if __name__ == "__main__":
    sys.exit(main())
