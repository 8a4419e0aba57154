#!/usr/bin/env python3
"""Rhovell checkerboard demonstration at typical."""

import math
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "demo"
CORNER = "tt"
VDD = 1.2
COMMAND = ["signoff", "sim", "signoff/rhovell.toml", "trimmed_array", "--corner", CORNER,
           "--at", f"vdd={VDD}", "--samples", "0", "-j", "1", "--out", str(OUT.relative_to(ROOT))]
EXPECTED_MINUTES = 17
PROGRESS_SECONDS = 30
MAX_ACCESS_NS = 20.0
FIGURES = ("bit_errors", "t_access_ns", "code")

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class DemoError(RuntimeError):
    """A figure that the demonstration can't read."""


def parse_figures(text):
    """The demonstration's figures from a bench log, each printed once as name = number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise DemoError(f"{name} is garbled: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise DemoError(f"{name} is not a number: {line.strip()!r}")
        if name in found and found[name] != number:
            raise DemoError(f"{name} printed twice, as {found[name]:g} and {number:g}")
        found[name] = number
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise DemoError(f"the bench printed no {', '.join(missing)}")
    for name in ("bit_errors", "code"):
        if found[name] != int(found[name]) or found[name] < 0:
            raise DemoError(f"{name} = {found[name]:g} is not a count")
    return {"bit_errors": int(found["bit_errors"]), "t_access_ns": found["t_access_ns"],
            "code": int(found["code"])}


def verdict(figures):
    """True when every bit was read as written and the worst access is in time."""
    access = figures["t_access_ns"]
    return figures["bit_errors"] == 0 and 0 < access <= MAX_ACCESS_NS


def bench_output():
    """What the bench printed, from the run's own folder."""
    folders = sorted(OUT.glob("spec/trimmed_array/*/"))
    if len(folders) != 1:
        raise DemoError(f"expected one trimmed_array run under {OUT}, found {len(folders)}")
    path = folders[0] / "command.log"
    if not path.is_file():
        raise DemoError(f"{path} is missing, so the bench did not finish")
    return path.read_text(errors="replace")


def run():
    print("Rhovell demo: the checkerboard and its inverse written into all 16 words and read")
    print(f"back at 20 MHz, on the macro with its drawn core extracted, at {CORNER}, {VDD} V, 27 C.")
    print(f"It runs '{' '.join(COMMAND)}'")
    print(f"and takes about {EXPECTED_MINUTES} minutes on one core.", flush=True)

    # Remove the last run first, so that its figures can't stand in for this one's
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.parent.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    with open(ROOT / "build" / "demo.log", "w") as log:
        process = subprocess.Popen(COMMAND, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        while True:
            try:
                process.wait(timeout=PROGRESS_SECONDS)
                break
            except subprocess.TimeoutExpired:
                minutes = (time.monotonic() - start) / 60
                print(f"  simulating: {minutes:.1f} minutes so far, about {EXPECTED_MINUTES} in all",
                      flush=True)
    minutes = (time.monotonic() - start) / 60
    print(f"signoff sim ended after {minutes:.1f} minutes (exit {process.returncode}); "
          f"its output is in build/demo.log")

    # Judge the figures alone, because signoff also judges rows that need
    # the model's code at this point, which the demonstration doesn't ask for.
    figures = parse_figures(bench_output())
    print(f"bit_errors  = {figures['bit_errors']}")
    print(f"t_access_ns = {figures['t_access_ns']:.3f}")
    print(f"code        = {figures['code']}")
    if verdict(figures):
        print(f"PASS: the macro wrote and read every bit, worst access "
              f"{figures['t_access_ns']:.3f} ns of {MAX_ACCESS_NS:g} ns")
        return 0
    print(f"FAIL: {figures['bit_errors']} bit errors, worst access "
          f"{figures['t_access_ns']:.3f} ns against at most {MAX_ACCESS_NS:g} ns")
    return 1


def main():
    try:
        return run()
    except (DemoError, OSError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
