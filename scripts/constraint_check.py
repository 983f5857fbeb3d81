#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# constraint_check.py: Liberty setup and hold against converged searches
# ------------------------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))
from char import (SEARCH_HIGH, SEARCH_LOW, CharError, Fixture, constraint_searches, library_name,  # noqa: E402
                  load_cell, read_config, run_searches)
from seu import SeuError, own_header, read_corner, read_netlist, spice_environment  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------------------------
CORNERS       = ("typ", "slow", "fast")
LIMIT_PS      = 2.0        # the specification's re-simulation bound: 5% of the figure or 2 ps,
LIMIT_SHARE   = 0.05       #   the greater
STEP_NS       = 0.005      # largest time step, converged by halving (scripts/char.py)
TRTOL         = 0.15       # truncation error bound
RESOLUTION_PS = 0.1        # the bisection ends within this
TIME_UNIT     = "1ns"      # the only time_unit read

# Each search spans the Liberty's entry plus and minus window(entry), and both ends are simulated
# before the bisection. A converged figure outside that span lies further from the entry than
# the limit allows, so a search whose ends do not bracket the capture is a miss. It runs again
# over the characteriser's whole range, so that the report gives its figure.
WINDOW_SHARE = LIMIT_SHARE / (1 - LIMIT_SHARE)

KINDS = {"setup_rising": "setup", "hold_rising": "hold"}
EDGES = {"rise_constraint": "rise", "fall_constraint": "fall"}


class CheckError(Exception):
    """A check that cannot run. The message names the corner, the table and the fault."""


def progress(text):
    # one write a line, so that the corners' lines do not interleave
    sys.stderr.write(f"constraint_check: {text}\n")
    sys.stderr.flush()


# ------------------------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------------------------
@dataclass
class Group:
    """A Liberty group: its kind and arguments, simple and complex attributes, inner groups."""
    kind: str
    arguments: list
    line: int
    attributes: dict
    groups: list

    def inner(self, kind):
        return [group for group in self.groups if group.kind == kind]


TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|^*]+|[(){}:;,]|\S')


def tokens(text):
    """(token, line) pairs of a Liberty text without comments or line continuations"""
    text = re.sub(r"/\*.*?\*/", lambda comment: "\n" * comment.group().count("\n"), text, flags=re.DOTALL)
    text = re.sub(r"\\[ \t]*\n", " \n", text)
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        found += [(token, number) for token in TOKEN.findall(line)]
    return found


def parse_liberty(text, where):
    """the library group of a Liberty text"""
    items = tokens(text)
    position = 0

    def peek():
        return items[position][0] if position < len(items) else None

    def take(wanted=None):
        nonlocal position
        if position >= len(items):
            raise CheckError(f"{where}: the text ends inside a group")
        token, line = items[position]
        if wanted is not None and token != wanted:
            raise CheckError(f"{where}:{line}: '{token}' where '{wanted}' belongs")
        position += 1
        return token, line

    def body(group, end):
        """statements up to the end token: '}' inside a group, None at the top of the text"""
        while peek() != end:
            name, line = take()
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
                raise CheckError(f"{where}:{line}: cannot read '{name}'")
            if peek() == ":":
                take(":")
                value = []
                while peek() != ";":
                    value.append(take()[0])
                take(";")
                if not value:
                    raise CheckError(f"{where}:{line}: {name} has no value")
                group.attributes.setdefault(name, []).append(" ".join(value))
                continue
            take("(")
            arguments = []
            while peek() != ")":
                token = take()[0]
                if token != ",":
                    arguments.append(token.strip('"'))
            take(")")
            if peek() == "{":
                take("{")
                inner = Group(name, arguments, line, {}, [])
                body(inner, "}")
                take("}")
                group.groups.append(inner)
            else:
                take(";")
                group.attributes.setdefault(name, []).append(arguments)

    top = Group("", [], 0, {}, [])
    body(top, None)
    libraries = top.inner("library")
    if len(libraries) != 1:
        raise CheckError(f"{where}: {len(libraries)} library groups, not one")
    return libraries[0]


