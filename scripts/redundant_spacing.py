#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# redundant_spacing.py: spacing between diffusions of redundant storage nodes
# ------------------------------------------------------------------------------------------------

import argparse
import csv
import itertools
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parent.parent
TYPES = ("n+", "p+")


class CheckError(Exception):
    """A check that cannot run: the message names the file and what is wrong."""


# ------------------------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------------------------
@dataclass
class Rule:
    least_spacing_um: float
    reason: str


@dataclass
class Seu:
    nodes: list = field(default_factory=list)
    latches: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    clocks: list = field(default_factory=list)
    pairs: list = field(default_factory=list)
    q: str = None        # the reference paper's Q: the net that CE6 drives
    weak: list = field(default_factory=list)


def read_rule(path):
    if not path.is_file():
        raise CheckError(f"{path}: rule file missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: garbled: {error}")
    rule = data.get("rule")
    if not isinstance(rule, dict):
        raise CheckError(f"{path}: garbled: no [rule] table")
    unknown = sorted(set(rule) - {"name", "least_spacing_um", "applies_to", "reason"})
    if unknown:
        raise CheckError(f"{path}: garbled: unknown key {', '.join(unknown)} in [rule]")
    value = rule.get("least_spacing_um")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise CheckError(f"{path}: garbled: least_spacing_um must be a number above 0, not {value!r}")
    reason = rule.get("reason")
    if not isinstance(reason, str) or not reason.strip():
        raise CheckError(f"{path}: garbled: the rule has no reason")
    return Rule(float(value), reason.strip())


def read_seu(path):
    if not path.is_file():
        raise CheckError(f"{path}: .seu file missing")
    seu = Seu()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        keyword, names = words[0], words[1:]
        if keyword == "nodes" and names:
            seu.nodes += names
        elif keyword == "latch" and len(names) >= 2:
            seu.latches[names[0]] = names[1:]
        elif keyword == "group" and len(names) >= 2:
            seu.groups.append(names)
        elif keyword == "clock" and names:
            seu.clocks += names
        elif keyword == "pair" and len(names) == 2:
            seu.pairs.append(tuple(names))
        elif keyword == "q" and len(names) == 1 and seu.q is None:
            seu.q = names[0]
        elif keyword == "weak" and names:
            seu.weak += names
        else:
            raise CheckError(f"{path}:{number}: garbled line '{line.strip()}' (nodes NET..., latch NAME NET..., "
                             "group NET NET..., clock NET..., pair NET NET, q NET once, weak NET...)")
    return seu


