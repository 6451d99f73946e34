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
REFERENCE_LSB  = 64.125     # LSB array of 63 and extra source of 1.125
RESOLUTION_LSB = 0.02
SPANS_LSB      = (1.0, 4.0, 16.0)

EDGE_US        = 0.005
SAMPLE_END_US  = 4.0        # sample switch opens
SWAP_US        = 4.5        # reference to the dump, cell to cal, presets closed
PRESET_END_US  = 5.0
STROBE_US      = 7.0
STROBE_END_US  = 7.5
READ_US        = 7.45
STOP_US        = 7.6

LOADED_NODES   = ("cal", "ref", "iout", "vbp", "vbc")
ERROR          = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|"
                            r"Timestep too small|no such vector|failed!", re.M)
STEP           = re.compile(r"^step (\S+) (\S+) (\S+)\s*$", re.M)
REFERENCE      = re.compile(r"^reference_a (\S+)\s*$", re.M)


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


def pwl(name, high_from, high_to=None):
    """A control through 1 kOhm, high from high_from (us) to high_to, or low then high."""
    points = []
    if high_from == 0:
        points += ["0 {vdd}"]
    else:
        points += ["0 0", f"{high_from}u 0", f"{high_from + EDGE_US:.4f}u {{vdd}}"]
    if high_to is not None:
        points += [f"{high_to}u {{vdd}}", f"{high_to + EDGE_US:.4f}u 0"]
    return [f"V{name} {name}_in 0 PWL({' '.join(points)})", f"R{name} {name}_in {name} 1k"]


def decision(delta):
    """Control lines of one decision with the cell at reference + delta (LSB)."""
    return f"""let delta = {delta}
let current = reference + delta * lsb
alter Icell dc = $&current
tran 5n {STOP_US}u 0 50n
meas tran qlevel find v(q) at={READ_US}u
let flag = 0
if qlevel > supply / 2
  let flag = 1
end
echo "step $&delta $&flag $&qlevel"
destroy all
"""


def indent(text, spaces):
    return "\n".join(" " * spaces + line if line else line for line in text.rstrip().split("\n"))


