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
    transfers = {label: {} for label in PATTERNS}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "transfer":
            continue
        if len(fields) != 4 or fields[1] not in transfers:
            raise ValueError(f"{path}:{number}: garbled transfer line: {line!r}")
        code, value = int(fields[2]), float(fields[3])
        if code in transfers[fields[1]]:
            raise ValueError(f"{path}:{number}: code {code} repeated")
        transfers[fields[1]][code] = value
    return transfers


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
