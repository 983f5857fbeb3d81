#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# dynamic_hold.py: longest clock phases before leakage loses the value
# ------------------------------------------------------------------------------------------------

import argparse
import csv
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))
from seu import (DRIVER, Corner, SeuError, interpolate, own_header, read_driver, read_netlist,  # noqa: E402
                 spice_environment)

# ------------------------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------------------------
# Both corners are hot, where leakage is largest. The strike fields of Corner are zero because
# nothing is struck here.
CORNERS = [
    Corner("ff_1v32_125c", "ff", 1.32, 125, 0, 0, 0),
    Corner("ss_1v08_125c", "ss", 1.08, 125, 0, 0, 0),
]
PHASES = {
    "clock_high": ("n1", "n2", "n3", "n4"),     # master holds
    "clock_low":  ("n7", "n8", "n9", "n10"),    # slave holds
}
STORED = (1, 0)

# ------------------------------------------------------------------------------------------------
# Timeline of every run, in ns
# ------------------------------------------------------------------------------------------------
# The master loads D while CLK is low and CLK rises at CLK_RISE. D turns to the opposite value at
# D_CHANGE. A clock-high run keeps CLK high to the end, a clock-low run lets it fall at CLK_FALL
# and keeps it low. Each hold starts at the middle of its edge at the driver's input, an inverter
# delay before the pin, and losses are read from SETTLE later, so that the glitches of the edges
# themselves do not count.
CLK_RISE = 1.0
D_CHANGE = 1.3
CLK_FALL = 2.0
EDGE     = 0.05
SETTLE   = 1.0
LOAD_FF  = 5.0           # Q load, about two gate inputs

# ------------------------------------------------------------------------------------------------
# Driver of D and CLK
# ------------------------------------------------------------------------------------------------
# An ideal source on D holds every net that an on TG ties to D, so D and CLK come from INV_X1's
# extracted netlist and each ideal source drives an inverter's input with the inverse of its pin.
DRIVER_CELL = DRIVER

# ------------------------------------------------------------------------------------------------
# Limits and simulator
# ------------------------------------------------------------------------------------------------
LIMIT_US      = 1000.0   # simulated hold of every run
GRID_FROM     = 1.0      # ns, first corner of the step grid
GRID_RATIO    = 1.05     # each corner of the step grid 5% later than the one before
NGSPICE_GUARD = 900      # seconds, only to turn a hung ngspice into a failure

# Trapezoidal integration rings on the floating nodes, hence gear. The extraction ties the
# substrate to ground through 1 mOhm, and with the default reltol and pivrel the step collapses
# ("timestep too small") where the nodes flip in some cases. Leakage currents are tens of pA,
# so the current tolerance is 10 fA rather than 1 pA. With D and CLK from INV_X1 each pin is a
# node of its own, and the step collapsed on it where Q flips in one case or another at every
# grid ratio tried from 1.04 to 1.06. A charge tolerance of 0.1 fC rather than 10 fC carries
# every case through at grid ratios from 1.03 to 1.07, with figures within 0.1% of one another.
SPICE_OPTIONS = "method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 pivrel=1e-2"

UNIT  = "us"
SCALE = 1e6              # seconds to UNIT


class HoldError(Exception):
    """A run that cannot be made or read. The message names the case and the fault."""


# ------------------------------------------------------------------------------------------------
# Times
# ------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Longer:
    """A value still held at the end of the simulated hold."""
    limit_s: float

    def __str__(self):
        return f"longer than {self.limit_s * SCALE:g} {UNIT}"


def least(times):
    """The shortest hold. Longer only when no case lost its value."""
    times = list(times)
    if not times:
        raise HoldError("no case to take the least of")
    measured = [time for time in times if not isinstance(time, Longer)]
    if measured:
        return min(measured)
    return min(times, key=lambda time: time.limit_s)


def published(results, phase):
    """The figure of a phase, the least Q hold over stored values and corners."""
    return least(result.times["q"] for result in results if result.case.phase == phase)


def time_text(time):
    if isinstance(time, Longer):
        return str(time)
    return f"{time * SCALE:.4g}"


def read_time(text):
    """A time cell of the CSV back to seconds or Longer."""
    found = re.fullmatch(rf"longer than (\S+) {UNIT}", text.strip())
    if found:
        return Longer(float(found.group(1)) / SCALE)
    try:
        return float(text) / SCALE
    except ValueError:
        raise HoldError(f"'{text}' is neither a time in {UNIT} nor 'longer than LIMIT {UNIT}'")


