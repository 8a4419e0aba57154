# Margin model tests

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rhovell import model  # noqa: E402
from rhovell.measure import MeasurementError, window_end_droop  # noqa: E402

SUPPLY = 0.8
C_Q = 2e-15
K = 0.2e-6
G = 1e-6
DRIVER = 100 * G
WINDOW = 4e-9


def linear_corner(k_up=K, k_down=K, conductance=G, c_q=C_Q, pull_up=None, driver=DRIVER, drive_rise=0.5e-9):
    """A cell of drain-independent inverters and ohmic pass gates and driver.

    Pull-up current k_up (VDDC - gate), or a constant pull_up; pull-down
    k_down gate; pass gates conductance times the voltage across them, scaled
    by WWL / VDD; the driver of conductance driver, scaled by its gate / VDD,
    which rises at drive_rise and stays high.
    """
    if pull_up is None:
        def up(gate, drain, source=0.0):
            return k_up * np.maximum(source - gate, 0.0) + 0 * drain
    else:
        def up(gate, drain, source=0.0):
            return pull_up + 0 * (gate + drain + source)
    corner = model.Corner(
        temperature=27.0,
        pull_up=up,
        pull_down=lambda gate, drain, source=0.0: k_down * np.maximum(gate, 0.0) + 0 * drain,
        pass_gate=lambda gate, drain, source=0.0: conductance * (drain - source) * gate / SUPPLY,
        driver=lambda gate, drain, source=0.0: driver * (drain - source) * gate / SUPPLY,
        read_drain=np.array([0.0, SUPPLY]),
        read_current=np.array([0.0, 20e-6]),
        c_q=c_q,
        c_qb=c_q,
        c_m=0.0,
        c_wq=0.0,
        c_wqb=0.0,
        c_wbl=10 * C_Q,
        c_rbl=20e-15,
        supply_simulated=SUPPLY,
    )
    time = np.unique([0.0, drive_rise, drive_rise + 1e-12, 2e-9, 2.001e-9, 2e-9 + WINDOW, 2.001e-9 + WINDOW, 10e-9])
    wwl = np.interp(time, [0.0, 2e-9, 2.001e-9, 2e-9 + WINDOW, 2.001e-9 + WINDOW, 10e-9],
                    [0.0, 0.0, SUPPLY, SUPPLY, 0.0, 0.0])
    hdr = np.where((time >= 2e-9) & (time <= 2e-9 + WINDOW), SUPPLY, 0.0)
    drive = np.where(time > drive_rise, SUPPLY, 0.0)
    for code in model.CODES:
        corner.time[code] = time
        corner.wwl[code] = wwl
        corner.hdr[code] = hdr
        corner.pdp[code] = hdr
        corner.vddc_ones[code] = np.full(time.size, SUPPLY)
        corner.drive[code] = drive
    return corner


def closed_form_margin(current, c_q=C_Q):
    """Highest level at which Q ends the window below QB, for pull-ups of constant current.

    In the window Q relaxes from VDD towards level + current / G_series with
    G_series the pass gate and driver in series, and QB from 0 towards
    VDD + current / G. Afterwards both rise alike, so the order at WWL's fall
    decides.
    """
    series = G * DRIVER / (G + DRIVER)
    decay_q = math.exp(-series * WINDOW / c_q)
    decay_qb = math.exp(-G * WINDOW / c_q)
    qb_end = (SUPPLY + current / G) * (1 - decay_qb)
    return (qb_end - SUPPLY * decay_q) / (1 - decay_q) - current / series


def test_progress():
    print("model tests: equations, code rule, inputs")


# write race

@pytest.mark.parametrize("current", [0.0, 0.1e-6, 0.2e-6])
def test_write_margin_matches_the_closed_form(current):
    found = model.write_margin(linear_corner(k_down=0.0, pull_up=current), 3, SUPPLY)[0]
    expected = closed_form_margin(current)
    print(f"write margin {found * 1e3:.2f} mV, closed form {expected * 1e3:.2f} mV")
    assert found == pytest.approx(expected, abs=3e-3)


def test_word_line_coupling_lowers_the_margin():
    # WWL's fall pulls QB down more than Q when QB couples more, which works against the write.
    plain = linear_corner(k_down=0.0, pull_up=0.1e-6)
    coupled = linear_corner(k_down=0.0, pull_up=0.1e-6)
    coupled.c_wqb = 0.2 * C_Q
    kick = 0.2 * SUPPLY
    found = model.write_margin(coupled, 3, SUPPLY)[0]
    # The rise lifts QB by the kick, which PG1 relaxes by exp(-G T / C) before the fall takes the
    # whole kick back, so QB ends kick (1 - exp(-G T / C)) lower. The level must fall by that over
    # 1 - exp(-G_series T / C).
    series = G * DRIVER / (G + DRIVER)
    lost = kick * (1 - math.exp(-G * WINDOW / C_Q))
    expected = model.write_margin(plain, 3, SUPPLY)[0] - lost / (1 - math.exp(-series * WINDOW / C_Q))
    assert found == pytest.approx(expected, abs=3e-3)


def test_write_margin_stops_at_the_supply(monkeypatch):
    print("a race that writes at every level, the bitline at VDD too")
    monkeypatch.setattr(model, "write_race",
                        lambda corner, time, vddc, wwl, drive, supply, levels, shifts=None: -np.ones(levels.shape))
    found = model.write_margin(linear_corner(k_down=0.0, pull_up=0.1e-6), 3, SUPPLY, cases=3)
    assert np.array_equal(found, np.full(3, SUPPLY))


def test_shifted_case_that_writes_at_the_supply_gets_the_supply(monkeypatch):
    print("nominal margin 5 mV under the supply, one shifted case writes even at VDD")
    margin = SUPPLY - 0.005

    def race(corner, time, vddc, wwl, drive, supply, levels, shifts=None):
        assert levels.max() <= supply + 1e-12
        least = levels - margin
        if levels.shape[0] == 2:
            least[1] = -1.0
        return least

    monkeypatch.setattr(model, "write_race", race)
    found = model.write_margin(linear_corner(k_down=0.0, pull_up=0.1e-6), 3, SUPPLY, cases=2)
    assert found[0] == pytest.approx(margin, abs=1e-4) and found[1] == pytest.approx(SUPPLY)


def race_with_shifted_margins(margins):
    """A race whose case i writes below margins[i]; shifts carry each case's index."""
    def race(corner, time, vddc, wwl, drive, supply, levels, shifts=None):
        index = np.zeros(levels.shape[0], dtype=int) if not shifts else shifts["PG0"][:, 0].astype(int)
        return levels - np.asarray(margins)[index][:, None]
    return race


@pytest.mark.parametrize("margins", [(0.60, 0.54), (0.60, 0.66), (0.60, 0.30)])
def test_case_that_a_shift_moves_out_of_the_span_is_solved_on_its_own(monkeypatch, margins):
    print(f"nominal at {margins[0]:g} V, a shifted case at {margins[1]:g} V, {SUPPLY:g} V supply")
    monkeypatch.setattr(model, "write_race", race_with_shifted_margins(margins))
    shifts = {"PG0": np.array([[0.0], [1.0]])}
    found = model.write_margin(linear_corner(k_down=0.0, pull_up=0.1e-6), 3, SUPPLY, shifts, cases=2)
    assert found == pytest.approx(margins, abs=2e-4)


