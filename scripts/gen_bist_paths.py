#!/usr/bin/env python3
# Self-test critical paths in transistors

import argparse
import itertools
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PATHS = ROOT / "flow" / "bist" / "paths.json"
DECK = ROOT / "benches" / "bist_low_supply.sp"
CONFIG = ROOT / "flow" / "bist" / "config.mk"
WORK = ROOT / "build" / "bist_flow"
REPORT = ROOT / "build" / "bist_paths" / "paths.log"
LIBERTY = "sg13g2_stdcell_slow_1p08V_125C.lib"
STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Read access at ss, -40 C, 0.70 V of the macro's checkerboard
# The deck's one row runs at ss alone, so the figure is that corner's.
ACCESS_NS = 15.951
ACCESS_SOURCE = "trimmed_array at ss, -40 C, 0.70 V on the extracted core, whole CI run on 2cb7502"

PERIOD_NS = 50.0

# Paths taken from the routed design, as report_checks arguments
QUERIES = (
    ("register", "-from [all_registers -clock_pins] -to [all_registers -data_pins]", 3),
    ("read_data", "-from [get_ports {Q[*]}]", 1),
    ("macro_pin", "-to [get_ports {D[*]}]", 1),
    ("macro_pin", "-to [get_ports {A[*]}]", 1),
    ("macro_pin", "-to [get_ports {CEN WEN}]", 1),
)

REPORT_TCL = """\
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
{checks}
exit
"""


class PathError(Exception):
    pass


def progress(message):
    print(f"gen_bist_paths: {message}", file=sys.stderr, flush=True)


# Liberty functions and pin capacitances

def _tokens(text):
    tokens = re.findall(r"[A-Za-z_][A-Za-z_0-9]*|[!*+^()]|[01]", text)
    if "".join(tokens) != re.sub(r"\s+", "", text):
        raise PathError(f"unreadable function {text!r}")
    return tokens


def parse_function(text):
    """Return a callable of a dict of pin values for a Liberty function."""
    tokens = _tokens(text)
    position = [0]

    def peek():
        return tokens[position[0]] if position[0] < len(tokens) else None

    def take():
        token = peek()
        if token is None:
            raise PathError(f"function {text!r} ends early")
        position[0] += 1
        return token

    def atom():
        token = take()
        if token == "!":
            inner = atom()
            return lambda values: 1 - inner(values)
        if token == "(":
            inner = either()
            if take() != ")":
                raise PathError(f"unbalanced function {text!r}")
            return inner
        if token in ("0", "1"):
            return lambda values, constant=int(token): constant
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return lambda values, name=token: values[name]
        raise PathError(f"unexpected {token!r} in {text!r}")

    def both():
        left = atom()
        while peek() == "*":
            take()
            right = atom()
            left = (lambda a, b: lambda values: a(values) & b(values))(left, right)
        return left

    def differ():
        left = both()
        while peek() == "^":
            take()
            right = both()
            left = (lambda a, b: lambda values: a(values) ^ b(values))(left, right)
        return left

    def either():
        left = differ()
        while peek() == "+":
            take()
            right = differ()
            left = (lambda a, b: lambda values: a(values) | b(values))(left, right)
        return left

    result = either()
    if peek() is not None:
        raise PathError(f"trailing {peek()!r} in {text!r}")
    return result


