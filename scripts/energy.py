#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# energy.py: energy per cycle beside the kit flip-flop
# ------------------------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))
from seu import SeuError, own_header, read_corner, read_driver, read_netlist, spice_environment  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Stimulus, in ns
# ------------------------------------------------------------------------------------------------
# 100 MHz. In each cycle CLK rises at RISE and falls at FALL, and D moves to the next cycle's
# value at D_MOVE, while CLK is high, so that every capture has half a period of set-up and hold.
# The window holds whole cycles only, and no edge of any source lies on its ends.
PERIOD      = 10.0
RISE        = 2.5
FALL        = 7.5
D_MOVE      = 5.0
EDGE        = 0.05       # 0 to 100% ramp of the ideal sources at the drivers' inputs
START       = 2          # start-up cycles
CYCLES      = 16         # measured cycles
READ_AT     = 9.5        # Q is read this far into each cycle, before the next rising edge
READ_BAND   = 0.1        # Q must lie within this share of the supply from its rail
LOAD_FF     = 5.0        # on Q of both cells
MAX_STEP    = 0.02
NGSPICE_LIMIT = 1800     # seconds a deck may take; a hang fails the bench

# ------------------------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------------------------
CELL   = "HLRFF_X1"
KIT    = "sg13g2_dfrbpq_1"
DRIVER = "INV_X1"
TIES   = {"reset_b": "1"}     # the kit flip-flop's reset stays off

# Each deck holds both cells with their drivers and the unloaded drivers of the baseline, each
# on a supply of its own. The idle figure is the mean of D held at 0 and D held at 1.
ACTIVITIES = {"idle0": "held at 0", "idle1": "held at 1", "half": "changes every second cycle"}


class EnergyError(Exception):
    """A deck that cannot be made, run or read: the message names the deck and the figure."""


@dataclass
class Flop:
    key: str        # short name in the deck
    name: str       # subcircuit
    ports: list     # as its netlist orders them


