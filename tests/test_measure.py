"""Bench measurement tests"""

import numpy as np
import pytest

from rhovell.measure import (Butterfly, MeasurementError, butterfly_snm, crossings, highest_pass, read_wrdata,
                             restore_overshoot, window_end_droop, write_window_slack)

SWEEP = np.linspace(0.0, 1.0, 1001)


def ramp(x, start, stop, high=1.0):
    """Piecewise-linear inverter: high below start, 0 above stop."""
    return np.interp(x, [start, stop], [high, 0.0])


def brute_force_squares(input_a, output_b, input_b, output_a, step=0.0025):
    """Largest axis-aligned squares in each lobe, trying every lower-left corner."""
    def below_first(a, b):
        return b <= np.interp(a, input_a, output_b) + 1e-12

    def left_of_second(a, b):
        return a <= np.interp(b, input_b, output_a) + 1e-12

    a, b = np.meshgrid(np.arange(0.0, 1.0, step), np.arange(0.0, 1.0, step))
    in_low = below_first(a, b) & ~left_of_second(a, b)
    in_high = left_of_second(a, b) & ~below_first(a, b)
    a_low = a_high = 0.0
    for side in np.arange(0.0, 1.0, step):
        if np.any(in_low & below_first(a + side, b + side)):
            a_low = side
        if np.any(in_high & left_of_second(a + side, b + side)):
            a_high = side
    return a_low, a_high


# wrdata reader

def write(path, text):
    path.write_text(text)
    return path


def test_reader_returns_columns(tmp_path):
    print("reading a two-column wrdata file")
    path = write(tmp_path / "curve.txt",
                 " v-sweep  v(xc.qb) \n 0.0  7.5e-01 \n 1.0e-3  7.4e-01 \n 2.0e-3  -1.5e-02 \n")
    data = read_wrdata(path, ["v-sweep", "v(xc.qb)"])
    assert data["v-sweep"] == pytest.approx([0.0, 1e-3, 2e-3])
    assert data["v(xc.qb)"] == pytest.approx([0.75, 0.74, -0.015])


def test_reader_missing_file(tmp_path):
    print("reading a file that is not there")
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v-sweep"])


def test_reader_missing_column(tmp_path):
    print("asking for a column that the file lacks")
    path = write(tmp_path / "curve.txt", "v-sweep v(xc.q)\n0 0.75\n0.1 0.7\n")
    with pytest.raises(MeasurementError, match="no column"):
        read_wrdata(path, ["v-sweep", "v(xc.qb)"])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "v-sweep v(xc.q)\n",
    "v-sweep v(xc.q)\n0 0.75\n0.1 garbage\n",
    "v-sweep v(xc.q)\n0 0.75\n0.1\n",
    "v-sweep v(xc.q)\n0 nan\n0.1 0.7\n",
], ids=["empty", "blank", "header-only", "non-numeric", "short-row", "nan"])
def test_reader_garbled(tmp_path, text):
    print("reading a garbled file")
    path = write(tmp_path / "curve.txt", text)
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v-sweep", "v(xc.q)"])


# butterfly

def test_butterfly_hand_answer():
    # Curve A->B falls over 0.3..0.5 and curve B->A over 0.2..0.4, both with a
    # gain of 5. Worked by hand: the A-low square sits on (0, 0.4) with side
    # 2.1/6 = 0.35, the A-high square on (0.5, 0) with side 1.5/6 = 0.25.
    print("unequal lobes of two ideal piecewise-linear inverters")
    lobes = butterfly_snm(SWEEP, ramp(SWEEP, 0.3, 0.5), SWEEP, ramp(SWEEP, 0.2, 0.4))
    assert lobes.a_low == pytest.approx(0.35, abs=1e-9)
    assert lobes.a_high == pytest.approx(0.25, abs=1e-9)
    assert lobes.worst == pytest.approx(0.25, abs=1e-9)