def numbers(text, where):
    """the numbers of a quoted, comma-separated Liberty list"""
    values = []
    for word in text.split(","):
        try:
            value = float(word)
        except ValueError:
            raise CheckError(f"{where}: garbled number '{word.strip()}'")
        if not math.isfinite(value):
            raise CheckError(f"{where}: {word.strip()} is not a number")
        values.append(value)
    return values


def one(group, name, where):
    values = group.attributes.get(name, [])
    if len(values) != 1:
        raise CheckError(f"{where}: {len(values)} {name} attributes, not one")
    return values[0]


def table(group, templates, where):
    """a constraint table as {'D': D slews, 'CLK': CLK slews, 'values': rows by D slew}, in ns"""
    name = group.arguments[0] if group.arguments else ""
    if name not in templates:
        raise CheckError(f"{where}: no lu_table_template ({name})")
    template = templates[name]
    variables = [one(template, f"variable_{k}", f"{where} template {name}") for k in (1, 2)]
    indices = []
    for k in (1, 2):
        own = group.attributes.get(f"index_{k}") or template.attributes.get(f"index_{k}")
        if not own or len(own) != 1:
            raise CheckError(f"{where}: no single index_{k}")
        indices.append(numbers(" ".join(own[0]), f"{where} index_{k}"))
    rows = group.attributes.get("values")
    if not rows or len(rows) != 1:
        raise CheckError(f"{where}: no single values")
    grid = [numbers(row, f"{where} values") for row in rows[0]]
    if len(grid) != len(indices[0]) or any(len(row) != len(indices[1]) for row in grid):
        raise CheckError(f"{where}: values are not {len(indices[0])} x {len(indices[1])}")
    if sorted(variables) != ["constrained_pin_transition", "related_pin_transition"]:
        raise CheckError(f"{where}: template {name} takes {', '.join(variables)}, not the two pins' transitions")
    if variables[0] == "related_pin_transition":
        grid = [list(row) for row in zip(*grid)]
        indices.reverse()
    return {"D": indices[0], "CLK": indices[1], "values": grid}


def read_constraints(path, cell, data, clock):
    """each (kind, edge) table of the data pin against the clock from one Liberty file"""
    if not path.is_file():
        raise CheckError(f"{path}: Liberty missing")
    library = parse_liberty(path.read_text(), str(path))
    unit = one(library, "time_unit", str(path)).strip('"')
    if unit != TIME_UNIT:
        raise CheckError(f"{path}: time_unit is {unit}, not \"{TIME_UNIT}\"")
    templates = {group.arguments[0]: group for group in library.inner("lu_table_template") if group.arguments}
    cells = [group for group in library.inner("cell") if group.arguments == [cell]]
    if len(cells) != 1:
        raise CheckError(f"{path}: {len(cells)} groups of cell {cell}, not one")
    pins = [group for group in cells[0].inner("pin") if group.arguments == [data]]
    if len(pins) != 1:
        raise CheckError(f"{path}: {len(pins)} groups of pin {data} in {cell}, not one")
    found = {}
    for timing in pins[0].inner("timing"):
        where = f"{path}:{timing.line}: {cell} {data} timing"
        kind = one(timing, "timing_type", where)
        if kind not in KINDS:
            continue
        related = one(timing, "related_pin", where).strip('"')
        if related != clock:
            raise CheckError(f"{where}: {kind} related to {related}, not {clock}")
        for group in timing.groups:
            if group.kind not in EDGES:
                continue
            key = (KINDS[kind], EDGES[group.kind])
            if key in found:
                raise CheckError(f"{where}: {group.kind} of {kind} given twice")
            found[key] = table(group, templates, f"{where} {group.kind}")
    missing = [f"{kind} {edge}" for kind in KINDS.values() for edge in EDGES.values() if (kind, edge) not in found]
    if missing:
        raise CheckError(f"{path}: {cell} {data} has no {', '.join(missing)} table")
    return found


