#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# enable_filter.py: CE2_X1 enable filter on the routed shift8
# ------------------------------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))
import keeper_drift  # noqa: E402
import seu  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------------------------
BLOCK     = REPO / "build" / "block" / "shift8"
NETLIST   = BLOCK / "6_final.v"
SPEF      = BLOCK / "6_final.spef"
EXTRACTED = REPO / "build" / "extracted"
SCHEMATIC = REPO / "cells"
LIMITS    = REPO / "signoff" / "ebret.limits.toml"
OUT       = REPO / "build" / "enable_filter"
CORNERS   = ("typ", "slow", "fast")
JOBS      = 3

# ------------------------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------------------------
FILLER    = re.compile(r"FILL_X[0-9]+")
SUPPLIES  = {"VDD": "vdd", "VSS": "vss"}
DRIVER    = seu.DRIVER                          # INV_X1 between each source and its pin
INPUTS    = ("CLK", "EN_A", "EN_B", "SI")
OUTPUT    = "Q"
JOIN_OUT  = "SHIFT_N"
LOAD_FF   = seu.LOAD_FF                         # each Q, about two gate inputs

# ------------------------------------------------------------------------------------------------
# Timeline, in ns at the ideal sources
# ------------------------------------------------------------------------------------------------
# The pins see each edge one INV_X1 delay later. Clock k rises at (k + 1/2) PERIOD and the inputs
# change at k PERIOD, half a period before. OpenSTA on the routed block at slow gives a least
# period of 1.62 ns from register to register and needs 1.60 ns from EN_B to a D
# (build/block_timing/report.txt), so 4 ns leaves each input 2 ns before its edge.
PERIOD      = 4.0
EDGE        = seu.EDGE                          # source ramps
WORD        = "10101010"                        # Q[7] down to Q[0]
FILL        = 8                                 # clocks shifting WORD in
HOLD_BEFORE = 2                                 # clocks holding before the pulse
HOLD_AFTER  = 2                                 # clocks holding after the pulse's clock
PULSE       = 0.2                               # width at mid-supply, one copy
CONTROL     = 0.5                               # width at mid-supply, the wide runs
EDGE_IN     = 0.05                              # its clock rises this long before the pulse ends
PULSE_RANGE = (0.1, 2.0)                        # widths --pulse-ps takes, inside the pulse's clock

# The narrowest feature of the stimulus is the 200 ps pulse with 50 ps ramps, and ngspice breaks
# its step at every corner of a PWL source, so a 50 ps largest step resolves it. The strike
# harness's 10 ps step made one run of the block take 7 minutes.
MAX_STEP    = 0.05

# A 200 ps pulse on both copies does not get through the enable path at typ or slow: SHIFT_N
# carries about 53 fF (12.6 fF of wire and 16 clock pins of CECG2_X1), which CE2_X1 cannot swing in
# that time. So the deck runs three transients. The first pulses one copy for 200 ps. The second
# pulses one copy for CONTROL, and the third pulses both copies for CONTROL, the control that
# shows the deck can see a pulse the enable path passes.

# Every neighbour pair of WORD differs and SI holds the complement of Q[0] from the first hold
# clock on, so one spurious shift turns every stage. EDGE_IN puts the clock's rising edge late in
# the pulse, so that a shift the pulse lets through has the most time to reach D before the edge.

# ------------------------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------------------------
RAIL_BAND     = 0.1      # of the supply: Q held, and SHIFT_N's band around its held rail
NGSPICE_GUARD = 3600     # seconds, only to turn a hung ngspice into a failure


class FilterError(Exception):
    """A check that cannot run. The message names the file and the fault."""


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict           # cell pin -> net


@dataclass
class Block:
    path: Path
    inputs: list
    outputs: list
    instances: list
    nets: list           # every net on an instance pin or a port, in first-seen order
    fillers: int = 0


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)


