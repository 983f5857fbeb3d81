#!/usr/bin/env python3
"""Check every cell's ptap1 and ntap1 tap rings with the kit's KLayout LVS deck.

Run with $PYTHON_EXE (it needs the klayout Python module, and klayout on PATH for the kit's run_lvs.py):

    $PYTHON_EXE scripts/tap_devices.py --gds LIB.gds --cdl LIB.cdl CELL [CELL ...] [--jobs N]
    $PYTHON_EXE scripts/tap_devices.py --gds 'build/gds/{cell}.gds' --cdl 'build/cdl/{cell}.cdl' CELL ...

("{cell}" in --gds or --cdl stands for each cell's name, for one file a cell.)

For each cell, in its own run folder build/taps/CELL (one folder a worker):
  inputs      the GDS and the CDL exist, the GDS holds the cell, the CDL has its .SUBCKT.
  ptap1 ring  p+ Activ (Activ in pSD) on the Substrate (40/0) polygon that a TEXT (63/0) "sub!" label
              touches, outside NWell, as the kit's deck derives it: one closed ring (one polygon with one
              hole), every NMOS gate in its hole, at least the template's ring inset from every cell edge.
              A cell without NMOS gates that is too narrow for a ring (a one-site filler) may carry a
              plain rectangle instead; any other shape without a hole is a broken ring.
  ntap1 ring  n+ Activ in the NWell polygon that a TEXT (63/0) "well" label touches: the same, with the
              PMOS gates.
  lone LVS    the kit's run_lvs.py (--run_mode flat, its defaults otherwise) on the lone cell against its
              CDL, which lists the ring's taps as "R1 VSS sub! ptap1 A=1.5381p P=15.56u" and
              "R2 VDD well ntap1 A=1.542p P=17.44u" (A in um2 as p, P in um as u; compared exactly), must
              match, and the extraction must hold exactly one ptap1 and one ntap1. run_lvs.py exits 0 on
              a mismatch too: the verdict is read from its log.
  array       the cell abutted 4 columns (R0, R0, MY, R0) x 3 rows (R0, MX, R0), so that right-left,
              right-right and left-left edges meet and rows share both the VDD and the VSS rail; the
              kit's deck extracts it flat with --net_only --no_simplify (simplify would merge parallel
              taps), and there must be exactly one ptap1 and one ntap1 per placed cell, each with the
              lone cell's A and P: a ring merged with a neighbour's shows as fewer devices with more area.

Known limit of the kit's deck: its ntap1 WELL terminal is the NWell polygon, which merges across abutted
cells, so in an array it extracts the ntap1 devices at the array's top level and no per-cell CDL matches an
array in that deck. The array part therefore counts devices and compares A and P rather than matching a
netlist.

The cell width and height come from the prBoundary (189/4 or 189/0), else from the full-width Metal1
rails (VSS rail centred on the lower edge, VDD on the upper). The ring inset comes from tech/template.toml.
A check that cannot run fails: missing file, kit or tool, a crash, a time-out, a netlist line that does
not parse or an LVS log without a verdict. Exit status 0 only when every cell passes.
"""

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parent.parent
DEFAULT_KIT = "ihp-sg13g2"
LVS_DECK = Path("libs.tech/klayout/tech/lvs/run_lvs.py")

# Kit layers, as the LVS deck reads them.
ACTIV, GATPOLY, METAL1, PSD, NWELL, SUBSTRATE, TEXT = (1, 0), (5, 0), (8, 0), (14, 0), (31, 0), (40, 0), (63, 0)
PR_BOUNDARY = [(189, 4), (189, 0)]

# Array: mirrored in x per column, mirrored about the bottom edge per row.
ARRAY_COLUMNS = [False, False, True, False]
ARRAY_ROWS = [False, True, False]
TAPS = ("ptap1", "ntap1")

# Serialises klayout.db work between workers; the kit runs themselves go on in parallel.
KLAYOUT_LOCK = threading.Lock()
PRINT_LOCK = threading.Lock()


class CheckError(Exception):
    """A check that could not run or whose result could not be read."""


@dataclass
class Row:
    check: str
    status: str  # "pass", "FAIL" or "not run"
    detail: str


