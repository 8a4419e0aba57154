# Minimum-supply check tests

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import vmin_check  # noqa: E402


def shmoo(minimums, limits=None):
    limits = limits or {code: ["window"] for code in minimums}
    return {"corners": {"ss": {"shmoo": {str(code): value for code, value in minimums.items()},
                               "limited_by": {str(code): names for code, names in limits.items()}}}}


def test_progress():
    print("vmin check tests: prediction and bench figures")


@pytest.mark.parametrize("minimums", [{0: 0.75, 1: 0.71, 2: 0.71, 3: 0.72}, {3: 0.72, 2: 0.71, 1: 0.71, 0: 0.75}])
def test_lowest_supply_and_its_smallest_code_in_either_order(minimums):
    limits = {0: ["write"], 1: ["write", "window"], 2: ["window"], 3: ["window"]}
    assert vmin_check.prediction(shmoo(minimums, limits), "ss") == (0.71, 1, ["write", "window"])


def test_code_without_a_minimum_is_passed_over():
    assert vmin_check.prediction(shmoo({0: None, 1: 0.70, 2: 0.69, 3: 0.69}), "ss")[:2] == (0.69, 2)


@pytest.mark.parametrize("data", [shmoo({0: None, 1: None, 2: None, 3: None}), {"corners": {}},
                                  shmoo({0: "x", 1: 0.7, 2: 0.7, 3: 0.7}), {"corners": {"ss": {"shmoo": {"0": 0.7}}}}])
def test_missing_or_garbled_prediction_fails(data):
    with pytest.raises(vmin_check.CheckError):
        vmin_check.prediction(json.loads(json.dumps(data)), "ss")


def test_last_printed_figure():
    assert vmin_check.figure("bit_errors = 3\ncode = 1\nbit_errors = 0\n", "bit_errors") == 0.0
    assert vmin_check.figure("write_window_slack_ns = -1.250\n", "write_window_slack_ns") == -1.25


@pytest.mark.parametrize("text", ["", "bit_errors = x\n", "bit_error = 0\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(vmin_check.CheckError):
        vmin_check.figure(text, "bit_errors")


def test_write_fails_under_four_measured_sigmas(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps({"wm_fitted_on": [{"code": 0, "sigma_mv": 14.65}, {"code": 1, "sigma_mv": 10.0}]}))
    assert vmin_check.measured_sigma(1, path) == 10.0
    assert vmin_check.measured_sigma(0, path) == 14.65
    with pytest.raises(vmin_check.CheckError):
        vmin_check.measured_sigma(2, path)
    path.write_text("{")
    with pytest.raises(vmin_check.CheckError):
        vmin_check.measured_sigma(1, path)


def test_committed_fit_sets_the_write_floor():
    assert vmin_check.write_fails(50.0 + 4 * 13.0 - 0.1, 3) and not vmin_check.write_fails(50.0 + 4 * 13.0, 3)


@pytest.mark.parametrize("name, value, fails", [("window", 4.9, True), ("window", 5.0, False),
                                                ("hold", 1, True), ("hold", 0, False),
                                                ("self-test", -0.1, True), ("self-test", 0.0, False)])
def test_failing_side_of_each_mechanism(name, value, fails):
    assert vmin_check.EVIDENCE[name][3](value) is fails
