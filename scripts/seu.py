#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# seu.py: single-event strikes on a flip-flop's extracted netlist
# ------------------------------------------------------------------------------------------------

import argparse
import csv
import itertools
import math
import os
import queue
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))
from redundant_spacing import CheckError, logical_lines, read_seu  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Timeline of every run, in ns
# ------------------------------------------------------------------------------------------------
# These are the edges of the ideal sources, which reach the cell's CLK and D through the driver
# inverters. CLK rises at CLK_RISE and the master holds until CLK_FALL; the slave holds from
# CLK_FALL to the end. D takes its hold value at D_CHANGE, after the capturing edge.
CLK_RISE  = 0.5
D_CHANGE  = 0.8
STRIKE    = {"master": 1.5, "slave": 4.0}
CLK_FALL  = 3.0
END       = 6.0
CHECKS    = {"master": (2.95, 5.95), "slave": (5.95,)}
EDGE      = 0.05
LOAD_FF   = 5.0          # Q load, about two gate inputs
FORCE_AT  = 3.2          # forced nets close onto their rails, 0.2 ns into the slave hold

# ------------------------------------------------------------------------------------------------
# Solver and searches
# ------------------------------------------------------------------------------------------------
# MAX_STEP bounds ngspice's internal step. Halving it moves a bisected critical charge by less
# than the bisection's resolution (tests/test_seu.py, test_halving_the_step).
PRINT_STEP    = 0.05     # ns
MAX_STEP      = 0.01     # ns
BISECT_STEPS  = 8        # Qmax / 256 resolution
WINDOW_FROM   = 1.5      # M window: from CLK_FALL - 1.5 ns, the master-hold strike time,
WINDOW_STEP   = 0.05     #   every 50 ps until the slave closes
NGSPICE_LIMIT = 900      # seconds an ngspice answer may take; a hang fails the command

# A struck net must move this fraction of the supply in its strike's sense within 1 ns. A strike
# that lands on no net of the cell, or on a net an ideal source holds, moves it by the solver's
# tolerance only. The floor is not half the supply, because a net driven as strongly as revision
# B's DC inverter moves 0.44 V at Qmax.
LANDING = 0.1

# ------------------------------------------------------------------------------------------------
# Drivers and senses
# ------------------------------------------------------------------------------------------------
# An ideal source on D would absorb any strike on a net that an on TG ties to D, so D and CLK
# reach the cell through the library's inverter, and the ideal source drives its input inverted.
DRIVER       = "INV_X1"
DRIVER_PORTS = ["a", "y", "vdd", "vss"]
DRIVEN       = ("clk", "d")
PINS         = {"clk": "clk", "d": "d", "q": "vq", "vdd": "vdd", "vss": "vss"}

# n+ collects electrons and pulls its net down; p+ collects holes and pulls it up
SENSES = {"n+": "down", "p+": "up"}
SIGNS  = {"down": 1, "up": -1}   # sign of the source's current out of the net


class SeuError(Exception):
    """A run that cannot be made or read: the message names the cell, mode and node."""


# ------------------------------------------------------------------------------------------------
# Corner and netlist
# ------------------------------------------------------------------------------------------------
@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    qmax_fc: float
    tr_ps: float
    tf_ps: float

    def current(self, charge_fc):
        """Peak I0 of the double exponential that carries charge_fc: Q = I0 (tf - tr)."""
        return charge_fc * 1e-15 / ((self.tf_ps - self.tr_ps) * 1e-12)

    def pulse(self, amplitude, at_ns):
        """ngspice EXP values: rise with tr and fall with tf, both from at_ns, so that
        I(t) = I0 (exp(-t/tf) - exp(-t/tr))."""
        return f"0 {amplitude:.6g} {at_ns:g}n {self.tr_ps:g}p {at_ns:g}n {self.tf_ps:g}p"


def read_corner(name, limits):
    """The corner from signoff's environment, else from the locked limits file."""
    if os.environ.get("SIGNOFF_CORNER"):
        if os.environ["SIGNOFF_CORNER"] != name:
            raise SeuError(f"--corner {name} but signoff runs corner {os.environ['SIGNOFF_CORNER']}")
        env = os.environ
        try:
            return Corner(name, env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                          float(env["SIGNOFF_SEU_QMAX_FC"]), float(env["SIGNOFF_SEU_TR_PS"]),
                          float(env["SIGNOFF_SEU_TF_PS"]))
        except (KeyError, ValueError) as error:
            raise SeuError(f"signoff's environment lacks a corner figure: {error}")
    if not limits.is_file():
        raise SeuError(f"{limits}: limits file missing")
    for corner in tomllib.loads(limits.read_text()).get("corner", []):
        if corner.get("name") == name:
            params = corner.get("params", {})
            try:
                return Corner(name, corner["process"], float(corner["vdd"]), float(corner["temp"]),
                              float(params["seu_qmax_fc"]), float(params["seu_tr_ps"]),
                              float(params["seu_tf_ps"]))
            except KeyError as error:
                raise SeuError(f"{limits}: corner {name} lacks {error}")
    raise SeuError(f"{limits}: no corner {name}")


@dataclass
class Netlist:
    path: Path
    ports: list
    nets: dict           # lower-case name -> name as written
    device_nets: set     # nets on a transistor terminal
    diffusions: dict = field(default_factory=dict)   # net -> {"n+", "p+"} of the MOS drains and sources


def diffusion_type(model):
    """n+ or p+ for a MOS model name, None for any other device."""
    name = model.lower()
    if "nmos" in name:
        return "n+"
    if "pmos" in name:
        return "p+"
    return None


