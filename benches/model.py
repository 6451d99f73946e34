#!/usr/bin/env python3
# ==============================================================================
# model.py  real-number model from block simulations, 1024-code linearity
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import compare     # noqa: E402
import linearity   # noqa: E402

CORE       = ROOT / "spice" / "tidal_core.spice"
MODEL_BENCH = ROOT / "build" / "model_tb.vvp"

BIAS_LINES = ("vcmp",)
CELLS      = 15
BITS       = 6
TRIM_BITS  = 5
CAL_TEMP   = 0.0      # calibration temperature of the drift record
READ_TEMP  = 70.0     # read temperature of the drift record

# One decision, the first after the hold, with the compare bench's search.
FIRST_DECISION = compare.Plan(codes=(16,), bracket=compare.FIVE_DECISIONS.bracket,
                              halvings=compare.FIVE_DECISIONS.halvings)

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|"
                   r"Timestep too small|no such vector|failed!", re.M)
VALUE = re.compile(r"^value (\S+) (\S+) (\d+) (\S+)\s*$", re.M)


# ------------------------------------------------------------------------------
# Core with every source on its own probe
# ------------------------------------------------------------------------------
def logical_lines(text):
    """SPICE lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def probe_core(core_text):
    """tidal_core as tidal_core_probe: each switch's out and cal on a probe port.

    Every source instance keeps its place, so a mismatch sample draws the
    same devices as in the core itself. Memory, comparator and wire loads
    come last in the core and are left out: in DC they only leave the compare
    node and its replica floating. The dump stays where the core puts it.
    """
    lines = logical_lines(core_text)
    heads = [k for k, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s+tidal_core\s", line)]
    if len(heads) != 1:
        raise ValueError("no single .subckt tidal_core in the core netlist")
    head = heads[0]
    ends = [k for k in range(head, len(lines)) if re.match(r"(?i)^\.ends\b", lines[k])]
    if not ends:
        raise ValueError("tidal_core has no .ends")
    body = lines[head + 1:ends[0]]

    probes = []
    rewritten = []
    for line in body:
        fields = line.split()
        if fields and re.match(r"(?i)^(Xmemory|Xcomparator|Cw_)", fields[0]):
            continue
        match = re.match(r"(?i)^Xsw_(m\d+|l\d|x)$", fields[0]) if fields else None
        if match:
            name = match.group(1).lower()
            if len(fields) < 11:
                raise ValueError(f"switch line with {len(fields)} fields: {line}")
            fields[5] = f"probe_{name}"
            fields[7] = f"probe_{name}"
            probes.append(f"probe_{name}")
            line = " ".join(fields)
        rewritten.append(line)

    expected = {f"probe_m{k}" for k in range(CELLS)} | {f"probe_l{b}" for b in range(BITS)} | {"probe_x"}
    if set(probes) != expected or len(probes) != len(expected):
        missing = sorted(expected - set(probes))
        raise ValueError(f"the core's switches do not match the array: missing {missing or 'none'}, "
                         f"{len(probes)} found")

    ports = lines[head].split()[2:]
    header = ".subckt tidal_core_probe " + " ".join(ports + list(BIAS_LINES) + sorted(expected))
    return "\n".join([header] + rewritten + [".ends"]), ports, sorted(expected)


# ------------------------------------------------------------------------------
# Source currents
# ------------------------------------------------------------------------------
# Operating points at each trim code, with the probes at the compare-node
# level from the bias (vcmp), then at two output levels. Every cell's trim
# follows one shared code. A transient with short phases would be cheaper,
# but the trim stacks settle over microseconds and a 100 ns step rings by
# several hundredths of an LSB.
OUTPUT_LEVELS = (0.0, 0.5)
CAL_POINTS    = tuple((code, "cal") for code in (0, 1, 2, 4, 8, 16))
CARRY_POINTS  = ((15, "cal"), (31, "cal"))
OUTPUT_POINTS = tuple((16, level) for level in OUTPUT_LEVELS)


def point_plan(temp):
    """Points at each temperature. The calibration at 0 C never reads the
    output, so its output ratios are the corner's own."""
    plan = {float(temp): CAL_POINTS + CARRY_POINTS + OUTPUT_POINTS}
    plan.setdefault(READ_TEMP, CAL_POINTS + OUTPUT_POINTS)
    plan.setdefault(CAL_TEMP, CAL_POINTS)
    return plan


