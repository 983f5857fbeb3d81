#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# keeper_charge.py: keeper loop's critical charge against hiz_hold's disturbance
# ------------------------------------------------------------------------------------------------

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))
import keeper_drift as drift  # noqa: E402
from keeper_drift import DriftError  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------------------------
OUT        = REPO / "build" / "keeper_charge"
CORNER     = "slow"       # its process, supply and parameters, at the row's hottest temperature
HIT_PARAM  = "q_hit_fc"
QMAX_PARAM = "seu_qmax_fc"
HOLD_NS    = 20           # the bench's hold, cut so that a run takes seconds
HALVINGS   = 12           # Qmax / 4096 resolution
SHARE      = 0.5          # the disturbance is this share of the least critical charge
BAND       = 0.10         # q_hit_fc within this fraction of it
RAIL       = 0.10         # the bench's band round each rail

# the bench's own measures of each flip-flop, over the hold and after the disturbance
MEASURES = {1: ("q1_hold_min", "q1_back_min"), 0: ("q0_hold_max", "q0_back_max")}


@dataclass
class Search:
    stored: int
    lo_fc: float | None = None     # the greatest charge held
    hi_fc: float | None = None     # the least charge that upset
    held_at_qmax: bool = False     # undecided: no charge up to Qmax upsets
    lost_before: bool = False      # Q left its band before the disturbance
    halvings: int = 0

    @property
    def critical_fc(self):
        return self.hi_fc


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------
def set_param(lines, name, value, bench):
    """The lines with the one .param line that sets name set to value."""
    pattern = re.compile(rf"\s*\.param\s+{name}\b", re.IGNORECASE)
    hits = [i for i, line in enumerate(lines) if pattern.match(line)]
    if len(hits) != 1:
        raise DriftError(f"{bench}: {len(hits)} lines of its body set {name}, not one")
    return lines[:hits[0]] + [f".param {name} = {value:.6g}"] + lines[hits[0] + 1:]


def charge_deck(bench, netlist, driver, library, corner, charge_fc):
    """The bench's body and measures with the hold cut and the disturbance set to charge_fc."""
    body = drift.bench_body(bench)
    body = set_param(body, drift.HOLD_PARAM, HOLD_NS, bench)
    body = set_param(body, HIT_PARAM, charge_fc, bench)
    return [
        f"{drift.CELL} keeper charge: bench {bench.name}, {charge_fc:.6g} fC, hold cut to {HOLD_NS} ns",
        *drift.header(library, corner),
        f".include {netlist.resolve()}",
        f".include {driver.resolve()}",
        *body,
        *drift.bench_analysis(bench),
    ]


# ------------------------------------------------------------------------------------------------
# Runs and verdict of one run
# ------------------------------------------------------------------------------------------------
def held(stored, values, vdd):
    """Whether the bench's hold and back measures of a stored value lie within its band."""
    if stored:
        return all(values[name] > (1 - RAIL) * vdd for name in MEASURES[1])
    return all(values[name] < RAIL * vdd for name in MEASURES[0])


def held_before(stored, values, vdd):
    """Whether Q lay within its band from forcing to the disturbance."""
    name = MEASURES[stored][0]
    return values[name] > (1 - RAIL) * vdd if stored else values[name] < RAIL * vdd


def read_measures(log, path):
    return {name: drift.printed(log, name, path) for names in MEASURES.values() for name in names}


class Runner:
    """One ngspice process a charge, each in its own folder."""

    def __init__(self, bench, netlist, driver, corner, work):
        self.bench, self.netlist, self.driver, self.corner, self.work = bench, netlist, driver, corner, work
        work.mkdir(parents=True, exist_ok=True)
        self.env, self.library = drift.spice_environment(work)

    def __call__(self, folder, charge_fc):
        work = self.work / folder
        work.mkdir(parents=True, exist_ok=True)
        deck = charge_deck(self.bench, self.netlist, self.driver, self.library, self.corner, charge_fc)
        log = drift.run_ngspice(work, deck, self.env, "charge")
        return read_measures(log, work / "charge.log")


# ------------------------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------------------------
def bisect(upsets, qmax, halvings=HALVINGS):
    """The strike harness's bisection: lo never upset and hi did."""
    return drift.seu.bisect(upsets, qmax, halvings)


