#!/usr/bin/env python3
# Model write margin against the transistors

import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rhovell import model  # noqa: E402
from rhovell.measure import MeasurementError, highest_pass, window_end_droop  # noqa: E402
from wm_post import parse_steps  # noqa: E402

WM_DECK = ROOT / "benches" / "model_wm.sp"


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def wm_deck(header, netlist, code):
    """The write margin deck at one code, on the bench's header and netlist."""
    title, body = WM_DECK.read_text().split("\n", 1)
    if ".param code=3\n" not in body:
        raise model.ModelError(f"{WM_DECK.name} has no code parameter to set")
    body = body.replace(".param code=3\n", f".param code={code}\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def spice_write_margin(header, netlist, supply, code, workdir):
    """Transistors' write margin in V at one code, from the bisection in the log."""
    text = model.run_ngspice(wm_deck(header, netlist, code), f"model_wm_code{code}", workdir)
    steps, unsettled = parse_steps(text, supply)
    if len(steps) != 8:
        raise MeasurementError(f"code {code}: {len(steps)} bisection steps, expected 8")
    progress(f"code {code}: {len(steps)} steps, {unsettled} unsettled")
    return highest_pass(steps)


def column_droops(corner, supply):
    """Droop in % of the supply at every code, keyed by (code, pattern), from the model's own transient."""
    result = {}
    for pattern, vddc in (("zeros", corner.vddc_zeros), ("ones", corner.vddc_ones)):
        for code in model.CODES:
            result[code, pattern] = 100 * window_end_droop(corner.time[code], vddc[code], corner.pdp[code], supply)
    return result


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        progress(f"ERROR missing or bad signoff environment ({error})")
        return 1
    temperatures = tuple(sorted(set(model.TEMPERATURES) | {temperature}))

    try:
        # characterise the corner
        start_wall = time.monotonic()
        parameters = model.characterise(header, netlist, supply, workdir, corner, temperatures,
                                        progress=lambda message: print(message, file=sys.stderr, flush=True))
        corner_data = parameters.temperatures[temperature]
        predicted = {code: float(model.write_margin(corner_data, code, supply)[0]) for code in model.CODES}
        verdicts = {code: model.rule_holds(parameters, code) for code in model.CODES}
        progress(f"model part took {time.monotonic() - start_wall:.1f} s")

        # droop of both patterns
        droops = column_droops(corner_data, supply)

        # transistors' write margins, one deck at a time
        progress("write margin decks at codes 0 to 3")
        measured = {code: spice_write_margin(header, netlist, supply, code, workdir) for code in model.CODES}
    except (model.ModelError, MeasurementError, FileNotFoundError) as error:
        progress(f"ERROR {error}")
        return 1

    # figures
    for code in model.CODES:
        for pattern in ("zeros", "ones"):
            print(f"droop_pct_code{code}_{pattern} = {droops[code, pattern]:.2f}")
    for code in model.CODES:
        print(f"wm_model_code{code} = {1e3 * predicted[code]:.2f}")
    for code in model.CODES:
        print(f"wm_spice_code{code} = {1e3 * measured[code]:.2f}")
    gaps = [abs(predicted[code] - measured[code]) for code in model.CODES]
    print(f"wm_error_mv = {1e3 * max(gaps):.2f}")
    print(f"codes_meeting_rule = {sum(verdicts.values())}")
    selected = model.smallest_passing(verdicts)
    if selected is not None:
        print(f"model_code = {selected}")
    progress(f"bench CPU {cpu_seconds():.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
