"""Crossings script tests"""

import importlib.util
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load():
    spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossings = load()


def test_judge_both_bounds():
    print("checking figures against a band")
    assert crossings.judge(30.0, 24, 36) == "met"
    assert crossings.judge(23.9, 24, 36) == "missed"
    assert crossings.judge(36.1, 24, 36) == "missed"
    assert crossings.judge(0, None, 0) == "met"
    assert crossings.judge(1, None, 0) == "missed"


def test_bound_text():
    print("checking the limit text")
    assert crossings.bound(5, None, "ns") == "at least 5 ns"
    assert crossings.bound(None, 0, "") == "at most 0"


def test_every_row_names_a_known_case():
    print("checking that every crossing corner has a description")
    config = tomllib.loads((ROOT / crossings.CONFIG).read_text())
    names = {corner["name"] for corner in config["corner"]}
    assert names == set(crossings.CASES)
    for row in config["spec"]:
        assert set(row["corners"]) <= names
