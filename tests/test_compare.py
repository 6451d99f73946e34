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

# reference 641.25 nA, so one LSB is exactly 10 nA
REFERENCE = 641.25e-9
LOG = """
Note: Compatibility modes selected: hs a
step 0 0 1 1 1 0 6.4100E-07 1.2E-05
reference_a 6.4125E-07
step -0.475 0 1 1 0 0 6.3625E-07 -2.9E-05
step 0.525 1 1 1 1 1 6.4625E-07 1.8
step 0.025 0 1 1 1 0 6.4125E-07 -1.6E-05
step 0.035 0 1 1 1 0 6.4135E-07 -1.6E-05
step 0.045 0 1 1 1 1 6.4145E-07 1.79999
"""


def run(delta, last, cell=None, earlier=(0, 1, 1, 1)):
    """One run as read_log returns it; the cell current defaults to the reference plus delta."""
    if cell is None:
        cell = REFERENCE + delta * 10e-9
    return (delta, tuple(earlier) + (last,), cell)


# ----------------------------------------------------------------------------
# Threshold from decisions
# ----------------------------------------------------------------------------
def test_threshold_is_the_cell_current_at_the_flip_less_the_reference():
    runs = [run(0.10, 0), run(0.11, 1)]
    assert compare.threshold(runs, REFERENCE) == pytest.approx(0.105)


def test_threshold_keeps_its_sign():
    runs = [run(-0.13, 0), run(-0.12, 1)]
    assert compare.threshold(runs, REFERENCE) == pytest.approx(-0.125)


def test_threshold_uses_the_measured_cell_current_not_the_delta():
    # The cell sits 0.3 LSB below the reference, so a delta of 0.3 LSB is a
    # net threshold of zero.
    runs = [run(0.295, 0, REFERENCE - 0.005e-8), run(0.305, 1, REFERENCE + 0.005e-8)]
    assert compare.threshold(runs, REFERENCE) == pytest.approx(0.0)


def test_threshold_takes_the_closest_runs_in_either_order():
    runs = [run(-0.5, 0), run(0.5, 1), run(0.0, 0), run(0.25, 1), run(0.01, 1), run(0.005, 0)]
    assert compare.threshold(runs, REFERENCE) == pytest.approx(0.0075)
    assert compare.threshold(runs[::-1], REFERENCE) == pytest.approx(0.0075)


def test_threshold_without_a_flip_is_none():
    assert compare.threshold([run(-0.5, 0), run(0.5, 0)], REFERENCE) is None
    assert compare.threshold([run(-0.5, 1), run(0.5, 1)], REFERENCE) is None


def test_threshold_rejects_an_inverted_comparator():
    with pytest.raises(ValueError):
        compare.threshold([run(-0.01, 1), run(0.01, 0)], REFERENCE)


def test_threshold_rejects_a_wide_bracket():
    with pytest.raises(ValueError):
        compare.threshold([run(-0.05, 0), run(0.05, 1)], REFERENCE)


@pytest.mark.parametrize("earlier", [(1, 1, 1, 1), (0, 0, 1, 1), (0, 1, 1, 0)])
def test_threshold_rejects_wrong_earlier_decisions(earlier):
    with pytest.raises(ValueError):
        compare.threshold([run(0.10, 0, earlier=earlier), run(0.11, 1)], REFERENCE)


# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------
def test_log_gives_reference_and_runs():
    reference, runs = compare.read_log(LOG)
    assert reference == pytest.approx(REFERENCE)
    assert len(runs) == 6
    assert runs[2] == (0.525, (1, 1, 1, 1, 1), pytest.approx(646.25e-9))
    assert compare.threshold(runs, reference) == pytest.approx(0.015)


