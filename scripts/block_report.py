# ------------------------------------------------------------------------------------------------
# block_report.py: the routed block's figures from the flow's logs
# ------------------------------------------------------------------------------------------------

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
FILLERS = ("FILL_X1", "FILL_X2", "FILL_X4")
CELLS = ("INV_X1", "CE2_X1", "CECG2_X1", "HLRFF_X1") + FILLERS

# metrics of the flow's final report, by the name the flow gives them
METRICS = {
    "cells":       "finish__design__instance__count__stdcell",
    "fillers":     "finish__design__instance__count__class:fill_cell",
    "cell_area":   "finish__design__instance__area__stdcell",
    "core_area":   "finish__design__core__area",
    "die_area":    "finish__design__die__area",
    "utilization": "finish__design__instance__utilization",
}

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS     = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS     = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
ELAPSED          = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\.", re.M)
INSTANCE         = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", re.M)


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------------------------
def read_text(path, what):
    if not path.is_file():
        raise ReportError(f"{path}: {what} missing")
    return path.read_text()


def instances(path):
    """Instance name to cell of a structural netlist, cells of the library only."""
    text = read_text(path, "netlist")
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    found = {}
    for cell, name in INSTANCE.findall(text):
        if cell in ("module", "input", "output", "inout", "wire", "assign"):
            continue
        if cell not in CELLS:
            raise ReportError(f"{path}: instance {name} of {cell}, which is not a library cell")
        if name in found:
            raise ReportError(f"{path}: instance {name} twice")
        found[name] = cell
    if not found:
        raise ReportError(f"{path}: no instance of a library cell")
    return found


def compare(source, routed):
    """Lines naming each instance that the flow lost, added or changed, fillers aside."""
    lines = []
    for name, cell in sorted(source.items()):
        if name not in routed:
            lines.append(f"instance {name} ({cell}) of the source is not in the routed netlist")
        elif routed[name] != cell:
            lines.append(f"instance {name} is {cell} in the source and {routed[name]} routed")
    for name, cell in sorted(routed.items()):
        if cell not in FILLERS and name not in source:
            lines.append(f"instance {name} ({cell}) of the routed netlist is not in the source")
    return lines


def last_count(pattern, text, path, what):
    counts = pattern.findall(text)
    if not counts:
        raise ReportError(f"{path}: no line with the {what}")
    return int(counts[-1])


def metrics(path):
    try:
        data = json.loads(read_text(path, "final report"))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})")
    values = {}
    for name, key in METRICS.items():
        value = data.get(key)
        if not isinstance(value, (int, float)):
            raise ReportError(f"{path}: no figure {key}")
        values[name] = value
    return values


def flow_seconds(logs):
    """Sum of every step's elapsed time in the flow's logs."""
    files = sorted(logs.glob("*.log"))
    if not files:
        raise ReportError(f"{logs}: no logs of the flow")
    total = 0.0
    for path in files:
        for hours, minutes, seconds in ELAPSED.findall(path.read_text()):
            total += int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
    if total <= 0:
        raise ReportError(f"{logs}: no elapsed time in the flow's logs")
    return total


def pending_rows(path):
    keys = set()
    for line in read_text(path, "pending list").splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


# ------------------------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------------------------
def judge(design, figures, lost, pending):
    """Report lines and the failures among them."""
    lines, failures = [], []
    key = f"block:{design}:antenna"

    # instances
    failures += lost

    # route
    if figures["route_violations"] != 0:
        failures.append(f"detailed route left {figures['route_violations']} violations")

    # antennas, listed and never hidden
    antennas = figures["antenna_nets"] + figures["antenna_pins"]
    if antennas and key not in pending:
        failures.append(f"{figures['antenna_nets']} net and {figures['antenna_pins']} pin antenna "
                        f"violations, and signoff/pending has no row {key}")
    elif antennas:
        lines.append(f"open: {antennas} antenna violations, listed in signoff/pending as {key}")
    elif key in pending:
        failures.append(f"no antenna violation, but signoff/pending holds {key}: remove the row")
    return lines, failures


def report(design, run, source, routed, pending):
    logs = run / "logs" / "ihp-sg13g2" / design / "base"
    route_log = logs / "5_2_route.log"
    route = read_text(route_log, "detailed route log")
    figures = {
        **metrics(logs / "6_report.json"),
        "route_violations": last_count(ROUTE_VIOLATIONS, route, route_log, "detailed route's violations"),
        "antenna_nets": last_count(ANTENNA_NETS, route, route_log, "antenna check's net violations"),
        "antenna_pins": last_count(ANTENNA_PINS, route, route_log, "antenna check's pin violations"),
        "flow_seconds": flow_seconds(logs),
    }
    placed = instances(routed)
    lost = compare(instances(source), placed)
    lines, failures = judge(design, figures, lost, pending_rows(pending))

    counts = Counter(placed.values())
    out = [f"block {design}: flow steps {figures['flow_seconds']:.0f} s in all",
           f"cells {figures['cells']} and fillers {figures['fillers']}: "
           + ", ".join(f"{cell} {counts[cell]}" for cell in CELLS if cell not in FILLERS),
           f"cell area {figures['cell_area']:.2f} um2, core {figures['core_area']:.2f} um2, "
           f"die {figures['die_area']:.2f} um2, utilization {figures['utilization']:.3f}",
           f"detailed route violations {figures['route_violations']}",
           f"antenna violations: nets {figures['antenna_nets']}, pins {figures['antenna_pins']}",
           *lines, *(f"FAIL {line}" for line in failures)]
    out.append(f"block_report: {'FAIL' if failures else 'PASS'}")
    return out, not failures


# ------------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="The routed block's figures from the flow's logs.")
    parser.add_argument("--design", default="shift8")
    parser.add_argument("--run", type=Path, default=REPO / "build" / "block" / "shift8" / "work")
    parser.add_argument("--source", type=Path, default=REPO / "block" / "shift8" / "shift8.v")
    parser.add_argument("--routed", type=Path, default=REPO / "build" / "block" / "shift8" / "6_final.v")
    parser.add_argument("--pending", type=Path, default=REPO / "signoff" / "pending")
    args = parser.parse_args(argv)
    try:
        lines, passed = report(args.design, args.run, args.source, args.routed, args.pending)
    except ReportError as error:
        print(f"block_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
