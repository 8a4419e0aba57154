"""Rhovell tester procedure"""

import argparse
import csv
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

CODES = (0, 1, 2, 3)
GUARD_BAND = Path(__file__).resolve().parent / "guard_band.json"
START_MV = 1200
STEP_MV = 10
TARGET_MV = 750
RANGE_TEMPERATURES = (-40.0, 125.0)

# 160 March C- operations, then the controller's three-cycle drain
MARCH_OPERATIONS = 160
DRAIN_CYCLES = 3
CYCLE_LIMIT = MARCH_OPERATIONS + DRAIN_CYCLES

COLUMNS = ("code", "vdd_v", "done_cycle", "fail", "fail_addr")


class ResultsError(ValueError):
    """A die's results that no code can honestly be programmed from."""


@dataclass(frozen=True)
class SelfTest:
    """One self-test run: DONE's first cycle after TEST rose (None if never), and the status read then."""

    code: int
    vdd_mv: int
    done_cycle: object
    fail: int
    fail_addr: int

    @property
    def passed(self):
        return self.done_cycle is not None and self.done_cycle <= CYCLE_LIMIT and self.fail == 0


@dataclass(frozen=True)
class Verdict:
    """Outcome for one die. code is None for a rejected die."""

    minimum_mv: dict
    guard_mv: dict
    code: object

    @property
    def accepted(self):
        return self.code is not None


# parse the results table

def millivolts(text, what):
    try:
        volts = float(text)
    except (TypeError, ValueError):
        raise ResultsError(f"{what}: {text!r} is not a supply in V") from None
    if not math.isfinite(volts) or volts <= 0:
        raise ResultsError(f"{what}: {text!r} is not a supply in V")
    steps = volts * 1000.0 / STEP_MV
    if abs(steps - round(steps)) > 1e-6:
        raise ResultsError(f"{what}: {text!r} is off the 10 mV grid")
    return int(round(steps)) * STEP_MV


def integer(text, what, low, high, blank=False):
    if blank and (text is None or text.strip() == "" or text.strip().lower() == "none"):
        return None
    try:
        value = int(str(text).strip())
    except (TypeError, ValueError):
        raise ResultsError(f"{what}: {text!r} is not an integer") from None
    if not low <= value <= high:
        raise ResultsError(f"{what}: {value} is outside {low} to {high}")
    return value


def parse_row(row, where):
    if None in row:
        raise ResultsError(f"{where}: more fields than columns")
    missing = [name for name in COLUMNS if row.get(name) is None]
    if missing:
        raise ResultsError(f"{where}: missing {', '.join(missing)}")
    return SelfTest(code=integer(row["code"], f"{where} code", 0, 3),
                    vdd_mv=millivolts(row["vdd_v"], f"{where} vdd_v"),
                    done_cycle=integer(row["done_cycle"], f"{where} done_cycle", 1, 10**9, blank=True),
                    fail=integer(row["fail"], f"{where} fail", 0, 1),
                    fail_addr=integer(row["fail_addr"], f"{where} fail_addr", 0, 15))


def read_results(path):
    """Self-test runs of one die from a CSV file with the columns of COLUMNS."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such results file")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None:
            raise ResultsError(f"{path}: empty file")
        absent = [name for name in COLUMNS if name not in reader.fieldnames]
        if absent:
            raise ResultsError(f"{path}: no column {', '.join(absent)}")
        return [parse_row(row, f"{path}:{number}") for number, row in enumerate(reader, start=2)]


# minimum supply of each code

def minimum_supply(runs, code):
    """Lowest passing step of the code's sweep before its first fail, in mV, or None if 1.2 V fails."""
    sweep = sorted((run for run in runs if run.code == code), key=lambda run: -run.vdd_mv)
    if not sweep:
        raise ResultsError(f"code {code}: no self-test results")

    expected = START_MV
    lowest = None
    for run in sweep:
        if run.vdd_mv != expected:
            problem = "repeated" if run.vdd_mv > expected else "skipped"
            raise ResultsError(f"code {code}: {expected / 1000:.2f} V {problem} in the sweep")
        if not run.passed:
            return lowest
        lowest = run.vdd_mv
        expected -= STEP_MV
    return lowest


