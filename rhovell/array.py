"""Checkerboard array figures from a transient"""

import numpy as np

from rhovell.measure import MeasurementError

# Q is sampled this long before CLK falls at the bench source, where the
# output latch still holds the read's own value.
SAMPLE_BEFORE_FALL_NS = 0.5


def crossings(times, values, level, rising=None):
    """Times at which values cross level, by linear interpolation."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def supply_level(clock):
    """The clock's high level, which the bench drives at the macro's supply."""
    high = clock[clock > 0.5 * clock.max()]
    if high.size == 0 or clock.max() <= 0:
        raise MeasurementError("the clock never rises")
    return float(np.median(high))


def value_at(times, values, time):
    if time < times[0] or time > times[-1]:
        raise MeasurementError(f"{time * 1e9:.3f} ns lies outside the transient")
    return float(np.interp(time, times, values))


def array_figures(times, clock, outputs, accesses):
    """Bit errors and worst read access over the reads of a sequence.

    times in s; clock and each of outputs (Q0 first) in V at the macro's
    pins; accesses as from rhovell.pattern. Access time runs from CLK
    crossing half supply to an output's last crossing before CLK falls.
    """
    if len(outputs) == 0:
        raise MeasurementError("no outputs")
    vdd = supply_level(clock)
    half = vdd / 2
    clock_rises = crossings(times, clock, half, rising=True)
    reads = [access for access in accesses if not access.write]
    if not reads:
        raise MeasurementError("the sequence has no read")

    errors = 0
    worst_access = None
    for access in reads:
        rise = access.rise_ns * 1e-9
        fall = access.fall_ns * 1e-9
        near = clock_rises[(clock_rises > rise - 2e-9) & (clock_rises < fall)]
        if near.size == 0:
            raise MeasurementError(f"no clock rise near {access.rise_ns} ns")
        clock_edge = near[0]
        sample_time = fall - SAMPLE_BEFORE_FALL_NS * 1e-9
        for bit, values in enumerate(outputs):
            expected = (access.word >> bit) & 1
            seen = int(value_at(times, values, sample_time) > half)
            errors += int(seen != expected)
            window = (times >= clock_edge) & (times <= sample_time)
            edges = crossings(times[window], values[window], half)
            if edges.size:
                delay = edges[-1] - clock_edge
                worst_access = delay if worst_access is None else max(worst_access, delay)
    if worst_access is None:
        raise MeasurementError("no output moved in any read, so no access time")
    return errors, worst_access * 1e9