# ------------------------------------------------------------------------------------------------
# Routed netlist
# ------------------------------------------------------------------------------------------------
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
DECLARE    = re.compile(rf"(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*({IDENTIFIER}"
                        rf"(?:\s*,\s*{IDENTIFIER})*)", re.DOTALL)
INSTANCE   = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", re.DOTALL)
CONNECTION = re.compile(r"\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*([^()]*?)\s*\)")
BIT        = re.compile(rf"({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?")


def plain(name):
    """An identifier without its escape."""
    return name[1:] if name.startswith("\\") else name


def net_name(text, declared, where):
    """The net that a pin's expression names: a scalar, or one bit of a vector."""
    found = BIT.fullmatch(text)
    if not found:
        raise FilterError(f"{where}: cannot read the connection '{text}' (only a net or one bit of a vector)")
    name, index = plain(found.group(1)), found.group(2)
    span = declared.get(name, "undeclared")
    if span == "undeclared":
        raise FilterError(f"{where}: net {name} is not declared")
    if index is None:
        if span is not None:
            raise FilterError(f"{where}: vector {name} connected whole to a one-bit pin")
        return name
    if span is None or not min(span) <= int(index) <= max(span):
        raise FilterError(f"{where}: {name}[{index}] is not a bit of a declared vector")
    return f"{name}[{int(index)}]"


def read_block(path):
    """The routed netlist's one module: ports, instances other than fillers, and their nets."""
    if not path.is_file():
        raise FilterError(f"{path}: routed netlist missing")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\bendmodule\b", ";endmodule;", text)
    module, ended, declared, directions, instances, fillers = None, False, {}, {}, [], 0
    for statement in (s.strip() for s in text.split(";")):
        if not statement:
            continue
        where = f"{path}: '{' '.join(statement.split())[:60]}'"
        head = statement.split()[0]
        if ended:
            raise FilterError(f"{where}: statement after endmodule (one module a file)")
        if head == "module":
            if module is not None:
                raise FilterError(f"{where}: second module")
            module = statement.split()[1].split("(")[0]
        elif module is None:
            raise FilterError(f"{where}: statement before the module")
        elif head == "endmodule":
            ended = True
        elif head in ("input", "output", "inout", "wire"):
            found = DECLARE.fullmatch(statement)
            if not found:
                raise FilterError(f"{where}: cannot read the declaration")
            kind, msb, lsb, names = found.groups()
            span = None if msb is None else (int(msb), int(lsb))
            for name in (plain(n.strip()) for n in names.split(",")):
                if kind != "wire" and name in directions:
                    raise FilterError(f"{where}: port {name} declared twice")
                if kind != "wire":
                    directions[name] = kind
                declared[name] = span
        else:
            found = INSTANCE.fullmatch(statement)
            if not found:
                raise FilterError(f"{where}: cannot read the statement")
            cell, name, body = plain(found.group(1)), plain(found.group(2)), found.group(3)
            if CONNECTION.sub("", body).replace(",", "").strip():
                raise FilterError(f"{where}: cannot read the connections of {name}")
            pins = {}
            for pin, expression in CONNECTION.findall(body):
                if pin in pins:
                    raise FilterError(f"{where}: pin {pin} of {name} connected twice")
                pins[pin] = net_name(expression, declared, where) if expression else None
            if FILLER.fullmatch(cell):
                if any(net is not None for net in pins.values()):
                    raise FilterError(f"{where}: filler {name} has a connection")
                fillers += 1
                continue
            instances.append(Instance(name, cell, pins))
    if module is None or not ended:
        raise FilterError(f"{path}: no complete module")

    # ports and nets
    def bits(name):
        span = declared[name]
        return [name] if span is None else [f"{name}[{i}]" for i in range(min(span), max(span) + 1)]
    inputs = [bit for name, kind in directions.items() if kind == "input" for bit in bits(name)]
    outputs = [bit for name, kind in directions.items() if kind == "output" for bit in bits(name)]
    nets = list(dict.fromkeys(inputs + outputs + [net for i in instances for net in i.pins.values() if net]))
    return Block(path, inputs, outputs, instances, nets, fillers)