def search(run, stored, qmax, at_qmax, vdd):
    """The critical charge of one stored value, from the shared run at Qmax."""
    result = Search(stored)
    if not held_before(stored, at_qmax, vdd):
        result.lost_before = True
        return result
    if held(stored, at_qmax, vdd):
        result.held_at_qmax = True
        return result

    def upsets(charge):
        result.halvings += 1
        return not held(stored, run(f"stored{stored}_halving{result.halvings:02d}", charge), vdd)

    result.lo_fc, result.hi_fc = bisect(upsets, qmax)
    return result


def measure(bench, netlist, driver, corner, work, jobs=1):
    """Critical charge of both stored values at the corner, one run at Qmax and the halvings."""
    for name, unit in ((drift.HOLD_PARAM, "ns"), (HIT_PARAM, "fC")):
        drift.read_param(bench, name, unit)
    drift.bench_analysis(bench)
    qmax = corner.params.get(QMAX_PARAM)
    if not isinstance(qmax, (int, float)) or qmax <= 0:
        raise DriftError(f"corner {corner.process} has no positive {QMAX_PARAM}: {qmax!r}")
    drift.check_netlist(netlist, drift.CELL, drift.CELL_PORTS, "netlist")
    drift.check_driver(driver)
    run = Runner(bench, netlist, driver, corner, work)

    # both stored values at Qmax
    at_qmax = run("qmax", qmax)

    # one bisection a stored value
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(MEASURES)))) as pool:
        futures = [pool.submit(search, run, stored, qmax, at_qmax, corner.vdd) for stored in MEASURES]
        searches = [future.result() for future in futures]
    return float(qmax), searches


# ------------------------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------------------------
def least(searches):
    """The search with the least critical charge."""
    return min(searches, key=lambda found: found.critical_fc)


def judge(searches, q_hit, qmax):
    """Whether q_hit lies within BAND of SHARE of the least critical charge, with a line each."""
    lines, decided = [], []
    for found in searches:
        if found.lost_before:
            lines.append(f"stored {found.stored}: Q left its band before the disturbance at {qmax:g} fC, "
                         "so the keeper does not hold it")
        elif found.held_at_qmax:
            lines.append(f"stored {found.stored}: held at {QMAX_PARAM} = {qmax:g} fC, so its critical charge "
                         "is undecided")
        else:
            lines.append(f"stored {found.stored}: critical charge {found.lo_fc:.3f} to {found.hi_fc:.3f} fC "
                         f"after {found.halvings} halvings")
            decided.append(found)
    if len(decided) != len(searches):
        return False, lines

    # q_hit_fc against the least
    weakest = least(decided)
    target = SHARE * weakest.critical_fc
    passed = abs(q_hit - target) <= BAND * target
    lines.append(f"least {weakest.critical_fc:.3f} fC (stored {weakest.stored}), {SHARE:g} of it {target:.3f} fC, "
                 f"band {target * (1 - BAND):.3f} to {target * (1 + BAND):.3f} fC")
    lines.append(f"{HIT_PARAM} = {q_hit:g} fC {'lies within' if passed else 'lies outside'} the band")
    return passed, lines


# ------------------------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Keeper loop's critical charge against hiz_hold's disturbance.")
    parser.add_argument("--netlist", type=Path, default=drift.NETLIST)
    parser.add_argument("--driver", type=Path, default=drift.DRIVER, help=f"{drift.DRIVER_CELL} on D and CLK")
    parser.add_argument("--bench", type=Path, default=drift.BENCH)
    parser.add_argument("--limits", type=Path, default=drift.LIMITS)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        q_hit = drift.read_param(args.bench, HIT_PARAM, "fC")
        corner = drift.read_corner(args.limits, CORNER)
        qmax, searches = measure(args.bench, args.netlist, args.driver, corner, args.out, args.jobs)
    except DriftError as error:
        print(f"keeper_charge: FAIL: {error}", file=sys.stderr)
        return 2
    print(f"keeper_charge: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, {args.bench} with "
          f"{drift.HOLD_PARAM} = {HOLD_NS} ns, {args.netlist}, D and CLK from {args.driver}")
    runs = 1 + sum(found.halvings for found in searches)
    print(f"keeper_charge: {runs} runs, one at {qmax:g} fC and {HALVINGS} halvings a stored value "
          f"({qmax / 2 ** HALVINGS:.3f} fC)")
    passed, lines = judge(searches, q_hit, qmax)
    for line in lines:
        print(f"keeper_charge: {line}")
    print(f"keeper_charge: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
