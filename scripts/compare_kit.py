#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# compare_kit.py: ebret cells against the kit's at shared table points
# ------------------------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------------------------
EBRET_LIB = REPO / "build" / "lib" / "ebret_typ_1p20V_25C.lib"
KIT_LIB   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"   # under $PDK_ROOT

# both libraries must state these, so that energy comes out in pJ
UNITS     = {"time_unit": "1ns", "leakage_power_unit": "1pW", "voltage_unit": "1V"}
LOAD_UNIT = ["1", "pf"]

PS = 1e3   # ns to ps
FF = 1e3   # pF to fF
FJ = 1e3   # pJ to fJ


class CompareError(Exception):
    """A library that cannot be read: the message names the file and what is missing."""


@dataclass(frozen=True)
class Point:
    label: str      # as printed, in ps and fF
    text: str       # as failures name it, in library units
    values: dict    # template variable to value, in ns or pF


def delay_point(slew, load):
    values = {"input_net_transition": slew, "input_transition_time": slew, "total_output_net_capacitance": load}
    return Point(f"{slew * PS:g} ps, {load * FF:g} fF", f"slew {slew} ns, load {load} pF", values)


def slew_point(slew):
    return Point(f"{slew * PS:g} ps", f"slew {slew} ns", {"input_transition_time": slew})


# two of the kit's delay points that the ebret index holds too
POINTS     = (delay_point(0.0186, 0.001), delay_point(0.0966, 0.0234))
SLEWS      = tuple(slew_point(p.values["input_net_transition"]) for p in POINTS)
CONSTRAINT = Point("18.6 ps, 18.6 ps", "D slew 0.0186 ns, CLK slew 0.0186 ns",
                   {"constrained_pin_transition": 0.0186, "related_pin_transition": 0.0186})


@dataclass(frozen=True)
class Pair:
    ebret: str
    kit: str
    output: str
    related: str
    inputs: tuple
    flop: bool


PAIRS = (
    Pair("INV_X1",   "sg13g2_inv_1",    "Y", "A",   ("A",),        False),
    Pair("HLRFF_X1", "sg13g2_dfrbpq_1", "Q", "CLK", ("CLK", "D"), True),
)

# ------------------------------------------------------------------------------------------------
# Liberty reader
# ------------------------------------------------------------------------------------------------
TOKEN = re.compile(r'(?P<skip>\s+|/\*.*?\*/|\\[ \t]*\r?\n)|(?P<string>"(?:[^"\\]|\\.)*")'
                   r'|(?P<mark>[(){}:;,])|(?P<bad>/\*|["\\])|(?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)', re.DOTALL)
MARKS = set("(){}:;,")


@dataclass
class Group:
    kind: str
    args: list
    line: int
    simple: dict = field(default_factory=dict)    # name to value text
    complex: dict = field(default_factory=dict)   # name to argument texts, the last one given
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text, path):
    found, line = [], 1
    for match in TOKEN.finditer(text):
        kind, value = match.lastgroup, match.group()
        if kind == "bad":
            raise CompareError(f"{path}:{line}: {value!r} opens a string or comment that is not closed, or is a stray backslash")
        if kind == "string":
            found.append((value[1:-1], line, True))
        elif kind != "skip":
            found.append((value, line, False))
        line += value.count("\n")
    return found