# guard band

def temperature_shift(shmoo_by_temperature, test_temperature):
    """Worst rise of each code's minimum supply from the test temperature over -40 to 125 C, in V.

    shmoo_by_temperature maps a temperature to the model's {code: minimum supply in V or None}. A code
    whose minimum supply the model leaves out at some temperature gets None, and it is never programmed.
    """
    temperatures = [float(temperature) for temperature in shmoo_by_temperature]
    for needed in (*RANGE_TEMPERATURES, float(test_temperature)):
        if needed not in temperatures:
            raise ResultsError(f"the model's shmoo has no {needed:g} C")

    shmoos = {float(temperature): shmoo for temperature, shmoo in shmoo_by_temperature.items()}
    reference = shmoos[float(test_temperature)]
    shift = {}
    for code in CODES:
        values = [shmoo.get(code) for shmoo in shmoos.values()]
        if any(value is not None and not math.isfinite(value) for value in values):
            raise ResultsError(f"code {code}: the model's minimum supply is not a number")
        if reference.get(code) is None or any(value is None for value in values):
            shift[code] = None
            continue
        shift[code] = max(0.0, max(value - reference[code] for value in values))
    return shift


def worst_shift(corners, test_temperature):
    """Each code's worst temperature shift over the corners, from {corner: shmoo by temperature}.

    The corner of a die is not known at test, so every corner's shift counts.
    A code that some corner leaves without a minimum supply gets None.
    """
    if not corners:
        raise ResultsError("the model's shmoo has no corners")
    shifts = [temperature_shift(table, test_temperature) for table in corners.values()]
    return {code: None if any(shift[code] is None for shift in shifts) else max(shift[code] for shift in shifts)
            for code in CODES}


def read_shmoo(path):
    """{corner: {temperature: {code: V or None}}} from the model shmoo's JSON (make shmoo)."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no model shmoo")
    try:
        corners = json.loads(path.read_text())["corners"]
        result = {}
        for name, corner in corners.items():
            result[name] = {}
            for temperature, table in corner["shmoo_by_temperature"].items():
                result[name][float(temperature)] = {code: None if table[str(code)] is None else float(table[str(code)])
                                                    for code in CODES}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ResultsError(f"{path}: garbled model shmoo ({error!r})") from None
    return result


def read_die_shifts(path, test_temperature):
    """{corner: {code: {pass line in mV: V or None}}} of the weak die at each pass line, from the model shmoo's JSON."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no model shmoo")
    try:
        result = {}
        for name, corner in json.loads(path.read_text())["corners"].items():
            block = corner["die_shift"]
            if float(block["test_temperature"]) != float(test_temperature):
                raise ResultsError(f"{path}: the die shifts of {name} are for a test at {block['test_temperature']} C")
            result[name] = {code: {int(line): None if value is None else float(value)
                                   for line, value in block["shift_v"][str(code)].items()} for code in CODES}
    except ResultsError:
        raise
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ResultsError(f"{path}: garbled die shifts ({error!r})") from None
    if not result:
        raise ResultsError(f"{path}: the model's shmoo has no corners")
    return result


def die_covered_shift(shift, dies):
    """Each code's shift, raised until its guard band covers a die whose own write sets its test minimum at the pass line.

    shift is each code's worst shift of the programmed minimum. dies maps a
    corner to {code: {pass line in mV: worst shift in V of the die at that
    line, or None where it never writes}}. The band sets the pass line and
    the die at that line needs its own band, so the band is stepped up by
    the sweep's step from the programmed minimum's until it covers that die.
    A code that no pass line in the tables covers gets None.
    """
    guard = guard_band_mv(shift)
    result = {}
    for code in CODES:
        band = guard[code]
        result[code] = None
        while band is not None:
            line = TARGET_MV - band
            values = [table[code].get(line, math.nan) for table in dies.values()]
            if any(value is not None and math.isnan(value) for value in values):
                break
            if all(value is not None for value in values) and guard_band_mv(max(values))[code] <= band:
                result[code] = shift[code] if band == guard[code] else (band - STEP_MV) / 1000
                break
            band += STEP_MV
    return result


