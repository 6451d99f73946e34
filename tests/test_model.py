# ----------------------------------------------------------------------------
# test_model.py    Tests of the model, match and whole bench scripts
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import match  # noqa: E402
import model  # noqa: E402
import whole  # noqa: E402

CORE = (ROOT / "spice" / "tidal_core.spice").read_text()
OFFSETS = {index: 0.001 * index for index in range(10)}
PROBES = [f"probe_m{k}" for k in range(15)] + [f"probe_l{b}" for b in range(6)] + ["probe_x", "dump_m0", "vcmp"]


def point_log(plan, skip=None, extra=""):
    """A source-deck log with every point of the plan, each source at 1 nA per probe index."""
    lines = ["point 0 0 supply vdd 1.8"]
    for temp, points in plan.items():
        for code, level in points:
            for index, probe in enumerate(PROBES):
                if (temp, code, level, probe) == skip:
                    continue
                value = 0.9 if probe == "vcmp" else (index + 1) * 1e-9 + code * 1e-12
                lines.append(f"point {temp:g} {code} {level} {probe} {value:.6e}")
    return "\n".join(lines) + "\n" + extra


# ----------------------------------------------------------------------------
# Probe core
# ----------------------------------------------------------------------------
def test_probe_core_puts_every_switch_on_its_own_probe():
    text, ports, probes = model.probe_core(CORE)
    assert probes == sorted(PROBES[:-2])
    assert text.splitlines()[0].split()[1] == "tidal_core_probe"
    for probe in probes:
        switch = next(line for line in text.splitlines() if line.startswith(f"Xsw_{probe[6:]} "))
        assert switch.split()[5] == probe and switch.split()[7] == probe


def test_probe_core_keeps_every_instance_in_the_cores_order():
    text, _, _ = model.probe_core(CORE)
    names = lambda body: [line.split()[0] for line in body.splitlines() if line[:1] == "X"]
    assert names(text) == names(CORE)
    assert "Xmemory" in text and "Xcomparator" in text and "Xtrim14" in text


def test_probe_core_keeps_the_ports_of_the_core():
    _, ports, _ = model.probe_core(CORE)
    assert ports[:4] == ["vdd", "vss", "iref", "iout"]
    assert "q" in ports and "trim_74" in ports


def test_probe_core_fails_on_a_missing_switch():
    core = "\n".join(line for line in CORE.splitlines() if not line.startswith("Xsw_l3 "))
    with pytest.raises(ValueError, match="probe_l3"):
        model.probe_core(core)


def test_probe_core_fails_without_the_subcircuit():
    with pytest.raises(ValueError, match="no single"):
        model.probe_core(CORE.replace(".subckt tidal_core ", ".subckt tidal_other "))


# ----------------------------------------------------------------------------
# Points and parameters
# ----------------------------------------------------------------------------
def test_read_points_reads_every_point():
    plan = model.point_plan(27.0)
    points = model.read_points(point_log(plan), plan)
    assert points[(27.0, 16, "cal", "probe_m0")] == pytest.approx(1e-9 + 16e-12)
    assert points[(0.0, 0, "supply", "vdd")] == pytest.approx(1.8)


def test_read_points_fails_on_a_missing_point():
    plan = model.point_plan(27.0)
    with pytest.raises(ValueError, match="no probe_l2 at 70 C, trim code 4"):
        model.read_points(point_log(plan, skip=(70.0, 4, "cal", "probe_l2")), plan)


def test_read_points_fails_on_a_garbled_line():
    plan = model.point_plan(27.0)
    with pytest.raises(ValueError, match="garbled"):
        model.read_points(point_log(plan, extra="point 27 16 cal probe_m0\n"), plan)


def test_read_points_fails_on_a_value_that_is_not_a_number():
    plan = model.point_plan(27.0)
    with pytest.raises(ValueError):
        model.read_points(point_log(plan, extra="point 27 16 cal probe_m0 nan\n"), plan)


