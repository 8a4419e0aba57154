"""Rhovell margin model"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rhovell.measure import MeasurementError, butterfly_snm, crossings, read_wrdata, window_end_droop

SIGMA_FIT = Path(__file__).resolve().parent / "sigma_fit.json"

TEMPERATURES = (-40.0, 27.0, 125.0)
CODES = (0, 1, 2, 3)
BITCELL_DEVICES = ("PU0", "PU1", "PD0", "PD1", "PG0", "PG1", "RPD", "RPG")
DRIVER_DEVICES = ("NBL", "PBL")
ROWS = 16

# kit mismatch, sigma(VT) = A / sqrt(W L)
MISMATCH_MV_UM = {"nmos": 3.9, "pmos": 2.2}

# code rule
WM_FLOOR_MV = 50.0
SIGMAS = 4.0
WINDOW_SLACK_MIN = 5e-9
SHMOO_STEP = 0.01
SHMOO_RANGE = (0.55, 1.00)
MECHANISMS = ("write", "hold", "window", "read", "self-test")

ARRAY_MECHANISMS = MECHANISMS[:4]

# The self-test's own minimum supply. The bist_low_supply bench (the
# self-test's critical paths in transistors, ss, -40 C, the slowest logic
# corner) keeps 3.85 ns of slack at 0.66 V, and at 0.65 V its capturing flop
# no longer takes a 0. A die's corner is not known at test, so the tester's
# sweep ends here at every corner and temperature: it is the floor of each
# code's programmed minimum supply, and not a mechanism of the array.
SELF_TEST_SUPPLY = 0.66

# The array's own minimum supply is searched down to the shmoo's low end, 110 mV
# under the self-test's floor, so that the model's mechanisms can be checked
# against transistors at corners where the floor sets the programmed minimum.
ARRAY_LOW = SHMOO_RANGE[0]

# The tables reach down to a bitline level of -0.3 V, so the write margin
# scans from there, and a case that writes at no level takes it as its margin.
LEVEL_FLOOR = -0.3

# table grids, in V
# The top covers the highest supply of the specification, 1.32 V, so the
# model judges every supply that the checkerboard runs at on its own tables.
GRID_HIGH = 1.35
DRAIN_LOW, DRAIN_STEP = LEVEL_FLOOR, 0.05
GATE_LOW, GATE_STEP = 0.0, 0.025
SUPPLY_LOW = 0.3

# The bias planes take the pass gates' and the driver's source from the floor
# to the top of the grid. WBL starts each race at VDD, and a source clipped at
# a lower last plane lets PG0 pull Q down to that plane, which writes the
# cell at any bitline level.
BIAS_LOW, BIAS_STEP = LEVEL_FLOOR, 0.05
BIAS_COUNT = int(round((GRID_HIGH - BIAS_LOW) / BIAS_STEP)) + 1

# column wires of the redrawn core's extraction, as the column decks load them
WBL_WIRE = 11e-15
WBLB_WIRE = 14.5e-15
RBL_WIRE = 11e-15
VDDC_WIRE = 17.4e-15

# The column transient runs 2 ns past CLK fall (27 ns at the input), so the
# window's slack to the buffered fall is measured at the lowest supplies too.
ASSIST_STOP = 29e-9

# Currents are interpolated along the gate as asinh(I / 1 pA), which is near
# logarithmic in subthreshold, so a 25 mV gate step stays accurate through the
# exponential part of the curves. Along drain and bias they are interpolated
# as they are, which keeps the linear region right where the current changes sign.
CURRENT_SCALE = 1e-12

# integration step of the write race, and its run past the transient
TIME_STEP = 25e-12
SETTLE = 5e-9
RESOLVED = 0.8

VT_STEP = 0.01

# write margin scans, in V: the nominal bracket, then every case around it
COARSE_STEP = 0.01
FINE_SPAN = 0.02
FINE_STEP = 0.0005
WRITE_DEVICES = ("PU0", "PD0", "PG0", "PU1", "PD1", "PG1")
HOLD_DEVICES = ("PU0", "PD0", "PU1", "PD1")


class ModelError(RuntimeError):
    """A block simulation that failed or gave output the model cannot use."""


class WindowOpen(MeasurementError):
    """The write is still open at the end of the column transient."""


# netlist

def subcircuit_sizes(netlist_text, name, devices):
    """W and L in um of the named devices of a subcircuit, keyed by instance name without X."""
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", netlist_text, re.S | re.M | re.I)
    if not match:
        raise ModelError(f"no {name} subcircuit in the netlist")
    sizes = {}
    for line in match.group(0).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        kind = next((word for word in fields if word.startswith("sg13_lv_")), None)
        width = re.search(r"\bw=([0-9.eE+-]+)u", line)
        length = re.search(r"\bl=([0-9.eE+-]+)u", line)
        if kind is None or not width or not length:
            raise ModelError(f"{name} line without kind, w or l: {line!r}")
        sizes[fields[0][1:].upper()] = {
            "kind": kind.replace("sg13_lv_", ""),
            "w": float(width.group(1)),
            "l": float(length.group(1)),
        }
    missing = [device for device in devices if device not in sizes]
    if missing:
        raise ModelError(f"{name} devices missing from the netlist: {missing}")
    return {device: sizes[device] for device in devices}


def bitcell_sizes(netlist_text):
    """W and L in um of every bitcell device."""
    return subcircuit_sizes(netlist_text, "rhovell_bitcell", BITCELL_DEVICES)


def driver_sizes(netlist_text):
    """W and L in um of the write driver's WBL devices."""
    return subcircuit_sizes(netlist_text, "rhovell_wdrv", DRIVER_DEVICES)


def sigma_vt(size):
    """Standard deviation of a device's threshold, in V."""
    return MISMATCH_MV_UM[size["kind"]] * 1e-3 / math.sqrt(size["w"] * size["l"])


# current tables

@dataclass
class CurrentTable:
    """Drain current on a regular (bias, gate, drain) grid.

    For the pull-up the bias is its source (VDDC), for the pass gate its
    source (the bitline level), and the pull-down has a single bias plane.
    The current is positive in the direction the device pulls its drain:
    up for the pull-up, down for the nMOS devices.
    """

    bias: np.ndarray
    gate: np.ndarray
    drain: np.ndarray
    current: np.ndarray

    @staticmethod
    def _index(axis, value):
        if axis.size == 1:
            return np.zeros_like(value, dtype=int), np.zeros_like(value, dtype=float)
        step = axis[1] - axis[0]
        position = np.clip((value - axis[0]) / step, 0.0, axis.size - 1 - 1e-9)
        index = np.floor(position).astype(int)
        return index, position - index

    def __call__(self, gate, drain, bias=0.0):
        gate, drain, bias = np.asarray(gate, float), np.asarray(drain, float), np.asarray(bias, float)
        shape = np.broadcast_shapes(gate.shape, drain.shape, bias.shape)
        ib, fb = self._index(self.bias, bias)
        ig, fg = self._index(self.gate, gate)
        idr, fd = self._index(self.drain, drain)

        # The write race calls this about a million times a run, so the eight
        # corners are gathered from the flat table in one index operation each.
        table = self.current.reshape(-1)
        drains = self.drain.size
        row = self.gate.size * drains
        corner = (ib * self.gate.size + ig) * drains + idr
        bias_step = row if self.bias.size > 1 else 0

        # bilinear in bias and drain on both gate neighbours
        planes = []
        for dg in (0, drains):
            plane = np.zeros(shape)
            for db, wb in ((0, 1 - fb), (bias_step, fb)):
                for dd, wd in ((0, 1 - fd), (1, fd)):
                    plane += wb * wd * table[corner + (db + dg + dd)]
            planes.append(np.arcsinh(plane / CURRENT_SCALE))

        # near-logarithmic along the gate
        return CURRENT_SCALE * np.sinh((1 - fg) * planes[0] + fg * planes[1])