# ------------------------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------------------------
def cell_ports(name, extracted, schematic):
    """The cell's port order from its schematic, which its extracted netlist must share."""
    netlist = extracted / f"{name}.spice"
    source = schematic / f"{name}.cdl"
    if not netlist.is_file():
        raise FilterError(f"{netlist}: no extracted netlist of {name} (signoff extract signoff/ebret.toml {name})")
    if not source.is_file():
        raise FilterError(f"{source}: no schematic of {name}")
    try:
        ports = seu.read_netlist(source, name).ports
        own = seu.read_netlist(netlist, name).ports
    except seu.SeuError as error:
        raise FilterError(str(error))
    if [p.upper() for p in own] != [p.upper() for p in ports]:
        raise FilterError(f"{netlist}: {name} has ports {' '.join(own)}, its schematic {' '.join(ports)}")
    return ports


def check_cells(block, extracted, schematic):
    """Port orders of every cell the block and the drivers use; every signal pin connected."""
    cells = {}
    for name in sorted({i.cell for i in block.instances} | {DRIVER}):
        cells[name] = cell_ports(name, extracted, schematic)
    for instance in block.instances:
        ports = cells[instance.cell]
        signals = [p for p in ports if p.upper() not in SUPPLIES]
        supplies = [p for p in instance.pins if p.upper() in SUPPLIES]
        unknown = [p for p in instance.pins if p not in ports]
        if supplies:
            raise FilterError(f"{block.path}: {instance.name} connects {' '.join(supplies)}, which the deck ties")
        if unknown:
            raise FilterError(f"{block.path}: {instance.name} connects {' '.join(unknown)}, "
                              f"not pins of {instance.cell}")
        open_pins = [p for p in signals if instance.pins.get(p) is None]
        if open_pins:
            raise FilterError(f"{block.path}: {instance.name} leaves {' '.join(open_pins)} open")
    return cells


# ------------------------------------------------------------------------------------------------
# SPEF
# ------------------------------------------------------------------------------------------------
C_UNITS = {"PF": 1e-12, "FF": 1e-15}
HEADER  = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
           "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT", "*POWER_NETS",
           "*GROUND_NETS"}
NUMBER  = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")

# OpenRCX writes a net's total as the sum of its *CAP entries, ground and coupling, each to six
# figures. A total that differs from that sum by more than the rounding marks a garbled net.
SUM_TOLERANCE = 1e-4     # relative


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise FilterError(f"{where}: '{text}' is not a number")
    return float(text)