@dataclass
class CellResult:
    cell: str
    run_dir: Path
    rows: list = field(default_factory=list)

    def add(self, check, ok, detail):
        self.rows.append(Row(check, "pass" if ok else "FAIL", detail))

    def skip(self, check, why):
        self.rows.append(Row(check, "not run", why))

    @property
    def passed(self):
        return bool(self.rows) and all(r.status == "pass" for r in self.rows)


# ---------------------------------------------------------------- inputs

def load_template(path):
    with open(path, "rb") as f:
        tpl = tomllib.load(f)
    try:
        return float(tpl["ring"]["inset"]), float(tpl["cell"]["grid"])
    except KeyError as e:
        raise CheckError(f"{path} has no {e.args[0]} entry") from None


def cdl_subckts(path):
    """Names (lower case) of the .SUBCKTs in a CDL file."""
    names = set()
    with open(path, errors="replace") as f:
        for line in f:
            m = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
            if m:
                names.add(m.group(1).lower())
    return names


def folder_name(cell):
    return re.sub(r"[^A-Za-z0-9_.-]", "_", cell)


# ---------------------------------------------------------------- geometry

def layer_region(layout, cell, spec):
    li = layout.find_layer(*spec)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li))


def labels(layout, cell, spec, text):
    """TEXT labels matching text (case-insensitive, as the deck's glob)."""
    found = db.Texts()
    li = layout.find_layer(*spec)
    if li is None:
        return found
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        shape = it.shape()
        if shape.is_text() and shape.text_string.lower() == text:
            found.insert(shape.text.transformed(it.trans()))
        it.next()
    return found


def cell_box(layout, cell):
    """(box in dbu, where it came from): prBoundary, else the full-width Metal1 rails."""
    for spec in PR_BOUNDARY:
        region = layer_region(layout, cell, spec)
        if not region.is_empty():
            return region.bbox(), f"prBoundary {spec[0]}/{spec[1]}"
    metal1 = layer_region(layout, cell, METAL1).merged()
    if not metal1.is_empty():
        width = metal1.bbox().width()
        rails = sorted((p.bbox() for p in metal1.each() if p.bbox().width() == width),
                       key=lambda b: b.center().y)
        if len(rails) >= 2 and rails[-1].center().y > rails[0].center().y:
            b = metal1.bbox()
            return db.Box(b.left, rails[0].center().y, b.right, rails[-1].center().y), "Metal1 rails"
    raise CheckError("no prBoundary (189/4 or 189/0) and no full-width Metal1 rails to take the cell size from")


def check_ring(kind, tie, gates, box, inset, dbu, grid):
    """Returns (ok, detail, area um2, perimeter um) for one tap ring."""
    polys = list(tie.merged().each())
    gate_kind = "NMOS" if kind == "ptap1" else "PMOS"
    if not polys:
        how = ("no p+ Activ (Activ in pSD) on a Substrate (40/0) polygon touched by a TEXT (63/0) 'sub!' label"
               if kind == "ptap1" else
               "no n+ Activ (Activ outside pSD) in an NWell touched by a TEXT (63/0) 'well' label")
        return False, f"no {kind} found: {how}", None, None
    if len(polys) > 1:
        return False, f"broken: {len(polys)} separate pieces, expected one closed ring", None, None
    ring = polys[0]
    area, perim = ring.area() * dbu * dbu, ring.perimeter() * dbu
    solid = ring.holes() == 0 and ring.area() == ring.bbox().area() and gates.is_empty()
    if ring.holes() != 1 and not solid:
        what = "not closed (no hole)" if ring.holes() == 0 else f"{ring.holes()} holes, expected one"
        return False, f"broken: {what}, A={area:.6g} P={perim:.6g}", area, perim
    # A cell too narrow for a ring (one site) and without gates may carry a plain rectangle.
    hole = db.Region() if solid else db.Region(db.Polygon(list(ring.each_point_hole(0))))
    outside = gates.merged() - hole
    if not outside.is_empty():
        b = outside.bbox()
        return False, (f"{outside.count()} {gate_kind} gate(s) outside the ring, e.g. at "
                       f"({b.left * dbu:.3f}, {b.bottom * dbu:.3f})"), area, perim
    rb = ring.bbox()
    margins = {"left": rb.left - box.left, "right": box.right - rb.right,
               "bottom": rb.bottom - box.bottom, "top": box.top - rb.top}
    edge, least = min(margins.items(), key=lambda kv: kv[1])
    if least * dbu < inset - grid / 2:
        return False, (f"ring {least * dbu:.3f} um from the {edge} cell edge, template inset {inset:g} um: "
                       f"abutted rings come closer than {2 * inset:g} um"), area, perim
    shape = (f"solid rectangle, no {gate_kind} gates to enclose" if solid else
             f"closed around {gates.merged().count()} {gate_kind} gate(s)")
    return True, f"{shape}, inset {least * dbu:.3f} um, A={area:.6g} um2 P={perim:.6g} um", area, perim


