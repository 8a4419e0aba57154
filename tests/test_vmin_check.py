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
                                                ("hold", 1, True), ("hold", 0, False)])
def test_failing_side_of_each_mechanism(name, value, fails):
    assert vmin_check.EVIDENCE[name][3](value) is fails


def floored(array, array_limits, programmed=None, limits=None):
    data = shmoo(programmed or {code: 0.66 for code in array}, limits or {code: ["self-test"] for code in array})
    table = data["corners"]["ss"]
    table["array_shmoo"] = {str(code): value for code, value in array.items()}
    table["array_limited_by"] = {str(code): names for code, names in array_limits.items()}
    return data


def test_floor_alone_sends_the_check_to_the_array_minimum():
    data = floored({0: 0.70, 1: 0.64, 2: 0.62, 3: 0.62}, {0: ["write"], 1: ["write"], 2: ["read"], 3: ["window"]},
                   {0: 0.70, 1: 0.66, 2: 0.66, 3: 0.66}, {0: ["write"], 1: ["self-test"], 2: ["self-test"],
                                                          3: ["self-test"]})
    assert vmin_check.prediction(data, "ss") == (0.66, 1, ["self-test"])
    assert vmin_check.target(data, "ss") == ("array", (0.62, 2, ["read"]))


def test_array_mechanism_at_the_programmed_minimum_is_checked_there():
    data = floored({code: 0.66 for code in range(4)}, {code: ["window"] for code in range(4)},
                   limits={code: ["window", "self-test"] for code in range(4)})
    assert vmin_check.target(data, "ss") == ("programmed", (0.66, 0, ["window", "self-test"]))
    data = floored({0: 0.71, 1: 0.70}, {0: ["write"], 1: ["window"]}, {0: 0.71, 1: 0.70},
                   {0: ["write"], 1: ["window"]})
    assert vmin_check.target(data, "ss") == ("programmed", (0.70, 1, ["window"]))


def test_missing_array_minimum_fails_where_the_floor_sets_the_programmed_one():
    with pytest.raises(vmin_check.CheckError):
        vmin_check.target(shmoo({0: 0.66}, {0: ["self-test"]}), "ss")


def board(supply, errors, code=2):
    return {"supply": supply, "code": code, "bit_errors": errors, "run": "r", "cpu_s": 1}


def item(supply, fails, name="window"):
    return {"bench": "half_select", "supply": supply, "figure": name, "value": 1.0, "fails": fails, "run": "r",
            "cpu_s": 1}


def test_verdict_on_the_array_minimum():
    target = ("array", (0.62, 2, ["window"]))
    boards = [("programmed", board(0.66, 0)), ("array", board(0.62, 0)), ("array", board(0.60, 5, 3))]
    text = vmin_check.verdict("sf", (0.66, 1, ["self-test"]), target, boards,
                              [("window", item(0.62, False)), ("window", item(0.60, True))])
    assert "array's own minimum is 0.62 V at code 2" in text and "model agrees" in text
    text = vmin_check.verdict("sf", (0.66, 1, ["self-test"]), target, boards,
                              [("window", item(0.62, True)), ("window", item(0.60, True))])
    assert "already fails at the minimum" in text and "model disagrees" in text
    text = vmin_check.verdict("sf", (0.66, 1, ["self-test"]), target,
                              [("programmed", board(0.66, 2))] + boards[1:],
                              [("window", item(0.62, False)), ("window", item(0.60, True))])
    assert "model disagrees" in text


def test_read_named_is_shown_by_bit_errors_below():
    target = ("programmed", (0.70, 1, ["read"]))
    boards = [("programmed", board(0.70, 0, 1)), ("programmed", board(0.68, 4, 3))]
    assert "model agrees" in vmin_check.verdict("ss", target[1], target, boards, [])
    boards[1] = ("programmed", board(0.68, 0, 3))
    assert "does not fail" in vmin_check.verdict("ss", target[1], target, boards, [])


def test_verdict_without_its_checkerboards_fails():
    with pytest.raises(vmin_check.CheckError):
        vmin_check.verdict("ss", (0.70, 1, ["read"]), ("programmed", (0.70, 1, ["read"])),
                           [("programmed", board(0.70, 0, 1))], [])


def test_report_lists_each_run_and_a_verdict_per_corner():
    target = ("array", (0.62, 2, ["window"]))
    boards = {"sf": [("programmed", board(0.66, 0)), ("array", board(0.62, 0)), ("array", board(0.60, 5, 3))]}
    evidence = {"sf": [("window", item(0.62, False)), ("window", item(0.60, True))]}
    text = vmin_check.report({"commit": "abc"}, {"sf": (0.66, 1, ["self-test"])}, {"sf": target}, boards, evidence)
    assert "| sf | programmed | 0.66 V | 1 | self-test | r | 0.66 V | 2 | 0 | 1 |" in text
    assert "| sf | array | 0.62 V | 2 | window | r | 0.60 V | 3 | 5 | 1 |" in text
    assert text.count("\n* sf:") == 1 and "commit abc" in text


def test_stopped_checkerboard_below_is_reported_as_a_stop():
    target = ("array", (0.65, 2, ["window"]))
    stopped = dict(board(0.63, None, 3), stopped="ngspice stopped, timestep too small at 531.3 ns")
    boards = [("programmed", board(0.66, 0)), ("array", board(0.65, 0)), ("array", stopped)]
    text = vmin_check.verdict("sf", (0.66, 2, ["self-test"]), target, boards,
                              [("window", item(0.65, False)), ("window", item(0.63, True))])
    assert "timestep too small at 531.3 ns at 0.63 V" in text and "model agrees" in text


def test_stopped_checkerboard_at_a_minimum_leaves_the_corner_undecided():
    target = ("array", (0.65, 1, ["window"]))
    stop = "ngspice stopped, timestep too small at 429.9 ns"
    for stopped_at in (0.66, 0.65):
        boards = [("programmed", board(0.66, 0)), ("array", board(0.65, 0)), ("array", board(0.63, 0, 3))]
        boards = [(kind, dict(each, bit_errors=None, stopped=stop) if each["supply"] == stopped_at else each)
                  for kind, each in boards]
        text = vmin_check.verdict("sf", (0.66, 1, ["self-test"]), target, boards,
                                  [("window", item(0.65, False)), ("window", item(0.63, True))])
        assert "not decided" in text and "agrees" not in text and "None" not in text
        assert f"{stop} " in text


def test_solver_stop_is_read_from_the_run_log(tmp_path):
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 5.31309e-07, timestep = 1e-21\n")
    assert vmin_check.stop_in(tmp_path) == "ngspice stopped, timestep too small at 531.3 ns"
    (tmp_path / "run.log").write_text("Note: done\n")
    assert vmin_check.stop_in(tmp_path) is None
    assert vmin_check.stop_in(tmp_path / "missing") is None