def test_shifted_case_that_never_writes_gets_the_floor_of_the_scan(monkeypatch):
    monkeypatch.setattr(model, "write_race", race_with_shifted_margins((0.60, -1.0)))
    shifts = {"PG0": np.array([[0.0], [1.0]])}
    found = model.write_margin(linear_corner(k_down=0.0, pull_up=0.1e-6), 3, SUPPLY, shifts, cases=2)
    assert found[0] == pytest.approx(0.60, abs=2e-4) and found[1] == model.LEVEL_FLOOR == -0.3


def test_nominal_that_never_writes_gets_the_floor_of_the_scan(monkeypatch):
    print("a race that writes at no level from the floor of the scan up")
    lowest = []

    def race(corner, time, vddc, wwl, drive, supply, levels, shifts=None):
        lowest.append(levels.min())
        return np.ones(levels.shape)

    monkeypatch.setattr(model, "write_race", race)
    found = model.write_margin(linear_corner(k_down=0.0, pull_up=0.1e-6), 3, SUPPLY, cases=3)
    assert np.array_equal(found, np.full(3, -0.3)) and lowest == [pytest.approx(-0.3, abs=1e-12)]


def test_write_margin_follows_the_storage_capacitance():
    # Twice the capacitance halves the nodes' reach in the window, so the margin drops by over 100 mV.
    single = model.write_margin(linear_corner(k_down=0.0, pull_up=0.1e-6), 3, SUPPLY)[0]
    double = model.write_margin(linear_corner(k_down=0.0, pull_up=0.1e-6, c_q=2 * C_Q), 3, SUPPLY)[0]
    assert double == pytest.approx(closed_form_margin(0.1e-6, c_q=2 * C_Q), abs=3e-3)
    assert single - double > 0.1


def closed_form_descent(current, driver, c_wbl=10 * C_Q):
    """Highest level at which Q ends below QB, with WBL falling from VDD as WWL rises.

    Q and WBL form a linear pair, C_Q dQ/dt = I - G (Q - WBL) and
    C_WBL dWBL/dt = G (Q - WBL) - G_driver (WBL - level), both from VDD.
    Q's end is affine in the level, and QB relaxes as in the closed form above.
    """
    matrix = np.array([[-G / C_Q, G / C_Q], [G / c_wbl, -(G + driver) / c_wbl]])
    values, vectors = np.linalg.eig(matrix)
    propagator = (vectors @ np.diag(np.exp(values * WINDOW)) @ np.linalg.inv(vectors)).real

    def q_end(level):
        rest = -np.linalg.solve(matrix, [current / C_Q, driver * level / c_wbl])
        return (rest + propagator @ (np.array([SUPPLY, SUPPLY]) - rest))[0]

    qb_end = (SUPPLY + current / G) * (1 - math.exp(-G * WINDOW / C_Q))
    low, high = q_end(0.0), q_end(1.0)
    return (qb_end - low) / (high - low)


@pytest.mark.parametrize("current, driver, c_wbl, gate_share", [
    (0.0, 5 * G, 10 * C_Q, 1.0),
    (0.1e-6, 5 * G, 10 * C_Q, 1.0),
    (0.1e-6, 10 * G, 10 * C_Q, 1.0),
    (0.1e-6, 5 * G, 20 * C_Q, 1.0),
    (0.1e-6, 10 * G, 10 * C_Q, 0.5),
])
def test_bitline_descent_matches_the_closed_form(current, driver, c_wbl, gate_share):
    # The fixture's driver conducts in proportion to its gate, so a gate at half the supply halves it.
    corner = linear_corner(k_down=0.0, pull_up=current, driver=driver, drive_rise=2e-9)
    corner.c_wbl = c_wbl
    for code in model.CODES:
        corner.drive[code] = gate_share * corner.drive[code]
    found = model.write_margin(corner, 3, SUPPLY)[0]
    expected = closed_form_descent(current, gate_share * driver, c_wbl)
    print(f"write margin {found * 1e3:.2f} mV, closed form {expected * 1e3:.2f} mV")
    assert found == pytest.approx(expected, abs=3e-3)


def test_bitline_still_high_at_the_word_line_costs_margin():
    # A driver gate that rises 1.5 ns ahead of WWL leaves WBL nearer its level than one that rises with it.
    early = model.write_margin(linear_corner(k_down=0.0, pull_up=0.0, driver=5 * G), 3, SUPPLY)[0]
    late = model.write_margin(linear_corner(k_down=0.0, pull_up=0.0, driver=5 * G, drive_rise=2e-9), 3, SUPPLY)[0]
    assert late == pytest.approx(closed_form_descent(0.0, 5 * G), abs=3e-3)
    assert early - late > 0.05


@pytest.mark.parametrize("first, second", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_race_starts_at_the_earlier_rise_in_either_order(first, second):
    time = np.linspace(0.0, 4e-9, 401)
    word = np.where(time >= first, SUPPLY, 0.0)
    gate = np.where(time >= second, SUPPLY, 0.0)
    assert model.race_start(time, word, gate, SUPPLY) == pytest.approx(1e-9)
    assert model.race_start(time, gate, word, SUPPLY) == pytest.approx(1e-9)


def test_race_without_a_driver_gate_rise_fails():
    time = np.linspace(0.0, 4e-9, 401)
    with pytest.raises(MeasurementError):
        model.race_start(time, np.where(time >= 1e-9, SUPPLY, 0.0), np.zeros(time.size), SUPPLY)


def test_write_window_edges():
    corner = linear_corner()
    rise, fall = model.write_window(corner.time[0], corner.wwl[0], SUPPLY)
    assert rise == pytest.approx(2.0005e-9, abs=1e-13)
    assert fall == pytest.approx(2.0005e-9 + WINDOW, abs=1e-13)


def test_write_window_without_a_fall_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasurementError):
        model.write_window(time, np.array([0.0, SUPPLY, SUPPLY]), SUPPLY)


# hold margin

def test_hold_snm_of_ideal_symmetric_inverters_is_half_the_supply():
    assert model.hold_snm(linear_corner(), SUPPLY) == pytest.approx(SUPPLY / 2, abs=0.01)


def test_hold_snm_takes_the_smaller_lobe():
    # Trip at 2/3 of the supply leaves lobes of 2/3 and 1/3.
    assert model.hold_snm(linear_corner(k_up=2 * K), SUPPLY) == pytest.approx(SUPPLY / 3, abs=0.01)


def test_hold_snm_threshold_shift_moves_the_trip():
    # A 50 mV higher pull-down threshold on one side moves that inverter's trip up by 25 mV.
    shifted = model.hold_snm(linear_corner(), SUPPLY, {"PD1": 0.05})
    assert shifted == pytest.approx(SUPPLY / 2 - 0.025, abs=0.01)


# read swing and mismatch

def test_rbl_swing():
    corner = linear_corner()
    assert model.rbl_swing(corner, SUPPLY, 1e-9) == pytest.approx(20e-6 * 1e-9 / 20e-15)