def tap_ties(layout, cell):
    """Both rings' tie regions and the gates each must enclose, derived as the kit's deck does."""
    activ = layer_region(layout, cell, ACTIV)
    gatpoly = layer_region(layout, cell, GATPOLY)
    psd = layer_region(layout, cell, PSD)
    nwell = layer_region(layout, cell, NWELL).merged()
    substrate = layer_region(layout, cell, SUBSTRATE)
    p_activ = activ & psd
    n_activ = activ - psd

    ptap_mark = (substrate - nwell).interacting(labels(layout, cell, TEXT, "sub!"))
    ntap_mark = nwell.interacting(labels(layout, cell, TEXT, "well"))
    return {
        "ptap1": ((p_activ & ptap_mark) - nwell - gatpoly, (gatpoly & n_activ) - nwell),
        "ntap1": ((n_activ & ntap_mark) - psd - gatpoly, gatpoly & p_activ & nwell),
    }


def ring_checks(layout, cell, box, inset, grid):
    return {kind: check_ring(kind, tie, gates, box, inset, layout.dbu, grid)
            for kind, (tie, gates) in tap_ties(layout, cell).items()}


def write_lone(layout, cell, path):
    out = db.Layout()
    out.dbu = layout.dbu
    out.create_cell(cell.name).copy_tree(cell)
    out.write(str(path))


def write_array(layout, cell, box, path):
    """Abutted array of the cell; returns (top cell name, placed cells)."""
    out = db.Layout()
    out.dbu = layout.dbu
    lone = out.create_cell(cell.name)
    lone.copy_tree(cell)
    name = cell.name + "_TAPARRAY"
    while out.has_cell(name):
        name += "_"
    top = out.create_cell(name)
    orient = {(False, False): db.Trans.R0, (True, False): db.Trans.M0,
              (False, True): db.Trans.M90, (True, True): db.Trans.R180}
    w, h = box.width(), box.height()
    for r, mirror_rows in enumerate(ARRAY_ROWS):
        for k, mirror_cols in enumerate(ARRAY_COLUMNS):
            rot = orient[(mirror_rows, mirror_cols)]
            placed = db.Trans(rot, db.Vector(0, 0)) * box
            t = db.Trans(rot, db.Vector(k * w - placed.left, r * h - placed.bottom))
            top.insert(db.CellInstArray(lone.cell_index(), t))
    out.write(str(path))
    return name, len(ARRAY_ROWS) * len(ARRAY_COLUMNS)


# ---------------------------------------------------------------- kit runs

def start_kit(deck, run_dir, args):
    """Start the kit's run_lvs.py in run_dir; its console output goes to run_dir/run_lvs.out."""
    run_dir.mkdir(parents=True)
    env = dict(os.environ, NO_COLOR="1")
    out = open(run_dir / "run_lvs.out", "w")
    cmd = [sys.executable, str(deck), "--run_dir", str(run_dir), "--run_mode", "flat"] + args
    proc = subprocess.Popen(cmd, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                            env=env, start_new_session=True)
    return proc, out, time.monotonic()