@dataclass
class Corner:
    """Block simulations of one corner at one temperature."""

    temperature: float
    pull_up: CurrentTable
    pull_down: CurrentTable
    pass_gate: CurrentTable
    driver: CurrentTable
    read_drain: np.ndarray
    read_current: np.ndarray
    c_q: float
    c_qb: float
    c_m: float
    c_wq: float
    c_wqb: float
    c_wbl: float
    c_rbl: float
    # column transient per code
    time: dict = field(default_factory=dict)
    vddc_ones: dict = field(default_factory=dict)
    vddc_zeros: dict = field(default_factory=dict)
    wwl: dict = field(default_factory=dict)
    hdr: dict = field(default_factory=dict)
    pdp: dict = field(default_factory=dict)
    drive: dict = field(default_factory=dict)
    clock: np.ndarray = None
    supply_simulated: float = 0.0
    # read path, RBL swept from 0 to the supply
    sense_rbl: np.ndarray = None
    sense_out: np.ndarray = None
    keeper_current: np.ndarray = None
    c_sense: float = 0.0


@dataclass
class Parameters:
    """Everything the margins are computed from, at one process corner."""

    corner: str
    supply: float
    sizes: dict
    factors: dict
    temperatures: dict
    # runs the all-0 column of a code that the first transient left out
    zeros_loader: object = None

    def load_zeros(self, code):
        if all(code in corner.vddc_zeros for corner in self.temperatures.values()):
            return
        if self.zeros_loader is None:
            raise ModelError(f"no all-0 column transient at code {code}")
        self.zeros_loader(code)


# device currents with a threshold shift

def pmos_current(table, gate, drain, source, shift=0.0):
    """Pull-up current from VDDC into the drain; shift raises |VT|."""
    return table(gate + shift, drain, source)


def nmos_current(table, gate, drain, source=0.0, shift=0.0):
    """nMOS current out of the drain; shift raises VT."""
    return table(gate - shift, drain, source)


# inverter curve

def inverter_output(corner, vin, vddc, shift_up=0.0, shift_down=0.0, iterations=40):
    """Output of a cell inverter at input vin, by bisection on I_PU = I_PD."""
    vin, vddc = np.broadcast_arrays(np.asarray(vin, float), np.asarray(vddc, float))
    low = np.zeros(vin.shape)
    high = vddc.copy()
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        excess = (pmos_current(corner.pull_up, vin, middle, vddc, shift_up)
                  - nmos_current(corner.pull_down, vin, middle, 0.0, shift_down))
        low = np.where(excess > 0, middle, low)
        high = np.where(excess > 0, high, middle)
    return 0.5 * (low + high)


# write race

def write_window(time, wwl, supply):
    """WWL rise and fall through half the supply, the first pulse."""
    rises = crossings(time, wwl, supply / 2, 1)
    falls = crossings(time, wwl, supply / 2, -1)
    if not rises.size:
        raise MeasurementError("WWL never rises")
    falls = falls[falls > rises[0]]
    if not falls.size:
        raise WindowOpen("WWL never falls after its rise")
    return float(rises[0]), float(falls[0])


def window_slack(time, clock, hdr, wwl, supply):
    """First CLK fall after the write minus the headers' return, in s.

    A write still open at the end of the transient (the headers still off,
    or WWL still high) gives minus infinity: a failing window at that
    supply, not an error, even where the slowed clock buffer has not yet
    fallen either. Headers that come back on with no WWL pulse, or before a
    CLK fall that the transient holds, are an error.
    """
    half = supply / 2
    header_offs = crossings(time, hdr, half, 1)
    if not header_offs.size:
        raise MeasurementError("HDR never rises: no write window")
    returns = crossings(time, hdr, half, -1)
    returns = returns[returns > header_offs[0]]
    if not returns.size:
        return -math.inf
    try:
        write_window(time, wwl, supply)
    except WindowOpen:
        return -math.inf
    falls = crossings(time, clock, half, -1)
    falls = falls[falls > header_offs[0]]
    if not falls.size:
        raise MeasurementError("the column transient ends before CLK falls")
    return float(falls[0] - returns[0])


def race_start(time, wwl, drive, supply):
    """First instant at which either WWL or the WBL pull-down's gate has left ground."""
    starts = []
    for wave in (wwl, drive):
        risen = np.flatnonzero(np.asarray(wave) > 0.05 * supply)
        if not risen.size:
            raise MeasurementError("WWL or the write driver's gate never rises")
        starts.append(float(time[risen[0]]))
    return min(starts)


def stable_step(corner, supply):
    """Largest step of the midpoint rule that still damps the fastest node.

    The rule is stable below two time constants of a node, taken here from
    the fully-on conductances on Q and on WBL. It keeps 10 % in hand.
    """
    probe = 0.01

    def conductance(table):
        return float(table(supply, probe, 0.0) - table(supply, 0.0, 0.0)) / probe

    pass_gate, pull_down, driver = (conductance(corner.pass_gate), conductance(corner.pull_down),
                                    conductance(corner.driver))
    if not (pass_gate > 0 and driver > 0 and pull_down >= 0):
        raise ModelError("device tables give no on-conductance")
    shortest = min(min(corner.c_q, corner.c_qb) / (pass_gate + pull_down), corner.c_wbl / (driver + pass_gate))
    return 1.8 * shortest


def write_race(corner, time, vddc, wwl, drive, supply, levels, shifts=None):
    """Q minus QB at the end of the run, per level; negative where the write landed.

    The storage nodes and WBL follow the devices' own currents with VDDC(t),
    WWL(t) and the WBL pull-down's gate GL(t) from the column transient:
    C_Q dQ/dt - C_M dQB/dt - C_WQ dWWL/dt = I_PU0(QB) - I_PG0(Q to WBL) - I_PD0(QB),
    C_QB dQB/dt - C_M dQ/dt - C_WQB dWWL/dt = I_PU1(Q) + I_PG1(WBLB at VDD) - I_PD1(Q),
    C_WBL dWBL/dt = I_PG0 + 15 I_PG(off, from a stored 1) - I_NBL(GL, WBL to the level),
    from the first rise of GL or WWL until SETTLE after the transient ends,
    with its last values held, so a write left near the metastable point has
    resolved. levels has shape (cases, n); shifts maps each device of
    WRITE_DEVICES to an array of shape (cases, 1).

    WBL starts at VDD, where the driver's pull-up has held it. With its
    source at a level of a few hundred mV, NBL is left with little overdrive
    and a raised threshold, so WBL is still well above the level when WWL
    rises, most of all at the high levels of a deep droop.
    """
    levels = np.atleast_2d(np.asarray(levels, float))
    cases = levels.shape[0]
    shifts = {name: np.zeros((cases, 1)) for name in WRITE_DEVICES} | (shifts or {})
    _, fall = write_window(time, wwl, supply)
    start = race_start(time, wwl, drive, supply)
    stop = float(time[-1]) + SETTLE

    # time grid with midpoints, the step within the fastest node's time constant
    steps = max(int(math.ceil((stop - start) / min(TIME_STEP, stable_step(corner, supply)))), 1)
    instants = np.linspace(start, stop, 2 * steps + 1)
    vddc_t = np.interp(instants, time, vddc)
    wwl_t = np.interp(instants, time, wwl)
    drive_t = np.interp(instants, time, drive)
    dt = (stop - start) / steps

    wwl_slope = np.gradient(wwl_t, instants)
    determinant = corner.c_q * corner.c_qb - corner.c_m ** 2

    def slopes(q, qb, wbl, at):
        written = nmos_current(corner.pass_gate, wwl_t[at], q, wbl, shifts["PG0"])
        q_in = (pmos_current(corner.pull_up, qb, q, vddc_t[at], shifts["PU0"]) - written
                - nmos_current(corner.pull_down, qb, q, 0.0, shifts["PD0"]))
        qb_in = (pmos_current(corner.pull_up, q, qb, vddc_t[at], shifts["PU1"])
                 + nmos_current(corner.pass_gate, wwl_t[at], supply, qb, shifts["PG1"])
                 - nmos_current(corner.pull_down, q, qb, 0.0, shifts["PD1"]))
        wbl_in = (written + (ROWS - 1) * nmos_current(corner.pass_gate, 0.0, supply, wbl)
                  - nmos_current(corner.driver, drive_t[at], wbl, levels))
        q_in = q_in + corner.c_wq * wwl_slope[at]
        qb_in = qb_in + corner.c_wqb * wwl_slope[at]
        return ((corner.c_qb * q_in + corner.c_m * qb_in) / determinant,
                (corner.c_q * qb_in + corner.c_m * q_in) / determinant,
                wbl_in / corner.c_wbl)

    # midpoint rule from the held state, Q and WBL high
    q = np.full(levels.shape, vddc_t[0])
    qb = np.zeros(levels.shape)
    wbl = np.full(levels.shape, supply)
    for step in range(steps):
        dq, dqb, dwbl = slopes(q, qb, wbl, 2 * step)
        half = (q + 0.5 * dt * dq, qb + 0.5 * dt * dqb, wbl + 0.5 * dt * dwbl)
        dq, dqb, dwbl = slopes(*half, 2 * step + 1)
        q, qb, wbl = q + dt * dq, qb + dt * dqb, wbl + dt * dwbl

        # stop once WWL is down and every cell has settled on a side
        if instants[2 * step + 2] > fall and step % 20 == 0 and np.all(np.abs(q - qb) > RESOLVED * supply):
            break
    return q - qb