def read_spef(path):
    """Each net's total capacitance in F, by its name with escapes removed."""
    if not path.is_file():
        raise FilterError(f"{path}: SPEF missing")
    lines = [(n, line.split("//")[0].strip()) for n, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(n, line) for n, line in lines if line]
    if not lines or lines[0][1].split()[0] != "*SPEF":
        raise FilterError(f"{path}: not a SPEF (no *SPEF line first)")
    unit, names, totals, section, net = None, {}, {}, "header", None
    for n, line in lines:
        where = f"{path}:{n}"
        words = line.split()
        key = words[0]

        # net sections
        if net is not None:
            if key == "*END":
                if net["section"] != "*RES" and net["section"] != "*CAP":
                    raise FilterError(f"{where}: net {net['name']} ends without *CAP")
                total, summed = net["total"], net["summed"]
                if abs(total - summed) > SUM_TOLERANCE * max(abs(total), abs(summed)) + 1e-12:
                    raise FilterError(f"{where}: net {net['name']} totals {total:g} but its *CAP entries "
                                      f"sum to {summed:g}")
                totals[net["name"]] = total
                net = None
            elif key in ("*CONN", "*CAP", "*RES"):
                net["section"] = key
            elif net["section"] == "*CONN" and key in ("*I", "*P") and len(words) >= 3:
                pass
            elif net["section"] == "*CAP" and len(words) in (3, 4):
                net["summed"] += number(words[-1], where)
            elif net["section"] == "*RES" and len(words) == 4:
                number(words[-1], where)
            else:
                raise FilterError(f"{where}: cannot read '{line}' in net {net['name']}")
            continue

        # header and top-level sections
        if key in HEADER and section != "*D_NET":
            if key == "*C_UNIT":
                if len(words) != 3 or words[2].upper() not in C_UNITS:
                    raise FilterError(f"{where}: cannot read the capacitance unit '{line}'")
                unit = number(words[1], where) * C_UNITS[words[2].upper()]
        elif key in ("*NAME_MAP", "*PORTS"):
            section = key
        elif key == "*D_NET":
            section = key
            if unit is None:
                raise FilterError(f"{where}: net before any *C_UNIT")
            if len(words) != 3:
                raise FilterError(f"{where}: cannot read '{line}'")
            name = words[1]
            if name.startswith("*"):
                if name not in names:
                    raise FilterError(f"{where}: {name} is not in the name map")
                name = names[name]
            name = name.replace("\\", "")
            if name in totals:
                raise FilterError(f"{where}: net {name} given twice")
            net = {"name": name, "total": number(words[2], where), "summed": 0.0, "section": None}
        elif section == "*NAME_MAP" and re.fullmatch(r"\*[0-9]+", key) and len(words) == 2:
            names[key] = words[1]
        elif section == "*PORTS" and len(words) >= 2 and not key.startswith("*"):
            pass
        else:
            raise FilterError(f"{where}: cannot read '{line}'")
    if net is not None:
        raise FilterError(f"{path}: net {net['name']} has no *END")
    if unit is None:
        raise FilterError(f"{path}: no *C_UNIT")
    if not totals:
        raise FilterError(f"{path}: no *D_NET")
    return {name: total * unit for name, total in totals.items()}


def wiring(block, spef):
    """Each net of the block with its SPEF capacitance; a net missing from the SPEF stops the check."""
    missing = [net for net in block.nets if net not in spef]
    if missing:
        raise FilterError(f"{block.path}: net {' '.join(missing)} not in the SPEF")
    return {net: spef[net] for net in block.nets}


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------
def node(net):
    """A net as an ngspice node, which ngspice reads in lower case."""
    return re.sub(r"[^a-z0-9_]", "_", net.lower()).strip("_") or "_"


def source(pin):
    return f"{node(pin)}_source"


def node_names(block):
    """Node of each net, refused when two nets or a net and a deck node share one."""
    nodes = {net: node(net) for net in block.nets}
    taken = {"0", *SUPPLIES.values(), *(source(pin) for pin in INPUTS)}
    seen = {}
    for net, name in nodes.items():
        if name in taken or name in seen:
            other = seen.get(name, "a node of the deck")
            raise FilterError(f"{block.path}: nets {net} and {other} would share node {name}")
        seen[name] = net
    return nodes


def check_ports(block):
    """The bench drives CLK, EN_A, EN_B and SI and loads Q; the block must have just those ports."""
    outputs = [f"{OUTPUT}[{k}]" for k in range(len(WORD))]
    if sorted(block.inputs) != sorted(INPUTS) or sorted(block.outputs) != sorted(outputs):
        raise FilterError(f"{block.path}: ports {' '.join(block.inputs + block.outputs)}, the bench wants "
                          f"inputs {' '.join(INPUTS)} and outputs {OUTPUT}[{len(WORD) - 1}:0]")
    if JOIN_OUT not in block.nets:
        raise FilterError(f"{block.path}: no net {JOIN_OUT}")
    return outputs


