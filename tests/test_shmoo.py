# Model shmoo result tests

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import shmoo  # noqa: E402
from rhovell import model  # noqa: E402


def result(programmed=0.66, array=0.62):
    table = {"shmoo": {str(code): programmed for code in model.CODES},
             "array_shmoo": {str(code): array for code in model.CODES}}
    return {"corners": {name: {key: dict(value) for key, value in table.items()} for name in shmoo.CORNERS}}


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
