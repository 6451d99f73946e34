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
sys.path.insert(0, str(ROOT / "benches"))
import netlist  # noqa: E402

CORE = ROOT / "spice" / "tidal_core.spice"

# ------------------------------------------------------------------------------
# Reference, search and timing
# ------------------------------------------------------------------------------
REFERENCE_LSB = 64.125      # LSB array of 63 and extra source of 1.125
RESOLUTION    = 0.02
EDGE_US       = 0.005


# The end of the search of the cell before (us): hold, swap and preset, two
# cycles of integration, the strobe, then the reference back on the compare
# node with the memory sampling from the falling edge after the strobe.
PRELUDE_US = 4.0
PRELUDE    = {"sample": (0.5, 3.5), "sel_r": (0.5, 3.5), "sel_cell": (0.5, 3.5),
              "preset": (0.5, 1.0), "strobe": (3.0, 3.5)}


class Plan:
    """Decision sequence and search of one compare deck.

    Times follow the logic on a 1 MHz clock (us): sample opens on a rising
    edge, the swap and every trim change fall on a falling edge.

    With after_search, the deck opens with the end of the search of the cell
    before, as every cell but the first meets it in the whole circuit: the
    memory holds, the cell is preset and integrates on the compare node, the
    strobe fires, and the memory resamples for four and a half cycles from
    there. Without it, the memory samples from a settled operating point, as
    the first cell does after the settle phase.
    """

    def __init__(self, codes, bracket, halvings, after_search=False):
        self.codes         = tuple(codes)
        self.bracket       = bracket
        self.halvings      = halvings
        self.expected      = tuple(1 if later < earlier else 0
                                   for earlier, later in zip(self.codes, self.codes[1:]))
        start = PRELUDE_US if after_search else 0.0
        self.prelude       = dict(PRELUDE) if after_search else {}
        self.sample_end_us = start + 4.0
        self.swap_us       = start + 4.5
        self.bit_start_us  = tuple(start + 5.0 + 3.0 * bit for bit in range(len(self.codes)))
        self.strobe_us     = tuple(start + 2.0 for start in self.bit_start_us)
        self.read_us       = tuple(strobe + 0.5 for strobe in self.strobe_us)
        self.stop_us       = self.read_us[-1] + 0.1


# The bench's own plan: the search path of a cell that sits at the threshold
# on its last bit, so three railed bits come before it. A bracket of 0.15 LSB
# either side of the predicted threshold halved four times leaves 0.019 LSB.
# The thresholds found lie within 0.06 LSB of the prediction, and one outside
# the bracket never flips and fails the bench.
FIVE_DECISIONS = Plan(codes=(16, 24, 20, 18, 17), bracket=0.15, halvings=4)

TRIM_BITS     = 5
CELLS         = 15
HELD_CODE     = 16          # the code that a cell's trim holds before its search
EXTRA_PORTS   = ("cal", "cal_cell", "cal_reference", "dump_cell", "out_cell", "src_cell")
ERROR         = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|"
                           r"Timestep too small|no such vector|failed!", re.M)
