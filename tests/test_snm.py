"""SNM extraction tests."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "snm"
TOOL = ROOT / "tools" / "snm.py"

sys.path.insert(0, str(ROOT / "tools"))
import snm  # noqa: E402

# Hand results for the piecewise-linear inverters in tests/cases/snm (1 V supply).
# Symmetric pair switching from 0.49 to 0.51 V: the square sits on the flat parts, side 0.49 V.
SYMMETRIC_V = 0.49
# A switches from 0.29 to 0.31 V: its corner reaches into A's slope, 51 s = 15.5 - 0.51.
EARLY_V = (15.5 - 0.51) / 51
# Its other lobe reaches into B's slope from A's edge at 0.31 V, 51 s = 25.5 - 0.31.
EARLY_OTHER_V = (25.5 - 0.31) / 51
# Write side held to 0.2 V up to 0.49 V: the narrowest square has its lower corner at (0.2, 0.49) on the
# write side and its upper corner on A's slope, 51 s = 15.5 - 0.49 (0.3 V where the curves cross the diagonal).
WRITE_V = (15.5 - 0.49) / 51
# Shallow A (1 V at 0.3 V to 0 V at 0.7 V) against a write side at 0.1 V up to 0.6 V: the narrowest square has its
# lower corner at (0.1, 0.6), 3.5 s = 1.75 - 2.5 * 0.1 - 0.6, well off the diagonal, where the side is 0.4 V.
NECK_V = (1.75 - 2.5 * 0.1 - 0.6) / 3.5
# The lobe left by that write ends at (0, 0.7) on the write side, where its square is 0.3 V.
NECK_LOBE_V = 0.3
# A write side parallel to the shallow A (slope -2.5) from (0, 0.75) to (0.2, 0.25) keeps the gap at
# 3.5 s = 1.75 - 0.75 while the lower corner runs along it, then widens; it never narrows.
PLATEAU_V = (1.75 - 0.75) / 3.5


def run_tool(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    return name.strip(), float(value) / 1000


def test_symmetric_pair():
    value = snm.snm(snm.read_curve(CASES / "sym_a.txt"), snm.read_curve(CASES / "sym_b.txt"))
    print(f"symmetric pair: {value * 1000:.2f} mV")
    assert value == pytest.approx(SYMMETRIC_V, abs=2e-3)


@pytest.mark.parametrize("first, second", [("early_a", "sym_b"), ("sym_b", "early_a")])
def test_unequal_lobes_pick_the_smaller(first, second):
    upper_left, lower_right = snm.lobe_squares(snm.read_curve(CASES / f"{first}.txt"),
                                               snm.read_curve(CASES / f"{second}.txt"))
    print(f"{first}, {second}: lobes {upper_left * 1000:.1f} and {lower_right * 1000:.1f} mV")
    assert sorted([upper_left, lower_right]) == pytest.approx([EARLY_V, EARLY_OTHER_V], abs=2e-3)
    name, value = figure(run_tool(CASES / f"{first}.txt", CASES / f"{second}.txt", "--mode", "read"))
    assert name == "snm_mv"
    assert value == pytest.approx(EARLY_V, abs=2e-3)


@pytest.mark.parametrize("first, second", [("sym_a", "write_b"), ("write_b", "sym_a")])
def test_write_margin_both_orders(first, second):
    name, value = figure(run_tool(CASES / f"{first}.txt", CASES / f"{second}.txt", "--mode", "write",
                                  "--name", "wsnm_mv"))
    print(f"write, {first} then {second}: {value * 1000:.2f} mV")
    assert name == "wsnm_mv"
    assert value == pytest.approx(WRITE_V, abs=2e-3)


@pytest.mark.parametrize("first, second", [("shallow_a", "pulled_b"), ("pulled_b", "shallow_a")])
def test_write_margin_narrowest_gap_off_the_diagonal(first, second):
    name, value = figure(run_tool(CASES / f"{first}.txt", CASES / f"{second}.txt", "--mode", "write"))
    lobes = snm.lobe_squares(snm.read_curve(CASES / f"{first}.txt"), snm.read_curve(CASES / f"{second}.txt"))
    print(f"write, {first} then {second}: {value * 1000:.2f} mV, lobes {lobes[0] * 1000:.1f} and {lobes[1] * 1000:.1f} mV")
    assert value == pytest.approx(NECK_V, abs=2e-3)
    assert sorted(lobes) == pytest.approx([-NECK_V, NECK_LOBE_V], abs=2e-3)


@pytest.mark.parametrize("first, second", [("shallow_a", "parallel_b"), ("parallel_b", "shallow_a")])
def test_write_margin_where_the_gap_never_narrows(first, second):
    name, value = figure(run_tool(CASES / f"{first}.txt", CASES / f"{second}.txt", "--mode", "write"))
    print(f"write, flat gap, {first} then {second}: {value * 1000:.2f} mV")
    assert value == pytest.approx(PLATEAU_V, abs=2e-3)


def test_write_margin_negative_when_both_lobes_remain():
    value = snm.snm(snm.read_curve(CASES / "early_a.txt"), snm.read_curve(CASES / "sym_b.txt"), "write")
    print(f"failed write: {value * 1000:.2f} mV")
    assert value == pytest.approx(-EARLY_V, abs=2e-3)


def test_monostable_hold_is_negative():
    value = snm.snm(snm.read_curve(CASES / "sym_a.txt"), snm.read_curve(CASES / "write_b.txt"), "hold")
    print(f"monostable hold: {value * 1000:.2f} mV")
    assert value == pytest.approx(-WRITE_V, abs=2e-3)


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "not a number"),
    ("nan.txt", "NaN"),
    ("short.txt", "points"),
    ("unsorted.txt", "does not rise"),
    ("missing.txt", "cannot read"),
])
def test_bad_input_fails(case, message):
    result = run_tool(CASES / case, CASES / "sym_b.txt")
    print(f"{case}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert message in result.stderr
    assert "snm_mv" not in result.stdout


def test_bad_input_fails_in_second_place():
    result = run_tool(CASES / "sym_a.txt", CASES / "garbled.txt")
    print(f"garbled second file: exit {result.returncode}")
    assert result.returncode != 0
    assert result.stdout == ""


def test_transient_ramp_columns():
    name, value = figure(run_tool(CASES / "sym_a.txt", CASES / "sym_b_ramp.txt"))
    print(f"four-column ramp file: {value * 1000:.2f} mV")
    assert value == pytest.approx(SYMMETRIC_V, abs=2e-3)
