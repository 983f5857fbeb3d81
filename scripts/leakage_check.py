#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# leakage_check.py: a flop's Liberty leakage against gear transients
# ------------------------------------------------------------------------------------------------

import argparse
import itertools
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))
from char import (D_SET, FAST_RAMP, LEAK_HOLD, LEAK_STEP, LEAK_WINDOW, LOAD_FALL, LOAD_RISE,  # noqa: E402
                  CharError, library_name, read_config)
from seu import SeuError, own_header, read_corner, read_netlist, spice_environment  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------------------------
CORNERS       = ("typ", "slow", "fast")
TOLERANCE     = 0.30              # share of the transient's figure
HELD          = 0.10              # Q within this share of VDD of the stored value at the window's end
UNIT          = "1pW"             # the only leakage_power_unit read
LOAD_FF       = 1.0               # on Q, as char loads it
MAX_STEP      = LEAK_STEP / 2     # ns, half of char's largest step
NGSPICE_LIMIT = 600               # seconds one run may take before it fails

# The window and every edge that writes the state are char.py's, so that both figures describe
# the same run. Times are in ns.
WINDOW = (LEAK_HOLD - LEAK_WINDOW, LEAK_HOLD)

# ngspice clips an avg measure's window to the run without an error and prints the clipped
# window, so each printed window is held to this one within this share of LEAK_HOLD.
WINDOW_MATCH = 1e-6

ERROR_LINE = re.compile(r"\berror\b|too small|aborted|failed", re.IGNORECASE)


class CheckError(Exception):
    """A check that cannot run. The message names the corner, the state and the fault."""


def progress(text):
    # one write a line, so that the workers' lines do not interleave
    sys.stderr.write(f"leakage_check: {text}\n")
    sys.stderr.flush()


# ------------------------------------------------------------------------------------------------
# States
# ------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Pins:
    clock: str
    data: str
    output: str


@dataclass(frozen=True)
class State:
    clock: int
    data: int
    stored: int

    def when(self, pins):
        """the Liberty condition, as char writes it"""
        terms = zip((pins.clock, pins.data, pins.output), (self.clock, self.data, self.stored))
        return "&".join(name if value else f"!{name}" for name, value in terms)

    def folder(self, pins):
        return f"{pins.clock}{self.clock}_{pins.data}{self.data}_{pins.output}{self.stored}".lower()


STATES = [State(*values) for values in itertools.product((0, 1), repeat=3)]


def read_pins(config, cell):
    """the flop's clock, data and output pins from tech/char.toml"""
    try:
        _, described = read_config(config)
    except CharError as error:
        raise CheckError(str(error))
    flop = described.get(cell, {}).get("flop")
    if not flop:
        raise CheckError(f"{config}: {cell} is not a flop there")
    try:
        return Pins(flop["clock"], flop["data"], flop["output"])
    except KeyError as error:
        raise CheckError(f"{config}: the flop {cell} names no {error}")


def parse_when(text, pins):
    """the state of a condition that names each pin once, negated or not"""
    values = {}
    for term in text.split("&"):
        found = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*", term)
        if not found or found.group(2) in values:
            raise CheckError(f"cannot read the condition '{text}'")
        values[found.group(2)] = 0 if found.group(1) else 1
    if sorted(values) != sorted((pins.clock, pins.data, pins.output)):
        raise CheckError(f"the condition '{text}' does not name {pins.clock}, {pins.data} and {pins.output} once each")
    return State(values[pins.clock], values[pins.data], values[pins.output])


# ------------------------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------------------------
def group_end(text, start, where):
    """index just past the brace that closes the group whose opening brace ends at start"""
    depth = 1
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise CheckError(f"{where}: a group is not closed")


def attributes(body, where):
    """the simple attributes of a group body that holds no group"""
    found = {}
    for statement in body.split(";"):
        if not statement.strip():
            continue
        name, colon, value = statement.partition(":")
        if not colon or not re.fullmatch(r"\s*[A-Za-z_][A-Za-z0-9_]*\s*", name):
            raise CheckError(f"{where}: cannot read '{statement.strip()}'")
        name = name.strip()
        if name in found:
            raise CheckError(f"{where}: {name} given twice")
        found[name] = value.strip()
    return found