def highest_crossing(levels, least):
    """Highest level at which least is negative, interpolated to its zero, per row; nan if none."""
    result = np.full(levels.shape[0], np.nan)
    for case in range(levels.shape[0]):
        passing = np.flatnonzero(least[case] < 0)
        if not passing.size:
            continue
        index = passing.max()
        if index == levels.shape[1] - 1:
            result[case] = levels[case, index]
            continue
        fraction = least[case, index] / (least[case, index] - least[case, index + 1])
        result[case] = levels[case, index] + fraction * (levels[case, index + 1] - levels[case, index])
    return result


def check_supply(corner, supply):
    """Refuse a supply that the corner's block simulations were not run at."""
    if not math.isclose(supply, corner.supply_simulated, rel_tol=0.0, abs_tol=1e-9):
        raise ModelError(f"characterised at {corner.supply_simulated:g} V, not at {supply:g} V")


def write_margin(corner, code, supply, shifts=None, cases=1):
    """Highest bitline level, in V, at which the write still lands, per case.

    The nominal case is bracketed on a 10 mV scan, and every case is then
    solved on a 0.5 mV scan within 20 mV of that bracket, because VT shifts
    move the margin by a few mV only.
    """
    check_supply(corner, supply)
    time, vddc, wwl, drive = corner.time[code], corner.vddc_ones[code], corner.wwl[code], corner.drive[code]

    # bracket of the nominal cell
    coarse = np.append(np.arange(LEVEL_FLOOR, supply - 1e-9, COARSE_STEP), supply)[None, :]
    least = write_race(corner, time, vddc, wwl, drive, supply, coarse)
    nominal = highest_crossing(coarse, least)[0]
    if math.isnan(nominal):
        return np.full(cases, LEVEL_FLOOR)

    # A cell that writes with its bitline still at VDD, from the high side
    # alone at deep droop, has no margin to find below the supply.
    if nominal >= supply:
        return np.full(cases, supply)

    # Every case near it, on a fine scan. The race ends settled on one side,
    # so its end state is nearly binary in the level and the margin is
    # quantised to the scan step. The step is kept fine enough for the VT
    # slopes that the sigma takes from 10 mV shifts.
    # Like the bracket, the scan ends at the supply, where a case that still
    # writes gets a margin equal to the supply.
    result, astray = fine_margins(corner, code, supply, shifts, np.full(cases, nominal))
    # A case that a shift moves out of the span, where the margin is steep
    # near the supply, is bracketed on its own coarse scan and solved again.
    if np.any(astray):
        index = np.flatnonzero(astray)
        own = {name: np.asarray(value)[index] for name, value in (shifts or {}).items()}
        coarse_cases = np.tile(coarse, (index.size, 1))
        brackets = highest_crossing(coarse_cases, write_race(corner, time, vddc, wwl, drive, supply,
                                                             coarse_cases, own))
        writes = ~np.isnan(brackets)
        result[index[~writes]] = LEVEL_FLOOR
        if np.any(writes):
            own = {name: value[writes] for name, value in own.items()}
            again, still = fine_margins(corner, code, supply, own, brackets[writes])
            if np.any(still):
                raise ModelError(f"write margin outside its bracket around {nominal:.3f} V at code {code}")
            result[index[writes]] = again
    return result


def fine_margins(corner, code, supply, shifts, centres):
    """Each case's margin on a 0.5 mV scan within 20 mV of its centre, ending at the supply.

    Returns the margins and the cases left unsolved: those that do not write at
    the scan's bottom, or still write at a top that is under the supply.
    """
    time, vddc, wwl, drive = corner.time[code], corner.vddc_ones[code], corner.wwl[code], corner.drive[code]
    steps = np.arange(-FINE_SPAN, FINE_SPAN + 1e-9, FINE_STEP)
    fine = np.minimum(centres[:, None] + steps[None, :], supply)
    result = highest_crossing(fine, write_race(corner, time, vddc, wwl, drive, supply, fine, shifts))
    top = fine[:, -1]
    at_top = result >= top - 1e-12
    result[at_top & (top >= supply - 1e-12)] = supply
    return result, np.isnan(result) | (at_top & (top < supply - 1e-12))


# hold margin

def hold_snm(corner, vddc, shifts=None):
    """Seevinck's hold SNM, in V, of the cell at column supply vddc."""
    shifts = shifts or {}
    vin = np.linspace(0.0, vddc, 151)
    q_to_qb = inverter_output(corner, vin, vddc, shifts.get("PU1", 0.0), shifts.get("PD1", 0.0))
    qb_to_q = inverter_output(corner, vin, vddc, shifts.get("PU0", 0.0), shifts.get("PD0", 0.0))

    # Drop the few mV of ripple that interpolating between VDDC planes leaves
    # near the top rail. It would otherwise be refused as a rising output.
    q_to_qb = np.minimum.accumulate(q_to_qb)
    qb_to_q = np.minimum.accumulate(qb_to_q)
    return butterfly_snm(vin, q_to_qb, vin, qb_to_q).worst


# read swing

def rbl_swing(corner, supply, duration):
    """RBL fall after duration, in V, from the read stack's current at full RBL."""
    current = float(np.interp(supply, corner.read_drain, corner.read_current))
    return current * duration / corner.c_rbl


def sense_trip(corner, supply):
    """RBL level at which the sense output crosses half the supply, in V."""
    trips = crossings(corner.sense_rbl, corner.sense_out, supply / 2, -1)
    if trips.size != 1:
        raise ModelError(f"the sense output crosses half the supply {trips.size} times over the RBL sweep")
    return float(trips[0])


def read_time(corner, supply, points=400):
    """Time for one read stack to pull RBL from the supply to the sense trip, in s.

    C_RBL dV/dt = -(I_read(V) - I_keeper(V)), with C_RBL the bitline's and the
    read path's input. Infinite where the half-keeper holds RBL above the trip.
    """
    trip = sense_trip(corner, supply)
    level = np.linspace(trip, supply, points)
    net = (np.interp(level, corner.read_drain, corner.read_current)
           - np.interp(level, corner.sense_rbl, corner.keeper_current))
    if np.any(net <= 0):
        return math.inf
    integrand = (corner.c_rbl + corner.c_sense) / net
    return float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(level)))


def read_slack(corner, supply):
    """CLK fall minus the sense trip of a discharging read, in s.

    The read starts at the write's WWL rise. A read's RWL rises earlier,
    because it skips the bitline setup that the write waits for.
    """
    check_supply(corner, supply)
    time = corner.time[0]
    rise = crossings(time, corner.wwl[0], supply / 2, 1)
    falls = crossings(time, corner.clock, supply / 2, -1)
    if not rise.size:
        raise MeasurementError("WWL never rises")
    falls = falls[falls > rise[0]]
    if not falls.size:
        raise MeasurementError("the column transient ends before CLK falls")
    return float(falls[0] - rise[0] - read_time(corner, supply))


# sigma from sensitivities