def block_lines(block, cells, capacitance, load_ff=LOAD_FF):
    """The block on its cells' extracted netlists, its wiring capacitance and the Q loads."""
    nodes = node_names(block)
    lines = ["* block, its fillers left out"]
    names = set()
    for instance in block.instances:
        name = f"x{node(instance.name)}"
        if name in names:
            raise FilterError(f"{block.path}: two instances would share the element {name}")
        names.add(name)
        pins = [SUPPLIES[p.upper()] if p.upper() in SUPPLIES else nodes[instance.pins[p]]
                for p in cells[instance.cell]]
        lines.append(f"{name} {' '.join(pins)} {instance.cell}")

    # The SPEF's total of each net, coupling included, goes to ground as one capacitor, and the
    # net's resistance is left out. While the copies disagree, SHIFT_N floats and the filter relies
    # on the charge it holds. The total carries that charge whole, and the wire's resistance would
    # only spread it along the net. Without the resistance a driven edge reaches every gate a
    # little sooner and sharper, so the control run sees its pulse at least as well as the routed
    # wire would let it.
    lines.append("* wiring, the SPEF's total of each net to ground")
    for net in block.nets:
        lines.append(f"cwire_{nodes[net]} {nodes[net]} 0 {capacitance[net]:.6g}")

    lines.append("* Q loads")
    for net in block.outputs:
        lines.append(f"cload_{nodes[net]} {nodes[net]} 0 {load_ff:g}f")
    return lines


def pwl(start, changes, vdd):
    """An ideal source's PWL that drives an INV_X1 to give the pin its value: starting at start,
    then each (time, value) change ramping over EDGE."""
    points, level, last = [(0.0, start)], start, 0.0
    for at, value in changes:
        if at <= last:
            raise FilterError(f"stimulus: change at {at:g} ns overlaps the one before")
        points += [(at, level), (at + EDGE, value)]
        level, last = value, at + EDGE
    return "PWL(" + " ".join(f"{t:.4f}n {vdd * (1 - v):g}" for t, v in points) + ")"


def timeline(pulse=PULSE):
    """Pin values and times of the sequence, and the sample times, in ns."""
    pulse_clock = FILL + HOLD_BEFORE
    clocks = pulse_clock + 1 + HOLD_AFTER
    rise = lambda k: (k + 0.5) * PERIOD  # noqa: E731
    start = rise(pulse_clock) + EDGE_IN - pulse
    held_si = 1 - int(WORD[-1])
    bits = [int(b) for b in WORD]
    return {
        "clk": [(t, v) for k in range(clocks) for t, v in ((rise(k), 1), ((k + 1) * PERIOD, 0))],
        "si": (bits[0], [(k * PERIOD, bits[k]) for k in range(1, FILL)] + [(FILL * PERIOD, held_si)]),
        "hold": [(FILL * PERIOD, 0)],
        "pulse": [(FILL * PERIOD, 0), (start, 1), (start + pulse, 0)],
        "pulse_start": start,
        "before": [(FILL + k) * PERIOD for k in range(HOLD_BEFORE + 1)],
        "after": [(pulse_clock + 1 + k) * PERIOD for k in range(HOLD_AFTER + 1)],
        "end": clocks * PERIOD + 0.1,
    }


def sample_name(run, net, at):
    return f"{run}_{node(net)}_at_{at:g}".replace(".", "p")


def measures(run, outputs, pulsed, corner, times):
    """ngspice measures of one run: each Q at each sample, SHIFT_N's extremes from the pulse on,
    and the pulse's width at its pin."""
    mid = corner.vdd / 2
    lines = []
    for at in times["before"] + times["after"]:
        for net in outputs:
            lines.append(f"meas tran {sample_name(run, net, at)} find v({node(net)}) at={at:g}n")
    window = f"from={times['pulse_start']:g}n to={times['end']:g}n"
    lines.append(f"meas tran {run}_shift_n_min min v({node(JOIN_OUT)}) {window}")
    lines.append(f"meas tran {run}_shift_n_max max v({node(JOIN_OUT)}) {window}")
    after = times["pulse_start"] - PERIOD / 4
    lines.append(f"meas tran {run}_pulse_width trig v({node(pulsed)}) val={mid:g} td={after:g}n rise=1 "
                 f"targ v({node(pulsed)}) val={mid:g} td={after:g}n fall=1")
    return lines


