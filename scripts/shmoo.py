#!/usr/bin/env python3
# Model shmoo of every corner

import argparse
import json
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import sigma_fit  # noqa: E402
from rhovell import model, tester  # noqa: E402

CORNERS = ("tt", "ss", "sf", "fs", "ff")
NOMINAL = 0.75
OUTPUT = ROOT / "build" / "shmoo" / "shmoo.json"
WORKDIR = ROOT / "build" / "shmoo" / "work"
TEST_TEMPERATURE = 27.0
PASS_LINES = model.axis(model.SELF_TEST_SUPPLY, (tester.TARGET_MV - tester.STEP_MV) / 1000, tester.STEP_MV / 1000)


def progress(message):
    print(f"shmoo: {message}", file=sys.stderr, flush=True)


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + ("+" if dirty else "") if result.returncode == 0 else "unknown"


def corner_shmoo(name, folder):
    """Code at 0.75 V, programmed and array shmoo, shmoo by temperature and limiting mechanisms of one corner."""
    start, cpu = time.monotonic(), model.cpu_seconds()
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    sigma_fit.write_spiceinit(work)
    sigma_fit.write_header(work / "header.spice", name, NOMINAL, 27.0)
    sigma_fit.write_netlist(work / "cells.spice")
    log = lambda message: progress(f"{name}: {message}")  # noqa: E731
    supplies = model.corner_supplies(work / "header.spice", work / "cells.spice", work, name, progress=log,
                                     reuse=True)

    # code at 0.75 V and its margins at -40 C
    nominal = supplies.at(NOMINAL)
    code = model.select_code(nominal)
    log(f"code {code} at {NOMINAL:g} V")
    cold = {}
    for each in model.CODES:
        judgement = supplies.judge(each, NOMINAL, -40.0)
        cold[each] = {"wm_mv": round(judgement.wm, 2), "wm_sigma_mv": round(judgement.wm_sigma, 2),
                      "wm_4sigma_mv": round(judgement.wm - model.SIGMAS * judgement.wm_sigma, 2)}

    # minimum supplies
    arrays = model.array_shmoo(supplies)
    array_limits = model.limiting_mechanisms(supplies, arrays, floor=False)
    minimums = model.programmed_minimums(arrays)
    limits = model.limiting_mechanisms(supplies, minimums)
    log(f"shmoo {minimums}, set by {limits}; array {arrays}, set by {array_limits}")
    by_temperature = model.shmoo_by_temperature(supplies)
    limits_by_temperature = {temperature: model.limiting_mechanisms(supplies, table, temperatures=(temperature,))
                             for temperature, table in by_temperature.items()}
    log(f"by temperature {by_temperature}")
    dies = model.die_shifts(supplies, TEST_TEMPERATURE, PASS_LINES)
    log(f"die shifts at the pass lines {dies}")

    return name, {
        "code_at_0v75": code,
        "margins_0v75_m40": {str(each): figures for each, figures in cold.items()},
        "shmoo": {str(each): vmin for each, vmin in minimums.items()},
        "limited_by": {str(each): list(names) for each, names in limits.items()},
        "array_shmoo": {str(each): vmin for each, vmin in arrays.items()},
        "array_limited_by": {str(each): list(names) for each, names in array_limits.items()},
        "shmoo_by_temperature": {f"{temperature:g}": {str(each): vmin for each, vmin in table.items()}
                                 for temperature, table in by_temperature.items()},
        "limited_by_temperature": {f"{temperature:g}": {str(each): list(names) for each, names in table.items()}
                                   for temperature, table in limits_by_temperature.items()},
        "die_shift": {"test_temperature": TEST_TEMPERATURE,
                      "shift_v": {str(each): {str(line): value for line, value in table.items()}
                                  for each, table in dies.items()}},
        "supplies_characterised": sorted(supplies.parameters),
        "cpu_s": round(model.cpu_seconds() - cpu, 1),
        "wall_s": round(time.monotonic() - start, 1),
    }