def read_netlist(path, cell):
    if not path.is_file():
        raise SeuError(f"{path}: netlist missing (signoff extract signoff/ebret.toml {cell} writes it)")
    lines = logical_lines(path.read_text())
    ports, nets, devices, diffusions, inside = None, {}, set(), {}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            if inside:
                ports = words[2:]
                nets.update({p.lower(): p for p in ports})
        elif head == ".ends":
            inside = False
        elif inside:
            plain = [w for w in words[1:] if "=" not in w]
            if head[0] in "xm":
                terminals = plain[:-1] if head[0] == "x" else plain[:4]
                devices.update(terminals)
                kind = diffusion_type(plain[-1] if head[0] == "x" else plain[4]) if len(plain) >= 5 else None
                if kind:
                    for terminal in (terminals[0], terminals[2]):
                        diffusions.setdefault(terminal, set()).add(kind)
            elif head[0] in "crldv":
                terminals = plain[:2]
            else:
                raise SeuError(f"{path}: cannot read element '{words[0]}' in {cell}")
            nets.update({t.lower(): t for t in terminals})
    if ports is None:
        raise SeuError(f"{path}: no .subckt {cell}")
    return Netlist(path, ports, nets, devices, diffusions)


def resolve(netlist, name, cell):
    """The net as the netlist writes it; a name it lacks stops the command."""
    found = netlist.nets.get(name.lower())
    if found is None:
        raise SeuError(f"{cell}: node {name} is not a net of {netlist.path}")
    return found


def read_driver(path):
    """The driver inverter's extracted netlist, with the port order the decks wire."""
    if not path.is_file():
        raise SeuError(f"{path}: driver netlist missing (signoff extract signoff/ebret.toml {DRIVER} writes it)")
    netlist = read_netlist(path, DRIVER)
    if [p.lower() for p in netlist.ports] != DRIVER_PORTS:
        raise SeuError(f"{path}: {DRIVER} has ports {netlist.ports}, not {' '.join(DRIVER_PORTS).upper()}")
    return netlist


def senses(netlist, net):
    """The strike senses of a net: down for n+, up for p+, both for a net with both."""
    return tuple(SENSES[kind] for kind in ("n+", "p+") if kind in netlist.diffusions.get(net, ()))


# ------------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Mode:
    hold: str            # master or slave
    stored: int          # 0 or 1
    d: str               # equal or opposite

    @property
    def name(self):
        return f"{self.hold}_q{self.stored}_d{self.d}"


MODES = [Mode(h, s, d) for h in ("slave", "master") for s in (1, 0) for d in ("equal", "opposite")]


@dataclass(frozen=True)
class Strike:
    net: str
    sense: str           # down or up

    @property
    def sign(self):
        return SIGNS[self.sense]


@dataclass
class Bench:
    cell: str
    netlist: Netlist
    header: Path
    corner: Corner
    roles: dict          # port -> clk, d, q, vdd, vss, 0 or 1
    work: Path
    spice_env: dict
    forced: dict = field(default_factory=dict)     # net -> 0 or 1 in slave hold
    driver: Path = None
    runs: dict = field(default_factory=dict)
    cpu: dict = field(default_factory=dict)

    def node(self, net):
        """A net of the cell as a top-level node: a port by its pin, an inner net inside xdut.
        ngspice makes a new node, silently, for xdut.PORT."""
        role = self.roles.get(net)
        if role is None:
            return f"xdut.{net}"
        return PINS.get(role, f"tie_{net}")

    def port(self, role):
        return next(p for p, r in self.roles.items() if r == role)

    def deck(self, title, mode, struck, strike_at):
        """Supplies, stimulus through the drivers, the cell and one idle strike source per net."""
        v = self.corner.vdd
        stored = v if mode.stored else 0.0
        held = stored if mode.d == "equal" else v - stored
        fall = CLK_FALL
        pins = [self.node(p) for p in self.netlist.ports]
        lines = [
            f"{self.cell} SEU: {title}",
            f".include {self.header.resolve()}",
            f".include {self.netlist.path.resolve()}",
            f".include {self.driver.resolve()}",
            "Vdd vdd 0 {vdd}",
            "Vss vss 0 0",
            f"Vclk clk_in 0 PWL(0 {v:g} {CLK_RISE:g}n {v:g} {CLK_RISE + EDGE:g}n 0 {fall:g}n 0 "
            f"{fall + EDGE:g}n {v:g})",
            f"Xclk_driver clk_in clk vdd vss {DRIVER}",
            f"Vd d_in 0 PWL(0 {v - stored:g} {D_CHANGE:g}n {v - stored:g} {D_CHANGE + EDGE:g}n {v - held:g})",
            f"Xd_driver d_in d vdd vss {DRIVER}",
        ]
        for port, role in self.roles.items():
            if role in ("0", "1"):
                lines.append(f"Vtie_{port} tie_{port} 0 {v if role == '1' else 0}")
        lines.append(f"Xdut {' '.join(pins)} {self.cell}")
        lines.append(f"Cload vq 0 {LOAD_FF:g}f")

        # forced nets: a 1 ohm switch closes after CLK falls, so loading is undisturbed
        if self.forced:
            lines.append(f"Vforce force 0 PWL(0 0 {FORCE_AT:g}n 0 {FORCE_AT + EDGE:g}n 1)")
            lines.append(".model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12")
            for k, (net, value) in enumerate(self.forced.items()):
                lines.append(f"Vrail{k} rail{k} 0 {v if value else 0:g}")
                lines.append(f"Sforce{k} {self.node(net)} rail{k} force 0 force_switch")
        for k, net in enumerate(struck):
            lines.append(f"Is{k} {self.node(net)} 0 EXP({self.corner.pulse(0, strike_at)})")
        return lines + [".end"]

    def count(self, stage, runs, seconds):
        self.runs[stage] = self.runs.get(stage, 0) + runs
        self.cpu[stage] = self.cpu.get(stage, 0.0) + seconds