def read_corner(read_current=20e-6, keeper=0.0, trip_share=0.5, c_sense=0.0):
    """A read path whose sense output falls linearly through half the supply at trip_share of it."""
    corner = linear_corner()
    dense = np.linspace(0.0, 10e-9, 1001)
    for code in model.CODES:
        corner.wwl[code] = np.interp(dense, corner.time[code], corner.wwl[code])
        corner.time[code] = dense
    rbl = np.linspace(0.0, SUPPLY, 161)
    corner.read_drain = rbl
    corner.read_current = np.full(rbl.size, read_current)
    corner.sense_rbl = rbl
    corner.sense_out = np.clip(SUPPLY / 2 - 10 * (rbl - trip_share * SUPPLY), 0.0, SUPPLY)
    corner.keeper_current = np.full(rbl.size, keeper)
    corner.c_sense = c_sense
    corner.clock = np.where((corner.time[0] > 1e-9) & (corner.time[0] < 9e-9), SUPPLY, 0.0)
    return corner


def test_sense_trip_from_the_sweep():
    assert model.sense_trip(read_corner(trip_share=0.6), SUPPLY) == pytest.approx(0.6 * SUPPLY, abs=1e-3)


def test_sense_output_that_never_or_twice_crosses_fails():
    corner = read_corner()
    corner.sense_out = np.zeros(corner.sense_rbl.size)
    with pytest.raises(model.ModelError):
        model.sense_trip(corner, SUPPLY)
    rbl = corner.sense_rbl
    corner.sense_out = np.where((rbl < 0.2) | ((rbl > 0.4) & (rbl < 0.5)), SUPPLY, 0.0)
    with pytest.raises(model.ModelError):
        model.sense_trip(corner, SUPPLY)


def test_read_time_of_a_constant_current():
    # 20 fF plus 13 fF from the supply to the 0.3 V trip at 20 uA, and half as fast against a 10 uA keeper.
    corner = read_corner(trip_share=0.375, c_sense=0.0)
    expected = (corner.c_rbl) * (SUPPLY - 0.3) / 20e-6
    assert model.read_time(corner, SUPPLY) == pytest.approx(expected, rel=1e-3)
    assert model.read_time(read_corner(trip_share=0.375, keeper=10e-6), SUPPLY) == pytest.approx(2 * expected, rel=1e-3)
    assert model.read_time(read_corner(trip_share=0.375, c_sense=corner.c_rbl), SUPPLY) == pytest.approx(
        2 * expected, rel=1e-3)


def test_keeper_that_holds_the_bitline_never_reads():
    assert model.read_time(read_corner(keeper=20e-6), SUPPLY) == math.inf
    assert model.read_slack(read_corner(keeper=25e-6), SUPPLY) == -math.inf


def test_read_slack_counts_from_the_word_line_to_clock_fall():
    # WWL crosses half the supply at 2.005 ns and CLK at 8.995 ns on the 10 ps grid.
    corner = read_corner(trip_share=0.375)
    slack = model.read_slack(corner, SUPPLY)
    assert slack == pytest.approx(8.995e-9 - 2.005e-9 - model.read_time(corner, SUPPLY), abs=2e-12)


def test_read_slack_without_a_clock_fall_fails():
    corner = read_corner()
    corner.clock = np.full(corner.time[0].size, SUPPLY)
    with pytest.raises(MeasurementError):
        model.read_slack(corner, SUPPLY)


def window_waves(header_back=20e-9, word_fall=15e-9, clock_fall=27e-9):
    time = np.linspace(0.0, 30e-9, 3001)
    clock = np.where((time > 2e-9) & (time < clock_fall), SUPPLY, 0.0)
    hdr = np.where((time > 3e-9) & (time < header_back), SUPPLY, 0.0)
    wwl = np.where((time > 5e-9) & (time < word_fall), SUPPLY, 0.0)
    return time, clock, hdr, wwl


def test_window_slack_is_clock_fall_minus_the_header_return():
    assert model.window_slack(*window_waves(), SUPPLY) == pytest.approx(7e-9, abs=2e-11)
    assert model.window_slack(*window_waves(header_back=24e-9), SUPPLY) == pytest.approx(3e-9, abs=2e-11)
    assert model.window_slack(*window_waves(header_back=28e-9), SUPPLY) == pytest.approx(-1e-9, abs=2e-11)


def test_write_still_open_is_a_failing_window():
    assert model.window_slack(*window_waves(header_back=31e-9), SUPPLY) == -math.inf
    assert model.window_slack(*window_waves(word_fall=31e-9), SUPPLY) == -math.inf
    time, clock, hdr, _ = window_waves(header_back=31e-9)
    assert model.window_slack(time, clock, hdr, np.zeros(time.size), SUPPLY) == -math.inf


def test_write_open_with_the_clock_still_high_is_a_failing_window():
    # fs, -40 C, 0.55 V: the buffered CLK has not fallen by the transient's end, and the headers are still off
    assert model.window_slack(*window_waves(header_back=31e-9, word_fall=31e-9, clock_fall=31e-9),
                              SUPPLY) == -math.inf
    assert model.window_slack(*window_waves(header_back=31e-9, clock_fall=31e-9), SUPPLY) == -math.inf


def test_headers_back_with_no_word_line_pulse_fails():
    time, clock, hdr, _ = window_waves()
    with pytest.raises(MeasurementError):
        model.window_slack(time, clock, hdr, np.zeros(time.size), SUPPLY)