def test_butterfly_swapped_inverters():
    print("the same cell with its two inverters swapped")
    lobes = butterfly_snm(SWEEP, ramp(SWEEP, 0.2, 0.4), SWEEP, ramp(SWEEP, 0.3, 0.5))
    assert lobes.a_low == pytest.approx(0.25, abs=1e-9)
    assert lobes.a_high == pytest.approx(0.35, abs=1e-9)
    assert lobes.worst == pytest.approx(0.25, abs=1e-9)


def test_butterfly_scales_with_supply():
    print("the hand-worked cell at half the supply")
    half = SWEEP / 2
    lobes = butterfly_snm(half, ramp(half, 0.15, 0.25, 0.5), half, ramp(half, 0.1, 0.2, 0.5))
    assert (lobes.a_low, lobes.a_high) == pytest.approx((0.175, 0.125), abs=1e-9)


def test_butterfly_matches_brute_force():
    print("smooth unequal curves against a brute-force square search")
    coarse = np.linspace(0.0, 1.0, 201)
    first = 1.0 / (1.0 + np.exp((coarse - 0.45) / 0.04))
    second = 1.0 / (1.0 + np.exp((coarse - 0.58) / 0.06))
    lobes = butterfly_snm(coarse, first, coarse, second)
    a_low, a_high = brute_force_squares(coarse, first, coarse, second)
    assert a_low != pytest.approx(a_high, abs=0.02)
    assert lobes.a_low == pytest.approx(a_low, abs=0.005)
    assert lobes.a_high == pytest.approx(a_high, abs=0.005)


def test_butterfly_unequal_sweeps():
    print("curves swept on different grids and ranges")
    fine = np.linspace(0.0, 1.0, 2001)
    coarse = np.linspace(-0.05, 1.05, 111)
    lobes = butterfly_snm(fine, ramp(fine, 0.3, 0.5), coarse, ramp(coarse, 0.2, 0.4))
    assert (lobes.a_low, lobes.a_high) == pytest.approx((0.35, 0.25), abs=1e-9)


def test_butterfly_one_state():
    # Curve B->A tops out at 0.35 and can never lift A past the trip of curve
    # A->B. By hand, the A-low square sits on (0, 0.6) with side 1.9/6.
    print("a cell that holds only A low")
    weak = np.interp(SWEEP, [0.5, 0.6], [0.35, 0.0])
    lobes = butterfly_snm(SWEEP, ramp(SWEEP, 0.3, 0.5), SWEEP, weak)
    assert lobes.a_low == pytest.approx(1.9 / 6, abs=1e-9)
    assert lobes.a_high == 0.0
    assert lobes.worst == 0.0

    print("a cell that holds only A high")
    lobes = butterfly_snm(SWEEP, weak, SWEEP, ramp(SWEEP, 0.3, 0.5))
    assert lobes.a_low == 0.0
    assert lobes.a_high == pytest.approx(1.9 / 6, abs=1e-9)


def test_butterfly_worst_in_both_orders():
    print("the smaller lobe picked whichever side it is on")
    assert Butterfly(a_low=0.1, a_high=0.2).worst == 0.1
    assert Butterfly(a_low=0.2, a_high=0.1).worst == 0.1


def test_butterfly_rejects_buffer():
    print("a rising curve is not an inverter")
    with pytest.raises(MeasurementError, match="not an inverter"):
        butterfly_snm(SWEEP, SWEEP, SWEEP, ramp(SWEEP, 0.2, 0.4))


def test_butterfly_rejects_non_monotonic():
    print("an inverter curve with a bump")
    bumpy = ramp(SWEEP, 0.3, 0.5) + 0.1 * np.exp(-((SWEEP - 0.7) / 0.03) ** 2)
    with pytest.raises(MeasurementError, match="rises"):
        butterfly_snm(SWEEP, ramp(SWEEP, 0.2, 0.4), SWEEP, bumpy)


def test_butterfly_rejects_flat_curve():
    print("a node stuck at the rail")
    with pytest.raises(MeasurementError, match="gain"):
        butterfly_snm(SWEEP, np.full_like(SWEEP, 0.75), SWEEP, ramp(SWEEP, 0.2, 0.4))


