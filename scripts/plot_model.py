#!/usr/bin/env python3
# ==============================================================================
# plot_model.py  INL and DNL plot from model-bench logs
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

LABELS = {"raw": "before trim (code 16)", "trim": "after trim"}


def read_transfers(path):
    """{label: (codes, values)} from the transfer lines of a model-bench log."""
    points = {label: {} for label in LABELS}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "transfer" and fields[1] in points:
            points[fields[1]][int(fields[2])] = float(fields[3])
    for label, values in points.items():
        if sorted(values) != list(range(1024)):
            raise ValueError(f"{path}: the {label} transfer holds {len(values)} codes, not 1024")
    return {label: (np.array(sorted(values)), np.array([values[c] for c in sorted(values)]))
            for label, values in points.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model's INL and DNL before and after trim.")
    parser.add_argument("log", help="model_tb.log of one model-bench run")
    parser.add_argument("--title", required=True, help="plot title, naming the run")
    parser.add_argument("--out", required=True, help="PNG file to write")
    args = parser.parse_args(argv)

    try:
        transfers = read_transfers(args.log)
    except (OSError, ValueError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 2

    figure, (inl_axis, dnl_axis) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    for label, text in LABELS.items():
        codes, values = transfers[label]
        inl, dnl = linearity.inl_dnl(codes, values)
        inl_axis.plot(codes, inl, linewidth=0.8, label=text)
        dnl_axis.plot(codes[1:], dnl, linewidth=0.8, label=text)

    inl_axis.set_ylabel("INL (LSB)")
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_xlabel("code")
    for axis in (inl_axis, dnl_axis):
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8, loc="upper left")
    inl_axis.set_title(args.title, fontsize=9)
    dnl_axis.set_xlim(0, 1023)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
