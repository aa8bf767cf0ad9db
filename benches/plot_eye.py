#!/usr/bin/env python3
"""Sampled eye of a lane run: summer outputs around each data slicer's sampling instant."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gangtrack import measure, prbs, waves  # noqa: E402

WAYS = 4
UI = 62.5e-12


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="lane run folder holding lane.dat")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--skip", type=float, default=2e-9, help="start-up time left out, s")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", default=str(ROOT / "doc" / "lane_eye_tt.png"))
    args = parser.parse_args()

    folder = pathlib.Path(args.folder)
    names = []
    for way in range(WAYS):
        names += [f"v(xrx.s{way}p)", f"v(xrx.s{way}n)", f"v(xrx.sclk{way})"]
    data = waves.read_wrdata(folder / "lane.dat", names)
    time = data.time
    sent = prbs.prbs7(4096)

    figure, axes = plt.subplots(1, WAYS, figsize=(10, 3.2), sharey=True)
    for way, axis in enumerate(axes):
        differential = data[f"v(xrx.s{way}p)"] - data[f"v(xrx.s{way}n)"]
        instants = measure.sampling_instants(time, data[f"v(xrx.sclk{way})"], args.vdd)
        instants = instants[(instants > args.skip) & (instants < time[-1] - UI)]
        samples = measure.sample_at(time, differential, instants)
        offset = measure.best_offset(samples, sent, way)
        index = measure.bit_indices(way, instants.size, offset)

        # Traces from two UI before to one UI after each sampling instant, coloured by the bit sent
        window = np.linspace(-2 * UI, UI, 121)
        for instant, bit in zip(instants, sent[index]):
            trace = np.interp(instant + window, time, differential)
            axis.plot(window * 1e12, trace * 1e3, color="tab:blue" if bit else "tab:red", alpha=0.25, linewidth=0.7)
        axis.axvline(0, color="black", linewidth=0.8)
        axis.set_title(f"way {way}")
        axis.set_xlabel("time to sampling (ps)")
    axes[0].set_ylabel("summer output, outp - outn (mV)")
    figure.suptitle(args.title or f"Sampled eye at the data slicers ({folder.name})", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