# ------------------------------------------------------------------------------------------------
# ngspice session
# ------------------------------------------------------------------------------------------------
class Session:
    """One ngspice process in pipe mode, fed one strike at a time from here."""

    def __init__(self, bench, stage, folder, title, mode, nets, strike_at, probes=()):
        self.bench, self.stage, self.folder, self.mode = bench, stage, folder, mode
        self.nets, self.strike_at, self.runs, self.serial = list(nets), strike_at, 0, 0
        self.probes = list(probes)
        self.amplitudes = [0.0] * len(self.nets)
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "run.sp"
        deck.write_text("\n".join(bench.deck(title, mode, self.nets, strike_at)) + "\n")
        self.log = (folder / "run.log").open("w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", str(deck.resolve())], cwd=folder,
                                            env=bench.spice_env, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                            bufsize=1)
        except FileNotFoundError:
            raise SeuError("ngspice is not on PATH")
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.send(["set wr_singlescale", "set wr_vecnames", "option numdgt=7"])

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def send(self, commands):
        """Commands, then an echo that marks their end; ngspice's error lines fail the run."""
        self.serial += 1
        marker = f"@@done{self.serial}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SeuError(f"{self.folder}: ngspice stopped: see run.log")
        output = []
        while True:
            try:
                line = self.lines.get(timeout=NGSPICE_LIMIT)
            except queue.Empty:
                raise SeuError(f"{self.folder}: ngspice gave no answer for {NGSPICE_LIMIT} s")
            if line is None:
                raise SeuError(f"{self.folder}: ngspice stopped: see run.log")
            self.log.write(line + "\n")
            if line.strip() == marker:
                break
            output.append(line)
        errors = [l for l in output if re.search(r"\berror\b", l, re.IGNORECASE)]
        if errors:
            raise SeuError(f"{self.folder}: ngspice: {errors[0].strip()}")
        return output

    def strike(self, amplitudes, strike_at=None, max_step=MAX_STEP):
        """One transient with each source's peak current in A (0 for idle), from strike_at or the
        session's strike time; the waveforms of Q, the struck nets and the probes."""
        moved = strike_at is not None and strike_at != self.strike_at
        self.strike_at = strike_at if strike_at is not None else self.strike_at
        commands = []
        for k, amplitude in enumerate(amplitudes):
            if amplitude != self.amplitudes[k] or moved:
                commands.append(f"alter @is{k}[exp] = [ {self.bench.corner.pulse(amplitude, self.strike_at)} ]")
        self.amplitudes = list(amplitudes)
        self.runs += 1
        name = f"wave{self.runs}.txt"
        nodes = [self.bench.node(self.bench.port("q"))] + [self.bench.node(n) for n in self.nets + self.probes]
        self.send(commands + [f"tran {PRINT_STEP:g}n {END:g}n 0 {max_step:g}n",
                              f"wrdata {name} {' '.join(f'v({p})' for p in dict.fromkeys(nodes))}",
                              "destroy all"])
        return read_wave(self.folder / name)

    def close(self):
        """quit, then the process's own CPU time for the stage's count"""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.log.close()
        self.bench.count(self.stage, self.runs, usage.ru_utime + usage.ru_stime)
        if self.process.returncode != 0:
            raise SeuError(f"{self.folder}: ngspice ended with {self.process.returncode}: see run.log")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()


# ------------------------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------------------------
def read_wave(path):
    """Columns of a wrdata file by vector name, lower case."""
    if not path.is_file():
        raise SeuError(f"{path}: ngspice wrote no waveform")
    rows = path.read_text().split("\n")
    names = rows[0].lower().split()
    columns = {name: [] for name in names}
    for row in rows[1:]:
        if not row.strip():
            continue
        values = row.split()
        if len(values) != len(names):
            raise SeuError(f"{path}: garbled row '{row.strip()}'")
        for column, (name, value) in enumerate(zip(names, values)):
            if names.index(name) == column:
                try:
                    columns[name].append(float(value))
                except ValueError:
                    raise SeuError(f"{path}: garbled value '{value}' in column {name}")
    if not columns.get("time"):
        raise SeuError(f"{path}: no samples")
    return columns


def interpolate(times, values, t):
    """A waveform's value at time t in s, or None past its end."""
    for i in range(1, len(times)):
        if times[i] >= t:
            span = times[i] - times[i - 1]
            share = 0.0 if span == 0 else (t - times[i - 1]) / span
            return values[i - 1] + share * (values[i] - values[i - 1])
    return None


def at(wave, name, t_ns):
    value = interpolate(wave["time"], wave[name.lower()], t_ns * 1e-9)
    if value is None:
        raise SeuError(f"waveform ends before {t_ns} ns")
    return value


def before_strike(wave, name, t_ns):
    """The last sample at or before a time: the value a strike starting then finds."""
    found = None
    for t, value in zip(wave["time"], wave[name.lower()]):
        if t > t_ns * 1e-9 * (1 + 1e-9):
            break
        found = value
    if found is None:
        raise SeuError(f"waveform starts after {t_ns} ns")
    return found


def crossing(wave, name, level, after_ns):
    """The first time in ns after a time at which a waveform crosses a level, or None."""
    times, values = wave["time"], wave[name.lower()]
    for i in range(1, len(times)):
        if times[i] <= after_ns * 1e-9:
            continue
        low, high = sorted((values[i - 1], values[i]))
        if low <= level <= high and values[i] != values[i - 1]:
            share = (level - values[i - 1]) / (values[i] - values[i - 1])
            return (times[i - 1] + share * (times[i] - times[i - 1])) * 1e9
    return None


