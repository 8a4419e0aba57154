#!/usr/bin/env python3
"""Headers, column supply and cells with the clock stopped high after a write"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhovell.measure import MeasurementError, crossings, read_wrdata  # noqa: E402

ROWS = 16

# The held phase must last this long for leakage to show.
MINIMUM_HOLD = 1e-6


@dataclass(frozen=True)
class StopHigh:
    flips: int
    write_errors: int
    vddc_hold: float
    headers_off: int


def measure(data, supply):
    """Figures of the held clock from the wrdata columns (keys as the deck saves them)."""
    if supply <= 0:
        raise MeasurementError(f"supply {supply} is not positive")
    time = data["time"]
    half = supply / 2

    # the held high phase
    rises = crossings(time, data["v(clk)"], half, 1)
    if len(rises) != 1:
        raise MeasurementError(f"{len(rises)} clock rises, the deck makes one")
    falls = crossings(time, data["v(clk)"], half, -1)
    falls = falls[falls > rises[0]]
    if not falls.size:
        raise MeasurementError("the held clock never falls")
    start, end = rises[0], falls[0]
    if end - start < MINIMUM_HOLD:
        raise MeasurementError(f"the clock is held high for {end - start:g} s only")
    if not crossings(time, data["v(hdr)"], half, 1).size:
        raise MeasurementError("no write window: the header enable never rose")

    # second half of the held phase
    late = (time >= 0.5 * (start + end)) & (time <= end)
    if np.count_nonzero(late) < 2:
        raise MeasurementError("no samples in the held high phase")
    vddc_hold = float(data["v(vddc)"][late].min())
    headers_off = int(np.any(data["v(hdr)"][late] > half))

    # cells just before the clock falls
    at = end - 1e-9
    q = np.array([np.interp(at, time, data[f"v(xcell{row}.q)"]) for row in range(ROWS)])
    qb = np.array([np.interp(at, time, data[f"v(xcell{row}.qb)"]) for row in range(ROWS)])
    start_q = np.array([data[f"v(xcell{row}.q)"][0] - data[f"v(xcell{row}.qb)"][0] for row in range(ROWS)])
    if np.any(start_q < 0.8 * supply):
        raise MeasurementError("a cell does not start holding 1, check the .ic lines")
    flips = int(np.count_nonzero(q[1:] - qb[1:] < half))
    write_errors = int(not qb[0] - q[0] >= half)

    return StopHigh(flips=flips, write_errors=write_errors, vddc_hold=vddc_hold, headers_off=headers_off)


def columns():
    names = ["time", "v(clk)", "v(hdr)", "v(vddc)"]
    for row in range(ROWS):
        names += [f"v(xcell{row}.q)", f"v(xcell{row}.qb)"]
    return names


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])

    # read the waveforms
    data = read_wrdata(run / "stop_high.txt", columns())
    print(f"read {data['time'].size} samples", file=sys.stderr)

    # judge the held clock
    result = measure(data, supply)
    print(f"hold_headers_off = {result.headers_off}")
    print(f"stop_high_flips = {result.flips}")
    print(f"write_errors = {result.write_errors}")
    print(f"vddc_hold_mv = {1e3 * result.vddc_hold:.2f}")


if __name__ == "__main__":
    main()
