"""Setup and hold post-script tests"""

import importlib.util
from pathlib import Path

import pytest

from rhovell.measure import MeasurementError

HERE = Path(__file__).resolve().parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, HERE.parent / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load("setup_hold_post")

SUPPLY = 0.75
HIGH, LOW = 0.749, 0.001

# expected levels of row 0, row 15 and Q after each access, as the deck prints them
EXPECT = {"a": (0, 0, 1, 1, 0, 1), "d": (1, 0, 1, 1, 0, 0), "cen": (1, 1, 1, 1, 1, 1), "wen": (1, 1, 1, 1, 0, 1)}

# boundaries in ns: a later setup edge fails, an earlier hold edge fails
BOUNDS = {
    ("setup", "a"): 0.53, ("hold", "a"): 1.2,
    ("setup", "d"): 0.2, ("hold", "d"): 1.3,
    ("setup", "cen"): 0.35, ("hold", "cen"): 1.1,
    ("setup", "wen"): 0.4, ("hold", "wen"): 1.05,
}


def step_line(side, name, number, offset, edges, passed, observed=None):
    expect = EXPECT[name]
    if observed is None:
        observed = [HIGH if want else LOW for want in expect]
        if not passed:
            observed[-1] = LOW if expect[-1] else HIGH
    return (
        f"setup_hold_step {side}_{name} {number} offset {offset:g} edge1 {edges[0]:g} edge2 {edges[1]:g} "
        f"pass {int(passed)} row0 {observed[0]:g} {observed[1]:g} row15 {observed[2]:g} {observed[3]:g} "
        f"q {observed[4]:g} {observed[5]:g} expect {' '.join(map(str, expect))}"
    )


def bisection(side, name, bound, rise=0.004, fall=-0.003):
    """Five steps over -0.5 to 1.5 ns as the deck runs them, the pins offset by rise and fall (ns)."""
    good, bad = (-0.5, 1.5) if side == "setup" else (1.5, -0.5)
    lines = []
    for number in range(1, 6):
        trial = (good + bad) / 2
        passed = trial < bound if side == "setup" else trial > bound
        edges = ((trial + rise) * 1e-9, (trial + fall) * 1e-9)
        lines.append(step_line(side, name, number, trial * 1e-9, edges, passed))
        good, bad = (trial, bad) if passed else (good, trial)
    return lines


def log(bounds=BOUNDS, **edges):
    lines = ["Circuit: Rhovell input setup and hold"]
    for (side, name), bound in bounds.items():
        lines += bisection(side, name, bound, **edges)
    return "\n".join(lines + ["Note: Simulation executed from .control section"])


def figures(text):
    return post.figures(post.parse_steps(text, SUPPLY))


# known answers

def test_known_boundaries():
    result = figures(log())
    # setup of A: passes at 0.5 ns, fails at 0.5625 ns, so the step at 0.5 ns sets it
    assert result["setup_a"] == pytest.approx(-0.497e-9)
    # hold of A: passes at 1.25 ns, fails at 1.1875 ns
    assert result["hold_a"] == pytest.approx(1.254e-9)
    # D: setup passes at 0.1875 ns, hold at 1.3125 ns
    assert result["setup_d"] == pytest.approx(-0.1845e-9)
    assert result["hold_d"] == pytest.approx(1.3165e-9)
    assert result["resolution"] == pytest.approx(0.0625e-9)


def test_worst_over_inputs():
    result = figures(log())
    assert result["setup"] == pytest.approx(result["setup_d"])
    assert result["hold"] == pytest.approx(result["hold_d"])
    assert result["setup"] == pytest.approx(-0.1845e-9)
    assert result["hold"] == pytest.approx(1.3165e-9)


def test_worst_setup_in_either_order():
    early = dict(BOUNDS)
    early[("setup", "wen")] = 0.1
    assert figures(log(early))["setup"] == pytest.approx(-0.0595e-9)
    early[("setup", "a")] = 0.05
    early[("setup", "wen")] = 0.4
    assert figures(log(early))["setup"] == pytest.approx(0.003e-9)


def test_worst_hold_in_either_order():
    late = dict(BOUNDS)
    late[("hold", "cen")] = 1.4
    assert figures(log(late))["hold"] == pytest.approx(1.4415e-9)
    late[("hold", "cen")] = 1.1
    late[("hold", "a")] = 1.34
    assert figures(log(late))["hold"] == pytest.approx(1.379e-9)


def test_setup_takes_the_smaller_lead_of_either_edge():
    # the rising edge reaches its pin 4 ps late, then 3 ps early
    assert figures(log(rise=0.004, fall=-0.003))["setup_d"] == pytest.approx(-0.1845e-9)
    assert figures(log(rise=-0.003, fall=0.004))["setup_d"] == pytest.approx(-0.1845e-9)


def test_hold_takes_the_larger_lag_of_either_edge():
    assert figures(log(rise=0.004, fall=-0.003))["hold_d"] == pytest.approx(1.3165e-9)
    assert figures(log(rise=-0.003, fall=0.004))["hold_d"] == pytest.approx(1.3165e-9)