@pytest.mark.parametrize("case", ["decreasing-sweep", "length", "nan", "short"])
def test_butterfly_rejects_garbled(case):
    print(f"garbled curve: {case}")
    inputs, outputs = SWEEP.copy(), ramp(SWEEP, 0.3, 0.5)
    if case == "decreasing-sweep":
        inputs = inputs[::-1]
    elif case == "length":
        outputs = outputs[:-1]
    elif case == "nan":
        outputs[500] = np.nan
    else:
        inputs, outputs = inputs[:2], outputs[:2]
    with pytest.raises(MeasurementError):
        butterfly_snm(inputs, outputs, SWEEP, ramp(SWEEP, 0.2, 0.4))


def test_butterfly_rejects_disjoint_curves():
    print("curves that share no 45 degree line")
    far = SWEEP + 5.0
    with pytest.raises(MeasurementError, match="share no"):
        butterfly_snm(SWEEP, ramp(SWEEP, 0.3, 0.5), far, ramp(far, 5.2, 5.4))


# bisection

def test_highest_pass_known_answer():
    print("an eight-step bisection")
    steps = [(0.225, True), (0.4875, False), (0.35625, True), (0.421875, False),
             (0.3890625, True), (0.40546875, False), (0.397265625, False), (0.3931640625, True)]
    assert highest_pass(steps) == pytest.approx(0.3931640625)
    assert highest_pass(reversed(steps)) == pytest.approx(0.3931640625)


def test_highest_pass_both_orders():
    print("pass and fail given in either order")
    assert highest_pass([(0.1, True), (0.3, False), (0.2, True)]) == 0.2
    assert highest_pass([(0.3, False), (0.2, True), (0.1, True)]) == 0.2
    assert highest_pass([(-0.2, True), (0.5, False), (0.4, False)]) == -0.2


@pytest.mark.parametrize("steps, message", [
    ([], "no bisection"),
    ([(0.1, True), (0.2, True)], "no failing"),
    ([(0.1, False), (0.2, False)], "no passing"),
    ([(0.1, True), (0.3, True), (0.2, False)], "not below"),
    ([(0.2, True), (0.2, False)], "not below"),
], ids=["empty", "all-pass", "all-fail", "pass-above-fail", "same-level"])
def test_highest_pass_rejects(steps, message):
    print(f"bad bisection: {steps}")
    with pytest.raises(MeasurementError, match=message):
        highest_pass(steps)


# edges, write window and droop

TIME = np.linspace(0.0, 50e-9, 5001)
SUPPLY = 0.75


def pulse(start, stop, high=SUPPLY):
    return np.interp(TIME, [0, start, start + 0.1e-9, stop, stop + 0.1e-9, 50e-9], [0, 0, high, high, 0, 0])


def test_crossings_both_directions():
    print("checking rising and falling crossings")
    signal = pulse(10e-9, 30e-9)
    assert crossings(TIME, signal, SUPPLY / 2, 1) == pytest.approx([10.05e-9], abs=1e-12)
    assert crossings(TIME, signal, SUPPLY / 2, -1) == pytest.approx([30.05e-9], abs=1e-12)


def test_crossings_rejects_garbled_input():
    print("checking crossings on bad arrays")
    with pytest.raises(MeasurementError):
        crossings(TIME[:10], pulse(10e-9, 30e-9), 0.3, 1)
    with pytest.raises(MeasurementError):
        crossings(TIME[::-1], pulse(10e-9, 30e-9), 0.3, 1)


def test_write_window_slack_known_answer():
    print("checking the slack of one write")
    clock = pulse(2e-9, 27e-9)
    header = pulse(3e-9, 17e-9)
    slack, back = write_window_slack(TIME, clock, header, SUPPLY)
    assert slack == pytest.approx(10e-9, abs=1e-12)
    assert back == pytest.approx(15e-9, abs=1e-12)


def test_write_window_slack_rejects_no_write():
    print("checking a run without a write")
    with pytest.raises(MeasurementError, match="HDR never rises"):
        write_window_slack(TIME, pulse(2e-9, 27e-9), np.zeros_like(TIME), SUPPLY)


