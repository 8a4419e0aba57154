"""Figures and verdict of the demonstration"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("demo", ROOT / "scripts" / "demo.py")
demo = importlib.util.module_from_spec(spec)
spec.loader.exec_module(demo)


def log(*lines):
    return "\n".join(["Circuit: * run at tt, 1.2 v, 27 c", "initial_cell0_0_q   =  0.000000e+00",
                      *lines, "Note: Simulation executed from .control section"])


GOOD = log("code = 3", "code_from_model = 0", "bit_errors = 0", "t_access_ns = 0.872")


def test_known_figures():
    print("reading a passing log")
    figures = demo.parse_figures(GOOD)
    assert figures == {"bit_errors": 0, "t_access_ns": pytest.approx(0.872), "code": 3}
    assert demo.verdict(figures)


def test_errors_or_slow_access_fail():
    print("judging bit errors and a late access")
    assert not demo.verdict({"bit_errors": 1, "t_access_ns": 0.872, "code": 3})
    assert not demo.verdict({"bit_errors": 0, "t_access_ns": 20.5, "code": 3})
    assert demo.verdict({"bit_errors": 0, "t_access_ns": 19.9, "code": 3})
    assert not demo.verdict({"bit_errors": 0, "t_access_ns": -0.1, "code": 3})


def test_other_names_are_ignored():
    print("checking that code_from_model is not taken for code")
    figures = demo.parse_figures(log("code_from_model = 0", "code = 2", "bit_errors = 4",
                                     "t_access_ns = 5.13"))
    assert figures["code"] == 2 and figures["bit_errors"] == 4


@pytest.mark.parametrize("text", [
    log("code = 3", "t_access_ns = 0.872"),
    log("code = 3", "bit_errors = 0"),
    log("bit_errors = 0", "t_access_ns = 0.872"),
    log("code = 3", "bit_errors = none", "t_access_ns = 0.872"),
    log("code = 3", "bit_errors = 0", "t_access_ns = nan"),
    log("code = 3", "bit_errors = 0.5", "t_access_ns = 0.872"),
    log("code = 3", "bit_errors = 0", "bit_errors = 2", "t_access_ns = 0.872"),
    "",
])
def test_missing_or_garbled_figures_fail(text):
    print("checking a log with a missing or garbled figure")
    with pytest.raises(demo.DemoError):
        demo.parse_figures(text)


def test_run_folder_is_read_and_a_missing_log_fails(tmp_path, monkeypatch):
    print("reading the bench's log from a run folder")
    folder = tmp_path / "spec" / "trimmed_array" / "tt_vdd_1.2"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log("code = 3", "bit_errors = 0", "t_access_ns = 0.872"))
    monkeypatch.setattr(demo, "OUT", tmp_path)
    with pytest.raises(demo.DemoError):
        demo.bench_output()
    (folder / "command.log").write_text(log("code = 3", "bit_errors = 0", "t_access_ns = 0.872"))
    assert demo.parse_figures(demo.bench_output())["t_access_ns"] == pytest.approx(0.872)
