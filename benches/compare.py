#!/usr/bin/env python3
# ==============================================================================
# compare.py  net threshold of current memory and comparator
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "tidal_core.spice"

# ------------------------------------------------------------------------------
# Reference, search and timing
# ------------------------------------------------------------------------------
REFERENCE_LSB = 64.125      # LSB array of 63 and extra source of 1.125
RESOLUTION    = 0.02
EDGE_US       = 0.005


class Plan:
    """Decision sequence and search of one compare deck.

    Times follow the logic on a 1 MHz clock (us): sample opens on a rising
    edge, the swap and every trim change fall on a falling edge.
    """

    def __init__(self, codes, bracket, halvings):
        self.codes         = tuple(codes)
        self.bracket       = bracket
        self.halvings      = halvings
        self.expected      = tuple(1 if later < earlier else 0
                                   for earlier, later in zip(self.codes, self.codes[1:]))
        self.sample_end_us = 4.0
        self.swap_us       = 4.5
        self.bit_start_us  = tuple(5.0 + 3.0 * bit for bit in range(len(self.codes)))
        self.strobe_us     = tuple(start + 2.0 for start in self.bit_start_us)
        self.read_us       = tuple(strobe + 0.5 for strobe in self.strobe_us)
        self.stop_us       = self.read_us[-1] + 0.1


# The bench's own plan: the search path of a cell that sits at the threshold
# on its last bit, so three railed bits come before it. A bracket of 0.15 LSB
# either side of the predicted threshold halved four times leaves 0.019 LSB.
# The thresholds found lie within 0.06 LSB of the prediction, and one outside
# the bracket never flips and fails the bench.
FIVE_DECISIONS = Plan(codes=(16, 24, 20, 18, 17), bracket=0.15, halvings=4)

LOADED_NODES  = ("cal", "ref", "iout", "vbc")
ERROR         = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|"
                           r"Timestep too small|no such vector|failed!", re.M)
STEP          = re.compile(r"^step (.*)$", re.M)
REFERENCE     = re.compile(r"^reference_a (\S+)\s*$", re.M)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def wire_loads(core_text):
    """The core's estimated wire capacitors on the nodes that this bench holds."""
    loads = {}
    for node, value in re.findall(r"(?im)^C\w*\s+(\w+)\s+vss\s+(\S+)\s*$", core_text):
        if node in LOADED_NODES:
            loads[node] = value
    missing = [node for node in ("cal", "ref") if node not in loads]
    if missing:
        raise ValueError(f"no wire load on {', '.join(missing)} in the core netlist")
    return loads


def cascode_sizes(core_text):
    """Cascode parameters of the binary and extra switches, as the core sets them."""
    sizes = {}
    for name, params in re.findall(r"(?im)^Xsw_(l\d|x)\s.*?\btidal_switch_lsb((?:\s+\w+=\S+)*)\s*$", core_text):
        sizes[name.lower()] = params.strip()
    missing = [name for name in [f"l{k}" for k in range(6)] + ["x"] if name not in sizes]
    if missing:
        raise ValueError(f"no switch {', '.join(missing)} in the core netlist")
    return sizes


def pwl(name, changes, start=0):
    """A control through 1 kOhm from level start, toggling at each time (us) in changes."""
    level = start
    points = [f"0 {'{vdd}' if level else '0'}"]
    for time in changes:
        points.append(f"{time:.4f}u {'{vdd}' if level else '0'}")
        level = 1 - level
        points.append(f"{time + EDGE_US:.4f}u {'{vdd}' if level else '0'}")
    return [f"V{name} {name}_in 0 PWL({' '.join(points)})", f"R{name} {name}_in {name} 1k"]


def trim_changes(bit, plan):
    """Toggle times of trim bit `bit` over the decisions of the plan."""
    starts = (0.0,) + plan.read_us[:-1]
    levels = [(code >> bit) & 1 for code in plan.codes]
    changes = [starts[k] for k in range(1, len(plan.codes)) if levels[k] != levels[k - 1]]
    return levels[0], changes


