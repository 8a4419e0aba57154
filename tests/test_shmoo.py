# Model shmoo result tests

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import shmoo  # noqa: E402
from rhovell import model, tester  # noqa: E402


def result(programmed=0.66, array=0.62):
    table = {"shmoo": {str(code): programmed for code in model.CODES},
             "array_shmoo": {str(code): array for code in model.CODES}}
    corners = {name: {key: dict(value) for key, value in table.items()} for name in shmoo.CORNERS}
    for corner in corners.values():
        corner["die_shift"] = die_shift(0.01)
    return {"corners": corners}


def test_progress():
    print("shmoo tests: the result's check")


def test_whole_result_passes():
    shmoo.check(result())
    shmoo.check(result(array=None))


@pytest.mark.parametrize("table", ["shmoo", "array_shmoo"])
def test_minimum_that_is_not_a_number_fails(table):
    data = result()
    data["corners"]["sf"][table]["2"] = math.nan
    with pytest.raises(model.ModelError):
        shmoo.check(data)


def test_weak_die_missing_at_a_pass_line_or_not_a_number_fails():
    data = result()
    del data["corners"]["tt"]["die_shift"]["shift_v"]["2"]["700"]
    with pytest.raises(model.ModelError):
        shmoo.check(data)
    data = result()
    data["corners"]["ff"]["die_shift"]["shift_v"]["0"]["660"] = math.nan
    with pytest.raises(model.ModelError):
        shmoo.check(data)
    data = result()
    data["corners"]["ff"]["die_shift"]["shift_v"]["0"]["660"] = None
    shmoo.check(data)


@pytest.mark.parametrize("missing", [("corner", "ff"), ("table", "array_shmoo"), ("code", "3")])
def test_missing_corner_table_or_code_fails(missing):
    data = result()
    kind, key = missing
    if kind == "corner":
        del data["corners"][key]
    elif kind == "table":
        del data["corners"]["ss"][key]
    else:
        del data["corners"]["ss"]["shmoo"][key]
    with pytest.raises(model.ModelError):
        shmoo.check(data)


def die_shift(value):
    return {"test_temperature": 27.0, "shift_v": {str(code): {str(line): value for line in range(660, 750, 10)}
                                                  for code in model.CODES}}


def by_temperature(cold, typical, hot):
    return {"-40": {str(code): cold for code in model.CODES}, "27": {str(code): typical for code in model.CODES},
            "125": {str(code): hot for code in model.CODES}}


@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_guard_band_file_takes_the_worst_corner_in_both_orders(tmp_path, order):
    print(f"shmoo tests: guard band file from {order}")
    tables = {"ss": by_temperature(0.72, 0.70, 0.69), "ff": by_temperature(0.66, 0.66, 0.71)}
    source = tmp_path / "shmoo.json"
    source.write_text(json.dumps({"commit": "abc1234", "corners": {name: {"shmoo_by_temperature": tables[name],
                                                                          "die_shift": die_shift(0.0)}
                                                                   for name in order}}))
    target = tmp_path / "guard_band.json"
    shmoo.write_guard_band(source, target)
    data = json.loads(target.read_text())
    assert data["shift_v"] == {str(code): 0.05 for code in model.CODES}
    assert data["shift_v_by_corner"]["ss"] == {str(code): 0.02 for code in model.CODES}
    assert data["commit"] == "abc1234" and data["test_temperature"] == 27.0


def test_guard_band_file_covers_the_weak_die(tmp_path):
    print("shmoo tests: a weak die 60 mV short at ss raises the band from 30 to 70 mV")
    source = tmp_path / "shmoo.json"
    source.write_text(json.dumps({"commit": "abc1234", "corners": {
        "ss": {"shmoo_by_temperature": by_temperature(0.72, 0.70, 0.69), "die_shift": die_shift(0.06)},
        "ff": {"shmoo_by_temperature": by_temperature(0.66, 0.66, 0.66), "die_shift": die_shift(0.0)}}}))
    target = tmp_path / "guard_band.json"
    shmoo.write_guard_band(source, target)
    data = json.loads(target.read_text())
    assert data["shift_v"] == {str(code): 0.06 for code in model.CODES}
    assert data["shift_v_by_corner"]["ff"] == {str(code): 0.0 for code in model.CODES}


def test_guard_band_file_from_a_garbled_shmoo_fails(tmp_path):
    source = tmp_path / "shmoo.json"
    source.write_text(json.dumps({"commit": "abc1234", "corners": {"ss": {"shmoo_by_temperature": {"27": {}}}}}))
    with pytest.raises(tester.ResultsError):
        shmoo.write_guard_band(source, tmp_path / "guard_band.json")
    assert not (tmp_path / "guard_band.json").exists()
