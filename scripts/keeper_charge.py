#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# keeper_charge.py: keeper loop's critical charge, and hiz_hold's return and timeline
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

# hiz_hold's other constants, measured by --sweep
BACK_PARAM  = "back_ns"
FLIP_PARAM  = "d_flip_ns"
FORCE_PARAM = "force_ns"
BACK_FACTOR = 2.5         # back_ns is this many times the slowest return, within BAND
SETTLE      = 0.02        # a net has settled within this share of the supply of its rail

# the bench's own measures of each flip-flop, storage net QS and port Q, over the hold and after
# the disturbance
MEASURES = {
    1: {"hold": ("qs1_hold_min", "q1_hold_max"), "back": ("qs1_back_min", "q1_back_max")},
    0: {"hold": ("qs0_hold_max", "q0_hold_min"), "back": ("qs0_back_max", "q0_back_min")},
}
# the port Q is QS's complement, so its measures sit at the other rail
PORT_MEASURES = {"q1_hold_max", "q1_back_max", "q0_hold_min", "q0_back_min"}

# the bench's nets of each flip-flop by role
NETS = {
    1: {"ckn": "xone.ckn", "ckp": "xone.ckp", "d": "d1", "m": "xone.m", "qs": "xone.qs", "q": "q1"},
    0: {"ckn": "xzero.ckn", "ckp": "xzero.ckp", "d": "d0", "m": "xzero.m", "qs": "xzero.qs", "q": "q0"},
}
CLOCKS    = ("ckn", "ckp")   # settled before D flips
INPUTS    = ("d", "m")       # settled before the forcing
OUTPUTS   = ("qs", "q")      # back within RAIL of their rail after the disturbance
CELL_NETS = sorted({net.split(".")[1] for nets in NETS.values() for net in nets.values() if "." in net})


@dataclass
class Search:
    stored: int
    lo_fc: float | None = None     # the greatest charge held
    hi_fc: float | None = None     # the least charge that upset
    held_at_qmax: bool = False     # undecided: no charge up to Qmax upsets
    lost_before: bool = False      # QS or Q left its band before the disturbance
    halvings: int = 0
    point: str = ""                # corner and temperature, when the sweep runs several

    @property
    def critical_fc(self):
        return self.hi_fc

    @property
    def name(self):
        return f"{self.point}, stored {self.stored}" if self.point else f"stored {self.stored}"


@dataclass
class Timeline:
    point: str
    stored: int
    settled_ns: dict     # role -> its net's last entry into the SETTLE band, in ns
    return_ns: dict      # role -> from the disturbance to its net's last entry into RAIL, in ns

    @property
    def name(self):
        return f"{self.point}, stored {self.stored}"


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