def shmoo_shift(path, test_temperature):
    """Each code's shift from the model shmoo's JSON: the worst over the corners, covering the weak die."""
    return die_covered_shift(worst_shift(read_shmoo(path), test_temperature), read_die_shifts(path, test_temperature))


def guard_band_mv(shift):
    """Guard band of each code in mV: the shift rounded up to the step, plus one step."""
    if not isinstance(shift, dict):
        shift = {code: shift for code in CODES}
    guard = {}
    for code in CODES:
        value = shift.get(code)
        if value is None:
            guard[code] = None
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ResultsError(f"code {code}: {value!r} is not a shift in V")
        steps = math.ceil(round(value * 1000.0, 6) / STEP_MV)
        guard[code] = (steps + 1) * STEP_MV
    return guard


def must_pass_mv(shift):
    """Supply in mV at which each code must pass at test, 0.75 V less its guard band, or None."""
    guard = guard_band_mv(shift)
    return {code: None if guard[code] is None else TARGET_MV - guard[code] for code in CODES}


def read_guard_band(path=GUARD_BAND):
    """Each code's shift in V (None for a code never programmed) from the guard band file that ships."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no guard band file")
    try:
        table = json.loads(path.read_text())["shift_v"]
        shift = {code: None if table[str(code)] is None else float(table[str(code)]) for code in CODES}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ResultsError(f"{path}: garbled guard band file ({error!r})") from None
    guard_band_mv(shift)
    return shift


# code to program

def program_code(runs, shift):
    """Smallest code whose minimum supply is at most 0.75 V minus its guard band, or None to reject the die.

    shift is the model's worst minimum-supply shift over temperature in V, one figure for every code or a
    {code: shift} map as temperature_shift gives.
    """
    runs = list(runs)
    if not runs:
        raise ResultsError("no self-test results")
    minimum = {code: minimum_supply(runs, code) for code in CODES}
    guard = guard_band_mv(shift)
    limit = must_pass_mv(shift)
    code = None
    for candidate in CODES:
        if minimum[candidate] is None or limit[candidate] is None:
            continue
        if minimum[candidate] <= limit[candidate]:
            code = candidate
            break
    return Verdict(minimum_mv=minimum, guard_mv=guard, code=code)


def volts(value_mv):
    return "none" if value_mv is None else f"{value_mv / 1000:.2f} V"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Assist code to program from a die's self-test results")
    parser.add_argument("results", help="CSV with the columns " + ", ".join(COLUMNS))
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--shift", type=float, help="the model's worst minimum-supply shift over -40 to 125 C, in V")
    source.add_argument("--shmoo", help="the model shmoo's JSON, whose worst shift over the corners is taken")
    source.add_argument("--guard", help=f"a guard band file such as the one that ships, {GUARD_BAND.name}")
    parser.add_argument("--test-temperature", type=float, default=27.0, help="in C, with --shmoo")
    options = parser.parse_args(argv)

    # read and judge the die
    try:
        shift = options.shift
        if options.shmoo:
            shift = shmoo_shift(options.shmoo, options.test_temperature)
            print(f"tester: model shift from {options.test_temperature:g} C, in V: {shift}")
        if options.guard:
            shift = read_guard_band(options.guard)
            print(f"tester: shift from {options.guard}, in V: {shift}")
        runs = read_results(options.results)
        print(f"tester: {len(runs)} self-test runs read from {options.results}")
        verdict = program_code(runs, shift)
    except ResultsError as error:
        print(f"tester: unreadable results ({error})")
        print("REJECT: no code")
        return 2

    limit = must_pass_mv(shift)
    for code in CODES:
        print(f"code {code}: minimum supply {volts(verdict.minimum_mv[code])}, must pass at {volts(limit[code])}")
    if not verdict.accepted:
        print("REJECT: no code passes")
        return 1
    print(f"PROGRAM: code {verdict.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