def finish_kit(job, timeout):
    """Wait for a kit run; returns seconds taken or raises CheckError."""
    proc, out, t0 = job
    try:
        rc = proc.wait(timeout=max(1.0, timeout - (time.monotonic() - t0)))
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        proc.wait()
        raise CheckError(f"run_lvs.py timed out after {timeout:g} s ({out.name})") from None
    finally:
        out.close()
    if rc != 0:
        raise CheckError(f"run_lvs.py exited {rc}: {tail(out.name)} ({out.name})")
    return time.monotonic() - t0


def stop_kit(job):
    proc, out, _ = job
    if proc.poll() is None:
        os.killpg(proc.pid, signal.SIGKILL)
        proc.wait()
    out.close()


def tail(path, lines=3):
    try:
        text = Path(path).read_text(errors="replace").strip().splitlines()
    except OSError:
        return "no output"
    return " | ".join(line.strip() for line in text[-lines:]) or "no output"


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15, "a": 1e-18}


def spice_number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", text, re.IGNORECASE)
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SPICE_SCALE.get((m.group(2) or "").lower(), 1.0)


def read_taps(path):
    """Taps in an extracted netlist: {"ptap1": [(A um2, P um), ...], "ntap1": [...]}, and devices."""
    if not Path(path).is_file():
        raise CheckError(f"no extracted netlist {path}")
    logical = []
    for n, raw in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and logical:
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            logical.append((n, line))
    taps = {t: [] for t in TAPS}
    devices = 0
    for n, line in logical:
        head = line.split()[0].upper()
        if head in (".SUBCKT", ".ENDS", ".GLOBAL", ".END"):
            continue
        if head[0] not in "MRCDQLX":
            raise CheckError(f"{path}:{n}: cannot parse {line!r}")
        devices += head[0] != "X"
        tokens = line.split()
        if head[0] != "R" or len(tokens) < 4 or tokens[3].lower() not in TAPS:
            continue
        params = dict(t.split("=", 1) for t in tokens[4:] if "=" in t)
        try:
            area = spice_number(params["A"]) * 1e12
            perim = spice_number(params["P"]) * 1e6
        except (KeyError, ValueError):
            raise CheckError(f"{path}:{n}: no readable A and P in {line!r}") from None
        taps[tokens[3].lower()].append((area, perim))
    if not logical or logical[0][1].split()[0].upper() != ".SUBCKT":
        raise CheckError(f"{path}: no .SUBCKT in the extracted netlist")
    return taps, devices


def lvs_verdict(log):
    if not log.is_file():
        raise CheckError(f"no LVS log {log}")
    text = log.read_text(errors="replace")
    if "Congratulations! Netlists match." in text:
        return True
    if "Netlists don't match" in text:
        return False
    raise CheckError(f"LVS log has no verdict: {log}")


def lvs_mismatches(lvsdb, limit=6):
    """Short descriptions of the unmatched devices and nets in an LVS database."""
    found = []
    try:
        lvs = db.LayoutVsSchematic()
        lvs.read(str(lvsdb))
        xref = lvs.xref()

        def device(d):
            if d is None:
                return "-"
            params = " ".join(f"{p.name}={d.parameter(p.id()):.6g}"
                              for p in d.device_class().parameter_definitions() if p.name in ("A", "P", "W", "L"))
            return f"{d.device_class().name} {d.expanded_name()} {params}".strip()

        for cp in xref.each_circuit_pair():
            for dp in xref.each_device_pair(cp):
                if dp.status() != db.NetlistCrossReference.Match:
                    found.append(f"device layout [{device(dp.first())}] vs schematic [{device(dp.second())}]")
            for np_ in xref.each_net_pair(cp):
                if np_.status() != db.NetlistCrossReference.Match:
                    a = np_.first().expanded_name() if np_.first() else "-"
                    b = np_.second().expanded_name() if np_.second() else "-"
                    found.append(f"net layout {a} vs schematic {b}")
    except Exception as e:  # a database we cannot read still leaves the mismatch standing
        found.append(f"({lvsdb} unreadable: {e})")
    return found[:limit]


def same(a, b):
    return abs(a - b) <= 1e-6 * max(1.0, abs(a), abs(b))


# ---------------------------------------------------------------- one cell