def _block(text, start):
    """End index of the brace block that opens at or after start."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index
    raise PathError("unbalanced Liberty block")


def liberty_cells(text, names):
    """Pins of the named cells: direction, capacitance in pF, function."""
    cells = {}
    for name in names:
        match = re.search(r"\bcell\s*\(\s*\"?%s\"?\s*\)" % re.escape(name), text)
        if match is None:
            raise PathError(f"cell {name} is not in the Liberty file")
        body = text[match.end():_block(text, match.end())]
        pins = {}
        for pin in re.finditer(r"\n\s*pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
            block = body[pin.end():_block(body, pin.end() - 1)]
            direction = re.search(r"direction\s*:\s*\"?(\w+)", block)
            capacitance = re.search(r"(?m)^\s*capacitance\s*:\s*([0-9.eE+-]+)", block)
            function = re.search(r"function\s*:\s*\"([^\"]*)\"", block)
            pins[pin.group(1)] = {
                "direction": direction.group(1) if direction else "",
                "capacitance": float(capacitance.group(1)) if capacitance else 0.0,
                "function": function.group(1) if function else None,
            }
        if not pins:
            raise PathError(f"cell {name} has no pins")
        cells[name] = pins
    return cells


def side_inputs(pins, input_pin, output_pin, input_edge, output_edge):
    """Levels of the other inputs that pass input_edge to output_edge."""
    function = pins[output_pin]["function"]
    if function is None:
        raise PathError(f"output {output_pin} has no function")
    evaluate = parse_function(function)
    others = sorted(name for name, pin in pins.items()
                    if pin["direction"] == "input" and name != input_pin)
    before = 0 if input_edge == "rise" else 1
    want = (0, 1) if output_edge == "rise" else (1, 0)
    for levels in itertools.product((1, 0), repeat=len(others)):
        values = dict(zip(others, levels))
        first = evaluate({**values, input_pin: before})
        second = evaluate({**values, input_pin: 1 - before})
        if (first, second) == want:
            return values
    raise PathError(f"no side inputs pass {input_pin} {input_edge} to {output_pin} {output_edge}")


def spice_ports(text, names):
    """Port order of the named kit subcircuits."""
    ports = {}
    for name in names:
        match = re.search(r"(?im)^\.subckt\s+%s\s+(.*)$" % re.escape(name), text)
        if match is None:
            raise PathError(f"no subcircuit {name} in the kit netlist")
        ports[name] = match.group(1).split()
    return ports


# Timing report

LINE = re.compile(
    r"^\s*(?P<numbers>(?:-?\d+\.\d+\s+)*)(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")


def _pin_rows(lines):
    rows = []
    for line in lines:
        match = LINE.match(line)
        if not match:
            if re.search(r"\((?:sg13g2_\w+|in|out)\)\s*$", line):
                raise PathError(f"garbled report line {line.strip()!r}")
            continue
        numbers = [float(value) for value in match.group("numbers").split()]
        if len(numbers) not in (3, 4):
            raise PathError(f"garbled report line {line.strip()!r}")
        rows.append({
            "cap_pf": numbers[0] if len(numbers) == 4 else None,
            "edge": "rise" if match.group("edge") == "^" else "fall",
            "pin": match.group("pin"),
            "cell": match.group("cell"),
        })
    return rows


def _stages(rows):
    """Pair each cell's input row with its output row."""
    stages = []
    index = 0
    while index < len(rows):
        row = rows[index]
        if row["cell"] in ("in", "out"):
            stages.append({"port": row["pin"], "direction": row["cell"], "edge": row["edge"],
                           "load_pf": row["cap_pf"]})
            index += 1
            continue
        if index + 1 >= len(rows):
            stages.append({"instance": row["pin"].rsplit("/", 1)[0], "cell": row["cell"],
                           "input": row["pin"].rsplit("/", 1)[1], "input_edge": row["edge"]})
            break
        following = rows[index + 1]
        instance, input_pin = row["pin"].rsplit("/", 1)
        if "/" not in following["pin"] or following["pin"].rsplit("/", 1)[0] != instance:
            stages.append({"instance": instance, "cell": row["cell"], "input": input_pin,
                           "input_edge": row["edge"]})
            index += 1
            continue
        stages.append({"instance": instance, "cell": row["cell"], "input": input_pin,
                       "input_edge": row["edge"], "output": following["pin"].rsplit("/", 1)[1],
                       "output_edge": following["edge"], "load_pf": following["cap_pf"]})
        index += 2
    return stages


