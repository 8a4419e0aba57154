#!/usr/bin/env python3
"""Half-select flips, held differential and read of the non-discharging value"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhovell.measure import MeasurementError, read_wrdata  # noqa: E402

ROWS = 16

# Operations on row 0, one a clock cycle, as the deck drives them. The last
# write holds the clock high for 10 us.
SEQUENCE = (("write", 1), ("write", 0), ("write", 1), ("write", 0), ("read", 0), ("write", 0))

# A checkpoint sits this long before the next clock rise, in the low phase.
SETTLE = 1e-9

# Headers take a few ns to restore VDDC, so a write window runs on past HDR's fall.
RESTORE = 5e-9


@dataclass(frozen=True)
class HalfSelect:
    flips: int
    stop_high_flips: int
    min_held: float
    read_errors: int
    write_errors: int
    rbl_low: float
    vddc_hold: float
    hold_headers_off: int


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upward, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("need equal 1-D time and signal arrays of at least 2 points")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")

    below = signal < threshold
    indices = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (threshold - signal[indices]) / (signal[indices + 1] - signal[indices])
    return time[indices] + fraction * (time[indices + 1] - time[indices])


def window_mask(time, enable, threshold, extend):
    """Samples where enable is above threshold, each window stretched by extend after it ends."""
    time = np.asarray(time, dtype=float)
    active = np.asarray(enable, dtype=float) > threshold
    if not np.any(active):
        raise MeasurementError("no write window: the header enable never rose")

    ends = time[np.flatnonzero(active[:-1] & ~active[1:]) + 1]
    mask = active.copy()
    for end in ends:
        mask |= (time >= end) & (time <= end + extend)
    return mask


def sample(time, signal, at):
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"no data at {at:g} s, the run spans {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(at, time, signal))


def measure(data, supply):
    """All figures of the run from the wrdata columns (keys as the deck saves them)."""
    if supply <= 0:
        raise MeasurementError(f"supply {supply} is not positive")
    time = data["time"]
    half = supply / 2

    # clock edges and checkpoints
    rises = rising_edges(time, data["v(clk)"], half)
    if len(rises) != len(SEQUENCE):
        raise MeasurementError(f"{len(rises)} clock rises, the sequence has {len(SEQUENCE)}")
    checkpoints = list(rises[1:] - SETTLE) + [time[-1]]
    if checkpoints[-1] < rises[-1] + 50e-9:
        raise MeasurementError("the run ends too soon after the last clock rise")

    # differential of every cell, oriented so that its start state is positive
    differential = np.array([data[f"v(xcell{row}.q)"] - data[f"v(xcell{row}.qb)"]
                             for row in range(ROWS)])
    start = differential[:, 0]
    if np.any(np.abs(start) < 0.8 * supply):
        raise MeasurementError("a cell starts without a full differential, check the .ic lines")
    held = differential * np.sign(start)[:, None]

    def kept(at):
        return np.array([np.interp(at, time, held[row]) >= half for row in range(1, ROWS)])

    # unselected rows before and after the held clock
    before_hold = kept(checkpoints[-2])
    at_end = kept(checkpoints[-1])
    flips = int(np.count_nonzero(~(before_hold & at_end)))
    stop_high_flips = int(np.count_nonzero(before_hold & ~at_end))

    # smallest held differential in the write windows
    windows = window_mask(time, data["v(hdr)"], half, RESTORE)
    min_held = float(held[1:, windows].min())

    # row 0 after each operation
    write_errors = 0
    read_errors = 0
    for (operation, value), rise, check in zip(SEQUENCE, rises, checkpoints):
        q = sample(time, data["v(xcell0.q)"], check)
        qb = sample(time, data["v(xcell0.qb)"], check)
        stored = int(q > qb) if abs(q - qb) >= half else None
        if operation == "write":
            write_errors += int(stored != value)
            continue
        output = sample(time, data["v(q_out)"], check)
        if output < 0.2 * supply:
            read = 0
        elif output > 0.8 * supply:
            read = 1
        else:
            read = None
        read_errors += int(read != value)
        fall = rise + 25e-9
        phase = (time >= rise) & (time <= fall)
        rbl_low = float(data["v(rbl)"][phase].min())

    # column supply late in the held high phase
    falls = rising_edges(time, -data["v(clk)"], -half)
    falls = falls[falls > rises[-1]]
    if not falls.size:
        raise MeasurementError("the held clock never falls")
    hold_start, hold_end = rises[-1], falls[0]
    late = (time >= 0.5 * (hold_start + hold_end)) & (time <= hold_end)
    if not np.any(late):
        raise MeasurementError("no samples in the held high phase")
    vddc_hold = float(data["v(vddc)"][late].min())
    hold_headers_off = int(np.any(data["v(hdr)"][late] > half))

    return HalfSelect(flips=flips, stop_high_flips=stop_high_flips, min_held=min_held,
                      read_errors=read_errors, write_errors=write_errors,
                      rbl_low=rbl_low, vddc_hold=vddc_hold, hold_headers_off=hold_headers_off)


def columns():
    names = ["time", "v(clk)", "v(hdr)", "v(vddc)", "v(rbl)", "v(q_out)"]
    for row in range(ROWS):
        names += [f"v(xcell{row}.q)", f"v(xcell{row}.qb)"]
    return names


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])

    # read the waveforms
    data = read_wrdata(run / "half_select.txt", columns())
    print(f"read {data['time'].size} samples", file=sys.stderr)

    # judge the run
    result = measure(data, supply)
    print(f"flips = {result.flips}")
    print(f"stop_high_flips = {result.stop_high_flips}")
    print(f"min_held_mv = {1e3 * result.min_held:.2f}")
    print(f"read_errors = {result.read_errors}")
    print(f"write_errors = {result.write_errors}")
    print(f"rbl_low_mv = {1e3 * result.rbl_low:.2f}")
    print(f"vddc_hold_mv = {1e3 * result.vddc_hold:.2f}")
    print(f"hold_headers_off = {result.hold_headers_off}")


if __name__ == "__main__":
    main()