def timeline_deck(bench, netlist, driver, library, corner):
    """The bench as it stands, writing the waves of NETS."""
    vectors = " ".join(f"v({net})" for nets in NETS.values() for net in nets.values())
    return [
        f"{drift.CELL} keeper charge: bench {bench.name} as it stands, its timeline",
        *drift.header(library, corner),
        f".include {netlist.resolve()}",
        f".include {driver.resolve()}",
        *drift.bench_body(bench),
        drift.bench_analysis(bench)[0],
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        "print forced",
        "print hit",
        f"wrdata timeline.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ]


# ------------------------------------------------------------------------------------------------
# Runs and verdict of one run
# ------------------------------------------------------------------------------------------------
def in_band(stored, names, values, vdd):
    """Whether each named measure of a stored value lies within its rail's band."""
    def high(name):
        return bool(stored) != (name in PORT_MEASURES)

    return all(values[name] > (1 - RAIL) * vdd if high(name) else values[name] < RAIL * vdd
               for name in names)


def held(stored, values, vdd):
    """Whether the bench's hold and back measures of a stored value lie within its band."""
    return in_band(stored, MEASURES[stored]["hold"] + MEASURES[stored]["back"], values, vdd)


def held_before(stored, values, vdd):
    """Whether QS and Q lay within their band from forcing to the disturbance."""
    return in_band(stored, MEASURES[stored]["hold"], values, vdd)


def read_measures(log, path):
    return {name: drift.printed(log, name, path)
            for roles in MEASURES.values() for names in roles.values() for name in names}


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

    def timeline(self, point, flip_ns):
        """The bench as it stands, and the timeline of each stored value."""
        work = self.work / "timeline"
        work.mkdir(parents=True, exist_ok=True)
        (work / "timeline.txt").unlink(missing_ok=True)
        deck = timeline_deck(self.bench, self.netlist, self.driver, self.library, self.corner)
        log = drift.run_ngspice(work, deck, self.env, "timeline")
        forced = drift.printed(log, "forced", work / "timeline.log")
        hit = drift.printed(log, "hit", work / "timeline.log")
        wave = drift.read_wave(work / "timeline.txt")
        return timelines(wave, flip_ns * 1e-9, forced, hit, self.corner.vdd, point, work / "timeline.txt")


# ------------------------------------------------------------------------------------------------
# Timeline
# ------------------------------------------------------------------------------------------------
def last_entry(times, values, edge, above, start, stop):
    """The last time from start to stop that a wave crossed edge to its side, above or below,
    interpolated: start when it never left that side, None when it is off that side at stop."""
    window = [i for i, time in enumerate(times) if start <= time <= stop]
    if not window:
        return None
    inside = [(value > edge) if above else (value < edge) for value in values]
    if not inside[window[-1]]:
        return None
    outside = [i for i in window if not inside[i]]
    if not outside:
        return start
    i = outside[-1]
    before, after = values[i], values[i + 1]
    return times[i] + (edge - before) / (after - before) * (times[i + 1] - times[i])


def settled(times, values, vdd, stop):
    """When a net last entered the SETTLE band of the rail it stands nearest at stop, or None."""
    index = max((i for i, time in enumerate(times) if time <= stop), default=None)
    if index is None:
        return None
    high = values[index] > vdd / 2
    edge = (1 - SETTLE) * vdd if high else SETTLE * vdd
    return last_entry(times, values, edge, high, times[0], stop)


def returned(times, values, vdd, stored, start):
    """When a net storing stored last entered the bench's band after start, or None."""
    edge = (1 - RAIL) * vdd if stored else RAIL * vdd
    return last_entry(times, values, edge, bool(stored), start, times[-1])


def timelines(wave, flip, forced, hit, vdd, point, path):
    """Settling and return of each stored value's nets, in ns. The clocks are judged up to D's flip,
    which couples more than SETTLE onto them, and D and M up to the forcing."""
    found = []
    for stored, nets in NETS.items():
        columns = {}
        for role, net in nets.items():
            values = wave.get(f"v({net})")
            if values is None:
                raise DriftError(f"{path}: no v({net})")
            columns[role] = values
        times = wave["time"]
        settle = {}
        for roles, stop in ((CLOCKS, flip), (INPUTS, forced)):
            for role in roles:
                time = settled(times, columns[role], vdd, stop)
                settle[role] = None if time is None else time * 1e9
        back = {}
        for role in OUTPUTS:
            time = returned(times, columns[role], vdd, stored, hit)
            back[role] = None if time is None else (time - hit) * 1e9
        found.append(Timeline(point, stored, settle, back))
    return found


# ------------------------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------------------------
def bisect(upsets, qmax, halvings=HALVINGS):
    """The strike harness's bisection: lo never upset and hi did."""
    return drift.seu.bisect(upsets, qmax, halvings)


def search(run, stored, qmax, at_qmax, vdd, point=""):
    """The critical charge of one stored value, from the shared run at Qmax."""
    result = Search(stored, point=point)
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


def check_inputs(bench, netlist, driver, corners):
    """The bench's constants, the netlists and each corner's Qmax, before any run."""
    for name, unit in ((drift.HOLD_PARAM, "ns"), (HIT_PARAM, "fC")):
        drift.read_param(bench, name, unit)
    drift.bench_analysis(bench)
    for corner in corners:
        qmax = corner.params.get(QMAX_PARAM)
        if not isinstance(qmax, (int, float)) or qmax <= 0:
            raise DriftError(f"corner {corner.process} has no positive {QMAX_PARAM}: {qmax!r}")
    drift.check_netlist(netlist, drift.CELL, drift.CELL_PORTS, "netlist", sorted({drift.STORAGE, *CELL_NETS}))
    drift.check_driver(driver)


def measure(bench, netlist, driver, corner, work, jobs=1):
    """Critical charge of both stored values at the corner, one run at Qmax and the halvings."""
    check_inputs(bench, netlist, driver, [corner])
    qmax = corner.params[QMAX_PARAM]
    run = Runner(bench, netlist, driver, corner, work)

    # both stored values at Qmax
    at_qmax = run("qmax", qmax)

    # one bisection a stored value
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(MEASURES)))) as pool:
        futures = [pool.submit(search, run, stored, qmax, at_qmax, corner.vdd) for stored in MEASURES]
        searches = [future.result() for future in futures]
    return float(qmax), searches


