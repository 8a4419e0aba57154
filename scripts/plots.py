#!/usr/bin/env python3
"""Rhovell datasheet plots"""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rhovell.array import supply_level  # noqa: E402
from rhovell.measure import MeasurementError, crossings, read_wrdata  # noqa: E402

# Plots are drawn outside CI, so matplotlib is loaded only when one is drawn.
plt = None

CORNERS = ("tt", "ss", "sf", "fs", "ff")
CORNER_TEMPERATURES = {"tt": 27, "ss": -40, "sf": -40, "fs": 125, "ff": 125}
SIZE = (5.2, 3.4)
DPI = 100
ACCESS_LIMIT_NS = 20.0
WM_LIMIT_MV = 50.0


class PlotError(RuntimeError):
    """A plot whose inputs are missing or unreadable."""


def figure_value(path, name):
    """A 'name = number' line of a bench log."""
    if not path.is_file():
        raise PlotError(f"{path}: no such log")
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text(), re.MULTILINE)
    if not match:
        raise PlotError(f"{path}: no {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        value = float("nan")
    if not np.isfinite(value):
        raise PlotError(f"{path}: {name} is {match.group(1)!r}")
    return value


def bench_stop(path):
    """The error line of a checkerboard run that stopped, or None if it ran."""
    if not path.is_file():
        raise PlotError(f"{path}: no such log")
    match = re.search(r"^trimmed_array: ERROR (.+)$", path.read_text(), re.MULTILINE)
    return match.group(1).strip() if match else None


def load_matplotlib():
    global plt
    if plt is None:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot
        plt = matplotlib.pyplot


# output hold after the next CLK rise

def q_hold(time, clock, outputs):
    """Earliest Q crossing of half supply after any CLK rise, before the CLK fall that follows, in s."""
    if len(outputs) == 0:
        raise MeasurementError("no outputs")
    half = supply_level(np.asarray(clock, dtype=float)) / 2
    rises = crossings(time, clock, half, 1)
    falls = crossings(time, clock, half, -1)
    edges = np.sort(np.concatenate([crossings(time, values, half, direction)
                                    for values in outputs for direction in (1, -1)]))

    earliest = None
    for rise in rises:
        after = falls[falls > rise]
        end = after[0] if after.size else time[-1]
        moved = edges[(edges > rise) & (edges < end)]
        if moved.size:
            delay = moved[0] - rise
            earliest = delay if earliest is None else min(earliest, delay)
    if earliest is None:
        raise MeasurementError("Q never moved after a CLK rise")
    return earliest


def caption(axes, text):
    axes.figure.text(0.01, 0.01, text, fontsize=6.5, color="0.35", ha="left", va="bottom")


def new_figure(size=SIZE):
    load_matplotlib()
    return plt.subplots(figsize=size)


def save(figure, path):
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


# read access against supply

def access_points(spec):
    """{corner: [(vdd, access in ns, Q hold in ns)]} of every checkerboard run."""
    names = ["time", "v(clk)"] + [f"v(q{bit})" for bit in range(16)]
    points = {}
    for corner in CORNERS:
        for folder in sorted((spec / "trimmed_array").glob(f"{corner}*")):
            name = folder.name
            if name == corner:
                vdd = 1.2
            else:
                match = re.fullmatch(rf"{corner}_vdd_([0-9.]+)", name)
                if not match:
                    continue
                vdd = float(match.group(1))
            stop = bench_stop(folder / "command.log")
            if stop:
                print(f"plots: {name}: not plotted, the bench stopped ({stop})")
                continue
            access = figure_value(folder / "command.log", "t_access_ns")
            waves = read_wrdata(folder / "trimmed_array_waves.txt", names)
            hold = 1e9 * q_hold(waves["time"], waves["v(clk)"], [waves[name] for name in names[2:]])
            print(f"plots: {name}: t_access_ns = {access:.3f}, t_q_hold_ns = {hold:.3f}")
            points.setdefault(corner, []).append((vdd, access, hold))
    if not points:
        raise PlotError(f"{spec}: no trimmed_array runs")
    return {corner: sorted(values) for corner, values in points.items()}


def plot_access(spec, path, label):
    points = access_points(spec)
    figure, axes = new_figure()
    for corner, values in points.items():
        vdd, access, hold = zip(*values)
        line, = axes.plot(vdd, access, marker="o", markersize=3, label=f"{corner}, {CORNER_TEMPERATURES[corner]} C")
        axes.plot(vdd, hold, marker="x", markersize=3, linestyle=":", color=line.get_color())
    axes.axhline(ACCESS_LIMIT_NS, color="0.4", linestyle="--", linewidth=0.8)
    axes.text(1.3, ACCESS_LIMIT_NS * 1.1, "limit at 0.75 V", fontsize=7, ha="right", color="0.3")
    axes.set_yscale("log")
    axes.set_ylim(top=3 * ACCESS_LIMIT_NS)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("CLK rise to Q (ns)")
    axes.set_title("Read access (solid) and Q hold after the next CLK rise (dotted)", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    caption(axes, f"{label}. Extracted core, the model's code.")
    save(figure, path)


# write margin distribution

def plot_write_margin(spec, path, label):
    logs = sorted((spec / "wm").glob("ss_code_3_temp_-40_vdd_0.75_sample_*/post.log"))
    if not logs:
        raise PlotError(f"{spec}: no write-margin samples at ss, -40 C, 0.75 V, code 3")
    margins = np.array([figure_value(log, "wm_mv") for log in logs])
    mean, sigma = margins.mean(), margins.std(ddof=1)

    figure, axes = new_figure()
    axes.hist(margins, bins=16, color="tab:blue", alpha=0.75)
    for value, style, text in ((mean, "-", "mean"), (mean - 4 * sigma, ":", "mean - 4 sigma"),
                               (WM_LIMIT_MV, "--", "limit")):
        axes.axvline(value, color="0.2", linestyle=style, linewidth=0.9)
        axes.text(value, axes.get_ylim()[1] * 0.95, f" {text}\n {value:.1f} mV", fontsize=7, va="top")
    axes.set_xlabel("write margin (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Write margin, ss, -40 C, 0.75 V, code 3, {margins.size} samples", fontsize=9)
    axes.set_xlim(0, max(margins.max() + 20, 200))
    caption(axes, f"{label}. Schematic column with extracted wire loads, fixed-seed mismatch.")
    save(figure, path)


# butterfly curve

def plot_butterfly(point, path, label):
    q_to_qb = read_wrdata(point / "hsnm_q_to_qb.txt", ["v-sweep", "v(xc.qb)"])
    qb_to_q = read_wrdata(point / "hsnm_qb_to_q.txt", ["v-sweep", "v(xc.q)"])
    snm = figure_value(point / "post.log", "hsnm_mv") if (point / "post.log").is_file() else None

    figure, axes = new_figure((3.8, 3.8))
    axes.plot(q_to_qb["v-sweep"], q_to_qb["v(xc.qb)"], label="QB against Q")
    axes.plot(qb_to_q["v(xc.q)"], qb_to_q["v-sweep"], label="Q against QB")
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    title = "Hold butterfly, tt, 125 C, 0.75 V"
    axes.set_title(title if snm is None else f"{title}\nhold SNM {snm:.0f} mV", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(True, linewidth=0.3)
    caption(axes, f"{label}.\nSchematic bitcell, no mismatch.")
    save(figure, path)


# column supply droop

def plot_droop(point, path, label):
    figure, axes = new_figure()
    for code in range(4):
        waves = read_wrdata(point / f"droop_code{code}.txt", ["time", "v(vddc_a)", "v(vddc_b)"])
        time = 1e9 * waves["time"]
        line, = axes.plot(time, waves["v(vddc_a)"], label=f"code {code}", linewidth=1.0)
        axes.plot(time, waves["v(vddc_b)"], color=line.get_color(), linestyle=":", linewidth=1.0)
    axes.set_xlabel("time (ns), CLK rises at 2 ns")
    axes.set_ylabel("VDDC (V)")
    match = re.fullmatch(r"(\w+?)_temp_([-0-9.]+)_vdd_([0-9.]+)", point.name)
    where = f"{match.group(1)}, {match.group(2)} C, {match.group(3)} V" if match else point.name
    axes.set_title(f"Column supply in a write, {where}", fontsize=9)
    axes.legend(fontsize=7, title="solid: all-0 column, dotted: all-1", title_fontsize=7)
    axes.grid(True, linewidth=0.3)
    caption(axes, f"{label}. Schematic column with extracted wire loads.")
    save(figure, path)


# minimum supply per code

def plot_shmoo(shmoo_by_corner, path, label, target=0.75):
    """Model's minimum supply of each code at each corner, from {corner: {code: vmin in V or None}}."""
    figure, axes = new_figure()
    for corner, shmoo in shmoo_by_corner.items():
        codes = sorted(int(code) for code in shmoo)
        vmin = [shmoo.get(code, shmoo.get(str(code))) for code in codes]
        axes.plot(codes, [np.nan if value is None else value for value in vmin], marker="o", markersize=3,
                  label=corner)
    axes.axhline(target, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(4))
    axes.set_xlabel("assist code")
    axes.set_ylabel("minimum supply (V)")
    axes.set_title("Minimum supply per assist code, -40 to 125 C", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    caption(axes, f"{label}. Model.")
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet plots into doc/")
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/rhovell",
                        help="run folder of a whole signoff run of signoff/rhovell.toml")
    parser.add_argument("--label", help="name of that run on the plots")
    parser.add_argument("--butterfly", type=Path,
                        default=ROOT / "build/signoff/rhovell.sim.hsnm/spec/hsnm/tt_temp_125.0_vdd_0.75",
                        help="run folder of one nominal hsnm point")
    parser.add_argument("--butterfly-label", default="signoff sim hsnm at tt, 125 C, 0.75 V")
    parser.add_argument("--droop-point", default="ss_temp_-40_vdd_0.75")
    parser.add_argument("--shmoo", type=Path, help="JSON of {corner: {code: vmin}} from the model")
    parser.add_argument("--shmoo-label", default="Model shmoo", help="name of the model's run on the shmoo plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args(argv)

    spec = options.run / "spec"
    label = options.label or f"Run in {options.run}"
    jobs = [
        ("read access", lambda: plot_access(spec, options.out / "rhovell_access.png", label)),
        ("write margin", lambda: plot_write_margin(spec, options.out / "rhovell_write_margin.png", label)),
        ("butterfly", lambda: plot_butterfly(options.butterfly, options.out / "rhovell_butterfly.png",
                                             options.butterfly_label)),
        ("droop", lambda: plot_droop(spec / "droop" / options.droop_point, options.out / "rhovell_droop.png",
                                     label)),
    ]
    if options.shmoo:
        jobs.append(("shmoo", lambda: plot_shmoo(json.loads(options.shmoo.read_text()),
                                                 options.out / "rhovell_shmoo.png", options.shmoo_label)))

    # draw each plot, and name every one that could not be drawn
    missed = []
    for name, job in jobs:
        print(f"plots: {name}")
        try:
            job()
        except (PlotError, MeasurementError, OSError, ValueError) as error:
            print(f"plots: {name} not drawn ({error})")
            missed.append(name)
    if missed:
        print(f"plots: FAIL, not drawn: {', '.join(missed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
