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
import netlist     # noqa: E402

CORE       = ROOT / "spice" / "tidal_core.spice"
MODEL_BENCH = ROOT / "build" / "model_tb.vvp"

BIAS_LINES = ("vcmp",)
DUMP_PROBE = "dump_m0"     # cell 0's dump, for its whole current beside the compare deck's
CELLS      = 15
BITS       = 6
TRIM_BITS  = 5
CAL_TEMP   = 0.0      # calibration temperature of the drift record
READ_TEMP  = 70.0     # read temperature of the drift record

# One decision, the first after the hold, in the compare bench's bracket halved
# six times. The model takes this one threshold for every decision of a sample,
# so it is bisected to 0.005 LSB: at four halvings (0.019 LSB) the threshold's
# own rounding moved every cell of a sample the same way by up to 0.01 LSB.
FIRST_DECISION = compare.Plan(codes=(16,), bracket=compare.FIVE_DECISIONS.bracket, halvings=6)

# The same decision after the search of the cell before. Only the first cell
# samples its reference through the settle phase; every later one resamples
# for four and a half cycles from the state that the last strobe left, and
# the memory's loop (about 2 us) keeps a residue of it. At typical without
# mismatch that moved the threshold by about 0.03 LSB, the model's whole
# decision bias against the transistors.
AFTER_SEARCH = compare.Plan(codes=(16,), bracket=compare.FIVE_DECISIONS.bracket, halvings=6, after_search=True)

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|"
                   r"Timestep too small|no such vector|failed!", re.M)
VALUE = re.compile(r"^value (\S+) (\S+) (\d+) (\S+)\s*$", re.M)


# ------------------------------------------------------------------------------
# Core with every source on its own probe
# ------------------------------------------------------------------------------
def probe_core(core_text):
    """tidal_core as tidal_core_probe: each switch's out and cal on a probe port.

    Every instance keeps its place, so a mismatch sample draws the same
    devices as in the core itself. The dump stays where the core puts it.
    """
    ports, body = netlist.subckt(core_text)
    probes = []
    rewritten = []
    for line in body:
        fields = line.split()
        match = re.match(r"(?i)^Xsw_(m\d+|l\d|x)$", fields[0]) if fields else None
        if match:
            name = match.group(1).lower()
            if len(fields) < 11:
                raise ValueError(f"switch line with {len(fields)} fields: {line}")
            fields[5] = f"probe_{name}"
            fields[7] = f"probe_{name}"
            if name == "m0":
                fields[6] = DUMP_PROBE
            probes.append(f"probe_{name}")
            line = " ".join(fields)
        rewritten.append(line)

    expected = {f"probe_m{k}" for k in range(CELLS)} | {f"probe_l{b}" for b in range(BITS)} | {"probe_x"}
    if set(probes) != expected or len(probes) != len(expected):
        missing = sorted(expected - set(probes))
        raise ValueError(f"the core's switches do not match the array: missing {missing or 'none'}, "
                         f"{len(probes)} found")

    header = ".subckt tidal_core_probe " + " ".join(ports + list(BIAS_LINES) + sorted(expected) + [DUMP_PROBE])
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
DUMP_CODE     = 16    # the compare deck's first code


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
        if re.fullmatch(r"on_m_\d+|on_l_\d|sel_r|sample|strobe", port):
            level = "{vdd}"
        elif re.fullmatch(r"sel_m_\d+|preset", port):
            level = "0"
        else:
            raise ValueError(f"core port {port} has no bench level")
        lines.append(f"V{port} {port} 0 {level}")
    for bit in range(TRIM_BITS):
        lines.append(f"Vtrim_{bit}   trim_code_{bit}   0 0")
        lines.append(f"Vtrim_b_{bit} trim_b_code_{bit} 0 {{vdd}}")
    lines.append("Vscale  scale  0 1")
    lines.append("Voffset offset 0 0")

    # No probe reaches the compare path, so the replica node is held and the
    # comparator is left deciding. Floating, the node and the StrongARM's
    # tail are set by leakage alone, and each operating point took twice as
    # long in gmin stepping.
    lines.append("Vhold_ref xcore.ref 0 {vdd/2}")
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


def trim_lines(code, code_now=None):
    """Alter lines that set the shared trim code, for the bits that differ from code_now."""
    lines = []
    for bit in range(TRIM_BITS):
        on = (code >> bit) & 1
        if code_now is None or on != (code_now >> bit) & 1:
            lines.append(f"alter Vtrim_{bit} dc = {'$high' if on else '0'}")
            lines.append(f"alter Vtrim_b_{bit} dc = {'0' if on else '$high'}")
    return lines


def temperature_block(temp, points, probes):
    """Operating points at one temperature; every probe current echoed at each point."""
    lines = [f"option temp = {temp:g}"]
    code_now = None
    for code, level in points:
        lines += trim_lines(code, code_now)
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


