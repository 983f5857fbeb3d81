#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# slow_clock.py: a flop's setup and hold over every CLK slew
# ------------------------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))
from char import CharError, Fixture, load_cell, read_config, run_searches, constraint_searches  # noqa: E402
from seu import SeuError, own_header, read_corner, read_netlist, spice_environment  # noqa: E402

# The Liberty's constraint tables stop at a 0.6408 ns CLK slew, where the delay tables reach
# 1.263 ns. HLRFF_X1's slave opens on the CLK pin's NMOS gates while its master closes two
# inverter pairs later, so a slow CLK edge holds both latches open at once, and D could race
# through. This runs setup and hold against every CLK slew of the delay index with D's fastest
# edge, which changes D just after the clock edge for hold.
CORNERS = ("typ", "slow", "fast")
GOAL_PS = 100.0           # the plan's goal for the largest hold entry; it gates nothing


def greatest(rows, kind):
    """the row of the kind with the greatest value"""
    chosen = [row for row in rows if row[0] == kind]
    if not chosen:
        raise CharError(f"no {kind} figures")
    return max(chosen, key=lambda row: row[4])


def table(rows):
    lines = [f"{'corner':<7} {'kind':<6} {'D edge':<7} {'CLK slew ns':>11} {'ps':>8}"]
    for kind, corner, edge, slew, value in rows:
        lines.append(f"{corner:<7} {kind:<6} {edge:<7} {slew:>11g} {value * 1e3:>8.1f}")
    return lines


def measure(args):
    tables, described = read_config(Path(args.config))
    cell = load_cell(args.cell, described)
    if not cell.flop:
        raise CharError(f"{args.cell} is not a flop in {args.config}")
    netlist = Path(args.netlist or f"build/extracted/{args.cell}.spice")
    read_netlist(netlist, args.cell)
    out = Path(args.out)
    rows = []
    for name in args.corner or CORNERS:
        corner = read_corner(name, Path(args.limits))
        folder = out / name
        folder.mkdir(parents=True, exist_ok=True)
        fixture = Fixture(cell, corner, netlist, own_header(folder, corner), spice_environment(folder), folder)
        searches = constraint_searches(fixture, tables, tables.constraint_slews[:1], tables.slews)
        run_searches(fixture, "slow_clock", searches, args.jobs)
        for search in searches:
            kind, edge, _, slew = search.key
            rows.append((kind, name, edge, slew, search.result))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="slow_clock.py", description="Setup and hold over every CLK slew.")
    parser.add_argument("cell", nargs="?", default="HLRFF_X1")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: typ, slow and fast")
    parser.add_argument("--netlist", help="default build/extracted/CELL.spice")
    parser.add_argument("--config", default="tech/char.toml")
    parser.add_argument("--limits", default="signoff/ebret.limits.toml")
    parser.add_argument("--out", default="build/slow_clock")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        rows = measure(args)
        hold, setup = greatest(rows, "hold"), greatest(rows, "setup")
    except (CharError, SeuError) as error:
        print(f"slow_clock: FAIL {args.cell}: {error}", file=sys.stderr)
        return 2
    for line in table(rows):
        print(line)
    print(f"largest hold {hold[4] * 1e3:.1f} ps at {hold[1]}, D {hold[2]}, CLK slew {hold[3]:g} ns "
          f"(goal {GOAL_PS:g} ps: {'met' if hold[4] * 1e3 <= GOAL_PS else 'missed'})")
    print(f"largest setup {setup[4] * 1e3:.1f} ps at {setup[1]}, D {setup[2]}, CLK slew {setup[3]:g} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
