"""Checkerboard command bench and its code choice"""

import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rhovell import trim  # noqa: E402
from rhovell.measure import MeasurementError  # noqa: E402

spec = importlib.util.spec_from_file_location("trimmed_array_bench", ROOT / "benches" / "trimmed_array.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_deck_takes_signoff_netlists_and_the_code():
    print("rendering the checkerboard deck at code 1")
    text = bench.render_deck(bench.DECK.read_text(), "/run/header.spice", "/run/cells.spice", 1, True)
    assert ".include /run/header.spice\n.include /run/cells.spice" in text
    assert ".param code=1\n" in text and ".param code_from_model=1\n" in text
    assert "../cells/" not in text and ".param code=3" not in text
    assert "rhovell_core.spice" not in text
    fallback = bench.render_deck(bench.DECK.read_text(), "h", "n", 3, False)
    assert ".param code_from_model=0\n" in fallback


def test_shunt_goes_in_before_end():
    print("rendering the checkerboard deck with a 1 Tohm shunt")
    text = bench.render_deck(bench.DECK.read_text(), "h", "n", 0, True, "1e12")
    assert text.count(".option rshunt=1e+12\n.end") == 1
    assert "rshunt" not in bench.render_deck(bench.DECK.read_text(), "h", "n", 0, True)


def test_zero_shunt_and_step_mean_none():
    print("rendering the checkerboard deck with shunt 0 and largest step 0")
    plain = bench.render_deck(bench.DECK.read_text(), "h", "n", 0, True)
    assert bench.render_deck(bench.DECK.read_text(), "h", "n", 0, True, "0", "0.0") == plain


@pytest.mark.parametrize("shunt", ["-1e12", "nan", "tera", "inf"])
def test_bad_shunt_fails(shunt):
    print(f"rendering the checkerboard deck with shunt {shunt}")
    with pytest.raises(MeasurementError):
        bench.render_deck(bench.DECK.read_text(), "h", "n", 0, True, shunt)


def test_largest_step_goes_on_the_tran_line():
    print("rendering the checkerboard deck with a 0.5 ns largest step")
    text = bench.render_deck(bench.DECK.read_text(), "h", "n", 0, True, None, "5e-10")
    assert text.count("\ntran 1n $&stop 0 5e-10\n") == 1
    plain = bench.render_deck(bench.DECK.read_text(), "h", "n", 0, True)
    assert plain.count("\ntran 1n $&stop\n") == 1 and "5e-10" not in plain


@pytest.mark.parametrize("step", ["-5e-10", "nan", "half", "2e-9"])
def test_bad_largest_step_fails(step):
    print(f"rendering the checkerboard deck with largest step {step}")
    with pytest.raises(MeasurementError):
        bench.render_deck(bench.DECK.read_text(), "h", "n", 0, True, None, step)


def test_largest_step_without_the_tran_line_fails():
    print("rendering a deck whose tran line is not the expected one")
    template = bench.DECK.read_text().replace("tran 1n $&stop\n", "tran 2n $&stop\n")
    with pytest.raises(MeasurementError):
        bench.render_deck(template, "h", "n", 0, True, None, "5e-10")


def test_deck_without_its_include_fails():
    print("rendering a deck that lost its core include")
    template = bench.DECK.read_text().replace(".include ../cells/rhovell_core.spice\n", "")
    with pytest.raises(MeasurementError):
        bench.render_deck(template, "h", "n", 0, True)


def initial_log(*values):
    names = ["initial_cell0_0_q", "initial_cell0_0_qb", "initial_cell15_15_q",
             "initial_latch_cen_x", "initial_latch_q0_x"]
    return "\n".join(f"{name:<20}=  {value}" for name, value in zip(names, values))


def test_initial_values_on_the_rails_pass():
    print("reading five initial values on the rails")
    values = bench.initial_values(initial_log(0, 0.75, 0, 0.75, 0.75), 0.75)
    assert values["initial_cell0_0_qb"] == pytest.approx(0.75)


@pytest.mark.parametrize("text", [
    initial_log(0, 0.375, 0, 0.75, 0.75),
    initial_log(0, 0.75, 0, 0.75),
    initial_log(0, 0.75, 0, 0.75, "nan"),
    "",
])
def test_initial_values_off_a_rail_or_missing_fail(text):
    print("reading initial values that show no .ic took effect")
    with pytest.raises((MeasurementError, ValueError)):
        bench.initial_values(text, 0.75)


def test_failed_simulation_is_caught(tmp_path, monkeypatch):
    print("running a deck that ngspice aborts")
    monkeypatch.setattr(bench, "spiceinit", lambda: "set num_threads=1\n")
    deck = "aborting deck\nV1 a 0 1\nR1 a 0 1k\n.control\necho Error: timestep too small\n.endc\n.end\n"
    with pytest.raises(MeasurementError):
        bench.simulate(tmp_path, deck)


def test_missing_signoff_environment_fails(monkeypatch):
    print("starting the bench outside signoff")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError):
        bench.environment()


@pytest.mark.parametrize("answer, code, from_model", [(0, 0, True), (2, 2, True), (3, 3, True), (None, 3, False)])
def test_code_choice(answer, code, from_model):
    print(f"taking the model's answer {answer}")
    choice = trim.decide(answer)
    assert (choice.code, choice.from_model) == (code, from_model)


@pytest.mark.parametrize("answer", [4, -1, 1.5])
def test_code_outside_the_pins_fails(answer):
    print(f"refusing a model answer of {answer}")
    with pytest.raises(trim.model.ModelError):
        trim.decide(answer)
