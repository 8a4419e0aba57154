"""Weak-die bench at the tester's pass line"""

import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rhovell.measure import MeasurementError  # noqa: E402
from rhovell.model import ModelError  # noqa: E402

spec = importlib.util.spec_from_file_location("guard_die_bench", ROOT / "benches" / "guard_die.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

HEADER = "* ss\n.lib models mos_ss\n.option seed=1\n.temp 27.0\n.param vdd=0.75\n.param code=2.0\n"
SHIFT = {0: 0.06, 1: 0.01, 2: 0.01, 3: 0.01}


class Margins:
    """A die on written-out margins: it writes wherever the margin, in V, is above its low level."""

    def __init__(self, margin):
        self.margin = margin
        self.calls = []

    def steps(self, supply, temperature, code, low, high, halvings):
        self.calls.append((round(supply, 6), temperature, code))
        result = []
        for _ in range(halvings):
            level = (low + high) / 2
            passed = self.margin(supply, temperature, code) > level
            result.append((level, passed))
            low, high = (level, high) if passed else (low, level)
        return result

    def writes(self, supply, temperature, code, level):
        self.calls.append((round(supply, 6), temperature, code))
        return self.margin(supply, temperature, code) > level


def margin(cold_loss, code0_gain=0.0, slope=1.0):
    """Margin in V: 0.1 V at 0.73 V, 27 C, code 1, rising with supply and code, lower by cold_loss at -40 C."""
    def value(supply, temperature, code):
        result = 0.1 + slope * (supply - 0.73) + 0.02 * (code - 1) - (cold_loss if temperature < 0 else 0.0)
        return result + (code0_gain if code == 0 else 0.0)
    return value


def figures(capsys):
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_header_moves_supply_and_temperature_and_drops_the_code():
    print("guard_die: the corner header at 0.73 V, -40 C")
    text = bench.run_header(HEADER, 0.73, -40.0)
    assert ".param vdd=0.73\n" in text and ".temp -40\n" in text
    assert "code" not in text and "27.0" not in text and ".lib models mos_ss" in text


@pytest.mark.parametrize("header", [HEADER.replace(".temp 27.0\n", ""), HEADER + ".temp 125\n",
                                    HEADER.replace(".param vdd=0.75\n", "")])
def test_header_without_one_temperature_or_supply_fails(header):
    with pytest.raises((MeasurementError, ModelError)):
        bench.run_header(header, 0.73, -40.0)


def test_trial_deck_sets_the_search():
    print("guard_die: one trial at 0.1625 V, and a search from 0 V to 0.73 V")
    once = bench.trial_deck("h", "n", 2, 0.1625, 0.1625, 1)
    assert "set lo = 0.162500\nset hi = 0.162500\n" in once and "while $step <= 1\n" in once
    assert ".param code=2\n" in once and ".include h\n.include n\n" in once
    search = bench.trial_deck("h", "n", 0, 0.0, 0.73, 8)
    assert "set lo = 0.000000\nset hi = 0.730000\n" in search and "while $step <= 8\n" in search


def test_cold_loss_fails_the_cold_write(capsys):
    print("guard_die: a die at 0.73 V that loses 40 mV of margin at -40 C")
    die = Margins(margin(cold_loss=0.04))
    assert bench.judge(die, 0.75, 27.0, 1, SHIFT) == 0
    result = figures(capsys)
    assert result["die_level_mv"] == pytest.approx(100, abs=3)
    assert result["pass_line_v"] == 0.73 and result["programmed_code"] == 1
    assert result["write_fails_cold"] == 1 and result["write_fails_hot"] == 0
    assert result["use_write_failures"] == 1
    assert (0.72, 27.0, 1) in die.calls and (0.68, 27.0, 0) in die.calls


def test_wider_guard_band_covers_the_same_die(capsys):
    print("guard_die: the same die with 70 mV of guard band at code 1")
    die = Margins(margin(cold_loss=0.04))
    assert bench.judge(die, 0.75, 27.0, 1, SHIFT | {1: 0.06}) == 0
    result = figures(capsys)
    assert result["pass_line_v"] == 0.68 and result["use_write_failures"] == 0


@pytest.mark.parametrize("code0_gain, programmed", [(0.2, 0), (0.0, 1)])
def test_lower_code_that_passes_its_line_is_programmed(capsys, code0_gain, programmed):
    print(f"guard_die: code 0 stronger by {code0_gain} V, expecting code {programmed}")
    die = Margins(margin(cold_loss=0.0, code0_gain=code0_gain))
    bench.judge(die, 0.75, 27.0, 1, {0: 0.0, 1: 0.01, 2: 0.01, 3: 0.01})
    assert figures(capsys)["programmed_code"] == programmed


def test_die_that_still_writes_below_the_line_fails():
    print("guard_die: a margin flat in supply, so the die is not at the pass line")
    with pytest.raises(MeasurementError):
        bench.judge(Margins(margin(cold_loss=0.0, slope=0.0)), 0.75, 27.0, 1, SHIFT)


def test_code_without_a_guard_band_fails():
    with pytest.raises(MeasurementError):
        bench.judge(Margins(margin(cold_loss=0.0)), 0.75, 27.0, 3, SHIFT | {3: None})
