#!/usr/bin/env python3
# ==========================================================================
#  plot_linearity.py -- datasheet plot of the flip-rate deviation
# ==========================================================================
"""Plot the deviation of each flip rate from the least-squares gain.

Reads the post.log that the linearity bench leaves in each corner's run
folder (lines 'rate_khz_at_NNNna = F') and writes one PNG.
"""

import argparse
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import gainfit  # noqa: E402


def read_rates(path):
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"rate_khz_at_(\d+)na = (\S+)\s*", line)
            if match:
                found[float(match[1]) * 1e-9] = float(match[2]) * 1e3
    if len(found) < 2:
        raise ValueError(f"{path}: fewer than two rates")
    currents = sorted(found)
    return currents, [found[current] for current in currents]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output")
    parser.add_argument("logs", nargs="+", help="CORNER=PATH of post.log")
    args = parser.parse_args(argv)

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for word in args.logs:
        corner, _, path = word.partition("=")
        try:
            currents, rates = read_rates(path)
        except (OSError, ValueError) as error:
            print(f"plot_linearity: {error}", file=sys.stderr)
            return 1
        gain = gainfit.gain_through_zero(currents, rates)
        deviation = [100 * (rate - gain * current) / (gain * current) for current, rate in zip(currents, rates)]
        axes.semilogx([current * 1e6 for current in currents], deviation, marker="o", label=corner)

    axes.axhspan(-1, 1, color="0.9", label="limit")
    axes.set_xlabel("input current (uA), high range")
    axes.set_ylabel("deviation (% of reading)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