def control_sources(ports):
    """Bench levels of the core's logic ports: sources on their probes, trims on the shared code."""
    lines = []
    for port in ports:
        trim = re.fullmatch(r"trim(_b)?_(\d+)", port)
        if port in ("vdd", "vss", "iref", "iout", "q") or trim:
            continue
        if re.fullmatch(r"on_m_\d+|on_l_\d|sel_r|sample", port):
            level = "{vdd}"
        elif re.fullmatch(r"sel_m_\d+|preset|strobe", port):
            level = "0"
        else:
            raise ValueError(f"core port {port} has no bench level")
        lines.append(f"V{port} {port} 0 {level}")
    for bit in range(TRIM_BITS):
        lines.append(f"Vtrim_{bit}   trim_code_{bit}   0 0")
        lines.append(f"Vtrim_b_{bit} trim_b_code_{bit} 0 {{vdd}}")
    lines.append("Vscale  scale  0 1")
    lines.append("Voffset offset 0 0")
    return lines


def core_nodes(ports):
    nodes = []
    for port in ports:
        trim = re.fullmatch(r"trim(_b)?_(\d+)", port)
        if port == "vss":
            nodes.append("0")
        elif trim:
            nodes.append(f"trim{trim.group(1) or ''}_code_{int(trim.group(2)) % TRIM_BITS}")
        else:
            nodes.append(port)
    return " ".join(nodes)


def temperature_block(temp, points, probes):
    """Operating points at one temperature; every probe current echoed at each point."""
    lines = [f"option temp = {temp:g}"]
    code_now = None
    for code, level in points:
        for bit in range(TRIM_BITS):
            on = (code >> bit) & 1
            if code_now is None or on != (code_now >> bit) & 1:
                lines.append(f"alter Vtrim_{bit} dc = {'$high' if on else '0'}")
                lines.append(f"alter Vtrim_b_{bit} dc = {'0' if on else '$high'}")
        code_now = code
        if level == "cal":
            lines += ["alter Vscale dc = 1", "alter Voffset dc = 0"]
        else:
            lines += ["alter Vscale dc = 0", f"alter Voffset dc = {level}"]
        lines.append("op")
        lines.append("let figure = v(vcmp)")
        lines.append(f'echo "point {temp:g} {code} {level} vcmp $&figure"')
        for probe in probes:
            lines.append(f"let figure = i(V{probe})")
            lines.append(f'echo "point {temp:g} {code} {level} {probe} $&figure"')
        lines.append("destroy all")
    return lines


def source_deck(header, netlist, core_text, plan):
    probe_text, ports, probes = probe_core(core_text)
    lines = [
        "TIDAL model: source currents of the core at each trim code",
        f".include {header}",
        f".include {netlist}",
        probe_text,
        "",
        "Vdd    vdd  0 {vdd}",
        "Iref   0 iref 1u",
        "Rref   iref 0 100Meg",
        "Rout   iout 0 1k",
        "Blevel level 0 V = v(vcmp) * v(scale) + v(offset)",
        ".options klu",   # same currents as the default solver, a third less CPU
    ]
    lines += [f"V{probe} {probe} level 0" for probe in probes]
    lines += control_sources(ports)
    lines.append(f"Xcore {core_nodes(ports)} {' '.join(BIAS_LINES)} {' '.join(probes)} tidal_core_probe")
    lines += ["", ".control", "set num_threads=1", "let figure = 0", "op", "let high = v(vdd)", "set high = \"$&high\"",
              "let figure = high", 'echo "point 0 0 supply vdd $&figure"', "destroy all"]
    for temp, points in plan.items():
        lines += temperature_block(temp, points, probes)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(path, text):
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode != 0:
        raise ValueError(f"ngspice exited with {done.returncode} on {path.name}")
    if ERROR.search(log):
        raise ValueError(f"ngspice failed on {path.name}: {ERROR.search(log).group(0).strip()}")
    return log


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def read_points(log, plan):
    """{(temp, code, level, probe): value} from the echoed points, every one required."""
    points = {}
    for line in log.splitlines():
        if not line.startswith("point "):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise ValueError(f"garbled point line: {line}")
        try:
            key = (float(fields[1]), int(fields[2]), fields[3], fields[4])
            value = float(fields[5])
        except ValueError:
            raise ValueError(f"garbled point line: {line}") from None
        if not np.isfinite(value):
            raise ValueError(f"point line without a number: {line}")
        points[key] = value

    probes = [f"probe_m{k}" for k in range(CELLS)] + [f"probe_l{b}" for b in range(BITS)] + ["probe_x", "vcmp"]
    for temp, expected in plan.items():
        for code, level in expected:
            for probe in probes:
                if (float(temp), code, str(level), probe) not in points:
                    raise ValueError(f"no {probe} at {temp:g} C, trim code {code}, level {level}")
    if (0.0, 0, "supply", "vdd") not in points:
        raise ValueError("the supply level was not printed")
    return points