def wrong_time(wave, name, stored, vdd, start_ns, end_ns):
    """Time in ps that a net spends on the wrong side of mid-supply between two times."""
    times, values = wave["time"], wave[name.lower()]
    total = 0.0
    for i in range(1, len(times)):
        t0, t1 = max(times[i - 1], start_ns * 1e-9), min(times[i], end_ns * 1e-9)
        if t1 <= t0:
            continue
        mid = (values[i - 1] + values[i]) / 2
        if (mid < vdd / 2) == bool(stored):
            total += t1 - t0
    return total * 1e12


@dataclass
class Outcome:
    upset: bool
    glitch_ps: float
    peaks: list          # extreme voltage of each struck net
    moved: list          # largest move of each struck net from its value at the strike
    before: list = None  # each struck net's value at the strike
    span: list = None    # each struck net's lowest and highest voltage within 1 ns of the strike


def judge(bench, mode, wave, struck, strike_at):
    """Q against the stored value at the mode's check times, Q's glitch and each net's peak."""
    vdd = bench.corner.vdd
    q = f"v({bench.node(bench.port('q'))})"
    upset = any((at(wave, q, t) < vdd / 2) == bool(mode.stored) for t in CHECKS[mode.hold])
    glitch = wrong_time(wave, q, mode.stored, vdd, strike_at, CHECKS[mode.hold][-1])
    peaks, moved, befores, spans = [], [], [], []
    for net in struck:
        name = f"v({bench.node(net)})"
        before = before_strike(wave, name, strike_at)
        window = [v for t, v in zip(wave["time"], wave[name.lower()])
                  if strike_at * 1e-9 <= t <= (strike_at + 1.0) * 1e-9]
        far = max(window, key=lambda v: abs(v - before))
        peaks.append(far)
        moved.append(abs(far - before))
        befores.append(before)
        spans.append((min(window), max(window)))
    return Outcome(upset, glitch, peaks, moved, befores, spans)


# ------------------------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------------------------
def bisect(upsets, qmax, steps=BISECT_STEPS):
    """Bracket (lo, hi) of the least charge that upsets, in a fixed count of steps: lo never
    upset and hi did (hi stays qmax when nothing upset)."""
    lo, hi = 0.0, qmax
    for _ in range(steps):
        mid = (lo + hi) / 2
        if upsets(mid):
            hi = mid
        else:
            lo = mid
    return lo, hi


def least(values):
    """The least of (figure, label) pairs, or None for none."""
    found = None
    for value, label in values:
        if found is None or value < found[0]:
            found = (value, label)
    return found


def hold_check(bench, mode, wave, folder):
    q = f"v({bench.node(bench.port('q'))})"
    for t in CHECKS[mode.hold]:
        if (at(wave, q, t) < bench.corner.vdd / 2) == bool(mode.stored):
            raise SeuError(f"{bench.cell} {mode.name}: Q does not hold {mode.stored} without a strike "
                           f"at {t} ns ({folder})")


# ------------------------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------------------------
@dataclass
class Row:
    kind: str
    mode: Mode
    nets: tuple
    charge_fc: float
    upset: bool
    glitch_ps: float = 0.0
    peaks: tuple = ()
    critical: tuple = None     # (lo, hi) fC, None when nothing upsets at Qmax
    spacing: tuple = ()
    strike_ns: float = 0.0
    senses: tuple = ()
    note: str = ""

    @property
    def signs(self):
        return tuple(SIGNS[s] for s in self.senses)


def parallel(jobs, tasks):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]


def check_moved(bench, mode, nets, signs, outcome):
    """Each struck net must move at least LANDING of the supply in its strike's sense."""
    vdd = bench.corner.vdd
    for net, sign, before, (low, high) in zip(nets, signs, outcome.before, outcome.span):
        moved = before - low if sign == SIGNS["down"] else high - before
        if moved < LANDING * vdd:
            raise SeuError(f"{bench.cell} {mode.name}: Qmax on {net} moved it {moved:.3f} V in its strike's "
                           f"sense, less than {LANDING:g} of the supply: the strike lands nowhere")


def strike_groups(bench, stage, folder, mode, groups):
    """Baseline, then each group of strikes at Qmax together, each net in its group's sense."""
    nets = list(dict.fromkeys(s.net for group in groups for s in group))
    strike_at = STRIKE[mode.hold]
    i0 = bench.corner.current(bench.corner.qmax_fc)
    outcomes = []
    with Session(bench, stage, folder, f"{stage} {mode.name}", mode, nets, strike_at) as session:
        base = session.strike([0.0] * len(nets))
        hold_check(bench, mode, base, folder)
        for group in groups:
            signs = {s.net: s.sign for s in group}
            amplitudes = [signs[n] * i0 if n in signs else 0.0 for n in nets]
            struck = [s.net for s in group]
            outcome = judge(bench, mode, session.strike(amplitudes), struck, strike_at)
            check_moved(bench, mode, struck, [s.sign for s in group], outcome)
            outcomes.append(outcome)
    return outcomes


def search(bench, folder, mode, nets, signs, steps=BISECT_STEPS, max_step=MAX_STEP):
    """Critical charge on nets struck together, one ngspice process for the whole bisection."""
    strike_at = STRIKE[mode.hold]
    scale = bench.corner.current(1.0)
    with Session(bench, "bisect", folder, f"bisect {mode.name} {' '.join(nets)}", mode, nets,
                 strike_at) as session:
        def upsets(charge):
            wave = session.strike([s * charge * scale for s in signs], max_step=max_step)
            return judge(bench, mode, wave, nets, strike_at).upset
        return bisect(upsets, bench.corner.qmax_fc, steps)