def sweep(bench, netlist, driver, points, work, jobs=1):
    """Critical charges at every point, and the bench as it stands at every point."""
    for name, unit in ((BACK_PARAM, "ns"), (FORCE_PARAM, "ns")):
        drift.read_param(bench, name, unit)
    flip_ns = drift.read_param(bench, FLIP_PARAM, "ns")
    check_inputs(bench, netlist, driver, points.values())
    runs = {name: Runner(bench, netlist, driver, corner, work / name.replace(", ", "_").replace(" ", ""))
            for name, corner in points.items()}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:

        # every point at Qmax, then a bisection for each point and stored value
        at_qmax = dict(zip(points, pool.map(lambda name: runs[name]("qmax", points[name].params[QMAX_PARAM]),
                                            points)))
        searching = [pool.submit(search, runs[name], stored, points[name].params[QMAX_PARAM], at_qmax[name],
                                 corner.vdd, name)
                     for name, corner in points.items() for stored in MEASURES]

        # the bench as it stands at every point
        timing = [pool.submit(runs[name].timeline, name, flip_ns) for name in points]
        searches = [future.result() for future in searching]
        found = [timeline for future in timing for timeline in future.result()]
    return max(float(corner.params[QMAX_PARAM]) for corner in points.values()), searches, found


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
            lines.append(f"{found.name}: QS or Q left its band before the disturbance at {qmax:g} fC, "
                         "so the keeper does not hold it")
        elif found.held_at_qmax:
            lines.append(f"{found.name}: held at {QMAX_PARAM} = {qmax:g} fC, so its critical charge "
                         "is undecided")
        else:
            lines.append(f"{found.name}: critical charge {found.lo_fc:.3f} to {found.hi_fc:.3f} fC "
                         f"after {found.halvings} halvings")
            decided.append(found)
    if len(decided) != len(searches):
        return False, lines

    # q_hit_fc against the least
    weakest = least(decided)
    target = SHARE * weakest.critical_fc
    passed = abs(q_hit - target) <= BAND * target
    lines.append(f"least {weakest.critical_fc:.3f} fC ({weakest.name}), {SHARE:g} of it {target:.3f} fC, "
                 f"band {target * (1 - BAND):.3f} to {target * (1 + BAND):.3f} fC")
    lines.append(f"{HIT_PARAM} = {q_hit:g} fC {'lies within' if passed else 'lies outside'} the band")
    return passed, lines


def latest(timelines, field, roles):
    """The greatest time of roles over the timelines, with its timeline and role."""
    times = [(getattr(timeline, field)[role], timeline, role) for timeline in timelines for role in roles]
    return max(times, key=lambda found: found[0])


def time_text(time):
    return "never" if time is None else f"{time:.3f}"