def parse_report(text):
    """Split a full_clock_expanded report into its paths."""
    paths = []
    for block in re.split(r"\n(?=Startpoint: )", text):
        if not block.startswith("Startpoint: "):
            continue
        start = re.search(r"Startpoint: (\S+)", block).group(1)
        end = re.search(r"Endpoint: (\S+)", block).group(1)
        slack = re.search(r"(-?\d+\.\d+)\s+slack", block)
        arrival, _, required = block.partition("data arrival time")
        if not required or slack is None:
            raise PathError(f"path {start} to {end} is cut short")
        paths.append({
            "start": start, "end": end, "sta_slack_ns": float(slack.group(1)),
            "arrival": _stages(_pin_rows(arrival.splitlines())),
            "required": _stages(_pin_rows(required.splitlines())),
        })
    if not paths:
        raise PathError("no path in the timing report")
    return paths


def _split_clock(stages):
    """Clock network stages up to the first register clock pin, and the rest."""
    for index, stage in enumerate(stages):
        if stage.get("input") == "CLK":
            return stages[:index], stages[index:]
    return [], stages


def describe(kind, report_path, liberty, ports):
    """Turn one report path into the committed description."""
    launch_clock, data = _split_clock(report_path["arrival"])
    capture_clock, capture = _split_clock(report_path["required"])
    description = {
        "kind": kind,
        "start": report_path["start"],
        "end": report_path["end"],
        "sta_slack_ns": report_path["sta_slack_ns"],
        "launch_clock": launch_clock,
        "data": data,
        "capture_clock": capture_clock,
        "capture": capture[:1],
    }
    if kind == "register":
        description["allowed_ns"] = PERIOD_NS
    else:
        description["allowed_ns"] = PERIOD_NS / 2

    # Check that the path has the shape the deck builds
    if kind in ("register", "macro_pin"):
        if not launch_clock or data[0].get("input") != "CLK":
            raise PathError(f"path to {report_path['end']} has no launching register")
    if kind == "read_data" and data[0].get("direction") != "in":
        raise PathError(f"path to {report_path['end']} does not start at a port")
    if kind == "macro_pin" and data[-1].get("direction") != "out":
        raise PathError(f"path to {report_path['end']} does not end at a port")
    if kind in ("register", "read_data") and (not capture_clock or not capture
                                              or capture[0].get("input") != "CLK"):
        raise PathError(f"path to {report_path['end']} has no capturing register")
    if kind in ("register", "read_data") and data[-1].get("input") != "D":
        raise PathError(f"path to {report_path['end']} does not end at a register D")

    # Side inputs and next-stage pin capacitance of every stage
    for chain in (launch_clock, data, capture_clock):
        for index, stage in enumerate(chain):
            following = chain[index + 1] if index + 1 < len(chain) else None
            if "cell" in stage and "output" in stage and stage["input"] != "CLK":
                stage["side"] = side_inputs(liberty[stage["cell"]], stage["input"],
                                            stage["output"], stage["input_edge"],
                                            stage["output_edge"])
            if following is not None and "cell" in following:
                stage["next_pin_pf"] = liberty[following["cell"]][following["input"]]["capacitance"]
    description["ports"] = {name: ports[name] for name in sorted(
        {stage["cell"] for chain in (launch_clock, data, capture_clock, capture)
         for stage in chain if "cell" in stage})}
    return description


