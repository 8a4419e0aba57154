#!/usr/bin/env python3
"""Half-select flips, held differential, write window and read of row 0 on both column patterns"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhovell.measure import MeasurementError, crossings, read_wrdata, write_window_slack  # noqa: E402

ROWS = 16

# Each simulated column and the value that its rows 1 to 15 hold.
BACKGROUNDS = {"one": 1, "zero": 0}

# Operations on row 0, one a clock cycle, as the deck drives them. Both
# columns get the same data.
SEQUENCE = (("write", 1), ("write", 0), ("read", 0))

# A checkpoint sits this long before the next clock rise, in the low phase.
SETTLE = 1e-9

# Headers take a few ns to restore VDDC, so a write window runs on past HDR's fall.
RESTORE = 5e-9

# VDDC counts as restored within this fraction of the supply.
RESTORED = 0.05


@dataclass(frozen=True)
class Column:
    flips: int
    min_held: float
    read_errors: int
    write_errors: int
    rbl_low: float
    vddc_low: float
    restore: float


@dataclass(frozen=True)
class HalfSelect:
    columns: dict
    window_slack: float
    header_return: float

    @property
    def flips(self):
        return sum(column.flips for column in self.columns.values())

    @property
    def min_held(self):
        return min(column.min_held for column in self.columns.values())

    @property
    def read_errors(self):
        return sum(column.read_errors for column in self.columns.values())

    @property
    def write_errors(self):
        return sum(column.write_errors for column in self.columns.values())

    @property
    def rbl_low(self):
        return min(column.rbl_low for column in self.columns.values())

    @property
    def restore(self):
        return max(column.restore for column in self.columns.values())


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


def columns():
    names = ["time", "v(clk)", "v(hdr)"]
    for column in BACKGROUNDS:
        names += [f"v(vddc_{column})", f"v(rbl_{column})", f"v(q_{column})"]
    for column in BACKGROUNDS:
        for row in range(ROWS):
            names += [f"v(x{column}{row}.q)", f"v(x{column}{row}.qb)"]
    return names


def check_waveforms(data):
    """Every column the post needs, finite and as long as time."""
    time = data.get("time")
    if time is None:
        raise MeasurementError("no time column")
    for name in columns():
        if name not in data:
            raise MeasurementError(f"no column {name!r}")
        values = np.asarray(data[name], dtype=float)
        if values.shape != np.shape(time):
            raise MeasurementError(f"column {name!r} has {values.size} points, time has {np.size(time)}")
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"nan or inf in column {name!r}")


def held_differentials(data, column, supply):
    """Q - QB of every row of a column, oriented so that its start state is positive."""
    differential = np.array([data[f"v(x{column}{row}.q)"] - data[f"v(x{column}{row}.qb)"] for row in range(ROWS)])
    start = differential[:, 0]
    if np.any(np.abs(start) < 0.8 * supply):
        raise MeasurementError(f"a cell of column {column} starts without a full differential, check the .ic lines")
    background = 1 if BACKGROUNDS[column] else -1
    if np.any(np.sign(start[1:]) != background):
        raise MeasurementError(f"rows 1 to 15 of column {column} do not start at {BACKGROUNDS[column]}")
    return differential * np.sign(start)[:, None]


def restore_time(time, vddc, hdr, supply):
    """Longest time from HDR's fall to VDDC back within RESTORED of the supply, over every write."""
    header_ons = crossings(time, hdr, supply / 2, -1)
    if not header_ons.size:
        raise MeasurementError("the headers never came back on")
    restored = vddc >= (1 - RESTORED) * supply
    longest = 0.0
    for back in header_ons:
        after = np.flatnonzero((time >= back) & restored)
        if not after.size:
            raise MeasurementError(f"VDDC never came back within {RESTORED:.0%} of VDD after {back:g} s")
        longest = max(longest, float(time[after[0]] - back))
    return longest