def parameters(points, temp, output_temp, threshold_lsb, iref):
    """The model's parameter lines at one temperature, with the output ratios of output_temp."""
    at = lambda code, level, probe: points[(float(output_temp if level != "cal" else temp), code, level, probe)]
    output_low, output_high = (str(level) for level in OUTPUT_LEVELS)
    swing = OUTPUT_LEVELS[1] - OUTPUT_LEVELS[0]
    lines = []
    for k in range(CELLS):
        probe = f"probe_m{k}"
        main = at(0, "cal", probe)
        bits = [at(2 ** bit, "cal", probe) - main for bit in range(TRIM_BITS)]
        lines.append(f"main {k} {main:.9e}")
        lines.append(f"main_ratio {k} {at(16, output_low, probe) / points[(float(output_temp), 16, 'cal', probe)]:.9f}")
        lines.append(f"main_lambda {k} {(at(16, output_low, probe) - at(16, output_high, probe)) / (swing * at(16, output_low, probe)):.9e}")
        lines += [f"trim {TRIM_BITS * k + bit} {bits[bit]:.9e}" for bit in range(TRIM_BITS)]
    for b in range(BITS):
        probe = f"probe_l{b}"
        lines.append(f"bit {b} {at(0, 'cal', probe):.9e}")
        lines.append(f"bit_ratio {b} {at(16, output_low, probe) / points[(float(output_temp), 16, 'cal', probe)]:.9f}")
        lines.append(f"bit_lambda {b} {(at(16, output_low, probe) - at(16, output_high, probe)) / (swing * at(16, output_low, probe)):.9e}")
    lines.append(f"extra 0 {at(0, 'cal', 'probe_x'):.9e}")
    lines.append(f"vcal 0 {at(0, 'cal', 'vcmp'):.6f}")
    lines.append(f"threshold_lsb 0 {threshold_lsb:.6f}")
    lines.append(f"iref 0 {iref:.6e}")
    lines.append(f"vdd 0 {points[(0.0, 0, 'supply', 'vdd')]:.6f}")
    return "\n".join(lines) + "\n"


def superposition(points, temp):
    """Worst difference (A) over the cells between trim codes 15 and 31 and the sum of their bits."""
    at = lambda code, probe: points[(float(temp), code, "cal", probe)]
    worst = 0.0
    for k in range(CELLS):
        probe = f"probe_m{k}"
        main = at(0, probe)
        for code in (15, 31):
            summed = main + sum(at(2 ** bit, probe) - main for bit in range(TRIM_BITS) if (code >> bit) & 1)
            worst = max(worst, abs(at(code, probe) - summed))
    return worst


def reference_lsb(points, temp):
    """One LSB (A): the binary array over 63, at the compare level."""
    return sum(points[(float(temp), 0, "cal", f"probe_l{b}")] for b in range(BITS)) / 63


# ------------------------------------------------------------------------------
# Compare-path threshold
# ------------------------------------------------------------------------------
def compare_threshold(folder, header, netlist, core):
    """Net threshold (LSB) of memory and comparator at the first decision after the hold."""
    text = compare.deck(header, netlist, compare.wire_loads(core), compare.cascode_sizes(core), FIRST_DECISION)
    log = run_ngspice(folder / "model_compare.sp", text)
    reference, runs = compare.read_log(log, FIRST_DECISION)
    found = compare.threshold(runs, reference, FIRST_DECISION)
    if found is None:
        raise ValueError(f"the first decision never flipped over {len(runs)} runs")
    return found


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
LABELS = ("trim", "raw", "drift")