class Reader:
    def __init__(self, text, path):
        self.path = path
        self.tokens = tokens(text, path)
        self.at = 0

    def peek(self):
        return self.tokens[self.at][0] if self.at < len(self.tokens) else None

    def take(self):
        if self.at >= len(self.tokens):
            line = self.tokens[-1][1] if self.tokens else 1
            raise CompareError(f"{self.path}:{line}: the file ends inside a group")
        self.at += 1
        return self.tokens[self.at - 1]

    def fail(self, text):
        line = self.tokens[min(self.at, len(self.tokens) - 1)][1]
        raise CompareError(f"{self.path}:{line}: {text}")

    def arguments(self):
        args = []
        while self.peek() != ")":
            value, _, quoted = self.take()
            if not quoted and value in MARKS:
                self.fail(f"{value!r} inside an argument list")
            args.append(value)
            if self.peek() == ",":
                self.take()
        self.take()
        return args

    def body(self, group, closing):
        while self.peek() != closing:
            name, line, quoted = self.take()
            if quoted or name in MARKS:
                self.fail(f"{name!r} where a name was expected")
            mark, _, _ = self.take()

            # simple attribute, to the semicolon or the end of its line
            if mark == ":":
                value = []
                while self.peek() not in (";", "}", None) and self.tokens[self.at][1] == line:
                    value.append(self.take()[0])
                if self.peek() == ";":
                    self.take()
                group.simple[name] = " ".join(value)
                continue
            if mark != "(":
                self.fail(f"{name} is followed by {mark!r}")

            # group or complex attribute
            args = self.arguments()
            if self.peek() == "{":
                self.take()
                child = Group(name, args, line)
                self.body(child, "}")
                self.take()
                group.groups.append(child)
            else:
                if self.peek() == ";":
                    self.take()
                group.complex[name] = args


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such file")
    reader = Reader(path.read_text(errors="replace"), path)
    top = Group("file", [], 1)
    reader.body(top, None)
    libraries = top.children("library")
    if not libraries:
        raise CompareError(f"{path}: no library group")
    return Library(path, libraries[0])


# ------------------------------------------------------------------------------------------------
# Cells, pins and tables
# ------------------------------------------------------------------------------------------------
def number(text, where):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise CompareError(f"{where}: {text!r} is not a number") from None


def numbers(group, name, where):
    """rows of a complex attribute of quoted, comma-separated numbers"""
    if name not in group.complex:
        raise CompareError(f"{where}: no {name}")
    rows = []
    for text in group.complex[name]:
        try:
            rows.append([float(item) for item in text.split(",")])
        except ValueError:
            raise CompareError(f"{where}: {name} cannot be read at {text.strip()!r}") from None
    if not rows:
        raise CompareError(f"{where}: {name} is empty")
    return rows


def related(group):
    return group.simple.get("related_pin", "").strip('"').split()


def choose(groups, what, where):
    """the group without `when`, or the only one"""
    if not groups:
        raise CompareError(f"{where}: no {what}")
    plain = [group for group in groups if "when" not in group.simple]
    if plain:
        return plain[0]
    if len(groups) == 1:
        return groups[0]
    raise CompareError(f"{where}: {len(groups)} {what} groups, each with a `when` and none without")


def child(group, kind, where):
    found = group.children(kind)
    if not found:
        raise CompareError(f"{where}: no {kind}")
    return found[0]


