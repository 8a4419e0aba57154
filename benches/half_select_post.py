#!/usr/bin/env python3
"""Half-select flips, held differential, write window and read of the non-discharging value"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhovell.measure import MeasurementError, crossings, read_wrdata, write_window_slack  # noqa: E402

ROWS = 16

# Operations on row 0, one a clock cycle, as the deck drives them.
SEQUENCE = (("write", 1), ("write", 0), ("read", 0))

# A checkpoint sits this long before the next clock rise, in the low phase.
SETTLE = 1e-9

# Headers take a few ns to restore VDDC, so a write window runs on past HDR's fall.
RESTORE = 5e-9


@dataclass(frozen=True)
class HalfSelect:
    flips: int
    min_held: float
    read_errors: int
    write_errors: int
    rbl_low: float
    window_slack: float
    header_return: float


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upward, linearly interpolated."""
    return crossings(time, signal, threshold, 1)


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


def held_differentials(data, supply):
    """Q - QB of every row, oriented so that its start state is positive."""
    differential = np.array([data[f"v(xcell{row}.q)"] - data[f"v(xcell{row}.qb)"] for row in range(ROWS)])
    start = differential[:, 0]
    if np.any(np.abs(start) < 0.8 * supply):
        raise MeasurementError("a cell starts without a full differential, check the .ic lines")
    return differential * np.sign(start)[:, None]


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
    if checkpoints[-1] < rises[-1] + 40e-9:
        raise MeasurementError("the run ends too soon after the last clock rise")

    # unselected rows at every checkpoint
    held = held_differentials(data, supply)
    flipped = np.zeros(ROWS - 1, dtype=bool)
    for check in checkpoints:
        flipped |= np.array([np.interp(check, time, held[row]) < half for row in range(1, ROWS)])
    flips = int(np.count_nonzero(flipped))

    # smallest held differential in the write windows
    windows = window_mask(time, data["v(hdr)"], half, RESTORE)
    min_held = float(held[1:, windows].min())

    # headers back on before the clock falls
    window_slack, header_return = write_window_slack(time, data["v(clk)"], data["v(hdr)"], supply)

    # row 0 after each operation
    write_errors = 0
    read_errors = 0
    rbl_low = None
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

    return HalfSelect(flips=flips, min_held=min_held, read_errors=read_errors, write_errors=write_errors,
                      rbl_low=rbl_low, window_slack=window_slack, header_return=header_return)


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
    print(f"min_held_mv = {1e3 * result.min_held:.2f}")
    print(f"read_errors = {result.read_errors}")
    print(f"write_errors = {result.write_errors}")
    print(f"rbl_low_mv = {1e3 * result.rbl_low:.2f}")
    print(f"write_window_slack_ns = {1e9 * result.window_slack:.3f}")
    print(f"header_return_ns = {1e9 * result.header_return:.3f}")


if __name__ == "__main__":
    main()
