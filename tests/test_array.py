"""Checkerboard figures on synthetic waveforms"""

import numpy as np
import pytest

from rhovell import pattern
from rhovell.array import array_figures, crossings
from rhovell.measure import MeasurementError

VDD = 0.75
STEP = 0.05e-9


def ramp(times, start, level_from, level_to, edge=0.1e-9):
    share = np.clip((times - start) / edge, 0.0, 1.0)
    return level_from + (level_to - level_from) * share


def synthetic(accesses, access_ns, flip=None):
    """Clock and outputs of an ideal macro whose reads settle access_ns after CLK."""
    stop = pattern.clock_rise_ns(pattern.total_cycles(accesses)) * 1e-9
    times = np.arange(0.0, stop, STEP)
    clock = np.zeros_like(times)
    for cycle in range(pattern.total_cycles(accesses)):
        rise = pattern.clock_rise_ns(cycle) * 1e-9
        clock = np.where((times >= rise) & (times < rise + pattern.PERIOD_NS * 0.5e-9), VDD, clock)
    outputs = [np.zeros_like(times) for _ in range(pattern.BITS)]
    for access in accesses:
        if access.write:
            continue
        when = access.rise_ns * 1e-9 + access_ns(access) * 1e-9
        word = access.word ^ (flip.get(access.cycle, 0) if flip else 0)
        for bit in range(pattern.BITS):
            level = VDD * ((word >> bit) & 1)
            outputs[bit] = np.where(times >= when, level, outputs[bit])
    return times, clock, outputs


def test_crossings_known_time():
    times = np.linspace(0, 10e-9, 101)
    values = ramp(times, 4e-9, 0.0, 1.0, edge=2e-9)
    found = crossings(times, values, 0.5, rising=True)
    assert found == pytest.approx([5e-9], abs=1e-12)
    assert crossings(times, values, 0.5, rising=False).size == 0


def test_clean_reads_give_known_access():
    accesses = pattern.checkerboard_sequence()
    errors, access = array_figures(*synthetic(accesses, lambda a: 7.0), accesses)
    assert errors == 0
    assert access == pytest.approx(7.0, abs=0.06)


def test_worst_access_either_order():
    accesses = pattern.checkerboard_sequence()
    reads = [a for a in accesses if not a.write]
    first, last = reads[0].cycle, reads[-1].cycle
    slow_first = synthetic(accesses, lambda a: 12.0 if a.cycle == first else 4.0)
    slow_last = synthetic(accesses, lambda a: 12.0 if a.cycle == last else 4.0)
    assert array_figures(*slow_first, accesses)[1] == pytest.approx(12.0, abs=0.06)
    assert array_figures(*slow_last, accesses)[1] == pytest.approx(12.0, abs=0.06)


def test_wrong_bits_are_counted():
    accesses = pattern.checkerboard_sequence()
    reads = [a for a in accesses if not a.write]
    flip = {reads[3].cycle: 0b101, reads[20].cycle: 0x8000}
    errors, _ = array_figures(*synthetic(accesses, lambda a: 5.0, flip), accesses)
    assert errors == 3


def test_output_that_never_moves_fails():
    accesses = pattern.checkerboard_sequence()
    times, clock, outputs = synthetic(accesses, lambda a: 5.0)
    still = [np.zeros_like(times) for _ in outputs]
    with pytest.raises(MeasurementError):
        array_figures(times, clock, still, accesses)


def test_short_transient_fails():
    accesses = pattern.checkerboard_sequence()
    times, clock, outputs = synthetic(accesses, lambda a: 5.0)
    keep = times < 1.0e-6
    with pytest.raises(MeasurementError):
        array_figures(times[keep], clock[keep], [q[keep] for q in outputs], accesses)


def test_dead_clock_fails():
    accesses = pattern.checkerboard_sequence()
    times, clock, outputs = synthetic(accesses, lambda a: 5.0)
    with pytest.raises(MeasurementError):
        array_figures(times, np.zeros_like(clock), outputs, accesses)