def extract():
    """Time the routed design and write the committed path list."""
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    results = WORK / "results" / "ihp-sg13g2" / "rhovell_bist" / "base"
    if not (results / "6_final.odb").is_file():
        raise PathError(f"no routed design under {results}, run benches/bist_flow.py first")

    # Report each group of paths
    checks = []
    for _, arguments, count in QUERIES:
        checks.append(
            f"puts \"rhovell_bist_paths group\"\n"
            f"report_checks -path_delay max -scenes slow {arguments} -group_path_count {count} "
            f"-endpoint_path_count 1 -format full_clock_expanded "
            f"-fields {{cap slew input_pins}} -digits 4")
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    script = REPORT.parent / "paths.tcl"
    script.write_text(REPORT_TCL.format(checks="\n".join(checks)))
    environment = dict(os.environ, FLOW_HOME=str(flow_home), WORK_HOME=str(WORK), TMPDIR="/tmp")
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", "run",
               f"RUN_SCRIPT={script}"]
    progress("timing the routed design ...")
    with open(REPORT, "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise PathError(f"OpenROAD exited with {result.returncode}, see {REPORT}")
    groups = REPORT.read_text().split("rhovell_bist_paths group\n")[1:]
    if len(groups) != len(QUERIES):
        raise PathError(f"expected {len(QUERIES)} report groups, found {len(groups)}")

    # Describe the paths with the kit's Liberty and netlist
    parsed = [(kind, path) for (kind, _, _), group in zip(QUERIES, groups)
              for path in parse_report(group)]
    names = sorted({row["cell"] for _, path in parsed
                    for row in path["arrival"] + path["required"] if "cell" in row})
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    liberty = liberty_cells((flow_home / "platforms" / "ihp-sg13g2" / "lib" / LIBERTY).read_text(),
                            names)
    ports = spice_ports((pdk / STDCELL_SPICE).read_text(), names)
    paths = [describe(kind, path, liberty, ports) for kind, path in parsed]
    record = {
        "source": "report_checks on the routed self-test, slow scene, routed parasitics",
        "paths": paths,
    }
    PATHS.write_text(json.dumps(record, indent=1) + "\n")
    progress(f"wrote {len(paths)} paths to {PATHS.relative_to(ROOT)}")


# Deck

def _net(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def _load(stage):
    """Capacitance beyond the next stage's pin, in fF."""
    total = stage.get("load_pf")
    if total is None:
        return 0.0
    return max(total - stage.get("next_pin_pf", 0.0), 0.0) * 1000.0


class Deck:
    def __init__(self, record):
        self.record = record
        self.lines = []

    def add(self, line=""):
        self.lines.append(line)

    def cell(self, name, cell, pins, ports):
        order = ports[cell]
        missing = [port for port in order if port not in pins]
        if missing:
            raise PathError(f"{name}: no net for {', '.join(missing)} of {cell}")
        self.add(f"X{name} " + " ".join(pins[port] for port in order) + f" {cell}")

    def capacitor(self, name, net, femtofarads):
        if femtofarads > 0.0005:
            self.add(f"C{name} {net} 0 {femtofarads:.2f}f")

    def chain(self, prefix, stages, first_net, ports):
        """Instantiate cells in series from first_net; return the last net."""
        net = first_net
        for number, stage in enumerate(stages):
            if "port" in stage:
                self.capacitor(f"{prefix}p{number}", net, _load(stage))
                continue
            if "output" not in stage:
                break
            output = f"{prefix}_{_net(stage['instance'])}"
            pins = {stage["input"]: net, stage["output"]: output, "VDD": "vdd", "VSS": "0"}
            for pin, level in stage.get("side", {}).items():
                pins[pin] = "vdd" if level else "0"
            self.cell(f"{prefix}{number}", stage["cell"], pins, ports)
            self.capacitor(f"{prefix}{number}", output, _load(stage))
            net = output
        return net


def _label(name):
    """A register or port name without the characters ngspice substitutes."""
    return re.sub(r"\$.*$", "", name)


def _pwl(times_levels):
    points = []
    for time, level in times_levels:
        points.append(f"{time} {level}")
    return "pwl(" + " ".join(points) + ")"


def _edge(time, before, after):
    """Two PWL points of a 150 ps edge centred on time (an expression in ns)."""
    return [(f"{{({time})*1e-9-75e-12}}", before), (f"{{({time})*1e-9+75e-12}}", after)]


def build_deck(record):
    """The ngspice deck text for a path list."""
    deck = Deck(record)
    paths = record["paths"]
    deck.add("Rhovell self-test critical paths at low supply")
    deck.add()
    deck.add("* Generated by scripts/gen_bist_paths.py from flow/bist/paths.json. Do not edit.")
    deck.add()
    deck.add("* read access of the macro at ss, -40 C, 0.70 V")
    deck.add(f"* Taken from {ACCESS_SOURCE}, because benches share no results.")
    deck.add("* The bench's row runs at ss alone, so no other corner's access is needed.")
    deck.add(f".param t_access={ACCESS_NS}")
    deck.add(".param t_launch=60")
    for number, _ in enumerate(paths, start=1):
        deck.add(f".param delta{number}=0")
    deck.add()
    deck.add(".option method=gear reltol=1e-4")
    deck.add("Vdd vdd 0 {vdd}")
    deck.add()

    # Build each path
    first_pin = min((number for number, path in enumerate(paths, start=1)
                     if path["kind"] == "macro_pin"), default=0)
    for number, path in enumerate(paths, start=1):
        ports = path["ports"]
        allowed = path["allowed_ns"]
        prefix = f"p{number}"
        deck.add(f"* path {number}: {_label(path['start'])} to {_label(path['end'])}, "
                 f"{allowed:g} ns allowed")
        capture_time = f"t_launch+{allowed:g}-delta{number}"

        if path["kind"] in ("register", "macro_pin"):
            # Launch clock: settle the old value at 5 ns, launch at t_launch
            clock_edge = path["launch_clock"][0]["edge"]
            idle, active = ("{vdd}", "0") if clock_edge == "fall" else ("0", "{vdd}")
            points = ([(0, idle)] + _edge("5", idle, active) + _edge("20", active, idle)
                      + _edge("t_launch", idle, active))
            deck.add(f"V{prefix}lc {prefix}lc_in 0 {_pwl(points)}")
            deck.add(f"X{prefix}lcb {prefix}lc_pin {prefix}lc_in vdd 0 sg13g2_buf_2")
            clock_net = deck.chain(f"{prefix}lc", path["launch_clock"], f"{prefix}lc_pin", ports)

            # Launching register, old value then new value on D
            flop = path["data"][0]
            new = "{vdd}" if flop["output_edge"] == "rise" else "0"
            old = "0" if flop["output_edge"] == "rise" else "{vdd}"
            deck.add(f"V{prefix}d {prefix}d_in 0 {_pwl([(0, old)] + _edge('30', old, new))}")
            deck.add(f"X{prefix}db {prefix}d {prefix}d_in vdd 0 sg13g2_buf_2")
            launch_net = f"{prefix}_{_net(flop['instance'])}"
            deck.cell(f"{prefix}l", flop["cell"], {"CLK": clock_net, "D": f"{prefix}d",
                                                   "Q": launch_net, "RESET_B": "vdd",
                                                   "VDD": "vdd", "VSS": "0"}, ports)
            deck.capacitor(f"{prefix}l", launch_net, _load(flop))
            data_net = deck.chain(f"{prefix}d", path["data"][1:], launch_net, ports)
        else:
            # Read data from the macro's pin, t_access after CLK rise at t_launch
            deck.add("* Q moves t_access after the bench's CLK rise, both through one buffer.")
            port = path["data"][0]
            new = "{vdd}" if port["edge"] == "rise" else "0"
            old = "0" if port["edge"] == "rise" else "{vdd}"
            deck.add(f"V{prefix}q {prefix}q_in 0 "
                     f"{_pwl([(0, old)] + _edge('t_launch+t_access', old, new))}")
            deck.add(f"X{prefix}qb {prefix}q {prefix}q_in vdd 0 sg13g2_buf_2")
            data_net = deck.chain(f"{prefix}d", path["data"], f"{prefix}q", ports)

        deck.add(f"* capture of path {number}")
        if path["kind"] in ("register", "read_data"):
            # Capture clock: settle the old value at 40 ns, capture at the allowed time
            clock_edge = path["capture_clock"][0]["edge"]
            idle, active = ("{vdd}", "0") if clock_edge == "fall" else ("0", "{vdd}")
            points = ([(0, idle)] + _edge("40", idle, active) + _edge("50", active, idle)
                      + _edge(capture_time, idle, active))
            deck.add(f"V{prefix}cc {prefix}cc_in 0 {_pwl(points)}")
            deck.add(f"X{prefix}ccb {prefix}cc_pin {prefix}cc_in vdd 0 sg13g2_buf_2")
            clock_net = deck.chain(f"{prefix}cc", path["capture_clock"], f"{prefix}cc_pin",
                                   ports)
            flop = path["capture"][0]
            deck.cell(f"{prefix}c", flop["cell"], {"CLK": clock_net, "D": data_net,
                                                   "Q": f"{prefix}out", "RESET_B": "vdd",
                                                   "VDD": "vdd", "VSS": "0"}, ports)
            deck.add(f"X{prefix}cl {prefix}out_n {prefix}out vdd 0 sg13g2_inv_1")
            deck.add(f"* {prefix}clock {clock_net}")
        else:
            # The macro's input latch closes at CLK rise
            if number == first_pin:
                deck.add("* The latch enable is the bench clock through one buffer. The macro's own")
                deck.add("* enable follows CLK by a few gates, so this closes the latch early. The")
                deck.add("* pin keeps the flow's 10 fF of external load as the macro's wire.")
            deck.add(f"V{prefix}le {prefix}le_in 0 "
                     f"{_pwl([(0, '0')] + _edge(capture_time, '0', '{vdd}'))}")
            deck.add(f"X{prefix}leb {prefix}le {prefix}le_in vdd 0 sg13g2_buf_2")
            deck.add(f"X{prefix}c {data_net} {prefix}le {prefix}out vdd 0 rhovell_inlat")
            deck.add(f"C{prefix}c {prefix}out 0 15f")
            deck.add(f"* {prefix}clock {prefix}le")
        deck.add()

    deck.lines = _control(deck.lines, paths)
    return "\n".join(deck.lines) + "\n"


def _clock_net(lines, number):
    for line in lines:
        if line.startswith(f"* p{number}clock "):
            return line.split()[2]
    raise PathError(f"no capture clock net for path {number}")


def _final_edge(path):
    """Edge of the captured output and of the capturing clock pin."""
    last = path["data"][-1]
    edge = last.get("edge") or last.get("input_edge")
    if edge is None:
        raise PathError(f"path to {path['end']} has no final edge")
    return edge


def worst_lines(names):
    """Control lines that print the least of the named vectors."""
    if not names:
        raise PathError("no path to take the worst of")
    lines = [f"let bist_low_supply_slack_ns = {names[0]}"]
    for name in names[1:]:
        lines += [
            f"if {name} < bist_low_supply_slack_ns",
            f"  let bist_low_supply_slack_ns = {name}",
            "end",
        ]
    return lines + ["print bist_low_supply_slack_ns"]


def _control(lines, paths):
    """Bisect each path's capture edge for the earliest that still captures."""
    clocks = {number: _clock_net(lines, number) for number in range(1, len(paths) + 1)}
    body = [line for line in lines if not re.match(r"\* p\d+clock ", line)]
    saved = ["v(vdd)"] + [f"v({clocks[number]}) v(p{number}out)" for number in clocks]
    body.append(".save " + " ".join(saved))
    body.append("")
    stop = 60 + max(path["allowed_ns"] for path in paths) + 30
    body += [
        "* Each path's capture edge moves earlier by delta until the capture fails.",
        "* A register passes when its Q is past half supply within 1.1 times the",
        "* clock-to-Q of a late capture, the usual push-out setup. The macro's latch",
        "* passes when its output is past half supply as its enable rises, so every",
        "* macro input has settled before the read or write starts.",
        ".control",
        "set noaskquit",
    ]
    for number, path in enumerate(paths, start=1):
        body.append(f"let lo{number} = -20")
        body.append(f"let hi{number} = {path['allowed_ns'] + 5:g}")
        body.append(f"let tcq{number} = 0")
    body += [
        "let step = 0",
        "while step < 15",
    ]
    for number in range(1, len(paths) + 1):
        body += [
            f"  if step = 0",
            f"    let try{number} = lo{number}",
            f"  else",
            f"    if step = 1",
            f"      let try{number} = hi{number}",
            f"    else",
            f"      let try{number} = (lo{number} + hi{number})/2",
            f"    end",
            f"  end",
            f"  alterparam delta{number} = $&try{number}",
        ]
    body += [
        "  reset",
        f"  tran 0.5n {stop:g}n",
        "  meas tran supply find v(vdd) at=1n",
        "  let half = supply/2",
    ]
    for number, path in enumerate(paths, start=1):
        edge = _final_edge(path)
        clock = clocks[number]
        new_high = 1 if edge == "rise" else 0
        body += [
            f"  let tclk{number} = -1",
            f"  meas tran tclk{number} when v({clock})=$&half rise=last",
        ]
        if path["kind"] == "macro_pin":
            body.append(f"  let tcheck{number} = tclk{number}")
        else:
            body += [
                f"  if step = 0",
                f"    let tq{number} = -1",
                f"    meas tran tq{number} when v(p{number}out)=$&half cross=last",
                f"    let tcq{number} = tq{number} - tclk{number}",
                f"  end",
                f"  let tcheck{number} = tclk{number} + 1.1*tcq{number}",
            ]
        body += [
            f"  meas tran vcheck{number} find v(p{number}out) at=$&tcheck{number}",
            f"  meas tran vend{number} find v(p{number}out) at={stop - 1:g}n",
            f"  let pass{number} = 0",
        ]
        if new_high:
            body.append(f"  if vcheck{number} > half & vend{number} > half")
        else:
            body.append(f"  if vcheck{number} < half & vend{number} < half")
        body += [
            f"    let pass{number} = 1",
            f"  end",
            f"  if tclk{number} < 0",
            f"    echo ERROR path {number} capture clock never rose",
            f"    quit 1",
            f"  end",
            f"  if (step = 0) & (pass{number} = 0)",
            f"    echo ERROR path {number} does not capture even 20 ns late",
            f"    quit 1",
            f"  end",
            f"  if (step = 1) & (pass{number} = 1)",
            f"    echo ERROR path {number} passes with its capture before launch",
            f"    quit 1",
            f"  end",
            f"  if step > 1",
            f"    if pass{number} = 1",
            f"      let lo{number} = try{number}",
            f"    else",
            f"      let hi{number} = try{number}",
            f"    end",
            f"  end",
        ]
    body += [
        "  let step = step + 1",
        "end",
    ]
    worst = []
    for number, path in enumerate(paths, start=1):
        body.append(f"echo \"path {number}: {_label(path['start'])} to {_label(path['end'])}, "
                    f"{path['allowed_ns']:g} ns allowed\"")
        body.append(f"let path{number}_slack_ns = lo{number}")
        body.append(f"print path{number}_slack_ns")
        worst.append(f"lo{number}")
    body += worst_lines(worst)
    body += [
        ".endc",
        "",
        ".end",
    ]
    return body


def write_deck(check):
    if not PATHS.is_file():
        raise PathError(f"missing path list {PATHS.name}")
    text = build_deck(json.loads(PATHS.read_text()))
    if check:
        if not DECK.is_file() or DECK.read_text() != text:
            raise PathError(f"{DECK.relative_to(ROOT)} is not what the generator writes")
        progress(f"{DECK.relative_to(ROOT)} is up to date")
        return
    DECK.write_text(text)
    progress(f"wrote {DECK.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(
        description="Write the low-supply deck of the self-test's critical paths")
    parser.add_argument("--extract", action="store_true",
                        help="time the routed design and rewrite the path list first")
    parser.add_argument("--check", action="store_true",
                        help="fail when the committed deck differs from the generated one")
    options = parser.parse_args()
    try:
        if options.extract:
            extract()
        write_deck(options.check)
    except PathError as error:
        progress(f"ERROR {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
