# ----------------------------------------------------------------------------
# test_compare.py    Tests of the compare-path threshold script
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import compare  # noqa: E402

CORE_LOADS = """
.subckt tidal_core vdd vss cal ref
Cw_iout iout vss 300f
Cw_cal  cal  vss 30f
Cw_ref  ref  vss 5f
.ends
"""

LOG = """
Note: Compatibility modes selected: hs a
reference_a 6.42906E-07
step -1 0 1.9E-06
step 1 1 1.79999
step 0 0 -2.5E-06
step 0.5 1 1.8
"""


# ----------------------------------------------------------------------------
# Threshold from decisions
# ----------------------------------------------------------------------------
def test_threshold_is_the_midpoint_of_the_last_bracket():
    assert compare.threshold([(0.1, 0), (0.3, 1)]) == pytest.approx(0.2)
    assert compare.threshold([(-1, 0), (1, 1), (0, 0), (0.5, 1)]) == pytest.approx(0.25)


def test_threshold_keeps_its_sign():
    assert compare.threshold([(-0.3, 0), (-0.1, 1)]) == pytest.approx(-0.2)


def test_threshold_ignores_the_order_of_decisions():
    steps = [(-1, 0), (1, 1), (0, 0), (0.5, 1), (0.25, 1)]
    assert compare.threshold(steps) == compare.threshold(steps[::-1]) == pytest.approx(0.125)


def test_threshold_without_a_flip_is_none():
    assert compare.threshold([(-1, 0), (1, 0)]) is None
    assert compare.threshold([(-1, 1), (1, 1)]) is None


def test_threshold_rejects_an_inverted_comparator():
    with pytest.raises(ValueError):
        compare.threshold([(-1, 1), (1, 0)])


# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------
def test_log_gives_reference_and_steps():
    reference, steps = compare.read_log(LOG)
    assert reference == pytest.approx(642.906e-9)
    assert steps == [(-1.0, 0), (1.0, 1), (0.0, 0), (0.5, 1)]


@pytest.mark.parametrize("broken", [
    LOG.replace("reference_a 6.42906E-07\n", ""),
    LOG.replace("step 1 1 1.79999", "step 1 2 1.79999"),
    LOG + "Error: measure qlevel failed!\n",
    "reference_a 6.4E-07\nstep -1 0 0.0\n",
    "",
])
def test_missing_or_garbled_log_fails(broken):
    with pytest.raises(ValueError):
        compare.read_log(broken)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def test_wire_loads_come_from_the_core():
    assert compare.wire_loads(CORE_LOADS) == {"iout": "300f", "cal": "30f", "ref": "5f"}
    with pytest.raises(ValueError):
        compare.wire_loads(CORE_LOADS.replace("Cw_ref  ref  vss 5f\n", ""))


def test_deck_has_fifteen_msb_switches_on_cal_and_one_ideal_cell():
    text = compare.deck("header.spice", "cells.spice", {"cal": "30f", "ref": "5f"}, 1.0)
    assert len(re.findall(r"(?m)^Xsw_m\d+ vdd 0 vbc \S+ iout 0 cal ", text)) == 15
    assert len(re.findall(r"(?m)^Icell ", text)) == 1
    assert "Cw_cal cal 0 30f" in text and "Cw_ref ref 0 5f" in text