def bisect_upsets(bench, rows, jobs):
    """Critical charge of every row that upset at Qmax, each search in its own folder."""
    def bisect_row(row):
        name = "_".join((row.mode.name,) + tuple(f"{n}_{s}" for n, s in zip(row.nets, row.senses)))
        progress(f"{bench.cell} {bench.corner.name}: bisect {label(row)} in {row.mode.name}")
        row.critical = search(bench, bench.work / "bisect" / name, row.mode, list(row.nets), list(row.signs))

    parallel(jobs, [lambda r=r: bisect_row(r) for r in rows if r.upset])


def label(row):
    return "/".join(f"{n} {s}" for n, s in zip(row.nets, row.senses))


def singles(bench, nodes, modes, jobs):
    """Every node at Qmax in every mode and each sense of its diffusions; upsets are bisected."""
    qmax = bench.corner.qmax_fc
    strikes = [Strike(net, sense) for net in nodes for sense in senses(bench.netlist, net)]

    def screen(mode):
        folder = bench.work / "singles" / mode.name
        progress(f"{bench.cell} {bench.corner.name}: singles {mode.name}, {len(nodes)} nodes, "
                 f"{len(strikes)} strikes")
        outcomes = strike_groups(bench, "singles", folder, mode, [[s] for s in strikes])
        return [Row("single", mode, (s.net,), qmax, o.upset, o.glitch_ps, tuple(o.peaks),
                    strike_ns=STRIKE[mode.hold], senses=(s.sense,))
                for s, o in zip(strikes, outcomes)]

    rows = [row for part in parallel(jobs, [lambda m=m: screen(m) for m in modes]) for row in part]

    bisect_upsets(bench, rows, jobs)
    return rows


def pair_senses(netlist, a, b):
    """Every combination of the two nets' senses. A pair that names one net twice (a tie fault)
    takes its senses together only, since two opposite pulses on one net cancel and land nowhere."""
    combos = itertools.product(senses(netlist, a), senses(netlist, b))
    return [(x, y) for x, y in combos if a != b or x == y]


def pairs(bench, chosen, spacing, jobs):
    """Each pair struck together at Qmax, D opposite, both stored values, in every combination
    of the two nets' senses."""
    qmax = bench.corner.qmax_fc
    classes = {}
    for hold, a, b in chosen:
        for stored in (1, 0):
            for sense_a, sense_b in pair_senses(bench.netlist, a, b):
                group = (Strike(a, sense_a), Strike(b, sense_b))
                classes.setdefault(Mode(hold, stored, "opposite"), []).append(group)

    def run_class(mode, members):
        folder = bench.work / "pairs" / mode.name
        progress(f"{bench.cell} {bench.corner.name}: pairs {mode.name}, {len(members)} strikes")
        outcomes = strike_groups(bench, "pairs", folder, mode, [list(g) for g in members])
        return [Row("pair", mode, (a.net, b.net), qmax, o.upset, o.glitch_ps, tuple(o.peaks),
                    spacing=spacing[(a.net, b.net)], strike_ns=STRIKE[mode.hold], senses=(a.sense, b.sense))
                for (a, b), o in zip(members, outcomes)]

    rows = [r for part in parallel(jobs, [lambda m=m, p=p: run_class(m, p) for m, p in classes.items()])
            for r in part]

    bisect_upsets(bench, rows, jobs)
    return rows


def slave_closes(bench, wave, clocks):
    """The time in ns at which the last internal clock net crosses mid-supply after CLK falls."""
    found = []
    for net in clocks:
        time = crossing(wave, f"v({bench.node(net)})", bench.corner.vdd / 2, CLK_FALL)
        if time is None:
            raise SeuError(f"{bench.cell}: clock net {net} never crosses mid-supply after CLK falls")
        found.append((time, net))
    if not found:
        raise SeuError(f"{bench.cell}: the window needs the internal clock nets (the .seu file's clock line)")
    return max(found)


def window_times(closes_ns):
    """Strike times every WINDOW_STEP from WINDOW_FROM before CLK falls until the slave closes."""
    start = CLK_FALL - WINDOW_FROM
    count = math.floor((closes_ns - start) / WINDOW_STEP + 1e-9) + 1
    return [round(start + k * WINDOW_STEP, 6) for k in range(count)]


def m_window(bench, net, clocks, jobs):
    """Qmax on one net at a fixed step from before CLK falls until the slave closes in the run
    without a strike, each sense of its diffusions; Q judged in the slave hold."""
    qmax = bench.corner.qmax_fc
    vdd = bench.corner.vdd
    start = CLK_FALL - WINDOW_FROM
    closes = {}

    def sweep(stored, sense):
        mode = Mode("master", stored, "equal")
        folder = bench.work / "window" / f"q{stored}_{sense}"
        rows = []
        q = f"v({bench.node(bench.port('q'))})"
        with Session(bench, "window", folder, f"window {net} {sense} {mode.name}", mode, [net], start,
                     probes=clocks) as session:
            base = session.strike([0.0])
            hold_check(bench, mode, base, folder)
            closes[(stored, sense)] = slave_closes(bench, base, clocks)
            times = window_times(closes[(stored, sense)][0])
            progress(f"{bench.cell} {bench.corner.name}: window of {net} {sense}, stored {stored}, "
                     f"{len(times)} times to {times[-1]:g} ns")
            for t in times:
                wave = session.strike([SIGNS[sense] * bench.corner.current(qmax)], t)
                upset = (at(wave, q, CHECKS["slave"][-1]) < vdd / 2) == bool(stored)
                rows.append(Row("window", mode, (net,), qmax, upset, strike_ns=t, senses=(sense,)))
        return rows

    cases = [(stored, sense) for stored in (1, 0) for sense in senses(bench.netlist, net)]
    rows = [row for part in parallel(jobs, [lambda c=c: sweep(*c) for c in cases]) for row in part]
    width = max(sum(WINDOW_STEP * 1000 for row in rows if row.upset and (row.mode.stored, row.senses[0]) == c)
                for c in cases)
    return rows, width, max(closes.values())


