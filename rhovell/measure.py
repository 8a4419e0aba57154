"""Bench measurements"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """Input that no figure can honestly be taken from."""


# wrdata reader

def read_wrdata(path, columns):
    """Read the named columns of an ngspice wrdata file written with wr_vecnames.

    Returns a dict of float arrays, one per name in columns.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header, rows = lines[0], lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: header but no data")

    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasurementError(f"{path}:{number}: {len(row)} fields, header has {width}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: non-numeric data ({error})") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: nan or inf in data")

    result = {}
    for name in columns:
        if name not in header:
            raise MeasurementError(f"{path}: no column {name!r} in {header}")
        result[name] = table[:, header.index(name)]
    return result


# butterfly static noise margin

@dataclass(frozen=True)
class Butterfly:
    """Largest-square sides of the two lobes, named by the state of node A."""

    a_low: float
    a_high: float

    @property
    def worst(self):
        return min(self.a_low, self.a_high)


def _inverter(name, inputs, outputs, tolerance):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 3:
        raise MeasurementError(f"{name}: need two equal 1-D arrays of at least 3 points")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasurementError(f"{name}: nan or inf")
    if np.any(np.diff(inputs) <= 0):
        raise MeasurementError(f"{name}: input sweep is not strictly increasing")

    span = inputs[-1] - inputs[0]
    running_low = np.minimum.accumulate(outputs)
    rise = np.max(outputs - running_low)
    if rise > tolerance * span:
        raise MeasurementError(f"{name}: output rises by {rise:.3g} along the sweep, not an inverter")

    gain = np.max(-np.diff(outputs) / np.diff(inputs))
    if gain <= 1.0:
        raise MeasurementError(f"{name}: peak gain {gain:.3g} is not above 1, not an inverter")

    # Clip the small rises that were allowed so that the curve is a function of x - y.
    return inputs, running_low


def butterfly_snm(input_a, output_b, input_b, output_a, tolerance=1e-3):
    """Seevinck's largest squares in the two lobes of a butterfly.

    input_a -> output_b is the curve of the inverter driven by node A, and
    input_b -> output_a the curve of the one driven by node B. In the (A, B)
    plane, every line B = A + c meets each curve once, and the side of the
    largest square in a lobe is the largest horizontal gap between the curves
    along those lines.

    A lobe that does not exist (the cell holds only one state) is reported
    as 0, which is the side of the largest square that fits in it, and the
    cell's margin for that state. Curves that are not inverters, or that never
    meet, raise MeasurementError, since they show a broken measurement rather
    than a weak cell. tolerance is the allowed rise of an output, as a fraction
    of the input span.
    """
    xa, yb = _inverter("curve A to B", input_a, output_b, tolerance)
    xb, ya = _inverter("curve B to A", input_b, output_a, tolerance)

    # curve A -> B as points (xa, yb), curve B -> A as points (ya, xb)
    offset_first = yb - xa
    offset_second = xb - ya
    low = max(offset_first.min(), offset_second.min())
    high = min(offset_first.max(), offset_second.max())
    if not low < high:
        raise MeasurementError("the two curves share no 45 degree line")

    grid = np.union1d(offset_first, offset_second)
    grid = grid[(grid >= low) & (grid <= high)]

    # A coordinate of each curve on every line; offsets fall along curve A, rise along curve B
    a_on_first = np.interp(grid, offset_first[::-1], xa[::-1])
    a_on_second = np.interp(grid, offset_second, ya)
    gap = a_on_first - a_on_second

    # runs of one sign, ignoring round-off near zero
    dead_band = 1e-6 * max(xa[-1] - xa[0], xb[-1] - xb[0])
    sign = np.where(gap > dead_band, 1, np.where(gap < -dead_band, -1, 0))
    runs = []
    for index in np.flatnonzero(sign):
        if runs and runs[-1][0] == sign[index]:
            runs[-1][1].append(index)
        else:
            runs.append((sign[index], [index]))
    if not runs:
        raise MeasurementError("the curves coincide, no lobe")

    # The metastable point is the one crossing where the gap turns from negative
    # to positive with rising offset: the A-high lobe lies below it, the A-low lobe above.
    rising = [k for k in range(1, len(runs)) if runs[k - 1][0] < 0 < runs[k][0]]
    if len(rising) > 1:
        raise MeasurementError("the curves cross more than three times, not a cell")

    if rising:
        k = rising[0]
        return Butterfly(a_low=float(gap[runs[k][1]].max()),
                         a_high=float(-gap[runs[k - 1][1]].min()))

    # one stable state at most
    if len(runs) == 1:
        only_sign, indices = runs[0]
        side = float(np.abs(gap[indices]).max())
        return Butterfly(a_low=side, a_high=0.0) if only_sign > 0 else Butterfly(a_low=0.0, a_high=side)

    # a positive run then a negative one, split by the one stable point
    crossing = 0.5 * (grid[runs[0][1][-1]] + grid[runs[1][1][0]])
    if crossing > 0:
        return Butterfly(a_low=float(gap[runs[0][1]].max()), a_high=0.0)
    return Butterfly(a_low=0.0, a_high=float(-gap[runs[1][1]].min()))


