#!/usr/bin/env python3
# ==============================================================================
# decisions.py  the model's one threshold against each cell and each decision
# ==============================================================================
# The model takes one net threshold a sample, bisected at cell 0's first
# decision, and corrects each later decision by its window offset. This bench
# bisects the transistors' threshold where the model does not:
#   - at the first decision of each of the 15 cells, each deck keeping the
#     trim DACs ahead of its cell at code 16;
#   - at every later decision of cell 0 along both of the model's paths.
# It prints each threshold beside the model's and the difference, which is
# the model's decision error there. Every threshold is bisected as finely as
# the model's own (0.005 LSB). Run by make decisions, outside CI.

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import compare  # noqa: E402
import model  # noqa: E402


def bisect(folder, name, header, cells, core, plan, cell):
    """Threshold (LSB), cell current at the dump (A) and the zero-delta windows (A) of one deck."""
    found, log, reference = model.bisected(folder / f"{name}.sp",
                                           compare.deck(header, cells, core, plan, cell=cell), plan)
    return found, compare.read_cell_dc(log), compare.read_windows(log, plan), reference / compare.REFERENCE_LSB


def main():
    environment = model.bench_environment("decisions")
    if environment is None:
        return 2
    folder, header, cells, _ = environment
    core = compare.CORE.read_text()
    first = model.FIRST_DECISION

    try:
        # Each cell's first decision, in the model's DC terms: the threshold
        # less the cell's own window offset. The model takes cell 0's for all.
        dc_thresholds = []
        for cell in range(compare.CELLS):
            found, dc, windows, lsb = bisect(folder, f"cell{cell}", header, cells, core, first, cell)
            gap = (windows[0] - dc) / lsb
            dc_thresholds.append(found - gap)
            if cell == 0:
                model_threshold = found
            print(f"cell {cell} threshold_lsb {found:.4f} window_gap_lsb {gap:.4f} "
                  f"dc_threshold_lsb {found - gap:.4f} error_lsb {found - gap - dc_thresholds[0]:.4f}")
        cell_errors = [value - dc_thresholds[0] for value in dc_thresholds[1:]]

        # Cell 0's later decisions. The model takes the net threshold of the
        # first decision for every decision, so the move of the net threshold
        # from the first decision is printed as its error there. This leaves
        # out any error of the model's window offsets, which come from the
        # paths' zero-delta runs, where the node runs away from the threshold
        # at every decision but the last. The delta that brings code 24
        # or 8 to the threshold is about 2.3 LSB, of which about 5 % does not
        # reach the cal drain, so these brackets are twice as wide and halved
        # once more.
        decision_errors = []
        for number, path in enumerate(model.PATHS):
            for depth in range(2, len(path.codes) + 1):
                plan = compare.Plan(path.codes[:depth], 2 * path.bracket, first.halvings + 1)
                found, _, _, _ = bisect(folder, f"path{number}_{depth}", header, cells, core, plan, 0)
                code = plan.codes[-1]
                decision_errors.append(found - model_threshold)
                print(f"decision path {number} depth {depth} code {code} index {model.decision_index(code)} "
                      f"threshold_lsb {found:.4f} error_lsb {found - model_threshold:.4f}")
    except (OSError, ValueError) as error:
        print(f"decisions: {error}", file=sys.stderr)
        return 1

    print(f"cell_error_mean_lsb = {np.mean(cell_errors):.4f}")
    print(f"cell_error_max_lsb = {max(cell_errors, key=abs):.4f}")
    print(f"decision_error_mean_lsb = {np.mean(decision_errors):.4f}")
    print(f"decision_error_max_lsb = {max(decision_errors, key=abs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
