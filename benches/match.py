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
import linearity  # noqa: E402
import model      # noqa: E402

WHOLE    = ROOT / "benches" / "whole.sp"
BOUNDARY = tuple(64 * k for k in range(16))
VOIDED   = re.compile(r"time reversal|simulation\(s\) aborted|Timestep too small", re.I)


# ------------------------------------------------------------------------------
# Whole circuit
# ------------------------------------------------------------------------------
def whole_deck(header, netlist):
    """The whole-circuit bench with the run's models and cells ahead of its body."""
    lines = WHOLE.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith((".", "*")):
        raise ValueError(f"{WHOLE.name} has no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def read_whole(log):
    """{label: {code: current}} from the transfer lines of a whole run."""
    if VOIDED.search(log):
        raise ValueError(f"the whole run was voided: {VOIDED.search(log).group(0)}")
    transfers = linearity.transfer_lines(log, ("trim", "raw"), "match_whole.log")
    for label, points in transfers.items():
        missing = [code for code in BOUNDARY + (1023,) if code not in points]
        if missing:
            raise ValueError(f"the whole run printed no {label} current at codes {missing}")
    return transfers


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


def main():
    environment = model.bench_environment("match")
    if environment is None:
        return 2
    folder, header, netlist, temp = environment

    try:
        files, figures = model.characterise(folder, header, netlist, temp)
        transfers, trims, closest = model.run_model(folder, files)
        modelled = {label: dict(zip(codes.tolist(), values.tolist()))
                    for label, (codes, values) in transfers.items()}

        log = model.run_ngspice(folder / "match_whole.sp", whole_deck(header, netlist))
        whole = read_whole(log)

        off = sorted(set(whole["trim"]) - set(BOUNDARY))
        boundary = errors(whole["trim"], modelled["trim"], BOUNDARY)
        off_boundary = errors(whole["trim"], modelled["trim"], off)
        raw = errors(whole["raw"], modelled["raw"], sorted(whole["raw"]))
    except (OSError, ValueError) as error:
        print(f"match: {error}", file=sys.stderr)
        return 1

    print(f"error_lsb = {worst(boundary):.4f}")
    print(f"off_boundary_error_lsb = {worst(off_boundary):.4f}")
    print(f"raw_error_lsb = {worst(raw):.4f}")
    print(f"closest_decision_lsb = {closest:.4f}")
    print(f"threshold_lsb = {figures['threshold_lsb']:.4f}")
    print(f"fullscale_whole_ua = {whole['trim'][1023] * 1e6:.4f}")
    print(f"fullscale_model_ua = {modelled['trim'][1023] * 1e6:.4f}")
    print("# trim codes " + " ".join(str(trims[k]) for k in range(model.CELLS)))
    for code in sorted(whole["trim"]):
        difference = (boundary | off_boundary)[code]
        print(f"# code {code:4d} whole {whole['trim'][code]:.6e} model {modelled['trim'][code]:.6e} "
              f"difference {difference:+.4f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