def sensitivity_sigma(margin, sizes, devices):
    """sqrt(sum((dM/dVT_i sigma_i)^2)) with margin(shifts) -> value, shifts of VT_STEP."""
    nominal = margin({})
    total = 0.0
    for device in devices:
        derivative = (margin({device: VT_STEP}) - nominal) / VT_STEP
        total += (derivative * sigma_vt(sizes[device])) ** 2
    return nominal, math.sqrt(total)


def write_statistics(corner, code, supply, sizes):
    """WM and its raw sigma, in V, from one batch of perturbed races.

    The sensitivities are central differences. Near the lowest supplies the
    margin bends within one VT step (at ss, -40 C, 0.71 V, code 0 the PG0
    slope is -0.56 above and -1.03 below the nominal), and a one-sided
    difference then takes whichever branch it lands on.
    """
    count = len(WRITE_DEVICES)
    cases = 1 + 2 * count
    shifts = {}
    for index, device in enumerate(WRITE_DEVICES):
        column = np.zeros((cases, 1))
        column[1 + index, 0] = VT_STEP
        column[1 + count + index, 0] = -VT_STEP
        shifts[device] = column
    margins = write_margin(corner, code, supply, shifts, cases)
    total = sum(((margins[1 + index] - margins[1 + count + index]) / (2 * VT_STEP) * sigma_vt(sizes[device])) ** 2
                for index, device in enumerate(WRITE_DEVICES))
    return float(margins[0]), math.sqrt(total)


def hold_statistics(corner, vddc, sizes):
    """Hold SNM and its raw sigma, in V."""
    return sensitivity_sigma(lambda shifts: hold_snm(corner, vddc, shifts), sizes, HOLD_DEVICES)


def droop_end(corner, code):
    """VDDC at PDP's fall, as a fraction of the simulated supply, the deeper of both patterns."""
    return min(1 - window_end_droop(corner.time[code], vddc[code], corner.pdp[code], corner.supply_simulated)
               for vddc in (corner.vddc_zeros, corner.vddc_ones))


# margins and the code rule

def wm_sigma_factor(factors, code):
    """Sigma factor of a code's write margin, raised by the standard error of the sigma it was fitted to.

    A sigma measured on n samples is uncertain by about 1 / sqrt(2 (n - 1))
    of itself (13 % at 32 samples), so the rule takes the fitted factor that
    much higher. A factor given without a sample count is taken as it is.
    """
    try:
        factor = float(factors["wm"][code])
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"no write-margin sigma factor for code {code}") from None
    samples = (factors.get("wm_samples") or {}).get(code)
    if samples is None:
        return factor
    return factor * (1 + 1 / math.sqrt(2 * (samples - 1)))


@dataclass(frozen=True)
class Judgement:
    """Figures of one code at one supply and temperature: margins in mV, slacks in ns."""

    supply: float
    window_slack: float
    read_slack: float
    wm: float = math.nan
    wm_sigma: float = math.nan
    snm: float = math.nan
    snm_sigma: float = math.nan

    def failing(self):
        """Mechanisms of the array that fail, in the order of MECHANISMS.

        Write, hold and read are not judged while the write is still open at
        the end of the transient, because the column transient then has
        neither a window end nor a word-line rise to read them from. The
        self-test's floor is not judged here: it bounds the programmed
        minimum supply (programmed_minimums), not the code at a supply.
        """
        failed = set()
        if math.isfinite(self.window_slack):
            if not self.wm - SIGMAS * self.wm_sigma >= WM_FLOOR_MV:
                failed.add("write")
            if not self.snm - SIGMAS * self.snm_sigma > 0:
                failed.add("hold")
            if not self.read_slack >= 0:
                failed.add("read")
        if not self.window_slack >= 1e9 * WINDOW_SLACK_MIN:
            failed.add("window")
        return tuple(mechanism for mechanism in MECHANISMS if mechanism in failed)


TIMING = ("window", "read")


def timing_judgement(parameters, code, temperature):
    """The window and read figures alone, which take no write race."""
    corner = parameters.temperatures[temperature]
    supply = parameters.supply
    window = window_slack(corner.time[code], corner.clock, corner.hdr[code], corner.wwl[code], supply)
    if window == -math.inf:
        return Judgement(supply, window, math.nan)
    read = read_slack(corner, supply)
    if math.isnan(window) or math.isnan(read):
        raise ModelError(f"window or read slack is not a number at {supply:g} V, {temperature:g} C")
    return Judgement(supply, 1e9 * window, 1e9 * read)


def judge(parameters, code, temperature):
    """Every mechanism's figures for one code at the parameters' supply and one temperature."""
    timing = timing_judgement(parameters, code, temperature)
    corner = parameters.temperatures[temperature]
    supply = parameters.supply
    if not math.isfinite(timing.window_slack):
        return timing
    parameters.load_zeros(code)
    wm, wm_sigma = write_statistics(corner, code, supply, parameters.sizes)
    vddc = supply * droop_end(corner, code)
    snm, snm_sigma = hold_statistics(corner, vddc, parameters.sizes)
    return Judgement(supply, timing.window_slack, timing.read_slack, 1e3 * wm,
                     1e3 * wm_sigma * wm_sigma_factor(parameters.factors, code),
                     1e3 * snm, 1e3 * snm_sigma * parameters.factors["hsnm"])


def code_passes(judgements):
    """Whether a code meets the rule in every one of its judgements (one a temperature)."""
    judged = 0
    for judgement in judgements:
        judged += 1
        if judgement.failing():
            return False
    if not judged:
        raise ModelError("no temperatures to judge a code on")
    return True


def smallest_passing(verdicts):
    """Smallest code whose verdict is true, from a {code: bool} map, or None."""
    passing = [code for code, verdict in verdicts.items() if verdict]
    return min(passing) if passing else None


def rule_holds(parameters, code):
    return code_passes(judge(parameters, code, temperature) for temperature in parameters.temperatures)


def select_code(parameters, supply=None):
    """Smallest assist code that meets the rule at the parameters' supply, or None."""
    if supply is not None and not math.isclose(supply, parameters.supply, rel_tol=0.0, abs_tol=1e-9):
        raise ModelError(f"characterised at {parameters.supply:g} V, not at {supply:g} V")
    verdicts = {}
    for code in CODES:
        verdicts[code] = rule_holds(parameters, code)
        if verdicts[code]:
            break
    return smallest_passing(verdicts)


class Supplies:
    """One corner characterised at each supply that is judged, each supply once."""

    def __init__(self, characterise_at, temperatures=TEMPERATURES):
        self.characterise_at = characterise_at
        self.temperatures = tuple(temperatures)
        self.parameters = {}
        self.judgements = {}
        self.margins = {}

    def at(self, supply):
        key = round(float(supply), 6)
        if key not in self.parameters:
            parameters = self.characterise_at(key)
            if not math.isclose(parameters.supply, key, rel_tol=0.0, abs_tol=1e-9):
                raise ModelError(f"asked for {key:g} V, characterised at {parameters.supply:g} V")
            self.parameters[key] = parameters
        return self.parameters[key]

    def judge(self, code, supply, temperature):
        key = (round(float(supply), 6), code, float(temperature))
        if key not in self.judgements:
            self.judgements[key] = judge(self.at(supply), code, temperature)
        return self.judgements[key]

    def write_margin(self, code, supply, temperature):
        """Nominal write margin in mV, nan where the write is still open at the end of the transient."""
        key = (round(float(supply), 6), code, float(temperature))
        if key in self.judgements:
            return self.judgements[key].wm
        if key not in self.margins:
            parameters = self.at(supply)
            if math.isfinite(timing_judgement(parameters, code, temperature).window_slack):
                corner = parameters.temperatures[float(temperature)]
                self.margins[key] = 1e3 * float(write_margin(corner, code, parameters.supply)[0])
            else:
                self.margins[key] = math.nan
        return self.margins[key]

    def failing(self, code, supply, temperatures=None):
        """Mechanisms that fail at the supply at any of the temperatures."""
        failed = set()
        for temperature in temperatures or self.temperatures:
            failed.update(self.judge(code, supply, temperature).failing())
        return tuple(mechanism for mechanism in MECHANISMS if mechanism in failed)

    def holds(self, code, supply, temperatures=None):
        """Whether the array meets the rule at the supply at every temperature."""
        # A failing window or read fails the code before any write race is run.
        for temperature in temperatures or self.temperatures:
            timing = timing_judgement(self.at(supply), code, temperature)
            if any(mechanism in TIMING for mechanism in timing.failing()):
                return False
        return not self.failing(code, supply, temperatures)