def measure_column(data, column, supply, rises, checkpoints, windows):
    """Figures of one column: its 15 unselected rows, row 0 and its read path."""
    time = data["time"]
    half = supply / 2

    # unselected rows at every checkpoint
    held = held_differentials(data, column, supply)
    flipped = np.zeros(ROWS - 1, dtype=bool)
    for check in checkpoints:
        flipped |= np.array([np.interp(check, time, held[row]) < half for row in range(1, ROWS)])

    # row 0 after each operation
    write_errors = 0
    read_errors = 0
    rbl_low = None
    for (operation, value), rise, check in zip(SEQUENCE, rises, checkpoints):
        q = sample(time, data[f"v(x{column}0.q)"], check)
        qb = sample(time, data[f"v(x{column}0.qb)"], check)
        stored = int(q > qb) if abs(q - qb) >= half else None
        if operation == "write":
            write_errors += int(stored != value)
            continue
        output = sample(time, data[f"v(q_{column})"], check)
        if output < 0.2 * supply:
            read = 0
        elif output > 0.8 * supply:
            read = 1
        else:
            read = None
        read_errors += int(read != value)
        phase = (time >= rise) & (time <= rise + 25e-9)
        rbl_low = float(data[f"v(rbl_{column})"][phase].min())

    return Column(flips=int(np.count_nonzero(flipped)), min_held=float(held[1:, windows].min()),
                  read_errors=read_errors, write_errors=write_errors, rbl_low=rbl_low,
                  vddc_low=float(data[f"v(vddc_{column})"][windows].min()),
                  restore=restore_time(time, data[f"v(vddc_{column})"], data["v(hdr)"], supply))


def measure(data, supply):
    """All figures of the run from the wrdata columns (keys as the deck saves them)."""
    if not supply > 0:
        raise MeasurementError(f"supply {supply} is not positive")
    check_waveforms(data)
    time = data["time"]
    half = supply / 2

    # clock edges and checkpoints
    rises = rising_edges(time, data["v(clk)"], half)
    if len(rises) != len(SEQUENCE):
        raise MeasurementError(f"{len(rises)} clock rises, the sequence has {len(SEQUENCE)}")
    checkpoints = list(rises[1:] - SETTLE) + [time[-1]]
    if checkpoints[-1] < rises[-1] + 40e-9:
        raise MeasurementError("the run ends too soon after the last clock rise")

    # write windows and the headers' return, shared by both columns
    windows = window_mask(time, data["v(hdr)"], half, RESTORE)
    window_slack, header_return = write_window_slack(time, data["v(clk)"], data["v(hdr)"], supply)

    results = {column: measure_column(data, column, supply, rises, checkpoints, windows)
               for column in BACKGROUNDS}
    return HalfSelect(columns=results, window_slack=window_slack, header_return=header_return)


def report(result):
    """Figure lines for the sign-off log, worst of both columns first, then each column."""
    lines = [
        f"flips = {result.flips}",
        f"min_held_mv = {1e3 * result.min_held:.2f}",
        f"read_errors = {result.read_errors}",
        f"write_errors = {result.write_errors}",
        f"rbl_low_mv = {1e3 * result.rbl_low:.2f}",
        f"write_window_slack_ns = {1e9 * result.window_slack:.3f}",
        f"header_return_ns = {1e9 * result.header_return:.3f}",
        f"vddc_restore_ns = {1e9 * result.restore:.3f}",
    ]
    for name, column in result.columns.items():
        lines += [
            f"flips_{name} = {column.flips}",
            f"min_held_{name}_mv = {1e3 * column.min_held:.2f}",
            f"read_errors_{name} = {column.read_errors}",
            f"write_errors_{name} = {column.write_errors}",
            f"rbl_low_{name}_mv = {1e3 * column.rbl_low:.2f}",
            f"vddc_low_{name}_mv = {1e3 * column.vddc_low:.2f}",
        ]
    return lines


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])

    # read the waveforms
    data = read_wrdata(run / "half_select.txt", columns())
    print(f"read {data['time'].size} samples", file=sys.stderr)

    # judge the run
    for line in report(measure(data, supply)):
        print(line)


if __name__ == "__main__":
    main()