def column(tables, clock_slew, where):
    """D slews and {(kind, edge, D slew): entry} of the column at the clock slew, in ns"""
    entries, slews = {}, None
    for (kind, edge), found in sorted(tables.items()):
        matches = [k for k, slew in enumerate(found["CLK"]) if math.isclose(slew, clock_slew, rel_tol=1e-6)]
        if len(matches) != 1:
            raise CheckError(f"{where}: {kind} {edge} has no CLK slew {clock_slew:g} ns in its index")
        if slews is not None and found["D"] != slews:
            raise CheckError(f"{where}: {kind} {edge} takes D slews {found['D']}, not {slews}")
        slews = found["D"]
        for d_slew, row in zip(found["D"], found["values"]):
            entries[(kind, edge, d_slew)] = row[matches[0]]
    return slews, entries


# ------------------------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------------------------
@dataclass
class Point:
    corner: str
    kind: str
    edge: str
    d_slew: float        # ns
    liberty: float       # ps
    converged: float     # ps, None where the search's ends do not bracket the capture
    reason: str = ""

    @property
    def allowed(self):
        return allowed(self.converged)

    @property
    def difference(self):
        return self.liberty - self.converged

    @property
    def passed(self):
        return self.converged is not None and abs(self.difference) <= self.allowed

    @property
    def share(self):
        """the difference as a share of its limit; a point without a figure is the worst"""
        return math.inf if self.converged is None else abs(self.difference) / self.allowed


def allowed(converged):
    return max(LIMIT_PS, LIMIT_SHARE * abs(converged))


def window(liberty):
    """half the search's span about a Liberty entry, in ps"""
    return max(LIMIT_PS, WINDOW_SHARE * abs(liberty)) + RESOLUTION_PS


def steps_for(windows):
    """bisection steps that bring the widest span within the resolution"""
    widest = max(2 * w for w in windows)
    return max(1, math.ceil(math.log2(widest / RESOLUTION_PS)))


def worst(points):
    points = list(points)
    if not points:
        raise CheckError("no point to judge")
    return max(points, key=lambda point: point.share)


def describe(point):
    return f"{point.corner} {point.kind} D {point.edge} D slew {point.d_slew * 1e3:g} ps"


def report(points):
    lines = [f"{'corner':<7} {'kind':<6} {'D edge':<7} {'D slew ps':>9} {'converged ps':>13} {'Liberty ps':>11} "
             f"{'difference ps':>14} {'allowed ps':>11}  verdict"]
    for point in points:
        if point.converged is None:
            lines.append(f"{point.corner:<7} {point.kind:<6} {point.edge:<7} {point.d_slew * 1e3:>9.1f} {'-':>13} "
                         f"{point.liberty:>11.1f} {'-':>14} {'-':>11}  FAIL")
            continue
        lines.append(f"{point.corner:<7} {point.kind:<6} {point.edge:<7} {point.d_slew * 1e3:>9.1f} "
                     f"{point.converged:>13.1f} {point.liberty:>11.1f} {point.difference:>14.1f} "
                     f"{point.allowed:>11.1f}  {'pass' if point.passed else 'FAIL'}")
    return lines


def failure_line(cell, point):
    if point.converged is None:
        return f"FAIL {cell} {describe(point)}: Liberty {point.liberty:.1f} ps, {point.reason}"
    return (f"FAIL {cell} {describe(point)}: Liberty {point.liberty:.1f} ps against {point.converged:.1f} ps "
            f"converged, {abs(point.difference):.1f} ps off where {point.allowed:.1f} ps is allowed")