class Library:
    def __init__(self, path, root):
        self.path = path
        self.root = root
        self.name = root.args[0] if root.args else path.stem
        for name, unit in UNITS.items():
            if root.simple.get(name, "").strip('"') != unit:
                raise CompareError(f"{path}: {name} is {root.simple.get(name)!r}, not {unit}")
        if [arg.strip().lower() for arg in root.complex.get("capacitive_load_unit", [])] != LOAD_UNIT:
            raise CompareError(f"{path}: capacitive_load_unit is not (1,pf)")

    def cell(self, name):
        for group in self.root.children("cell"):
            if group.args and group.args[0] == name:
                return group
        raise CompareError(f"{self.path}: no cell {name}")

    def pin(self, cell, name):
        for group in self.cell(cell).children("pin"):
            if name in group.args:
                return group
        raise CompareError(f"{self.path}: cell {cell}: no pin {name}")

    def variables(self, template, count, where):
        for kind in ("lu_table_template", "power_lut_template"):
            for group in self.root.children(kind):
                if group.args and group.args[0] == template:
                    names = [group.simple.get(f"variable_{n}") for n in range(1, count + 1)]
                    if None in names:
                        raise CompareError(f"{where}: template {template} declares fewer than {count} variables")
                    return names
        raise CompareError(f"{where}: template {template} is not in the library")

    def entry(self, table, point, where):
        """the table's value at the point, found by value in the table's own indices"""
        where = f"{where} {table.kind} at {point.text}"
        template = table.args[0] if table.args else ""
        values = numbers(table, "values", where)

        # a scalar table holds the one value at every point
        if template == "scalar":
            if len(values) != 1 or len(values[0]) != 1:
                raise CompareError(f"{where}: a scalar table holds {sum(map(len, values))} values")
            return values[0][0]

        # positions of the point in each index
        indices = []
        for n in (1, 2):
            if f"index_{n}" in table.complex:
                indices.append([value for row in numbers(table, f"index_{n}", where) for value in row])
        if not indices:
            raise CompareError(f"{where}: no index_1")
        found = []
        for n, (index, variable) in enumerate(zip(indices, self.variables(template, len(indices), where)), 1):
            if variable not in point.values:
                raise CompareError(f"{where}: index_{n} is {variable}, which the point does not give")
            wanted = point.values[variable]
            hits = [at for at, value in enumerate(index) if math.isclose(value, wanted, rel_tol=1e-9, abs_tol=1e-15)]
            if not hits:
                listed = ", ".join(f"{value:g}" for value in index)
                raise CompareError(f"{where}: {wanted:g} is not a value of index_{n} ({listed})")
            found.append(hits[0])

        # values block of the indices' shape
        shape = [len(index) for index in indices]
        held = [len(row) for row in values]
        if (len(indices) == 1 and held != shape) or (len(indices) == 2 and held != [shape[1]] * shape[0]):
            raise CompareError(f"{where}: values hold rows of {held} numbers, the indices call for "
                               f"{' by '.join(map(str, shape))}")
        return values[0][found[0]] if len(indices) == 1 else values[found[0]][found[1]]


# ------------------------------------------------------------------------------------------------
# Quantities of one cell
# ------------------------------------------------------------------------------------------------
def arc_table(library, cell, pair, kind, point):
    where = f"{library.path}: cell {cell}, pin {pair.output}"
    arcs = [arc for arc in library.pin(cell, pair.output).children("timing") if pair.related in related(arc)]
    arc = choose(arcs, f"timing related to {pair.related}", where)
    where += f", timing related to {pair.related},"
    return library.entry(child(arc, kind, where), point, where)


def power_table(library, cell, pair, kind, point):
    where = f"{library.path}: cell {cell}, pin {pair.output}"
    groups = [group for group in library.pin(cell, pair.output).children("internal_power")
              if pair.related in related(group)]
    group = choose(groups, f"internal_power related to {pair.related}", where)
    where += f", internal_power related to {pair.related},"
    return library.entry(child(group, kind, where), point, where)


def clock_energy(library, cell, pair, point):
    """rise plus fall energy of the clock pin itself, D and Q held"""
    clock = pair.related
    where = f"{library.path}: cell {cell}, pin {clock}"
    groups = [group for group in library.pin(cell, clock).children("internal_power") if related(group) in ([], [clock])]
    group = choose(groups, "internal_power of the pin alone", where)
    where += ", internal_power,"
    return sum(library.entry(child(group, kind, where), point, where) for kind in ("rise_power", "fall_power"))


def constraint(library, cell, pair, timing_type, kind):
    data = pair.inputs[-1]
    where = f"{library.path}: cell {cell}, pin {data}"
    arcs = [arc for arc in library.pin(cell, data).children("timing")
            if pair.related in related(arc) and arc.simple.get("timing_type") == timing_type]
    arc = choose(arcs, f"{timing_type} timing related to {pair.related}", where)
    where += f", {timing_type} timing,"
    return library.entry(child(arc, kind, where), CONSTRAINT, where)


def capacitance(library, cell, pin):
    group = library.pin(cell, pin)
    if "capacitance" not in group.simple:
        raise CompareError(f"{library.path}: cell {cell}, pin {pin}: no capacitance")
    return number(group.simple["capacitance"], f"{library.path}: cell {cell}, pin {pin}, capacitance")


