#!/usr/bin/env python3
"""Checkerboard at the model's assist code"""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rhovell import pattern, trim  # noqa: E402
from rhovell.array import array_figures  # noqa: E402
from rhovell.measure import MeasurementError, read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "trimmed_array.sp"
WAVES = "trimmed_array_waves.txt"
INITIAL = re.compile(r"^(initial_\w+)\s*=\s*(\S+)\s*$", re.M)
SIMULATION_FAILED = ("timestep too small", "simulation(s) aborted", "error:", "fatal")


def progress(message):
    print(f"trimmed_array: {message}", file=sys.stderr, flush=True)


def environment():
    """The run's corner settings from signoff."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_PROCESS")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def optional_positive(text, what):
    """A bench parameter's positive, finite value, or None where it is absent or 0 (none)."""
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if value == 0:
        return None
    if not math.isfinite(value) or value < 0:
        raise MeasurementError(f"{what} {text!r} is not positive")
    return value


def render_deck(template, header, netlist, code, from_model, shunt=None, largest_step=None):
    """The checkerboard deck with signoff's models and cells, the chosen code, an optional node shunt
    and an optional largest time step (s). A shunt or step given as 0 means none, so that a run
    outside the stand-in rows can say so."""
    # The netlist from signoff already holds rhovell_core, extracted where the
    # core has a layout, so the schematic core's line gives way to it.
    replacements = {
        ".include ../cells/rhovell_core.spice": f".include {header}\n.include {netlist}",
        ".include ../cells/rhovell_macro.spice": f".include {ROOT / 'cells' / 'rhovell_macro.spice'}",
        ".include trimmed_array_stimulus.inc":
            f".include {ROOT / 'benches' / 'trimmed_array_stimulus.inc'}",
        ".param code=3": f".param code={code}",
        ".param code_from_model=0": f".param code_from_model={1 if from_model else 0}",
    }
    text = template
    for old, new in replacements.items():
        if text.count(old) != 1:
            raise MeasurementError(f"{DECK.name}: expected one line '{old}'")
        text = text.replace(old, new)

    # cap the time step, for the stand-in run where every shunt stops too
    step = optional_positive(largest_step, "largest step")
    if step is not None:
        if step > 1e-9:
            raise MeasurementError(f"largest step {largest_step!r} s is above the deck's own 1 ns")
        line = "tran 1n $&stop"
        if text.count(f"\n{line}\n") != 1:
            raise MeasurementError(f"{DECK.name}: expected one line '{line}'")
        text = text.replace(f"\n{line}\n", f"\n{line} 0 {step:g}\n")

    # add the shunt from every node to ground, for the stand-in run
    value = optional_positive(shunt, "shunt")
    if value is not None:
        if text.count("\n.end") < 1:
            raise MeasurementError(f"{DECK.name}: no .end line")
        head, _, tail = text.rpartition("\n.end")
        text = f"{head}\n.option rshunt={value:g}\n.end{tail}"
    return text


def spiceinit():
    """ngspice start-up lines: one thread and the kit's compiled models."""
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = osdi / f"{name}.osdi"
        if not path.is_file():
            raise MeasurementError(f"{path}: compiled model missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def simulate(folder, deck):
    """Run the checkerboard deck in ngspice and return its log."""
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    lowered = text.lower()
    if result.returncode != 0 or any(marker in lowered for marker in SIMULATION_FAILED):
        raise MeasurementError(f"ngspice failed (exit {result.returncode}), see {folder / 'run.log'}")
    return text


def initial_values(log, supply):
    """The five storage and latch nodes printed at time zero, which must sit on a rail."""
    values = {name: float(value) for name, value in INITIAL.findall(log)}
    if len(values) != 5:
        raise MeasurementError(f"expected 5 initial_ values in the log, found {len(values)}")
    for name, value in values.items():
        if not math.isfinite(value) or min(abs(value), abs(value - supply)) > 0.05 * supply:
            raise MeasurementError(f"{name} = {value:g} V: the .ic did not take effect")
    return values


def checkerboard(folder):
    """Bit errors and worst access time from the run's waveforms."""
    names = ["v(clk)"] + [f"v(q{bit})" for bit in range(pattern.BITS)]
    waves = read_wrdata(folder / WAVES, ["time"] + names)
    return array_figures(waves["time"], waves["v(clk)"], [waves[name] for name in names[1:]],
                         pattern.checkerboard_sequence())


def main():
    settings = environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    supply = float(settings["SIGNOFF_VDD"])

    # choose the code
    progress(f"model at {settings['SIGNOFF_PROCESS']}, {supply} V")
    choice = trim.choose_code(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], supply,
                              folder / "model", settings["SIGNOFF_PROCESS"], progress)
    progress(f"model code {choice.code} ({choice.reason})")

    # run the checkerboard at that code
    progress("checkerboard, 64 cycles")
    shunt = os.environ.get("SIGNOFF_RSHUNT")
    if optional_positive(shunt, "shunt") is not None:
        progress(f"checkerboard with {shunt} ohm from every node to ground")
    largest_step = os.environ.get("SIGNOFF_TMAX")
    if optional_positive(largest_step, "largest step") is not None:
        progress(f"checkerboard with a largest time step of {largest_step} s")
    deck = render_deck(DECK.read_text(), settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"],
                       choice.code, choice.from_model, shunt, largest_step)
    log = simulate(folder, deck)
    initial = initial_values(log, supply)
    errors, access_ns = checkerboard(folder)

    for name, value in initial.items():
        print(f"{name} = {value:g}")
    print(f"code = {choice.code}")
    print(f"code_from_model = {1 if choice.from_model else 0}")
    print(f"bit_errors = {errors}")
    print(f"t_access_ns = {access_ns:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, trim.model.ModelError, OSError) as error:
        progress(f"ERROR {error}")
        sys.exit(1)