def figure_line(name, time):
    """A value never lost prints its lower bound as name_us_over, never as name_us."""
    if isinstance(time, Longer):
        return f"{name}_{UNIT}_over = {time.limit_s * SCALE:g}"
    return f"{name}_{UNIT} = {time * SCALE:.4g}"


# ------------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------------
@dataclass
class Bench:
    cell: str
    netlist: object
    driver: object       # INV_X1 on D and CLK
    pins: list           # top-level node of each port, in the .subckt line's order
    nets: dict           # lower-case net name -> name as the netlist writes it
    work: Path
    spice_env: dict
    headers: dict = field(default_factory=dict)
    runs: int = 0


@dataclass
class Case:
    corner: Corner
    phase: str
    stored: int

    @property
    def name(self):
        return f"{self.corner.name} {self.phase} stored {self.stored}"

    @property
    def folder(self):
        return Path(self.corner.name) / f"{self.phase}_q{self.stored}"

    @property
    def hold_start_ns(self):
        edge = CLK_RISE if self.phase == "clock_high" else CLK_FALL
        return edge + EDGE / 2


@dataclass
class Result:
    case: Case
    times: dict          # node -> hold in s, or Longer
    steps: dict          # node -> width in s of the step that holds the crossing
    start: dict          # node -> voltage SETTLE into the hold


def open_driver(path):
    """The strike harness's driver check, its failure as this study's."""
    try:
        return read_driver(path)
    except SeuError as error:
        raise HoldError(str(error))


