#!/usr/bin/env python3
# Model minimum supply against transistors

import argparse
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHMOO = ROOT / "build" / "shmoo" / "shmoo.json"
REPORT = ROOT / "doc" / "vmin_check.md"
CORNERS = ("ss", "sf")
BELOW = 0.02
COLD = -40

SIGMA_FIT = ROOT / "rhovell" / "sigma_fit.json"

# the bench and figure that shows each mechanism, and the figure's failing side
EVIDENCE = {
    "write": ("wm", "post.log", "wm_mv", None),
    "window": ("half_select", "post.log", "write_window_slack_ns", lambda value: value < 5.0),
    "hold": ("half_select", "post.log", "flips", lambda value: value > 0),
}

# The self-test's floor is the bist_low_supply bench's figure for the slowest logic, applied at every
# corner; it bounds the programmed minimum and is no mechanism of the array that a checkerboard could show.
FLOOR = "self-test"


class CheckError(RuntimeError):
    """A run that could not be made or read."""


def progress(message):
    print(f"vmin_check: {message}", file=sys.stderr, flush=True)


def prediction(shmoo, corner, kind="programmed"):
    """Lowest model minimum supply of a corner, the smallest code that reaches it, and what sets it.

    kind "programmed" takes the minimums that the tester programs (the array's, raised to the
    self-test's floor); kind "array" takes the array's own.
    """
    shmoo_key, limit_key = {"programmed": ("shmoo", "limited_by"), "array": ("array_shmoo", "array_limited_by")}[kind]
    try:
        table = shmoo["corners"][corner]
        minimums = {int(code): vmin for code, vmin in table[shmoo_key].items() if vmin is not None}
        if not minimums:
            raise CheckError(f"{corner}: no code has a {kind} minimum supply in the model shmoo")
        supply = min(minimums.values())
        code = min(code for code, vmin in minimums.items() if vmin == supply)
        return float(supply), code, list(table[limit_key][str(code)])
    except (KeyError, TypeError, ValueError) as error:
        raise CheckError(f"garbled model shmoo at {corner} ({error!r})") from None


def target(shmoo, corner):
    """The minimum whose mechanism is checked 20 mV below: the programmed one where an array
    mechanism sets it, else the array's own, under the self-test's floor."""
    programmed = prediction(shmoo, corner)
    if [name for name in programmed[2] if name != FLOOR]:
        return "programmed", programmed
    return "array", prediction(shmoo, corner, "array")


def figure(text, name):
    """The last 'name = value' line that a bench printed."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not values:
        raise CheckError(f"no {name} in the bench's output")
    try:
        return float(values[-1])
    except ValueError:
        raise CheckError(f"{name} = {values[-1]!r} is not a number") from None


REUSE = False
FINISHED = {"trimmed_array": "command.log", "wm": "post.log", "half_select": "post.log"}


def simulate(bench, corner, supply, code, out):
    """One signoff sim of a bench at one point, no mismatch; returns its run folder and CPU seconds.

    With REUSE, a run folder that a run of this point already finished is read again, and its
    CPU seconds are unknown (None).
    """
    if REUSE:
        runs = sorted((ROOT / out / "spec" / bench).glob("*"))
        if len(runs) == 1 and (runs[0] / FINISHED[bench]).is_file():
            progress(f"{bench} at {corner}, {supply:.2f} V: reusing {runs[0].relative_to(ROOT)}")
            return runs[0], None
    command = ["signoff", "sim", "signoff/rhovell.toml", bench, "--corner", corner, "--at", f"vdd={supply:.2f}",
               "--samples", "0", "-j", "1", "--out", str(out)]
    # The stand-in rows' shunt and largest step are held at none, so that one run folder is made.
    if bench == "trimmed_array":
        command += ["--at", "rshunt=0", "--at", "tmax=0"]
    if bench == "wm":
        command += ["--at", "rshunt=0"]
    if bench != "trimmed_array":
        command += ["--at", f"temp={COLD}"]
    if bench in ("wm", "half_select"):
        command += ["--at", f"code={code}"]
    progress(" ".join(command))
    start = time.monotonic()
    result = subprocess.run(["/usr/bin/time", "-f", "cpu_s %U %S", *command], cwd=ROOT, capture_output=True,
                            text=True)
    cpu = re.findall(r"^cpu_s (\S+) (\S+)$", result.stderr, re.M)
    if not cpu:
        raise CheckError(f"{bench} at {corner}, {supply:.2f} V: no CPU time ({result.stderr[-300:]})")
    runs = sorted((ROOT / out / "spec" / bench).glob("*"))
    if len(runs) != 1:
        raise CheckError(f"{bench} at {corner}, {supply:.2f} V: {len(runs)} run folders in {out}")
    progress(f"{bench} at {corner}, {supply:.2f} V done in {time.monotonic() - start:.0f} s")
    return runs[0], sum(float(value) for value in cpu[-1])


def stop_in(folder):
    """The solver's stop in a run's ngspice log, or None."""
    log = folder / "run.log"
    if not log.is_file():
        return None
    found = re.search(r"Timestep too small; time = ([0-9.eE+-]+)", log.read_text(errors="replace"))
    return f"ngspice stopped, timestep too small at {float(found.group(1)) * 1e9:.1f} ns" if found else None


def checkerboard(corner, supply):
    """Bit errors of the checkerboard at a supply; a run that the solver stopped has none (None), and says so."""
    folder, cpu = simulate("trimmed_array", corner, supply, None,
                           Path("build/signoff") / f"vmin_{corner}_{round(supply * 1000)}mv")
    log = (folder / "command.log").read_text(errors="replace") if (folder / "command.log").is_file() else ""
    stopped = stop_in(folder)
    if stopped and "bit_errors" not in log:
        code = re.search(r"model code (\d)", log)
        return {"bench": "trimmed_array", "corner": corner, "supply": supply,
                "code": int(code.group(1)) if code else None, "bit_errors": None, "stopped": stopped,
                "cpu_s": None if cpu is None else round(cpu), "run": str(folder.relative_to(ROOT))}
    return {"bench": "trimmed_array", "corner": corner, "supply": supply, "code": int(figure(log, "code")),
            "bit_errors": int(figure(log, "bit_errors")), "cpu_s": None if cpu is None else round(cpu),
            "run": str(folder.relative_to(ROOT))}


def measured_sigma(code, path=SIGMA_FIT):
    """The wm bench's sigma at a code, in mV, from the mismatch runs that the sigma fit records."""
    try:
        points = json.loads(Path(path).read_text())["wm_fitted_on"]
        return float(next(point["sigma_mv"] for point in points if point["code"] == code))
    except (OSError, KeyError, TypeError, ValueError, StopIteration, json.JSONDecodeError) as error:
        raise CheckError(f"{path}: no measured write-margin sigma at code {code} ({error!r})") from None


