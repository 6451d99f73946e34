#!/usr/bin/env python3
# ==============================================================================
# whole.py  whole-circuit run, its DNL and the model of its sample
# ==============================================================================

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import linearity  # noqa: E402
import match      # noqa: E402
import model      # noqa: E402

FIGURES  = ("cal_cycles", "fullscale_ua")
PATTERNS = {"trim": "dnl_trim_lsb", "raw": "dnl_raw_lsb"}

# The model is compared with the transistors at typical, so there the run
# also takes the model of its own sample, given the whole circuit's trims.
MODEL_CORNER = "tt"


def deck_figures(log):
    """{name: value} of the deck's own figure lines, every one required."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if len(values) != 1:
            raise ValueError(f"the whole run printed {len(values)} {name} lines, not one")
        found[name] = float(values[0])
        if not math.isfinite(found[name]):
            raise ValueError(f"the whole run printed {name} = {values[0]}")
    return found


def main():
    environment = model.bench_environment("whole")
    if environment is None:
        return 2
    folder, header, cells, temp = environment
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner is None:
        print("whole: SIGNOFF_CORNER is not set", file=sys.stderr)
        return 2

    try:
        log, whole, trims = match.run_whole(folder, header, cells)
        figures = deck_figures(log)
        dnl = {}
        for label in PATTERNS:
            codes = sorted(whole[label])
            dnl[label] = linearity.msb_transitions(codes, [whole[label][code] for code in codes])
        compared = (match.comparison(folder, header, cells, temp, whole, trims, prefix="model_")
                    if corner == MODEL_CORNER else [])
    except (OSError, ValueError, KeyError) as error:
        print(f"whole: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    for label, name in PATTERNS.items():
        print(f"{name} = {linearity.worst(dnl[label]):.4f}")
        print(f"# {label} MSB-transition DNL: " + " ".join(f"{d:+.3f}" for d in dnl[label]))
    print("# trim codes at cal_done " + " ".join(str(trims[k]) for k in range(model.CELLS)))
    if compared:
        print("\n".join(compared))
    return 0


if __name__ == "__main__":
    sys.exit(main())
