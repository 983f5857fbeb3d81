#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# keeper_drift.py: keeperless QS drift against the hiz_hold bench's hold
# ------------------------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))
import seu  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------------------------
CELL          = "HLRFF_X1"
CELL_PORTS    = ["CLK", "D", "Q", "VDD", "VSS"]
NETLIST       = REPO / "build" / "extracted" / f"{CELL}.spice"
DRIVER_CELL   = seu.DRIVER   # drives D and CLK
DRIVER        = REPO / "build" / "extracted" / f"{DRIVER_CELL}.spice"
BENCH         = REPO / "benches" / "hiz_hold.sp"
LIMITS        = REPO / "signoff" / "ebret.limits.toml"
OUT           = REPO / "build" / "keeper_drift"
CORNER        = "fast"       # its process, supply and parameters
ROW           = "hiz_hold"   # its temperatures, by default the hottest
HOLD_PARAM    = "hold_ns"
STEP_NS       = 0.1          # largest ngspice step, as in the bench
NGSPICE_GUARD = 900          # seconds, only to turn a hung ngspice into a failure
STORAGE       = "qs"         # the storage net that CE6 drives, as extracted
FLIP_FLOPS    = {1: f"xone.{STORAGE}", 0: f"xzero.{STORAGE}"}
TG_CHANNEL    = {STORAGE, "qk"}
TG_GATES      = {"nmos": "ckn", "pmos": "clk"}   # revision C: the keeper TG's PMOS on the CLK pin


class DriftError(Exception):
    """A check that cannot run. The message names the file and the fault."""


@dataclass
class Corner:
    process: str
    vdd: float
    temp: float
    params: dict


@dataclass
class Drift:
    stored: int
    time_ns: float | None    # None when QS never reached mid-supply
    span_ns: float           # simulated time from the start of the hold
    start_v: float           # QS at the start of the hold
    end_v: float             # QS at the end of the span
    band_ns: float | None = None   # QS's first step out of the bench's 10% band, or None


# ------------------------------------------------------------------------------------------------
# Bench constants and corner
# ------------------------------------------------------------------------------------------------
def param_line(bench, name):
    """Line number and text after the name of the bench's one .param line that sets name."""
    if not bench.is_file():
        raise DriftError(f"{bench}: bench missing")
    found = []
    for number, line in enumerate(bench.read_text().splitlines(), 1):
        match = re.match(rf"\s*\.param\s+{name}\b(.*)", line, re.IGNORECASE)
        if match:
            found.append((number, match.group(1).strip()))
    if len(found) != 1:
        raise DriftError(f"{bench}: {len(found)} lines set {name}, not one")
    return found[0]


def read_param(bench, name, unit):
    """A constant of the bench, which must be one plain positive number."""
    number, rest = param_line(bench, name)
    value = re.fullmatch(r"=\s*([0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)", rest)
    if not value or float(value.group(1)) <= 0:
        raise DriftError(f"{bench}:{number}: {name} is not a plain positive number of {unit}: '{rest}'")
    return float(value.group(1))


def read_hold(bench):
    return read_param(bench, HOLD_PARAM, "ns")