def logical_lines(text):
    """SPICE lines with their '+' continuations joined on."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_schematic(path, cell):
    """Drain and source terminals of each net, by diffusion type."""
    if not path.is_file():
        raise CheckError(f"{path}: schematic missing")
    lines = logical_lines(path.read_text())
    terminals = {}
    inside = found = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif head == ".ENDS":
            inside = False
        elif inside and head.startswith("M"):
            if len(words) < 6:
                raise CheckError(f"{path}: garbled device line '{line.strip()}'")
            drain, source, model = words[1], words[3], words[5]
            if "nmos" in model:
                kind = "n+"
            elif "pmos" in model:
                kind = "p+"
            else:
                raise CheckError(f"{path}: device {words[0]} has model {model}, neither nmos nor pmos")
            for net in (drain, source):
                counts = terminals.setdefault(net, {"n+": 0, "p+": 0})
                counts[kind] += 1
    if not found:
        raise CheckError(f"{path}: no .SUBCKT {cell}")
    return terminals


def read_layers(path):
    if not path.is_file():
        raise CheckError(f"{path}: technology file missing")
    layers = tomllib.loads(path.read_text()).get("layers", {})
    needed = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "Metal1.text", "Metal2.text")
    missing = [name for name in needed if name not in layers]
    if missing:
        raise CheckError(f"{path}: no layer {', '.join(missing)}")
    return {name: tuple(layers[name]) for name in needed}


# ------------------------------------------------------------------------------------------------
# Trace
# ------------------------------------------------------------------------------------------------
@dataclass
class Trace:
    diffusions: dict     # net -> type -> list of db.Polygon in database units
    dbu: float


def trace(gds, cell_name, layers, names):
    """Each labelled net's source and drain diffusions over Activ, Cont, GatPoly, Metal1, Via1, Metal2."""
    if not gds.is_file():
        raise CheckError(f"{gds}: GDS missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds}: unreadable: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{gds}: no cell {cell_name}")
    index = {name: layout.find_layer(*number) for name, number in layers.items()}

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    region = {}
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD"):
        li = index[name] if index[name] is not None else layout.layer(*layers[name])
        region[name] = l2n.make_layer(li, name)

    # source and drain diffusions
    diffusion = region["Activ"] - region["GatPoly"]
    ndiff = diffusion - region["pSD"]
    pdiff = diffusion & region["pSD"]
    l2n.register(ndiff, "ndiff")
    l2n.register(pdiff, "pdiff")

    # conductors
    for lower, upper in ((ndiff, region["Cont"]), (pdiff, region["Cont"]),
                         (region["GatPoly"], region["Cont"]), (region["Cont"], region["Metal1"]),
                         (region["Metal1"], region["Via1"]), (region["Via1"], region["Metal2"])):
        l2n.connect(lower, upper)
    for name in ("GatPoly", "Metal1", "Metal2"):
        l2n.connect(region[name])
    l2n.extract_netlist()

    # labels
    labels = {}
    for text_layer, metal in (("Metal1.text", "Metal1"), ("Metal2.text", "Metal2")):
        if index[text_layer] is None:
            continue
        iterator = cell.begin_shapes_rec(index[text_layer])
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                labels.setdefault(text.string, []).append((metal, text.position()))
            iterator.next()

    # nets by label
    diffusions = {}
    nets = {}
    for name in names:
        if name not in labels:
            raise CheckError(f"{gds}: {cell_name} has no label {name} on Metal1.text or Metal2.text")
        found = set()
        for metal, point in labels[name]:
            net = l2n.probe_net(region[metal], point)
            if net is None:
                raise CheckError(f"{gds}: label {name} at {point} lies on no {metal}")
            found.add(net.cluster_id)
            nets[name] = net
        if len(found) > 1:
            raise CheckError(f"{gds}: labels {name} mark {len(found)} unconnected nets")
        diffusions[name] = {
            "n+": [p for p in l2n.shapes_of_net(nets[name], ndiff, True).merged().each()],
            "p+": [p for p in l2n.shapes_of_net(nets[name], pdiff, True).merged().each()],
        }

    # two names on one net
    by_cluster = {}
    for name, net in nets.items():
        by_cluster.setdefault(net.cluster_id, []).append(name)
    for named in by_cluster.values():
        if len(named) > 1:
            raise CheckError(f"{gds}: labels {' and '.join(sorted(named))} mark one net")
    return Trace(diffusions, layout.dbu)


# ------------------------------------------------------------------------------------------------
# Measure
# ------------------------------------------------------------------------------------------------
def segment_distance(a, b):
    """Least distance between two edges that do not cross, in database units."""
    def point_to_segment(px, py, x1, y1, x2, y2):
        dx, dy = x2 - x1, y2 - y1
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - x1) * dx + (py - y1) * dy) / length))
        return math.hypot(px - x1 - t * dx, py - y1 - t * dy)

    return min(point_to_segment(a.p1.x, a.p1.y, b.p1.x, b.p1.y, b.p2.x, b.p2.y),
               point_to_segment(a.p2.x, a.p2.y, b.p1.x, b.p1.y, b.p2.x, b.p2.y),
               point_to_segment(b.p1.x, b.p1.y, a.p1.x, a.p1.y, a.p2.x, a.p2.y),
               point_to_segment(b.p2.x, b.p2.y, a.p1.x, a.p1.y, a.p2.x, a.p2.y))


def polygon_distance(a, b):
    """Edge-to-edge distance of two polygons; 0 where they touch or overlap."""
    if db.Region(a).interacting(db.Region(b)).count() > 0:
        return 0.0
    return min(segment_distance(ea, eb) for ea in a.each_edge() for eb in b.each_edge())


def least_spacing(first, second):
    """Least distance between any polygon of one list and any of the other."""
    return min(polygon_distance(a, b) for a in first for b in second)


def pairs_to_measure(seu):
    """Every pair within a group, the .seu's pairs, then every pair of its nodes, each once."""
    ordered, seen = [], set()
    candidates = [pair for group in seu.groups for pair in itertools.combinations(group, 2)]
    nodes = list(dict.fromkeys(seu.nodes))
    for pair in candidates + list(seu.pairs) + list(itertools.combinations(nodes, 2)):
        key = frozenset(pair) if pair[0] != pair[1] else (pair[0],)
        if key not in seen:
            seen.add(key)
            ordered.append(pair)
    return ordered