def leakage(library, cell):
    group = library.cell(cell)
    if "cell_leakage_power" not in group.simple:
        raise CompareError(f"{library.path}: cell {cell}: no cell_leakage_power")
    return number(group.simple["cell_leakage_power"], f"{library.path}: cell {cell}, cell_leakage_power")


# ------------------------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------------------------
@dataclass
class Row:
    quantity: str
    point: str
    ebret: float
    kit: float


def pair_rows(ebret, kit, pair):
    rows = []

    def add(quantity, label, read, scale):
        rows.append(Row(quantity, label, read(ebret, pair.ebret) * scale, read(kit, pair.kit) * scale))

    # output arc
    for name, kind in (("rise delay", "cell_rise"), ("fall delay", "cell_fall"),
                       ("rise slew", "rise_transition"), ("fall slew", "fall_transition")):
        for point in POINTS:
            add(f"{name} (ps)", point.label, lambda library, cell: arc_table(library, cell, pair, kind, point), PS)

    # inputs and leakage
    for pin in pair.inputs:
        add(f"{pin} capacitance (fF)", "", lambda library, cell: capacitance(library, cell, pin), FF)
    add("leakage (pW)", "", leakage, 1.0)

    # energy of a rise and a fall; the libraries share it out between the two edges differently
    for point in POINTS:
        add("energy, rise + fall (fJ)", point.label,
            lambda library, cell: sum(power_table(library, cell, pair, kind, point)
                                      for kind in ("rise_power", "fall_power")), FJ)
    if pair.flop:
        for point in SLEWS:
            add(f"{pair.related} energy, rise + fall (fJ)", point.label,
                lambda library, cell: clock_energy(library, cell, pair, point), FJ)

        # setup and hold
        for timing_type in ("setup_rising", "hold_rising"):
            for edge in ("rise", "fall"):
                add(f"{edge} {timing_type.split('_')[0]} (ps)", CONSTRAINT.label,
                    lambda library, cell: constraint(library, cell, pair, timing_type, f"{edge}_constraint"), PS)
    return rows


def significant(value, figures=3):
    if value == 0:
        return "0"
    digits = figures - 1 - math.floor(math.log10(abs(value)))
    rounded = round(value, digits)
    digits = figures - 1 - math.floor(math.log10(abs(rounded)))
    return f"{round(value, digits):.{max(digits, 0)}f}"


def ratio(ebret, kit):
    """ebret / kit; none for values of opposite sign"""
    return "-" if kit == 0 or ebret / kit < 0 else f"{ebret / kit:.2f}"


def table_text(ebret, kit):
    lines = [f"{ebret.name} against the kit's {kit.name}, each read at the kit's own table points. The point "
             "is the input slew and the output load, or the D and CLK slews of a constraint. The ratio is "
             "ebret / kit, and is left out where the two values have opposite signs.", "",
             "| quantity | point | ebret | kit | ratio |",
             "|---|---|---:|---:|---:|"]
    for pair in PAIRS:
        rows = pair_rows(ebret, kit, pair)
        lines.append(f"| **{pair.ebret} against {pair.kit}** | | | | |")
        for row in rows:
            lines.append(f"| {row.quantity} | {row.point} | {significant(row.ebret)} | {significant(row.kit)} "
                         f"| {ratio(row.ebret, row.kit)} |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="ebret cells against the kit's, as a Markdown table.")
    parser.add_argument("--ebret", default=str(EBRET_LIB))
    parser.add_argument("--kit", help=f"default: $PDK_ROOT/{KIT_LIB}")
    args = parser.parse_args(argv)
    try:
        if args.kit is None:
            if not os.environ.get("PDK_ROOT"):
                raise CompareError("PDK_ROOT is not set and --kit is not given")
            args.kit = str(Path(os.environ["PDK_ROOT"]) / KIT_LIB)
        text = table_text(read_library(args.ebret), read_library(args.kit))
    except CompareError as error:
        print(f"compare_kit: FAIL: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