def check(result):
    """Refuse a result with a corner, code or pass line missing, or a supply or shift that is not a number."""
    for name in CORNERS:
        corner = result["corners"].get(name)
        if corner is None:
            raise model.ModelError(f"no shmoo at {name}")
        for table in ("shmoo", "array_shmoo"):
            for each in model.CODES:
                try:
                    vmin = corner[table][str(each)]
                except (KeyError, TypeError):
                    raise model.ModelError(f"{name}, code {each}: no {table} minimum supply") from None
                if vmin is not None and not math.isfinite(vmin):
                    raise model.ModelError(f"{name}, code {each}: {table} minimum supply {vmin!r}")
        for each in model.CODES:
            try:
                shifts = [corner["die_shift"]["shift_v"][str(each)][f"{1e3 * line:.0f}"] for line in PASS_LINES]
            except (KeyError, TypeError):
                raise model.ModelError(f"{name}, code {each}: no die shift at every pass line") from None
            if any(shift is not None and not math.isfinite(shift) for shift in shifts):
                raise model.ModelError(f"{name}, code {each}: die shift {shifts!r}")


def write_guard_band(shmoo_path, path=tester.GUARD_BAND):
    """The guard band file that ships: each code's worst shift over the corners for a test at 27 C.

    The shift covers both the programmed minimum and a die whose own write
    sets its test minimum at the code's pass line.
    """
    corners = tester.read_shmoo(shmoo_path)
    dies = tester.read_die_shifts(shmoo_path, TEST_TEMPERATURE)
    by_corner = {name: tester.die_covered_shift(tester.temperature_shift(table, TEST_TEMPERATURE),
                                                {name: dies[name]})
                 for name, table in corners.items()}
    shift = tester.shmoo_shift(shmoo_path, TEST_TEMPERATURE)
    rounded = lambda value: None if value is None else round(value, 6)  # noqa: E731
    data = {
        "generated": "by scripts/shmoo.py (make shmoo) from the model shmoo of every corner; do not edit",
        "commit": json.loads(Path(shmoo_path).read_text())["commit"],
        "test_temperature": TEST_TEMPERATURE,
        "shift_v": {str(code): rounded(shift[code]) for code in model.CODES},
        "shift_v_by_corner": {name: {str(code): rounded(value[code]) for code in model.CODES}
                              for name, value in by_corner.items()},
    }
    path.write_text(json.dumps(data, indent=2) + "\n")
    progress(f"wrote {path}: shift {data['shift_v']} V, guard band {tester.guard_band_mv(shift)} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model shmoo of every corner, characterised at each supply")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--workdir", type=Path, default=WORKDIR,
                        help="block simulations, kept so that a rerun takes the decks that already ran")
    options = parser.parse_args(argv)
    corners = options.corners.split(",")
    unknown = [name for name in corners if name not in CORNERS]
    if unknown:
        progress(f"ERROR unknown corners {unknown}")
        return 1

    start = time.monotonic()
    result = {"generated": "by scripts/shmoo.py (make shmoo) from the margin model", "commit": commit(),
              "corners": {}}
    folder = options.workdir.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice reads the kit's compiled models from the .spiceinit in HOME, as under signoff,
    # because each supply is characterised in a folder of its own.
    sigma_fit.write_spiceinit(folder)
    os.environ["HOME"] = str(folder)
    failed = False
    with ProcessPoolExecutor(max_workers=options.jobs) as pool:
        futures = {name: pool.submit(corner_shmoo, name, folder) for name in corners}
        for name, future in futures.items():
            try:
                _, corner = future.result()
            except (model.ModelError, model.MeasurementError) as error:
                progress(f"ERROR at {name}: {error}")
                failed = True
                continue
            result["corners"][name] = corner
            progress(f"{name} done, {corner['cpu_s']:.0f} s of CPU")
    if failed:
        return 1
    result["cpu_s"] = round(sum(corner["cpu_s"] for corner in result["corners"].values()), 1)
    result["wall_s"] = round(time.monotonic() - start, 1)
    if corners == list(CORNERS):
        check(result)

    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(json.dumps(result, indent=2) + "\n")
    plot = {name: corner["shmoo"] for name, corner in result["corners"].items()}
    options.output.with_name(options.output.stem + "_plot.json").write_text(json.dumps(plot, indent=2) + "\n")
    progress(f"wrote {options.output}, {result['cpu_s'] / 60:.1f} CPU-minutes in {result['wall_s'] / 60:.1f} minutes")
    if corners == list(CORNERS):
        write_guard_band(options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