STEP          = re.compile(r"^step (.*)$", re.M)
REFERENCE     = re.compile(r"^reference_a (\S+)\s*$", re.M)
CELL_DC       = re.compile(r"^cell_dc_a (\S+)\s*$", re.M)
WINDOW        = re.compile(r"^window (.*)$", re.M)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def compare_core(core_text, cell=0):
    """tidal_core as tidal_core_compare: one MSB cell with its trim DAC against the reference.

    Every instance keeps its place, so a mismatch sample draws the same
    devices as in the core. The trim DACs come last in the core, and those
    after the cell's own are left out: they are static and load only vbp.
    The trim DACs ahead of it hold code 16. The cell's three drains and the
    reference switches' cal drains leave on ports of their own, for the
    probes, its source takes the injected delta on port src_cell, its select
    is port sel_cell and its trim bits are ports cell_trim_B and cell_trim_b_B.
    """
    if not 0 <= cell < CELLS:
        raise ValueError(f"no MSB cell {cell}")
    ports, body = netlist.subckt(core_text)
    names = [netlist.instance(line) for line in body]
    switch, trim = f"xsw_m{cell}", f"xtrim{cell}"
    for name in (switch, "xmemory", "xcomparator", trim):
        if name not in names:
            raise ValueError(f"no {name} in the core netlist")
    trims = [k for k, name in enumerate(names) if name and name.startswith("xtrim")]
    analog = [k for k, name in enumerate(names) if name in ("xmemory", "xcomparator") or
              (name and name.startswith("xsw_"))]
    if min(trims) < max(analog):
        raise ValueError("a trim DAC comes ahead of a switch, the memory or the comparator in the core, "
                         "so a deck without the later trim DACs would shift their mismatch draws")

    rename = {f"src_m{cell}": "src_cell", f"sel_m_{cell}": "sel_cell"}
    for held in range(cell + 1):
        for bit in range(TRIM_BITS):
            index = TRIM_BITS * held + bit
            if held == cell:
                rename[f"trim_{index}"], rename[f"trim_b_{index}"] = f"cell_trim_{bit}", f"cell_trim_b_{bit}"
            else:
                level = (HELD_CODE >> bit) & 1
                rename[f"trim_{index}"], rename[f"trim_b_{index}"] = ("vdd", "vss") if level else ("vss", "vdd")

    kept = []
    for line, name in zip(body, names):
        later = re.fullmatch(r"xtrim(\d+)", name) if name else None
        if later and int(later.group(1)) > cell:
            continue
        if not name:
            kept.append(line)
            continue
        fields = line.split()
        fields = fields[:1] + [rename.get(field, field) for field in fields[1:]]
        if name == switch:
            fields[5], fields[6], fields[7] = "out_cell", "dump_cell", "cal_cell"
        elif re.fullmatch(r"xsw_(l\d|x)", name):
            fields[7] = "cal_reference"
        kept.append(" ".join(fields))

    used = [rename.get(port, port) for port in ports if not re.fullmatch(r"trim(_b)?_\d+", port)]
    ports = used + [f"cell_trim_{bit}" for bit in range(TRIM_BITS)] + \
        [f"cell_trim_b_{bit}" for bit in range(TRIM_BITS)] + list(EXTRA_PORTS)
    return "\n".join([".subckt tidal_core_compare " + " ".join(ports)] + kept + [".ends"]), ports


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
    """Control lines of one run with the injected delta (LSB) in set variable delta.

    Each window line gives the cell current averaged over one decision's
    integration, for the model's correction by decision position.
    """
    reads = "\n".join(f"meas tran qlevel{k} find v(q) at={time}u" for k, time in enumerate(plan.read_us))
    windows = "\n".join(f"meas tran window{k} avg i(Vprobe_cell) from={start}u to={strobe}u"
                         for k, (start, strobe) in enumerate(zip(plan.bit_start_us, plan.strobe_us)))
    flags = "\n".join(f"""if qlevel{k} > half
  set flag{k} = 1
else
  set flag{k} = 0
end""" for k in range(len(plan.read_us)))
    last = len(plan.read_us) - 1
    listed = " ".join(f"$flag{k}" for k in range(len(plan.read_us)))
    averaged = " ".join(f"$&window{k}" for k in range(len(plan.read_us)))
    return f"""set delta = {delta}
let current = $delta * $lsb
alter Idelta dc = $&current
tran 50n {plan.stop_us:.2f}u 0 100n
{reads}
{windows}
meas tran icell avg i(Vprobe_cell) from={plan.bit_start_us[-1]}u to={plan.strobe_us[-1]}u
meas tran iref avg i(Vprobe_ref) from={plan.sample_end_us - 1}u to={plan.sample_end_us}u
let half = v(vdd)[0] / 2
{flags}
set flag = $flag{last}
echo "step $delta {listed} $&icell $&qlevel{last}"
echo "window $delta {averaged}"
"""


def core_nodes(ports):
    """Bench nodes of the compare core's ports."""
    nodes = []
    for port in ports:
        trim = re.fullmatch(r"cell_trim(_b)?_(\d)", port)
        if port == "vss":
            nodes.append("0")
        elif trim:
            nodes.append(f"{'tb' if trim.group(1) else 't'}{trim.group(2)}")
        elif re.fullmatch(r"on_m_\d+|sel_m_\d+|on_l_\d", port):
            nodes.append("0")
        else:
            nodes.append(port)
    return " ".join(nodes)