def test_finished_deck_is_reused_and_a_changed_one_runs(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(model.subprocess, "run", lambda *arguments, **keywords: calls.append(1) or
                        type("Result", (), {"returncode": 0})())
    (tmp_path / "deck.sp").write_text("title\n")
    (tmp_path / "deck.log").write_text("lines\nNote: " + model.COMPLETE + " \n")
    assert model.run_ngspice("title\n", "deck", tmp_path, reuse=True).startswith("lines") and not calls
    model.run_ngspice("other\n", "deck", tmp_path, reuse=True)
    assert calls == [1]


def test_window_without_a_header_rise_or_clock_fall_fails():
    time, clock, hdr, wwl = window_waves()
    with pytest.raises(MeasurementError):
        model.window_slack(time, clock, np.zeros(time.size), wwl, SUPPLY)
    with pytest.raises(MeasurementError):
        model.window_slack(*window_waves(clock_fall=31e-9), SUPPLY)


def test_write_margin_refuses_a_supply_it_was_not_characterised_at():
    with pytest.raises(model.ModelError):
        model.write_margin(linear_corner(k_down=0.0, pull_up=0.1e-6), 3, 0.7)


def droop_waves(level):
    """Headers off 2 to 8 ns, PDP high 2.5 to 6 ns, VDDC at level from 3 ns until K is back at 6.2 to 6.7 ns."""
    time = np.linspace(0.0, 10e-9, 1001)
    hdr = np.where((time > 2e-9) & (time < 8e-9), SUPPLY, 0.0)
    pdp = np.where((time > 2.5e-9) & (time < 6e-9), SUPPLY, 0.0)
    vddc = np.interp(time, [0.0, 2.5e-9, 3e-9, 6.2e-9, 6.7e-9, 10e-9], [SUPPLY, SUPPLY, level, level, SUPPLY, SUPPLY])
    return time, hdr, pdp, vddc


def droop_corner(ones, zeros):
    """A corner whose VDDC droops to ones or zeros times the supply at PDP's fall, scaled by the code over 3."""
    corner = linear_corner()
    for code in model.CODES:
        time, hdr, pdp, _ = droop_waves(SUPPLY)
        corner.time[code], corner.hdr[code], corner.pdp[code] = time, hdr, pdp
        corner.vddc_ones[code] = droop_waves(SUPPLY * (1 - (1 - ones) * code / 3))[3]
        corner.vddc_zeros[code] = droop_waves(SUPPLY * (1 - (1 - zeros) * code / 3))[3]
    return corner


def test_droop_is_read_at_pdp_fall_before_the_headers_return():
    time, hdr, pdp, vddc = droop_waves(0.56)
    assert window_end_droop(time, vddc, pdp, SUPPLY) == pytest.approx(0.3, abs=1e-9)
    assert window_end_droop(time, vddc, hdr, SUPPLY) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("ones, zeros", [(0.7, 0.6), (0.6, 0.7)])
def test_hold_takes_the_deeper_pattern_in_either_order(ones, zeros):
    print(f"VDDC at {ones:g} and {zeros:g} of the supply at PDP's fall, back at the supply before HDR's")
    corner = droop_corner(ones, zeros)
    assert model.droop_end(corner, 3) == pytest.approx(0.6, abs=1e-9)
    assert model.droop_end(corner, 0) == pytest.approx(1.0, abs=1e-9)


def test_supply_header_sets_the_supply():
    text = "* ss vdd=0.75\n.lib x mos_ss\n.temp -40\n.param vdd=0.75\n"
    assert model.supply_header(text, 0.68).splitlines()[3] == ".param vdd=0.68"
    assert model.supply_header(text, 0.68).splitlines()[0] == "* ss vdd=0.75"


@pytest.mark.parametrize("text", [".lib x mos_ss\n", ".param vdd=0.75\n.param vdd=0.8\n", ".param vdd=0.75 code=3\n"])
def test_header_without_one_supply_line_fails(text):
    with pytest.raises(model.ModelError):
        model.supply_header(text, 0.68)


def write_sense(folder, tag, text=None):
    rows = ["v-sweep v(xread.so) i(vrbl)"]
    for step in range(151):
        level = 0.005 * step
        rows.append(f"{level:.3f} {0.75 if level < 0.4 else 0.0} {1e-7 if level > 0.4 else 0}")
    (folder / f"model_sense_{tag}.txt").write_text(text or "\n".join(rows) + "\n")


@pytest.mark.parametrize("log, text", [
    ("model_sense_cap t127 2.3e-15\n", None),
    ("", None),
    ("model_sense_cap t127 x\n", None),
    ("model_sense_cap t127 -1e-15\n", None),
    ("model_sense_cap t127 2.3e-15\n", "v-sweep v(xread.so)\n0 0.75\n"),
])
def test_sense_sweep_loads_or_fails(tmp_path, log, text):
    write_sense(tmp_path, "t127", text)
    corner = empty_corner()
    if log.startswith("model_sense_cap t127 2.3") and text is None:
        model.load_sense(tmp_path, corner, 0.75, log)
        assert corner.c_sense == pytest.approx(2.3e-15)
        assert model.sense_trip(corner, 0.75) == pytest.approx(0.4, abs=0.006)
    else:
        with pytest.raises((model.ModelError, MeasurementError)):
            model.load_sense(tmp_path, corner, 0.75, log)


def test_sigma_vt_of_the_pull_down():
    size = {"kind": "nmos", "w": 0.30, "l": 0.13}
    assert model.sigma_vt(size) == pytest.approx(3.9e-3 / math.sqrt(0.039))
    assert model.sigma_vt({"kind": "pmos", "w": 0.15, "l": 0.20}) == pytest.approx(2.2e-3 / math.sqrt(0.03))


def test_sensitivity_sigma_sums_in_quadrature():
    sizes = {"A": {"kind": "nmos", "w": 1.0, "l": 1.0}, "B": {"kind": "pmos", "w": 1.0, "l": 1.0}}
    slopes = {"A": 2.0, "B": -3.0}

    def margin(shifts):
        return 0.1 + sum(slopes[name] * value for name, value in shifts.items())

    nominal, sigma = model.sensitivity_sigma(margin, sizes, ("A", "B"))
    assert nominal == pytest.approx(0.1)
    assert sigma == pytest.approx(math.hypot(2.0 * 3.9e-3, 3.0 * 2.2e-3))


# code rule

def judgement(wm=120.0, wm_sigma=10.0, snm=200.0, snm_sigma=8.0, window=8.0, read=3.0, supply=0.75):
    return model.Judgement(supply, window, read, wm, wm_sigma, snm, snm_sigma)


GOOD = judgement()
LOW_WM = judgement(wm=80.0)
NO_HOLD = judgement(snm=30.0)
SHORT_WINDOW = judgement(window=4.0)
LATE_READ = judgement(read=-0.1)


@pytest.mark.parametrize("bad", [LOW_WM, NO_HOLD, SHORT_WINDOW, LATE_READ])
def test_code_fails_on_any_temperature_in_either_order(bad):
    assert not model.code_passes([GOOD, bad])
    assert not model.code_passes([bad, GOOD])
    assert model.code_passes([GOOD, GOOD])


def test_code_passes_at_exactly_the_floor():
    assert judgement(wm=90.0, wm_sigma=10.0, snm=40.0, snm_sigma=9.0).failing() == ()
    assert judgement(wm=89.9, wm_sigma=10.0).failing() == ("write",)
    assert judgement(snm=36.0, snm_sigma=9.0).failing() == ("hold",)


def test_window_and_read_floors():
    assert judgement(window=5.0).failing() == ()
    assert judgement(window=4.99).failing() == ("window",)
    assert judgement(read=0.0).failing() == ()
    assert judgement(read=-0.01).failing() == ("read",)


def test_self_test_floor_is_not_a_mechanism_of_the_array():
    assert judgement(supply=0.66).failing() == ()
    assert judgement(supply=0.65).failing() == ()
    assert "self-test" not in model.ARRAY_MECHANISMS and model.ARRAY_MECHANISMS == model.MECHANISMS[:4]


def test_open_window_judges_neither_write_nor_hold():
    assert judgement(wm=math.nan, snm=math.nan, window=-math.inf).failing() == ("window",)
    assert judgement(wm=math.nan, window=-math.inf, read=math.nan, supply=0.6).failing() == ("window",)


def test_every_failing_mechanism_is_named_in_order():
    assert judgement(wm=10.0, snm=-5.0, window=1.0, read=-1.0, supply=0.6).failing() == model.ARRAY_MECHANISMS


def test_code_rule_without_temperatures_fails():
    with pytest.raises(model.ModelError):
        model.code_passes([])


@pytest.mark.parametrize("verdicts", [
    {0: False, 1: False, 2: True, 3: True},
    {3: True, 2: True, 1: False, 0: False},
])
def test_smallest_passing_code_in_either_order(verdicts):
    assert model.smallest_passing(verdicts) == 2


def test_no_passing_code_is_none():
    assert model.smallest_passing({0: False, 1: False, 2: False, 3: False}) is None


def test_lowest_supply_on_the_step_grid():
    assert model.lowest_supply(lambda supply: supply >= 0.63 - 1e-9, 0.5, 1.0, 0.01) == pytest.approx(0.63)
    assert model.lowest_supply(lambda supply: supply >= 0.5, 0.5, 1.0, 0.01) == pytest.approx(0.5)
    assert model.lowest_supply(lambda supply: False, 0.5, 1.0, 0.01) is None


# sigma factors

def test_write_sigma_factor_takes_the_sample_uncertainty():
    factors = {"wm": {0: 0.6, 3: 0.5}, "wm_samples": {0: 32, 3: 64}, "hsnm": 1.0}
    assert model.wm_sigma_factor(factors, 0) == pytest.approx(0.6 * (1 + 1 / math.sqrt(62)))
    assert model.wm_sigma_factor(factors, 3) == pytest.approx(0.5 * (1 + 1 / math.sqrt(126)))
    assert model.wm_sigma_factor({"wm": {1: 0.7}, "hsnm": 1.0}, 1) == pytest.approx(0.7)
    with pytest.raises(model.ModelError):
        model.wm_sigma_factor(factors, 2)


def test_committed_fit_has_a_factor_for_every_code():
    factors = model.load_factors()
    assert sorted(factors["wm"]) == list(model.CODES)
    fit = json.loads(model.SIGMA_FIT.read_text())
    assert fit["wm_checked_on"]["code"] in model.CODES
    fitted = {(point["corner"], point["code"]) for point in fit["wm_fitted_on"]}
    assert (fit["wm_checked_on"]["corner"], fit["wm_checked_on"]["code"]) not in fitted
    assert abs(fit["wm_checked_on"]["error_mv"]) <= fit["wm_checked_on"]["tolerance_mv"]


# shmoo

class FakeParameters:
    def __init__(self, supply):
        self.supply = supply


def fake_supplies(monkeypatch, need, temperatures=(-40.0, 125.0)):
    """Supplies whose judgement fails the mechanism of need(code, temperature) below its supply."""
    characterised = []

    def characterise_at(supply):
        characterised.append(supply)
        return FakeParameters(supply)

    def judge(parameters, code, temperature):
        supply = parameters.supply
        mechanism, floor = need(code, temperature)
        values = {"write": dict(wm=0.0), "hold": dict(snm=-1.0), "window": dict(window=1.0),
                  "read": dict(read=-1.0)}[mechanism] if supply < floor - 1e-9 else {}
        return judgement(supply=supply, **values)

    monkeypatch.setattr(model, "judge", judge)
    monkeypatch.setattr(model, "timing_judgement", judge)
    return model.Supplies(characterise_at, temperatures), characterised


def test_shmoo_by_temperature_keeps_each_temperature_apart(monkeypatch):
    print("shmoo with a write that needs 1 mV more supply per degree above 0 C")
    supplies, _ = fake_supplies(monkeypatch, lambda code, temperature:
                                ("write", 0.70 + 0.001 * max(temperature, 0.0) - 0.02 * code))
    table = model.shmoo_by_temperature(supplies)
    assert table[-40.0][0] == pytest.approx(0.70) and table[125.0][0] == pytest.approx(0.83)
    assert table[125.0][3] == pytest.approx(0.77) and table[-40.0][3] == pytest.approx(0.66)
    assert model.shmoo(supplies)[0] == pytest.approx(0.83)


def test_shmoo_by_temperature_searches_no_lower_than_the_floor(monkeypatch):
    supplies, characterised = fake_supplies(monkeypatch, lambda code, temperature: ("read", 0.58))
    assert model.shmoo_by_temperature(supplies)[125.0] == {code: pytest.approx(0.66) for code in model.CODES}
    assert min(characterised) == pytest.approx(model.SELF_TEST_SUPPLY)


@pytest.mark.parametrize("first, second", [(("window", 0.74), ("write", 0.71)), (("write", 0.71), ("window", 0.74))])
def test_shmoo_names_the_mechanism_of_the_higher_floor_in_either_order(monkeypatch, first, second):
    supplies, _ = fake_supplies(monkeypatch, lambda code, temperature: first if temperature < 0 else second)
    minimums = model.shmoo(supplies)
    assert minimums[1] == pytest.approx(0.74)
    assert model.limiting_mechanisms(supplies, minimums)[1] == ("window",)


def test_shmoo_at_the_self_test_floor(monkeypatch):
    print("array reads down to 0.60 V: programmed at the 0.66 V floor, array minimum kept apart")
    supplies, characterised = fake_supplies(monkeypatch, lambda code, temperature: ("read", 0.60))
    minimums = model.shmoo(supplies)
    arrays = model.array_shmoo(supplies)
    assert minimums == {code: pytest.approx(0.66) for code in model.CODES}
    assert arrays == {code: pytest.approx(0.60) for code in model.CODES}
    assert min(characterised) >= model.ARRAY_LOW - 1e-9
    assert model.limiting_mechanisms(supplies, minimums)[0] == ("self-test",)
    assert model.limiting_mechanisms(supplies, arrays, floor=False)[0] == ("read",)


def test_floor_and_array_both_named_one_step_under_the_floor(monkeypatch):
    supplies, _ = fake_supplies(monkeypatch, lambda code, temperature: ("window", 0.66))
    minimums = model.shmoo(supplies)
    assert minimums[2] == pytest.approx(0.66) and model.array_shmoo(supplies)[2] == pytest.approx(0.66)
    assert model.limiting_mechanisms(supplies, minimums)[2] == ("window", "self-test")
    assert model.limiting_mechanisms(supplies, minimums, floor=False)[2] == ("window",)


def test_programmed_minimum_is_the_array_minimum_raised_to_the_floor():
    assert model.programmed_minimums({0: 0.71, 1: 0.64, 2: None, 3: 0.66}) == {0: 0.71, 1: 0.66, 2: None, 3: 0.66}


def test_array_passing_at_the_bottom_of_the_search_is_named_by_the_range(monkeypatch):
    supplies, _ = fake_supplies(monkeypatch, lambda code, temperature: ("read", 0.30))
    arrays = model.array_shmoo(supplies)
    assert arrays[0] == pytest.approx(model.ARRAY_LOW)
    assert model.limiting_mechanisms(supplies, arrays, floor=False)[0] == ()
    assert model.limiting_mechanisms(supplies, model.shmoo(supplies))[0] == ("self-test",)


def test_array_minimum_that_passes_one_step_below_is_refused(monkeypatch):
    supplies, _ = fake_supplies(monkeypatch, lambda code, temperature: ("read", 0.60))
    with pytest.raises(model.ModelError):
        model.limiting_mechanisms(supplies, {code: 0.70 for code in model.CODES}, floor=False)


def test_shmoo_characterises_each_supply_once(monkeypatch):
    supplies, characterised = fake_supplies(monkeypatch, lambda code, temperature: ("hold", 0.80 - 0.02 * code))
    model.shmoo(supplies)
    model.shmoo_by_temperature(supplies)
    assert len(characterised) == len(set(characterised))
    assert model.limiting_mechanisms(supplies, model.shmoo(supplies)) == {code: ("hold",) for code in model.CODES}


def test_code_failing_at_the_top_is_named_there(monkeypatch):
    supplies, _ = fake_supplies(monkeypatch, lambda code, temperature: ("read", 2.0))
    minimums = model.shmoo(supplies)
    assert minimums[0] is None
    assert model.limiting_mechanisms(supplies, minimums)[0] == ("read",)


def test_supplies_refuse_a_characterisation_at_another_supply():
    supplies = model.Supplies(lambda supply: FakeParameters(supply + 0.01))
    with pytest.raises(model.ModelError):
        supplies.at(0.70)


# inputs

BITCELL = (ROOT / "cells" / "rhovell_bitcell.spice").read_text()


def test_bitcell_sizes_from_the_cell():
    sizes = model.bitcell_sizes(BITCELL)
    assert sizes["PD0"] == {"kind": "nmos", "w": 0.30, "l": 0.13}
    assert sizes["PU1"] == {"kind": "pmos", "w": 0.15, "l": 0.20}


def test_bitcell_without_a_device_fails():
    broken = "\n".join(line for line in BITCELL.splitlines() if not line.startswith("XPG1"))
    with pytest.raises(model.ModelError):
        model.bitcell_sizes(broken)


def test_netlist_without_the_bitcell_fails():
    with pytest.raises(model.ModelError):
        model.bitcell_sizes(".subckt other a b\n.ends\n")


def test_sigma_fit_matches_the_bitcell():
    fit = json.loads(model.SIGMA_FIT.read_text())
    sizes = model.bitcell_sizes(BITCELL)
    recorded = {name: {"kind": size["kind"], "w": size["w_um"], "l": size["l_um"]}
                for name, size in fit["cell_sizes"].items()}
    assert recorded == sizes, "the cell was resized: run make sigma-fit"


GOOD_FACTORS = {"wm": {"0": 0.7, "1": 0.8, "2": 0.5, "3": 0.5}, "wm_samples": {"0": 32, "1": 32, "2": 32, "3": 64},
                "hsnm": 0.8}


@pytest.mark.parametrize("change", [
    {"wm": "x"},
    {"wm": {"0": 0.7, "1": 0.8, "2": 0.5}},
    {"wm": {"0": 0.7, "1": -0.8, "2": 0.5, "3": 0.5}},
    {"wm_samples": {"0": 32, "1": 32, "2": 32}},
    {"wm_samples": {"0": 32, "1": 2, "2": 32, "3": 64}},
    {"hsnm": -1.0},
    {"hsnm": None},
])
def test_sigma_fit_garbled_fails(tmp_path, change):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps({"factors": GOOD_FACTORS}))
    assert model.load_factors(path)["wm"][1] == pytest.approx(0.8)
    path.write_text(json.dumps({"factors": GOOD_FACTORS | change}))
    with pytest.raises(model.ModelError):
        model.load_factors(path)


