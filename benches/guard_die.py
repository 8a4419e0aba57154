#!/usr/bin/env python3
"""Weak die at the tester's pass line"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import wm_deck  # noqa: E402
from rhovell import model, tester  # noqa: E402
from rhovell.measure import MeasurementError, highest_pass  # noqa: E402
from wm_post import parse_steps  # noqa: E402

# The die's write driver pulls its bitline only down to a raised level. It is
# searched from 0 V to the pass line in 8 halvings, about 3 mV apart.
LEVEL_LOW = 0.0
HALVINGS = 8
TEMPERATURE = re.compile(r"^\s*\.temp\s+\S+\s*$", re.M | re.I)
CODE = re.compile(r"^\s*\.param\s+code\s*=.*\n", re.M | re.I)


def progress(message):
    print(f"guard_die: {message}", file=sys.stderr, flush=True)


def run_header(header_text, supply, temperature):
    """The corner header at another supply and temperature, without the row's code, which each deck sets."""
    if len(TEMPERATURE.findall(header_text)) != 1:
        raise MeasurementError("the corner header must set .temp exactly once")
    text = CODE.sub("", model.supply_header(header_text, supply))
    return TEMPERATURE.sub(f".temp {temperature:g}", text)


def trial_deck(header, netlist, code, low, high, halvings):
    """The write-margin deck at one code, halving the level from [low, high]; low = high runs that level once."""
    text = wm_deck(header, netlist, code)
    replacements = {
        "set lo = -0.3\n": f"set lo = {low:.6f}\n",
        'set hi = "$&supply"\n': f"set hi = {high:.6f}\n",
        "while $step <= 8\n": f"while $step <= {halvings}\n",
    }
    for old, new in replacements.items():
        if text.count(old) != 1:
            raise MeasurementError(f"the write-margin deck has no single {old.strip()!r} to set")
        text = text.replace(old, new)
    return text


class Die:
    """One corner's column with its write driver's low level set, run at any supply, temperature and code."""

    def __init__(self, header, netlist, workdir):
        self.header_text = Path(header).read_text()
        self.netlist = netlist
        self.workdir = Path(workdir)
        self.runs = 0

    def steps(self, supply, temperature, code, low, high, halvings):
        self.runs += 1
        name = f"die_{self.runs}_code{code}_{int(round(supply * 1000))}mv_t{temperature:g}"
        header = self.workdir / f"{name}_header.spice"
        header.write_text(run_header(self.header_text, supply, temperature))
        text = model.run_ngspice(trial_deck(header, self.netlist, code, low, high, halvings), name, self.workdir)
        steps, unsettled = parse_steps(text, supply)
        if len(steps) != halvings:
            raise MeasurementError(f"{name}: {len(steps)} steps, expected {halvings}")
        if unsettled:
            progress(f"{name}: {unsettled} step(s) left the cell unsettled, counted as failed writes")
        return steps

    def writes(self, supply, temperature, code, level):
        """Whether the cell is written with the driver's low level at level."""
        (_, passed), = self.steps(supply, temperature, code, level, level, 1)
        progress(f"code {code}, {supply:.2f} V, {temperature:g} C, level {1e3 * level:.2f} mV: "
                 + ("writes" if passed else "does not write"))
        return passed


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        use_supply = float(os.environ["SIGNOFF_VDD"])
        test_temperature = float(os.environ["SIGNOFF_TEMP"])
        code = int(float(os.environ["SIGNOFF_CODE"]))
    except (KeyError, ValueError) as error:
        progress(f"ERROR missing or bad signoff environment ({error})")
        return 1
    try:
        return judge(Die(header, netlist, workdir), use_supply, test_temperature, code, tester.read_guard_band())
    except (MeasurementError, model.ModelError, tester.ResultsError) as error:
        progress(f"ERROR {error}")
        return 1


def judge(die, use_supply, test_temperature, code, shift):
    """Print the die's figures at one code; shift is the guard band's, as the tester takes it."""
    pass_line = {each: None if limit is None else limit / 1000 for each, limit in tester.must_pass_mv(shift).items()}
    if pass_line[code] is None:
        raise MeasurementError(f"code {code} has no guard band, so it is never programmed")
    progress(f"guard band file: must pass at {pass_line} V")

    # raise the low level until the write sets the test minimum at the pass line
    steps = die.steps(pass_line[code], test_temperature, code, LEVEL_LOW, pass_line[code], HALVINGS)
    level = highest_pass(steps)
    below = round(pass_line[code] - tester.STEP_MV / 1000, 6)
    if die.writes(below, test_temperature, code, level):
        raise MeasurementError(f"the die still writes at {below:.2f} V, so its minimum is not at the pass line")
    progress(f"die: low level {1e3 * level:.2f} mV, minimum supply {pass_line[code]:.2f} V at code {code}, "
             f"{test_temperature:g} C")

    # apply the tester's rule at each lower code's pass line
    # A pass at the pass line stands for the whole sweep above it, since the
    # write margin rises with the supply.
    programmed = code
    for lower in range(code):
        if pass_line[lower] is not None and die.writes(pass_line[lower], test_temperature, lower, level):
            programmed = lower
            break
    progress(f"the tester programs code {programmed}")

    # write at the programmed code at both ends of the temperature range
    failures = {temperature: not die.writes(use_supply, temperature, programmed, level)
                for temperature in tester.RANGE_TEMPERATURES}

    print(f"die_level_mv = {1e3 * level:.2f}")
    print(f"pass_line_v = {pass_line[code]:.2f}")
    print(f"programmed_code = {programmed}")
    for temperature, failed in failures.items():
        print(f"write_fails_{'cold' if temperature < test_temperature else 'hot'} = {int(failed)}")
    print(f"use_write_failures = {sum(failures.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
