# ----------------------------------------------------------------------------
# test_linearity.py    Tests of the linearity figures script
# ----------------------------------------------------------------------------

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "linearity.py"
CASES  = ROOT / "tests" / "cases"

sys.path.insert(0, str(SCRIPT.parent))
import linearity  # noqa: E402

TOLERANCE = 1e-9      # LSB


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def expected_transitions(cell_errors):
    """MSB-transition DNL of the generator model, scaled to the end-point LSB."""
    scale = 1023 / (1023 + sum(cell_errors.values()))
    return np.array([(1 + cell_errors.get(k, 0.0)) * scale - 1 for k in range(1, 16)])


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines() if " = " in line)
    return {name: value for name, value in pairs}


# ============================================================================
# Test inputs
# ============================================================================

def test_case_files_match_generator():
    for name, text in load_generator().cases().items():
        assert (CASES / name).read_text() == text, f"{name} is stale, rerun make_cases.py"


# ============================================================================
# Ideal transfer
# ============================================================================

@pytest.mark.parametrize("name", ["ideal_ramp.txt", "ideal_msb.txt"])
def test_ideal_transfer(name):
    codes, values = linearity.read_transfer(CASES / name)
    inl, dnl = linearity.inl_dnl(codes, values)

    assert np.all(np.abs(inl) < TOLERANCE)
    assert np.allclose(dnl * np.diff(codes), 0, atol=TOLERANCE)
    assert np.all(np.abs(linearity.msb_transitions(codes, values)) < TOLERANCE)
    assert values[-1] - values[0] == pytest.approx(10.23e-6, rel=1e-12)


def test_ideal_command():
    result = run("tests/cases/ideal_msb.txt")

    assert result.returncode == 0
    assert result.stderr == ""
    assert result.stdout.splitlines() == [
        "dnl_lsb = 0.0000",
        "inl_lsb = 0.0000",
        "fullscale_ua = 10.2300",
    ]


# ============================================================================
# Single MSB cell error
# ============================================================================

def test_cell5_transition():
    codes, values = linearity.read_transfer(CASES / "cell5_plus1.txt")
    transitions = linearity.msb_transitions(codes, values)

    # The end-point LSB grows by 1024/1023, which scales every step down.
    assert transitions[4] == pytest.approx(2 * 1023 / 1024 - 1, abs=TOLERANCE)
    others = np.delete(transitions, 4)
    assert np.allclose(others, 1023 / 1024 - 1, atol=TOLERANCE)
    assert linearity.worst(transitions) == pytest.approx(1022 / 1024, abs=TOLERANCE)


def test_cell5_pair_dnl_and_inl():
    codes, values = linearity.read_transfer(CASES / "cell5_plus1.txt")
    inl, dnl = linearity.inl_dnl(codes, values)

    assert dnl[319] == pytest.approx(2 * 1023 / 1024 - 1, abs=TOLERANCE)
    assert dnl[320] == pytest.approx(1023 / 1024 - 1, abs=TOLERANCE)
    assert inl[319] == pytest.approx(-319 / 1024, abs=TOLERANCE)
    assert inl[320] == pytest.approx(703 / 1024, abs=TOLERANCE)
    assert linearity.worst(inl) == pytest.approx(703 / 1024, abs=TOLERANCE)


def test_cell5_command_with_name():
    result = run("tests/cases/cell5_plus1.txt", "--name", "trim")

    assert result.returncode == 0
    assert figures(result.stdout) == {
        "dnl_trim_lsb": "0.9980",
        "inl_trim_lsb": "0.6865",
        "fullscale_trim_ua": "10.2400",
    }


# ============================================================================
# Unequal errors in both orders
# ============================================================================

@pytest.mark.parametrize("name, cell_errors, worst_cell", [
    ("cell3_plus03_cell11_minus06.txt", {3: 0.3, 11: -0.6}, 11),
    ("cell3_plus06_cell11_minus03.txt", {3: 0.6, 11: -0.3}, 3),
])
def test_unequal_errors(name, cell_errors, worst_cell):
    codes, values = linearity.read_transfer(CASES / name)
    transitions = linearity.msb_transitions(codes, values)
    expected = expected_transitions(cell_errors)

    assert np.allclose(transitions, expected, atol=TOLERANCE)
    assert linearity.worst(transitions) == pytest.approx(abs(expected[worst_cell - 1]),
                                                        abs=TOLERANCE)

    result = run(f"tests/cases/{name}")
    assert figures(result.stdout)["dnl_lsb"] == f"{abs(expected[worst_cell - 1]):.4f}"


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3], 0.3),
    ([-0.3, 0.1], 0.3),
    ([0.3, -0.6], 0.6),
    ([0.6, -0.3], 0.6),
    ([-0.6, 0.3], 0.6),
    ([0.0], 0.0),
])
def test_worst(values, expected):
    assert linearity.worst(values) == expected


def test_worst_of_nothing():
    with pytest.raises(ValueError, match="no values"):
        linearity.worst([])


# ============================================================================
# DNL limit
# ============================================================================

def test_double_lsb_fails_limit():
    result = run("tests/cases/cell8_plus2.txt", "--limit", "0.5")
    dnl = 3 * 1023 / 1025 - 1

    assert result.returncode == 1
    assert figures(result.stdout)["dnl_lsb"] == f"{dnl:.4f}"
    assert result.stdout.splitlines()[-1] == (
        f"FAIL: worst MSB-transition DNL {dnl:.4f} LSB exceeds 0.5 LSB")


