#!/usr/bin/env python3
"""Input setup and hold from the bisection steps in the log"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhovell.measure import MeasurementError  # noqa: E402

INPUTS = ("a", "d", "cen", "wen")
SIDES = ("setup", "hold")

NUMBER = r"(\S+)"
STEP = re.compile(
    r"^setup_hold_step\s+(setup|hold)_(\w+)\s+(\S+)\s+offset\s+" + NUMBER
    + r"\s+edge1\s+" + NUMBER + r"\s+edge2\s+" + NUMBER + r"\s+pass\s+" + NUMBER
    + r"\s+row0\s+" + NUMBER + r"\s+" + NUMBER + r"\s+row15\s+" + NUMBER + r"\s+" + NUMBER
    + r"\s+q\s+" + NUMBER + r"\s+" + NUMBER
    + r"\s+expect\s+([01])\s+([01])\s+([01])\s+([01])\s+([01])\s+([01])\s*$"
)


@dataclass(frozen=True)
class Step:
    offset: float
    edges: tuple
    passed: bool


def level(value, supply):
    """1 or 0 for a node within a fifth of the supply of a rail, None between."""
    if value > 0.8 * supply:
        return 1
    if value < 0.2 * supply:
        return 0
    return None


def parse_steps(text, supply):
    """Bisection steps of every search in the log, as {(side, input): [Step, ...]}.

    Each step's pass flag must agree with its six levels (row 0, row 15 and Q
    after each access) against the expected ones, and the steps of a search
    must be numbered from 1 without a gap.
    """
    if not supply > 0:
        raise MeasurementError(f"supply {supply} is not positive")

    searches = {}
    for line in text.splitlines():
        if not line.startswith("setup_hold_step"):
            continue
        match = STEP.match(line.strip())
        if not match:
            raise MeasurementError(f"garbled step line: {line!r}")
        side, name = match.group(1), match.group(2)
        if name not in INPUTS:
            raise MeasurementError(f"unknown input {name!r} in {line!r}")
        try:
            number = int(match.group(3))
            offset, edge1, edge2, flag = (float(match.group(index)) for index in range(4, 8))
            observed = [float(match.group(index)) for index in range(8, 14)]
        except ValueError:
            raise MeasurementError(f"non-numeric step line: {line!r}") from None
        if not all(map(math.isfinite, (offset, edge1, edge2, *observed))):
            raise MeasurementError(f"non-numeric step line: {line!r}")
        expected = [int(match.group(index)) for index in range(14, 20)]

        steps = searches.setdefault((side, name), [])
        if number != len(steps) + 1:
            raise MeasurementError(f"{side}_{name}: step {number} out of order after {len(steps)} steps")
        if flag not in (0.0, 1.0):
            raise MeasurementError(f"{side}_{name} step {number}: pass flag {flag:g} is not 0 or 1")

        # compare the six levels
        passed = all(level(value, supply) == want for value, want in zip(observed, expected))
        if passed != bool(flag):
            raise MeasurementError(f"{side}_{name} step {number}: pass flag {flag:g} contradicts the levels {observed}")
        steps.append(Step(offset, (edge1, edge2), passed))

    if not searches:
        raise MeasurementError("no setup_hold_step lines in the log")
    return searches


def boundary(side, steps):
    """The passing step nearest the first failing one, and the gap between their offsets.

    A setup search passes at early edges and a hold search at late ones.
    Every pass must lie on its side of every fail, and there must be at least
    one of each.
    """
    passes = [step for step in steps if step.passed]
    fails = [step for step in steps if not step.passed]
    if not passes:
        raise MeasurementError(f"{side}: no passing step, the boundary lies outside the search range")
    if not fails:
        raise MeasurementError(f"{side}: no failing step, the boundary lies outside the search range")

    if side == "setup":
        best = max(passes, key=lambda step: step.offset)
        nearest_fail = min(step.offset for step in fails)
        gap = nearest_fail - best.offset
    else:
        best = min(passes, key=lambda step: step.offset)
        nearest_fail = max(step.offset for step in fails)
        gap = best.offset - nearest_fail
    if gap <= 0:
        raise MeasurementError(f"{side}: a pass at {best.offset:g} s lies beyond a fail at {nearest_fail:g} s")
    return best, gap


def figures(searches):
    """Setup and hold of each input and their worst, in s, and the coarsest bisection gap.

    The edge offsets are taken at the pins, input crossing minus CLK
    crossing at half the supply. Setup is the time by which both of the
    passing step's edges led CLK rise, the smaller lead, and hold the time by
    which both followed it, the larger lag.
    """
    result = {}
    gaps = []
    for side in SIDES:
        for name in INPUTS:
            if (side, name) not in searches:
                raise MeasurementError(f"no steps of the {side} search of {name}")
            best, gap = boundary(side, searches[(side, name)])
            gaps.append(gap)
            if side == "setup":
                result[f"setup_{name}"] = -min(best.edges)
            else:
                result[f"hold_{name}"] = max(best.edges)
    unknown = set(searches) - {(side, name) for side in SIDES for name in INPUTS}
    if unknown:
        raise MeasurementError(f"unknown searches {sorted(unknown)}")

    result["setup"] = max(result[f"setup_{name}"] for name in INPUTS)
    result["hold"] = max(result[f"hold_{name}"] for name in INPUTS)
    result["resolution"] = max(gaps)
    return result


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])

    # read the steps
    searches = parse_steps((run / "run.log").read_text(), supply)
    print(f"read {sum(map(len, searches.values()))} bisection steps of {len(searches)} searches", file=sys.stderr)

    # print every figure in ns
    for name, value in figures(searches).items():
        print(f"{name}_ns = {1e9 * value:.3f}")


if __name__ == "__main__":
    main()