def deck(block, cells, capacitance, corner, library, extracted, title, pulse=PULSE):
    """The whole routed block at one corner: one copy pulsed, then one copy and both copies
    pulsed for CONTROL."""
    times = timeline(pulse)
    wide = timeline(CONTROL)
    v = corner.vdd
    outputs = check_ports(block)
    header = keeper_drift.header(library, keeper_drift.Corner(corner.process, v, corner.temp, corner.params))
    sources = {
        "CLK":  pwl(0, times["clk"], v),
        "EN_A": pwl(1, times["pulse"], v),
        "EN_B": pwl(1, times["hold"], v),
        "SI":   pwl(*times["si"], v),
    }
    wide_pulse = pwl(1, wide["pulse"], v)
    lines = [title, *header]
    lines += [f".include {(extracted / f'{cell}.spice').resolve()}" for cell in cells]
    lines += ["* supplies", "Vdd vdd 0 {vdd}", "Vss vss 0 0"]

    # An ideal source on a pin would absorb charge, as in the library's strike benches, so each
    # drives its pin through INV_X1 and carries the pin's inverse.
    lines.append("* stimulus through INV_X1")
    for pin in INPUTS:
        lines.append(f"v{source(pin)} {source(pin)} 0 {sources[pin]}")
        lines.append(f"x{node(pin)}_driver {source(pin)} {node(pin)} vdd vss {DRIVER}")
    lines += block_lines(block, cells, capacitance)

    # one copy at the stated width, one copy wide, both copies wide
    tran = f"tran {MAX_STEP:g}n {times['end']:g}n 0 {MAX_STEP:g}n"
    lines += [
        "." + tran,
        ".control",
        "option numdgt=7",
        "run",
        *measures("filter", outputs, "EN_A", corner, times),
        f"alter @v{source('EN_A')}[pwl] = [ {wide_pulse[4:-1]} ]",
        tran,
        *measures("wide", outputs, "EN_A", corner, wide),
        f"alter @v{source('EN_B')}[pwl] = [ {wide_pulse[4:-1]} ]",
        tran,
        *measures("control", outputs, "EN_B", corner, wide),
        "quit",
        ".endc",
        ".end",
    ]
    return lines