# ------------------------------------------------------------------------------------------------
# Pairs and spacing
# ------------------------------------------------------------------------------------------------
def paper_pairs(seu):
    """The .seu's pairs, each struck while the latch that holds both nets holds."""
    if set(seu.latches) != {"master", "slave"}:
        raise SeuError("the .seu file needs a 'latch master' and a 'latch slave' line")
    chosen = []
    for a, b in seu.pairs:
        holds = [h for h, nets in seu.latches.items() if a in nets and b in nets]
        if len(holds) != 1:
            raise SeuError(f"pair {a} {b}: both nets must stand in one latch line")
        chosen.append((holds[0], a, b))
    return chosen


def all_pairs(seu):
    """Every pair of the .seu's nodes, in both holds."""
    return [(hold, a, b) for a, b in itertools.combinations(dict.fromkeys(seu.nodes), 2)
            for hold in ("slave", "master")]


def read_spacing(path, wanted):
    """Each pair's n+ and p+ spacing from the spacing check's CSV; a missing pair stops the command."""
    if not path.is_file():
        raise SeuError(f"{path}: spacing file missing (make spacing writes it)")
    found = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                a, b = row["pair"].split("/")
                found.setdefault(frozenset((a, b)) if a != b else (a,), {})[row["type"]] = row["spacing_um"]
            except (KeyError, ValueError):
                raise SeuError(f"{path}: garbled row {row}")
    spacing = {}
    for a, b in wanted:
        key = frozenset((a, b)) if a != b else (a,)
        if key not in found or set(found[key]) != {"n+", "p+"}:
            raise SeuError(f"{path}: no spacing for pair {a}/{b}")
        spacing[(a, b)] = (found[key]["n+"], found[key]["p+"])
    return spacing


# ------------------------------------------------------------------------------------------------
# Nets not struck
# ------------------------------------------------------------------------------------------------
def unstruck(bench, struck):
    """Every net of the netlist that takes no strike, with the reason."""
    rows = []
    for net in sorted(bench.netlist.nets.values(), key=str.lower):
        if net in struck:
            continue
        role = bench.roles.get(net)
        if net == "0" or role in ("vdd", "vss"):
            reason = "supply"
        elif role in ("0", "1"):
            reason = "tied to a rail"
        elif net not in bench.netlist.device_nets:
            reason = "no device terminal"
        elif not bench.netlist.diffusions.get(net):
            reason = "gates only: no source or drain collects charge"
        else:
            continue
        rows.append(Row("not_struck", None, (net,), 0.0, False, note=reason))
    return rows


# ------------------------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------------------------
def critical_text(row, qmax):
    if row.kind == "window":
        return ""
    if row.critical is None:
        return f"> {qmax:g}" if not row.upset else "?"
    return f"{row.critical[1]:.1f}"


def write_csv(path, rows, qmax):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kind", "hold", "stored", "d", "nets", "senses", "strike_ns", "charge_fc", "upset",
                         "critical_fc", "glitch_ps", "peak_v", "spacing_n_um", "spacing_p_um", "note"])
        for row in rows:
            if row.kind == "not_struck":
                writer.writerow([row.kind, "", "", "", row.nets[0]] + [""] * 9 + [row.note])
                continue
            writer.writerow([row.kind, row.mode.hold, row.mode.stored, row.mode.d, "/".join(row.nets),
                             "/".join(row.senses), f"{row.strike_ns:g}", f"{row.charge_fc:g}", int(row.upset),
                             critical_text(row, qmax), f"{row.glitch_ps:.0f}",
                             " ".join(f"{p:.3f}" for p in row.peaks),
                             row.spacing[0] if row.spacing else "", row.spacing[1] if row.spacing else "",
                             row.note])