def dump_block(temp):
    """Cell 0 at its dump, at trim code 16, as the compare deck holds it for its check of draws.

    Through its dump rather than its output, so that both decks read the
    cell through the same steering device.
    """
    lines = [f"option temp = {temp:g}"] + trim_lines(DUMP_CODE)
    lines += ["alter Vscale dc = 0", "alter Voffset dc = 0", "alter Von_m_0 dc = 0", "op"]
    for probe in ("probe_m0", DUMP_PROBE):
        lines.append(f"let figure = i(V{probe})")
        lines.append(f'echo "point {temp:g} {DUMP_CODE} dump {probe} $&figure"')
    lines += ["destroy all", "alter Von_m_0 dc = $high"]
    return lines


def source_deck(header, cells, core_text, plan):
    probe_text, ports, probes = probe_core(core_text)
    lines = [
        "TIDAL model: source currents of the core at each trim code",
        f".include {header}",
        f".include {cells}",
        probe_text,
        "",
        "Vdd    vdd  0 {vdd}",
        "Iref   0 iref 1u",
        "Rref   iref 0 100Meg",
        "Rout   iout 0 1k",
        "Blevel level 0 V = v(vcmp) * v(scale) + v(offset)",
        ".options reltol=1e-4",   # as the compare deck, so the two agree on cell 0
        ".options klu",   # same currents as the default solver, a third less CPU
    ]
    lines += [f"V{probe} {probe} level 0" for probe in probes]
    lines.append(f"V{DUMP_PROBE} {DUMP_PROBE} 0 0")
    lines += control_sources(ports)
    lines.append(f"Xcore {core_nodes(ports)} {' '.join(BIAS_LINES)} {' '.join(probes)} {DUMP_PROBE} tidal_core_probe")
    lines += ["", ".control", "set num_threads=1", "let figure = 0", "op", "let high = v(vdd)", "set high = \"$&high\"",
              "let figure = high", 'echo "point 0 0 supply vdd $&figure"', "destroy all"]
    for temp, points in plan.items():
        lines += temperature_block(temp, points, probes + [DUMP_PROBE])
    lines += dump_block(next(iter(plan)))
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

    probes = ([f"probe_m{k}" for k in range(CELLS)] + [f"probe_l{b}" for b in range(BITS)]
              + ["probe_x", DUMP_PROBE, "vcmp"])
    for temp, expected in plan.items():
        for code, level in expected:
            for probe in probes:
                if (float(temp), code, str(level), probe) not in points:
                    raise ValueError(f"no {probe} at {temp:g} C, trim code {code}, level {level}")
    if (0.0, 0, "supply", "vdd") not in points:
        raise ValueError("the supply level was not printed")
    return points


def parameters(points, temp, output_temp, threshold_lsb, resample_lsb, offsets, iref):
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
    lines.append(f"resample_lsb 0 {resample_lsb:.6f}")
    lines += [f"decision_lsb {index} {offsets[index]:.6f}" for index in sorted(offsets)]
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
# The two search paths of a cell at the first bit's threshold: after the
# first decision each keeps the bit above the one under test on one path and
# clears it on the other, so every later decision position is seen with both
# trim steps that a search can take into it.
PATHS = (compare.FIVE_DECISIONS,
         compare.Plan(codes=(16, 8, 12, 14, 15), bracket=compare.FIVE_DECISIONS.bracket,
                      halvings=compare.FIVE_DECISIONS.halvings))


def decision_index(code):
    """Index of a decision at this trial code: 2 x bit under test + the bit above it."""
    if not 0 < code < 2 ** TRIM_BITS:
        raise ValueError(f"trial code {code} out of range")
    bit = (code & -code).bit_length() - 1
    above = (code >> (bit + 1)) & 1 if bit < TRIM_BITS - 1 else 0
    return 2 * bit + above


def decision_offsets(windows, cell_current, lsb):
    """Integrated less DC cell current (LSB) at each decision index, from both paths.

    windows maps each plan to the currents of its zero-delta run, and
    cell_current gives cell 0's DC current at a trim code. An index seen on
    both paths (the first decision) takes the mean.
    """
    seen = {}
    for plan, currents in windows.items():
        for code, current in zip(plan.codes, currents):
            seen.setdefault(decision_index(code), []).append((current - cell_current(code)) / lsb)
    missing = [index for index in range(2 * TRIM_BITS - 1) if index not in seen]
    if missing:
        raise ValueError(f"no decision seen at index {missing}")
    offsets = {index: float(np.mean(values)) for index, values in seen.items()}
    offsets[2 * TRIM_BITS - 1] = offsets[2 * TRIM_BITS - 2]
    return offsets


def bisected(path, text, plan):
    """Threshold (LSB) of the last decision of a compare deck with search, with its log and reference (A)."""
    log = run_ngspice(path, text)
    reference, runs = compare.read_log(log, plan)
    found = compare.threshold(runs, reference, plan)
    if found is None:
        raise ValueError(f"{path.stem}: the last decision never flipped over {len(runs)} runs")
    return found, log, reference


