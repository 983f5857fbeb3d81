#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# char.py: Liberty and Verilog timing views from ngspice
# ------------------------------------------------------------------------------------------------

import argparse
import hashlib
import itertools
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))
from seu import SeuError, own_header, read_corner, read_netlist, read_wave, spice_environment  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Timeline and search, in ns
# ------------------------------------------------------------------------------------------------
# A combinational run holds its inputs from t = 0 and starts the measured edge at EDGE. A flop run
# first loads Q with a fast clock pulse, then sets D, then starts the measured edge at FLOP_EDGE.
EDGE          = 0.3
SETTLE        = 4.0      # the output must settle within this after the ramp ends
FAST_RAMP     = 0.03     # 0 to 100% ramp of the set-up edges
LOAD_RISE     = 0.2      # flop: loading pulse of CLK
LOAD_FALL     = 0.9
D_SET         = 1.1      # flop: D takes its measured-run value
FLOP_EDGE     = 2.5      # flop: the measured edge (CLK, or D for data energy)
SECOND_EDGE   = 5.5      # flop: the return edge of the energy runs
CONSTRAINT_AT = 3.0      # flop: CLK 50% of the constrained edge
CHECK_AFTER   = 2.5      # flop: Q is judged this long after the constrained edge
SEARCH_LOW    = -1.0     # every constraint lies within these bounds
SEARCH_HIGH   = 1.0
SEARCH_STEPS  = 15       # 2 ns / 32768: 0.061 ps
LEAK_HOLD     = 500.0    # leakage: a state written through the inputs and held this long, about one
LEAK_WINDOW   = 100.0    #   period of a slow controller clock; the mean over the last window
LEAK_STEP     = 1.0      #   with this largest step, since nothing moves but the settling nodes
PULL_OHMS     = 10e3     # three-state disable: pull to the other rail
DISABLE_PCT   = 10       # disable delay: the output has moved this share of the swing
MAX_STEP      = 0.02     # largest time step of the tables; the solver refines the edges under TRTOL
SEARCH_STEP   = 0.005    # largest time step of the setup, hold and pulse width searches
TRTOL         = 0.15     # truncation error bound of every run
NGSPICE_LIMIT = 1800     # seconds a batch may take; a hang fails the command

# With ngspice's own TRTOL of 7, CE2_X1's slew at 1 fF came out 11% slower than at 1 ps. The
# searches take a step of their own because a slow CLK edge opens HLRFF_X1's slave while its
# master is still open, and there the capture boundary moves with the step: 20 ps put entries of
# the 0.6408 ns CLK column 2 to 4 ps off. Halving SEARCH_STEP moves no setup, hold or width by
# more than 0.2 ps, a tenth of the 2 ps bound that scripts/constraint_check.py holds them to.

LIBRARY = "ebret"


class CharError(Exception):
    """A run that cannot be made or read: the message names the cell, arc and point."""