def judge_timeline(timelines, back_ns, flip_ns, force_ns):
    """Whether back_ns is BACK_FACTOR times the slowest return within BAND, the clocks settle
    before D flips and D and M before the forcing, with a line each."""
    lines, passed = [], True
    for timeline in timelines:
        settle = ", ".join(f"{role.upper()} {time_text(timeline.settled_ns[role])}" for role in CLOCKS + INPUTS)
        back = ", ".join(f"{role.upper()} {time_text(timeline.return_ns[role])}" for role in OUTPUTS)
        lines.append(f"{timeline.name}: settled by {settle} ns, back after {back} ns")
        unsettled = [role.upper() for role in CLOCKS + INPUTS if timeline.settled_ns[role] is None]
        if unsettled:
            passed = False
            lines.append(f"{timeline.name}: {' and '.join(unsettled)} not settled by the time judged")
        lost = [role.upper() for role in OUTPUTS if timeline.return_ns[role] is None]
        if lost:
            passed = False
            lines.append(f"{timeline.name}: {' and '.join(lost)} not back in the band at the end of the run")
    if not passed:
        return False, lines

    # back_ns against the slowest return
    slowest, where, role = latest(timelines, "return_ns", OUTPUTS)
    target = BACK_FACTOR * slowest
    within = abs(back_ns - target) <= BAND * target
    lines.append(f"slowest return {slowest:.3f} ns ({where.name}, {role.upper()}), {BACK_FACTOR:g} times it "
                 f"{target:.3f} ns, band {target * (1 - BAND):.3f} to {target * (1 + BAND):.3f} ns")
    lines.append(f"{BACK_PARAM} = {back_ns:g} ns {'lies within' if within else 'lies outside'} the band")

    # settling against the bench's timeline
    clock, where_clock, role_clock = latest(timelines, "settled_ns", CLOCKS)
    data, where_data, role_data = latest(timelines, "settled_ns", INPUTS)
    early = clock < flip_ns
    ready = data < force_ns
    lines.append(f"clocks settled by {clock:.3f} ns ({where_clock.name}, {role_clock.upper()}), "
                 f"{'before' if early else 'not before'} D flips at {FLIP_PARAM} = {flip_ns:g} ns")
    lines.append(f"D and M settled by {data:.3f} ns ({where_data.name}, {role_data.upper()}), "
                 f"{'before' if ready else 'not before'} the forcing at {FORCE_PARAM} = {force_ns:g} ns")
    return within and early and ready, lines


# ------------------------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------------------------
def run_sweep(args, q_hit):
    """Every corner at every temperature of the hiz_hold row, and the verdicts on the bench's
    disturbance, return and timeline."""
    points = drift.read_points(args.limits)
    back_ns = drift.read_param(args.bench, BACK_PARAM, "ns")
    flip_ns = drift.read_param(args.bench, FLIP_PARAM, "ns")
    force_ns = drift.read_param(args.bench, FORCE_PARAM, "ns")
    qmax, searches, timelines = sweep(args.bench, args.netlist, args.driver, points, args.out, args.jobs)
    print(f"keeper_charge: {len(points)} points ({'; '.join(points)}), {args.bench} with "
          f"{drift.HOLD_PARAM} = {HOLD_NS} ns for the critical charges and as it stands for the timeline, "
          f"{args.netlist}, D and CLK from {args.driver}")
    runs = len(points) * 2 + sum(found.halvings for found in searches)
    print(f"keeper_charge: {runs} runs, one at Qmax, {HALVINGS} halvings a stored value and one timeline "
          "a point")
    charge_passed, lines = judge(searches, q_hit, qmax)
    timeline_passed, more = judge_timeline(timelines, back_ns, flip_ns, force_ns)
    for line in lines + more:
        print(f"keeper_charge: {line}")
    return charge_passed and timeline_passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Keeper loop's critical charge against hiz_hold's disturbance.")
    parser.add_argument("--netlist", type=Path, default=drift.NETLIST)
    parser.add_argument("--driver", type=Path, default=drift.DRIVER, help=f"{drift.DRIVER_CELL} on D and CLK")
    parser.add_argument("--bench", type=Path, default=drift.BENCH)
    parser.add_argument("--limits", type=Path, default=drift.LIMITS)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--sweep", action="store_true",
                        help="every corner at every temperature of the hiz_hold row, and the bench's return "
                             "and timeline")
    args = parser.parse_args(argv)
    try:
        q_hit = drift.read_param(args.bench, HIT_PARAM, "fC")
        if args.sweep:
            passed = run_sweep(args, q_hit)
        else:
            corner = drift.read_corner(args.limits, CORNER)
            qmax, searches = measure(args.bench, args.netlist, args.driver, corner, args.out, args.jobs)
            print(f"keeper_charge: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, {args.bench} with "
                  f"{drift.HOLD_PARAM} = {HOLD_NS} ns, {args.netlist}, D and CLK from {args.driver}")
            runs = 1 + sum(found.halvings for found in searches)
            print(f"keeper_charge: {runs} runs, one at {qmax:g} fC and {HALVINGS} halvings a stored value "
                  f"({qmax / 2 ** HALVINGS:.3f} fC)")
            passed, lines = judge(searches, q_hit, qmax)
            for line in lines:
                print(f"keeper_charge: {line}")
    except DriftError as error:
        print(f"keeper_charge: FAIL: {error}", file=sys.stderr)
        return 2
    print(f"keeper_charge: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