def write_fails(value, code):
    """A nominal write margin fails where it is under 50 mV plus 4 of the code's measured sigmas."""
    return value < 50.0 + 4 * measured_sigma(code)


def mechanism(corner, supply, code, name):
    bench, log_name, name_printed, fails = EVIDENCE[name]
    if fails is None:
        fails = lambda value: write_fails(value, code)  # noqa: E731
    folder, cpu = simulate(bench, corner, supply, code,
                           Path("build/signoff") / f"vmin_{bench}_{corner}_{round(supply * 1000)}mv")
    value = figure((folder / log_name).read_text(errors="replace"), name_printed)
    return {"bench": bench, "corner": corner, "supply": supply, "code": code, "figure": name_printed,
            "value": value, "fails": bool(fails(value)), "cpu_s": None if cpu is None else round(cpu),
            "run": str(folder.relative_to(ROOT))}


def report(shmoo, programmed, targets, boards, evidence):
    lines = [
        "# Model minimum supply against transistors",
        "",
        "Written by scripts/vmin_check.py (`make vmin-check`) from its runs; do not edit.",
        "",
        f"The model's shmoo (commit {shmoo.get('commit', 'unknown')}, `make shmoo`) predicts each corner's",
        "minimum supply from block simulations at each supply. `make vmin-check` runs the checkerboard",
        f"(extracted core, schematic periphery) at ss and sf, {COLD} C, at the programmed minimum supply (the",
        "array's own, raised to the self-test's floor) and checks a mechanism 20 mV below a minimum: below the",
        "programmed one where an array mechanism sets it, and below the array's own minimum where the self-test's",
        "floor alone sets the programmed one. The floor is the bist_low_supply bench's figure for the slowest",
        "logic, applied at every corner because a die's corner is not known at test; no checkerboard can show it.",
        "Each checkerboard runs at the code that the model selects at its supply (code 3 where it selects none),",
        "and the bench that shows each named mechanism runs at the checked minimum and 20 mV below it",
        "(schematic column, no mismatch). A nominal write margin fails under 50 mV plus 4 times the sigma that",
        "the wm bench's mismatch runs gave at that code at ss, -40 C, 0.75 V. A read failure shows as bit errors.",
        "",
        "| corner | minimum | model supply | code | set by | run | supply | code run | bit errors | CPU s |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, items in boards.items():
        for kind, board in items:
            supply, code, names = programmed[corner] if kind == "programmed" else targets[corner][1]
            lines.append(f"| {corner} | {kind} | {supply:.2f} V | {code} | {', '.join(names) or 'range'} "
                         f"| {board['run']} | {board['supply']:.2f} V | {board['code']} "
                         f"| {board.get('stopped') or board['bit_errors']} | {cpu_text(board)} |")
    lines += ["", "| corner | mechanism | bench | supply | figure | value | fails | run | CPU s |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner, items in evidence.items():
        for name, item in items:
            lines.append(f"| {corner} | {name} | {item['bench']} | {item['supply']:.2f} V | {item['figure']} "
                         f"| {item['value']:g} | {'yes' if item['fails'] else 'no'} | {item['run']} "
                         f"| {cpu_text(item)} |")
    reused = [run for items in boards.values() for _, run in items if run["cpu_s"] is None]
    reused += [run for items in evidence.values() for _, run in items if run["cpu_s"] is None]
    if reused:
        lines += ["", "A CPU figure of 'reused' marks a run that an earlier pass of `make vmin-check` made and",
                  "finished, read back with `--reuse`; its CPU time was not recorded."]
    lines += ["", "## Verdict", ""]
    for corner in boards:
        lines.append("* " + verdict(corner, programmed[corner], targets[corner], boards[corner], evidence[corner]))
    return "\n".join(lines) + "\n"


def cpu_text(run):
    return "reused" if run["cpu_s"] is None else str(run["cpu_s"])


def verdict(corner, programmed, target_, boards, evidence):
    """One corner's sentence: the checkerboard at the programmed minimum, and the named mechanism below the
    checked minimum."""
    kind, (supply, code, names) = target_
    runs = dict((item["supply"], item) for each, item in boards if each == kind)
    at, below = runs.get(supply), runs.get(round(supply - BELOW, 2))
    first = next(item for each, item in boards if each == "programmed")
    if at is None or below is None:
        raise CheckError(f"{corner}: no checkerboard at {supply:.2f} V or {BELOW * 1000:.0f} mV below")
    shown = [name for name, item in evidence if item["supply"] < supply and item["fails"]]
    held = [name for name, item in evidence if item["supply"] >= supply and item["fails"]]
    read = "read" in names and (below["bit_errors"] or 0) > 0
    agrees = first["bit_errors"] == 0 and at["bit_errors"] == 0 and (bool(shown) or read) and not held
    # A checkerboard that stopped at a minimum shows nothing there, so the corner is not judged.
    undecided = [item for item in (first, at) if item.get("stopped")]
    text = f"{corner}: {outcome(first)} at the programmed minimum {first['supply']:.2f} V"
    if kind == "array":
        text += (f", set by the self-test's floor alone; the array's own minimum is {supply:.2f} V at code {code}"
                 f" ({', '.join(names) or 'range'}), with {outcome(at)} there")
    text += (f" and {outcome(below)} at {below['supply']:.2f} V. The named mechanism "
             f"{'fails' if shown or read else 'does not fail'} {1000 * BELOW:.0f} mV below"
             f"{' but already fails at the minimum' if held else ''}, ")
    if undecided:
        text += ("but the checkerboard did not end at the minimum, so the model's minimum is not decided "
                 "against the transistors here.")
    else:
        text += f"so the model {'agrees' if agrees else 'disagrees'} with the transistors here."
    return text


def outcome(board):
    """A checkerboard run's bit errors, or its solver stop."""
    return board.get("stopped") or f"{board['bit_errors']} bit errors"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checkerboard at the model's minimum supply and below it")
    parser.add_argument("--shmoo", type=Path, default=SHMOO)
    parser.add_argument("--output", type=Path, default=REPORT)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="read run folders that a run of the same point finished")
    options = parser.parse_args(argv)
    global REUSE
    REUSE = options.reuse
    try:
        if not options.shmoo.is_file():
            raise CheckError(f"{options.shmoo}: no model shmoo, run make shmoo first")
        shmoo = json.loads(options.shmoo.read_text())
        programmed = {corner: prediction(shmoo, corner) for corner in CORNERS}
        targets = {corner: target(shmoo, corner) for corner in CORNERS}
        for corner, (kind, (supply, code, names)) in targets.items():
            progress(f"{corner}: programmed minimum {programmed[corner][0]:.2f} V; checking the {kind} minimum "
                     f"{supply:.2f} V at code {code}, set by {names}")

        # checkerboards and mechanism benches, each its own run
        jobs = []
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            for corner, (kind, (supply, code, names)) in targets.items():
                levels = [("programmed", programmed[corner][0])]
                if kind == "array":
                    levels.append(("array", supply))
                levels.append((kind, round(supply - BELOW, 2)))
                for each, level in levels:
                    jobs.append((("board", each), corner, pool.submit(checkerboard, corner, level)))
                for level in (supply, round(supply - BELOW, 2)):
                    for name in names:
                        if name in EVIDENCE:
                            jobs.append(((name, None), corner, pool.submit(mechanism, corner, level, code, name)))
            boards = {corner: [] for corner in CORNERS}
            evidence = {corner: [] for corner in CORNERS}
            for (name, each), corner, future in jobs:
                if name == "board":
                    boards[corner].append((each, future.result()))
                else:
                    evidence[corner].append((name, future.result()))
        text = report(shmoo, programmed, targets, boards, evidence)
    except (CheckError, OSError, json.JSONDecodeError) as error:
        progress(f"ERROR {error}")
        return 1

    options.output.write_text(text)
    progress(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
