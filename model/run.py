"""Model figures of one corner from its parameter file."""

import argparse
import os
import sys
import time

# The model makes no BLAS call that a pool of threads would speed up, and an idle pool still spins.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from model.cdr import choose_weights, common_weights, corner_figures  # noqa: E402
from model.lane_model import ParameterError, load_params  # noqa: E402
from model.stateye import StatEye  # noqa: E402

INTEGERS = {"lock_code", "pd_up_weight", "pd_dn_weight", "cp_up", "cp_dn", "tap_code", "level_code",
            "common_pd_up_weight", "common_pd_dn_weight"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file of one corner (JSON)")
    parser.add_argument("--lock-words", type=int, default=31250,
                        help="words of the cold-start lock run (32 UI each)")
    parser.add_argument("--also", nargs="+", default=[], metavar="FILE",
                        help="parameter files of other corners for one common pair of PD weights")
    args = parser.parse_args(argv)
    start = time.process_time()
    try:
        params = load_params(args.params)
        others = [load_params(path) for path in args.also]
    except ParameterError as error:
        print("error: %s" % error, file=sys.stderr)
        return 2

    eye = StatEye(params)
    weights = choose_weights(params, eye)
    figures = corner_figures(params, lock_words=args.lock_words, eye=eye, weights=weights)
    if others:
        corner_scores = [weights["scores"]] + [choose_weights(other, StatEye(other))["scores"]
                                               for other in others]
        up, down, scores = common_weights(corner_scores)
        figures["common_pd_up_weight"] = up
        figures["common_pd_dn_weight"] = down
        figures["common_probe_ber_log10_worst"] = max(scores)
    print("# corner %s, %s" % (params["corner"], params.get("generated_by", "source not stated")))
    print("# BER and jitter tolerance are model estimates with %.0f fs rms random jitter and "
          "%.2f mV rms input noise; BER below 1e-20 is printed as -20"
          % (params["noise"]["rj_rms_s"] * 1e15, params["noise"]["input_noise_rms_v"] * 1e3))
    for name, value in figures.items():
        print("%s = %d" % (name, value) if name in INTEGERS else "%s = %.4g" % (name, value))
    print("model_cpu_s = %.1f" % (time.process_time() - start))
    return 0


if __name__ == "__main__":
    sys.exit(main())