def read_leakage(path, cell, pins):
    """each state's leakage_power value of the cell, in pW"""
    if not path.is_file():
        raise CheckError(f"{path}: Liberty missing")

    # comments out, their line breaks kept for line numbers
    text = re.sub(r"/\*.*?\*/", lambda comment: "\n" * comment.group().count("\n"), path.read_text(),
                  flags=re.DOTALL)

    # unit
    units = re.findall(r"\bleakage_power_unit\s*:\s*([^;]*);", text)
    if len(units) != 1 or units[0].strip().strip('"') != UNIT:
        raise CheckError(f"{path}: leakage_power_unit is {', '.join(units) or 'not given'}, not \"{UNIT}\"")

    # cell
    heads = list(re.finditer(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text))
    if len(heads) != 1:
        raise CheckError(f"{path}: {len(heads)} groups of cell {cell}, not one")
    start = heads[0].end()
    body = text[start:group_end(text, start, f"{path}: cell {cell}") - 1]

    # leakage groups
    found = {}
    for head in re.finditer(r"\bleakage_power\s*\(\s*\)\s*{", body):
        line = text.count("\n", 0, start + head.start()) + 1
        where = f"{path}:{line}: {cell} leakage_power"
        inner = body[head.end():group_end(body, head.end(), where) - 1]
        if "{" in inner:
            raise CheckError(f"{where}: holds a group")
        values = attributes(inner, where)
        for name in ("when", "value"):
            if name not in values:
                raise CheckError(f"{where}: no {name}")
        if not re.fullmatch(r'"[^"]*"', values["when"]):
            raise CheckError(f"{where}: cannot read when : {values['when']}")
        try:
            state = parse_when(values["when"].strip('"'), pins)
        except CheckError as error:
            raise CheckError(f"{where}: {error}")
        where = f"{where} {state.when(pins)}"
        try:
            value = float(values["value"])
        except ValueError:
            raise CheckError(f"{where}: garbled value '{values['value']}'")
        if not math.isfinite(value):
            raise CheckError(f"{where}: value {values['value']} is not a number")
        if state in found:
            raise CheckError(f"{where}: given twice")
        found[state] = value
    missing = [state.when(pins) for state in STATES if state not in found]
    if missing:
        raise CheckError(f"{path}: {cell} has no leakage_power of {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------
def pwl(points):
    return " ".join(f"{t:g}n {v:g}" for t, v in points)


def clock_points(state, vdd):
    points = [(0.0, 0.0), (LOAD_RISE, 0.0), (LOAD_RISE + FAST_RAMP, vdd)]
    if not state.clock:
        points += [(LOAD_FALL, vdd), (LOAD_FALL + FAST_RAMP, 0.0)]
    return points


def data_points(state, vdd):
    points = [(0.0, vdd * state.stored)]
    if state.data != state.stored:
        points += [(D_SET, vdd * state.stored), (D_SET + FAST_RAMP, vdd * state.data)]
    return points


def measure_names(pins):
    """the avg measures of each source's power and the find of Q"""
    return ["p_vdd", f"p_{pins.clock.lower()}", f"p_{pins.data.lower()}"], f"{pins.output.lower()}_end"


def deck(cell, ports, pins, corner, state, header, netlist):
    vdd = corner.vdd
    clock, data, output = pins.clock.lower(), pins.data.lower(), pins.output.lower()
    nets = {port: port.lower() for port in ports}
    powers, level = measure_names(pins)
    start, end = WINDOW
    groups = {
        "supplies": [("vvdd", "vdd 0", f"{vdd:g}"), ("vvss", "vss 0", "0")],
        "state written through CLK and D": [(f"v{clock}", f"{clock} 0", f"pwl({pwl(clock_points(state, vdd))})"),
                                            (f"v{data}", f"{data} 0", f"pwl({pwl(data_points(state, vdd))})")],
        "flip-flop under test": [("xdut", " ".join(nets[port] for port in ports), cell),
                                 (f"c{output}", f"{output} 0", f"{LOAD_FF:g}f")],
    }
    elements = [element for group in groups.values() for element in group]
    name_width = max(len(name) for name, _, _ in elements)
    node_width = max(len(nodes) for name, nodes, _ in elements if name != "xdut")
    lines = [f"{cell} leakage at {corner.name}, {state.when(pins)}",
             f".include {header.resolve()}",
             f".include {netlist.resolve()}"]
    for title, group in groups.items():
        lines += ["", f"* {title}"]
        lines += [f"{name:<{name_width}} {nodes:<{node_width}} {value}" for name, nodes, value in group]

    # solver and measures
    measure_width = max(len(name) for name in powers + [level])
    lines += ["",
              ".option noinit klu method=gear reltol=1e-4",
              f".tran {MAX_STEP:g}n {LEAK_HOLD:g}n 0 {MAX_STEP:g}n"]
    for name, node, source in zip(powers, ("vdd", clock, data), ("vvdd", f"v{clock}", f"v{data}")):
        lines.append(f".meas tran {name:<{measure_width}} avg  par('-v({node})*i({source})') "
                     f"from={start:g}n to={end:g}n")
    lines += [f".meas tran {level:<{measure_width}} find v({output}) at={end:g}n", ".end"]
    return "\n".join(lines) + "\n"


def check_ports(ports, pins, netlist):
    wanted = {pins.clock, pins.data, pins.output, "VDD", "VSS"}
    if sorted(p.upper() for p in ports) != sorted(p.upper() for p in wanted):
        raise CheckError(f"{netlist}: ports {' '.join(ports)}, not {' '.join(sorted(wanted))}")


# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------
def read_measures(output, pins, where):
    """each measure's value, the avg measures over the check's window only"""
    powers, level = measure_names(pins)
    found = {}
    for name in powers + [level]:
        lines = re.findall(rf"^\s*{name}\s*=(.*)$", output, re.MULTILINE | re.IGNORECASE)
        if len(lines) != 1:
            raise CheckError(f"{where}: {len(lines)} lines of the measure {name}, not one")
        words = lines[0].split()
        try:
            found[name] = float(words[0])
            if not math.isfinite(found[name]):
                raise ValueError
        except (IndexError, ValueError):
            raise CheckError(f"{where}: garbled measure {name} = {lines[0].strip()}")
        if name == level:
            continue
        window = re.fullmatch(r"\S+\s+from=\s*(\S+)\s+to=\s*(\S+)\s*", lines[0].strip())
        try:
            printed = (float(window.group(1)) * 1e9, float(window.group(2)) * 1e9)
        except (AttributeError, ValueError):
            raise CheckError(f"{where}: no window in the measure {name} = {lines[0].strip()}")
        if any(abs(a - b) > WINDOW_MATCH * LEAK_HOLD for a, b in zip(printed, WINDOW)):
            raise CheckError(f"{where}: the measure {name} spans {printed[0]:g} to {printed[1]:g} ns, "
                             f"not {WINDOW[0]:g} to {WINDOW[1]:g} ns")
    return found


def run_spice(folder, text, env, where):
    """ngspice -b on one deck, whose output must hold no error line"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=NGSPICE_LIMIT)
    except FileNotFoundError:
        raise CheckError(f"{where}: ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise CheckError(f"{where}: ngspice gave no answer for {NGSPICE_LIMIT} s")
    output = done.stdout + done.stderr
    (folder / "deck.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {done.returncode}"
        raise CheckError(f"{where}: ngspice: {reason} (see {folder / 'deck.log'})")
    return output


# ------------------------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------------------------
@dataclass
class Row:
    corner: str
    when: str
    liberty: float       # pW
    transient: float     # pW
    held: bool

    @property
    def ratio(self):
        return self.liberty / self.transient

    @property
    def passed(self):
        return self.held and within(self.liberty, self.transient)

    @property
    def verdict(self):
        return "pass" if self.passed else "LOST" if not self.held else "FAIL"


def within(liberty, transient):
    return abs(liberty - transient) <= TOLERANCE * transient


def holds(level, stored, vdd):
    """Q within HELD of the supply from the stored value"""
    return abs(level - vdd * stored) < HELD * vdd


def worst(rows):
    """the row furthest from its transient, as a share of it"""
    rows = list(rows)
    if not rows:
        raise CheckError("no state to judge")
    return max(rows, key=lambda row: abs(row.liberty - row.transient) / row.transient)


def transient_power(measures, pins, where):
    """every source's mean power in pW, which must lie above zero to be judged"""
    powers, _ = measure_names(pins)
    total = sum(measures[name] for name in powers) * 1e12
    if total <= 0:
        raise CheckError(f"{where}: the sources give {total:g} pW in the window")
    return total


def table(rows):
    lines = [f"{'corner':<7} {'state':<12} {'Liberty pW':>12} {'transient pW':>13} {'ratio':>9}  verdict"]
    for row in rows:
        lines.append(f"{row.corner:<7} {row.when:<12} {row.liberty:>12.6g} {row.transient:>13.6g} "
                     f"{row.ratio:>9.4g}  {row.verdict}")
    return lines


def failure_line(cell, row):
    if not row.held:
        return f"FAIL {cell} {row.corner} {row.when}: Q lost its stored value by {WINDOW[1]:g} ns"
    return (f"FAIL {cell} {row.corner} {row.when}: Liberty {row.liberty:.6g} pW is {row.ratio:.4g} times "
            f"the transient's {row.transient:.6g} pW, outside {TOLERANCE:.0%}")


# ------------------------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------------------------
def check(args):
    if args.jobs < 1:
        raise CheckError("--jobs takes a count of at least 1")

    # pins and netlist
    pins = read_pins(Path(args.config), args.cell)
    netlist = Path(args.netlist or f"build/extracted/{args.cell}.spice")
    try:
        ports = read_netlist(netlist, args.cell).ports
    except SeuError as error:
        raise CheckError(str(error))
    check_ports(ports, pins, netlist)
    out = Path(args.out)

    # corners and their Liberty
    corners, leakage, headers = [], {}, {}
    for name in args.corner or CORNERS:
        try:
            corner = read_corner(name, Path(args.limits))
        except SeuError as error:
            raise CheckError(f"{name}: {error}")
        path = Path(args.lib_dir) / f"{library_name(corner)}.lib"
        try:
            leakage[name] = read_leakage(path, args.cell, pins)
        except CheckError as error:
            raise CheckError(f"{name}: {error}")
        corners.append(corner)
    out.mkdir(parents=True, exist_ok=True)
    try:
        env = spice_environment(out)
        for corner in corners:
            (out / corner.name).mkdir(exist_ok=True)
            headers[corner.name] = own_header(out / corner.name, corner)
    except SeuError as error:
        raise CheckError(str(error))

    # transients
    def task(work):
        corner, state = work
        where = f"{args.cell} {corner.name} {state.when(pins)}"
        text = deck(args.cell, ports, pins, corner, state, headers[corner.name], netlist)
        output = run_spice(out / corner.name / state.folder(pins), text, env, where)
        measures = read_measures(output, pins, where)
        power = transient_power(measures, pins, where)
        level = measures[measure_names(pins)[1]]
        row = Row(corner.name, state.when(pins), leakage[corner.name][state], power,
                  holds(level, state.stored, corner.vdd))
        progress(f"{where}: {power:.6g} pW, {pins.output} {level:.3f} V at {WINDOW[1]:g} ns")
        return row

    work = [(corner, state) for corner in corners for state in STATES]
    progress(f"{args.cell}: {len(work)} transients to {LEAK_HOLD:g} ns with {args.jobs} workers")
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(task, item) for item in work]
        try:
            rows = [future.result() for future in futures]
        except CheckError:
            for future in futures:
                future.cancel()
            raise
    progress(f"{args.cell}: {len(rows)} transients in {time.monotonic() - began:.1f} s")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="leakage_check",
                                     description="A flop's Liberty leakage against gear transients.")
    parser.add_argument("cell")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: typ, slow and fast")
    parser.add_argument("--lib-dir", default="build/lib")
    parser.add_argument("--netlist", help="default build/extracted/CELL.spice")
    parser.add_argument("--config", default="tech/char.toml")
    parser.add_argument("--limits", default="signoff/ebret.limits.toml")
    parser.add_argument("--out", default="build/leakage_check")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        rows = check(args)
    except (CheckError, OSError) as error:
        print(f"leakage_check: FAIL {args.cell}: {error}", file=sys.stderr)
        return 2

    # report
    failed = [row for row in rows if not row.passed]
    lines = table(rows) + [failure_line(args.cell, row) for row in failed]
    extreme = worst(rows)
    lines.append(f"{args.cell}: {len(rows) - len(failed)} of {len(rows)} states within {TOLERANCE:.0%}, "
                 f"furthest {extreme.corner} {extreme.when} at {extreme.ratio:.4g} times")
    (Path(args.out) / f"{args.cell}.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(f"leakage_check: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
