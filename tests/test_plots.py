"""Datasheet plot measurement tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rhovell.measure import MeasurementError

SPEC = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parent.parent / "scripts/plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

STEP = 10e-12
TIME = np.arange(0.0, 200e-9, STEP)
SUPPLY = 1.2


def clock():
    """20 MHz, rising at 50 and 150 ns, falling at 75 and 175 ns, 150 ps edges."""
    phase = np.mod(TIME, 100e-9)
    wave = np.interp(phase, [0, 50e-9, 50.15e-9, 75e-9, 75.15e-9, 100e-9], [0, 0, 1, 1, 0, 0])
    return SUPPLY * wave


def step_at(moment, start_high=False):
    wave = np.interp(TIME, [moment - 50e-12, moment + 50e-12], [0.0, 1.0])
    return SUPPLY * (1.0 - wave if start_high else wave)


def test_known_hold_after_rise():
    print("plots: Q moves 3 ns after the rise at 150 ns")
    hold = plots.q_hold(TIME, clock(), [step_at(153.075e-9)])
    assert hold == pytest.approx(3.0e-9, abs=0.02e-9)


def test_earliest_bit_in_both_orders():
    early, late = step_at(152.075e-9), step_at(155.075e-9, start_high=True)
    assert plots.q_hold(TIME, clock(), [early, late]) == pytest.approx(2.0e-9, abs=0.02e-9)
    assert plots.q_hold(TIME, clock(), [late, early]) == pytest.approx(2.0e-9, abs=0.02e-9)


def test_earliest_cycle_in_both_orders():
    late_first = step_at(54.075e-9) - step_at(151.075e-9)
    early_first = step_at(51.075e-9) - step_at(154.075e-9)
    assert plots.q_hold(TIME, clock(), [late_first]) == pytest.approx(1.0e-9, abs=0.02e-9)
    assert plots.q_hold(TIME, clock(), [early_first]) == pytest.approx(1.0e-9, abs=0.02e-9)


def test_move_in_the_low_phase_is_ignored():
    print("plots: a Q edge after CLK fall is not an output hold")
    output = step_at(80e-9) - step_at(156.075e-9)
    assert plots.q_hold(TIME, clock(), [output]) == pytest.approx(6.0e-9, abs=0.02e-9)


def test_quiet_outputs_fail():
    with pytest.raises(MeasurementError):
        plots.q_hold(TIME, clock(), [np.zeros_like(TIME)])
    with pytest.raises(MeasurementError):
        plots.q_hold(TIME, clock(), [])


def test_garbled_waveforms_fail():
    with pytest.raises(MeasurementError):
        plots.q_hold(TIME, np.zeros_like(TIME), [step_at(153e-9)])
    with pytest.raises(MeasurementError):
        plots.q_hold(TIME, clock(), [step_at(153e-9)[:-5]])
    broken = step_at(153e-9)
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        plots.q_hold(TIME, clock(), [broken])


def test_missing_log_figure_fails(tmp_path):
    log = tmp_path / "post.log"
    with pytest.raises(plots.PlotError):
        plots.figure_value(log, "t_access_ns")
    log.write_text("bit_errors = 0\nt_access_ns = 9.757\n")
    assert plots.figure_value(log, "t_access_ns") == pytest.approx(9.757)
    with pytest.raises(plots.PlotError):
        plots.figure_value(log, "wm_mv")
    for garbled in ("nan-ish", "nan", "inf"):
        log.write_text(f"wm_mv = {garbled}\n")
        with pytest.raises(plots.PlotError):
            plots.figure_value(log, "wm_mv")


def test_stopped_run_is_named(tmp_path):
    log = tmp_path / "command.log"
    with pytest.raises(plots.PlotError):
        plots.bench_stop(log)
    log.write_text("trimmed_array: checkerboard, 64 cycles\ntrimmed_array: ERROR ngspice failed (exit 0)\n")
    assert plots.bench_stop(log) == "ngspice failed (exit 0)"
    log.write_text("code = 0\nbit_errors = 0\nt_access_ns = 0.982\n")
    assert plots.bench_stop(log) is None