def group_of(pair, groups):
    for group in groups:
        if pair[0] in group and pair[1] in group:
            return group
    return None


# ------------------------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------------------------
def check(cell, gds, cdl, seu, rule, tech, out):
    rule = read_rule(rule)
    seu_path, seu = seu, read_seu(seu)
    if not seu.groups:
        raise CheckError(f"{seu_path}: no redundant group")
    terminals = read_schematic(cdl, cell)
    layers = read_layers(tech)
    names = list(dict.fromkeys(seu.nodes + [n for g in seu.groups for n in g]
                               + [n for p in seu.pairs for n in p] + seu.clocks))
    traced = trace(gds, cell, layers, names)
    failures = []

    # diffusions a net must reach
    for name in names:
        if name not in terminals:
            raise CheckError(f"{cdl}: {cell} has no device on net {name}")
        for kind in TYPES:
            # one diffusion serves at most the two devices on its sides
            needed = math.ceil(terminals[name][kind] / 2)
            reached = len(traced.diffusions[name][kind])
            if reached < needed:
                failures.append(f"{name} reaches {reached} {kind} diffusions, its schematic "
                                f"devices give it at least {needed}")

    # spacing of every pair
    rows = []
    limit = rule.least_spacing_um
    for pair in pairs_to_measure(seu):
        group = group_of(pair, seu.groups)
        for kind in TYPES:
            label = f"{pair[0]}/{pair[1]}"
            group_text = " ".join(group) if group else "-"
            if pair[0] == pair[1]:
                rows.append([label, kind, "same net", group_text, "not judged"])
                continue
            first, second = traced.diffusions[pair[0]][kind], traced.diffusions[pair[1]][kind]
            if not first or not second:
                rows.append([label, kind, "none", group_text, "not judged"])
                continue
            spacing = round(least_spacing(first, second) * traced.dbu, 4)
            if group is None:
                verdict = "not judged"
            elif spacing < limit - 1e-9:
                verdict = "under rule"
                failures.append(f"{label} {kind} {spacing:.3f} um under {limit:.3f} um")
            else:
                verdict = "pass"
            rows.append([label, kind, f"{spacing:.3f}", group_text, verdict])

    # report
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pair", "type", "spacing_um", "group", "verdict"])
        writer.writerows(rows)
    return rows, failures, rule


def group_least(rows):
    """Least judged spacing of each group and type."""
    least = {}
    for pair, kind, spacing, group, verdict in rows:
        if verdict in ("pass", "under rule"):
            key = (group, kind)
            value = float(spacing)
            if key not in least or value < least[key][0]:
                least[key] = (value, pair)
    return least


# ------------------------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Spacing between diffusions of redundant storage nodes.")
    parser.add_argument("cell")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--cdl", default="cells/{cell}.cdl")
    parser.add_argument("--seu", default="cells/{cell}.seu")
    parser.add_argument("--rule", default="tech/redundant_spacing.toml")
    parser.add_argument("--tech", default="tech/sg13g2.toml")
    parser.add_argument("--out", default="build/spacing/{cell}.csv")
    args = parser.parse_args(argv)
    paths = {key: Path(getattr(args, key).format(cell=args.cell))
             for key in ("gds", "cdl", "seu", "rule", "tech", "out")}

    try:
        rows, failures, rule = check(args.cell, **paths)
    except CheckError as error:
        print(f"redundant_spacing: FAIL {args.cell}: {error}", file=sys.stderr)
        return 2

    for (group, kind), (value, pair) in sorted(group_least(rows).items()):
        print(f"redundant_spacing: {args.cell} group {group} {kind} least {value:.3f} um ({pair})")
    judged = sum(1 for row in rows if row[4] in ("pass", "under rule"))
    print(f"redundant_spacing: {args.cell} {len(rows)} rows in {paths['out']}, {judged} judged "
          f"against {rule.least_spacing_um:.3f} um")
    for failure in failures:
        print(f"redundant_spacing: FAIL {args.cell} {failure}")
    if failures:
        return 1
    print(f"redundant_spacing: PASS {args.cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