def compare_runs(folder, header, cells, core):
    """Thresholds (LSB) at the first decision from a settled sample and after the search of the
    cell before, cell 0 at the dump (A) and the windows of both paths."""
    settled, log, _ = bisected(folder / "model_compare.sp", compare.deck(header, cells, core, FIRST_DECISION),
                               FIRST_DECISION)
    cell_dc = compare.read_cell_dc(log)
    after, _, _ = bisected(folder / "model_resample.sp", compare.deck(header, cells, core, AFTER_SEARCH),
                           AFTER_SEARCH)

    windows = {}
    for number, plan in enumerate(PATHS):
        log = run_ngspice(folder / f"model_path{number}.sp", compare.deck(header, cells, core, plan, search=False))
        compare.read_log(log, plan, least_runs=1)
        windows[plan] = compare.read_windows(log, plan)
    return settled, after - settled, cell_dc, windows


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
LABELS = ("trim", "raw", "drift")


def run_model(folder, files, given=None):
    """Transfers {label: (codes, values)}, the corner's trim codes and the closest decision.

    With given, the name of a file of 15 trim codes in the run folder, the
    model also sweeps the codes with those trims in place (label "given").
    """
    if not MODEL_BENCH.exists():
        raise ValueError(f"{MODEL_BENCH.relative_to(ROOT)} is missing; run make rtl")
    arguments = ["vvp", "-n", str(MODEL_BENCH), f"+corner={files['corner']}",
                 f"+cold={files['cold']}", f"+hot={files['hot']}"]
    if given:
        arguments.append(f"+given={given}")
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "model_tb.log").write_text(log)
    if done.returncode != 0 or "model_tb done" not in log or re.search(r"(?m)^(ERROR|FATAL|.*error)", log):
        raise ValueError(f"the model bench failed (exit {done.returncode}); see model_tb.log")

    labels = LABELS + (("given",) if given else ())
    transfers = linearity.transfer_lines(log, labels, "model_tb.log")
    trims = {}
    closest = None
    for line in log.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "corner_trim" and len(fields) == 3:
            trims[int(fields[1])] = int(fields[2])
        elif fields[0] == "closest_decision_lsb":
            closest = float(fields[1])
    for label, points in transfers.items():
        if sorted(points) != list(range(1024)):
            raise ValueError(f"the {label} transfer holds {len(points)} codes, not 1024")
    if closest is None or sorted(trims) != list(range(CELLS)):
        raise ValueError("the model bench printed no trim codes of the corner or no closest decision")
    result = {label: (np.array(sorted(points)), np.array([points[c] for c in sorted(points)]))
              for label, points in transfers.items()}
    return result, trims, closest


def characterise(folder, header, cells, temp):
    """Block simulations and parameter files at the corner, 0 C and 70 C; returns files and figures."""
    plan = point_plan(temp)
    core = CORE.read_text()
    log = run_ngspice(folder / "model_sources.sp", source_deck(header, cells, core, plan))
    points = read_points(log, plan)
    threshold, resample, cell_dc, windows = compare_runs(folder, header, cells, core)

    lsb = reference_lsb(points, temp)
    at = lambda code: points[(float(temp), 0, "cal", "probe_m0")] + sum(
        points[(float(temp), 2 ** bit, "cal", "probe_m0")] - points[(float(temp), 0, "cal", "probe_m0")]
        for bit in range(TRIM_BITS) if (code >> bit) & 1)
    offsets = decision_offsets(windows, at, lsb)

    files = {}
    for name, at_temp, output_at in (("corner", temp, temp), ("cold", CAL_TEMP, temp), ("hot", READ_TEMP, READ_TEMP)):
        path = folder / f"model_{name}.par"
        path.write_text(parameters(points, at_temp, output_at, threshold, resample, offsets, 1e-6))
        files[name] = path.name
    reference = 63 * lsb + points[(float(temp), 0, "cal", "probe_x")]
    dump = [(float(temp), DUMP_CODE, "dump", probe) for probe in ("probe_m0", DUMP_PROBE)]
    if any(key not in points for key in dump):
        raise ValueError("the source deck printed no point of cell 0 at its dump")
    whole_cell = sum(points[key] for key in dump)
    draw = (cell_dc - whole_cell) / lsb
    return files, {"threshold_lsb": threshold, "resample_lsb": resample, "superposition_lsb": superposition(points, temp) / lsb,
                   "reference_lsb": reference / lsb, "cell_draw_lsb": draw, "offsets": offsets}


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
    folder, header, cells, temp = environment

    try:
        files, figures = characterise(folder, header, cells, temp)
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
    print(f"resample_lsb = {figures['resample_lsb']:.4f}")
    print(f"cell_draw_lsb = {figures['cell_draw_lsb']:.5f}")
    print(f"reference_lsb = {figures['reference_lsb']:.4f}")
    print(f"superposition_lsb = {figures['superposition_lsb']:.4f}")
    print(f"closest_decision_lsb = {closest:.4f}")
    print("# trim codes " + " ".join(str(trims[k]) for k in range(CELLS)))
    print("# decision offsets (LSB, index 2 x bit + bit above) " +
          " ".join(f"{figures['offsets'][index]:+.4f}" for index in sorted(figures['offsets'])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