def run_model(folder, files):
    """Transfers {label: (codes, values)}, trim codes and the closest decision of the model bench."""
    if not MODEL_BENCH.exists():
        raise ValueError(f"{MODEL_BENCH.relative_to(ROOT)} is missing; run make rtl")
    done = subprocess.run(["vvp", "-n", str(MODEL_BENCH), f"+corner={files['corner']}",
                           f"+cold={files['cold']}", f"+hot={files['hot']}"],
                          cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "model_tb.log").write_text(log)
    if done.returncode != 0 or "model_tb done" not in log or re.search(r"(?m)^(ERROR|FATAL|.*error)", log):
        raise ValueError(f"the model bench failed (exit {done.returncode}); see model_tb.log")

    transfers = linearity.transfer_lines(log, LABELS, "model_tb.log")
    trims = {}
    closest = None
    for line in log.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "trim" and len(fields) == 3:
            trims[int(fields[1])] = int(fields[2])
        elif fields[0] == "closest_decision_lsb":
            closest = float(fields[1])
    for label, points in transfers.items():
        if sorted(points) != list(range(1024)):
            raise ValueError(f"the {label} transfer holds {len(points)} codes, not 1024")
    if closest is None or len(trims) < CELLS:
        raise ValueError("the model bench printed no trim codes or closest decision")
    result = {label: (np.array(sorted(points)), np.array([points[c] for c in sorted(points)]))
              for label, points in transfers.items()}
    return result, trims, closest


def characterise(folder, header, netlist, temp):
    """Block simulations and parameter files at the corner, 0 C and 70 C; returns files and figures."""
    plan = point_plan(temp)
    core = CORE.read_text()
    log = run_ngspice(folder / "model_sources.sp", source_deck(header, netlist, core, plan))
    points = read_points(log, plan)
    threshold = compare_threshold(folder, header, netlist, core)

    files = {}
    for name, at, output_at in (("corner", temp, temp), ("cold", CAL_TEMP, temp), ("hot", READ_TEMP, READ_TEMP)):
        path = folder / f"model_{name}.par"
        path.write_text(parameters(points, at, output_at, threshold, 1e-6))
        files[name] = path.name
    lsb = reference_lsb(points, temp)
    reference = 63 * lsb + points[(float(temp), 0, "cal", "probe_x")]
    return files, {"threshold_lsb": threshold, "superposition_lsb": superposition(points, temp) / lsb,
                   "reference_lsb": reference / lsb}


def bench_environment(bench):
    """Run folder, header, netlist and temperature that signoff gives a command bench, or None."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        print(f"{bench}: {missing.args[0]} is not set", file=sys.stderr)
    except ValueError:
        print(f"{bench}: SIGNOFF_TEMP {os.environ['SIGNOFF_TEMP']!r} is not a number", file=sys.stderr)
    return None


def main():
    environment = bench_environment("model")
    if environment is None:
        return 2
    folder, header, netlist, temp = environment

    try:
        files, figures = characterise(folder, header, netlist, temp)
        transfers, trims, closest = run_model(folder, files)
        inl = {label: linearity.worst(linearity.inl_dnl(*transfers[label])[0]) for label in LABELS}
        dnl = linearity.worst(linearity.msb_transitions(*transfers["trim"]))
    except (OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"inl_trim_lsb = {inl['trim']:.4f}")
    print(f"inl_raw_lsb = {inl['raw']:.4f}")
    print(f"inl_drift_lsb = {inl['drift']:.4f}")
    print(f"dnl_trim_lsb = {dnl:.4f}")
    print(f"threshold_lsb = {figures['threshold_lsb']:.4f}")
    print(f"reference_lsb = {figures['reference_lsb']:.4f}")
    print(f"superposition_lsb = {figures['superposition_lsb']:.4f}")
    print(f"closest_decision_lsb = {closest:.4f}")
    print("# trim codes " + " ".join(str(trims[k]) for k in range(CELLS)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
