#!/usr/bin/env python3
# Self-test testbench runner

import pathlib
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bist_report  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "bist"
RTL = ROOT / "rtl" / "rhovell_bist.sv"
OPERATIONS = 160

# name, plusargs, expected FAIL, expected FAIL_ADDR, runs
MARCH_CASES = [
    ("clean", [], False, 0, 2),
    ("late_q", ["+access_ns=20"], False, 0, 1),
    ("inject_up_r1w0_a5", ["+inject=2:5:7"], True, 5, 1),
    ("inject_down_r0w1_a12", ["+inject=3:12:15"], True, 12, 1),
    ("inject_up_r0_a7", ["+inject=5:7:4"], True, 7, 1),
    ("inject_last_read", ["+inject=5:15:0"], True, 15, 1),
    ("first_miss_holds", ["+inject=1:9:3,4:3:0"], True, 9, 1),
    ("late_q_inject", ["+access_ns=20", "+inject=4:10:11"], True, 10, 1),
    ("q_after_fall", ["+access_ns=30"], True, 0, 1),
]


def progress(message):
    print(f"bist_sim: {message}", file=sys.stderr, flush=True)


def stop(message):
    progress(f"ERROR {message}")
    sys.exit(1)


def run(command, log_path):
    """Run a tool, copy its output to a log and to stderr, return its text."""
    lines = []
    with open(log_path, "w") as log, subprocess.Popen(
            command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True) as process:
        for line in process.stdout:
            log.write(line)
            lines.append(line)
            print(f"  {line.rstrip()}", file=sys.stderr, flush=True)
    if process.returncode != 0:
        stop(f"{command[0]} exited with {process.returncode}, see {log_path}")
    return "".join(lines)


def main():
    # Check the tools
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} is not on PATH")
    BUILD.mkdir(parents=True, exist_ok=True)

    # Build both testbenches
    benches = {
        "march": [ROOT / "tb" / "rhovell_macro_model.sv", ROOT / "tb" / "rhovell_bist_tb.sv", RTL],
        "reset": [ROOT / "tb" / "rhovell_bist_reset_tb.sv", RTL],
    }
    for name, sources in benches.items():
        progress(f"building {name} testbench")
        image = BUILD / f"{name}.vvp"
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(path) for path in sources],
            BUILD / f"{name}_build.log")
        if not image.exists():
            stop(f"iverilog wrote no {image}")

    failures = 0
    unknown_outputs = 0

    # Run the March C- cases
    for name, plusargs, expect_fail, expect_address, runs in MARCH_CASES:
        progress(f"case {name}")
        arguments = [f"+case={name}", f"+runs={runs}", f"+expect_fail={int(expect_fail)}",
                     f"+expect_addr={expect_address}"] + plusargs
        text = run(["vvp", "-n", str(BUILD / "march.vvp")] + arguments, BUILD / f"{name}.log")
        try:
            summary = bist_report.parse_summary(text)
            misses = bist_report.march_misses(summary, expect_fail, expect_address,
                                              OPERATIONS * runs)
        except bist_report.ReportError as error:
            stop(f"case {name}: {error}")
        unknown_outputs += summary["unknown"]
        if misses:
            failures += 1
            progress(f"case {name} FAILED: {'; '.join(misses)}")
        else:
            progress(f"case {name} passed")

    # Run the reset test
    progress("case reset")
    text = run(["vvp", "-n", str(BUILD / "reset.vvp"), "+seed=1"], BUILD / "reset.log")
    try:
        summary = bist_report.parse_summary(text)
        misses = bist_report.reset_misses(summary)
    except bist_report.ReportError as error:
        stop(f"reset: {error}")
    unknown_outputs += summary["unknown"]
    if misses:
        failures += 1
        progress(f"reset FAILED: {'; '.join(misses)}")
    else:
        progress(f"reset passed, {summary['checks']} checks")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    main()
