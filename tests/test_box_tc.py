# Box-method TC of VREF, scripts/box_tc.py

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "box_tc.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("box_tc", SCRIPT)
box_tc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(box_tc)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def assert_refused(result, path, reason):
    """Exit 2, nothing on stdout, and one line on stderr naming the file and the reason."""
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert str(path) in lines[0]
    assert reason in lines[0]


def assert_hand_value(compute, path):
    temps, vrefs = box_tc.read_table(path)
    tc_ppm = compute(temps, vrefs)
    assert tc_ppm > 0
    assert tc_ppm == pytest.approx(100.0, rel=1e-12)


# Hand values

def test_line_of_100_uv_per_kelvin():
    # 1 V at 27 C, 100 uV/K from -40 C to 125 C: box 16.5 mV over 1 V x 165 K is 100 ppm/C
    result = run(CASES / "box_tc_rising.txt")
    assert result.returncode == 0
    assert result.stdout == "tc_ppm = 100\n"
    assert result.stderr == ""


@pytest.mark.parametrize("name", ["box_tc_rising.txt", "box_tc_falling.txt"])
def test_both_orders_give_the_same_positive_figure(name):
    # rising: minimum at the cold end, maximum at the hot end; falling: the reverse
    assert_hand_value(box_tc.box_tc_ppm, CASES / name)


@pytest.mark.parametrize("name", ["box_tc_rising.txt", "box_tc_falling.txt"])
def test_swapped_min_and_max_fail_the_hand_check(name):
    def swapped(temps, vrefs):
        # min - max instead of max - min
        return -box_tc.box_tc_ppm(temps, vrefs)

    with pytest.raises(AssertionError):
        assert_hand_value(swapped, CASES / name)


def test_divisor_is_the_table_span():
    # 100 uV/K from -20 C to 80 C: box 10 mV over 1 V x 100 K is 100 ppm/C
    temps = np.array([-20.0, 27.0, 80.0])
    vrefs = 1 + 100e-6 * (temps - 27)
    assert box_tc.box_tc_ppm(temps, vrefs) == pytest.approx(100.0, rel=1e-12)


def test_vref_at_27_interpolated():
    # VREF(27 C) = 1.02 - 0.01 x 27 / 40 = 1.01325 V between the 0 C and 40 C rows;
    # box 20 mV over 1.01325 V x 165 K is 119.626 ppm/C
    temps, vrefs = box_tc.read_table(CASES / "box_tc_bow.txt")
    assert box_tc.vref_at(temps, vrefs, 27.0) == pytest.approx(1.01325, rel=1e-12)
    assert box_tc.box_tc_ppm(temps, vrefs) == pytest.approx(0.02 / (1.01325 * 165) * 1e6, rel=1e-12)


# Limit

def test_just_past_the_limit_fails():
    result = run(CASES / "box_tc_35_01.txt", "--limit", 35)
    assert result.returncode == 1
    assert result.stdout.splitlines()[0] == "tc_ppm = 35.01"
    assert "exceeds the limit of 35 ppm/C" in result.stdout


def test_just_under_the_limit_passes():
    result = run(CASES / "box_tc_34_99.txt", "--limit", 35)
    assert result.returncode == 0
    assert result.stdout == "tc_ppm = 34.99\n"


# Checks that cannot run

@pytest.mark.parametrize("name, reason", [
    ("box_tc_missing.txt", "cannot read"),
    ("box_tc_empty.txt", "empty table"),
    ("box_tc_garbled_text.txt", "'volts' is not a number"),
    ("box_tc_one_column.txt", "1 columns, expected 2"),
    ("box_tc_nan.txt", "'nan' is not a number"),
    ("box_tc_two_rows.txt", "2 rows, at least 3 needed"),
    ("box_tc_not_increasing.txt", "not strictly increasing"),
    ("box_tc_no_room.txt", "27 C is outside the table"),
    ("box_tc_negative.txt", "not positive"),
])
def test_bad_table_exits_2(name, reason):
    path = CASES / name
    result = run(path, "--limit", 35)
    assert_refused(result, path, reason)


def test_bad_table_raises_from_the_functions():
    with pytest.raises(box_tc.CheckError, match="'nan' is not a number"):
        box_tc.read_table(CASES / "box_tc_nan.txt")
    with pytest.raises(box_tc.CheckError, match="not strictly increasing"):
        box_tc.box_tc_ppm([-40.0, 125.0, 27.0], [1.0, 1.0, 1.0])


# Compare with the bench

def test_compare_agrees():
    result = run(CASES / "box_tc_rising.txt", "--compare", 100.005)
    assert result.returncode == 0
    assert "agrees with 100.005 within 0.01 ppm/C" in result.stdout


def test_compare_disagrees():
    result = run(CASES / "box_tc_rising.txt", "--compare", 100.02)
    assert result.returncode == 1
    assert "differs from 100.02" in result.stdout


def test_compare_with_wider_tolerance():
    result = run(CASES / "box_tc_rising.txt", "--compare", 100.02, "--tolerance", 0.05)
    assert result.returncode == 0


# Compare with values.csv

def test_values_row():
    assert box_tc.read_values(CASES / "box_tc_values.csv", "slow_cold") == 35.01
    result = run(CASES / "box_tc_rising.txt", "--values", CASES / "box_tc_values.csv", "--corner", "tt")
    assert result.returncode == 0
    assert "agrees with 100 within 0.01 ppm/C" in result.stdout


def test_values_row_disagrees():
    result = run(CASES / "box_tc_34_99.txt",
                 "--values", CASES / "box_tc_values.csv", "--corner", "slow_cold")
    assert result.returncode == 1
    assert "differs from 35.01" in result.stdout


def test_values_duplicated_consistent_row():
    result = run(CASES / "box_tc_rising.txt",
                 "--values", CASES / "box_tc_values_duplicate.csv", "--corner", "tt")
    assert result.returncode == 0


@pytest.mark.parametrize("name, corner, reason", [
    ("box_tc_values_conflict.csv", "tt", "conflicting values 99.5, 100"),
    ("box_tc_values.csv", "fast_hot", "no tc_box row for corner fast_hot"),
    ("box_tc_values_garbled.csv", "tt", "4 fields, expected 5"),
    ("box_tc_values_missing.csv", "tt", "cannot read"),
])
def test_bad_values_exits_2(name, corner, reason):
    path = CASES / name
    result = run(CASES / "box_tc_rising.txt", "--values", path, "--corner", corner)
    assert_refused(result, path, reason)
