#!/usr/bin/env python3
# ==============================================================================
# match.py  real-number model against the whole circuit, same sample
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import compare    # noqa: E402
import linearity  # noqa: E402
import model      # noqa: E402
import netlist    # noqa: E402

WHOLE    = ROOT / "benches" / "whole.sp"
BOUNDARY = tuple(64 * k for k in range(16))
VOIDED   = re.compile(r"time reversal|simulation\(s\) aborted|Timestep too small", re.I)
GIVEN    = "given_trims.txt"


# ------------------------------------------------------------------------------
# Whole circuit
# ------------------------------------------------------------------------------
def whole_deck(header, cells):
    """The whole-circuit bench with the run's models and cells ahead of its body."""
    return netlist.bench_deck(WHOLE, header, cells, ROOT)


def read_whole(log):
    """{label: {code: current}} from the transfer lines of a whole run."""
    if VOIDED.search(log):
        raise ValueError(f"the whole run was voided: {VOIDED.search(log).group(0)}")
    transfers = linearity.transfer_lines(log, ("trim", "raw"), "run.log")
    for label, points in transfers.items():
        missing = [code for code in BOUNDARY + (1023,) if code not in points]
        if missing:
            raise ValueError(f"the whole run printed no {label} current at codes {missing}")
    return transfers


def read_trims(log):
    """{cell: trim code} at cal_done from the cal_trim lines of a whole run."""
    trims = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "cal_trim":
            continue
        try:
            cell, code = int(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise ValueError(f"garbled cal_trim line: {line!r}") from None
        if len(fields) != 3 or cell in trims or not 0 <= cell < model.CELLS or code not in range(32):
            raise ValueError(f"garbled cal_trim line: {line!r}")
        trims[cell] = int(code)
    if sorted(trims) != list(range(model.CELLS)):
        raise ValueError(f"the whole run printed trim codes for {len(trims)} cells, not {model.CELLS}")
    return trims


# ------------------------------------------------------------------------------
# Model's decisions
# ------------------------------------------------------------------------------
def read_parameters(text):
    """{(name, index): value} of a model parameter file."""
    values = {}
    for line in text.splitlines():
        name, index, value = line.split()
        values[(name, int(index))] = float(value)
    return values


def decision_errors(parameters, trims):
    """Signed decision error (LSB) of the model at each cell, given the transistors' trim codes.

    Along the search path that ends at the transistors' code, each trial is
    one the transistors kept or cleared. A model level above the threshold at
    a kept trial, or below it at a cleared one, is an error of that size, and
    the cell takes its largest. A positive error reads the cell high. The
    first cell follows the settle phase; every later one meets a reference
    resampled after the search of the cell before.
    """
    stored = sum(parameters[("bit", b)] for b in range(model.BITS)) + parameters[("extra", 0)]
    errors = {}
    for cell, code in trims.items():
        threshold = parameters[("threshold_lsb", 0)] + (parameters[("resample_lsb", 0)] if cell > 0 else 0.0)
        worst = 0.0
        kept = 0
        for bit in range(model.TRIM_BITS - 1, -1, -1):
            trial = kept | (1 << bit)
            current = parameters[("main", cell)] + sum(parameters[("trim", model.TRIM_BITS * cell + b)]
                                                       for b in range(model.TRIM_BITS) if (trial >> b) & 1)
            level = ((current - stored) / stored * compare.REFERENCE_LSB
                     + parameters[("decision_lsb", model.decision_index(trial))])
            error = level - threshold
            if (code >> bit) & 1:
                kept = trial
                error = max(error, 0.0)
            else:
                error = min(error, 0.0)
            if abs(error) > abs(worst):
                worst = error
        errors[cell] = worst
    return errors


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def errors(whole, modelled, codes):
    """Model less transistors at each code, in LSB of the transistors' own end points."""
    lsb = (whole[1023] - whole[0]) / 1023
    if not lsb > 0:
        raise ValueError(f"the whole run's transfer does not rise: {whole[0]:g} to {whole[1023]:g} A")
    return {code: (modelled[code] - whole[code]) / lsb for code in codes}


def worst(differences):
    return linearity.worst(list(differences.values()))


def run_whole(folder, header, cells):
    """The whole-circuit run of this sample: its log, transfers {label: {code: current}} and trims."""
    log = model.run_ngspice(folder / "run.sp", whole_deck(header, cells))
    return log, read_whole(log), read_trims(log)


def comparison(folder, header, cells, temp, whole, whole_trims, prefix=""):
    """Figure lines of the model of this sample against its whole run, names led by prefix."""
    files, figures = model.characterise(folder, header, cells, temp)
    (folder / GIVEN).write_text("".join(f"{whole_trims[k]}\n" for k in range(model.CELLS)))
    transfers, trims, closest = model.run_model(folder, files, given=GIVEN)
    modelled = {label: dict(zip(codes.tolist(), values.tolist()))
                for label, (codes, values) in transfers.items()}

    off = sorted(set(whole["trim"]) - set(BOUNDARY))
    boundary = errors(whole["trim"], modelled["trim"], BOUNDARY)
    off_boundary = errors(whole["trim"], modelled["trim"], off)
    given = errors(whole["trim"], modelled["given"], sorted(whole["trim"]))
    raw = errors(whole["raw"], modelled["raw"], sorted(whole["raw"]))
    decided = decision_errors(read_parameters((folder / files["corner"]).read_text()), whole_trims)
    agree = sum(trims[k] == whole_trims[k] for k in range(model.CELLS))

    lines = [
        f"{prefix}error_lsb = {worst(boundary):.4f}",
        f"{prefix}off_boundary_error_lsb = {worst(off_boundary):.4f}",
        f"{prefix}given_error_lsb = {worst(given):.4f}",
        f"{prefix}raw_error_lsb = {worst(raw):.4f}",
        f"{prefix}cells_agree = {agree}",
        f"{prefix}decision_error_mean_lsb = {sum(decided.values()) / len(decided):+.5f}",
        f"{prefix}closest_decision_lsb = {closest:.4f}",
        f"{prefix}threshold_lsb = {figures['threshold_lsb']:.4f}",
        f"{prefix}resample_lsb = {figures['resample_lsb']:.4f}",
        f"{prefix}fullscale_model_ua = {modelled['trim'][1023] * 1e6:.4f}",
        "# trim codes, model   " + " ".join(f"{trims[k]:2d}" for k in range(model.CELLS)),
        "# trim codes, whole   " + " ".join(f"{whole_trims[k]:2d}" for k in range(model.CELLS)),
        "# decision error (LSB) " + " ".join(f"{decided[k]:+.3f}" for k in range(model.CELLS)),
    ]
    for code in sorted(whole["trim"]):
        difference = (boundary | off_boundary)[code]
        lines.append(f"# code {code:4d} whole {whole['trim'][code]:.6e} model {modelled['trim'][code]:.6e} "
                     f"difference {difference:+.4f} LSB, with the whole run's trims {given[code]:+.4f} LSB")
    return lines


def main():
    environment = model.bench_environment("match")
    if environment is None:
        return 2
    folder, header, cells, temp = environment

    try:
        _, whole, whole_trims = run_whole(folder, header, cells)
        lines = comparison(folder, header, cells, temp, whole, whole_trims)
    except (OSError, ValueError, KeyError) as error:
        print(f"match: {error}", file=sys.stderr)
        return 1

    print(f"fullscale_whole_ua = {whole['trim'][1023] * 1e6:.4f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
