#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# energy_hand.py: the energy bench's idle figure against C V^2
# ------------------------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))
from hand import switched_capacitance  # noqa: E402
from redundant_spacing import CheckError, read_seu  # noqa: E402
from seu import SeuError, read_corner, read_netlist, resolve  # noqa: E402

# With D held nothing but the clock moves, so each cycle charges the CLK pin and every internal
# clock net once from a supply. The bench's figure must lie within this factor of that sum either
# way: the sum leaves out short-circuit current and the clocked stacks' inner nodes, and counts
# the coupling between two nets of one phase twice. A factor of 2, or a window that lost one of
# the two clock edges, falls outside.
FACTOR = 1.5
FIGURE = "hlrff_idle_fj"
PIN    = "CLK"


class HandError(Exception):
    """An input that cannot be read: the message names the file and what is wrong."""


def read_report(path):
    """the bench's printed figures, 'name = number' a line"""
    if not path.is_file():
        raise HandError(f"{path}: energy bench report missing (make build/energy/report.txt)")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not found:
            raise HandError(f"{path}: cannot read '{line}'")
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise HandError(f"{path}: garbled value in '{line}'")
    if FIGURE not in figures:
        raise HandError(f"{path}: no {FIGURE}")
    return figures


def judge(bench_fj, hand_fj):
    """True when the bench lies within FACTOR of the hand sum, either way"""
    if hand_fj <= 0:
        raise HandError(f"hand sum {hand_fj} fJ is not positive")
    return 1 / FACTOR <= bench_fj / hand_fj <= FACTOR


def main(argv=None):
    parser = argparse.ArgumentParser(prog="energy_hand.py", description="Energy bench against C V^2.")
    parser.add_argument("--report", default="build/energy/report.txt")
    parser.add_argument("--netlist", default="build/extracted/HLRFF_X1.spice")
    parser.add_argument("--seu", default="cells/HLRFF_X1.seu")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--limits", default="signoff/ebret.limits.toml")
    args = parser.parse_args(argv)
    try:
        figures = read_report(Path(args.report))
        corner = read_corner(args.corner, Path(args.limits))
        netlist = read_netlist(Path(args.netlist), "HLRFF_X1")
        nets = [resolve(netlist, net, "HLRFF_X1") for net in [PIN] + read_seu(Path(args.seu)).clocks]
    except (HandError, SeuError, CheckError) as error:
        print(f"energy_hand: FAIL: {error}", file=sys.stderr)
        return 2

    # each net's share
    print(f"{'net':<8} {'wiring fF':>10} {'devices fF':>11} {'C V^2 fJ':>9}")
    total = 0.0
    for net in nets:
        wiring, devices = switched_capacitance(Path(args.netlist), net, corner.vdd)
        energy = (wiring + devices) * corner.vdd ** 2 * 1e15
        total += energy
        print(f"{net:<8} {wiring * 1e15:>10.2f} {devices * 1e15:>11.2f} {energy:>9.2f}")

    # verdict
    bench = figures[FIGURE]
    ok = judge(bench, total)
    print(f"hand sum {total:.1f} fJ, bench {FIGURE} {bench:.1f} fJ, ratio {bench / total:.3f} "
          f"(within {1 / FACTOR:.3f} to {FACTOR:.3f})")
    print("PASS" if ok else f"FAIL: {FIGURE} is not within a factor {FACTOR} of the hand sum")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
