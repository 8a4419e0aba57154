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
from rhovell.measure import MeasurementError  # noqa: E402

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

GOOD = (120.0, 10.0, 200.0, 8.0)
LOW_WM = (80.0, 10.0, 200.0, 8.0)
NO_HOLD = (120.0, 10.0, 30.0, 8.0)


@pytest.mark.parametrize("rows", [[GOOD, LOW_WM], [LOW_WM, GOOD], [GOOD, NO_HOLD], [NO_HOLD, GOOD]])
def test_code_fails_on_any_temperature_in_either_order(rows):
    assert not model.code_passes(rows)


def test_code_passes_at_exactly_the_floor():
    assert model.code_passes([(90.0, 10.0, 40.0, 9.0)])
    assert not model.code_passes([(89.9, 10.0, 40.0, 9.0)])
    assert not model.code_passes([(90.0, 10.0, 36.0, 9.0)])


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


def test_shmoo_by_temperature_keeps_each_temperature_apart(monkeypatch):
    print("shmoo with a margin that needs 10 mV more supply per degree above 0 C")
    parameters = model.Parameters.__new__(model.Parameters)
    object.__setattr__(parameters, "temperatures", {-40.0: None, 125.0: None})

    def margins(parameters, code, supply, temperature):
        need = 0.60 + 0.001 * max(temperature, 0.0) - 0.02 * code
        return (200.0 if supply >= need - 1e-9 else 0.0, 10.0, 100.0, 5.0)

    monkeypatch.setattr(model, "margins", margins)
    table = model.shmoo_by_temperature(parameters)
    assert table[-40.0][0] == pytest.approx(0.60) and table[125.0][0] == pytest.approx(0.73)
    assert table[125.0][3] == pytest.approx(0.67) and table[-40.0][3] == pytest.approx(0.54)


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


def test_sigma_fit_garbled_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text('{"factors": {"wm": "x"}}')
    with pytest.raises(model.ModelError):
        model.load_factors(path)
    path.write_text('{"factors": {"wm": 1.0, "hsnm": -1.0}}')
    with pytest.raises(model.ModelError):
        model.load_factors(path)
    with pytest.raises(model.ModelError):
        model.load_factors(tmp_path / "missing.json")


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


def write_assist(folder, tag, columns=None, gate_text=None):
    names = ["time", "v(hdr)", "v(wwl0)"] + [f"v(vddc_o{code})" for code in model.CODES]
    names += [model.drive_vector("ones")]
    names = names if columns is None else columns
    rows = [" ".join(names)]
    for step in range(40):
        instant = step * 0.5e-9
        word = 0.75 if 6e-9 <= instant <= 10e-9 else 0.0
        gate = 0.75 if instant >= 4e-9 else 0.0
        fields = {"time": f"{instant:g}", "v(hdr)": "0.75", "v(wwl0)": f"{word:g}",
                  model.drive_vector("ones"): gate_text or f"{gate:g}"}
        rows.append(" ".join(fields.get(name, "0.7") for name in names))
    (folder / f"model_assist_{tag}.txt").write_text("\n".join(rows) + "\n")


def test_assist_deck_saves_each_patterns_driver_gate():
    deck = model.assist_deck("h.spice", "n.spice", [27.0], patterns=("zeros", "ones"))
    saved = next(line for line in deck.splitlines() if line.startswith("save "))
    assert "v(xdriver_z0.gl)" in saved.split() and "v(xdriver_o0.gr)" in saved.split()


def test_column_transient_loads_the_driver_gate(tmp_path):
    write_assist(tmp_path, "t127")
    corner = model.Corner.__new__(model.Corner)
    corner.temperature, corner.time, corner.hdr, corner.wwl, corner.vddc_ones, corner.drive = 27.0, {}, {}, {}, {}, {}
    model.load_assist(tmp_path, corner, 0.75)
    assert corner.drive[3][7] == 0.0 and corner.drive[3][8] == 0.75
    assert model.race_start(corner.time[3], corner.wwl[3], corner.drive[3], 0.75) == pytest.approx(4e-9)


@pytest.mark.parametrize("columns, gate_text", [
    (["time", "v(hdr)", "v(wwl0)"] + [f"v(vddc_o{code})" for code in model.CODES], None),
    (None, "x"),
    (None, "0"),
])
def test_column_transient_without_a_good_driver_gate_fails(tmp_path, columns, gate_text):
    write_assist(tmp_path, "t127", columns, gate_text)
    corner = model.Corner.__new__(model.Corner)
    corner.temperature, corner.time, corner.hdr, corner.wwl, corner.vddc_ones, corner.drive = 27.0, {}, {}, {}, {}, {}
    with pytest.raises(MeasurementError):
        model.load_assist(tmp_path, corner, 0.75)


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