def test_sigma_fit_missing_or_not_json_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_factors(tmp_path / "missing.json")
    (tmp_path / "fit.json").write_text("{factors")
    with pytest.raises(model.ModelError):
        model.load_factors(tmp_path / "fit.json")


def write_tables(folder, tag, points=None, drop=None):
    drain = model.axis(model.DRAIN_LOW, model.GRID_HIGH, model.DRAIN_STEP)
    gate = model.axis(model.GATE_LOW, model.GRID_HIGH, model.GATE_STEP)
    sweep = np.tile(drain, gate.size)
    count = sweep.size if points is None else points
    for index in range(model.BIAS_COUNT):
        if index == drop:
            continue
        rows = ["v-sweep i(vpu) i(vpd) i(vpg) i(vnbl)"]
        rows += [f"{value:.6f} 1e-6 2e-6 3e-6 4e-6" for value in sweep[:count]]
        (folder / f"model_dc_{tag}_{index}.txt").write_text("\n".join(rows) + "\n")
    (folder / f"model_read_{tag}.txt").write_text("v-sweep i(vrd)\n0 0\n0.75 2e-5\n")


CAPACITANCES = "model_cap t127 1.8e-15 1.3e-15 0.5e-15 0.2e-15 0.1e-15 15e-15 6e-15\n"