def lowest_supply(holds, low, high, step):
    """Lowest supply of the step grid from high down at which holds() is true, or None if high fails.

    The rule is taken as monotonic in the supply, so the grid is bisected.
    """
    grid = np.round(np.arange(high, low - step / 2, -step), 6)
    if not holds(grid[0]):
        return None
    passing, failing = 0, grid.size
    while failing - passing > 1:
        middle = (passing + failing) // 2
        if holds(grid[middle]):
            passing = middle
        else:
            failing = middle
    return float(grid[passing])


def array_shmoo(supplies, low=ARRAY_LOW, high=SHMOO_RANGE[1], step=SHMOO_STEP, temperatures=None):
    """The array's own minimum supply of each code over the temperatures, in V, or None where it fails at the top."""
    return {code: lowest_supply(lambda supply, code=code: supplies.holds(code, supply, temperatures),
                                low, high, step)
            for code in CODES}


def programmed_minimums(array_minimums):
    """Each code's programmed minimum supply: the array's own, raised to the self-test's floor."""
    return {code: None if vmin is None else round(max(vmin, SELF_TEST_SUPPLY), 6)
            for code, vmin in array_minimums.items()}


def shmoo(supplies, low=ARRAY_LOW, high=SHMOO_RANGE[1], step=SHMOO_STEP, temperatures=None):
    """Programmed minimum supply of each code over the temperatures, in V, or None where the code fails at the top."""
    return programmed_minimums(array_shmoo(supplies, low, high, step, temperatures))


def shmoo_by_temperature(supplies, low=SELF_TEST_SUPPLY, high=SHMOO_RANGE[1], step=SHMOO_STEP):
    """Programmed minimum supply of each code at each temperature alone, {temperature: {code: V or None}}.

    The tester's guard band is the worst rise of these from the test temperature. A programmed
    minimum is never under the self-test's floor, so the search ends there.
    """
    return {temperature: shmoo(supplies, low, high, step, (temperature,)) for temperature in supplies.temperatures}


# weak die at the tester's pass line

def die_minimum(supplies, code, level_mv, temperature, low, high=SHMOO_RANGE[1], step=SHMOO_STEP):
    """Lowest supply of the step grid from low up at which the nominal write margin reaches level_mv, or None.

    This is the minimum supply of a die whose write driver pulls its bitline
    down only to level_mv, with the write margin taken as rising with the supply.
    """
    for supply in axis(low, high, step):
        if supplies.write_margin(code, supply, temperature) >= level_mv:
            return float(supply)
    return None


def die_shift(supplies, code, pass_line, test_temperature):
    """Worst rise over temperature, in V, of the minimum supply of a die whose write sets its test minimum at the pass line.

    The die's bitline low level is the nominal write margin at the pass line
    and the test temperature, so it passes there and fails any lower. Its
    minimum at the other temperatures is its write's alone, without the
    self-test's floor. None where it does not write at the top of the range.
    """
    level = supplies.write_margin(code, pass_line, test_temperature)
    if not level > 0:
        raise ModelError(f"code {code}: the nominal die does not write at {pass_line:g} V, {test_temperature:g} C")
    worst = 0.0
    for temperature in supplies.temperatures:
        if temperature == test_temperature:
            continue
        minimum = die_minimum(supplies, code, level, temperature, pass_line)
        if minimum is None:
            return None
        worst = max(worst, minimum - pass_line)
    return round(float(worst), 6)


def die_shifts(supplies, test_temperature, pass_lines):
    """die_shift of every code at every pass line, {code: {pass line in mV: V or None}}."""
    return {code: {int(round(1e3 * line)): die_shift(supplies, code, line, test_temperature) for line in pass_lines}
            for code in CODES}


def limiting_mechanisms(supplies, minimums, low=ARRAY_LOW, high=SHMOO_RANGE[1], step=SHMOO_STEP,
                        temperatures=None, floor=True):
    """Mechanisms that set each code's minimum supply: those failing one step below it.

    A code that fails at the top of the range is named by what fails there,
    and a code whose array passes at the bottom of the search by nothing but
    the floor. With floor, the minimums are programmed ones, and the
    self-test is named where one step below is under its floor; without it,
    they are the array's own.
    """
    result = {}
    for code, minimum in minimums.items():
        if minimum is None:
            result[code] = supplies.failing(code, high, temperatures)
            continue
        below = round(minimum - step, 6)
        names = set()
        if floor and below < SELF_TEST_SUPPLY - 1e-9:
            names.add("self-test")
        if below >= low - 1e-9:
            failed = supplies.failing(code, below, temperatures)
            if not failed and "self-test" not in names:
                raise ModelError(f"code {code} passes one step below its minimum supply {minimum:g} V")
            names.update(failed)
        result[code] = tuple(mechanism for mechanism in MECHANISMS if mechanism in names)
    return result


# block simulations

def device_line(sizes, name, drain, gate, source, body, instance=None):
    size = sizes[name]
    return (f"X{instance or name} {drain} {gate} {source} {body} "
            f"sg13_lv_{size['kind']} w={size['w']:g}u l={size['l']:g}u ng=1")


def temp_tag(temperature):
    return f"t{int(round(temperature)) + 100}"


def bias_points():
    """Pull-up source and pass-gate source of each bias plane of the tables."""
    supplies = SUPPLY_LOW + np.arange(BIAS_COUNT) * (GRID_HIGH - SUPPLY_LOW) / (BIAS_COUNT - 1)
    levels = BIAS_LOW + np.arange(BIAS_COUNT) * BIAS_STEP
    return supplies, levels


