#!/usr/bin/env python3
# ==============================================================================
# plot_calibration.py  calibration trace of one whole-bench run
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# The trace covers the last settle cycles and the search of cells 0 and 1.
START_US = 98.0
STOP_US  = 146.0

# The kit's start-up lines, which signoff gives every run. Without them the
# same deck gives other figures.
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]

NODES = ["v(xdut.xcore.cal)", "v(xdut.xcore.ref)", "v(xdut.strobe)", "v(xdut.q)", "v(xdut.sample)",
         "v(xdut.preset)"] + [f"v(xdut.trim_{bit})" for bit in range(10)]


def trace_deck(deck):
    """The run's deck, stopped after cell 1 and writing the trace instead of the transfer."""
    head, found, _ = deck.partition("\n.control\n")
    if not found:
        raise ValueError("the deck has no .control section")
    control = [".control", "set num_threads=1", "save " + " ".join(NODES),
               f"tran 20n {STOP_US}u 0 100n", "set wr_singlescale", "set wr_vecnames",
               "wrdata trace.txt " + " ".join(NODES), ".endc", ".end"]
    return head + "\n" + "\n".join(control) + "\n"


def run(folder, work):
    work.mkdir(parents=True, exist_ok=True)
    source = folder / "run.sp"
    deck = source.read_text()
    for name in re.findall(r'sim_args=\["\./([^"]+)"\]', deck):
        target = (folder / name).resolve()
        (work / name).unlink(missing_ok=True)
        (work / name).symlink_to(target)
    shutil.copy(folder / "cells.spice", work / "cells.spice")
    (work / "trace.sp").write_text(trace_deck(deck))
    (work / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(work.resolve()))
    done = subprocess.run(["ngspice", "-b", "trace.sp"], cwd=work, capture_output=True, text=True,
                          env=environment)
    (work / "trace.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (work / "trace.txt").exists():
        raise ValueError(f"ngspice failed on the trace deck; see {work / 'trace.log'}")
    return np.loadtxt(work / "trace.txt", skiprows=1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the compare node and the trims of cells 0 and 1 during calibration.")
    parser.add_argument("folder", help="run folder of one whole-bench run (holds run.sp and cells.spice)")
    parser.add_argument("--work", default="build/trace", help="folder for the trace run")
    parser.add_argument("--title", required=True, help="plot title, naming the run")
    parser.add_argument("--out", required=True, help="PNG file to write")
    args = parser.parse_args(argv)

    try:
        data = run(Path(args.folder), Path(args.work))
    except (OSError, ValueError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 2

    time = data[:, 0] * 1e6
    cal, ref, strobe, q = data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    vdd = max(np.max(strobe), np.max(q), 1.0)
    codes = [sum(((data[:, 7 + 5 * cell + bit] > vdd / 2).astype(int) << bit) for bit in range(5))
             for cell in range(2)]
    window = (time >= START_US) & (time <= STOP_US)

    figure, (node_axis, logic_axis, code_axis) = plt.subplots(
        3, 1, figsize=(6.4, 5.2), dpi=100, sharex=True, gridspec_kw={"height_ratios": [2.2, 0.8, 1.2]})
    node_axis.plot(time[window], 1e3 * (cal[window] - ref[window]), linewidth=0.8)
    node_axis.set_ylabel("cal - ref (mV)")
    node_axis.grid(True, linewidth=0.3)
    node_axis.set_title(args.title, fontsize=9)

    logic_axis.step(time[window], 1.2 + (strobe[window] > vdd / 2), where="post", linewidth=0.8,
                    label="strobe")
    logic_axis.step(time[window], 0.0 + (q[window] > vdd / 2), where="post", linewidth=0.8, label="q")
    logic_axis.set_yticks([0.5, 1.7], ["q", "strobe"])
    logic_axis.set_ylim(-0.2, 2.4)
    logic_axis.grid(True, linewidth=0.3)

    for cell, code in enumerate(codes):
        code_axis.step(time[window], code[window], where="post", linewidth=0.8, label=f"cell {cell}")
    code_axis.set_ylabel("trim code")
    code_axis.set_xlabel("time (us)")
    code_axis.set_ylim(-1, 32)
    code_axis.grid(True, linewidth=0.3)
    code_axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
