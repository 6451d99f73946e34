#!/usr/bin/env python3
# ==============================================================================
# plot_dnl.py  MSB-transition DNL plot from whole-bench run logs
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import linearity  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the trimmed and untrimmed MSB-transition DNL.")
    parser.add_argument("logs", nargs="+", help="run.log files of the whole bench")
    parser.add_argument("--title", required=True, help="plot title, naming the run")
    parser.add_argument("--out", required=True, help="PNG file to write")
    args = parser.parse_args(argv)

    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    edges = np.arange(1, 16) * 64

    for index, log in enumerate(args.logs):
        transfers = linearity.transfer_lines(Path(log).read_text(), ("trim", "raw"), log)
        for label, style in (("raw", ":"), ("trim", "-")):
            points = transfers[label]
            if not points:
                raise SystemExit(f"ERROR: {log}: no {label} transfer lines")
            codes = sorted(points)
            dnl = linearity.msb_transitions(codes, [points[c] for c in codes])
            name = ("untrimmed" if label == "raw" else "trimmed") if index == 0 else None
            axis.plot(edges, dnl, style, marker="o", markersize=3, color=f"C{index}", label=name)

    axis.axhline(0.5, color="grey", linewidth=0.8)
    axis.axhline(-0.5, color="grey", linewidth=0.8)
    axis.set_xlabel("code at the MSB transition")
    axis.set_ylabel("DNL (LSB)")
    axis.set_title(args.title, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