def check_cell(cell_name, opts):
    run_dir = opts.build_dir / folder_name(cell_name)
    gds = Path(str(opts.gds).replace("{cell}", cell_name))
    cdl = Path(str(opts.cdl).replace("{cell}", cell_name))
    result = CellResult(cell_name, run_dir)
    later = ("ptap1 ring", "ntap1 ring", "lone LVS", "array ptap1", "array ntap1")

    # inputs
    problems = []
    if not opts.pdk_root:
        problems.append("PDK_ROOT is not set (or give --pdk-root)")
    elif not opts.deck.is_file():
        problems.append(f"kit LVS deck not found: {opts.deck}")
    if shutil.which("klayout") is None:
        problems.append("klayout not found on PATH (the kit's run_lvs.py runs it)")
    if opts.template_error:
        problems.append(opts.template_error)
    if not gds.is_file():
        problems.append(f"GDS not found: {gds}")
    if not cdl.is_file():
        problems.append(f"schematic not found: {cdl}")
    elif cell_name.lower() not in cdl_subckts(cdl):
        problems.append(f"schematic {cdl} has no .SUBCKT {cell_name}")
    layout = cell = box = None
    if gds.is_file():
        with KLAYOUT_LOCK:
            try:
                layout = db.Layout()
                layout.read(str(gds))
                cell = layout.cell(cell_name)
                if cell is None:
                    problems.append(f"cell {cell_name} not in {gds}")
                else:
                    box, box_from = cell_box(layout, cell)
            except (RuntimeError, CheckError) as e:
                problems.append(f"{gds}: {e}")
    if problems:
        result.add("inputs", False, "; ".join(problems))
        for check in later:
            result.skip(check, "inputs missing")
        return result
    dbu = layout.dbu
    result.add("inputs", True, f"cell box {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um from {box_from}")

    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    with KLAYOUT_LOCK:
        rings = ring_checks(layout, cell, box, opts.inset, opts.grid)
        write_lone(layout, cell, run_dir / "lone.gds")
        array_top, placed = write_array(layout, cell, box, run_dir / "array.gds")
    for kind in TAPS:
        ok, detail, _, _ = rings[kind]
        result.add(f"{kind} ring", ok, detail)

    # Both kit runs side by side.
    lone_job = start_kit(opts.deck, run_dir / "lone",
                         ["--layout", str(run_dir / "lone.gds"), "--topcell", cell_name,
                          "--netlist", str(cdl.resolve())])
    array_job = start_kit(opts.deck, run_dir / "array",
                          ["--layout", str(run_dir / "array.gds"), "--topcell", array_top,
                           "--net_only", "--no_simplify"])

    try:
        lone_taps = None
        try:
            seconds = finish_kit(lone_job, opts.timeout)
            match = lvs_verdict(run_dir / "lone" / "lone.log")
            lone_taps, _ = read_taps(run_dir / "lone" / "lone_extracted.cir")
            counts = {k: len(v) for k, v in lone_taps.items()}
            found = ", ".join(f"{counts[k]} {k}" + "".join(f" A={a:.6g} P={p:.6g}" for a, p in lone_taps[k])
                              for k in TAPS)
            if not match:
                why = "; ".join(lvs_mismatches(run_dir / "lone" / "lone.lvsdb"))
                result.add("lone LVS", False, f"netlists don't match ({seconds:.1f} s): {why}; "
                                              f"extracted {found}; see {run_dir / 'lone'}")
            elif counts != {"ptap1": 1, "ntap1": 1}:
                result.add("lone LVS", False,
                           f"netlists match but extracted {found}: expected one ptap1 and one ntap1")
            else:
                result.add("lone LVS", True, f"netlists match ({seconds:.1f} s), extracted {found}")
        except CheckError as e:
            result.add("lone LVS", False, str(e))

        try:
            seconds = finish_kit(array_job, opts.timeout)
            array_taps, _ = read_taps(run_dir / "array" / "array_extracted.cir")
            for kind in TAPS:
                got = array_taps[kind]
                summary = f"{len(got)} {kind} for {placed} placed cells ({seconds:.1f} s)"
                if lone_taps is None or len(lone_taps[kind]) != 1:
                    result.add(f"array {kind}", False,
                               f"{summary}; no single lone-cell {kind} to compare A and P with")
                    continue
                ref_a, ref_p = lone_taps[kind][0]
                odd = sorted({(round(a, 6), round(p, 6)) for a, p in got
                              if not (same(a, ref_a) and same(p, ref_p))})
                if len(got) != placed or odd:
                    shown = ", ".join(f"A={a:g} P={p:g}" for a, p in odd[:4])
                    why = ("rings merge with a neighbour's" if len(got) < placed else
                           "more devices than rings" if len(got) > placed else
                           "A or P differ from the lone cell's")
                    result.add(f"array {kind}", False,
                               f"{why}: {summary}, lone cell A={ref_a:.6g} P={ref_p:.6g}"
                               + (f", in the array also {shown}" if shown else ""))
                else:
                    result.add(f"array {kind}", True, f"{summary}, each A={ref_a:.6g} P={ref_p:.6g}")
        except CheckError as e:
            for kind in TAPS:
                result.add(f"array {kind}", False, str(e))
    finally:
        for job in (lone_job, array_job):  # none left running whatever went wrong
            stop_kit(job)
    return result