def test_window_end_droop_known_answer():
    print("checking the droop at the end of the window")
    header = pulse(3e-9, 17e-9)
    vddc = np.interp(TIME, [0, 4e-9, 8e-9, 17.05e-9, 19e-9, 50e-9], [0.75, 0.75, 0.5, 0.48, 0.75, 0.75])
    # HDR falls through 90 % of the supply at 17.01 ns
    expected = 0.5 - 0.02 * (17.01e-9 - 8e-9) / (17.05e-9 - 8e-9)
    assert window_end_droop(TIME, vddc, header, SUPPLY) == pytest.approx((0.75 - expected) / 0.75, abs=1e-4)


def test_window_end_droop_is_not_the_restored_level():
    print("checking that the droop is taken before the headers restore VDDC")
    header = pulse(3e-9, 17e-9)
    vddc = np.interp(TIME, [0, 4e-9, 8e-9, 17.05e-9, 17.5e-9, 50e-9], [0.75, 0.75, 0.525, 0.525, 0.75, 0.75])
    assert window_end_droop(TIME, vddc, header, SUPPLY) == pytest.approx(0.30, abs=1e-3)


@pytest.mark.parametrize("window, message", [
    (np.zeros_like(TIME), "PDP never rises"),
    (np.where(TIME > 3e-9, SUPPLY, 0.0), "PDP never falls back"),
])
def test_window_end_droop_rejects_a_missing_window(window, message):
    print(f"checking a window that {message}")
    with pytest.raises(MeasurementError, match=message):
        window_end_droop(TIME, np.full_like(TIME, SUPPLY), window, SUPPLY)
    with pytest.raises(MeasurementError, match=message):
        restore_overshoot(TIME, np.full_like(TIME, SUPPLY), window, SUPPLY)


def test_window_end_droop_rejects_nan():
    print("checking nan in the waveforms")
    vddc = np.full_like(TIME, SUPPLY)
    vddc[100] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        window_end_droop(TIME, vddc, pulse(3e-9, 17e-9), SUPPLY)


def test_restore_overshoot_known_answer():
    print("checking the kick of VDDC above the supply after the window")
    window = pulse(3e-9, 17e-9)
    vddc = np.interp(TIME, [0, 4e-9, 8e-9, 17e-9, 18e-9, 19e-9, 22e-9, 50e-9],
                     [0.75, 0.75, 0.525, 0.525, 0.75, 0.79, 0.75, 0.75])
    assert restore_overshoot(TIME, vddc, window, SUPPLY) == pytest.approx(0.04, abs=1e-6)


@pytest.mark.parametrize("early, late", [(0.05, 0.02), (0.02, 0.05)])
def test_restore_overshoot_ignores_the_window_start(early, late):
    print(f"checking a kick of {early} V at the window's start and {late} V after its end")
    window = pulse(3e-9, 17e-9)
    vddc = np.interp(TIME, [0, 3e-9, 4e-9, 5e-9, 8e-9, 17e-9, 18e-9, 19e-9, 22e-9, 50e-9],
                     [0.75, 0.75, 0.75 + early, 0.75, 0.525, 0.525, 0.75, 0.75 + late, 0.75, 0.75])
    assert restore_overshoot(TIME, vddc, window, SUPPLY) == pytest.approx(late, abs=1e-6)


def test_restore_overshoot_below_the_supply_is_negative():
    print("checking a VDDC that comes back short of the supply")
    window = pulse(3e-9, 17e-9)
    vddc = np.interp(TIME, [0, 4e-9, 8e-9, 17e-9, 18e-9, 50e-9], [0.75, 0.75, 0.525, 0.525, 0.73, 0.74])
    assert restore_overshoot(TIME, vddc, window, SUPPLY) == pytest.approx(-0.01, abs=1e-6)


def test_restore_overshoot_rejects_nan():
    print("checking nan in the restore waveforms")
    vddc = np.full_like(TIME, SUPPLY)
    vddc[-5] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        restore_overshoot(TIME, vddc, pulse(3e-9, 17e-9), SUPPLY)