def device_deck(header, netlist, sizes, supply, temperatures):
    """ngspice deck of the pull-up, pull-down, pass-gate and WBL driver DC tables."""
    lines = [
        "Rhovell model device tables",
        f".include {header}",
        f".include {netlist}",
        "",
        "* shared sweeps",
        "Vd d 0 0",
        "Vg g 0 0",
        f"Vs s 0 {supply:g}",
        "Vl l 0 0",
        f"Vbody nw 0 {supply:g}",
        "",
        "* one device a current probe",
        "Vpu dpu d 0",
        device_line(sizes, "PU0", "dpu", "g", "s", "nw"),
        "Vpd d dpd 0",
        device_line(sizes, "PD0", "dpd", "g", "0", "0"),
        "Vpg d dpg 0",
        device_line(sizes, "PG0", "dpg", "g", "l", "0"),
        "Vnbl d dnbl 0",
        device_line(sizes, "NBL", "dnbl", "g", "l", "0"),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=8",
    ]
    supplies, levels = bias_points()
    for temperature in temperatures:
        tag = temp_tag(temperature)
        lines.append(f"option temp={temperature:g}")
        for index in range(BIAS_COUNT):
            lines += [
                f"alter vs dc = {supplies[index]:.6f}",
                f"alter vl dc = {levels[index]:.6f}",
                f"dc vd {DRAIN_LOW} {GRID_HIGH} {DRAIN_STEP} vg {GATE_LOW} {GRID_HIGH} {GATE_STEP}",
                f"wrdata model_dc_{tag}_{index}.txt i(vpu) i(vpd) i(vpg) i(vnbl)",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitance_deck(header, netlist, sizes, supply, temperatures):
    """ngspice deck of C_Q, C_RBL and the read stack current."""
    lines = [
        "Rhovell model capacitances and read current",
        f".include {header}",
        f".include {netlist}",
        "",
        f"Vhigh high 0 {supply:g}",
        f"Vcol vc 0 {0.7 * supply:g}",
        "Vlevel l 0 0.1",
        "",
        "* three cells in a write near the metastable point, driven on Q, QB and WWL",
    ]
    for cell, driven in (("a", "q"), ("b", "qb"), ("c", "wwl")):
        q, qb, word = f"q{cell}", f"qb{cell}", f"w{cell}"
        lines += [
            f"Vq{cell} {q} 0 dc {supply / 2:g}" + (" ac 1" if driven == "q" else ""),
            f"Vqb{cell} {qb} 0 dc {supply / 2:g}" + (" ac 1" if driven == "qb" else ""),
            f"Vw{cell} {word} 0 dc {supply:g}" + (" ac 1" if driven == "wwl" else ""),
            device_line(sizes, "PU0", q, qb, "vc", "high", instance=f"PU0{cell}"),
            device_line(sizes, "PD0", q, qb, "0", "0", instance=f"PD0{cell}"),
            device_line(sizes, "PG0", q, word, "l", "0", instance=f"PG0{cell}"),
            device_line(sizes, "PU1", qb, q, "vc", "high", instance=f"PU1{cell}"),
            device_line(sizes, "PD1", qb, q, "0", "0", instance=f"PD1{cell}"),
            device_line(sizes, "PG1", "high", word, qb, "0", instance=f"PG1{cell}"),
            device_line(sizes, "RPD", f"rs{cell}", q, "0", "0", instance=f"RPD{cell}"),
            f"Vrs{cell} rs{cell} 0 0",
        ]
    lines += [
        "",
        "* write bitline near VSS: 16 pass gates, the driver and the column wire",
        "Vwbl wbl 0 dc 0.1 ac 1",
        device_line(sizes, "NBL", "wbl", "high", "0", "0"),
        device_line(sizes, "PBL", "wbl", "high", "high", "high"),
        f"Cwire wbl 0 {WBL_WIRE * 1e15:g}f",
    ]
    lines += [device_line(sizes, "PG0", f"wq{row}", "0", "wbl", "0", instance=f"PGW{row}") for row in range(16)]
    lines += [f"Vwq{row} wq{row} 0 {supply:g}" for row in range(16)]
    lines += [
        "",
        "* read bitline, 16 read pass gates",
        f"Vrbl rbl 0 dc {supply:g} ac 1",
    ]
    lines += [device_line(sizes, "RPG", "rbl", "0", "0", "0", instance=f"RPG{row}") for row in range(16)]
    lines += [
        "",
        "* read stack with Q and RWL high",
        "Vrd rd rdd 0",
        "Vrdsweep rd 0 0",
        device_line(sizes, "RPG", "rdd", "high", "rs", "0", instance="RPGR"),
        device_line(sizes, "RPD", "rs", "high", "0", "0", instance="RPDR"),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=8",
    ]
    for temperature in temperatures:
        tag = temp_tag(temperature)
        lines += [
            f"option temp={temperature:g}",
            f"dc vrdsweep 0 {supply:g} 0.005",
            f"wrdata model_read_{tag}.txt i(vrd)",
            "ac lin 1 1meg 1meg",
            "let cq = -imag(i(vqa)) / (2 * pi * 1e6)",
            "let cqb = -imag(i(vqbb)) / (2 * pi * 1e6)",
            "let cm = imag(i(vqba)) / (2 * pi * 1e6)",
            "let cwq = imag(i(vqc)) / (2 * pi * 1e6)",
            "let cwqb = imag(i(vqbc)) / (2 * pi * 1e6)",
            "let cwbl = -imag(i(vwbl)) / (2 * pi * 1e6)",
            "let crbl = -imag(i(vrbl)) / (2 * pi * 1e6)",
            f"echo model_cap {tag} $&cq $&cqb $&cm $&cwq $&cwqb $&cwbl $&crbl",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Extra loads on the shared lines. HDR and PDP carry each column not
# simulated as its gates and the whole line's wire in the extracted core
# (27.9 fF on HDR and 38.4 fF on PDP, which crosses every column foot).
# A column's header gate is 2.5 fF, from an AC run at sf, -40 C, 0.64 V.
# A column's K drivers take 10.3 fF, from the charge into PDP over a full
# swing of one assist at tt, 1.2 V with both WA set.
# WDE runs in the periphery, which is not drawn: 2 fF per column for its
# gate and wire. The row's load is the write margin deck's (43 fF over 15
# columns plus wire). LE carries the drawn input latches' 35 to 40 fF of
# gates and about 12 fF of wire.
HDR_GATE, HDR_WIRE = 2.5e-15, 27.9e-15
PDP_GATE, PDP_WIRE = 10.3e-15, 38.4e-15
WDE_PER_COLUMN = 28e-15 / 14
WWL_PER_COLUMN = 10e-15 / 15
WWL_WIRE = 33e-15
LATCH_ENABLE_LOAD = 50e-15


def assist_deck(header, netlist, temperatures, patterns=("ones",), prefix="model_assist", codes=CODES,
                zeros_codes=None):
    """ngspice deck of one write with a column per pattern and code, at every temperature.

    Every column has its own assist, set to its own code, on the shared HDR
    and PDP, so one transient gives all four codes. The control's window
    does not depend on the code.
    """
    columns = [(pattern, code) for pattern in patterns
               for code in (zeros_codes if pattern == "zeros" and zeros_codes is not None else codes)]
    others = 16 - len(columns)
    lines = [
        "Rhovell model column transient",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vdd vdd 0 {vdd}",
        "",
        "* stimulus, one write to row 0",
        "Vclk clk_in 0 pwl(0 0 2n 0 2.15n {vdd} 27n {vdd} 27.15n 0)",
        "Vcen cen_in 0 pwl(0 {vdd} 1u {vdd})",
        "Vwen wen_in 0 pwl(0 {vdd} 1u {vdd})",
        "Vzero zero_in 0 pwl(0 0 1u 0)",
        "Vone one_in 0 pwl(0 {vdd} 1u {vdd})",
        "",
        "* input buffers",
        "Xbclk clk clk_in vdd 0 sg13g2_buf_2",
        "Xbcen cenl cen_in vdd 0 sg13g2_buf_2",
        "Xbwen wenl wen_in vdd 0 sg13g2_buf_2",
        "Xbzero dzero zero_in vdd 0 sg13g2_buf_2",
        "Xbone done one_in vdd 0 sg13g2_buf_2",
        "Xbaddress al zero_in vdd 0 sg13g2_buf_2",
        "",
        "* control and decoder",
        "Xctrl clk cenl wenl le wde wwe rph pre_n hdr pdp vdd 0 rhovell_ctrl",
        "Xdec al al al al wwe rph " + " ".join(f"wwl{row}" for row in range(16)) + " "
        + " ".join(f"rwl{row}" for row in range(16)) + " vdd 0 rhovell_rowdec",
    ]
    for pattern, code in columns:
        name = f"{pattern[0]}{code}"
        data = "dzero" if pattern == "zeros" else "done"
        bits = [code % 2, code // 2]
        lines += [
            "",
            f"* column {name}, all cells {'0' if pattern == 'zeros' else '1'}, code {code}",
            f"Xassist_{name} hdr pdp {'vdd' if bits[0] else '0'} {'vdd' if bits[1] else '0'} "
            f"vddc_{name} vdd 0 rhovell_assist",
            f"Xdriver_{name} {data} wde wbl_{name} wblb_{name} 0 vdd 0 rhovell_wdrv",
        ]
        for row in range(16):
            lines.append(f"Xcell_{name}_{row} wwl{row} rwl{row} wbl_{name} wblb_{name} vdd vddc_{name} vdd 0 "
                         "rhovell_bitcell")
        lines += [f"Cwbl_{name} wbl_{name} 0 {WBL_WIRE * 1e15:g}f",
                  f"Cwblb_{name} wblb_{name} 0 {WBLB_WIRE * 1e15:g}f",
                  f"Cvddc_{name} vddc_{name} 0 {VDDC_WIRE * 1e15:g}f"]
        for row in range(16):
            low = pattern == "zeros"
            lines.append(f".ic v(xcell_{name}_{row}.q)={'0' if low else '{vdd}'} "
                         f"v(xcell_{name}_{row}.qb)={'{vdd}' if low else '0'}")
    lines += [
        "",
        f"* the other {others} columns and the wire on the shared lines",
        f"Cwde wde 0 {others * WDE_PER_COLUMN * 1e15:.2f}f",
        f"Chdr hdr 0 {(others * HDR_GATE + HDR_WIRE) * 1e15:.2f}f",
        f"Cpdp pdp 0 {(others * PDP_GATE + PDP_WIRE) * 1e15:.2f}f",
        f"Cle le 0 {LATCH_ENABLE_LOAD * 1e15:g}f",
    ]
    lines += [f"Cwwl{row} wwl{row} 0 {(others * WWL_PER_COLUMN + WWL_WIRE) * 1e15:.2f}f" for row in range(16)]
    names = [f"{pattern[0]}{code}" for pattern, code in columns]
    vectors = "v(clk) v(hdr) v(pdp) v(wwl0) " + " ".join(f"v(vddc_{name})" for name in names)
    vectors += "".join(f" {drive_vector(pattern)}" for pattern in patterns if (pattern, 0) in columns)
    lines += [
        "",
        ".option method=gear reltol=1e-4 klu",
        "",
        ".control",
        f"save {vectors}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=8",
    ]
    # A reset restores the header's temperature, so the option follows it.
    for index, temperature in enumerate(temperatures):
        if index:
            lines.append("reset")
        lines += [f"option temp={temperature:g}",
                  f"tran 100p {ASSIST_STOP * 1e9:g}n 0 1n",
                  f"wrdata {prefix}_{temp_tag(temperature)}.txt {vectors}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sense_deck(header, netlist, supply, temperatures):
    """ngspice deck of the read path's sense trip, half-keeper current and input capacitance."""
    lines = [
        "Rhovell model read path",
        f".include {header}",
        f".include {netlist}",
        "",
        "* read phase, precharge off, RBL swept",
        f"Vhigh high 0 {supply:g}",
        f"Vrbl rbl 0 dc {supply:g} ac 1",
        "Xread rbl high q high 0 rhovell_rdpath",
        "Xprecharge rbl high high rhovell_precharge",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=8",
    ]
    for temperature in temperatures:
        tag = temp_tag(temperature)
        lines += [
            f"option temp={temperature:g}",
            f"dc vrbl 0 {supply:g} 0.005",
            f"wrdata model_sense_{tag}.txt v(xread.so) i(vrbl)",
            "ac lin 1 1meg 1meg",
            "let csense = -imag(i(vrbl)) / (2 * pi * 1e6)",
            f"echo model_sense_cap {tag} $&csense",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def load_sense(workdir, corner, supply, log):
    """Sense trip curve, half-keeper current and input capacitance of one temperature."""
    tag = temp_tag(corner.temperature)
    data = read_wrdata(workdir / f"model_sense_{tag}.txt", ["v-sweep", "v(xread.so)", "i(vrbl)"])
    if data["v-sweep"].size < 10 or not math.isclose(float(data["v-sweep"][-1]), supply, abs_tol=1e-6):
        raise ModelError(f"model_sense_{tag}.txt does not sweep RBL up to {supply:g} V")
    match = re.search(rf"^model_sense_cap {tag} (\S+)\s*$", log, re.M)
    if not match:
        raise ModelError(f"no read path capacitance at {corner.temperature:g} C in the log")
    try:
        c_sense = float(match.group(1))
    except ValueError:
        raise ModelError(f"garbled read path capacitance: {match.group(0)!r}") from None
    if not 0 < c_sense < 1e-12:
        raise ModelError(f"read path capacitance out of range: {match.group(0)!r}")

    # The keeper pushes current into RBL, which ngspice gives as a current into the source.
    corner.sense_rbl = data["v-sweep"]
    corner.sense_out = data["v(xread.so)"]
    corner.keeper_current = data["i(vrbl)"]
    corner.c_sense = c_sense
    sense_trip(corner, supply)


def supply_header(header_text, supply):
    """The corner header with its vdd parameter set to the supply."""
    pattern = re.compile(r"^\s*\.param\s+vdd\s*=\s*\S+\s*$", re.M | re.I)
    if len(pattern.findall(header_text)) != 1:
        raise ModelError("the corner header must set .param vdd exactly once")
    return pattern.sub(f".param vdd={supply:g}", header_text)


COMPLETE = "Simulation executed from .control section"


def run_ngspice(deck_text, name, workdir, reuse=False):
    """Run one deck in workdir; raise ModelError when it fails.

    With reuse, a deck of the same text whose log ran to its end is not run
    again, so an interrupted shmoo resumes where it stopped.
    """
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    if reuse and deck.is_file() and log.is_file() and deck.read_text() == deck_text:
        text = log.read_text()
        if text.rstrip().endswith(COMPLETE):
            return check_log(text, deck.name)
    deck.write_text(deck_text)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
    return check_log(text, deck.name)


def check_log(text, deck_name):
    """The log, or ModelError on an error line or a solver stop."""
    for line in text.splitlines():
        if re.match(r"^\s*(Error|ERROR)\b", line) or "timestep too small" in line:
            raise ModelError(f"{deck_name}: {line.strip()}")
    return text


def axis(low, high, step):
    return np.round(np.arange(low, high + step / 2, step), 6)


def load_tables(workdir, temperature, capacitance_log):
    """Current tables and capacitances of one temperature."""
    tag = temp_tag(temperature)
    drain = axis(DRAIN_LOW, GRID_HIGH, DRAIN_STEP)
    gate = axis(GATE_LOW, GRID_HIGH, GATE_STEP)
    shape = (gate.size, drain.size)
    up, down, gate_pass, driver = [], [], [], []
    for index in range(BIAS_COUNT):
        name = f"model_dc_{tag}_{index}.txt"
        data = read_wrdata(workdir / name, ["v-sweep", "i(vpu)", "i(vpd)", "i(vpg)", "i(vnbl)"])
        if data["v-sweep"].size != gate.size * drain.size:
            raise ModelError(f"{name} has {data['v-sweep'].size} points, expected {gate.size * drain.size}")
        if not np.allclose(data["v-sweep"][:drain.size], drain, atol=1e-6):
            raise ModelError(f"{name}: drain sweep does not match the grid")

        # drain inner, gate outer
        up.append(data["i(vpu)"].reshape(shape))
        down.append(data["i(vpd)"].reshape(shape))
        gate_pass.append(data["i(vpg)"].reshape(shape))
        driver.append(data["i(vnbl)"].reshape(shape))
    supplies, levels = bias_points()
    read = read_wrdata(workdir / f"model_read_{tag}.txt", ["v-sweep", "i(vrd)"])

    match = re.search(rf"^model_cap {tag}" + 7 * r" (\S+)" + r"\s*$", capacitance_log, re.M)
    if not match:
        raise ModelError(f"no capacitances at {temperature:g} C in the capacitance log")
    try:
        c_q, c_qb, c_m, c_wq, c_wqb, c_wbl, c_rbl = (float(value) for value in match.groups())
    except ValueError:
        raise ModelError(f"garbled capacitances: {match.group(0)!r}") from None
    if not (1e-17 < c_q < 1e-13 and 1e-17 < c_qb < 1e-13 and 0 <= c_m < min(c_q, c_qb)
            and 0 <= c_wq < c_q and 0 <= c_wqb < c_qb and 1e-15 < c_wbl < 1e-12 and 1e-16 < c_rbl < 1e-12):
        raise ModelError(f"capacitances out of range: {match.group(0)!r}")

    return Corner(
        temperature=temperature,
        pull_up=CurrentTable(supplies, gate, drain, np.array(up)),
        pull_down=CurrentTable(np.array([0.0]), gate, drain, np.array(down[:1])),
        pass_gate=CurrentTable(levels, gate, drain, np.array(gate_pass)),
        driver=CurrentTable(levels, gate, drain, np.array(driver)),
        read_drain=read["v-sweep"],
        read_current=read["i(vrd)"],
        c_q=c_q,
        c_qb=c_qb,
        c_m=c_m,
        c_wq=c_wq,
        c_wqb=c_wqb,
        c_wbl=c_wbl,
        c_rbl=c_rbl + RBL_WIRE,
    )


def drive_vector(pattern):
    """Gate of the bitline pull-down that the code 0 column of a pattern drives low."""
    # A column of 1s has WBLB driven low, so its NOR output GR plays GL's part.
    return f"v(xdriver_{pattern[0]}0.{'gl' if pattern == 'zeros' else 'gr'})"


def read_columns(path, pattern, codes=CODES):
    """time, HDR, PDP, WWL and {code: VDDC} of one pattern from a column transient."""
    names = {code: f"v(vddc_{pattern[0]}{code})" for code in codes}
    data = read_wrdata(path, ["time", "v(hdr)", "v(pdp)", "v(wwl0)"] + list(names.values()))
    keep = np.concatenate(([True], np.diff(data["time"]) > 0))
    return (data["time"][keep], data["v(hdr)"][keep], data["v(pdp)"][keep], data["v(wwl0)"][keep],
            {code: data[name][keep] for code, name in names.items()})


def load_assist(workdir, corner, supply, zeros_codes=CODES):
    """Column transients of one temperature, every code, both solid patterns.

    A write still open at the end of the transient is kept as a failing
    window. Any other fault of the waveforms is an error.
    """
    path = workdir / f"model_assist_{temp_tag(corner.temperature)}.txt"
    time, hdr, pdp, wwl, vddc = read_columns(path, "ones")
    _, _, _, _, vddc_zeros = read_columns(path, "zeros", zeros_codes)
    data = read_wrdata(path, ["time", "v(clk)", drive_vector("ones")])
    keep = np.concatenate(([True], np.diff(data["time"]) > 0))
    drive = data[drive_vector("ones")][keep]
    corner.clock = data["v(clk)"][keep]
    corner.supply_simulated = supply
    for code in CODES:
        corner.time[code] = time
        corner.hdr[code] = hdr
        corner.pdp[code] = pdp
        corner.wwl[code] = wwl
        corner.vddc_ones[code] = vddc[code]
        corner.drive[code] = drive
    corner.vddc_zeros.update(vddc_zeros)
    if math.isfinite(window_slack(time, corner.clock, hdr, wwl, supply)):
        race_start(time, wwl, drive, supply)


def load_factors(path=SIGMA_FIT):
    """Sigma factors: the write margin's per code with its sample counts, and the hold SNM's."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no sigma fit")
    try:
        fit = json.loads(path.read_text())
        block = fit["factors"]
        factors = {
            "wm": {code: float(block["wm"][str(code)]) for code in CODES},
            "wm_samples": {code: int(block["wm_samples"][str(code)]) for code in CODES},
            "hsnm": float(block["hsnm"]),
        }
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ModelError(f"{path}: garbled sigma fit ({error!r})") from None
    values = [*factors["wm"].values(), factors["hsnm"]]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ModelError(f"{path}: sigma factors must be positive: {factors}")
    if not all(samples >= 8 for samples in factors["wm_samples"].values()):
        raise ModelError(f"{path}: a write-margin sigma needs at least 8 samples: {factors['wm_samples']}")
    return factors


def load_zeros(workdir, corner, supply, code):
    """The all-0 column of one code from a transient of its own, on the first transient's time axis."""
    path = workdir / f"model_zeros{code}_{temp_tag(corner.temperature)}.txt"
    time, _, pdp, _, vddc = read_columns(path, "zeros", (code,))
    window_end_droop(time, vddc[code], pdp, supply)
    corner.vddc_zeros[code] = np.interp(corner.time[code], time, vddc[code])


def characterise(header, netlist, supply, workdir, corner="", temperatures=TEMPERATURES, factors=None,
                 progress=print, columns=True, zeros_codes=CODES, reuse=False):
    """Run the block simulations of a corner at one supply and return its Parameters.

    Without columns, only the device tables and capacitances are taken, which
    is enough for the hold margin. The all-0 columns of zeros_codes run in the
    first transient, and any other code's in a transient of its own when it
    is first judged.
    """
    top = bias_points()[1][-1]
    if supply > top + 1e-9:
        raise ModelError(f"the tables' bitline levels end at {top:g} V, under the {supply:g} V supply")
    original_header = Path(header).read_text()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(netlist).read_text()
    sizes = bitcell_sizes(netlist_text)
    devices = sizes | driver_sizes(netlist_text)

    # corner header at this supply
    header = workdir / "model_header.spice"
    header.write_text(supply_header(original_header, supply))

    # device tables and capacitances
    progress(f"model: device tables at {supply:g} V, {', '.join(f'{t:g}' for t in temperatures)} C")
    run_ngspice(device_deck(header, netlist, devices, supply, temperatures), "model_devices", workdir, reuse)
    text = run_ngspice(capacitance_deck(header, netlist, devices, supply, temperatures), "model_caps", workdir, reuse)
    corners = {temperature: load_tables(workdir, temperature, text) for temperature in temperatures}

    # column transients and read path
    if columns:
        progress(f"model: column transients, all-1 at every code, all-0 at {list(zeros_codes)}")
        run_ngspice(assist_deck(header, netlist, temperatures, patterns=("zeros", "ones"), codes=CODES,
                                zeros_codes=zeros_codes), "model_assist", workdir, reuse)
        text = run_ngspice(sense_deck(header, netlist, supply, temperatures), "model_sense", workdir, reuse)
        for temperature in temperatures:
            load_assist(workdir, corners[temperature], supply, zeros_codes)
            load_sense(workdir, corners[temperature], supply, text)

    def zeros_loader(code):
        progress(f"model: all-0 column transient at code {code}")
        run_ngspice(assist_deck(header, netlist, temperatures, patterns=("zeros",), prefix=f"model_zeros{code}",
                                codes=(code,)), f"model_zeros{code}", workdir, reuse)
        for temperature in temperatures:
            load_zeros(workdir, corners[temperature], supply, code)

    return Parameters(corner=corner, supply=supply, sizes=sizes,
                      factors=factors if factors is not None else load_factors(), temperatures=corners,
                      zeros_loader=zeros_loader if columns else None)


def cpu_seconds():
    """CPU time of this process and its finished simulations."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def corner_supplies(header, netlist, workdir, corner="", temperatures=TEMPERATURES, factors=None, progress=print,
                    reuse=False):
    """A Supplies cache that characterises the corner in a folder of its own at each supply."""
    factors = factors if factors is not None else load_factors()

    def characterise_at(supply):
        folder = Path(workdir) / f"supply_{int(round(supply * 1000))}mv"
        return characterise(header, netlist, supply, folder, corner, temperatures, factors, progress, reuse=reuse)

    return Supplies(characterise_at, temperatures)


def print_shmoo(supplies, log):
    """Each code's programmed and array minimum supply and the mechanisms that set them."""
    arrays = array_shmoo(supplies)
    minimums = programmed_minimums(arrays)
    tables = (("", minimums, limiting_mechanisms(supplies, minimums)),
              ("array_", arrays, limiting_mechanisms(supplies, arrays, floor=False)))
    for code in CODES:
        if minimums[code] is None:
            log(f"model: code {code} fails the rule at {SHMOO_RANGE[1]:g} V")
        for prefix, table, limits in tables:
            print(f"{prefix}vmin_code{code} = " + ("nan" if table[code] is None else f"{table[code]:.2f}"))
            print(f"{prefix}limit_code{code} = {'+'.join(limits[code]) or 'range'}")
    log(f"model: shmoo characterised {len(supplies.parameters)} supplies")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Assist code and shmoo of the current corner")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--shmoo", action="store_true",
                        help="also print each code's minimum supply and the mechanism that sets it")
    options = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except (KeyError, ValueError) as error:
        print(f"model: missing or bad signoff environment ({error})", file=sys.stderr)
        return 1
    log = lambda message: print(message, file=sys.stderr, flush=True)  # noqa: E731
    try:
        supplies = corner_supplies(header, netlist, Path(options.workdir) / "model", corner, progress=log)
        code = select_code(supplies.at(supply))
        log(f"model: code chosen after {cpu_seconds():.1f} s of CPU")
        if code is None:
            log(f"model: no code meets the rule at {supply:g} V")
            return 1
        print(f"model_code = {code}")
        if options.shmoo:
            print_shmoo(supplies, log)
    except (ModelError, MeasurementError) as error:
        log(f"model: ERROR {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