@pytest.mark.parametrize("broken", [
    LOG.replace("reference_a 6.4125E-07\n", ""),
    LOG.replace("reference_a 6.4125E-07", "reference_a -6.4125E-07"),
    LOG.replace("step 0.525 1 1 1 1 1", "step 0.525 1 1 2 1 1"),
    LOG.replace("step 0.525 1 1 1 1 1 6.4625E-07 1.8", "step 0.525 1 1 1 1 1 6.4625E-07"),
    LOG.replace("6.4625E-07", "nan"),
    LOG + "Error: measure qlevel4 failed!\n",
    "reference_a 6.4E-07\nstep -1 0 1 1 1 0 6.4E-07 0.0\n",
    "",
])
def test_missing_or_garbled_log_fails(broken):
    with pytest.raises(ValueError):
        compare.read_log(broken)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
CORE = (ROOT / "spice" / "tidal_core.spice").read_text()


def instances(text):
    return [line.split()[0].lower() for line in text.splitlines()
            if line[:1] in ("X", "x") and not line.startswith("Xcore ")]


def test_compare_core_keeps_the_cores_instance_order_without_trims_1_to_14():
    text, _ = compare.compare_core(CORE)
    core_order = [name for name in instances(CORE) if name not in {f"xtrim{k}" for k in range(1, 15)}]
    assert instances(text) == core_order
    assert instances(text)[-1] == "xtrim0"


def test_compare_core_refuses_a_trim_dac_ahead_of_the_switches():
    lines = CORE.splitlines()
    trim = next(line for line in lines if line.startswith("Xtrim3 "))
    lines.remove(trim)
    lines.insert(next(k for k, line in enumerate(lines) if line.startswith("Xsw_m0 ")), trim)
    with pytest.raises(ValueError, match="trim DAC comes ahead"):
        compare.compare_core("\n".join(lines))


def test_compare_core_puts_cell_0_and_the_reference_on_ports_of_their_own():
    text, ports = compare.compare_core(CORE)
    switch = next(line.split() for line in text.splitlines() if line.startswith("Xsw_m0 "))
    assert switch[5:8] == ["out_cell", "dump_cell", "cal_cell"]
    for name in [f"Xsw_l{k}" for k in range(6)] + ["Xsw_x"]:
        line = next(line.split() for line in text.splitlines() if line.startswith(name + " "))
        assert line[7] == "cal_reference"
    for name in [f"Xsw_m{k}" for k in range(1, 15)]:
        line = next(line.split() for line in text.splitlines() if line.startswith(name + " "))
        assert line[7] == "cal"
    assert not any(port.startswith("trim") for port in ports)
    assert "cell_trim_4" in ports and "cell_trim_b_0" in ports and ports[-1] == "src_cell"
    assert re.search(r"(?m)^Xtrim0 vdd vbp src_cell vss cell_trim_4 ", text)


def test_compare_core_of_a_later_cell_keeps_the_trim_dacs_ahead_of_it_at_code_16():
    text, ports = compare.compare_core(CORE, cell=3)
    core_order = [name for name in instances(CORE) if name not in {f"xtrim{k}" for k in range(4, 15)}]
    assert instances(text) == core_order
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["Xsw_m3"][3:9] == ["vbc", "src_cell", "out_cell", "dump_cell", "cal_cell", "on_m_3"]
    assert lines["Xsw_m3"][9] == "sel_cell" and lines["Xsw_m0"][9] == "sel_m_0"
    assert lines["Xsw_m0"][5:8] == ["iout", "vss", "cal"]
    # code 16 on trim DACs 0 to 2: bit 4 high, bits 3 to 0 low
    assert lines["Xtrim1"][3:15] == ["src_m1", "vss", "vdd", "vss", "vss", "vss", "vss",
                                     "vss", "vdd", "vdd", "vdd", "vdd"]
    assert lines["Xtrim3"][5:15] == [f"cell_trim_{bit}" for bit in range(4, -1, -1)] + \
        [f"cell_trim_b_{bit}" for bit in range(4, -1, -1)]
    assert "src_cell" in lines["Xarray"] and "src_m3" not in lines["Xarray"]
    assert "sel_cell" in ports and "sel_m_3" not in ports and "sel_m_0" in ports