def decision(delta, plan):
    """Control lines of one run with the injected delta (LSB) in set variable delta."""
    reads = "\n".join(f"meas tran qlevel{k} find v(q) at={time}u" for k, time in enumerate(plan.read_us))
    flags = "\n".join(f"""if qlevel{k} > half
  set flag{k} = 1
else
  set flag{k} = 0
end""" for k in range(len(plan.read_us)))
    last = len(plan.read_us) - 1
    listed = " ".join(f"$flag{k}" for k in range(len(plan.read_us)))
    return f"""set delta = {delta}
let current = $delta * $lsb
alter Idelta dc = $&current
tran 50n {plan.stop_us:.2f}u 0 100n
{reads}
meas tran icell avg i(Vprobe_cell) from={plan.bit_start_us[-1]}u to={plan.strobe_us[-1]}u
meas tran iref avg i(Vprobe_ref) from={plan.sample_end_us - 1}u to={plan.sample_end_us}u
let half = v(vdd)[0] / 2
{flags}
set flag = $flag{last}
echo "step $delta {listed} $&icell $&qlevel{last}"
"""


def deck(header, netlist, loads, cascodes, plan=FIVE_DECISIONS):
    mains = [f"src_m{k}" for k in range(14, -1, -1)]
    array_ports = " ".join(mains + [f"src_l{k}" for k in range(5, -1, -1)] + ["src_x"])
    lines = [
        "TIDAL compare path: net threshold of memory and comparator",
        f".include {header}",
        f".include {netlist}",
        ".options reltol=1e-4",
        ".options klu",   # same threshold as the default solver, a fifth less CPU
        "",
        "Vdd     vdd  0 {vdd}",
        "Iref    0 iref 1u",
        "Rref    iref 0 100Meg",
        "Rbridge iout 0 50k",
        "Cbridge iout 0 5p",
        "",
        "Xbias vdd 0 iref vbp vbc vbnc vcmp tidal_bias",
        f"Xarray vdd vbp {array_ports} tidal_array",
        "",
        # Cell 0 with its trim DAC is the cell under test. The other trim
        # DACs are left out: they are static, load only vbp, and triple the
        # time of every run.
        "Xtrim0 vdd vbp src_m0 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim",
        "Xsw_m0 vdd 0 vbc src_m0 iout 0 cal_cell 0 sel_cell tidal_switch",
        "Vprobe_cell cal_cell cal 0",
    ]
    for k in range(1, 15):
        lines.append(f"Xsw_m{k} vdd 0 vbc src_m{k} iout 0 cal 0 0 tidal_switch")

    # The delta enters at the cell's source node, ahead of its cascode and
    # switch, so the compare node can never rise above the cell's source.
    lines += ["", "Idelta 0 src_m0 dc 0", ""]

    for k in range(6):
        lines.append(f"Xsw_l{k} vdd 0 vbc src_l{k} iout 0 cal_reference 0 sel_r tidal_switch_lsb {cascodes[f'l{k}']}")
    lines.append(f"Xsw_x vdd 0 vbc src_x 0 0 cal_reference 0 sel_r tidal_switch_lsb {cascodes['x']}")
    lines.append("Vprobe_ref cal_reference cal 0")

    lines += [
        "",
        "Xmemory vdd 0 cal ref vbnc vcmp sample preset tidal_memory",
        "Xcomparator vdd 0 cal ref strobe q tidal_comparator",
        "Cq q 0 5f",
    ]
    lines += [f"Cw_{node} {node} 0 {value}" for node, value in loads.items()]

    # control lines
    presets = [plan.swap_us]
    for read in plan.read_us[:-1]:
        presets.append(read)
    preset_changes = []
    for time in presets:
        preset_changes += [time, time + 0.5]
    strobe_changes = []
    for strobe in plan.strobe_us:
        strobe_changes += [strobe, strobe + 0.5]
    lines += [""]
    lines += pwl("sample", [plan.sample_end_us], start=1)
    lines += pwl("sel_r", [plan.swap_us], start=1)
    lines += pwl("sel_cell", [plan.swap_us])
    lines += pwl("preset", preset_changes)
    lines += pwl("strobe", strobe_changes)
    for bit in range(5):
        start, changes = trim_changes(bit, plan)
        lines += pwl(f"t{bit}", changes, start=start)
        lines += pwl(f"tb{bit}", changes, start=1 - start)

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save v(q) v(vdd) i(Vprobe_cell) i(Vprobe_ref)",
        "",
        "* first run at zero delta: reference and the predicted threshold",
        "set lsb = 0",
        decision(0, plan),
        "let lsb_value = iref / " + f"{REFERENCE_LSB}",
        "set lsb = \"$&lsb_value\"",
        'echo "reference_a $&iref"',
        "let predicted = (iref - icell) / lsb_value",
        f"let low_value = predicted - {plan.bracket}",
        f"let high_value = predicted + {plan.bracket}",
        "set low = \"$&low_value\"",
        "set high = \"$&high_value\"",
        "destroy all",
        "",
        "* bracket, then bisection by count where the ends differ",
        decision("$low", plan),
        "set low_flag = $flag",
        "destroy all",
        decision("$high", plan),
        "set high_flag = $flag",
        "destroy all",
        "if $low_flag = 0",
        "  if $high_flag = 1",
        f"    repeat {plan.halvings}",
        "      let middle = ($low + $high) / 2",
        "      set middle = \"$&middle\"",
        indent(decision("$middle", plan), 6),
        "      if $flag = 1",
        "        set high = $middle",
        "      else",
        "        set low = $middle",
        "      end",
        "      destroy all",
        "    end",
        "  end",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def indent(text, spaces):
    return "\n".join(" " * spaces + line if line else line for line in text.rstrip().split("\n"))


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def read_log(text, plan=FIVE_DECISIONS):
    """Reference current (A) and the runs [(delta, flags, cell current)] of one deck."""
    if ERROR.search(text):
        raise ValueError(f"ngspice failed: {ERROR.search(text).group(0).strip()}")
    reference = REFERENCE.findall(text)
    if len(reference) != 1:
        raise ValueError("the run printed no reference current")
    reference = float(reference[0])
    if not np.isfinite(reference) or reference <= 0:
        raise ValueError(f"reference current {reference} is not positive")

    runs = []
    decisions = len(plan.codes)
    for line in STEP.findall(text):
        fields = line.split()
        if len(fields) != 3 + decisions or any(flag not in ("0", "1") for flag in fields[1:1 + decisions]):
            raise ValueError(f"garbled run: {line}")
        delta, cell, level = float(fields[0]), float(fields[-2]), float(fields[-1])
        if not (np.isfinite(delta) and np.isfinite(cell) and np.isfinite(level)):
            raise ValueError(f"garbled run: {line}")
        runs.append((delta, tuple(int(flag) for flag in fields[1:1 + decisions]), cell))
    if len(runs) < 3:
        raise ValueError("the deck made fewer than three runs")
    return reference, runs