def open_bench(cell, netlist_path, work, driver_path):
    """Ports and nets of the netlist and the driver, each checked before any run."""
    if not netlist_path.is_file():
        raise HoldError(f"{netlist_path}: netlist missing (signoff extract signoff/ebret.toml {cell} "
                        "writes it)")
    subckt = re.compile(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", re.IGNORECASE)
    if not any(subckt.match(line) for line in netlist_path.read_text().splitlines()):
        raise HoldError(f"{netlist_path}: no .subckt {cell}")
    try:
        netlist = read_netlist(netlist_path, cell)
    except SeuError as error:
        raise HoldError(str(error))
    pins = {"clk": "clk", "d": "d", "q": "vq", "vdd": "vdd", "vss": "vss"}
    if sorted(port.lower() for port in netlist.ports) != sorted(pins):
        raise HoldError(f"{netlist_path}: {cell} has ports {netlist.ports}, not CLK D Q VDD VSS")
    nets = {}
    for name in [node for nodes in PHASES.values() for node in nodes]:
        if name not in netlist.nets:
            raise HoldError(f"{netlist_path}: {cell} has no net {name}")
        nets[name] = netlist.nets[name]
    driver = open_driver(driver_path)
    work.mkdir(parents=True, exist_ok=True)
    try:
        env = spice_environment(work)
    except SeuError as error:
        raise HoldError(str(error))
    return Bench(cell, netlist, driver, [pins[port.lower()] for port in netlist.ports], nets, work, env)


def header(bench, corner):
    """The kit's corner library, written once for each corner."""
    if corner.name not in bench.headers:
        folder = bench.work / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        try:
            bench.headers[corner.name] = own_header(folder, corner).resolve()
        except SeuError as error:
            raise HoldError(str(error))
    return bench.headers[corner.name]


def probes(bench, case):
    return ["vq"] + [f"xdut.{bench.nets[node]}" for node in PHASES[case.phase]]


def step_grid(stop_s):
    """A PWL source on its own node, its corners in geometric steps past stop_s."""
    corners, time = [], GRID_FROM * 1e-9
    while time < stop_s * GRID_RATIO:
        corners.append(f"{time:.6e} {len(corners) % 2}m")
        time *= GRID_RATIO
    lines = ["Vgrid grid 0 PWL("]
    for first in range(0, len(corners), 8):
        lines.append("+ " + " ".join(corners[first:first + 8]))
    return lines + ["+ )", "Rgrid grid 0 1k"]


def deck(bench, case, wave):
    vdd = case.corner.vdd
    stored = vdd if case.stored else 0.0
    opposite = vdd - stored
    rise, fall = CLK_RISE, CLK_FALL

    # driver inputs, the inverse of the pins
    if case.phase == "clock_high":
        clock = f"PWL(0 {vdd:g} {rise:g}n {vdd:g} {rise + EDGE:g}n 0)"
    else:
        clock = f"PWL(0 {vdd:g} {rise:g}n {vdd:g} {rise + EDGE:g}n 0 {fall:g}n 0 {fall + EDGE:g}n {vdd:g})"
    data = f"PWL(0 {opposite:g} {D_CHANGE:g}n {opposite:g} {D_CHANGE + EDGE:g}n {stored:g})"
    stop_us = case.hold_start_ns * 1e-3 + LIMIT_US
    return [
        f"{bench.cell} dynamic hold: {case.name}",
        f".include {header(bench, case.corner)}",
        f".include {bench.netlist.path.resolve()}",
        f".include {bench.driver.path.resolve()}",
        f".option {SPICE_OPTIONS}",
        "",
        "* supplies",
        f"Vdd  vdd 0 {vdd:g}",
        "Vss  vss 0 0",
        "",
        "* stimulus, inverted into the drivers",
        f"Vclk_in clk_in 0 {clock}",
        f"Vd_in   d_in   0 {data}",
        f"Xclk    clk_in clk vdd vss {DRIVER_CELL}",
        f"Xd      d_in   d   vdd vss {DRIVER_CELL}",
        "",
        "* step grid",
        "* ngspice steps on every corner of this source, so that no step is longer than 5% of the",
        "* time run. One fixed largest step would be coarse at ff or costly at ss.",
        *step_grid(stop_us * 1e-6),
        "",
        "* flip-flop under test",
        f"Xdut  {' '.join(bench.pins)} {bench.cell}",
        f"Cload vq 0 {LOAD_FF:g}f",
        "",
        f".tran {stop_us / 50:g}u {stop_us:.9g}u 0 {stop_us / 50:g}u",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        f"wrdata {wave.resolve()} " + " ".join(f"v({probe})" for probe in probes(bench, case)),
        "quit",
        ".endc",
        ".end",
    ]


# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------
def run_spice(lines, folder, env, what):
    """One ngspice process in its own folder. An error line or an abort fails the run."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text("\n".join(lines) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", str(path.resolve())], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=NGSPICE_GUARD)
    except FileNotFoundError:
        raise HoldError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise HoldError(f"{what}: ngspice ran past {NGSPICE_GUARD} s in {folder}")
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failed = [line.strip() for line in log.splitlines()
              if re.search(r"\berror\b|too small|aborted", line, re.IGNORECASE)]
    if done.returncode != 0 or failed:
        reason = failed[0] if failed else f"see {folder / 'run.log'}"
        raise HoldError(f"{what}: ngspice failed (exit {done.returncode}): {reason}")
    return log


def read_wave(path, vectors):
    """Columns of a wrdata file, every row whole and numeric."""
    if not path.is_file():
        raise HoldError(f"{path}: ngspice wrote no waveform")
    rows = [row for row in path.read_text().splitlines() if row.strip()]
    if not rows:
        raise HoldError(f"{path}: empty waveform")
    wanted = ["time"] + [f"v({vector.lower()})" for vector in vectors]
    if rows[0].lower().split() != wanted:
        raise HoldError(f"{path}: columns {rows[0].split()}, expected {wanted}")
    columns = [[] for _ in wanted]
    for row in rows[1:]:
        values = row.split()
        try:
            if len(values) != len(wanted):
                raise ValueError
            numbers = [float(value) for value in values]
        except ValueError:
            raise HoldError(f"{path}: garbled row '{row.strip()}'")
        for column, number in zip(columns, numbers):
            column.append(number)
    if len(columns[0]) < 2:
        raise HoldError(f"{path}: no samples")
    return dict(zip(["time"] + list(vectors), columns))


def value_at(times, values, time):
    value = interpolate(times, values, time)
    if value is None:
        raise HoldError(f"waveform ends before {time * 1e9:g} ns")
    return value


def crossing(times, values, stored, vdd, start):
    """The first time after start that a net is past mid-supply on the wrong side, and the width
    of the step it falls in. None when the net keeps its value."""
    mid = vdd / 2
    if (value_at(times, values, start) < mid) == bool(stored):
        return start, 0.0
    for i in range(1, len(times)):
        if times[i] <= start or (values[i] < mid) != bool(stored):
            continue
        earlier = max(times[i - 1], start)
        right = value_at(times, values, earlier)
        share = (mid - right) / (values[i] - right)
        return earlier + share * (times[i] - earlier), times[i] - earlier
    return None


def measure(bench, case):
    """One transient with CLK parked, and when Q and each floating node lose the value."""
    folder = bench.work / case.folder
    wave_path = folder / "wave.txt"
    wave_path.unlink(missing_ok=True)
    run_spice(deck(bench, case, wave_path), folder, bench.spice_env, case.name)
    bench.runs += 1
    vectors = probes(bench, case)
    columns = read_wave(wave_path, vectors)
    nodes = ["q"] + list(PHASES[case.phase])
    wave = {"time": columns["time"], **{node: columns[vector] for node, vector in zip(nodes, vectors)}}
    return judge(case, wave, wave_path)


def judge(case, wave, source):
    times = wave["time"]
    vdd = case.corner.vdd
    limit = LIMIT_US / SCALE
    hold = case.hold_start_ns * 1e-9
    start = hold + SETTLE * 1e-9

    # whole run
    if times[-1] < (hold + limit) * (1 - 1e-6):
        raise HoldError(f"{case.name}: {source} ends {(times[-1] - hold) * SCALE:.4g} {UNIT} into the "
                        f"hold, before the limit of {LIMIT_US:g} {UNIT}")

    # stored value loaded
    settled = value_at(times, wave["q"], start)
    if (settled > vdd / 2) != bool(case.stored):
        raise HoldError(f"{case.name}: Q is {settled:.3f} V {SETTLE:g} ns into the hold, "
                        f"so the flip-flop did not load {case.stored}")

    # losses
    result = Result(case, {}, {}, {})
    for node, values in wave.items():
        if node == "time":
            continue
        result.start[node] = value_at(times, values, start)
        # an inner node holds D or its complement, as it started; Q holds the stored value
        held = case.stored if node == "q" else int(result.start[node] > vdd / 2)
        found = crossing(times, values, held, vdd, start)
        if found is None:
            result.times[node] = Longer(limit)
            result.steps[node] = None
        else:
            result.times[node] = found[0] - hold
            result.steps[node] = found[1]
    return result


# ------------------------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------------------------
def write_csv(path, results):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "process", "vdd_v", "temp_c", "phase", "stored", "d", "node",
                         f"hold_{UNIT}", f"step_{UNIT}", "start_v"])
        for result in results:
            case = result.case
            for node, time in result.times.items():
                step = result.steps[node]
                writer.writerow([case.corner.name, case.corner.process, f"{case.corner.vdd:g}",
                                 f"{case.corner.temp:g}", case.phase, case.stored, 1 - case.stored,
                                 node, time_text(time), "" if step is None else f"{step * SCALE:.3g}",
                                 f"{result.start[node]:.3f}"])


def first_node(result):
    """The floating node that loses first, or None."""
    lost = {node: time for node, time in result.times.items()
            if node != "q" and not isinstance(time, Longer)}
    return min(lost, key=lost.get) if lost else None


def progress(text):
    # one write a line, so that the workers' lines do not interleave
    sys.stderr.write(f"dynamic_hold: {text}\n")
    sys.stderr.flush()


# ------------------------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------------------------
def study(cell, netlist_path, driver_path, out, jobs):
    bench = open_bench(cell, netlist_path, out / "runs", driver_path)
    cases = [Case(corner, phase, stored) for corner in CORNERS for phase in PHASES for stored in STORED]
    for corner in CORNERS:
        header(bench, corner)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    def task(case):
        progress(f"{cell} {case.name}: CLK parked for {LIMIT_US:g} {UNIT}")
        result = measure(bench, case)
        node = first_node(result)
        lost = f"{node} first at {time_text(result.times[node])} {UNIT}" if node else "no node lost"
        q = result.times["q"]
        progress(f"{cell} {case.name}: Q {time_text(q)}{'' if isinstance(q, Longer) else ' ' + UNIT}, "
                 f"{lost}")
        return result

    # runs, one folder a worker
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(task, case) for case in cases]
        try:
            results = [future.result() for future in futures]
        except HoldError:
            for future in futures:
                future.cancel()
            raise
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime

    # figures
    figures = []
    for phase in PHASES:
        figure = published(results, phase)
        figures.append(figure_line(f"{phase}_max", figure))
        if isinstance(figure, Longer):
            progress(f"{cell} {phase}: no case lost its value, each held {figure}")
    for result in results:
        case = result.case
        figures.append(figure_line(f"{case.phase}_{case.corner.name}_q{case.stored}", result.times["q"]))
    figures.append(f"runs = {bench.runs}")

    # report
    write_csv(out / f"{cell}.csv", results)
    progress(f"{cell}: {bench.runs} runs, {cpu / 60:.2f} CPU minutes, {out / (cell + '.csv')}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dynamic_hold",
                                     description="Longest clock phases before a flip-flop loses its value.")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="default build/extracted/CELL.spice")
    parser.add_argument("--driver", default=f"build/extracted/{DRIVER_CELL}.spice", help=f"{DRIVER_CELL} on D and CLK")
    parser.add_argument("--out", default="build/dynamic_hold")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    netlist = Path(args.netlist or f"build/extracted/{args.cell}.spice")
    try:
        figures = study(args.cell, netlist, Path(args.driver), Path(args.out), args.jobs)
    except HoldError as error:
        print(f"dynamic_hold: FAIL {args.cell}: {error}", file=sys.stderr)
        return 2
    for line in figures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
