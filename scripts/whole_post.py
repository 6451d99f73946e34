#!/usr/bin/env python3
# ==============================================================================
# whole_post.py  MSB-transition DNL of the whole-circuit run
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import linearity  # noqa: E402

PATTERNS = {"trim": "dnl_trim_lsb", "raw": "dnl_raw_lsb"}


def read_log(path):
    return linearity.transfer_lines(path.read_text(), PATTERNS, path)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ERROR: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = Path(folder) / "run.log"
    try:
        transfers = read_log(log)
        for label, figure in PATTERNS.items():
            points = transfers[label]
            if not points:
                raise ValueError(f"{log}: no {label} transfer lines")
            codes = sorted(points)
            dnl = linearity.msb_transitions(codes, [points[c] for c in codes])
            print(f"{figure} = {linearity.worst(dnl):.4f}")
            print(f"# {label} MSB-transition DNL: " + " ".join(f"{d:+.3f}" for d in dnl))
    except (OSError, ValueError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