def deck(header, cells, core_text, plan=FIVE_DECISIONS, search=True, cell=0):
    """The compare deck of one MSB cell: a zero-delta run, then, with search, the bracket and bisection."""
    core, ports = compare_core(core_text, cell)
    lines = [
        "TIDAL compare path: net threshold of memory and comparator",
        f".include {header}",
        f".include {cells}",
        core,
        ".options reltol=1e-4",
        ".options klu",   # same threshold as the default solver, a fifth less CPU
        # The memory starts sampling the reference, its gate near 0.9 V. From
        # zero volts, or from below that level, Newton missed in 100 iterations
        # and each run's operating point went through gmin stepping (about 970
        # iterations); from 1.2 V, with room to 400 iterations, it takes 80 to
        # 330, with the same decisions.
        ".options itl1=400",
        ".nodeset v(xcore.xmemory.gate)=1.2",
        "",
        "Vdd     vdd  0 {vdd}",
        "Iref    0 iref 1u",
        "Rref    iref 0 100Meg",
        "Rbridge iout 0 50k",
        "Cbridge iout 0 5p",
        "",
        f"Xcore {core_nodes(ports)} tidal_core_compare",
        "Vprobe_cell cal_cell cal 0",
        "Vprobe_ref  cal_reference cal 0",
        "Vprobe_dump dump_cell 0 0",
        "Vprobe_out  out_cell iout 0",
        "Cq q 0 5f",
        "",
        # The delta enters at the cell's source node, ahead of its cascode and
        # switch, so the compare node can never rise above the cell's source.
        "Idelta 0 src_cell dc 0",
    ]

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
    before = lambda name: list(plan.prelude.get(name, ()))
    lines += pwl("sample", before("sample") + [plan.sample_end_us], start=1)
    lines += pwl("sel_r", before("sel_r") + [plan.swap_us], start=1)
    lines += pwl("sel_cell", before("sel_cell") + [plan.swap_us])
    lines += pwl("preset", before("preset") + preset_changes)
    lines += pwl("strobe", before("strobe") + strobe_changes)
    for bit in range(TRIM_BITS):
        start, changes = trim_changes(bit, plan)
        lines += pwl(f"t{bit}", changes, start=start)
        lines += pwl(f"tb{bit}", changes, start=1 - start)

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save v(q) v(vdd) i(Vprobe_cell) i(Vprobe_ref) i(Vprobe_dump) i(Vprobe_out)",
        "",
        "* the cell at the dump, at the first code, for the model's check of",
        "* mismatch draws. Its off drains leak, so all three are summed.",
        "op",
        "let cell_dc = i(Vprobe_dump) + i(Vprobe_cell) + i(Vprobe_out)",
        'echo "cell_dc_a $&cell_dc"',
        "destroy all",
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
    ]
    if search:
        lines += [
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
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def indent(text, spaces):
    return "\n".join(" " * spaces + line if line else line for line in text.rstrip().split("\n"))


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def read_log(text, plan=FIVE_DECISIONS, least_runs=3):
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
    if len(runs) < least_runs:
        raise ValueError(f"the deck made fewer than {least_runs} runs")
    return reference, runs


def read_windows(text, plan):
    """Cell current (A) averaged over each decision's integration, in the zero-delta run."""
    for line in WINDOW.findall(text):
        fields = line.split()
        if len(fields) != 1 + len(plan.codes):
            raise ValueError(f"garbled window line: {line}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"garbled window line: {line}") from None
        if not all(np.isfinite(values)):
            raise ValueError(f"garbled window line: {line}")
        if values[0] == 0:
            return values[1:]
    raise ValueError("the deck printed no windows of its zero-delta run")


def read_cell_dc(text):
    """The cell's whole current (A) at the first code, from the deck's operating point."""
    found = CELL_DC.findall(text)
    if len(found) != 1:
        raise ValueError("the deck printed no single cell_dc_a line")
    value = float(found[0])
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"cell current {value} at the dump is not positive")
    return value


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
        cells = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"compare: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        path = folder / "compare.sp"
        path.write_text(deck(header, cells, CORE.read_text()))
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
