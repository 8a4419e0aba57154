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
half_select_post = load("half_select_post")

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


# half-select waveforms

PERIOD = 50e-9
RISES = [5e-9 + PERIOD * k for k in range(6)]
HOLD = 1e-6
END = RISES[-1] + HOLD + 25e-9 + 25e-9


def pulse_train(time, starts, width):
    signal = np.zeros_like(time)
    for start in starts:
        signal[(time >= start) & (time < start + width)] = SUPPLY
    return signal


def synthetic_run(dip=None, flip_at=None, read_value=0, row0=(1, 0, 1, 0, 0, 0)):
    """Waveforms of a clean run, with one unselected cell dipped or flipped on request.

    dip = (row, time, held differential) lowers that cell's Q - QB for 1 ns.
    flip_at = (row, time) swaps its state from that time on.
    """
    time = np.union1d(np.linspace(0.0, RISES[-1] + 60e-9, 30001), np.linspace(RISES[-1], END, 2001))
    widths = [25e-9] * 5 + [HOLD]
    clock = np.zeros_like(time)
    for rise, width in zip(RISES, widths):
        clock[(time >= rise) & (time < rise + width)] = SUPPLY
    writes = [rise for rise, (operation, _) in zip(RISES, half_select_post.SEQUENCE) if operation == "write"]
    header = pulse_train(time, [rise + 1e-9 for rise in writes], 12e-9)

    data = {"time": time, "v(clk)": clock, "v(hdr)": header,
            "v(vddc)": np.full_like(time, SUPPLY), "v(rbl)": np.full_like(time, SUPPLY)}

    # row 0 follows the written data from the middle of each high phase
    stored = np.zeros_like(time)
    for rise, value in zip(RISES, row0):
        stored[time >= rise + 10e-9] = value
    data["v(xcell0.q)"] = SUPPLY * stored
    data["v(xcell0.qb)"] = SUPPLY * (1 - stored)

    # rows 1 to 15 hold 1
    for row in range(1, 16):
        q = np.full_like(time, SUPPLY)
        qb = np.zeros_like(time)
        if dip and dip[0] == row:
            inside = (time >= dip[1]) & (time < dip[1] + 1e-9)
            q[inside] = dip[2] / 2 + SUPPLY / 2
            qb[inside] = SUPPLY / 2 - dip[2] / 2
        if flip_at and flip_at[0] == row:
            q[time >= flip_at[1]] = 0.0
            qb[time >= flip_at[1]] = SUPPLY
        data[f"v(xcell{row}.q)"] = q
        data[f"v(xcell{row}.qb)"] = qb

    # output follows the read from its access time
    output = np.zeros_like(time)
    output[time >= RISES[4] + 5e-9] = SUPPLY * read_value
    data["v(q_out)"] = output
    return data


def test_half_select_clean_run():
    print("checking a clean run")
    result = half_select_post.measure(synthetic_run(), SUPPLY)
    assert (result.flips, result.stop_high_flips, result.read_errors, result.write_errors) == (0, 0, 0, 0)
    assert result.min_held == pytest.approx(SUPPLY)
    assert result.vddc_hold == pytest.approx(SUPPLY)
    assert result.hold_headers_off == 0


def test_half_select_headers_off_again_under_the_held_clock():
    print("checking headers that turn off again while the clock is held high")
    data = synthetic_run()
    time = data["time"]
    rearmed = time > RISES[5] + 0.4 * HOLD
    data["v(hdr)"] = np.where(rearmed & (time < RISES[5] + HOLD), SUPPLY, data["v(hdr)"])
    data["v(vddc)"] = np.where(rearmed, SUPPLY - 0.3 * (time - RISES[5] - 0.4 * HOLD) / HOLD, SUPPLY)
    result = half_select_post.measure(data, SUPPLY)
    assert result.hold_headers_off == 1
    assert result.vddc_hold == pytest.approx(SUPPLY - 0.3 * 0.6, abs=2e-3)


def test_half_select_dip_in_a_write_window():
    print("checking the held differential in a write window")
    data = synthetic_run(dip=(7, RISES[1] + 5e-9, 0.3))
    result = half_select_post.measure(data, SUPPLY)
    assert result.min_held == pytest.approx(0.3, abs=1e-3)
    assert result.flips == 0


def test_half_select_ignores_a_dip_outside_the_windows():
    print("checking a dip in a read cycle")
    data = synthetic_run(dip=(7, RISES[4] + 10e-9, 0.1))
    assert half_select_post.measure(data, SUPPLY).min_held == pytest.approx(SUPPLY)


