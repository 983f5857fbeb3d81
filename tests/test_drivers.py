# ------------------------------------------------------------------------------------------------
# test_drivers.py: D and CLK driven through INV_X1 in every deck
# ------------------------------------------------------------------------------------------------

import importlib.util
import re
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"

# The timing bench keeps the kit flip-flop's stated pin slew on CLK (design review R11).
TIMING_BENCHES = {"clk_q.sp"}
VOLTAGE_SOURCES = ("v", "e", "h", "b")


def load(name):
    spec = importlib.util.spec_from_file_location(name, REPO / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


seu = load("seu")


# ------------------------------------------------------------------------------------------------
# Scanner
# ------------------------------------------------------------------------------------------------
def subcircuit_ports(text):
    """Port names of every .subckt line in a text, upper case, by cell name."""
    ports = {}
    for line in seu.logical_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = [word.upper() for word in words[2:] if "=" not in word]
    return ports


def library_ports():
    """The project's cells, as signoff supplies them to a deck bench."""
    ports = {}
    for path in sorted((REPO / "cells").glob("*.cdl")):
        ports.update(subcircuit_ports(path.read_text()))
    return ports


def ideal_pins(text, known):
    """Every D or CLK pin of a cell instance that is not driven by INV_X1's Y alone: a net that a
    voltage source touches, or that no INV_X1 drives. Cells come from known and from the files
    the deck includes."""
    lines = [line for line in seu.logical_lines(text)[1:] if line.strip() and not line.lstrip().startswith("*")]
    ports = dict(known)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            path = Path(words[1].strip("'\""))
            if path.is_file():
                ports.update(subcircuit_ports(path.read_text()))
    sourced, driven, instances = set(), set(), []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head[0] in VOLTAGE_SOURCES:
            sourced.update(word.lower() for word in words[1:3])
        elif head[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            cell, nets = plain[-1], [net.lower() for net in plain[:-1]]
            if cell not in ports:
                raise AssertionError(f"instance {words[0]} of {cell}, a cell the deck neither includes nor the "
                                     "library has")
            pins = dict(zip(ports[cell], nets))
            if cell == "INV_X1":
                driven.add(pins["Y"])
            instances.append((words[0], pins))
    found = []
    for name, pins in instances:
        for pin in ("D", "CLK"):
            net = pins.get(pin)
            if net is not None and (net in sourced or net not in driven):
                found.append(f"{name}.{pin} on {net}")
    return found


# ------------------------------------------------------------------------------------------------
# The scanner on hand-made decks
# ------------------------------------------------------------------------------------------------
FLOP = ".subckt FLOP CLK D Q VDD VSS\n.ends\n"


def deck(tmp_path, body):
    cell = tmp_path / "flop.spice"
    cell.write_text(FLOP)
    return f"title\n.include {cell}\n" + body


def test_an_ideal_source_on_d_is_found(tmp_path):
    text = deck(tmp_path, "Vd d 0 1.2\nVc c_in 0 0\nXc c_in clk vdd vss INV_X1\nXdut clk d q vdd vss FLOP\n")
    assert ideal_pins(text, library_ports()) == ["Xdut.D on d"]


def test_an_ideal_source_beside_the_driver_on_clk_is_found(tmp_path):
    text = deck(tmp_path, "Vd d_in 0 0\nXd d_in d vdd vss INV_X1\nVc c_in 0 0\nXc c_in clk vdd vss INV_X1\n"
                          "Vclk clk 0 0\nXdut clk d q vdd vss FLOP\n")
    assert ideal_pins(text, library_ports()) == ["Xdut.CLK on clk"]


def test_pins_driven_by_inv_x1_pass(tmp_path):
    text = deck(tmp_path, "Vd d_in 0 0\nXd d_in d vdd vss INV_X1\nVc c_in 0 0\nXc c_in clk vdd vss INV_X1\n"
                          "Is d 0 EXP(0 1m 1n 5p 1n 100p)\nXdut clk d q vdd vss FLOP\n")
    assert ideal_pins(text, library_ports()) == []


def test_an_unknown_cell_fails(tmp_path):
    with pytest.raises(AssertionError, match="neither includes nor the library has"):
        ideal_pins("title\nXdut clk d q vdd vss NOKIT_DFF\n", library_ports())


# ------------------------------------------------------------------------------------------------
# Every deck the harness and the benches write
# ------------------------------------------------------------------------------------------------
def test_the_benches_drive_d_and_clk_through_inv_x1():
    benches = sorted((REPO / "benches").glob("*.sp"))
    assert TIMING_BENCHES <= {path.name for path in benches}
    scanned = [path for path in benches if path.name not in TIMING_BENCHES]
    assert scanned
    for path in scanned:
        assert ideal_pins(path.read_text(), library_ports()) == [], path.name


def test_the_hand_deck_drives_d_and_clk_through_inv_x1():
    assert ideal_pins((CASES / "seu" / "hand_strike.sp").read_text(), library_ports()) == []


def test_every_strike_deck_drives_d_and_clk_through_inv_x1(tmp_path, driver):
    corner = seu.Corner("typ", "tt", 1.2, 25, 200, 5, 100)
    netlist = seu.read_netlist(CASES / "seu" / "LATCH_T.spice", "LATCH_T")
    header = seu.own_header(tmp_path, corner)
    for forced in ({}, {"n1": 1}):
        bench = seu.Bench("LATCH_T", netlist, header, corner, seu.read_roles(netlist, "LATCH_T", []), tmp_path,
                          {}, forced, driver)
        for mode in seu.MODES:
            text = "\n".join(bench.deck("scan", mode, ["n1", "D"], 1.5))
            assert ideal_pins(text, library_ports()) == [], mode.name


def test_the_hold_studies_drive_d_and_clk_through_inv_x1(tmp_path, extracted, driver):
    dynamic_hold, keeper_drift, keeper_charge = load("dynamic_hold"), load("keeper_drift"), load("keeper_charge")
    known = library_ports()

    # dynamic hold, every case
    bench = dynamic_hold.open_bench("HLRFF_X1", extracted, tmp_path / "dynamic", driver)
    for corner in dynamic_hold.CORNERS:
        for phase in dynamic_hold.PHASES:
            for stored in dynamic_hold.STORED:
                case = dynamic_hold.Case(corner, phase, stored)
                text = "\n".join(dynamic_hold.deck(bench, case, tmp_path / "wave.txt"))
                assert ideal_pins(text, known) == [], case.name

    # keeper drift, keeper charge and its timeline on the hiz_hold bench's body
    hiz_hold = REPO / "benches" / "hiz_hold.sp"
    corner = keeper_drift.read_corner(REPO / "signoff" / "ebret.limits.toml")
    library = tmp_path / "cornerMOSlv.lib"
    text = "\n".join(keeper_drift.drift_deck(hiz_hold, extracted, driver, library, corner, 10))
    assert ideal_pins(text, known) == []
    text = "\n".join(keeper_charge.charge_deck(hiz_hold, extracted, driver, library, corner, 6.4))
    assert ideal_pins(text, known) == []
    text = "\n".join(keeper_charge.timeline_deck(hiz_hold, extracted, driver, library, corner))
    assert ideal_pins(text, known) == []