def test_point_plan_takes_the_output_at_the_corner_and_at_70_c():
    plan = model.point_plan(0.0)
    assert (16, 0.0) in plan[0.0] and (16, 0.5) in plan[0.0] and (16, 0.0) in plan[70.0]


def test_trim_bits_are_the_current_at_each_single_bit_less_the_main():
    plan = model.point_plan(27.0)
    points = model.read_points(point_log(plan), plan)
    lines = model.parameters(points, 27.0, 27.0, 0.01, 0.03, OFFSETS, 1e-6).splitlines()
    trims = {int(line.split()[1]): float(line.split()[2]) for line in lines if line.startswith("trim ")}
    assert len(trims) == 75
    for bit in range(5):
        assert trims[bit] == pytest.approx(2 ** bit * 1e-12, rel=1e-6)
    assert "threshold_lsb 0 0.010000" in lines
    assert "resample_lsb 0 0.030000" in lines


def test_reference_lsb_is_the_binary_array_over_63():
    plan = model.point_plan(27.0)
    points = model.read_points(point_log(plan), plan)
    binary = sum((16 + b) * 1e-9 for b in range(6))
    assert model.reference_lsb(points, 27.0) == pytest.approx(binary / 63)


# ----------------------------------------------------------------------------
# Match
# ----------------------------------------------------------------------------
def whole_log(skip=None, extra=""):
    lines = []
    for label in ("trim", "raw"):
        for code in sorted(set(match.BOUNDARY + (1023, 63))):
            if (label, code) != skip:
                lines.append(f"transfer {label} {code} {code * 1e-8:.6e}")
    return "\n".join(lines) + "\n" + extra


def test_errors_are_in_lsb_of_the_transistors_end_points():
    whole = {0: 0.0, 64: 64e-8, 1023: 1023e-8}
    modelled = {0: 0.0, 64: 64.5e-8, 1023: 1023e-8}
    assert match.errors(whole, modelled, (64,))[64] == pytest.approx(0.5)


def test_read_whole_reads_both_transfers():
    transfers = match.read_whole(whole_log())
    assert transfers["trim"][1023] == pytest.approx(1023e-8)
    assert transfers["raw"][63] == pytest.approx(63e-8)


def test_read_whole_fails_on_a_missing_boundary_code():
    with pytest.raises(ValueError, match="codes \\[320\\]"):
        match.read_whole(whole_log(skip=("raw", 320)))


def test_read_whole_fails_on_a_voided_run():
    with pytest.raises(ValueError, match="voided"):
        match.read_whole(whole_log(extra="Error: time reversal 1e-9 in Icarus Shim VPI!\n"))


def test_read_whole_fails_on_a_repeated_code():
    with pytest.raises(ValueError, match="repeated"):
        match.read_whole(whole_log(extra="transfer trim 64 6.4e-07\n"))


# ----------------------------------------------------------------------------
# Decision corrections and the whole run's trims
# ----------------------------------------------------------------------------
def test_decision_index_is_the_bit_under_test_and_the_bit_above():
    assert model.decision_index(16) == 8
    assert model.decision_index(24) == 2 * 3 + 1
    assert model.decision_index(8) == 2 * 3
    assert model.decision_index(17) == 0
    assert model.decision_index(15) == 1
    with pytest.raises(ValueError):
        model.decision_index(0)


def test_decision_offsets_take_each_path_and_the_mean_of_the_first():
    lsb = 1e-8
    cell = lambda code: 6.4e-7 + code * 1e-9
    kept, cleared = model.PATHS
    windows = {kept: [cell(code) + 0.01 * lsb * (k + 1) for k, code in enumerate(kept.codes)],
               cleared: [cell(code) - 0.02 * lsb * (k + 1) for k, code in enumerate(cleared.codes)]}
    offsets = model.decision_offsets(windows, cell, lsb)
    assert offsets[8] == pytest.approx((0.01 - 0.02) / 2)
    assert offsets[model.decision_index(24)] == pytest.approx(0.02)
    assert offsets[model.decision_index(8)] == pytest.approx(-0.04)
    assert offsets[model.decision_index(17)] == pytest.approx(0.05)
    assert offsets[model.decision_index(15)] == pytest.approx(-0.10)
    assert offsets[9] == offsets[8]


