#!/usr/bin/env python3
# Self-test stock flow runner

import os
import pathlib
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bist_report  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "bist" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "bist" / "report.tcl"
WORK = ROOT / "build" / "bist_flow"
STAGE = ("ihp-sg13g2", "rhovell_bist", "base")
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish", "drc")


def progress(message):
    print(f"bist_flow: {message}", file=sys.stderr, flush=True)


def stop(message):
    progress(f"ERROR {message}")
    sys.exit(1)


def make(flow_home, environment, targets, log_path):
    """Run one ORFS make step with its output in a log."""
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}"] + targets
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        stop(f"make {' '.join(targets)} exited with {result.returncode}, see {log_path}")


def read(path):
    if not path.is_file():
        stop(f"missing {path}")
    return path.read_text(errors="replace")


def main():
    # Check the tools and the kit's flow
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        stop(f"no ORFS Makefile under {flow_home}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            stop(f"{tool} is not on PATH")

    # Start from an empty work area
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Yosys abc hangs under a long TMPDIR, so the flow gets /tmp.
    environment = dict(os.environ, FLOW_HOME=str(flow_home), WORK_HOME=str(WORK),
                       TMPDIR="/tmp", NUM_CORES="2")

    # Run the flow step by step
    for step in STEPS:
        progress(f"{step} ...")
        start = time.monotonic()
        make(flow_home, environment, [step], WORK / f"{step}.log")
        progress(f"{step} done in {time.monotonic() - start:.0f} s")

    # Report from the final database
    progress("final report ...")
    report_log = WORK / "report.log"
    make(flow_home, environment, ["run", f"RUN_SCRIPT={REPORT_SCRIPT}"], report_log)
    reports = WORK.joinpath("reports", *STAGE)

    try:
        slack, physical = bist_report.parse_flow_report(read(report_log))
        route_markers = bist_report.count_route_drc(read(reports / "5_route_drc.rpt"))
        klayout_markers, density = bist_report.count_klayout_drc(read(reports / "6_drc.lyrdb"))
        setup = bist_report.worst_slack(slack, "setup")
        hold = bist_report.worst_slack(slack, "hold")
    except bist_report.ReportError as error:
        stop(str(error))

    for corner in bist_report.CORNERS:
        progress(f"{corner}: setup slack {slack[corner][0]:.4f} ns, "
                 f"hold slack {slack[corner][1]:.4f} ns")
    progress(f"detailed-route DRC markers {route_markers}, KLayout DRC markers {klayout_markers}, "
             f"antenna nets {physical['antenna_nets']}, unrouted {physical['unrouted']}, "
             f"placement {physical['placement']}")
    if density:
        # Density and fill coverage are judged on the filled chip, not the block.
        rules = ", ".join(f"{name} ({count})" for name, count in sorted(density.items()))
        progress(f"not counted, chip-level density rules: {rules}")

    violations = (route_markers + klayout_markers + physical["antenna_nets"]
                  + physical["unrouted"] + physical["placement"])
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"density_markers = {sum(density.values())}")


if __name__ == "__main__":
    main()