def test_double_lsb_within_wider_limit():
    result = run("tests/cases/cell8_plus2.txt", "--limit", "2.5")

    assert result.returncode == 0
    assert "FAIL" not in result.stdout


# ============================================================================
# Bad input files
# ============================================================================

BAD_FILES = [
    ("no_such_file.txt",   r"no_such_file\.txt: no such file"),
    ("empty.txt",          r"empty\.txt: no 'code value' lines"),
    ("comments_only.txt",  r"comments_only\.txt: no 'code value' lines"),
    ("garbled_fields.txt", r"garbled_fields\.txt:4: expected 'code value', got 3 fields"),
    ("garbled_value.txt",  r"garbled_value\.txt:4: value '2\.1e-O8' is not a number"),
    ("garbled_code.txt",   r"garbled_code\.txt:4: code '2\.5' is not an integer"),
    ("code_range.txt",     r"code_range\.txt:4: code 1024 is outside 0\.\.1023"),
]


@pytest.mark.parametrize("name, message", BAD_FILES)
def test_bad_file_raises(name, message):
    with pytest.raises(ValueError, match=message):
        linearity.read_transfer(CASES / name)


@pytest.mark.parametrize("name, message", BAD_FILES + [
    ("missing_320.txt", r"missing codes for the MSB transitions: 320$"),
    ("decreasing.txt",  r"transfer is not increasing"),
])
def test_bad_file_command(name, message):
    result = run(f"tests/cases/{name}")

    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("ERROR: ")
    assert len(result.stderr.splitlines()) == 1
    assert re.search(message, result.stderr.strip())


def test_missing_msb_code_raises():
    codes, values = linearity.read_transfer(CASES / "missing_320.txt")
    with pytest.raises(ValueError, match=r"missing codes for the MSB transitions: 320$"):
        linearity.msb_transitions(codes, values)


def test_missing_end_codes_named():
    with pytest.raises(ValueError, match=r": 0, 1023$"):
        linearity.msb_transitions(np.arange(1, 1023), np.arange(1, 1023) * 1.0)


def test_decreasing_transfer_raises():
    codes, values = linearity.read_transfer(CASES / "decreasing.txt")
    with pytest.raises(ValueError, match="transfer is not increasing"):
        linearity.inl_dnl(codes, values)
    with pytest.raises(ValueError, match="transfer is not increasing"):
        linearity.msb_transitions(codes, values)


def test_repeated_code_in_file(tmp_path):
    path = tmp_path / "repeated.txt"
    path.write_text("0 0.0\n5 5e-8\n5 5e-8\n")
    with pytest.raises(ValueError, match=r"repeated\.txt:3: code 5 already given on line 2"):
        linearity.read_transfer(path)


def test_non_finite_value_in_file(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("0 0.0\n1 nan\n")
    with pytest.raises(ValueError, match=r"nan\.txt:2: value 'nan' is not finite"):
        linearity.read_transfer(path)


# ============================================================================
# INL and DNL arguments
# ============================================================================

def test_unsorted_and_sparse_codes():
    inl, dnl = linearity.inl_dnl([5, 0, 2], [5.5, 0.0, 2.0])
    lsb = 5.5 / 5

    assert np.allclose(inl, [0.0, (2.0 - 2 * lsb) / lsb, 0.0])
    assert np.allclose(dnl, [2.0 / (2 * lsb) - 1, 3.5 / (3 * lsb) - 1])


@pytest.mark.parametrize("codes, values, message", [
    ([0],          [0.0],              "at least 2 codes"),
    ([0, 1, 1],    [0.0, 1.0, 1.0],    "repeated codes: 1"),
    ([0, 1, 2],    [0.0, np.nan, 2.0], "NaN or inf values at codes: 1"),
    ([0, 1, 2],    [0.0, 1.0, np.inf], "NaN or inf values at codes: 2"),
    ([0, 1, 2],    [0.0, 1.0],         "length mismatch"),
    ([0, 1, 2],    [1.0, 1.0, 1.0],    "transfer is not increasing"),
    ([0, 1, 2],    [2.0, 1.0, 0.0],    "transfer is not increasing"),
    ([0, 1.5, 2],  [0.0, 1.0, 2.0],    "codes must be integers"),
])
def test_inl_dnl_rejects(codes, values, message):
    with pytest.raises(ValueError, match=message):
        linearity.inl_dnl(codes, values)


# ============================================================================
# Transfer lines of a bench log
# ============================================================================

def test_transfer_lines_reads_each_label():
    text = "note\ntransfer trim 0 1e-9\ntransfer raw 0 2e-9\ntransfer trim 64 6.4e-7\n"
    transfers = linearity.transfer_lines(text, ("trim", "raw"), "run.log")
    assert transfers == {"trim": {0: 1e-9, 64: 6.4e-7}, "raw": {0: 2e-9}}


@pytest.mark.parametrize("line, message", [
    ("transfer trim 0",            r"run\.log:2: garbled transfer line"),
    ("transfer other 0 1e-9",      r"run\.log:2: garbled transfer line"),
    ("transfer trim zero 1e-9",    r"run\.log:2: garbled transfer line"),
    ("transfer trim 0 nan",        r"run\.log:2: transfer value is not finite"),
    ("transfer trim 0 2e-9",       r"run\.log:2: code 0 repeated in the trim transfer"),
])
def test_transfer_lines_refuses_a_bad_line(line, message):
    text = "transfer trim 0 1e-9\n" + line + "\n"
    with pytest.raises(ValueError, match=message):
        linearity.transfer_lines(text, ("trim", "raw"), "run.log")