def write_map(path, rows, qmax, cell, corner):
    """Critical charge of every pair struck, least over modes and senses, as a node-by-node map."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plot
    except ImportError:
        raise SeuError("matplotlib is not importable: pip install -r tests/requirements.txt")
    nodes = list(dict.fromkeys(n for row in rows for n in row.nets))
    least_found = {}
    for row in rows:
        value = row.critical[1] if row.critical else qmax
        key = tuple(sorted(row.nets, key=nodes.index))
        least_found[key] = min(least_found.get(key, qmax), value)
    grid = [[float("nan")] * len(nodes) for _ in nodes]
    for (a, b), value in least_found.items():
        grid[nodes.index(a)][nodes.index(b)] = value
        grid[nodes.index(b)][nodes.index(a)] = value
    figure, axes = plot.subplots(figsize=(1 + 0.4 * len(nodes), 0.8 + 0.4 * len(nodes)))
    image = axes.imshow(grid, vmin=0, vmax=qmax, cmap="viridis")
    axes.set_xticks(range(len(nodes)), nodes, rotation=90)
    axes.set_yticks(range(len(nodes)), nodes)
    axes.set_title(f"{cell} {corner}: pair critical charge (fC), {qmax:g} = none upsets")
    figure.colorbar(image, ax=axes)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plot.close(figure)


def least_critical(rows, qmax, keep):
    """The least critical charge over the rows that keep() takes, qmax when none upsets."""
    found = least((r.critical[1], r.nets[0]) for r in rows if r.critical and keep(r))
    return found[0] if found else qmax


def progress(text):
    # one write a line, so that the workers' lines do not interleave
    sys.stderr.write(f"seu: {text}\n")
    sys.stderr.flush()


# ------------------------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------------------------
def spice_environment(work):
    """signoff's ngspice set-up when it runs us, else a .spiceinit with the kit's OSDI models."""
    env = dict(os.environ)
    if os.environ.get("SPICE_USERINIT_DIR"):
        return env
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise SeuError(f"{kit}: no OSDI models (is PDK_ROOT set?)")
    init = work / "spice"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                     + "".join(f"osdi {m}\n" for m in models))
    env["SPICE_USERINIT_DIR"] = str(init.resolve())
    return env


def own_header(work, corner):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (kit / "cornerMOSlv.lib").is_file():
        raise SeuError(f"{kit}: no cornerMOSlv.lib (is PDK_ROOT set?)")
    path = work / "header.spice"
    path.write_text("\n".join([
        f"* {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C",
        f".lib {kit / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
        f".param seu_qmax_fc={corner.qmax_fc}",
        f".param seu_tr_ps={corner.tr_ps}",
        f".param seu_tf_ps={corner.tf_ps}",
    ]) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebret seu", description="Single-event strikes on a flip-flop.")
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--pairs", choices=("paper", "all", "none"), default="paper")
    parser.add_argument("--no-singles", action="store_true", help="pairs only")
    parser.add_argument("--window", metavar="NET", help="sweep Qmax on NET until the slave closes")
    parser.add_argument("--seu", help="nodes, groups, clock nets and pairs (default cells/CELL.seu)")
    parser.add_argument("--no-seu", action="store_true", help="a cell without a .seu file (a kit cell)")
    parser.add_argument("--clock", action="append", default=[], help="an internal clock net")
    parser.add_argument("--tie", action="append", default=[], metavar="PORT=0|1")
    parser.add_argument("--nodes", help="strike only these nets alone, comma-separated")
    parser.add_argument("--holds", choices=("both", "slave", "master"), default="both")
    parser.add_argument("--pins", action="store_true",
                        help="strike CLK and D too, on their drivers' drains; CLK counts as a clock net")
    parser.add_argument("--force", action="append", default=[], metavar="NET=0|1",
                        help="hold NET at a rail from 0.2 ns into the slave hold (with --holds slave)")
    parser.add_argument("--netlist")
    parser.add_argument("--driver", default=f"build/extracted/{DRIVER}.spice",
                        help=f"the extracted {DRIVER} that drives D and CLK")
    parser.add_argument("--spacing", help="default build/spacing/CELL.csv")
    parser.add_argument("--limits", default="signoff/ebret.limits.toml")
    parser.add_argument("--out", default="build/seu")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        figures = seu(args)
    except (SeuError, CheckError) as error:
        print(f"seu: FAIL {args.cell}: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


def read_roles(netlist, cell, tie_args):
    """Each port's role: CLK, D, Q, a supply, or a tie to a rail."""
    ties = dict(t.split("=", 1) for t in tie_args if "=" in t)
    if len(ties) != len(tie_args) or any(v not in ("0", "1") for v in ties.values()):
        raise SeuError(f"--tie takes PORT=0 or PORT=1, not {tie_args}")
    roles = {}
    for port in netlist.ports:
        role = ties.get(port, {"clk": "clk", "d": "d", "q": "q", "vdd": "vdd", "vss": "vss"}.get(port.lower()))
        if role is None:
            raise SeuError(f"{cell}: port {port} is neither CLK, D, Q, VDD, VSS nor tied (--tie {port}=0|1)")
        roles[port] = role
    if sorted(r for r in roles.values() if r not in ("0", "1")) != ["clk", "d", "q", "vdd", "vss"]:
        raise SeuError(f"{cell}: ports {netlist.ports} lack one of CLK, D, Q, VDD, VSS")
    return roles