def threshold(runs, reference, plan=FIVE_DECISIONS):
    """Net threshold (LSB) of the last decision, from the closest runs on either side of the flip.

    Returns None where no run flipped. The threshold is the cell current at
    the flip less the reference, so it holds whatever the cell's own error.
    """
    below = [run for run in runs if run[1][-1] == 0]
    above = [run for run in runs if run[1][-1] == 1]
    if not below or not above:
        return None
    low = max(below, key=lambda run: run[0])
    high = min(above, key=lambda run: run[0])
    if low[0] >= high[0]:
        raise ValueError(f"decisions are not monotonic in delta: {low[0]} read 0, {high[0]} read 1")
    lsb = reference / REFERENCE_LSB
    if (high[0] - low[0]) > RESOLUTION:
        raise ValueError(f"bracket {high[0] - low[0]:.4f} LSB is wider than {RESOLUTION} LSB")
    for run in (low, high):
        if run[1][:-1] != plan.expected:
            raise ValueError(f"earlier decisions {run[1][:-1]} at delta {run[0]:.4f} LSB, "
                             f"expected {plan.expected} for codes {plan.codes[:-1]}")
    return ((low[2] + high[2]) / 2 - reference) / lsb


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"compare: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        core = CORE.read_text()
        loads = wire_loads(core)
        cascodes = cascode_sizes(core)
        path = folder / "compare.sp"
        path.write_text(deck(header, netlist, loads, cascodes))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        text = done.stdout + done.stderr
        path.with_suffix(".log").write_text(text)
        if done.returncode != 0:
            raise ValueError(f"ngspice exited with {done.returncode}; see {path.with_suffix('.log')}")
        reference, runs = read_log(text)
        found = threshold(runs, reference)
        if found is None:
            raise ValueError(f"the last decision never flipped over {len(runs)} runs")
    except (OSError, ValueError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    print(f"threshold_lsb = {found:.4f}")
    print(f"runs = {len(runs)}")
    print(f"reference_na = {reference * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