# ---------------------------------------------------------------- report

def report(result):
    lines = [f"== {result.cell}: {'PASS' if result.passed else 'FAIL'}  ({result.run_dir})"]
    width = max(len(r.check) for r in result.rows)
    lines.append(f"   {'check'.ljust(width)}  {'result':7}  detail")
    for r in result.rows:
        lines.append(f"   {r.check.ljust(width)}  {r.status:7}  {r.detail}")
    return "\n".join(lines)


def save(result):
    if result.run_dir.is_dir():
        data = {"cell": result.cell, "passed": result.passed,
                "checks": [{"check": r.check, "status": r.status, "detail": r.detail} for r in result.rows]}
        (result.run_dir / "result.json").write_text(json.dumps(data, indent=1) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="+", metavar="CELL", help="cells to check")
    ap.add_argument("--gds", required=True, type=Path, help="GDS holding the cells ({cell}: the cell's name)")
    ap.add_argument("--cdl", required=True, type=Path,
                    help="CDL schematic with a .SUBCKT for each cell ({cell}: the cell's name)")
    ap.add_argument("--jobs", type=int, default=1, help="cells checked at once (each runs two kit jobs)")
    ap.add_argument("--build-dir", type=Path, default=REPO / "build" / "taps", help="run folders go here")
    ap.add_argument("--template", type=Path, default=REPO / "tech" / "template.toml", help="row template")
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""), help="default $PDK_ROOT")
    ap.add_argument("--kit", default=DEFAULT_KIT, help=f"kit folder in the PDK root (default {DEFAULT_KIT})")
    ap.add_argument("--timeout", type=float, default=600.0, help="seconds for one kit run")
    opts = ap.parse_args(argv)
    if opts.jobs < 1:
        ap.error("--jobs must be at least 1")

    opts.deck = Path(opts.pdk_root) / opts.kit / LVS_DECK
    opts.template_error = None
    opts.inset = opts.grid = None
    try:
        opts.inset, opts.grid = load_template(opts.template)
    except (OSError, tomllib.TOMLDecodeError, CheckError, ValueError) as e:
        opts.template_error = f"row template {opts.template} unreadable: {e}"
    opts.build_dir = opts.build_dir.resolve()

    cells = list(dict.fromkeys(opts.cells))
    results = {}

    def work(name):
        try:
            res = check_cell(name, opts)
        except Exception as e:  # a crash in one cell is that cell's failure, named
            res = CellResult(name, opts.build_dir / folder_name(name))
            res.add("crash", False, f"{type(e).__name__}: {e}")
        save(res)
        with PRINT_LOCK:
            print(report(res), flush=True)
        results[name] = res

    with ThreadPoolExecutor(max_workers=opts.jobs) as pool:
        list(pool.map(work, cells))

    failed = [results[c] for c in cells if not results[c].passed]
    print()
    for res in failed:
        for r in res.rows:
            if r.status != "pass":
                print(f"FAIL {res.cell}: {r.check}: {r.detail}" + (" (not run)" if r.status == "not run" else ""))
    print(f"tap_devices: {len(cells) - len(failed)} of {len(cells)} cell(s) pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