def test_decision_offsets_fail_without_both_paths():
    kept, _ = model.PATHS
    with pytest.raises(ValueError, match="no decision seen"):
        model.decision_offsets({kept: [6.4e-7] * 5}, lambda code: 6.4e-7, 1e-8)


def test_read_trims_reads_every_cell():
    log = "".join(f"cal_trim {k} {(3 * k) % 32}\n" for k in range(15))
    assert match.read_trims(log) == {k: (3 * k) % 32 for k in range(15)}


@pytest.mark.parametrize("bad", ["cal_trim 3 \n", "cal_trim 3 40\n", "cal_trim 3 2.5\n", "cal_trim 0 4\n"])
def test_read_trims_fails_on_a_garbled_missing_or_repeated_cell(bad):
    log = "".join(f"cal_trim {k} 16\n" for k in range(15) if k != 3) + bad
    with pytest.raises(ValueError):
        match.read_trims(log)


def decision_parameters(main, threshold=0.0, resample=0.0):
    values = {("bit", b): 10e-9 * 2 ** b for b in range(6)}
    values[("extra", 0)] = 11.25e-9
    values[("threshold_lsb", 0)] = threshold
    values[("resample_lsb", 0)] = resample
    for cell in range(2):
        values[("main", cell)] = main
        for bit in range(5):
            values[("trim", 5 * cell + bit)] = 2.5e-9 * 2 ** bit
    for index in range(10):
        values[("decision_lsb", index)] = 0.0
    return values


def test_decision_error_is_zero_where_the_model_agrees():
    stored = 641.25e-9
    parameters = decision_parameters(stored - 4.1 * 10e-9)
    # needs 4.1 LSB: code 16 (4.0 LSB) kept, 17 (4.25 LSB) cleared
    assert decision_errors(parameters, 16) == pytest.approx(0.0, abs=1e-9)


def test_decision_error_signs_a_model_that_reads_the_cell_high_or_low():
    stored = 641.25e-9
    parameters = decision_parameters(stored - 4.1 * 10e-9)
    # the transistors kept 17: the model's level there is +0.15 LSB
    assert decision_errors(parameters, 17) == pytest.approx(0.15, rel=1e-3)
    # the transistors cleared 16: the model's level there is -0.1 LSB
    assert decision_errors(parameters, 15) == pytest.approx(-0.1, rel=1e-3)


def test_decision_error_takes_the_resample_shift_after_the_first_cell():
    stored = 641.25e-9
    parameters = decision_parameters(stored - 4.1 * 10e-9, resample=0.2)
    # the threshold of cell 1 lies 0.2 LSB higher, so the transistors' 17 is
    # kept below it there, where cell 0 reads +0.15 LSB above its own
    assert decision_errors(parameters, 17) == pytest.approx(0.15, rel=1e-3)
    assert decision_errors(parameters, 17, cell=1) == pytest.approx(0.0, abs=1e-9)


def decision_errors(parameters, code, cell=0):
    return match.decision_errors(parameters, {cell: code})[cell]


# ----------------------------------------------------------------------------
# Whole bench
# ----------------------------------------------------------------------------
def test_deck_figures_reads_each_figure_once():
    log = "cal_cycles = 383.756\nnoise\nfullscale_ua = 10.0777\n"
    assert whole.deck_figures(log) == {"cal_cycles": pytest.approx(383.756), "fullscale_ua": pytest.approx(10.0777)}


@pytest.mark.parametrize("log", ["cal_cycles = 383.756\n",
                                 "cal_cycles = 383.756\nfullscale_ua = 10.1\nfullscale_ua = 10.2\n",
                                 "cal_cycles = 383.756\nfullscale_ua = nan10\n",
                                 "cal_cycles = nan\nfullscale_ua = 10.1\n"])
def test_deck_figures_fails_on_a_missing_repeated_or_garbled_figure(log):
    with pytest.raises(ValueError):
        whole.deck_figures(log)