def test_half_select_lowest_of_two_dips_in_either_order():
    print("checking the worst of two dips both ways round")
    for first, second in ((0.2, 0.4), (0.4, 0.2)):
        data = synthetic_run(dip=(3, RISES[0] + 5e-9, first))
        other = synthetic_run(dip=(11, RISES[2] + 5e-9, second))
        data["v(xcell11.q)"], data["v(xcell11.qb)"] = other["v(xcell11.q)"], other["v(xcell11.qb)"]
        assert half_select_post.measure(data, SUPPLY).min_held == pytest.approx(0.2, abs=1e-3)


def test_half_select_flip_in_the_writes():
    print("checking a flip during the regular writes")
    result = half_select_post.measure(synthetic_run(flip_at=(4, RISES[1] + 6e-9)), SUPPLY)
    assert (result.flips, result.stop_high_flips) == (1, 0)
    assert result.min_held == pytest.approx(-SUPPLY)


def test_half_select_flip_under_the_held_clock():
    print("checking a flip with the clock held high")
    result = half_select_post.measure(synthetic_run(flip_at=(15, RISES[5] + 500e-9)), SUPPLY)
    assert (result.flips, result.stop_high_flips) == (1, 1)


def test_half_select_wrong_read():
    print("checking a wrong read of row 0")
    assert half_select_post.measure(synthetic_run(read_value=1), SUPPLY).read_errors == 1


def test_half_select_undecided_read_counts_as_error():
    print("checking an output stuck mid-supply")
    data = synthetic_run()
    data["v(q_out)"] = np.full_like(data["time"], SUPPLY / 2)
    assert half_select_post.measure(data, SUPPLY).read_errors == 1


def test_half_select_failed_write():
    print("checking a write that did not take")
    result = half_select_post.measure(synthetic_run(row0=(1, 1, 1, 0, 0, 0)), SUPPLY)
    assert (result.write_errors, result.read_errors) == (1, 0)


def test_half_select_low_column_supply_in_the_hold():
    print("checking the column supply under the held clock")
    data = synthetic_run()
    data["v(vddc)"] = np.where(data["time"] > RISES[5] + 100e-9, 0.2, SUPPLY)
    assert half_select_post.measure(data, SUPPLY).vddc_hold == pytest.approx(0.2)


def test_half_select_rejects_a_missing_clock_cycle():
    print("checking a run with a cycle missing")
    data = synthetic_run()
    data["v(clk)"][data["time"] < RISES[1] - 10e-9] = 0.0
    with pytest.raises(MeasurementError, match="clock rises"):
        half_select_post.measure(data, SUPPLY)


def test_half_select_rejects_a_run_without_writes():
    print("checking a run where the headers never turned off")
    data = synthetic_run()
    data["v(hdr)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError, match="no write window"):
        half_select_post.measure(data, SUPPLY)


def test_half_select_rejects_a_balanced_start():
    print("checking a cell that starts metastable")
    data = synthetic_run()
    data["v(xcell9.q)"] = data["v(xcell9.q)"].copy()
    data["v(xcell9.q)"][0] = 0.4
    data["v(xcell9.qb)"] = data["v(xcell9.qb)"].copy()
    data["v(xcell9.qb)"][0] = 0.35
    with pytest.raises(MeasurementError, match="full differential"):
        half_select_post.measure(data, SUPPLY)


def test_half_select_rejects_a_clock_that_never_falls():
    print("checking a held clock with no fall")
    data = synthetic_run()
    data["v(clk)"] = np.where(data["time"] > RISES[5], SUPPLY, data["v(clk)"])
    with pytest.raises(MeasurementError, match="never falls"):
        half_select_post.measure(data, SUPPLY)


def test_half_select_rejects_a_truncated_run():
    print("checking a run that stops early")
    data = synthetic_run()
    keep = data["time"] < RISES[5] + 20e-9
    with pytest.raises(MeasurementError, match="too soon"):
        half_select_post.measure({name: values[keep] for name, values in data.items()}, SUPPLY)


def test_rising_edges_interpolates():
    print("checking edge times")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert half_select_post.rising_edges(time, signal, 0.5) == pytest.approx([0.5, 3.0])


def test_half_select_reads_its_wrdata_file(tmp_path):
    print("checking the file reader on a garbled file")
    path = tmp_path / "half_select.txt"
    path.write_text(" ".join(half_select_post.columns()) + "\n1 2 3\n")
    with pytest.raises(MeasurementError):
        half_select_post.read_wrdata(path, half_select_post.columns())