def progress(text):
    print(f"char: {text}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------------------------
# Boolean expressions in Liberty syntax
# ------------------------------------------------------------------------------------------------
def evaluate(expression, values):
    """! ^ & | with parentheses, precedence in that order; names from values (0 or 1)."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!^&|()*+']|\S", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1] if position <= len(tokens) else None

    def primary():
        token = take()
        if token == "!":
            return 1 - primary()
        if token == "(":
            value = either()
            if take() != ")":
                raise CharError(f"'{expression}': unbalanced parenthesis")
            return value
        if token is not None and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            if token not in values:
                raise CharError(f"'{expression}': unknown pin {token}")
            return values[token]
        raise CharError(f"'{expression}': cannot read '{token}'")

    def exclusive():
        value = primary()
        while peek() == "^":
            take()
            value ^= primary()
        return value

    def both():
        value = exclusive()
        while peek() in ("&", "*"):
            take()
            value &= exclusive()
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    result = either()
    if peek() is not None:
        raise CharError(f"'{expression}': cannot read '{peek()}'")
    return result


# ------------------------------------------------------------------------------------------------
# Cells and tables
# ------------------------------------------------------------------------------------------------
@dataclass
class Cell:
    name: str
    ports: list           # as the schematic orders them
    inputs: list
    outputs: list
    area: float
    function: str = ""
    three_state: str = ""
    pairs: list = field(default_factory=list)
    flop: dict = field(default_factory=dict)
    fill: bool = False

    def partner(self, pin):
        for a, b in self.pairs:
            if pin == a:
                return b
            if pin == b:
                return a
        return None

    def legal(self, state):
        return all(state[a] != state[b] for a, b in self.pairs)

    def output(self, state):
        """0, 1 or 'z' for a combinational cell's output in an input state."""
        if self.three_state and evaluate(self.three_state, state):
            return "z"
        return evaluate(self.function, state)


@dataclass
class Tables:
    slews: list
    loads: list
    constraint_slews: list
    specify_entry: tuple
    constraint_entry: tuple
    input_pct: float
    output_pct: float
    lower_pct: float
    upper_pct: float

    @property
    def ramp_share(self):
        """share of a straight ramp between the slew thresholds"""
        return (self.upper_pct - self.lower_pct) / 100.0


def read_config(path):
    if not path.is_file():
        raise CharError(f"{path}: characterisation file missing")
    try:
        data = tomllib.loads(path.read_text())
        tables, limits = data["tables"], data["thresholds"]
        result = Tables([float(v) for v in tables["slew_ns"]], [float(v) for v in tables["load_pf"]],
                        [float(v) for v in tables["constraint_slew_ns"]],
                        tuple(tables["specify_entry"]), tuple(tables["constraint_entry"]),
                        float(limits["input_pct"]), float(limits["output_pct"]),
                        float(limits["slew_lower_pct"]), float(limits["slew_upper_pct"]))
        cells = data["cell"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CharError(f"{path}: cannot read: {error}")
    for values in (result.slews, result.loads, result.constraint_slews):
        if not values or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
            raise CharError(f"{path}: an index must rise and stay above zero: {values}")
    return result, cells


def read_area(lef, cell):
    if not lef.is_file():
        raise CharError(f"{lef}: LEF missing (make builds it)")
    found = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef.read_text(), re.MULTILINE)
    if not found:
        raise CharError(f"{lef}: no SIZE line for {cell}")
    return round(float(found.group(1)) * float(found.group(2)), 6)


def read_pins(cdl, cell):
    """ports in order and their directions from the schematic's .SUBCKT and *.PININFO lines"""
    if not cdl.is_file():
        raise CharError(f"{cdl}: schematic missing")
    ports, directions = None, {}
    for line in cdl.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            ports = words[2:]
        elif words and words[0].upper() == "*.PININFO":
            for item in words[1:]:
                pin, _, kind = item.partition(":")
                directions[pin] = kind
    if ports is None:
        raise CharError(f"{cdl}: no .SUBCKT {cell}")
    missing = [p for p in ports if p not in directions]
    if missing:
        raise CharError(f"{cdl}: no *.PININFO direction for {', '.join(missing)}")
    return ports, directions


def load_cell(name, described):
    if name not in described:
        raise CharError(f"unknown cell {name}: tech/char.toml describes {', '.join(described)}")
    entry = described[name]
    ports, directions = read_pins(REPO / "cells" / f"{name}.cdl", name)
    cell = Cell(name, ports, [p for p in ports if directions[p] == "I"], [p for p in ports if directions[p] == "O"],
                read_area(REPO / "build" / "lef" / f"{name}.lef", name),
                entry.get("function", ""), entry.get("three_state", ""),
                [tuple(p) for p in entry.get("pairs", [])], dict(entry.get("flop", {})), bool(entry.get("fill")))
    if not cell.fill and not cell.flop and (len(cell.outputs) != 1 or not cell.function):
        raise CharError(f"{name}: a combinational cell needs one output and a function")
    if cell.flop and sorted(cell.flop) != ["clock", "data", "output"]:
        raise CharError(f"{name}: flop names clock, data and output")
    return cell


# ------------------------------------------------------------------------------------------------
# Arcs of a combinational cell
# ------------------------------------------------------------------------------------------------
@dataclass
class Case:
    """One input edge (with its partner's) from one input state to another: the output goes
    from before to after."""
    pin: str
    rising: bool
    start: dict
    end: dict
    before: object
    after: object

    @property
    def output_rising(self):
        """the table it feeds: rise for 0 to 1, z to 1 and 0 to z"""
        return self.after == 1 or (self.after == "z" and self.before == 0)

    def describe(self):
        side = " ".join(f"{k}={v}" for k, v in sorted(self.start.items()) if k != self.pin)
        return f"{self.pin} {'rise' if self.rising else 'fall'} with {side}".strip()


@dataclass
class Arc:
    pin: str
    kind: str             # combinational, three_state_enable or three_state_disable
    cases: list

    @property
    def sense(self):
        if self.kind != "combinational":
            return "non_unate"
        same = {c.rising == c.output_rising for c in self.cases}
        return "positive_unate" if same == {True} else "negative_unate" if same == {False} else "non_unate"

    def edge(self, rising):
        return [c for c in self.cases if c.output_rising == rising]


def arcs_of(cell):
    """Every input edge, with its partner pin switching the other way, over every legal side state."""
    found = {}
    for pin in cell.inputs:
        partner = cell.partner(pin)
        others = [p for p in cell.inputs if p not in (pin, partner)]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            for rising in (True, False):
                start = dict(side, **{pin: 1 - int(rising)})
                end = dict(side, **{pin: int(rising)})
                if partner:
                    start[partner], end[partner] = int(rising), 1 - int(rising)
                if not (cell.legal(start) and cell.legal(end)):
                    continue
                before, after = cell.output(start), cell.output(end)
                if before == after:
                    continue
                kind = ("three_state_enable" if before == "z" else "three_state_disable" if after == "z"
                        else "combinational")
                found.setdefault((pin, kind), []).append(Case(pin, rising, start, end, before, after))
    return [Arc(pin, kind, cases) for (pin, kind), cases in found.items()]


# ------------------------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------------------------
@dataclass
class Run:
    """One transient: PWL points per input (ns, V), the load in pF, the output's preset."""
    label: str
    waves: dict
    load_pf: float
    stop_ns: float
    step_ns: float
    preset: tuple = (0.0, 0.0)     # level in V, released at ns (0: none)
    pull: tuple = (0.0, 0.0)       # level in V, switched on at ns (0: never)


def ramp(start_ns, full_ns, rising, vdd):
    """PWL points of a straight edge from start_ns over full_ns"""
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [(start_ns, low), (start_ns + full_ns, high)]


def pwl(points, initial):
    values = [(0.0, initial)] + [p for p in points if p[0] > 0] + [(1e3, points[-1][1] if points else initial)]
    return " ".join(f"{t * 1e-9:.6e} {v:.6g}" for t, v in values)


class Fixture:
    """The cell on its netlist with a source on each input, a load and a preset on the output."""

    def __init__(self, cell, corner, netlist, header, env, folder):
        self.cell, self.corner, self.netlist, self.header = cell, corner, netlist, header
        self.env, self.folder = env, folder
        self.output = (cell.flop or {}).get("output") or cell.outputs[0]
        self.trtol = TRTOL
        self.runs = 0

    def deck(self, title, runs, drive=None, nodes=False):
        vdd = self.corner.vdd
        nets = {p: p.lower() for p in self.cell.ports}
        nets.update({p: "vdd" if p.upper() == "VDD" else "vss" for p in self.cell.ports
                     if p.upper() in ("VDD", "VSS")})
        out = nets[self.output]
        lines = [f"* ebret char: {title}",
                 f".include {self.header.resolve()}",
                 f".include {self.netlist.resolve()}",
                 f"xdut {' '.join(nets[p] for p in self.cell.ports)} {self.cell.name}",
                 f"vvdd vdd 0 {vdd}",
                 "vvss vss 0 0"]
        for pin in self.cell.inputs:
            lines.append(f"v{pin.lower()} {nets[pin]} 0 pwl(0 0 1 0)")
        lines += [f"cload {out} 0 1f",
                  "vprelevel prelevel 0 pwl(0 0 1 0)",
                  "vprehold prehold 0 pwl(0 0 1 0)",
                  f"bpreset {out} 0 i=v(prehold)*(v({out})-v(prelevel))",
                  "vpulllevel pulllevel 0 pwl(0 0 1 0)",
                  "vpullon pullon 0 pwl(0 0 1 0)",
                  f"bpull {out} 0 i=v(pullon)*(v({out})-v(pulllevel))/{PULL_OHMS:g}",
                  f".option noinit klu method=gear reltol=1e-4 trtol={self.trtol:g}"]
        # output capacitance: a stiff source drives the output through 1 ohm
        if drive:
            lines += [f"vdrive drive 0 pwl({pwl(drive, 0.0)})", f"rdrive drive {out} 1"]
        lines += [".control",
                  "set wr_singlescale",
                  "set wr_vecnames",
                  "set numdgt=10"]
        for k, run in enumerate(runs):
            for pin in self.cell.inputs:
                points = run.waves[pin]
                lines.append(f"alter @v{pin.lower()}[pwl] = [ {pwl(points[1:], points[0][1])} ]")
            level, release = run.preset
            hold = [(0.0, 1.0), (release, 1.0), (release + 1e-4, 0.0)] if release > 0 else [(0.0, 0.0)]
            lines.append(f"alter @vprelevel[pwl] = [ {pwl([], level)} ]")
            lines.append(f"alter @vprehold[pwl] = [ {pwl(hold[1:], hold[0][1])} ]")
            lines.append(f"alter @vpulllevel[pwl] = [ {pwl([], run.pull[0])} ]")
            on = [(0.0, 0.0), (run.pull[1], 0.0), (run.pull[1] + 1e-3, 1.0)] if run.pull[1] > 0 else [(0.0, 0.0)]
            lines.append(f"alter @vpullon[pwl] = [ {pwl(on[1:], on[0][1])} ]")
            lines.append(f"alter cload = {run.load_pf * 1e-12:.6e}")
            step = run.step_ns * 1e-9
            lines.append(f"tran {step:.4e} {run.stop_ns * 1e-9:.6e} 0 {step:.4e}")
            probes = [f"v({nets[p]})" for p in self.cell.inputs] + [f"v({out})", "i(vvdd)"]
            probes += [f"i(v{p.lower()})" for p in self.cell.inputs] + (["i(vdrive)"] if drive else [])
            lines.append(f"wrdata run{k}.txt {' '.join(probes)}")
            if nodes:
                lines.append(f"wrnodev run{k}.nodes")
            lines.append("destroy all")
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, name, runs, drive=None, nodes=False):
        """One ngspice batch for the runs; their waveforms, keyed as the probes."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for old in itertools.chain(folder.glob("run*.txt"), folder.glob("run*.nodes")):
            old.unlink()
        deck = folder / "deck.sp"
        deck.write_text(self.deck(f"{self.cell.name} {name} at {self.corner.name}", runs, drive, nodes))
        self.batch(name, folder, deck)
        self.runs += len(runs)
        waves = []
        for k, run in enumerate(runs):
            try:
                waves.append(read_wave(folder / f"run{k}.txt"))
            except SeuError as error:
                raise CharError(f"{self.cell.name} {name} {run.label}: {error}")
        return waves

    def batch(self, name, folder, deck):
        """ngspice -b on one deck; its output, which must hold no error line"""
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=self.env,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            output, _ = process.communicate(timeout=NGSPICE_LIMIT)
        except FileNotFoundError:
            raise CharError("ngspice is not on PATH")
        except subprocess.TimeoutExpired:
            process.kill()
            raise CharError(f"{self.cell.name} {name}: ngspice gave no answer for {NGSPICE_LIMIT} s")
        (folder / "deck.log").write_text(output)
        errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
        if process.returncode != 0 or errors:
            reason = errors[0].strip() if errors else f"exit {process.returncode}"
            raise CharError(f"{self.cell.name} {name}: ngspice: {reason} (see {folder}/deck.log)")
        return output

    def operating_points(self, name, states, starts):
        """Every state's DC operating point in one deck, each copy of the cell started from the
        node voltages a transient left (a flop's stored value survives only so); the current of
        every source, by state."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        ports = {p: p.lower() for p in self.cell.ports}
        lines = [f"* ebret char: {self.cell.name} {name} at {self.corner.name}",
                 f".include {self.header.resolve()}",
                 f".include {self.netlist.resolve()}"]
        sources = []
        for k, (state, start) in enumerate(zip(states, starts)):
            nets = {p: f"{ports[p]}_{k}" for p in self.cell.ports}
            lines.append(f"xdut{k} {' '.join(nets[p] for p in self.cell.ports)} {self.cell.name}")
            for port in self.cell.ports:
                upper = port.upper()
                level = (self.corner.vdd if upper == "VDD" else 0.0 if upper == "VSS"
                         else self.corner.vdd * state[port] if port in self.cell.inputs else None)
                if level is not None:
                    lines.append(f"v{nets[port]} {nets[port]} 0 {level:g}")
                    sources.append((k, f"v{nets[port]}", level))
            for node, value in start.items():
                inner = node.startswith("xdut.")
                target = f"xdut{k}.{node[5:]}" if inner else nets.get(self.output)
                if inner or node == self.output.lower():
                    lines.append(f".nodeset v({target})={value:.6g}")
        lines += [".option klu", ".control", "op"]
        lines += [f"print i({source})" for _, source, _ in sources]
        lines += [f"print v({self.output.lower()}_{k})" for k in range(len(states))]
        lines += ["quit", ".endc", ".end"]
        deck = folder / "deck.sp"
        deck.write_text("\n".join(lines) + "\n")
        output = self.batch(name, folder, deck)
        printed = dict(re.findall(r"^\s*i\((\S+)\)\s*=\s*(\S+)", output, re.MULTILINE))
        levels = dict(re.findall(r"^\s*v\((\S+)\)\s*=\s*(\S+)", output, re.MULTILINE))
        powers = [0.0] * len(states)
        outputs = []
        for k in range(len(states)):
            net = f"{self.output.lower()}_{k}"
            try:
                outputs.append(float(levels[net]))
            except (KeyError, ValueError):
                raise CharError(f"{self.cell.name} {name}: no level of {net} in the operating point")
        for k, source, level in sources:
            if source not in printed:
                raise CharError(f"{self.cell.name} {name}: no current of {source} in the operating point")
            try:
                powers[k] -= level * float(printed[source])
            except ValueError:
                raise CharError(f"{self.cell.name} {name}: garbled current '{printed[source]}' of {source}")
        return powers, outputs


# ------------------------------------------------------------------------------------------------
# Measures on one waveform
# ------------------------------------------------------------------------------------------------
def crossing(times, values, level, rising, after):
    """first time past `after` (s) that values cross level in the given sense, else None"""
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        a, b = values[i - 1], values[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return times[i - 1] + (level - a) / (b - a) * (times[i] - times[i - 1])
    return None


def integral(times, values, start, end):
    """trapezoid integral of values over [start, end] in s"""
    total = 0.0
    for i in range(1, len(times)):
        a, b = max(times[i - 1], start), min(times[i], end)
        if b <= a:
            continue
        span = times[i] - times[i - 1]
        va = values[i - 1] + (values[i] - values[i - 1]) * (a - times[i - 1]) / span
        vb = values[i - 1] + (values[i] - values[i - 1]) * (b - times[i - 1]) / span
        total += (va + vb) / 2 * (b - a)
    return total


def column(wave, name, where):
    values = wave.get(name.lower())
    if not values or len(values) != len(wave["time"]):
        raise CharError(f"{where}: no column {name} in the waveform")
    return values


def edge_timing(wave, tables, vdd, input_node, output_node, input_rising, output_rising, where, after=0.0):
    """delay 50% to 50% and the output's 20% to 80% time, in s, of the first input edge past after"""
    times = wave["time"]
    vin, vout = column(wave, f"v({input_node})", where), column(wave, f"v({output_node})", where)
    t_in = crossing(times, vin, vdd * tables.input_pct / 100, input_rising, after)
    if t_in is None:
        raise CharError(f"{where}: the input never crosses {tables.input_pct:g}%")
    t_out = crossing(times, vout, vdd * tables.output_pct / 100, output_rising, t_in - 1e-9)
    low_pct, high_pct = (tables.lower_pct, tables.upper_pct) if output_rising else (tables.upper_pct, tables.lower_pct)
    first = crossing(times, vout, vdd * low_pct / 100, output_rising, t_in - 1e-9)
    last = crossing(times, vout, vdd * high_pct / 100, output_rising, t_in - 1e-9)
    if t_out is None or first is None or last is None:
        raise CharError(f"{where}: the output does not {'rise' if output_rising else 'fall'} through "
                        f"{tables.lower_pct:g}..{tables.upper_pct:g}% before the run ends")
    return t_out - t_in, last - first


def supply_energy(wave, vdd, start, end, where):
    """energy from VDD over [start, end] in J, less the leakage of the window's last tenth"""
    times = wave["time"]
    current = column(wave, "i(vvdd)", where)
    if times[-1] < end - 1e-15:
        raise CharError(f"{where}: the run ends before {end * 1e9:.3f} ns")
    drawn = -integral(times, current, start, end) * vdd
    tail = (end - start) / 10
    leak = -integral(times, current, end - tail, end) * vdd / tail
    return drawn - leak * (end - start)


def charge_capacitance(wave, vdd, pin, start, end, rising, where):
    """the input source's charge over [start, end] divided by the swing, in F"""
    current = column(wave, f"i(v{pin.lower()})", where)
    charge = -integral(wave["time"], current, start, end)
    return (charge if rising else -charge) / vdd


def mean_power(wave, vdd, pins, start, end, where):
    """mean power from every source over [start, end], in W"""
    times = wave["time"]
    total = -integral(times, column(wave, "i(vvdd)", where), start, end) * vdd
    for pin in pins:
        node = f"v({pin.lower()})"
        current = column(wave, f"i(v{pin.lower()})", where)
        voltage = column(wave, node, where)
        total -= integral(times, [v * i for v, i in zip(voltage, current)], start, end)
    return total / (end - start)


def settled(wave, node, level, vdd, at_s, where):
    """True when the node lies within 10% of the supply from level at at_s"""
    values = column(wave, f"v({node})", where)
    times = wave["time"]
    for i in range(1, len(times)):
        if times[i] >= at_s:
            return abs(values[i] - level) < 0.1 * vdd
    raise CharError(f"{where}: the run ends before {at_s * 1e9:.3f} ns")


def least(values):
    """the least of (value, label) pairs"""
    pairs = list(values)
    if not pairs:
        raise CharError("nothing to choose from")
    return min(pairs, key=lambda p: p[0])


def greatest(values):
    """the greatest of (value, label) pairs"""
    pairs = list(values)
    if not pairs:
        raise CharError("nothing to choose from")
    return max(pairs, key=lambda p: p[0])


# ------------------------------------------------------------------------------------------------
# Combinational and three-state cells
# ------------------------------------------------------------------------------------------------
def case_waves(cell, case, start_ns, full_ns, vdd):
    waves = {}
    initial, final = case.start, case.end
    for pin in cell.inputs:
        if initial[pin] == final[pin]:
            waves[pin] = [(0.0, vdd * initial[pin])]
        else:
            waves[pin] = [(0.0, vdd * initial[pin])] + ramp(start_ns, full_ns, bool(final[pin]), vdd)
    return waves


def measure_case(fixture, tables, arc, case, name):
    """delay, slew and energy tables of one case over every slew and load"""
    cell, vdd = fixture.cell, fixture.corner.vdd
    runs = []
    for slew, load in itertools.product(tables.slews, tables.loads):
        full = slew / tables.ramp_share
        preset, pull = (0.0, 0.0), (0.0, 0.0)
        if case.before == "z":
            preset = (vdd * (1 - case.after), EDGE)
        # the pull acts from the input's mid-point, so that the driven output starts at its rail
        if case.after == "z":
            pull = (0.0 if case.before == 1 else vdd, EDGE + full / 2)
        runs.append(Run(f"{case.describe()} slew {slew:g} ns load {load:g} pF",
                        case_waves(cell, case, EDGE, full, vdd), load, EDGE + full + SETTLE, MAX_STEP,
                        preset, pull))
    waves = fixture.simulate(name, runs)
    delay, slew_out, energy = [], [], []
    out = fixture.output.lower()
    for run, wave, (slew, load) in zip(runs, waves, itertools.product(tables.slews, tables.loads)):
        where = f"{cell.name} {arc.pin}-{fixture.output} {arc.kind} {run.label}"
        if case.after == "z":
            d, s = disable_timing(wave, tables, vdd, case, fixture.output, where)
        else:
            d, s = edge_timing(wave, tables, vdd, case.pin.lower(), out, case.rising, case.output_rising, where)
        e = supply_energy(wave, vdd, EDGE * 1e-9, run.stop_ns * 1e-9, where)
        if case.after == 1:
            e -= load * 1e-12 * vdd * vdd
        delay.append(d)
        slew_out.append(s)
        energy.append(e)
    shape = (len(tables.slews), len(tables.loads))
    return {"delay": grid(delay, shape), "slew": grid(slew_out, shape), "energy": grid(energy, shape)}


def disable_timing(wave, tables, vdd, case, output, where):
    """to high impedance: the pulled output moves DISABLE_PCT of the swing; transition 20% to 80%
    of that pulled swing"""
    times = wave["time"]
    vin = column(wave, f"v({case.pin.lower()})", where)
    vout = column(wave, f"v({output.lower()})", where)
    t_in = crossing(times, vin, vdd * tables.input_pct / 100, case.rising, 0.0)
    if t_in is None:
        raise CharError(f"{where}: the input never crosses {tables.input_pct:g}%")
    rising = case.before == 0
    start = vout[max(i for i in range(len(times)) if times[i] <= t_in)]
    sign = 1 if rising else -1
    moved = crossing(times, vout, start + sign * vdd * DISABLE_PCT / 100, rising, t_in - 1e-9)
    share = tables.lower_pct / 100, tables.upper_pct / 100
    first = crossing(times, vout, vdd * (share[0] if rising else share[1]), rising, t_in - 1e-9)
    last = crossing(times, vout, vdd * (share[1] if rising else share[0]), rising, t_in - 1e-9)
    if moved is None or first is None or last is None:
        raise CharError(f"{where}: the pulled output does not leave its rail before the run ends")
    return moved - t_in, last - first


def grid(values, shape):
    rows, columns = shape
    return [values[r * columns:(r + 1) * columns] for r in range(rows)]


def slowest(tables_by_case):
    """entry by entry, the case with the greatest delay sets delay, slew and energy"""
    first = tables_by_case[0]
    result = {key: [row[:] for row in first[key]] for key in first}
    for other in tables_by_case[1:]:
        for r, row in enumerate(other["delay"]):
            for c, value in enumerate(row):
                if value > result["delay"][r][c]:
                    for key in result:
                        result[key][r][c] = other[key][r][c]
    return result


def measure_combinational(fixture, tables, jobs):
    cell = fixture.cell
    work = []
    for arc in arcs_of(cell):
        for k, case in enumerate(arc.cases):
            work.append((arc, case, f"{arc.pin}_{arc.kind}_{'rise' if case.output_rising else 'fall'}_{k}"))
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        measured = list(pool.map(lambda w: measure_case(fixture, tables, w[0], w[1], w[2]), work))
    progress(f"{cell.name} {fixture.corner.name}: {len(work)} arc cases, "
             f"{len(work) * len(tables.slews) * len(tables.loads)} runs")
    arcs = []
    for arc in arcs_of(cell):
        entry = {"pin": arc.pin, "kind": arc.kind, "sense": arc.sense}
        for rising in (True, False):
            found = [m for (a, c, _), m in zip(work, measured) if a.pin == arc.pin and a.kind == arc.kind
                     and c.output_rising == rising]
            if found:
                entry["rise" if rising else "fall"] = slowest(found)
        arcs.append(entry)
    result = {"arcs": arcs}
    result["capacitance"] = measure_capacitance(fixture, tables, static_states(cell))
    result["leakage"] = measure_leakage(fixture, static_states(cell))
    if cell.three_state:
        result["output_capacitance"] = measure_output_capacitance(fixture, tables)
    return result


def static_states(cell):
    states = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        state = dict(zip(cell.inputs, values))
        if cell.legal(state):
            states.append(state)
    return states


def measure_capacitance(fixture, tables, states):
    """charge over swing at each input, rise and fall, over every legal side state"""
    cell, vdd = fixture.cell, fixture.corner.vdd
    slew = tables.slews[2]
    full = slew / tables.ramp_share
    runs, labels = [], []
    for pin in cell.inputs:
        partner = cell.partner(pin)
        for state in states:
            if state[pin] != 0:
                continue
            final = dict(state, **{pin: 1})
            if partner:
                final[partner] = 1 - state[partner]
            if not cell.legal(final):
                continue
            # rise then fall in one run
            waves = {}
            for p in cell.inputs:
                if state[p] == final[p]:
                    waves[p] = [(0.0, vdd * state[p])]
                else:
                    up = bool(final[p])
                    waves[p] = ([(0.0, vdd * state[p])] + ramp(EDGE, full, up, vdd)
                                + ramp(EDGE + full + 2.0, full, not up, vdd))
            runs.append(Run(f"{pin} with {state}", waves, tables.loads[0], EDGE + 2 * full + 4.0,
                            MAX_STEP))
            labels.append(pin)
    waves = fixture.simulate("capacitance", runs)
    found = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for run, wave, pin in zip(runs, waves, labels):
        where = f"{cell.name} capacitance {run.label}"
        rise = charge_capacitance(wave, vdd, pin, EDGE * 1e-9, (EDGE + full + 2.0) * 1e-9, True, where)
        fall = charge_capacitance(wave, vdd, pin, (EDGE + full + 2.0) * 1e-9, run.stop_ns * 1e-9, False, where)
        found[pin]["rise"].append(rise)
        found[pin]["fall"].append(fall)
    return found


def measure_output_capacitance(fixture, tables):
    """the output driven by a ramp while the cell's driver is off: its charge over the swing"""
    cell, vdd = fixture.cell, fixture.corner.vdd
    full = tables.slews[2] / tables.ramp_share
    states = [s for s in static_states(cell) if cell.output(s) == "z"]
    runs = [Run(f"{fixture.output} driven with {' '.join(f'{k}={v}' for k, v in state.items())}",
                {p: [(0.0, vdd * state[p])] for p in cell.inputs}, 0.0, EDGE + full + 3.0, MAX_STEP)
            for state in states]
    waves = fixture.simulate("output_capacitance", runs, drive=ramp(EDGE, full, True, vdd))
    values = []
    for run, wave in zip(runs, waves):
        where = f"{cell.name} {run.label}"
        charge = -integral(wave["time"], column(wave, "i(vdrive)", where), EDGE * 1e-9, run.stop_ns * 1e-9)
        values.append(charge / vdd)
    return values


def read_nodes(path, where):
    """the node voltages that wrnodev wrote, as '.ic v(NODE) = VALUE' lines"""
    if not path.is_file():
        raise CharError(f"{where}: ngspice wrote no node voltages")
    found = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+v\((\S+)\)\s*=\s*(\S+)", line)
        if not match:
            raise CharError(f"{path}: cannot read '{line}'")
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise CharError(f"{path}: garbled voltage in '{line}'")
    return found


def floating(cell):
    """True for a cell with nets that only off devices hold: a flop's TG-fed latch nets and a
    three-state output"""
    return bool(cell.flop or cell.three_state)


def leakage_of(fixture, runs, states):
    """Each state's mean power over the window of a transient that wrote it through the inputs.
    A cell without floating nets is then solved at its DC operating point from there, and keeps
    the transient's figure where the operating point loses the output's value."""
    cell, vdd = fixture.cell, fixture.corner.vdd
    static = not floating(cell)
    waves = fixture.simulate("leakage", runs, nodes=static)
    transients = [mean_power(wave, vdd, cell.inputs, (LEAK_HOLD - LEAK_WINDOW) * 1e-9, LEAK_HOLD * 1e-9,
                             f"{cell.name} leakage {run.label}") for run, wave in zip(runs, waves)]

    # An operating point can settle a floating net where no clocked use ever puts it: HLRFF_X1's
    # CLK&!D&!Q came out at 611,644 pW that way, where the transient gives 1.5 nW.
    if not static:
        return [dict(state=state, power=power, operating_point=False) for state, power in zip(states, transients)]

    # operating points from the transients' last node voltages
    starts = [read_nodes(fixture.folder / "leakage" / f"run{k}.nodes", f"{cell.name} leakage {run.label}")
              for k, run in enumerate(runs)]
    powers, outputs = fixture.operating_points("leakage_op", states, starts)
    found = []
    for state, run, wave, power, level, transient in zip(states, runs, waves, powers, outputs, transients):
        out = column(wave, f"v({fixture.output.lower()})", f"{cell.name} leakage {run.label}")[-1]
        found.append(dict(state=state, **state_power(power, level, transient, out, vdd)))
    return found


def state_power(operating, operating_level, transient, transient_level, vdd):
    """the operating point's power where it keeps the output within 10% of the supply of the
    transient's last level, else the transient's"""
    kept = abs(operating_level - transient_level) < 0.1 * vdd
    return {"power": operating if kept else transient, "operating_point": kept}


def measure_leakage(fixture, states):
    """every source's power in each static input state"""
    vdd = fixture.corner.vdd
    runs = [Run(" ".join(f"{k}={v}" for k, v in state.items()),
                {p: [(0.0, vdd * state[p])] for p in fixture.cell.inputs}, 0.001, LEAK_HOLD, LEAK_STEP)
            for state in states]
    return leakage_of(fixture, runs, states)

# ------------------------------------------------------------------------------------------------
# Flip-flops
# ------------------------------------------------------------------------------------------------
def clock_wave(vdd, edges):
    """CLK: the loading pulse, then the given (start ns, full ns, rising) edges"""
    points = [(0.0, 0.0)] + ramp(LOAD_RISE, FAST_RAMP, True, vdd) + ramp(LOAD_FALL, FAST_RAMP, False, vdd)
    for start, full, rising in edges:
        points += ramp(start, full, rising, vdd)
    return points


def pulse(vdd, first_50, second_50, full, rising):
    """one pulse whose edges cross 50% at the given times; a triangle when they overlap"""
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    a, b = first_50 - full / 2, second_50 + full / 2
    if b - a >= 2 * full:
        return [(a, low), (a + full, high), (b - full, high), (b, low)]
    if b <= a:
        return []
    reach = (b - a) / 2 / full
    return [(a, low), ((a + b) / 2, low + (high - low) * reach), (b, low)]


def data_wave(vdd, loaded, then, extra=()):
    """D: the loaded value, the run's value from D_SET, then the given edges"""
    points = [(0.0, vdd * loaded)]
    if then != loaded:
        points += ramp(D_SET, FAST_RAMP, bool(then), vdd)
    return points + list(extra)


@dataclass
class Search:
    """Least value of a constraint at which the flop captures right: bisection on capture."""
    label: str
    make: object          # value in ns -> Run
    node: str
    expect: float         # Q's level when right, in V
    check_ns: float
    low: float
    high: float
    result: float = None
    floor: bool = False   # a capture at the low end is the figure: a pulse width, which cannot be below 0
    key: tuple = ()       # kind, D edge, D slew and CLK slew of a setup or hold search
    unbracketed: str = "" # why the ends do not bracket the capture, where the caller allows it


def run_searches(fixture, name, searches, jobs, steps=SEARCH_STEPS, strict=True):
    """Each worker takes a share of the searches and steps them together, one batch a step. A
    search whose ends do not bracket the capture stops the command, or with strict False keeps
    no result and says why in its unbracketed field."""
    vdd = fixture.corner.vdd
    groups = [searches[k::max(1, jobs)] for k in range(max(1, jobs))]

    def passes(batch, wave, search):
        where = f"{fixture.cell.name} {search.label} at {batch:.4f} ns"
        return settled(wave, search.node, search.expect, vdd, search.check_ns * 1e-9, where)

    def unbracketed(search, reason):
        if strict:
            raise CharError(f"{fixture.cell.name} {search.label}: {reason}")
        search.unbracketed = reason

    def work(index):
        group = groups[index]
        if not group:
            return

        # the bounds: the high end captures right and the low end does not
        waves = fixture.simulate(f"{name}_{index}_bounds", [s.make(s.high) for s in group]
                                 + [s.make(s.low) for s in group])
        for k, search in enumerate(group):
            if not passes(search.high, waves[k], search):
                unbracketed(search, f"no capture at {search.high:.6g} ns, the search's easy end")
            elif passes(search.low, waves[len(group) + k], search):
                if not search.floor:
                    unbracketed(search, f"captures at {search.low:.6g} ns, the search's hard end")
                search.high = search.low

        # bisection
        active = [s for s in group if s.high > s.low and not s.unbracketed]
        for step in range(steps if active else 0):
            middles = [(s.low + s.high) / 2 for s in active]
            waves = fixture.simulate(f"{name}_{index}_step{step}", [s.make(m) for s, m in zip(active, middles)])
            for search, middle, wave in zip(active, middles, waves):
                if passes(middle, wave, search):
                    search.high = middle
                else:
                    search.low = middle
        for search in group:
            search.result = None if search.unbracketed else search.high

    with ThreadPoolExecutor(len(groups)) as pool:
        list(pool.map(work, range(len(groups))))
    return searches


def constraint_searches(fixture, tables, d_slews, clk_slews, step_ns=SEARCH_STEP):
    """Setup and hold of both D edges at every pair of D and CLK slews. D's edge lies `value`
    before (setup) or after (hold) CLK's 50% point, and Q starts opposite to what the flop must
    take."""
    cell, vdd = fixture.cell, fixture.corner.vdd
    clock, data, q = cell.flop["clock"], cell.flop["data"], cell.flop["output"]

    def constraint_run(kind, d_rising, d_slew, clk_slew):
        before = 0 if d_rising else 1
        setup = kind == "setup"
        full_d, full_c = d_slew / tables.ramp_share, clk_slew / tables.ramp_share

        def make(value):
            at = CONSTRAINT_AT - value if setup else CONSTRAINT_AT + value
            return Run(f"{kind} D {'rise' if d_rising else 'fall'}", {
                clock: clock_wave(vdd, [(CONSTRAINT_AT - full_c / 2, full_c, True)]),
                data: data_wave(vdd, before if setup else 1 - before, before,
                                ramp(at - full_d / 2, full_d, d_rising, vdd))},
                tables.loads[0], CONSTRAINT_AT + CHECK_AFTER + 0.1, step_ns)
        return make, vdd * (1 - before if setup else before)

    searches = []
    for kind in ("setup", "hold"):
        for d_rising in (True, False):
            for d_slew, clk_slew in itertools.product(d_slews, clk_slews):
                make, expect = constraint_run(kind, d_rising, d_slew, clk_slew)
                edge = "rise" if d_rising else "fall"
                label = f"{kind} D {edge} slews D {d_slew:g} CLK {clk_slew:g} ns"
                searches.append(Search(label, make, q.lower(), expect, CONSTRAINT_AT + CHECK_AFTER,
                                       SEARCH_LOW, SEARCH_HIGH, key=(kind, edge, d_slew, clk_slew)))
    return searches


def width_searches(fixture, tables, step_ns=SEARCH_STEP):
    """The least CLK high and low pulse at every CLK slew of the constraint index, for each stored
    value, D opposite to it. A pulse whose edges overlap is a triangle."""
    cell, vdd = fixture.cell, fixture.corner.vdd
    clock, data, q = cell.flop["clock"], cell.flop["data"], cell.flop["output"]

    def width_run(high, clk_slew, stored):
        full = clk_slew / tables.ramp_share

        def make(value):
            if high:
                clk = clock_wave(vdd, []) + pulse(vdd, CONSTRAINT_AT, CONSTRAINT_AT + value, full, True)
            else:
                clk = ([(0.0, 0.0)] + ramp(LOAD_RISE, FAST_RAMP, True, vdd)
                       + pulse(vdd, CONSTRAINT_AT, CONSTRAINT_AT + value, full, False))
            return Run(f"CLK {'high' if high else 'low'} pulse", {clock: clk, data: data_wave(vdd, stored, 1 - stored)},
                       tables.loads[0], CONSTRAINT_AT + CHECK_AFTER + 0.1, step_ns)
        return make, vdd * (1 - stored)

    searches = []
    for high in (True, False):
        for clk_slew in tables.constraint_slews:
            for stored in (0, 1):
                make, expect = width_run(high, clk_slew, stored)
                label = f"width CLK {'high' if high else 'low'} slew {clk_slew:g} ns Q from {stored}"
                searches.append(Search(label, make, q.lower(), expect, CONSTRAINT_AT + CHECK_AFTER, 0.0, SEARCH_HIGH,
                                       floor=True))
    return searches


def measure_flop(fixture, tables, jobs):
    cell, vdd = fixture.cell, fixture.corner.vdd
    clock, data, q = cell.flop["clock"], cell.flop["data"], cell.flop["output"]
    qnode = q.lower()
    result = {}

    # clock to Q, both edges of Q
    def clock_to_q(rising):
        loaded = 0 if rising else 1
        runs = []
        for slew, load in itertools.product(tables.slews, tables.loads):
            full = slew / tables.ramp_share
            runs.append(Run(f"{clock}-{q} {'rise' if rising else 'fall'} slew {slew:g} ns load {load:g} pF",
                            {clock: clock_wave(vdd, [(FLOP_EDGE, full, True)]),
                             data: data_wave(vdd, loaded, 1 - loaded)},
                            load, FLOP_EDGE + full + SETTLE, MAX_STEP))
        waves = fixture.simulate(f"clock_to_q_{'rise' if rising else 'fall'}", runs)
        delay, slew_out, energy = [], [], []
        for run, wave in zip(runs, waves):
            where = f"{cell.name} {run.label}"
            d, s = edge_timing(wave, tables, vdd, clock.lower(), qnode, True, rising, where, FLOP_EDGE * 1e-9)
            start = (FLOP_EDGE - 0.01) * 1e-9
            e = supply_energy(wave, vdd, start, run.stop_ns * 1e-9, where)
            if rising:
                e -= run.load_pf * 1e-12 * vdd * vdd
            delay.append(d)
            slew_out.append(s)
            energy.append(e)
        shape = (len(tables.slews), len(tables.loads))
        return {"delay": grid(delay, shape), "slew": grid(slew_out, shape), "energy": grid(energy, shape)}

    # clock alone and data alone: rise and fall energy by input slew
    def passive(kind):
        runs = []
        for slew in tables.slews:
            full = slew / tables.ramp_share
            for stored in (0, 1):
                if kind == "clock":
                    waves = {clock: clock_wave(vdd, [(FLOP_EDGE, full, True), (SECOND_EDGE, full, False)]),
                             data: data_wave(vdd, stored, stored)}
                else:
                    high = kind == "data_clock_high"
                    clk = ([(0.0, 0.0)] + ramp(LOAD_RISE, FAST_RAMP, True, vdd)) if high else clock_wave(vdd, [])
                    waves = {clock: clk,
                             data: data_wave(vdd, stored, stored, ramp(FLOP_EDGE, full, not stored, vdd)
                                             + ramp(SECOND_EDGE, full, bool(stored), vdd))}
                runs.append(Run(f"{kind} slew {slew:g} ns stored {stored}", waves, tables.loads[0],
                                SECOND_EDGE + full + 2.5, MAX_STEP))
        waves = fixture.simulate(kind, runs)
        rise, fall = [], []
        for k in range(len(tables.slews)):
            pair = []
            for stored in (0, 1):
                run, wave = runs[2 * k + stored], waves[2 * k + stored]
                where = f"{cell.name} {run.label}"
                first = supply_energy(wave, vdd, (FLOP_EDGE - 0.01) * 1e-9, (SECOND_EDGE - 0.01) * 1e-9, where)
                second = supply_energy(wave, vdd, (SECOND_EDGE - 0.01) * 1e-9, run.stop_ns * 1e-9, where)
                # D falls first when 1 is stored
                pair.append((second, first) if kind != "clock" and stored == 1 else (first, second))
            rise.append(sum(p[0] for p in pair) / 2)
            fall.append(sum(p[1] for p in pair) / 2)
        return {"rise": rise, "fall": fall}

    searches = constraint_searches(fixture, tables, tables.constraint_slews, tables.constraint_slews)
    searches += width_searches(fixture, tables)
    run_searches(fixture, "constraints", searches, jobs)
    n = len(tables.constraint_slews)
    found = iter(searches)
    for kind in ("setup", "hold"):
        result[kind] = {}
        for edge in ("rise", "fall"):
            values = [next(found).result for _ in range(n * n)]
            result[kind][edge] = grid(values, (n, n))
    result["width"] = {}
    for edge in ("high", "low"):
        values = []
        for _ in range(n):
            values.append(greatest((next(found).result, stored) for stored in (0, 1))[0])
        result["width"][edge] = values

    with ThreadPoolExecutor(max(1, min(jobs, 5))) as pool:
        rise = pool.submit(clock_to_q, True)
        fall = pool.submit(clock_to_q, False)
        clock_energy = pool.submit(passive, "clock")
        data_low = pool.submit(passive, "data_clock_low")
        data_high = pool.submit(passive, "data_clock_high")
        result["arcs"] = [{"pin": clock, "kind": "rising_edge", "sense": "non_unate",
                           "rise": rise.result(), "fall": fall.result()}]
        result["clock_energy"] = clock_energy.result()
        result["data_energy"] = {"!" + clock: data_low.result(), clock: data_high.result()}
    result["capacitance"] = measure_flop_capacitance(fixture, tables)
    result["leakage"] = measure_flop_leakage(fixture)
    return result


def measure_flop_capacitance(fixture, tables):
    """charge over swing at CLK and D, rise then fall, with each stored value and the other pin low
    and high"""
    cell, vdd = fixture.cell, fixture.corner.vdd
    clock, data = cell.flop["clock"], cell.flop["data"]
    full = tables.slews[2] / tables.ramp_share
    second = FLOP_EDGE + full + 2.0
    runs, pins = [], []
    for stored, other in itertools.product((0, 1), (0, 1)):
        # D moves with CLK held at other
        clk = ([(0.0, 0.0)] + ramp(LOAD_RISE, FAST_RAMP, True, vdd)) if other else clock_wave(vdd, [])
        runs.append(Run(f"D with CLK={other} Q={stored}", {
            clock: clk, data: data_wave(vdd, stored, 0, ramp(FLOP_EDGE, full, True, vdd)
                                        + ramp(second, full, False, vdd))},
            tables.loads[0], second + full + 2.0, MAX_STEP))
        pins.append(data)
        # CLK moves with D held at other
        runs.append(Run(f"CLK with D={other} Q={stored}", {
            clock: clock_wave(vdd, [(FLOP_EDGE, full, True), (second, full, False)]),
            data: data_wave(vdd, stored, other)},
            tables.loads[0], second + full + 2.0, MAX_STEP))
        pins.append(clock)
    waves = fixture.simulate("capacitance", runs)
    found = {clock: {"rise": [], "fall": []}, data: {"rise": [], "fall": []}}
    for run, wave, pin in zip(runs, waves, pins):
        where = f"{cell.name} capacitance {run.label}"
        found[pin]["rise"].append(charge_capacitance(wave, vdd, pin, FLOP_EDGE * 1e-9, second * 1e-9, True, where))
        found[pin]["fall"].append(charge_capacitance(wave, vdd, pin, second * 1e-9, run.stop_ns * 1e-9, False, where))
    return found


def measure_flop_leakage(fixture):
    """every source's power with CLK, D and Q static, each of the eight states"""
    cell, vdd = fixture.cell, fixture.corner.vdd
    clock, data, q = cell.flop["clock"], cell.flop["data"], cell.flop["output"]
    runs, states = [], []
    for clk, d, stored in itertools.product((0, 1), repeat=3):
        if clk:
            clk_wave = [(0.0, 0.0)] + ramp(LOAD_RISE, FAST_RAMP, True, vdd)
        else:
            clk_wave = clock_wave(vdd, [])
        states.append({clock: clk, data: d, q: stored})
        runs.append(Run(f"{clock}={clk} {data}={d} {q}={stored}", {clock: clk_wave, data: data_wave(vdd, stored, d)},
                        0.001, LEAK_HOLD, LEAK_STEP))
    found = leakage_of(fixture, runs, [{clock: s[clock], data: s[data]} for s in states])
    for entry, state, run in zip(found, states, runs):
        entry["state"] = state
    return found


# ------------------------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------------------------
def library_name(corner):
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    temp = f"{corner.temp:g}".replace("-", "m")
    return f"{LIBRARY}_{corner.name}_{volts}V_{temp}C"


def number(value):
    return f"{value:.6g}"


def index_line(name, values):
    return f'{name} ("{", ".join(number(v) for v in values)}");'


def table_lines(kind, template, indices, values, scale, indent):
    """a Liberty table group: indices, then rows of values times scale"""
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{"]
    for k, index in enumerate(indices):
        lines.append(f"{pad}  {index_line(f'index_{k + 1}', index)}")
    rows = values if isinstance(values[0], list) else [values]
    text = [f'"{", ".join(number(v * scale) for v in row)}"' for row in rows]
    lines.append(f"{pad}  values ( \\")
    for k, row in enumerate(text):
        lines.append(f"{pad}    {row}{', ' if k < len(text) - 1 else ' '}\\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def capacitance_lines(found, indent):
    pad = " " * indent
    rise, fall = found["rise"], found["fall"]
    return [f"{pad}capacitance : {number(max(max(rise), max(fall)) * 1e12)};",
            f"{pad}rise_capacitance : {number(max(rise) * 1e12)};",
            f"{pad}rise_capacitance_range ({number(min(rise) * 1e12)}, {number(max(rise) * 1e12)});",
            f"{pad}fall_capacitance : {number(max(fall) * 1e12)};",
            f"{pad}fall_capacitance_range ({number(min(fall) * 1e12)}, {number(max(fall) * 1e12)});"]


def leakage_lines(found, indent):
    pad = " " * indent
    lines = [f"{pad}cell_leakage_power : {number(sum(f['power'] for f in found) / len(found) * 1e12)};"]
    for entry in found:
        when = "&".join(k if v else f"!{k}" for k, v in entry["state"].items())
        lines += [f"{pad}leakage_power () {{", f'{pad}  when : "{when}";',
                  f"{pad}  value : {number(entry['power'] * 1e12)};", f"{pad}}}"]
    return lines


def arc_lines(arc, tables, related, indent):
    pad = " " * indent
    both = [tables.slews, tables.loads]
    lines = [f"{pad}timing () {{", f'{pad}  related_pin : "{related}";',
             f"{pad}  timing_sense : {arc['sense']};", f"{pad}  timing_type : {arc['kind']};"]
    for edge in ("rise", "fall"):
        if edge in arc:
            lines += table_lines(f"cell_{edge}", "delay_7x7", both, arc[edge]["delay"], 1e9, indent + 2)
            lines += table_lines(f"{edge}_transition", "delay_7x7", both, arc[edge]["slew"], 1e9, indent + 2)
    return lines + [f"{pad}}}"]


def power_lines(arc, tables, related, indent, when=None):
    pad = " " * indent
    lines = [f"{pad}internal_power () {{", f'{pad}  related_pin : "{related}";']
    if when:
        lines.append(f'{pad}  when : "{when}";')
    for edge in ("rise", "fall"):
        if edge in arc:
            lines += table_lines(f"{edge}_power", "energy_7x7", [tables.slews, tables.loads],
                                 arc[edge]["energy"], 1e12, indent + 2)
    return lines + [f"{pad}}}"]


def cell_lines(cell, measured, tables):
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]
    if cell.fill:
        lines += ["    cell_leakage_power : 0;", "    dont_touch : true;", "    dont_use : true;",
                  "    is_filler_cell : true;", "  }"]
        return lines
    slew_limit = number(tables.slews[-1])
    if cell.flop:
        clock, data, q = cell.flop["clock"], cell.flop["data"], cell.flop["output"]
        lines += ["    ff (IQ, IQN) {", f'      clocked_on : "{clock}";', f'      next_state : "{data}";', "    }"]
        lines += leakage_lines(measured["leakage"], 4)
        n = [tables.constraint_slews]
        lines += [f"    pin ({clock}) {{", "      direction : input;", "      clock : true;",
                  f"      max_transition : {slew_limit};"]
        lines += capacitance_lines(measured["capacitance"][clock], 6)
        lines += ["      timing () {", f'        related_pin : "{clock}";', "        timing_type : min_pulse_width;"]
        lines += table_lines("rise_constraint", "width_3", n, measured["width"]["high"], 1, 8)
        lines += table_lines("fall_constraint", "width_3", n, measured["width"]["low"], 1, 8)
        lines += ["      }", "      internal_power () {"]
        lines += table_lines("rise_power", "energy_7", [tables.slews], measured["clock_energy"]["rise"], 1e12, 8)
        lines += table_lines("fall_power", "energy_7", [tables.slews], measured["clock_energy"]["fall"], 1e12, 8)
        lines += ["      }", "    }"]
        lines += [f"    pin ({data}) {{", "      direction : input;", "      nextstate_type : data;",
                  f"      max_transition : {slew_limit};"]
        lines += capacitance_lines(measured["capacitance"][data], 6)
        for kind in ("setup", "hold"):
            lines += ["      timing () {", f'        related_pin : "{clock}";', f"        timing_type : {kind}_rising;"]
            for edge in ("rise", "fall"):
                lines += table_lines(f"{edge}_constraint", "constraint_3x3", n + n, measured[kind][edge], 1, 8)
            lines.append("      }")
        for when, energy in measured["data_energy"].items():
            lines += ["      internal_power () {", f'        when : "{when}";']
            lines += table_lines("rise_power", "energy_7", [tables.slews], energy["rise"], 1e12, 8)
            lines += table_lines("fall_power", "energy_7", [tables.slews], energy["fall"], 1e12, 8)
            lines.append("      }")
        lines += ["    }", f"    pin ({q}) {{", "      direction : output;", '      function : "IQ";',
                  f"      max_capacitance : {number(tables.loads[-1])};"]
        arc = measured["arcs"][0]
        lines += arc_lines(arc, tables, clock, 6)
        lines += power_lines(arc, tables, clock, 6)
        return lines + ["    }", "  }"]

    lines += leakage_lines(measured["leakage"], 4)
    for pin in cell.inputs:
        lines += [f"    pin ({pin}) {{", "      direction : input;", f"      max_transition : {slew_limit};"]
        lines += capacitance_lines(measured["capacitance"][pin], 6)
        lines.append("    }")
    out = cell.outputs[0]
    lines += [f"    pin ({out}) {{", "      direction : output;", f'      function : "{cell.function}";']
    if cell.three_state:
        lines += [f'      three_state : "{cell.three_state}";',
                  f"      capacitance : {number(max(measured['output_capacitance']) * 1e12)};"]
    lines.append(f"      max_capacitance : {number(tables.loads[-1])};")
    for arc in measured["arcs"]:
        lines += arc_lines(arc, tables, arc["pin"], 6)
    for arc in measured["arcs"]:
        if arc["kind"] != "three_state_disable":
            lines += power_lines(arc, tables, arc["pin"], 6)
    return lines + ["    }", "  }"]


def liberty_text(corner, cells, measured, tables, version):
    name = library_name(corner)
    sources = ", ".join(f"build/extracted/{c.name}.spice" for c in cells if not c.fill)
    lines = [
        f"/* {name}.lib: generated by ebret char {version} (scripts/char.py) from {sources},",
        f"   cells/CELL.cdl, tech/char.toml and the kit's cornerMOSlv.lib mos_{corner.process} in ngspice; do not edit */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        f"  input_threshold_pct_rise : {number(tables.input_pct)};",
        f"  input_threshold_pct_fall : {number(tables.input_pct)};",
        f"  output_threshold_pct_rise : {number(tables.output_pct)};",
        f"  output_threshold_pct_fall : {number(tables.output_pct)};",
        f"  slew_lower_threshold_pct_rise : {number(tables.lower_pct)};",
        f"  slew_lower_threshold_pct_fall : {number(tables.lower_pct)};",
        f"  slew_upper_threshold_pct_rise : {number(tables.upper_pct)};",
        f"  slew_upper_threshold_pct_fall : {number(tables.upper_pct)};",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {name};",
        "  lu_table_template (delay_7x7) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    {index_line('index_1', tables.slews)}",
        f"    {index_line('index_2', tables.loads)}",
        "  }",
        "  power_lut_template (energy_7x7) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    {index_line('index_1', tables.slews)}",
        f"    {index_line('index_2', tables.loads)}",
        "  }",
        "  power_lut_template (energy_7) {",
        "    variable_1 : input_transition_time;",
        f"    {index_line('index_1', tables.slews)}",
        "  }",
        "  lu_table_template (constraint_3x3) {",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f"    {index_line('index_1', tables.constraint_slews)}",
        f"    {index_line('index_2', tables.constraint_slews)}",
        "  }",
        "  lu_table_template (width_3) {",
        "    variable_1 : constrained_pin_transition;",
        f"    {index_line('index_1', tables.constraint_slews)}",
        "  }",
    ]
    for cell in cells:
        lines += cell_lines(cell, measured.get(cell.name), tables)
    return "\n".join(lines + ["}"]) + "\n"


# ------------------------------------------------------------------------------------------------
# Verilog with specify delays from the typ Liberty
# ------------------------------------------------------------------------------------------------
def delay_at(arc, edge, entry):
    return arc[edge]["delay"][entry[0]][entry[1]] * 1e9


def specify_lines(cell, measured, tables):
    entry, point = tables.specify_entry, tables.constraint_entry
    lines = []
    if cell.flop:
        clock, data, q = cell.flop["clock"], cell.flop["data"], cell.flop["output"]
        arc = measured["arcs"][0]
        setup = max(measured["setup"][e][point[0]][point[1]] for e in ("rise", "fall"))
        hold = max(measured["hold"][e][point[0]][point[1]] for e in ("rise", "fall"))
        lines += [f"    (posedge {clock} => ({q} +: {data})) = ({delay_at(arc, 'rise', entry):.3f}, "
                  f"{delay_at(arc, 'fall', entry):.3f});",
                  f"    $setuphold(posedge {clock}, {data}, {setup:.3f}, {hold:.3f});",
                  f"    $width(posedge {clock}, {measured['width']['high'][point[1]]:.3f});",
                  f"    $width(negedge {clock}, {measured['width']['low'][point[1]]:.3f});"]
        return lines
    out = cell.outputs[0]
    for pin in cell.inputs:
        arcs = {a["kind"]: a for a in measured["arcs"] if a["pin"] == pin}
        if "combinational" in arcs:
            arc = arcs["combinational"]
            lines.append(f"    ({pin} => {out}) = ({delay_at(arc, 'rise', entry):.3f}, {delay_at(arc, 'fall', entry):.3f});")
        elif "three_state_enable" in arcs:
            on, off = arcs["three_state_enable"], arcs.get("three_state_disable")
            rise, fall = delay_at(on, "rise", entry), delay_at(on, "fall", entry)
            if off and "rise" in off and "fall" in off:
                low_z, high_z = delay_at(off, "rise", entry), delay_at(off, "fall", entry)
                lines.append(f"    ({pin} => {out}) = ({rise:.3f}, {fall:.3f}, {low_z:.3f}, {rise:.3f}, "
                             f"{high_z:.3f}, {fall:.3f});")
            else:
                lines.append(f"    ({pin} => {out}) = ({rise:.3f}, {fall:.3f});")
    return lines


def verilog_text(cell, model, measured, tables, library):
    """the functional model with a specify block before endmodule"""
    body = [line for line in model.splitlines() if not line.startswith("//")]
    if not any(line.strip() == "endmodule" for line in body):
        raise CharError(f"cells/{cell.name}.v: no endmodule")
    head = [f"// {cell.name}.v: generated by ebret char from cells/{cell.name}.v and {library}.lib; do not edit"]
    if cell.fill or measured is None:
        return "\n".join(head + body) + "\n"
    out = []
    for line in body:
        if line.strip() == "endmodule":
            out += ["", "  specify"] + specify_lines(cell, measured, tables) + ["  endspecify"]
        out.append(line)
    return "\n".join(head + out) + "\n"


# ------------------------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------------------------
def version():
    cargo = REPO / "Cargo.toml"
    found = re.search(r'^version\s*=\s*"([^"]+)"', cargo.read_text(), re.MULTILINE) if cargo.is_file() else None
    if not found:
        raise CharError(f"{cargo}: no workspace version")
    return found.group(1)


def sources_of(netlist):
    """digests of what a cell's figures come from: its netlist, the characteriser and its tables"""
    digest = hashlib.sha256()
    for path in (REPO / "scripts" / "char.py", REPO / "scripts" / "seu.py", REPO / "tech" / "char.toml"):
        digest.update(path.read_bytes())
    return {"netlist": hashlib.sha256(netlist.read_bytes()).hexdigest(), "characteriser": digest.hexdigest()}


def read_measured(store, cells, netlist_pattern):
    """every cell's figures of this corner; a cell with none, or with figures older than its
    netlist or the characteriser, is named as missing"""
    measured, missing = {}, []
    for cell in cells:
        if cell.fill:
            continue
        path = store / f"{cell.name}.json"
        if not path.is_file():
            missing.append(f"no figures of {cell.name}")
            continue
        try:
            figures = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise CharError(f"{path}: cannot read: {error}")
        netlist = Path(netlist_pattern.format(cell=cell.name))
        if not netlist.is_file():
            raise CharError(f"{netlist}: netlist missing")
        if figures.get("sources") != sources_of(netlist):
            missing.append(f"the figures of {cell.name} are older than its netlist or the characteriser")
            continue
        measured[cell.name] = figures
    return measured, missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebret char", description="Liberty and Verilog timing views.")
    parser.add_argument("cells", nargs="*", help="default: every cell of tech/char.toml")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--config", default="tech/char.toml")
    parser.add_argument("--limits", default="signoff/ebret.limits.toml")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        char(args)
    except (CharError, SeuError) as error:
        print(f"char: FAIL: {error}", file=sys.stderr)
        return 2
    return 0


def char(args):
    if args.jobs < 1:
        raise CharError("--jobs takes a count of at least 1")
    tables, described = read_config(Path(args.config))
    corner = read_corner(args.corner, Path(args.limits))
    names = args.cells or list(described)
    for name in names:
        if name not in described:
            raise CharError(f"unknown cell {name}: {args.config} describes {', '.join(described)}")
    out = Path(args.out)
    store = out / "char" / corner.name
    store.mkdir(parents=True, exist_ok=True)
    env = spice_environment(store)
    header = own_header(store, corner)

    # measure
    for name in names:
        cell = load_cell(name, described)
        if cell.fill:
            continue
        netlist = Path(args.netlist.format(cell=name))
        read_netlist(netlist, name)
        fixture = Fixture(cell, corner, netlist, header, env, store / name)
        progress(f"{name} {corner.name}: measuring with {args.jobs} workers")
        measured = measure_flop(fixture, tables, args.jobs) if cell.flop else measure_combinational(fixture, tables, args.jobs)
        measured["sources"] = sources_of(netlist)
        (store / f"{name}.json").write_text(json.dumps(measured, indent=1))
        progress(f"{name} {corner.name}: {fixture.runs} runs")

    # library from every cell's measurements
    cells = [load_cell(name, described) for name in described]
    measured, missing = read_measured(store, cells, args.netlist)
    name = library_name(corner)
    path = out / "lib" / f"{name}.lib"
    # an older library of the corner goes, so that nothing reads it as this one
    if missing:
        path.unlink(missing_ok=True)
        progress(f"{path} not written: {'; '.join(missing)}")
        return
    (out / "lib").mkdir(parents=True, exist_ok=True)
    path.write_text(liberty_text(corner, cells, measured, tables, version()))
    progress(f"wrote {path}")
    if corner.name == "typ":
        (out / "verilog").mkdir(parents=True, exist_ok=True)
        for cell in cells:
            model = REPO / "cells" / f"{cell.name}.v"
            if not model.is_file():
                raise CharError(f"{model}: functional model missing")
            target = out / "verilog" / f"{cell.name}.v"
            target.write_text(verilog_text(cell, model.read_text(), measured.get(cell.name), tables, name))
        progress(f"wrote {out / 'verilog'}/*.v")


if __name__ == "__main__":
    sys.exit(main())