# ------------------------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------------------------
def fixture_of(cell, corner, netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    fixture = Fixture(cell, corner, netlist, own_header(folder, corner), spice_environment(folder), folder)
    fixture.trtol = TRTOL
    return fixture


def measure(fixture, tables, d_slews, clock_slew, entries, jobs):
    """the corner's points: each Liberty entry beside its converged search"""
    corner = fixture.corner
    searches = constraint_searches(fixture, tables, d_slews, [clock_slew], step_ns=STEP_NS)
    for search in searches:
        kind, edge, d_slew, _ = search.key
        entry = entries[(kind, edge, d_slew)]
        half = window(entry * 1e3) * 1e-3
        search.low, search.high = entry - half, entry + half
    steps = steps_for(window(entry * 1e3) for entry in entries.values())
    run_searches(fixture, "constraint_check", searches, jobs, steps=steps, strict=False)

    # misses again over the whole range
    outside = [search for search in searches if search.unbracketed]
    for search in outside:
        search.low, search.high, search.unbracketed = SEARCH_LOW, SEARCH_HIGH, ""
    if outside:
        steps = steps_for([(SEARCH_HIGH - SEARCH_LOW) * 1e3 / 2])
        run_searches(fixture, "constraint_check_whole", outside, jobs, steps=steps, strict=False)
    points = []
    for search in searches:
        kind, edge, d_slew, _ = search.key
        entry = entries[(kind, edge, d_slew)] * 1e3
        if search.unbracketed:
            reason = f"no converged figure between {SEARCH_LOW:g} and {SEARCH_HIGH:g} ns ({search.unbracketed})"
            points.append(Point(corner.name, kind, edge, d_slew, entry, None, reason))
        else:
            points.append(Point(corner.name, kind, edge, d_slew, entry, search.result * 1e3))
    progress(f"{fixture.cell.name} {corner.name}: {fixture.runs} runs")
    return points


def check(args):
    if args.jobs < 1:
        raise CheckError("--jobs takes a count of at least 1")
    tables, described = read_config(Path(args.config))
    cell = load_cell(args.cell, described)
    if not cell.flop:
        raise CheckError(f"{args.cell} is not a flop in {args.config}")
    clock, data = cell.flop["clock"], cell.flop["data"]
    clock_slew = args.clock_slew if args.clock_slew is not None else tables.constraint_slews[-1]
    netlist = Path(args.netlist or f"build/extracted/{args.cell}.spice")
    read_netlist(netlist, args.cell)

    # every corner's column first, so that a missing or garbled Liberty stops before a run
    plans = []
    for name in args.corner or CORNERS:
        corner = read_corner(name, Path(args.limits))
        path = Path(args.lib_dir) / f"{library_name(corner)}.lib"
        d_slews, entries = column(read_constraints(path, args.cell, data, clock), clock_slew, str(path))
        plans.append((corner, d_slews, entries))

    # the corners side by side, the workers shared among them
    share = max(1, math.ceil(args.jobs / len(plans)))
    with ThreadPoolExecutor(len(plans)) as pool:
        done = [pool.submit(measure, fixture_of(cell, corner, netlist, Path(args.out) / corner.name), tables,
                            d_slews, clock_slew, entries, share) for corner, d_slews, entries in plans]
        return [point for future in done for point in future.result()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="constraint_check.py",
                                     description="Liberty setup and hold against converged searches.")
    parser.add_argument("cell", nargs="?", default="HLRFF_X1")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: typ, slow and fast")
    parser.add_argument("--clock-slew", type=float, help="ns; default the last CLK slew of the constraint index")
    parser.add_argument("--lib-dir", default="build/lib")
    parser.add_argument("--netlist", help="default build/extracted/CELL.spice")
    parser.add_argument("--config", default="tech/char.toml")
    parser.add_argument("--limits", default="signoff/ebret.limits.toml")
    parser.add_argument("--out", default="build/constraint_check")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        points = check(args)
        furthest = worst(points)
    except (CheckError, CharError, SeuError) as error:
        print(f"constraint_check: FAIL {args.cell}: {error}", file=sys.stderr)
        return 2
    for line in report(points):
        print(line)
    missed = [point for point in points if not point.passed]
    print(f"furthest: {describe(furthest)}, "
          + ("no converged figure" if furthest.converged is None else
             f"{abs(furthest.difference):.1f} ps of {furthest.allowed:.1f} ps allowed"))
    for point in missed:
        print(failure_line(args.cell, point))
    print(f"constraint_check: {args.cell} {len(points) - len(missed)} of {len(points)} entries within "
          f"{LIMIT_SHARE:.0%} or {LIMIT_PS:g} ps: {'FAIL' if missed else 'PASS'}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
