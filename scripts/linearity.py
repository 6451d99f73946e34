#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# linearity.py    INL and DNL figures of the TIDAL transfer
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

CODE_MAX   = 1023     # 10-bit input
MSB_WEIGHT = 64       # LSB per unary cell
MSB_CELLS  = 15
UA_PER_A   = 1e6

INTEGER = re.compile(r"[+-]?\d+")
NAME    = re.compile(r"\w+")


# ============================================================================
# Transfer analysis
# ============================================================================

def _sorted_transfer(codes, values):
    codes = np.asarray(codes)
    values = np.asarray(values, dtype=float)

    if codes.ndim != 1 or values.ndim != 1:
        raise ValueError("codes and values must be one-dimensional")
    if codes.size != values.size:
        raise ValueError(f"length mismatch: {codes.size} codes but {values.size} values")
    if codes.size < 2:
        raise ValueError(f"at least 2 codes are needed, got {codes.size}")

    # integer codes only
    if codes.dtype.kind == "f":
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError("codes must be integers")
    elif codes.dtype.kind not in "iu":
        raise ValueError("codes must be integers")
    codes = codes.astype(np.int64)

    order = np.argsort(codes, kind="stable")
    codes = codes[order]
    values = values[order]

    repeated = np.unique(codes[1:][np.diff(codes) == 0])
    if repeated.size:
        raise ValueError("repeated codes: " + ", ".join(str(c) for c in repeated))

    bad = ~np.isfinite(values)
    if bad.any():
        raise ValueError("NaN or inf values at codes: " + ", ".join(str(c) for c in codes[bad]))

    return codes, values


def _endpoint_lsb(codes, values):
    if values[-1] <= values[0]:
        raise ValueError(
            f"transfer is not increasing: value at code {codes[-1]} ({values[-1]:g}) "
            f"is not above value at code {codes[0]} ({values[0]:g})")
    return (values[-1] - values[0]) / (codes[-1] - codes[0])


def inl_dnl(codes, values):
    """End-point INL per code and DNL per adjacent pair, in LSB.

    Both arrays are returned in ascending code order, whatever the order of
    the input.
    """
    codes, values = _sorted_transfer(codes, values)
    lsb = _endpoint_lsb(codes, values)

    line = values[0] + lsb * (codes - codes[0])
    inl = (values - line) / lsb
    dnl = np.diff(values) / (lsb * np.diff(codes)) - 1.0
    return inl, dnl


def msb_transitions(codes, values):
    """DNL in LSB of the steps 64k-1 to 64k for k = 1..15."""
    codes, values = _sorted_transfer(codes, values)

    outside = codes[(codes < 0) | (codes > CODE_MAX)]
    if outside.size:
        raise ValueError(f"codes outside 0..{CODE_MAX}: " + ", ".join(str(c) for c in outside))

    edges = MSB_WEIGHT * np.arange(1, MSB_CELLS + 1)
    needed = {0, CODE_MAX} | set((edges - 1).tolist()) | set(edges.tolist())
    missing = sorted(needed - set(codes.tolist()))
    if missing:
        raise ValueError("missing codes for the MSB transitions: "
                         + ", ".join(str(c) for c in missing))

    lsb = _endpoint_lsb(codes, values)
    below = values[np.searchsorted(codes, edges - 1)]
    above = values[np.searchsorted(codes, edges)]
    return (above - below) / lsb - 1.0


def worst(values):
    """Largest magnitude among the values, as an absolute value."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values to take the worst of")
    if not np.all(np.isfinite(values)):
        raise ValueError("NaN or inf among the values")
    return float(np.max(np.abs(values)))


# ============================================================================
# Bench output file
# ============================================================================

def read_transfer(path):
    """Codes and values from a file of 'code value' lines."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None

    codes = []
    values = []
    first_line = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"

        if len(fields) != 2:
            raise ValueError(f"{where}: expected 'code value', got {len(fields)} fields")
        if not INTEGER.fullmatch(fields[0]):
            raise ValueError(f"{where}: code '{fields[0]}' is not an integer")
        code = int(fields[0])
        if not 0 <= code <= CODE_MAX:
            raise ValueError(f"{where}: code {code} is outside 0..{CODE_MAX}")
        try:
            value = float(fields[1])
        except ValueError:
            raise ValueError(f"{where}: value '{fields[1]}' is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{where}: value '{fields[1]}' is not finite")
        if code in first_line:
            raise ValueError(f"{where}: code {code} already given on line {first_line[code]}")

        first_line[code] = number
        codes.append(code)
        values.append(value)

    if not codes:
        raise ValueError(f"{path}: no 'code value' lines (file is empty)")
    return np.array(codes, dtype=np.int64), np.array(values, dtype=float)


def transfer_lines(text, labels, source):
    """{label: {code: value}} from the 'transfer LABEL CODE VALUE' lines of a bench log."""
    transfers = {label: {} for label in labels}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "transfer":
            continue
        where = f"{source}:{number}"
        if len(fields) != 4 or fields[1] not in transfers:
            raise ValueError(f"{where}: garbled transfer line: {line!r}")
        try:
            code, value = int(fields[2]), float(fields[3])
        except ValueError:
            raise ValueError(f"{where}: garbled transfer line: {line!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{where}: transfer value is not finite: {line!r}")
        if code in transfers[fields[1]]:
            raise ValueError(f"{where}: code {code} repeated in the {fields[1]} transfer")
        transfers[fields[1]][code] = value
    return transfers


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Report the MSB-transition DNL, INL and full scale of a TIDAL transfer.")
    parser.add_argument("file", help="bench output, one 'code value' pair a line, value in A")
    parser.add_argument("--name", help="tag placed in the figure names (dnl_NAME_lsb)")
    parser.add_argument("--limit", type=float, metavar="LSB",
                        help="exit 1 when the worst MSB-transition DNL exceeds this")
    args = parser.parse_args(argv)

    if args.name is not None and not NAME.fullmatch(args.name):
        print(f"ERROR: --name '{args.name}' must be letters, digits and underscores only",
              file=sys.stderr)
        return 2
    if args.limit is not None and not (math.isfinite(args.limit) and args.limit >= 0):
        print(f"ERROR: --limit {args.limit:g} must be a finite, non-negative LSB count",
              file=sys.stderr)
        return 2

    try:
        codes, values = read_transfer(args.file)
        transitions = msb_transitions(codes, values)
        inl, _ = inl_dnl(codes, values)
    except ValueError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 2

    # figures
    dnl_worst = worst(transitions)
    inl_worst = worst(inl)
    fullscale = values[codes == CODE_MAX][0] - values[codes == 0][0]

    tag = f"_{args.name}" if args.name else ""
    print(f"dnl{tag}_lsb = {dnl_worst:.4f}")
    print(f"inl{tag}_lsb = {inl_worst:.4f}")
    print(f"fullscale{tag}_ua = {fullscale * UA_PER_A:.4f}")

    if args.limit is not None and dnl_worst > args.limit:
        print(f"FAIL: worst MSB-transition DNL {dnl_worst:.4f} LSB exceeds {args.limit:g} LSB")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