def test_device_deck_sweeps_the_bitline_level_from_the_floor_to_the_grid_top():
    supplies, levels = model.bias_points()
    assert levels.size == supplies.size == 34
    assert levels[0] == pytest.approx(-0.3) and levels[-1] == pytest.approx(1.35)
    assert np.allclose(np.diff(levels), 0.05)
    assert supplies[0] == pytest.approx(0.3) and supplies[-1] == pytest.approx(1.35)
    sizes = {name: {"kind": "nmos", "w": 0.3, "l": 0.13} for name in ("PU0", "PD0", "PG0", "NBL")}
    deck = model.device_deck("h.spice", "n.spice", sizes, 1.0, [27.0])
    swept = [float(line.split()[-1]) for line in deck.splitlines() if line.startswith("alter vl dc")]
    assert len(swept) == 34 and swept[0] == pytest.approx(-0.3) and swept[-1] == pytest.approx(1.35)


def test_supply_above_the_tables_bitline_levels_is_refused(tmp_path):
    with pytest.raises(model.ModelError, match="bitline levels end at 1.35 V"):
        model.characterise(tmp_path / "missing.spice", tmp_path / "missing.spice", 1.4, tmp_path)


def test_tables_load(tmp_path):
    write_tables(tmp_path, "t127")
    corner = model.load_tables(tmp_path, 27.0, CAPACITANCES)
    assert (corner.c_q, corner.c_qb, corner.c_m, corner.c_wq, corner.c_wqb, corner.c_wbl) == pytest.approx(
        (1.8e-15, 1.3e-15, 0.5e-15, 0.2e-15, 0.1e-15, 15e-15))
    assert corner.c_rbl == pytest.approx(6e-15 + model.RBL_WIRE)
    assert corner.pull_down(0.3, 0.4) == pytest.approx(2e-6)


@pytest.mark.parametrize("log", [
    "",
    "model_cap t127 1.8e-15 1.3e-15 0.5e-15 0.2e-15 0.1e-15 15e-15\n",
    "model_cap t127 1.8e-15 x 0.5e-15 0.2e-15 0.1e-15 15e-15 6e-15\n",
    "model_cap t127 -1.8e-15 1.3e-15 0.5e-15 0.2e-15 0.1e-15 15e-15 6e-15\n",
])
def test_missing_or_garbled_capacitance_fails(tmp_path, log):
    write_tables(tmp_path, "t127")
    with pytest.raises(model.ModelError):
        model.load_tables(tmp_path, 27.0, log)


def test_short_table_fails(tmp_path):
    write_tables(tmp_path, "t127", points=100)
    with pytest.raises(model.ModelError):
        model.load_tables(tmp_path, 27.0, CAPACITANCES)


def test_missing_table_fails(tmp_path):
    write_tables(tmp_path, "t127", drop=3)
    with pytest.raises(FileNotFoundError):
        model.load_tables(tmp_path, 27.0, CAPACITANCES)


ASSIST_COLUMNS = (["time", "v(clk)", "v(hdr)", "v(pdp)", "v(wwl0)"] + [f"v(vddc_o{code})" for code in model.CODES]
                  + [f"v(vddc_z{code})" for code in model.CODES])


