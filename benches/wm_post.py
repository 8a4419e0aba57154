#!/usr/bin/env python3
"""Write margin from the bisection steps in the log"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhovell.measure import MeasurementError, highest_pass  # noqa: E402

STEP = re.compile(r"^wm_step\s+(\S+)\s+level\s+(\S+)\s+pass\s+(\S+)\s+q\s+(\S+)\s+qb\s+(\S+)\s*$")


def parse_steps(text, supply):
    """Bisection steps from the wm deck's log, and how many ended unsettled.

    Returns ([(level, passed), ...], unsettled). A step passes only when the
    cell holds 0 within a fifth of the supply of each rail. A cell left near
    its metastable point fails, and is counted as unsettled. Each step's pass
    flag must agree with its final Q and QB.
    """
    if supply <= 0:
        raise MeasurementError(f"supply {supply} is not positive")

    steps = []
    unsettled = 0
    for line in text.splitlines():
        if not line.startswith("wm_step"):
            continue
        match = STEP.match(line.strip())
        if not match:
            raise MeasurementError(f"garbled step line: {line!r}")
        try:
            number = int(match.group(1))
            level, flag, q, qb = (float(match.group(index)) for index in range(2, 6))
        except ValueError:
            raise MeasurementError(f"non-numeric step line: {line!r}") from None
        if not all(map(math.isfinite, (level, q, qb))):
            raise MeasurementError(f"non-numeric step line: {line!r}")
        if number != len(steps) + 1:
            raise MeasurementError(f"step {number} out of order after {len(steps)} steps")
        if flag not in (0.0, 1.0):
            raise MeasurementError(f"step {number}: pass flag {flag:g} is not 0 or 1")

        # final state of the written cell
        low, high = 0.2 * supply, 0.8 * supply
        holds_zero = q < low and qb > high
        holds_one = q > high and qb < low
        if not (holds_zero or holds_one):
            unsettled += 1
        if holds_zero != bool(flag):
            raise MeasurementError(f"step {number}: pass flag {flag:g} contradicts Q {q:g} V, QB {qb:g} V")
        steps.append((level, holds_zero))

    if not steps:
        raise MeasurementError("no wm_step lines in the log")
    return steps, unsettled


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])

    # read the steps
    steps, unsettled = parse_steps((run / "run.log").read_text(), supply)
    print(f"read {len(steps)} bisection steps", file=sys.stderr)

    # highest passing level
    print(f"wm_mv = {1e3 * highest_pass(steps):.2f}")
    print(f"unsettled_steps = {unsettled}")


if __name__ == "__main__":
    main()