def test_setup_before_clock_is_positive():
    early = dict(BOUNDS)
    early[("setup", "d")] = -0.3
    # passes at -0.375 and -0.3125 ns, so the input must lead CLK rise by 0.3155 ns
    assert figures(log(early))["setup_d"] == pytest.approx(0.3155e-9)


def test_reads_ngspice_exponents():
    lines = [step_line("setup", "a", 1, 1e-9, (1e-9, 1e-9), False), step_line("setup", "a", 2, 0, (0, 0), True)]
    text = "\n".join(lines).replace("e-09", "E-09")
    searches = post.parse_steps(text, SUPPLY)
    assert [step.passed for step in searches[("setup", "a")]] == [False, True]


def test_case_log_from_the_slow_corner():
    # steps of the deck at ss, 0.75 V, -40 C, with ngspice's own number format
    text = (HERE / "cases" / "setup_hold_ss.log").read_text()
    searches = post.parse_steps(text, SUPPLY)
    assert len(searches[("setup", "a")]) == 5
    best, gap = post.boundary("setup", searches[("setup", "a")])
    assert best.offset == pytest.approx(0.5e-9)
    assert gap == pytest.approx(0.0625e-9)
    result = post.figures(searches)
    assert result["setup"] == pytest.approx(-0.503693e-9, abs=1e-14)
    assert result["setup_d"] == pytest.approx(-0.567411e-9, abs=1e-14)
    assert result["hold"] == pytest.approx(1.19554e-9, abs=1e-14)
    assert result["hold_wen"] == pytest.approx(1.13606e-9, abs=1e-14)


# levels against the flag

def test_unsettled_level_fails_its_step():
    observed = [LOW, LOW, HIGH, HIGH, 0.4, HIGH]
    line = step_line("setup", "a", 1, 0, (0, 0), False, observed=observed)
    assert not post.parse_steps(line, SUPPLY)[("setup", "a")][0].passed


def test_rejects_a_flag_that_contradicts_the_levels():
    line = step_line("setup", "a", 1, 0, (0, 0), True).replace("pass 1", "pass 0")
    with pytest.raises(MeasurementError, match="contradicts"):
        post.parse_steps(line, SUPPLY)


def test_wrong_row_fails_the_step():
    observed = [LOW, LOW, LOW, HIGH, LOW, HIGH]
    line = step_line("setup", "a", 1, 0, (0, 0), False, observed=observed)
    assert not post.parse_steps(line, SUPPLY)[("setup", "a")][0].passed


# garbled or missing input

@pytest.mark.parametrize(
    "line, reason",
    [
        ("setup_hold_step setup_a 1 offset 0 edge1 0 edge2 0 pass 1", "garbled"),
        ("setup_hold_step setup_a 1 offset nan edge1 0 edge2 0 pass 1 row0 0 0 row15 1 1 q 0 1 expect 0 0 1 1 0 1", "non-numeric"),
        ("setup_hold_step setup_a 1 offset 0 edge1 0 edge2 0 pass 1 row0 0 x row15 1 1 q 0 1 expect 0 0 1 1 0 1", "non-numeric"),
        ("setup_hold_step setup_a 1 offset 0 edge1 0 edge2 0 pass 2 row0 0 0 row15 1 1 q 0 1 expect 0 0 1 1 0 1", "not 0 or 1"),
        ("setup_hold_step setup_a 2 offset 0 edge1 0 edge2 0 pass 1 row0 0 0 row15 1 1 q 0 1 expect 0 0 1 1 0 1", "out of order"),
        ("setup_hold_step setup_clk 1 offset 0 edge1 0 edge2 0 pass 1 row0 0 0 row15 1 1 q 0 1 expect 0 0 1 1 0 1", "unknown input"),
    ],
)
def test_rejects_bad_steps(line, reason):
    with pytest.raises(MeasurementError, match=reason):
        post.parse_steps(line, SUPPLY)


def test_rejects_a_log_without_steps():
    with pytest.raises(MeasurementError, match="no setup_hold_step"):
        post.parse_steps("Circuit: Rhovell input setup and hold\n", SUPPLY)


def test_rejects_a_missing_search():
    text = "\n".join(line for line in log().splitlines() if "hold_wen" not in line)
    with pytest.raises(MeasurementError, match="hold search of wen"):
        figures(text)


def test_rejects_a_search_that_never_fails():
    bounds = dict(BOUNDS)
    bounds[("setup", "cen")] = 5.0
    with pytest.raises(MeasurementError, match="no failing step"):
        figures(log(bounds))


def test_rejects_a_search_that_never_passes():
    bounds = dict(BOUNDS)
    bounds[("hold", "cen")] = 5.0
    with pytest.raises(MeasurementError, match="no passing step"):
        figures(log(bounds))


def test_rejects_a_pass_beyond_a_fail():
    lines = [
        step_line("setup", "a", 1, 1e-9, (1e-9, 1e-9), False),
        step_line("setup", "a", 2, 2e-9, (2e-9, 2e-9), True),
    ]
    with pytest.raises(MeasurementError, match="beyond a fail"):
        post.boundary("setup", post.parse_steps("\n".join(lines), SUPPLY)[("setup", "a")])


def test_rejects_a_bad_supply():
    with pytest.raises(MeasurementError, match="not positive"):
        post.parse_steps(log(), 0)