def write_assist(folder, tag, columns=None, gate_text=None, header_back=11e-9):
    """A column transient: CLK high 1 to 17 ns, headers off 5 ns to header_back, PDP 5.5 to 9.5 ns, WWL 6 to 10 ns."""
    names = ASSIST_COLUMNS + [model.drive_vector("ones")] if columns is None else columns
    rows = [" ".join(names)]
    for step in range(40):
        instant = step * 0.5e-9
        fields = {"time": f"{instant:g}",
                  "v(clk)": "0.75" if 1e-9 <= instant <= 17e-9 else "0",
                  "v(hdr)": "0.75" if 5e-9 <= instant <= header_back else "0",
                  "v(pdp)": "0.75" if 5.5e-9 <= instant <= 9.5e-9 else "0",
                  "v(wwl0)": "0.75" if 6e-9 <= instant <= 10e-9 else "0",
                  model.drive_vector("ones"): gate_text or ("0.75" if instant >= 4e-9 else "0")}
        rows.append(" ".join(fields.get(name, "0.7" if "_o" in name else "0.6") for name in names))
    (folder / f"model_assist_{tag}.txt").write_text("\n".join(rows) + "\n")


def empty_corner():
    corner = model.Corner.__new__(model.Corner)
    corner.temperature, corner.time, corner.hdr, corner.pdp, corner.wwl = 27.0, {}, {}, {}, {}
    corner.vddc_ones, corner.vddc_zeros, corner.drive = {}, {}, {}
    return corner


def test_assist_deck_saves_each_patterns_driver_gate():
    deck = model.assist_deck("h.spice", "n.spice", [27.0], patterns=("zeros", "ones"))
    saved = next(line for line in deck.splitlines() if line.startswith("save "))
    assert "v(xdriver_z0.gl)" in saved.split() and "v(xdriver_o0.gr)" in saved.split()


def test_assist_deck_saves_and_writes_pdp_and_loads_the_shared_lines():
    deck = model.assist_deck("h.spice", "n.spice", [-40.0, 27.0], patterns=("zeros", "ones"))
    lines = deck.splitlines()
    saved = next(line for line in lines if line.startswith("save ")).split()
    written = [line.split()[2:] for line in lines if line.startswith("wrdata ")]
    assert "v(pdp)" in saved and "v(hdr)" in saved
    assert len(written) == 2 and all(vectors == saved[1:] for vectors in written)
    # eight columns simulated, eight more as loads: 10.3 fF of K drivers and 2.5 fF of header gate each
    assert "Cpdp pdp 0 120.80f" in lines and "Chdr hdr 0 47.90f" in lines
    assert "Cle le 0 50f" in lines


def test_column_transient_loads_pdp_apart_from_hdr(tmp_path):
    write_assist(tmp_path, "t127")
    corner = empty_corner()
    model.load_assist(tmp_path, corner, 0.75)
    assert corner.hdr[3][10] == 0.75 and corner.pdp[3][10] == 0.0
    assert corner.pdp[3][11] == 0.75 and corner.pdp[3][20] == 0.0 and corner.hdr[3][20] == 0.75


def write_zeros(folder, code, pdp_back=9.5e-9):
    """An all-0 column transient of its own, VDDC at 0.5 V while PDP is high from 5.5 ns to pdp_back."""
    rows = [f"time v(hdr) v(pdp) v(wwl0) v(vddc_z{code})"]
    for step in range(40):
        instant = step * 0.5e-9
        pdp = 5.5e-9 <= instant <= pdp_back
        rows.append(f"{instant:g} {0.75 if 5e-9 <= instant <= 11e-9 else 0} {0.75 if pdp else 0} 0 "
                    f"{0.5 if pdp else 0.75}")
    (folder / f"model_zeros{code}_t127.txt").write_text("\n".join(rows) + "\n")


def test_own_all_0_transient_loads_or_fails_without_a_pdp_fall(tmp_path):
    write_assist(tmp_path, "t127")
    corner = empty_corner()
    model.load_assist(tmp_path, corner, 0.75, zeros_codes=(0, 1))
    write_zeros(tmp_path, 2)
    model.load_zeros(tmp_path, corner, 0.75, 2)
    assert corner.vddc_zeros[2][15] == pytest.approx(0.5) and corner.vddc_zeros[2][25] == pytest.approx(0.75)
    write_zeros(tmp_path, 3, pdp_back=1.0)
    with pytest.raises(MeasurementError, match="PDP never falls back"):
        model.load_zeros(tmp_path, corner, 0.75, 3)


def test_column_transient_loads_the_driver_gate(tmp_path):
    write_assist(tmp_path, "t127")
    corner = empty_corner()
    model.load_assist(tmp_path, corner, 0.75)
    assert corner.drive[3][7] == 0.0 and corner.drive[3][8] == 0.75
    assert model.race_start(corner.time[3], corner.wwl[3], corner.drive[3], 0.75) == pytest.approx(4e-9)
    assert corner.vddc_zeros[2][0] == pytest.approx(0.6) and corner.vddc_ones[2][0] == pytest.approx(0.7)


@pytest.mark.parametrize("columns, gate_text", [
    (ASSIST_COLUMNS, None),
    ([name for name in ASSIST_COLUMNS if name != "v(vddc_z1)"] + [model.drive_vector("ones")], None),
    ([name for name in ASSIST_COLUMNS if name != "v(clk)"] + [model.drive_vector("ones")], None),
    ([name for name in ASSIST_COLUMNS if name != "v(pdp)"] + [model.drive_vector("ones")], None),
    (None, "x"),
    (None, "0"),
])
def test_column_transient_without_a_good_driver_gate_fails(tmp_path, columns, gate_text):
    write_assist(tmp_path, "t127", columns, gate_text)
    with pytest.raises(MeasurementError):
        model.load_assist(tmp_path, empty_corner(), 0.75)


def test_column_transient_with_the_write_still_open_loads(tmp_path):
    # Headers still off at the end of the run: a failing window, not an error.
    write_assist(tmp_path, "t127", header_back=1.0)
    corner = empty_corner()
    model.load_assist(tmp_path, corner, 0.75)
    assert model.window_slack(corner.time[0], corner.clock, corner.hdr[0], corner.wwl[0], 0.75) == -math.inf


def test_column_transient_with_only_some_all_0_codes(tmp_path):
    write_assist(tmp_path, "t127", [name for name in ASSIST_COLUMNS if name not in ("v(vddc_z2)", "v(vddc_z3)")]
                 + [model.drive_vector("ones")])
    corner = empty_corner()
    model.load_assist(tmp_path, corner, 0.75, zeros_codes=(0, 1))
    assert sorted(corner.vddc_zeros) == [0, 1]


def test_failing_deck_raises(tmp_path):
    deck = "broken deck\nV1 a 0 1\nXU a b missing_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(model.ModelError):
        model.run_ngspice(deck, "broken", tmp_path)


# model bench

def test_bench_sets_the_code_of_the_write_margin_deck():
    import model as bench
    deck = bench.wm_deck("h.spice", "n.spice", 2)
    assert ".param code=2\n" in deck and ".param code=3\n" not in deck
    assert deck.splitlines()[1] == ".include h.spice"