# ------------------------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------------------------
def data_pattern(activity, cycles=START + CYCLES + 1):
    """D captured in each cycle: held, or two cycles low and two high from the first measured one.
    The cycle after the window sets D's last move inside it."""
    if activity == "idle0":
        return [0] * cycles
    if activity == "idle1":
        return [1] * cycles
    if activity == "half":
        return [(k // 2) % 2 for k in range(cycles)]
    raise EnergyError(f"unknown activity {activity}")


def ramp_points(times, levels, vdd):
    """PWL points of a source that starts at levels[0] and moves to levels[k] at times[k]"""
    points = [(0.0, levels[0] * vdd)]
    for at, before, after in zip(times, levels, levels[1:]):
        if after != before:
            points += [(at, before * vdd), (at + EDGE, after * vdd)]
    return " ".join(f"{t:.4f}n {v:.4g}" for t, v in points)


def clock_source(vdd, cycles):
    """the inverse of CLK, since the driver inverts it"""
    times, levels = [], [1]
    for k in range(cycles):
        times += [k * PERIOD + RISE, k * PERIOD + FALL]
        levels += [0, 1]
    return ramp_points(times, levels, vdd)


def data_source(pattern, vdd):
    """the inverse of D: pattern[k] from D_MOVE of the cycle before"""
    times = [k * PERIOD + D_MOVE for k in range(len(pattern) - 1)]
    return ramp_points(times, [1 - d for d in pattern], vdd)


# ------------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------------
def wire(flop, key):
    """the flop's instance line on its own nets"""
    nets = []
    for port in flop.ports:
        lower = port.lower()
        if lower in ("clk", "d", "q"):
            nets.append(f"{lower}_{key}")
        elif lower == "vdd":
            nets.append(f"vdd_{key}")
        elif lower == "vss":
            nets.append("0")
        elif lower in TIES:
            nets.append(f"vdd_{key}" if TIES[lower] == "1" else "0")
        else:
            raise EnergyError(f"{flop.name}: port {port} is neither CLK, D, Q, VDD, VSS nor tied")
    return f"x{key} {' '.join(nets)} {flop.name}"


def deck(activity, flops, netlists, header, vdd):
    pattern = data_pattern(activity)
    cycles = START + CYCLES
    start, stop = START * PERIOD, (START + CYCLES) * PERIOD
    lines = [f"{CELL} and {KIT} energy per cycle, D {ACTIVITIES[activity]}",
             f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines += ["",
              "* ideal sources at the drivers' inputs",
              f"vclk_in clk_in 0 pwl({clock_source(vdd, cycles)})",
              f"vd_in d_in 0 pwl({data_source(pattern, vdd)})",
              "",
              "* the baseline's unloaded drivers",
              f"vdrv_base drv_base 0 {vdd}",
              f"xclk_base clk_in clk_base drv_base 0 {DRIVER}",
              f"xd_base d_in d_base drv_base 0 {DRIVER}"]
    for flop in flops:
        key = flop.key
        lines += ["",
                  f"* {flop.name}, its drivers and its load",
                  f"vvdd_{key} vdd_{key} 0 {vdd}",
                  f"vdrv_{key} drv_{key} 0 {vdd}",
                  f"xclk_{key} clk_in clk_{key} drv_{key} 0 {DRIVER}",
                  f"xd_{key} d_in d_{key} drv_{key} 0 {DRIVER}",
                  wire(flop, key),
                  f"cq_{key} q_{key} 0 {LOAD_FF:g}f"]
    lines += ["",
              f".option method=gear reltol=1e-4 klu",
              f".tran 10p {stop + 0.5:g}n 0 {MAX_STEP:g}n",
              ".control",
              "run"]

    # charges over the window, and Q read in every cycle
    names = []
    for source in ["drv_base"] + [f"{kind}_{f.key}" for f in flops for kind in ("vdd", "drv")]:
        lines.append(f"meas tran charge_{source} integ i(v{source}) from={start:g}n to={stop:g}n")
        names.append(f"charge_{source}")
    for flop in flops:
        for k in range(cycles):
            lines.append(f"meas tran q_{flop.key}_{k} find v(q_{flop.key}) at={k * PERIOD + READ_AT:g}n")
            names.append(f"q_{flop.key}_{k}")
    lines += [f"print {name}" for name in names]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def simulate(folder, name, text, env):
    """ngspice -b on one deck; every figure it printed, by name"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=NGSPICE_LIMIT)
    except FileNotFoundError:
        raise EnergyError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise EnergyError(f"{name}: ngspice gave no answer for {NGSPICE_LIMIT} s")
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit {done.returncode}"
        raise EnergyError(f"{name}: ngspice: {reason} (see {folder / (name + '.out')})")
    return output


def read_figures(output, names, where):
    """each name's printed value; a missing or garbled one stops the bench"""
    printed = dict(re.findall(r"^\s*(\w+)\s*=\s*(\S+)", output, re.MULTILINE))
    values = {}
    for name in names:
        if name not in printed:
            raise EnergyError(f"{where}: ngspice printed no {name}")
        try:
            values[name] = float(printed[name])
        except ValueError:
            raise EnergyError(f"{where}: garbled {name} '{printed[name]}'")
    return values


# ------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------
def read_back(levels, pattern, vdd):
    """True when Q lies within READ_BAND of the supply from the captured value in every cycle"""
    if len(levels) != len(pattern):
        raise EnergyError(f"{len(levels)} readings of Q for {len(pattern)} captures")
    return all(abs(level - value * vdd) < READ_BAND * vdd for level, value in zip(levels, pattern))


def energies(values, flop, vdd):
    """(own, pins) energy per cycle of one flop in J: its supply's charge, and its drivers' charge
    beyond the baseline's"""
    own = -values[f"charge_vdd_{flop.key}"] * vdd / CYCLES
    pins = -(values[f"charge_drv_{flop.key}"] - values["charge_drv_base"]) * vdd / CYCLES
    return own, pins


def figures(results, flops, vdd):
    """the printed figures from each activity's values and read-back"""
    rows = []
    totals = {}
    for flop in flops:
        for figure, activities in (("idle", ("idle0", "idle1")), ("half", ("half",))):
            own = sum(energies(results[a][0], flop, vdd)[0] for a in activities) / len(activities)
            pins = sum(energies(results[a][0], flop, vdd)[1] for a in activities) / len(activities)
            totals[(flop.key, figure)] = own + pins
            rows += [(f"{flop.key}_{figure}_fj", (own + pins) * 1e15),
                     (f"{flop.key}_{figure}_own_fj", own * 1e15),
                     (f"{flop.key}_{figure}_pins_fj", pins * 1e15)]
    for figure in ("idle", "half"):
        rows.append((f"{figure}_ratio", totals[("hlrff", figure)] / totals[("kit", figure)]))
    captured = all(ok for _, ok in results.values())
    rows.append(("captured", 1 if captured else 0))
    return rows


# ------------------------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------------------------
def flop_of(path, name, key):
    netlist = read_netlist(path, name)
    return Flop(key, name, netlist.ports)


def bench(args):
    corner = read_corner(args.corner, Path(args.limits))
    out = Path(os.environ.get("SIGNOFF_DIR") or args.out)
    work = out / "energy"
    work.mkdir(parents=True, exist_ok=True)

    # netlists, each read before any run
    cell_path = Path(args.netlist or os.environ.get("SIGNOFF_NETLIST") or f"build/extracted/{CELL}.spice")
    kit_path, driver_path = Path(args.kit), Path(args.driver)
    if not kit_path.is_file():
        raise EnergyError(f"{kit_path}: the kit flip-flop's extraction is missing "
                          f"(signoff extract signoff/ebret.toml {KIT} writes it)")
    flops = [flop_of(cell_path, CELL, "hlrff"), flop_of(kit_path, KIT, "kit")]
    read_driver(driver_path)
    header = Path(os.environ["SIGNOFF_HEADER"]) if os.environ.get("SIGNOFF_HEADER") else own_header(work, corner)
    env = spice_environment(work)
    netlists = [p.resolve() for p in (cell_path, kit_path, driver_path)]

    # one deck an activity, side by side
    def run(activity):
        text, names = deck(activity, flops, netlists, header.resolve(), corner.vdd)
        values = read_figures(simulate(work, activity, text, env), names, activity)
        pattern = data_pattern(activity)[:START + CYCLES]
        ok = all(read_back([values[f"q_{f.key}_{k}"] for k in range(len(pattern))], pattern, corner.vdd)
                 for f in flops)
        return activity, (values, ok)

    with ThreadPoolExecutor(max(1, min(args.jobs, len(ACTIVITIES)))) as pool:
        results = dict(pool.map(run, ACTIVITIES))
    for activity, (_, ok) in results.items():
        if not ok:
            print(f"energy: Q read back wrong with D {ACTIVITIES[activity]}", file=sys.stderr)
    return figures(results, flops, corner.vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="energy.py", description="Energy per cycle beside the kit flip-flop.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--netlist", help=f"default $SIGNOFF_NETLIST, else build/extracted/{CELL}.spice")
    parser.add_argument("--kit", default=f"build/extracted/{KIT}.spice")
    parser.add_argument("--driver", default=f"build/extracted/{DRIVER}.spice")
    parser.add_argument("--limits", default="signoff/ebret.limits.toml")
    parser.add_argument("--out", default="build/energy")
    parser.add_argument("--jobs", type=int, default=len(ACTIVITIES))
    args = parser.parse_args(argv)
    try:
        rows = bench(args)
    except (EnergyError, SeuError) as error:
        print(f"energy: FAIL: {error}", file=sys.stderr)
        return 2
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