def seu(args):
    corner = read_corner(args.corner, Path(args.limits))
    cell = args.cell
    # run folders under signoff's folder for this run, else build/seu/runs
    if os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"])
    else:
        out = Path(args.out)
    work = out / "runs" / f"{cell}_{corner.name}"
    work.mkdir(parents=True, exist_ok=True)

    # netlists, drivers and ports
    netlist_path = Path(args.netlist or os.environ.get("SIGNOFF_NETLIST") or f"build/extracted/{cell}.spice")
    netlist = read_netlist(netlist_path, cell)
    driver = Path(args.driver)
    read_driver(driver)
    header = Path(os.environ["SIGNOFF_HEADER"]) if os.environ.get("SIGNOFF_HEADER") else own_header(work, corner)
    roles = read_roles(netlist, cell, args.tie)

    # nodes, clock nets and pairs, each resolved before any run
    if args.no_seu:
        seu_file = None
        clocks = [resolve(netlist, c, cell) for c in args.clock]
    else:
        seu_file = read_seu(Path(args.seu or f"cells/{cell}.seu"))
        clocks = [resolve(netlist, c, cell) for c in seu_file.clocks + args.clock]
    weak = [resolve(netlist, n, cell) for n in seu_file.weak] if seu_file else []
    if seu_file and seu_file.q is not None:
        if seu_file.q not in seu_file.nodes:
            raise SeuError(f"{cell}: the .seu file's q {seu_file.q} is not one of its nodes")
        resolve(netlist, seu_file.q, cell)

    # A driven pin's diffusions are its driver's n+ and p+ drains, and a struck CLK acts as a clock
    # net of the cell, since it gates the slave's TGs directly.
    if args.pins:
        for port, role in roles.items():
            if role in DRIVEN:
                netlist.diffusions.setdefault(port, set()).update(("n+", "p+"))
        clocks.append(next(port for port, role in roles.items() if role == "clk"))

    # struck nets: every one with a source or drain but the supplies and the ties
    rails = {p for p, r in roles.items() if r in ("vdd", "vss", "0", "1")}
    nodes = [n for n in sorted(netlist.diffusions, key=str.lower) if n not in rails]
    if args.nodes:
        nodes = [resolve(netlist, n, cell) for n in args.nodes.split(",")]
        for net in nodes:
            if net in rails or not senses(netlist, net):
                raise SeuError(f"{cell}: {net} touches no source or drain of the cell, or is a rail: "
                               "it cannot be struck")
    modes = [m for m in MODES if args.holds in ("both", m.hold)]

    # forced nets
    forced = {}
    for item in args.force:
        net, _, value = item.partition("=")
        if value not in ("0", "1"):
            raise SeuError(f"--force takes NET=0 or NET=1, not {item}")
        forced[resolve(netlist, net, cell)] = int(value)
    if forced and args.holds != "slave":
        raise SeuError("--force holds nets in the slave hold only: add --holds slave")
    bench = Bench(cell, netlist, header, corner, roles, work, spice_environment(work), forced, driver)
    chosen = []
    if args.pairs != "none":
        if seu_file is None:
            raise SeuError(f"--pairs {args.pairs} needs a .seu file")
        chosen = paper_pairs(seu_file) if args.pairs == "paper" else all_pairs(seu_file)
    named = {n for _, a, b in chosen for n in (a, b)} | (set(seu_file.nodes) if seu_file else set())
    resolved = {n: resolve(netlist, n, cell) for n in sorted(named)}
    for net in {resolved[n] for _, a, b in chosen for n in (a, b)}:
        if not senses(netlist, net):
            raise SeuError(f"{cell}: pair net {net} touches no source or drain of the cell")
    window_net = resolve(netlist, args.window, cell) if args.window else None
    if window_net and not senses(netlist, window_net):
        raise SeuError(f"{cell}: window net {window_net} touches no source or drain of the cell")
    spacing = {}
    if chosen:
        path = Path(args.spacing or f"build/spacing/{cell}.csv")
        by_names = read_spacing(path, [(a, b) for _, a, b in chosen])
        spacing = {(resolved[a], resolved[b]): value for (a, b), value in by_names.items()}

    rows, figures = [], []
    qmax = corner.qmax_fc

    # single nodes
    if not args.no_singles:
        single_rows = singles(bench, nodes, modes, args.jobs)
        rows += unstruck(bench, set(nodes)) + single_rows
        counted = [n for n in nodes if n not in clocks and n not in weak]
        failed = {r.nets[0] for r in single_rows if r.upset and r.nets[0] in counted}
        figures.append(("single_nodes_failed", len(failed)))
        if set(clocks) & set(nodes):
            figures.append(("clock_qcrit_min_fc",
                            f"{least_critical(single_rows, qmax, lambda r: r.nets[0] in clocks):g}"))
        for net in weak:
            if net in nodes and any(m.hold == "slave" for m in modes):
                value = least_critical(single_rows, qmax, lambda r: r.nets[0] == net and r.mode.hold == "slave")
                figures.append((f"{net.lower()}_hold_qcrit_min_fc", f"{value:g}"))
        data = bench.port("d")
        if data in nodes:
            figures.append(("d_qcrit_min_fc", f"{least_critical(single_rows, qmax, lambda r: r.nets[0] == data):g}"))
        figures.append(("single_qcrit_min_fc",
                        f"{least_critical(single_rows, qmax, lambda r: r.nets[0] in counted):g}"))
        for net in sorted(failed):
            progress(f"{cell} {corner.name}: {net} upsets alone at Qmax")

    # node pairs
    if chosen:
        # A tie fault makes two pairs one, and one pair's runs share a folder, so each runs once.
        distinct = list(dict.fromkeys((h, resolved[a], resolved[b]) for h, a, b in chosen))
        pair_rows = pairs(bench, distinct, spacing, args.jobs)
        rows += pair_rows
        failed = {frozenset(r.nets) if r.nets[0] != r.nets[1] else r.nets for r in pair_rows if r.upset}
        figures.append(("paper_pairs_failed" if args.pairs == "paper" else "all_pairs_failed", len(failed)))
        for row in pair_rows:
            if row.upset:
                progress(f"{cell} {corner.name}: pair {label(row)} upsets in {row.mode.name}")
        write_map(out / f"{cell}_{corner.name}_pairs.png", pair_rows, qmax, cell, corner.name)

    # latch window of M
    if window_net:
        window_rows, width, (closes, clock) = m_window(bench, window_net, clocks, args.jobs)
        rows += window_rows
        progress(f"{cell} {corner.name}: the slave closes at {closes:.3f} ns, when {clock} crosses mid-supply")
        figures.append(("m_window_ps", f"{width:g}"))
        figures.append(("window_end_ns", f"{closes:.3f}"))

    # budget
    for stage in bench.runs:
        progress(f"{cell} {corner.name}: {stage} {bench.runs[stage]} runs, "
                 f"{bench.cpu[stage] / 60:.2f} core-minutes")
    figures.append(("runs", sum(bench.runs.values())))
    write_csv(out / f"{cell}_{corner.name}.csv", rows, qmax)
    return figures


if __name__ == "__main__":
    sys.exit(main())