# ------------------------------------------------------------------------------------------------
# Corners and runs
# ------------------------------------------------------------------------------------------------
def read_corners(limits, names):
    """The named corners of the limits file, each at its own supply and temperature."""
    if not limits.is_file():
        raise FilterError(f"{limits}: limits file missing")
    try:
        data = tomllib.loads(limits.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FilterError(f"{limits}: {error}")
    found = {c.get("name"): c for c in data.get("corner", [])}
    corners = []
    for name in names:
        corner = found.get(name)
        if corner is None:
            raise FilterError(f"{limits}: no corner {name}")
        try:
            corners.append(Corner(name, corner["process"], float(corner["vdd"]), float(corner["temp"]),
                                  dict(corner.get("params", {}))))
        except (KeyError, ValueError, TypeError) as error:
            raise FilterError(f"{limits}: corner {name} lacks {error}")
    return corners


def run_ngspice(work, lines):
    """One ngspice process on work/run.sp; its log must be free of errors. The log and the wall
    time in seconds."""
    env, library = spice_environment(work)
    deck_path = work / "run.sp"
    deck_path.write_text("\n".join(lines) + "\n")
    began = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=work, env=env, capture_output=True,
                              text=True, timeout=NGSPICE_GUARD)
    except FileNotFoundError:
        raise FilterError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise FilterError(f"{deck_path}: ngspice ran past {NGSPICE_GUARD} s")
    seconds = time.monotonic() - began
    log = done.stdout + done.stderr
    (work / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise FilterError(f"{work / 'run.log'}: ngspice failed (exit {done.returncode}): "
                          f"{errors[0].strip() if errors else 'see the log'}")
    return log, seconds


def spice_environment(work):
    try:
        return keeper_drift.spice_environment(work)
    except keeper_drift.DriftError as error:
        raise FilterError(str(error))


# ------------------------------------------------------------------------------------------------
# Measurements and verdict
# ------------------------------------------------------------------------------------------------
@dataclass
class Run:
    before: dict         # (net, ns) -> V
    after: dict
    shift_n_min: float
    shift_n_max: float
    pulse_ps: float


def printed(log, name, where):
    """The one value ngspice printed under name."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise FilterError(f"{where}: {len(found)} values of the measure {name}, not one")
    return number(found[0], where)


def read_run(log, run, outputs, where):
    times = timeline()
    value = lambda name: printed(log, name, where)  # noqa: E731
    return Run({(net, at): value(sample_name(run, net, at)) for at in times["before"] for net in outputs},
               {(net, at): value(sample_name(run, net, at)) for at in times["after"] for net in outputs},
               value(f"{run}_shift_n_min"), value(f"{run}_shift_n_max"),
               value(f"{run}_pulse_width") * 1e12)


def word_bits(outputs):
    """Each Q's stored value: WORD's last bit is Q[0]."""
    return {net: int(WORD[len(WORD) - 1 - k]) for k, net in enumerate(outputs)}


def off_word(samples, outputs, vdd):
    """Samples outside RAIL_BAND of the word's rail, earliest first."""
    bits = word_bits(outputs)
    wrong = []
    for (net, at), volts in sorted(samples.items(), key=lambda item: (item[0][1], outputs.index(item[0][0]))):
        held = volts >= (1 - RAIL_BAND) * vdd if bits[net] else volts <= RAIL_BAND * vdd
        if not held:
            wrong.append((net, at, volts))
    return wrong


def excursion(run, vdd):
    """SHIFT_N's worst distance from its held rail, VDD, on either side."""
    return max(vdd - run.shift_n_min, run.shift_n_max - vdd)


def held(name, run, outputs, v, band, notes):
    """Whether a one-copy run kept the word and SHIFT_N's band, with its part of the line."""
    lost = off_word(run.before, outputs, v)
    changed = off_word(run.after, outputs, v)
    worst = excursion(run, v)
    passed = True
    if lost:
        passed = False
        net, at, volts = lost[0]
        notes.append(f"{name}: word lost before the pulse ({net} {volts:.3f} V at {at:g} ns)")
    if changed:
        passed = False
        net, at, volts = changed[0]
        notes.append(f"{name}: {net} {volts:.3f} V at {at:g} ns")
    if worst > band:
        passed = False
        notes.append(f"{name}: SHIFT_N left its band")
    verdict = "changed" if changed else "held"
    return passed, (f"EN_A {run.pulse_ps:.0f} ps {verdict}, SHIFT_N worst excursion {worst:.4f} V")


def judge(corner, filtered, wide, control, outputs=None):
    """Whether the corner holds through both one-copy pulses and the control gets through, with
    its line."""
    outputs = outputs or [f"{OUTPUT}[{k}]" for k in range(len(WORD))]
    v = corner.vdd
    band = RAIL_BAND * v
    notes = []

    # one copy
    filter_ok, filter_text = held("filter", filtered, outputs, v, band, notes)
    wide_ok, wide_text = held("wide", wide, outputs, v, band, notes)
    passed = filter_ok and wide_ok
    text = (f"{corner.name} ({corner.process}, {v:g} V, {corner.temp:g} C): {filter_text}; {wide_text} "
            f"(band {band:.4f} V)")

    # both copies
    control_lost = off_word(control.before, outputs, v)
    control_changed = off_word(control.after, outputs, v)
    through = control.shift_n_min < v / 2
    if control_lost:
        passed = False
        net, at, volts = control_lost[0]
        notes.append(f"control lost the word before the pulse ({net} {volts:.3f} V at {at:g} ns)")
    if not control_changed and not through:
        passed = False
        notes.append("control pulse did not get through")
    stages = len({net for net, _, _ in control_changed})
    text += (f"; both {control.pulse_ps:.0f} ps {'changed' if control_changed else 'held'} ({stages} of "
             f"{len(outputs)} stages), SHIFT_N down to {control.shift_n_min:.4f} V")
    if notes:
        text += f"; {', '.join(notes)}"
    return passed, text


# ------------------------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------------------------
def prepare(netlist, spef, extracted, schematic):
    """The block, its cells and its wiring, each read and checked."""
    block = read_block(netlist)
    cells = check_cells(block, extracted, schematic)
    check_ports(block)
    node_names(block)
    return block, cells, wiring(block, read_spef(spef))


def corner_run(block, cells, capacitance, corner, extracted, out, pulse=PULSE):
    """One corner, one ngspice process: verdict, line and wall time."""
    work = out / corner.name
    work.mkdir(parents=True, exist_ok=True)
    _, library = spice_environment(work)
    title = f"shift8 enable filter: routed block at {corner.name}, one copy pulsed, then both"
    log, seconds = run_ngspice(work, deck(block, cells, capacitance, corner, library, extracted, title, pulse))
    outputs = check_ports(block)
    where = work / "run.log"
    runs = [read_run(log, name, outputs, where) for name in ("filter", "wide", "control")]
    passed, line = judge(corner, *runs, outputs)
    return passed, f"{line}; {seconds:.0f} s"


def main(argv=None):
    parser = argparse.ArgumentParser(description="CE2_X1 enable filter on the routed shift8, in ngspice.")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--spef", type=Path, default=SPEF)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--cells", type=Path, default=SCHEMATIC, help="folder of the cells' schematics")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="repeatable; all three by default")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice processes at once, at most {JOBS}")
    parser.add_argument("--pulse-ps", type=float, default=PULSE * 1000,
                        help=f"width of the enable pulse, {PULSE_RANGE[0] * 1000:g} to {PULSE_RANGE[1] * 1000:g} ps")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    pulse = args.pulse_ps / 1000
    if not PULSE_RANGE[0] <= pulse <= PULSE_RANGE[1]:
        parser.error(f"--pulse-ps {args.pulse_ps:g} is outside {PULSE_RANGE[0] * 1000:g} to "
                     f"{PULSE_RANGE[1] * 1000:g} ps")
    names = list(dict.fromkeys(args.corner or CORNERS))
    try:
        corners = read_corners(args.limits, names)
        block, cells, capacitance = prepare(args.netlist, args.spef, args.extracted, args.cells)
    except FilterError as error:
        print(f"enable_filter: FAIL: {error}")
        return 2
    print(f"enable_filter: {args.netlist}, {len(block.instances)} instances, {block.fillers} fillers left out, "
          f"{len(capacitance)} nets from {args.spef}, period {PERIOD:g} ns, pulse {pulse * 1000:g} ps")

    # corners, at most JOBS at once
    def one(corner):
        try:
            return corner_run(block, cells, capacitance, corner, args.extracted, args.out, pulse)
        except FilterError as error:
            return False, f"{corner.name}: cannot run: {error}"
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, JOBS))) as pool:
        results = list(pool.map(one, corners))
    for _, line in results:
        print(f"enable_filter: {line}")
    passed = all(ok for ok, _ in results)
    print(f"enable_filter: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