def deck(header, netlist, loads, span):
    mains = [f"src_m{k}" for k in range(14, 0, -1)] + ["0"]
    array_ports = " ".join(mains + [f"src_l{k}" for k in range(5, -1, -1)] + ["src_x"])
    lines = [
        "TIDAL compare path: net threshold of memory and comparator",
        f".include {header}",
        f".include {netlist}",
        ".options reltol=1e-4",
        "",
        "Vdd  vdd  0 {vdd}",
        "Vhi  hi   0 {vdd}",
        "Iref 0 iref 1u",
        "Rref iref 0 100Meg",
        "Rbridge iout 0 50k",
        "Cbridge iout 0 5p",
        "",
        "Xbias vdd 0 iref vbp vbc vbnc vcmp tidal_bias",
        f"Xarray vdd vbp {array_ports} tidal_array",
    ]
    # Cell 0 of the array goes straight to ground, and its switch carries the
    # ideal current instead, so cal keeps the loads of fifteen MSB switches.
    # The trim DACs are left out: they are static, load only vbp, and triple
    # the time of every iteration.
    lines.append(f"Icell vdd src_cell dc {REFERENCE_LSB * 10e-9:.6e}")
    lines.append("Xsw_m0 vdd 0 vbc src_cell iout 0 cal 0 sel_cell tidal_switch")
    for k in range(1, 15):
        lines.append(f"Xsw_m{k} vdd 0 vbc src_m{k} iout 0 cal 0 0 tidal_switch")

    # The reference reaches cal through a 0 V probe, which measures it.
    for k in range(6):
        lines.append(f"Xsw_l{k} vdd 0 vbc src_l{k} iout 0 cal_reference 0 sel_r tidal_switch")
    lines.append("Xsw_x vdd 0 vbc src_x 0 0 cal_reference 0 sel_r tidal_switch")
    lines.append("Vprobe cal_reference cal 0")

    lines += [
        "Xmemory vdd 0 cal ref vbnc vcmp sample preset tidal_memory",
        "Xcomparator vdd 0 cal ref strobe q tidal_comparator",
        "Cq q 0 5f",
    ]
    lines += [f"Cw_{node} {node} 0 {value}" for node, value in loads.items()]
    lines += [""]
    lines += pwl("sample", 0, SAMPLE_END_US)
    lines += pwl("sel_r", 0, SWAP_US)
    lines += pwl("sel_cell", SWAP_US)
    lines += pwl("preset", SWAP_US, PRESET_END_US)
    lines += pwl("strobe", STROBE_US, STROBE_END_US)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save v(q) v(vdd) i(Vprobe)",
        "let supply = 0",
        "let reference = 0",
        "let lsb = 0",
        "let delta = 0",
        "let current = 0",
        "let flag = 0",
        "let low = 0",
        "let high = 0",
        "let low_flag = 0",
        "let high_flag = 0",
        "let middle = 0",
        "let qlevel = 0",
        "op",
        "let supply = v(vdd)",
        "let reference = i(Vprobe)",
        f"let lsb = reference / {REFERENCE_LSB}",
        'echo "reference_a $&reference"',
        decision(-span),
        "let low_flag = flag",
        decision(span),
        "let high_flag = flag",
        f"let low = {-span}",
        f"let high = {span}",
        "",
        "* bisection, only where the end points differ",
        "if low_flag = 0",
        "  if high_flag = 1",
        f"    while high - low > {RESOLUTION_LSB}",
        "      let middle = (low + high) / 2",
        indent(decision("middle"), 6),
        "      if flag = 1",
        "        let high = delta",
        "      else",
        "        let low = delta",
        "      end",
        "    end",
        "  end",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def read_log(text):
    """Reference current (A) and the decisions [(delta, flag)] of one run."""
    if ERROR.search(text):
        raise ValueError(f"ngspice failed: {ERROR.search(text).group(0).strip()}")
    reference = REFERENCE.findall(text)
    if len(reference) != 1:
        raise ValueError("the run printed no reference current")
    steps = []
    for delta, flag, level in STEP.findall(text):
        if flag not in ("0", "1") or not np.isfinite(float(level)):
            raise ValueError(f"garbled decision: {delta} {flag} {level}")
        steps.append((float(delta), int(flag)))
    if len(steps) < 2:
        raise ValueError("the run made fewer than two decisions")
    return float(reference[0]), steps


def threshold(steps):
    """Midpoint between the highest delta read as 0 and the lowest read as 1."""
    below = [delta for delta, flag in steps if flag == 0]
    above = [delta for delta, flag in steps if flag == 1]
    if not below or not above:
        return None
    if max(below) >= min(above):
        raise ValueError(f"decisions are not monotonic in delta: {sorted(steps)}")
    return (max(below) + min(above)) / 2


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"compare: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        loads = wire_loads(CORE.read_text())
        steps_total = 0
        for span in SPANS_LSB:
            path = folder / f"compare_span{span:g}.sp"
            path.write_text(deck(header, netlist, loads, span))
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
            text = done.stdout + done.stderr
            path.with_suffix(".log").write_text(text)
            if done.returncode != 0:
                raise ValueError(f"ngspice exited with {done.returncode}; see {path.with_suffix('.log')}")
            reference, steps = read_log(text)
            steps_total += len(steps)
            found = threshold(steps)
            if found is not None:
                break
            print(f"# no flip between -{span:g} and +{span:g} LSB")
        else:
            raise ValueError(f"the comparator never flipped between -{SPANS_LSB[-1]:g} and +{SPANS_LSB[-1]:g} LSB")
    except (OSError, ValueError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    print(f"threshold_lsb = {found:.4f}")
    print(f"steps = {steps_total}")
    print(f"reference_na = {reference * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