def read_limits(limits):
    """The corners of the limits file by name, and the temperatures of the hiz_hold row."""
    if not limits.is_file():
        raise DriftError(f"{limits}: limits file missing")
    try:
        data = tomllib.loads(limits.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DriftError(f"{limits}: {error}")
    corners = {c.get("name"): c for c in data.get("corner", [])}
    row = next((r for r in data.get("spec", []) if r.get("name") == ROW), None)
    if row is None:
        raise DriftError(f"{limits}: no spec row {ROW}")
    temps = row.get("at", {}).get("temp")
    if not temps:
        raise DriftError(f"{limits}: spec row {ROW} names no temperatures")
    return corners, [float(temp) for temp in temps]


def read_corner(limits, name=CORNER, temp=None):
    """A corner of the limits file at a temperature of the hiz_hold row, by default its hottest."""
    corners, temps = read_limits(limits)
    corner = corners.get(name)
    if corner is None:
        raise DriftError(f"{limits}: no corner {name}")
    if temp is None:
        temp = max(temps)
    elif float(temp) not in temps:
        raise DriftError(f"{limits}: spec row {ROW} is not run at {temp:g} C")
    try:
        return Corner(corner["process"], float(corner["vdd"]), float(temp), dict(corner.get("params", {})))
    except (KeyError, ValueError) as error:
        raise DriftError(f"{limits}: corner {name} lacks {error}")


def read_points(limits):
    """Every corner of the limits file at every temperature of the hiz_hold row, by name."""
    corners, temps = read_limits(limits)
    return {f"{name}, {temp:g} C": read_corner(limits, name, temp) for name in corners for temp in temps}


def check_netlist(path, cell, ports, role, nets=()):
    """A netlist that holds cell with ports in that order and every one of nets."""
    if not path.is_file():
        raise DriftError(f"{path}: {role} missing (signoff extract signoff/ebret.toml {cell} writes it)")
    try:
        netlist = seu.read_netlist(path, cell)
    except seu.SeuError as error:
        raise DriftError(str(error))
    if [port.upper() for port in netlist.ports] != ports:
        raise DriftError(f"{path}: {cell} has ports {' '.join(netlist.ports)}, not {' '.join(ports)}")

    # A deck that names an inner net the cell lacks, a port among them, gets a new, floating node
    # from ngspice, silently.
    inner = set(netlist.nets) - {port.lower() for port in netlist.ports}
    missing = [net for net in nets if net.lower() not in inner]
    if missing:
        raise DriftError(f"{path}: {cell} has no inner net {' '.join(missing)}")
    return path


def check_driver(path):
    """The strike harness's driver check, its failure as this check's."""
    try:
        seu.read_driver(path)
    except seu.SeuError as error:
        raise DriftError(str(error))
    return path


# ------------------------------------------------------------------------------------------------
# Netlist without the keeper TG
# ------------------------------------------------------------------------------------------------
def statements(text):
    """Physical lines grouped into statements, continuation lines with their first."""
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def keeper_tg(groups, path):
    """Indices and names of the keeper TG's two devices, channel between qs and qk, gate ckn or clk."""
    inside, found = False, []
    for index, group in enumerate(groups):
        words = " ".join(line.lstrip("+") for line in group).split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CELL.lower()
        elif head.startswith(".ends"):
            inside = False
        elif inside and head[0] in "xm" and len(words) >= 6:
            drain, gate, source, model = words[1].lower(), words[2].lower(), words[3].lower(), words[5].lower()
            if {drain, source} == TG_CHANNEL and gate in TG_GATES.values():
                found.append((index, words[0], model, gate))
    kinds = sorted((next((k for k in TG_GATES if k in model), "?"), gate) for _, _, model, gate in found)
    if kinds != sorted(TG_GATES.items()):
        names = ", ".join(f"{name} ({model}, gate {gate})" for _, name, model, gate in found) or "none"
        channel = " and ".join(sorted(TG_CHANNEL))
        raise DriftError(f"{path}: no keeper TG in {CELL}. Wanted one nmos gated by {TG_GATES['nmos']} and one "
                         f"pmos gated by {TG_GATES['pmos']} between {channel}, found {names}")
    return [index for index, *_ in found], [name for _, name, *_ in found]


def cut_keeper(path, out):
    """A copy of the netlist without the keeper TG, and the names of the devices cut."""
    if not path.is_file():
        raise DriftError(f"{path}: netlist missing (signoff extract signoff/ebret.toml {CELL} writes it)")
    groups = statements(path.read_text())
    if not any([w.lower() for w in g[0].split()[:2]] == [".subckt", CELL.lower()] for g in groups):
        raise DriftError(f"{path}: no .subckt {CELL}")
    indices, names = keeper_tg(groups, path)
    kept = [line for index, group in enumerate(groups) if index not in indices for line in group]
    cut = out / f"{CELL}_no_keeper_tg.spice"
    cut.write_text("\n".join(kept) + "\n")
    return cut, names


# ------------------------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------------------------
def spice_environment(work):
    """The strike harness's ngspice set-up, and the kit's MOS corner library."""
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" \
        / "models" / "cornerMOSlv.lib"
    if not library.is_file():
        raise DriftError(f"{library}: missing (is PDK_ROOT set?)")
    try:
        return seu.spice_environment(work), library
    except seu.SeuError as error:
        raise DriftError(str(error))


def bench_body(bench):
    """The bench between its title and its control section, without its analysis."""
    lines = bench.read_text().splitlines()[1:]
    body = []
    for line in lines:
        head = line.strip().lower()
        if head.startswith(".control") or head == ".end":
            break
        if not head.startswith(".tran"):
            body.append(line)
    return body


def bench_analysis(bench):
    """The bench's .tran line and its control section to .end."""
    lines = bench.read_text().splitlines()[1:]
    control = next((i for i, line in enumerate(lines) if line.strip().lower().startswith(".control")), None)
    if control is None:
        raise DriftError(f"{bench}: no .control section")
    analysis = [line for line in lines[:control] if line.strip().lower().startswith(".tran")]
    if len(analysis) != 1:
        raise DriftError(f"{bench}: {len(analysis)} .tran lines before .control, not one")
    return analysis + lines[control:]


def header(library, corner):
    """Models, temperature and parameters of the corner, as signoff gives them to a bench."""
    params = {"vdd": corner.vdd, **corner.params}
    return [f".lib {library} mos_{corner.process}", f".temp {corner.temp:g}",
            *[f".param {name}={value}" for name, value in params.items()]]


def drift_deck(bench, cut, driver, library, corner, span_ns):
    """The bench's netlist on the cut cell, simulated to the end of the span and no further."""
    return [
        f"{CELL} keeper drift: bench {bench.name} without the keeper TG",
        *header(library, corner),
        f".include {cut.resolve()}",
        f".include {driver.resolve()}",
        *bench_body(bench),
        f".csparam drift_from = {{held_ns * 1n}}",
        f".tran {STEP_NS:g}n {{(held_ns + {span_ns:g}) * 1n}}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        "print drift_from",
        f"wrdata drift.txt {' '.join(f'v({q})' for q in FLIP_FLOPS.values())}",
        "quit",
        ".endc",
        ".end",
    ]


def run_ngspice(work, deck, env, name="drift"):
    """One ngspice process on work/NAME.sp; its log, work/NAME.log, must be free of errors."""
    (work / f"{name}.sp").write_text("\n".join(deck) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, env=env, capture_output=True, text=True,
                              timeout=NGSPICE_GUARD)
    except FileNotFoundError:
        raise DriftError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise DriftError(f"{work / (name + '.sp')}: ngspice ran past {NGSPICE_GUARD} s")
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise DriftError(f"{work / (name + '.log')}: ngspice failed (exit {done.returncode}): "
                         f"{errors[0] if errors else 'see the log'}")
    return log


def printed(log, name, path):
    """The last value that ngspice printed under name."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise DriftError(f"{path}: no {name} line")
    try:
        return float(found[-1])
    except ValueError:
        raise DriftError(f"{path}: {name} = {found[-1]} is not a number")


def read_wave(path):
    """Columns of a wrdata file by vector name."""
    if not path.is_file():
        raise DriftError(f"{path}: ngspice wrote no waveform")
    rows = [row.split() for row in path.read_text().splitlines() if row.strip()]
    if not rows:
        raise DriftError(f"{path}: empty waveform")
    names = [name.lower() for name in rows[0]]
    columns = {name: [] for name in names}
    for row in rows[1:]:
        try:
            if len(row) != len(names):
                raise ValueError
            for name, value in zip(names, row):
                columns[name].append(float(value))
        except ValueError:
            raise DriftError(f"{path}: garbled row '{' '.join(row)}'")
    if len(columns.get("time", [])) < 2:
        raise DriftError(f"{path}: no samples")
    return columns


def crossing(times, values, start, mid, falling):
    """First time at or after start that a waveform passes mid, interpolated, or None."""
    for i in range(1, len(times)):
        if times[i] < start:
            continue
        before, after = values[i - 1], values[i]
        if (after < mid if falling else after > mid):
            if times[i - 1] < start or before == after:
                return times[i]
            return times[i - 1] + (mid - before) / (after - before) * (times[i] - times[i - 1])
    return None


def measure(bench, netlist, limits, work, span_ns=None, driver=DRIVER):
    """Drift of each stored value on the cut netlist, over span_ns or else the bench's hold."""
    hold = read_hold(bench)
    corner = read_corner(limits)

    # cut netlist and run
    work.mkdir(parents=True, exist_ok=True)
    check_netlist(netlist, CELL, CELL_PORTS, "netlist", [STORAGE])
    cut, names = cut_keeper(netlist, work)
    check_driver(driver)
    env, library = spice_environment(work)
    span = hold if span_ns is None else span_ns
    (work / "drift.txt").unlink(missing_ok=True)
    log = run_ngspice(work, drift_deck(bench, cut, driver, library, corner, span), env)
    start = printed(log, "drift_from", work / "drift.log")
    wave = read_wave(work / "drift.txt")

    # drift of each stored value
    mid = corner.vdd / 2
    drifts = []
    for stored, q in FLIP_FLOPS.items():
        values = wave.get(f"v({q})")
        at_start = next((v for t, v in zip(wave["time"], values or []) if t >= start), None)
        if at_start is None:
            raise DriftError(f"{work / 'drift.txt'}: no v({q}) at the start of the hold")
        if (at_start < 0.9 * corner.vdd) if stored else (at_start > 0.1 * corner.vdd):
            raise DriftError(f"{work / 'drift.txt'}: {q} is {at_start:.3f} V at the start of the hold, "
                             f"so the bench did not store {stored}")
        cross = crossing(wave["time"], values, start, mid, falling=bool(stored))
        time = None if cross is None else (cross - start) * 1e9
        edge = 0.9 * corner.vdd if stored else 0.1 * corner.vdd
        leave = crossing(wave["time"], values, start, edge, falling=bool(stored))
        band = None if leave is None else (leave - start) * 1e9
        drifts.append(Drift(stored, time, span, at_start, values[-1], band))
    return hold, corner, names, drifts


# ------------------------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------------------------
def judge(drifts, hold):
    """Whether the hold is at least three times each keeperless drift, with a line for each.

    A stored value whose keeperless QS never reaches mid-supply is never lost that way, and the
    bench sees its missing keeper only as QS leaving the 10% band. For such a value the time it
    leaves the band stands in for the drift. At least one value must reach mid-supply.
    """
    lines, passed, longest = [], True, []
    for drift in drifts:
        if drift.time_ns is not None:
            lines.append(f"stored {drift.stored}: drift {drift.time_ns:.1f} ns")
            longest.append(drift.time_ns)
            continue
        lines.append(f"stored {drift.stored}: QS never reached mid-supply in the {drift.span_ns:g} ns simulated "
                     f"({drift.end_v:.3f} V at the end)")
        if drift.band_ns is None:
            passed = False
            lines.append(f"stored {drift.stored}: QS never left the 10% band either, so the bench cannot see its "
                         "missing keeper")
        else:
            lines.append(f"stored {drift.stored}: QS left the 10% band at {drift.band_ns:.1f} ns")
            longest.append(drift.band_ns)
    if all(drift.time_ns is None for drift in drifts):
        passed = False
        lines.append("no keeperless QS reached mid-supply, so the drift is undecided")
    if longest and max(longest) > hold / 3:
        passed = False
        lines.append(f"three times the longest, {3 * max(longest):.1f} ns, exceeds {HOLD_PARAM} = {hold:g} ns")
    return passed, lines


# ------------------------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Keeperless QS drift against the hiz_hold bench's hold time.")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--driver", type=Path, default=DRIVER, help=f"{DRIVER_CELL} on D and CLK")
    parser.add_argument("--bench", type=Path, default=BENCH)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        hold, corner, names, drifts = measure(args.bench, args.netlist, args.limits, args.out, driver=args.driver)
    except DriftError as error:
        print(f"keeper_drift: FAIL: {error}", file=sys.stderr)
        return 2
    print(f"keeper_drift: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, {' and '.join(names)} cut "
          f"from {args.netlist}, D and CLK from {args.driver}, {HOLD_PARAM} = {hold:g} ns")
    passed, lines = judge(drifts, hold)
    for line in lines:
        print(f"keeper_drift: {line}")
    print(f"keeper_drift: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