def test_bench_reads_each_droop_at_pdp_fall():
    import model as bench
    droops = bench.column_droops(droop_corner(0.7, 0.6), SUPPLY)
    print("bench droops: " + ", ".join(f"{code} {pattern} {value:.2f} %" for (code, pattern), value in droops.items()))
    for code in model.CODES:
        assert droops[code, "ones"] == pytest.approx(10 * code, abs=1e-6)
        assert droops[code, "zeros"] == pytest.approx(40 / 3 * code, abs=1e-6)


def test_bench_rejects_a_short_bisection(tmp_path, monkeypatch):
    import model as bench
    log = "\n".join(f"wm_step {step} level 0.1 pass 1 q 0.01 qb 0.74" for step in range(1, 5))
    monkeypatch.setattr(bench.model, "run_ngspice", lambda *arguments: log)
    with pytest.raises(MeasurementError):
        bench.spice_write_margin("h", "n", 0.75, 3, tmp_path)


def test_bench_rejects_a_garbled_step(tmp_path, monkeypatch):
    import model as bench
    log = "wm_step 1 level 0.1 pass 1 q x qb 0.74\n"
    monkeypatch.setattr(bench.model, "run_ngspice", lambda *arguments: log)
    with pytest.raises(MeasurementError):
        bench.spice_write_margin("h", "n", 0.75, 3, tmp_path)


def test_cli_without_the_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1


def test_cli_shmoo_prints_each_code_and_its_mechanism(monkeypatch, capsys):
    supplies, _ = fake_supplies(monkeypatch, lambda code, temperature: ("window", 0.71) if code else ("write", 0.75))
    model.print_shmoo(supplies, lambda message: None)
    out = capsys.readouterr().out.splitlines()
    assert "vmin_code0 = 0.75" in out and "limit_code0 = write" in out
    assert "vmin_code3 = 0.71" in out and "limit_code3 = window" in out
    assert "array_vmin_code3 = 0.71" in out and "array_limit_code3 = window" in out


def test_cli_shmoo_prints_the_array_minimum_under_the_floor(monkeypatch, capsys):
    supplies, _ = fake_supplies(monkeypatch, lambda code, temperature: ("write", 0.62))
    model.print_shmoo(supplies, lambda message: None)
    out = capsys.readouterr().out.splitlines()
    assert "vmin_code1 = 0.66" in out and "limit_code1 = self-test" in out
    assert "array_vmin_code1 = 0.62" in out and "array_limit_code1 = write" in out


def test_write_sigma_takes_central_differences(monkeypatch):
    # A margin of 0.1 + 2 s + 50 s^2 on PG0 alone has a slope of 2 at the nominal, which a
    # one-sided 10 mV difference reads as 2.5.
    def margins(corner, code, supply, shifts, cases):
        shift = shifts["PG0"][:, 0]
        return 0.1 + 2.0 * shift + 50.0 * shift ** 2

    monkeypatch.setattr(model, "write_margin", margins)
    sizes = {name: {"kind": "nmos", "w": 1.0, "l": 1.0} for name in model.WRITE_DEVICES}
    nominal, sigma = model.write_statistics(None, 0, SUPPLY, sizes)
    assert nominal == pytest.approx(0.1)
    assert sigma == pytest.approx(2.0 * 3.9e-3)


# current table lookup

def test_current_table_corners_and_axes():
    bias = np.array([0.0, 0.5, 1.0])
    gate = np.array([0.0, 0.4, 0.8, 1.2])
    drain = np.array([0.0, 0.3, 0.6, 0.9, 1.2])
    b, g, d = np.meshgrid(bias, gate, drain, indexing="ij")
    current = 1e-6 * (1 + 3 * b + 10 * g + 0.5 * d)
    table = model.CurrentTable(bias, gate, drain, current)

    # grid points come back exactly, each axis in its own place
    assert table(0.8, 0.3, 0.5) == pytest.approx(current[1, 2, 1], rel=1e-12)
    assert table(0.4, 1.2, 1.0) == pytest.approx(current[2, 1, 4], rel=1e-12)

    # linear between bias and drain points on one gate plane
    assert table(0.8, 0.45, 0.25) == pytest.approx(1e-6 * (1 + 0.75 + 8 + 0.225), rel=1e-9)

    # arguments broadcast, and beyond the grid the edge is held
    values = table(np.array([[0.0], [1.2]]), np.array([0.0, 0.6, 2.0]), 1.0)
    assert values.shape == (2, 3)
    assert values[1, 2] == pytest.approx(current[2, 3, 4], rel=1e-12)

    # a single bias plane serves every bias
    plane = model.CurrentTable(np.array([0.0]), gate, drain, current[:1])
    assert plane(0.4, 0.6, 0.7) == pytest.approx(current[0, 1, 2], rel=1e-12)


# weak die at the pass line

class MarginSupplies:
    """Supplies with a written-out nominal write margin in mV, rising 1 mV per mV of supply."""

    temperatures = (-40.0, 27.0, 125.0)

    def __init__(self, cold_loss=0.0, hot_loss=0.0, ceiling=math.inf):
        self.losses = {-40.0: cold_loss, 27.0: 0.0, 125.0: hot_loss}
        self.ceiling = ceiling

    def write_margin(self, code, supply, temperature):
        if supply > self.ceiling + 1e-9:
            return math.nan
        return 100.0 + 1000.0 * (supply - 0.73) + 5.0 * code - self.losses[temperature]


@pytest.mark.parametrize("cold, hot, shift", [(35.0, 0.0, 0.04), (0.0, 35.0, 0.04), (35.0, 12.0, 0.04),
                                              (12.0, 35.0, 0.04), (0.0, 0.0, 0.0), (-20.0, -20.0, 0.0)])
def test_die_shift_is_the_worst_temperature_on_the_grid(cold, hot, shift):
    print(f"die at 0.73 V losing {cold} mV cold and {hot} mV hot")
    assert model.die_shift(MarginSupplies(cold, hot), 1, 0.73, 27.0) == pytest.approx(shift)


def test_die_minimum_scans_up_from_the_pass_line():
    supplies = MarginSupplies(cold_loss=35.0)
    assert model.die_minimum(supplies, 1, 105.0, -40.0, 0.73) == pytest.approx(0.77)
    assert model.die_minimum(supplies, 1, 105.0, 27.0, 0.73) == pytest.approx(0.73)
    assert model.die_minimum(supplies, 1, 105.0, -40.0, 0.73, high=0.75) is None


def test_die_that_never_writes_cold_has_no_shift():
    print("die whose write stays open above 0.75 V")
    assert model.die_shift(MarginSupplies(cold_loss=35.0, ceiling=0.75), 1, 0.73, 27.0) is None


def test_nominal_die_that_fails_at_the_pass_line_is_an_error():
    with pytest.raises(model.ModelError):
        model.die_shift(MarginSupplies(), 0, 0.60, 27.0)


def test_die_shifts_cover_every_code_and_pass_line():
    table = model.die_shifts(MarginSupplies(cold_loss=35.0), 27.0, [0.73, 0.72])
    assert set(table) == set(model.CODES) and table[2] == {730: pytest.approx(0.04), 720: pytest.approx(0.04)}
