"""Stimulus and initial state of the macro benches"""

import importlib.util
import re
from pathlib import Path

import pytest

from rhovell import pattern

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("gen_stimulus", ROOT / "scripts" / "gen_stimulus.py")
gen_stimulus = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_stimulus)

IC = re.compile(r"v\(([^)]+)\)=(\{vdd\}|0)")


def cell(row, column, side):
    return gen_stimulus.CELL_NODE.format(macro=gen_stimulus.MACRO, row=row, column=column, side=side)


def ic_values(text):
    """Node to logic level for every .ic entry of a generated file."""
    values = {}
    for line in text.splitlines():
        if line.startswith(".ic "):
            for node, level in IC.findall(line):
                assert node not in values, f"{node} set twice"
                values[node] = 1 if level == "{vdd}" else 0
    return values


def test_every_cell_and_latch_is_set():
    print("counting the initial-state nodes of each bench")
    for render in gen_stimulus.OUTPUTS.values():
        values = ic_values(render())
        assert len(values) == 2 * pattern.WORDS * pattern.BITS + 2 * 22 + 2 * pattern.BITS
        assert values["xdut.xlcen.x"] != values["xdut.xlcen.y"]
        assert values["xdut.xr7.x"] == 1 and values["xdut.xr7.y"] == 0


def test_checkerboard_starts_inverted():
    print("checking that each first write of the checkerboard flips every bit")
    values = ic_values(gen_stimulus.render_trimmed_array())
    first_writes = {}
    for access in pattern.checkerboard_sequence():
        if access.write:
            first_writes.setdefault(access.address, access.word)
    assert len(first_writes) == pattern.WORDS
    for row, word in first_writes.items():
        for column in range(pattern.BITS):
            bit = (word >> column) & 1
            assert values[cell(row, column, "q")] == 1 - bit
            assert values[cell(row, column, "qb")] == bit
    assert values[cell(0, 0, "q")] == 0 and values[cell(0, 1, "q")] == 1


def test_latches_follow_the_pins_at_time_zero():
    print("checking the input latches against the pins at time zero")
    power = ic_values(gen_stimulus.render_power())
    assert power["xdut.xlwen.x"] == 0 and power["xdut.xld5.x"] == 0 and power["xdut.xla2.x"] == 1
    cells = [cell(row, column, "q") for row in range(pattern.WORDS) for column in range(pattern.BITS)]
    assert all(power[node] == 0 for node in cells)
    march = ic_values(gen_stimulus.render_march())
    assert march["xdut.xlwen.x"] == 1 and march["xdut.xld5.x"] == 1
    assert all(march[node] == 1 for node in cells)


def test_cell_names_come_from_one_template(monkeypatch):
    print("switching the cell template to flat names")
    monkeypatch.setattr(gen_stimulus, "CELL_NODE", "{macro}.xcore.cell_{row}_{column}_{side}")
    text = gen_stimulus.render_trimmed_array()
    values = ic_values(text)
    assert values["xdut.xcore.cell_3_4_qb"] in (0, 1)
    assert "xcore.xb" not in text
    assert "find v(xdut.xcore.cell_0_0_q) at=0" in text


def test_wrong_inputs_fail():
    print("checking that a short word list or a missing pin is refused")
    pins = {pin: 0 for pin in gen_stimulus.INPUT_PINS}
    with pytest.raises(ValueError):
        gen_stimulus.initial_nodes([0] * (pattern.WORDS - 1), pins)
    del pins["wen"]
    with pytest.raises(ValueError):
        gen_stimulus.initial_nodes([0] * pattern.WORDS, pins)


def test_committed_files_are_current():
    print("comparing the committed generated files with the generator")
    for name, render in gen_stimulus.OUTPUTS.items():
        assert (ROOT / name).read_text() == render(), f"{name} is stale"