# bisection result

def highest_pass(steps):
    """Highest passing level below the lowest failing level of a bisection.

    steps is a sequence of (level, passed) in any order. Every pass must lie
    below every fail, and there must be at least one of each.
    """
    steps = list(steps)
    if not steps:
        raise MeasurementError("no bisection steps")

    passes = [float(level) for level, passed in steps if passed]
    fails = [float(level) for level, passed in steps if not passed]
    if not passes:
        raise MeasurementError("no passing step, the margin lies below the search range")
    if not fails:
        raise MeasurementError("no failing step, the margin lies above the search range")

    best, lowest_fail = max(passes), min(fails)
    if best >= lowest_fail:
        raise MeasurementError(f"a pass at {best:g} is not below a fail at {lowest_fail:g}")
    return best


# column supply droop

# PDP has left this share of the supply when the K nodes start to rise again.
WINDOW_SHARE = 0.9


def coupling_window_end(time, vddc, window, supply):
    """Arrays as floats, and the index and fraction of the first write's coupling-window end.

    The coupling window is the span in which PDP is above WINDOW_SHARE of
    the supply, so the selected K nodes are low and VDDC floats at its
    drooped level. Its end is the interpolated instant at which PDP falls
    back through that level.
    """
    time = np.asarray(time, dtype=float)
    vddc = np.asarray(vddc, dtype=float)
    window = np.asarray(window, dtype=float)
    if time.ndim != 1 or time.size < 2 or vddc.shape != time.shape or window.shape != time.shape:
        raise MeasurementError("need equal 1-D time, VDDC and PDP arrays of at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vddc)) and np.all(np.isfinite(window))):
        raise MeasurementError("nan or inf in the droop waveforms")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if not supply > 0:
        raise MeasurementError(f"supply {supply} is not positive")

    level = WINDOW_SHARE * supply
    high = window > level
    starts = np.flatnonzero(~high[:-1] & high[1:])
    if not starts.size:
        raise MeasurementError("PDP never rises: no write window")
    ends = np.flatnonzero(high[:-1] & ~high[1:])
    ends = ends[ends >= starts[0]]
    if not ends.size:
        raise MeasurementError("PDP never falls back: the write window does not end in the run")
    index = ends[0]
    fraction = (window[index] - level) / (window[index] - window[index + 1])
    return time, vddc, index, fraction


def window_end_droop(time, vddc, window, supply):
    """Droop of VDDC below the supply at the end of the first coupling window, as a fraction of supply."""
    time, vddc, index, fraction = coupling_window_end(time, vddc, window, supply)
    at_end = vddc[index] + fraction * (vddc[index + 1] - vddc[index])
    return float((supply - at_end) / supply)


def restore_overshoot(time, vddc, window, supply):
    """Highest VDDC above the supply from the end of the first coupling window to the end of the run, in V.

    K rises while VDDC still floats, so VDDC comes back by the same ratio;
    a header that turned on before K was back would let K kick VDDC above
    the supply. The kick of the window's start is not counted.
    """
    time, vddc, index, fraction = coupling_window_end(time, vddc, window, supply)
    at_end = vddc[index] + fraction * (vddc[index + 1] - vddc[index])
    return float(max(at_end, vddc[index + 1:].max()) - supply)


# clock and header edges

def crossings(time, signal, threshold, direction):
    """Times at which signal crosses threshold, upward (direction 1) or downward (-1), interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("need equal 1-D time and signal arrays of at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("nan or inf in a waveform")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if direction not in (1, -1):
        raise ValueError(f"direction {direction} is not 1 or -1")

    above = direction * (signal - threshold) > 0
    indices = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - signal[indices]) / (signal[indices + 1] - signal[indices])
    return time[indices] + fraction * (time[indices + 1] - time[indices])


def write_window_slack(time, clock, hdr, supply):
    """Smallest time from the headers' return to the next clock fall, over every write of the run.

    A write is a rise of HDR through half the supply, and the headers are
    back on where HDR falls through it again. The slack of the write is the
    first clock fall after that minus the header return. Returns
    (slack, header return after its clock rise) of the worst write, in s.
    """
    if not supply > 0:
        raise MeasurementError(f"supply {supply} is not positive")
    half = supply / 2
    clock_rises = crossings(time, clock, half, 1)
    clock_falls = crossings(time, clock, half, -1)
    header_offs = crossings(time, hdr, half, 1)
    header_ons = crossings(time, hdr, half, -1)
    if not header_offs.size:
        raise MeasurementError("no write window: HDR never rises")

    worst = None
    for start in header_offs:
        returns = header_ons[header_ons > start]
        if not returns.size:
            raise MeasurementError(f"the headers turned off at {start:g} s and never came back on")
        back = returns[0]
        earlier = clock_rises[clock_rises < start]
        falls = clock_falls[clock_falls > (earlier[-1] if earlier.size else time[0])]
        if not earlier.size or not falls.size:
            raise MeasurementError(f"the write at {start:g} s has no clock rise before it or fall after it")
        slack = falls[0] - back
        if worst is None or slack < worst[0]:
            worst = (float(slack), float(back - earlier[-1]))
    return worst
