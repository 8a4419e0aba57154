"""Bench post-script tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rhovell.measure import MeasurementError

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


wm_post = load("wm_post")
stop_high_post = load("stop_high_post")
droop_post = load("droop_post")

SUPPLY = 0.75


# write margin steps

def step(number, level, passed):
    q, qb = (0.001, 0.749) if passed else (0.749, 0.001)
    return f"wm_step {number} level {level} pass {int(passed)} q {q} qb {qb}"


def log(*lines):
    return "\n".join(["Circuit: write margin", "t_hdr_off = 1.6e-08", *lines, "repeat_error_mv = 0"])


def test_wm_known_bisection():
    print("checking a known bisection")
    text = log(step(1, 0.225, False), step(2, -0.0375, True), step(3, 0.09375, True),
               step(4, 0.159375, True), step(5, 0.192188, False))
    steps, unsettled = wm_post.parse_steps(text, SUPPLY)
    assert steps == [(0.225, False), (-0.0375, True), (0.09375, True), (0.159375, True), (0.192188, False)]
    assert unsettled == 0
    assert wm_post.highest_pass(steps) * 1e3 == pytest.approx(159.375)


def test_wm_reads_ngspice_exponents():
    print("checking ngspice number formats")
    text = log("wm_step 1 level -1.875E-01 pass 1 q 1.2007E-08 qb 0.74999",
               "wm_step 2 level 0.225 pass 0 q 0.74999 qb 7.12839E-09")
    assert wm_post.parse_steps(text, SUPPLY) == ([(-0.1875, True), (0.225, False)], 0)


def test_wm_unsettled_cell_fails_its_step():
    print("checking a cell left near its metastable point")
    text = log(step(1, 0.1, True), "wm_step 2 level 0.16 pass 0 q 0.384 qb 0.292", step(3, 0.2, False))
    steps, unsettled = wm_post.parse_steps(text, SUPPLY)
    assert steps[1] == (0.16, False)
    assert unsettled == 1
    assert wm_post.highest_pass(steps) == pytest.approx(0.1)


@pytest.mark.parametrize("line, reason", [
    ("wm_step 1 level 0.1 pass 1 q 0.749 qb 0.001", "contradicts"),
    ("wm_step 1 level 0.1 pass 0 q 0.001 qb 0.749", "contradicts"),
    ("wm_step 1 level 0.1 pass 1 q 0.37 qb 0.38", "contradicts"),
    ("wm_step 1 level 0.1 pass 1 q 0.2 qb 0.749", "contradicts"),
    ("wm_step 1 level nan pass 1 q 0.001 qb 0.749", "non-numeric"),
    ("wm_step 1 level 0.1 pass 2 q 0.001 qb 0.749", "not 0 or 1"),
    ("wm_step 1 level nan0 pass 1 q 0.001 qb 0.749", "non-numeric"),
    ("wm_step 1 level 0.1 pass 1", "garbled"),
    ("wm_step 2 level 0.1 pass 1 q 0.001 qb 0.749", "out of order"),
])
def test_wm_rejects_bad_steps(line, reason):
    print(f"checking a step that is {reason}")
    with pytest.raises(MeasurementError, match=reason):
        wm_post.parse_steps(log(line), SUPPLY)


def test_wm_rejects_a_log_without_steps():
    print("checking an empty log")
    with pytest.raises(MeasurementError, match="no wm_step"):
        wm_post.parse_steps(log(), SUPPLY)


def test_wm_rejects_a_pass_above_a_fail():
    print("checking inconsistent steps")
    steps, _ = wm_post.parse_steps(log(step(1, 0.2, True), step(2, 0.1, False)), SUPPLY)
    with pytest.raises(MeasurementError, match="not below"):
        wm_post.highest_pass(steps)


# stopped clock

HOLD = 2e-6
HOLD_RISE = 5e-9


def held_run(rearm_at=None, flip=None, written=True):
    """One write of 0 to row 0 and the clock held high, rows 1 to 15 holding 1."""
    time = np.union1d(np.linspace(0.0, 60e-9, 6001), np.linspace(60e-9, HOLD_RISE + HOLD + 30e-9, 2001))
    clock = np.where((time >= HOLD_RISE) & (time < HOLD_RISE + HOLD), SUPPLY, 0.0)
    header = np.where((time >= HOLD_RISE + 1e-9) & (time < HOLD_RISE + 13e-9), SUPPLY, 0.0)
    vddc = np.full_like(time, SUPPLY)
    if rearm_at is not None:
        rearmed = (time > rearm_at) & (time < HOLD_RISE + HOLD)
        header = np.where(rearmed, SUPPLY, header)
        vddc = np.where(rearmed, SUPPLY - 0.1 * (time - rearm_at) / 1e-6, SUPPLY)
    data = {"time": time, "v(clk)": clock, "v(hdr)": header, "v(vddc)": vddc}
    q0 = np.where(time > HOLD_RISE + 10e-9, 0.0, SUPPLY) if written else np.full_like(time, SUPPLY)
    data["v(xcell0.q)"], data["v(xcell0.qb)"] = q0, SUPPLY - q0
    for row in range(1, 16):
        q = np.full_like(time, SUPPLY)
        if flip == row:
            q = np.where(time > HOLD_RISE + 0.5 * HOLD, 0.0, SUPPLY)
        data[f"v(xcell{row}.q)"], data[f"v(xcell{row}.qb)"] = q, SUPPLY - q
    return data


def test_stop_high_clean_hold():
    print("checking a held clock with the headers back on")
    result = stop_high_post.measure(held_run(), SUPPLY)
    assert (result.headers_off, result.flips, result.write_errors) == (0, 0, 0)
    assert result.vddc_hold == pytest.approx(SUPPLY)


def test_stop_high_headers_off_again():
    print("checking headers that turn off again under the held clock")
    result = stop_high_post.measure(held_run(rearm_at=HOLD_RISE + 0.4 * HOLD), SUPPLY)
    assert result.headers_off == 1
    assert result.vddc_hold == pytest.approx(SUPPLY - 0.1 * 0.6 * HOLD / 1e-6, abs=2e-3)


def test_stop_high_rearm_before_the_judged_half_is_still_caught():
    print("checking headers that turn off early in the hold and stay off")
    assert stop_high_post.measure(held_run(rearm_at=HOLD_RISE + 0.1 * HOLD), SUPPLY).headers_off == 1


def test_stop_high_flip_and_failed_write():
    print("checking a flipped neighbour and a write that did not take")
    result = stop_high_post.measure(held_run(flip=9, written=False), SUPPLY)
    assert (result.flips, result.write_errors) == (1, 1)


def test_stop_high_rejects_a_short_hold():
    print("checking a clock that is not held")
    data = held_run()
    data["v(clk)"] = np.where(data["time"] > HOLD_RISE + 25e-9, 0.0, data["v(clk)"])
    with pytest.raises(MeasurementError, match="held high for"):
        stop_high_post.measure(data, SUPPLY)


def test_stop_high_rejects_a_clock_that_never_falls():
    print("checking a held clock with no fall")
    data = held_run()
    data["v(clk)"] = np.where(data["time"] > HOLD_RISE, SUPPLY, 0.0)
    with pytest.raises(MeasurementError, match="never falls"):
        stop_high_post.measure(data, SUPPLY)


def test_stop_high_rejects_a_run_without_a_write():
    print("checking a run where the headers never turned off")
    data = held_run()
    data["v(hdr)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError, match="no write window"):
        stop_high_post.measure(data, SUPPLY)


def test_stop_high_reads_its_wrdata_file(tmp_path):
    print("checking the file reader on a missing column")
    path = tmp_path / "stop_high.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 0.75\n")
    with pytest.raises(MeasurementError, match="no column"):
        stop_high_post.read_wrdata(path, stop_high_post.columns())


# column supply droop

def write_droop_files(folder, droops, supply=SUPPLY, kick=0.0):
    """One wrdata file a code: headers off 2 to 16 ns, PDP high 3 to 12 ns.

    VDDC falls to its droop by 8 ns, holds it until K rises at 12.3 ns,
    overshoots the supply by kick at 13 ns and is back at the supply by 14 ns,
    before the headers turn on.
    """
    time = np.linspace(0.0, 30e-9, 3001)
    header = np.interp(time, [0, 2e-9, 2.1e-9, 16e-9, 16.1e-9, 30e-9], [0, 0, supply, supply, 0, 0])
    pdp = np.interp(time, [0, 3e-9, 3.1e-9, 12e-9, 12.1e-9, 30e-9], [0, 0, supply, supply, 0, 0])
    for code, (zeros, ones) in enumerate(droops):
        columns = [time, header, pdp]
        for droop in (zeros, ones):
            columns.append(np.interp(time, [0, 3.5e-9, 8e-9, 12.3e-9, 13e-9, 14e-9, 30e-9],
                                     [supply, supply, supply * (1 - droop), supply * (1 - droop), supply + kick,
                                      supply, supply]))
        lines = (["time v(hdr) v(pdp) v(vddc_a) v(vddc_b)"]
                 + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)])
        (folder / f"droop_code{code}.txt").write_text("\n".join(lines) + "\n")


def test_droop_post_known_droops(tmp_path):
    print("checking the droop at PDP's fall and the restore's kick at each code and pattern")
    write_droop_files(tmp_path, [(0.0, 0.0), (0.10, 0.09), (0.20, 0.18), (0.30, 0.27)], kick=0.012)
    droop, kick = droop_post.droops(tmp_path, SUPPLY)
    assert droop[1, "zeros"] == pytest.approx(10.0, abs=1e-6)
    assert droop[3, "zeros"] == pytest.approx(30.0, abs=1e-6)
    assert droop[3, "ones"] == pytest.approx(27.0, abs=1e-6)
    assert droop[0, "ones"] == pytest.approx(0.0, abs=1e-6)
    assert all(value == pytest.approx(12.0, abs=1e-6) for value in kick.values())


def test_droop_post_rejects_a_missing_code(tmp_path):
    print("checking a run with a code missing")
    write_droop_files(tmp_path, [(0.0, 0.0), (0.1, 0.1), (0.2, 0.2)])
    with pytest.raises(FileNotFoundError):
        droop_post.droops(tmp_path, SUPPLY)