def test_compare_core_refuses_a_cell_out_of_range():
    with pytest.raises(ValueError, match="no MSB cell"):
        compare.compare_core(CORE, cell=15)


def test_deck_holds_a_real_cell_with_its_trim_and_no_source_on_cal():
    text = compare.deck("header.spice", "cells.spice", CORE)
    assert re.search(r"(?m)^Xcore .* tidal_core_compare$", text)
    assert re.search(r"(?m)^Xtrim0 vdd vbp src_cell ", text)
    sources = re.findall(r"(?m)^I\w+ (\S+) (\S+) ", text)
    assert ("0", "src_cell") in sources
    assert not any("cal" in node or "ref" in node for pair in sources for node in pair)
    assert re.search(r"(?m)^Cw_cal\s+cal\s+vss\s+30f$", text) and re.search(r"(?m)^Cw_ref\s+ref\s+vss\s+30f$", text)


def test_deck_without_search_runs_once():
    text = compare.deck("header.spice", "cells.spice", CORE, search=False)
    assert len(re.findall(r"(?m)^\s*tran ", text)) == 1
    assert len(re.findall(r"(?m)^\s*tran ", compare.deck("header.spice", "cells.spice", CORE))) == 4


def test_trim_bits_follow_the_search_path():
    plan = compare.FIVE_DECISIONS
    for bit in range(5):
        start, changes = compare.trim_changes(bit, plan)
        levels = [start]
        for code in plan.codes[1:]:
            levels.append((code >> bit) & 1)
        assert start == (plan.codes[0] >> bit) & 1
        assert len(changes) == sum(levels[k] != levels[k - 1] for k in range(1, len(levels)))


def test_expected_decisions_follow_the_codes():
    assert compare.FIVE_DECISIONS.expected == (0, 1, 1, 1)
    assert compare.Plan(codes=(16,), bracket=0.15, halvings=4).expected == ()


def test_controls_follow_the_logic_timing():
    assert compare.FIVE_DECISIONS.strobe_us == (7.0, 10.0, 13.0, 16.0, 19.0)
    assert compare.FIVE_DECISIONS.read_us == (7.5, 10.5, 13.5, 16.5, 19.5)
    text = compare.deck("header.spice", "cells.spice", CORE)
    tokens = re.search(r"(?m)^Vpreset preset_in 0 PWL\((.*)\)$", text).group(1).split()
    points = list(zip(tokens[0::2], tokens[1::2]))
    high_from = [float(points[k][0].rstrip("u")) for k in range(len(points) - 1)
                 if points[k][1] == "0" and points[k + 1][1] == "{vdd}"]
    assert high_from == [4.5, 7.5, 10.5, 13.5, 16.5]


def test_windows_come_from_the_zero_delta_run():
    plan = compare.FIVE_DECISIONS
    text = "window -0.1 1 2 3 4 5\nwindow 0 6.4e-07 6.5e-07 6.45e-07 6.42e-07 6.41e-07\n"
    assert compare.read_windows(text, plan) == [6.4e-07, 6.5e-07, 6.45e-07, 6.42e-07, 6.41e-07]


def test_windows_fail_when_garbled_or_missing():
    plan = compare.FIVE_DECISIONS
    with pytest.raises(ValueError):
        compare.read_windows("window 0 6.4e-07 6.5e-07\n", plan)
    with pytest.raises(ValueError):
        compare.read_windows("window 0.1 1 2 3 4 5\n", plan)
    with pytest.raises(ValueError):
        compare.read_windows("window 0 1 2 nan 4 5\n", plan)


def test_cell_dc_is_read_once_and_positive():
    assert compare.read_cell_dc("cell_dc_a 6.41e-07\n") == pytest.approx(6.41e-07)
    for text in ("", "cell_dc_a 1e-7\ncell_dc_a 1e-7\n", "cell_dc_a -1e-7\n", "cell_dc_a nan\n"):
        with pytest.raises(ValueError):
            compare.read_cell_dc(text)
