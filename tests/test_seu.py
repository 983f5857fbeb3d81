# ------------------------------------------------------------------------------------------------
# test_seu.py: tests of the strike harness
# ------------------------------------------------------------------------------------------------

import csv
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "seu.py"
CASES = REPO / "tests" / "cases" / "seu"


def load_script():
    spec = importlib.util.spec_from_file_location("seu", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


seu = load_script()


def harness(*args, out, driver):
    """Run seu.py outside signoff; returns (exit status, output)."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args), "--driver", str(driver), "--out", str(out)],
                          cwd=REPO, capture_output=True, text=True, timeout=900, env=env)
    return done.returncode, done.stdout + done.stderr


def figures(out):
    """The "name = number" lines a run printed."""
    return {m.group(1): m.group(2) for m in re.finditer(r"^(\w+) = (\S+)$", out, re.MULTILINE)}


def rows(out, cell, corner="typ"):
    with (out / f"{cell}_{corner}.csv").open() as handle:
        return list(csv.DictReader(handle))


# ------------------------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------------------------
def test_bisection_brackets_the_boundary_on_a_stub():
    calls = []

    def upsets(charge):
        calls.append(charge)
        return charge >= 73.2

    lo, hi = seu.bisect(upsets, 200.0, 8)
    assert lo < 73.2 <= hi
    assert hi - lo == pytest.approx(200.0 / 256)
    assert len(calls) == 8


def test_bisection_with_the_boundary_on_a_midpoint():
    lo, hi = seu.bisect(lambda charge: charge >= 100.0, 200.0, 8)
    assert (lo, hi) == (pytest.approx(100.0 - 200.0 / 256), 100.0)


def test_least_with_unequal_values_in_both_orders():
    first, second = (55.5, "ckp"), (67.2, "ckn")
    assert seu.least([first, second]) == first
    assert seu.least([second, first]) == first
    assert seu.least([]) is None


DOWN, UP = seu.SIGNS["down"], seu.SIGNS["up"]


def landing(before, low, high):
    return seu.Outcome(False, 0, [0.0], [0.0], [before], [(low, high)])


def test_strike_that_moves_its_net_under_the_landing_floor_fails():
    corner = seu.Corner("typ", "tt", 1.2, 25, 200, 5, 100)
    bench = seu.Bench("X", None, None, corner, {}, None, {})
    mode = seu.MODES[0]
    # the floor is 0.12 V at 1.2 V, in the strike's sense: down for n+, up for p+
    seu.check_moved(bench, mode, ["n1"], [DOWN], landing(1.2, 1.079, 1.2))
    seu.check_moved(bench, mode, ["n1"], [UP], landing(0.0, 0.0, 0.121))
    with pytest.raises(seu.SeuError, match="lands nowhere"):
        seu.check_moved(bench, mode, ["n1"], [DOWN], landing(1.2, 1.081, 1.2))
    with pytest.raises(seu.SeuError, match="lands nowhere"):
        seu.check_moved(bench, mode, ["n1"], [UP], landing(0.0, 0.0, 0.119))


def test_a_move_against_the_strike_does_not_count_as_landing():
    corner = seu.Corner("typ", "tt", 1.2, 25, 200, 5, 100)
    bench = seu.Bench("X", None, None, corner, {}, None, {})
    mode = seu.MODES[0]
    # a net that rose 0.5 V under an n+ strike (a swapped sense) and one that fell under p+
    with pytest.raises(seu.SeuError, match="n1 moved it 0.000 V"):
        seu.check_moved(bench, mode, ["n1"], [DOWN], landing(0.6, 0.6, 1.1))
    with pytest.raises(seu.SeuError, match="n1 moved it 0.000 V"):
        seu.check_moved(bench, mode, ["n1"], [UP], landing(0.6, 0.1, 0.6))


def test_the_second_net_of_a_pair_is_judged_on_its_own_sense():
    corner = seu.Corner("typ", "tt", 1.2, 25, 200, 5, 100)
    bench = seu.Bench("X", None, None, corner, {}, None, {})
    mode = seu.MODES[0]
    both = seu.Outcome(False, 0, [0.0, 0.0], [0.0, 0.0], [0.0, 1.2], [(-0.44, 0.0), (1.1, 1.2)])
    with pytest.raises(seu.SeuError, match="n2 moved it 0.100 V"):
        seu.check_moved(bench, mode, ["dc", "n2"], [DOWN, DOWN], both)


def test_pulse_charge_is_i0_times_tf_less_tr(tmp_path):
    # one ngspice run integrates the harness's own pulse into a 0 V ammeter
    corner = seu.Corner("typ", "tt", 1.2, 25, 200, 5, 100)
    peak = corner.current(200)
    deck = tmp_path / "pulse.sp"
    deck.write_text("\n".join([
        "pulse charge",
        f"Istrike 0 n EXP({corner.pulse(peak, 1)})",
        "Vmeter n 0 0",
        ".tran 1p 3n",
        ".control", "run", "meas tran charge integ i(vmeter) from=0 to=3n", "print charge", ".endc", ".end"]))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    found = re.search(r"^charge\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    assert found, done.stdout + done.stderr
    assert abs(float(found.group(1))) == pytest.approx(200e-15, rel=0.01)


# ------------------------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------------------------
def latch(*extra, tmp_path, driver, seu_file="LATCH_T.seu", netlist="LATCH_T.spice"):
    return harness("LATCH_T", "--corner", "typ", "--netlist", CASES / netlist, "--seu", CASES / seu_file,
                   "--spacing", CASES / "LATCH_T_spacing.csv", *extra, out=tmp_path, driver=driver)


def test_misspelt_node_stops_before_any_run(tmp_path, driver):
    status, out = latch("--nodes", "n1,N99", "--pairs", "none", tmp_path=tmp_path, driver=driver)
    assert status == 2, out
    assert "node N99 is not a net of" in out
    assert not (tmp_path / "runs" / "LATCH_T_typ" / "singles").exists()


def test_misspelt_pair_in_the_seu_file_stops(tmp_path, driver):
    status, out = latch("--pairs", "paper", tmp_path=tmp_path, driver=driver, seu_file="LATCH_T_misspelt.seu")
    assert status == 2, out
    assert "node N11 is not a net of" in out


def test_missing_and_garbled_seu_files_stop(tmp_path, driver):
    status, out = latch("--pairs", "none", tmp_path=tmp_path, driver=driver, seu_file="no_such.seu")
    assert status == 2 and ".seu file missing" in out, out
    status, out = latch("--pairs", "none", tmp_path=tmp_path, driver=driver, seu_file="LATCH_T_garbled.seu")
    assert status == 2 and "garbled line 'strike N1'" in out, out


def test_netlist_without_the_cell_stops(tmp_path, driver):
    status, out = latch("--pairs", "none", tmp_path=tmp_path, driver=driver, netlist="BROKEN_T.spice")
    assert status == 2, out
    assert "no .subckt LATCH_T" in out


def test_pair_missing_from_the_spacing_file_stops(tmp_path, driver):
    status, out = latch("--pairs", "paper", "--no-singles", tmp_path=tmp_path, driver=driver)
    assert status == 2, out
    assert "no spacing for pair N1/Q" in out


def test_unknown_corner_stops(tmp_path, driver):
    status, out = harness("LATCH_T", "--corner", "nokit", "--netlist", CASES / "LATCH_T.spice",
                          "--seu", CASES / "LATCH_T.seu", out=tmp_path, driver=driver)
    assert status == 2, out
    assert "no corner nokit" in out


def test_failing_ngspice_run_stops(tmp_path, driver):
    status, out = harness("BROKEN_T", "--corner", "typ", "--netlist", CASES / "BROKEN_T.spice", "--no-seu",
                          "--pairs", "none", "--holds", "slave", out=tmp_path, driver=driver)
    assert status == 2, out
    assert "ngspice" in out and "FAIL BROKEN_T" in out


def test_nets_with_only_capacitors_are_not_struck():
    netlist = seu.read_netlist(CASES / "LATCH_T.spice", "LATCH_T")
    assert "untied_substrate" in netlist.nets
    assert "untied_substrate" not in netlist.device_nets
    assert {"n1", "ckn", "Q"} <= netlist.device_nets


# ------------------------------------------------------------------------------------------------
# A critical charge against a hand-written deck
# ------------------------------------------------------------------------------------------------
def hand_run(tmp_path, netlist, driver, header, charge_fc):
    text = (CASES / "hand_strike.sp").read_text()
    for word, path in (("HEADER", header), ("NETLIST", netlist), ("DRIVER", driver)):
        text = text.replace(f".include {word}", f".include {path}")
    text = text.replace("MAX_STEP", f"{seu.MAX_STEP:g}n")
    text = text.replace(".param charge_fc = 0", f".param charge_fc = {charge_fc:.4f}")
    deck = tmp_path / f"hand_{charge_fc:.4f}.sp"
    deck.write_text(text)
    env = seu.spice_environment(tmp_path)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300, env=env)
    found = re.search(r"^q_end\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    assert found, done.stdout + done.stderr
    return float(found.group(1))


def test_critical_charge_on_ckn_holds_on_both_sides_in_a_hand_deck(tmp_path, extracted, driver):
    status, out = harness("HLRFF_X1", "--corner", "typ", "--netlist", extracted, "--pairs", "none",
                          "--nodes", "ckn", "--holds", "slave", "--jobs", "2", out=tmp_path, driver=driver)
    assert status == 0, out
    found = [r for r in rows(tmp_path, "HLRFF_X1")
             if (r["kind"], r["hold"], r["stored"], r["d"], r["senses"]) == ("single", "slave", "1", "opposite", "down")]
    assert len(found) == 1 and found[0]["upset"] == "1", out
    critical = float(found[0]["critical_fc"])
    step = 200 / 256

    # Q stored 1 holds above mid-supply and upsets below it
    corner = seu.Corner("typ", "tt", 1.2, 25, 200, 5, 100)
    header = seu.own_header(tmp_path, corner)
    assert hand_run(tmp_path, extracted, driver, header, critical - 2 * step) > 0.6
    assert hand_run(tmp_path, extracted, driver, header, critical + step) < 0.6


# ------------------------------------------------------------------------------------------------
# Drivers
# ------------------------------------------------------------------------------------------------
def test_missing_or_wrong_driver_netlist_stops(tmp_path):
    status, out = latch("--pairs", "none", tmp_path=tmp_path, driver=tmp_path / "no_such.spice")
    assert status == 2 and "driver netlist missing" in out, out
    status, out = latch("--pairs", "none", tmp_path=tmp_path, driver=CASES / "LATCH_T.spice")
    assert status == 2 and "no .subckt INV_X1" in out, out
    wrong = tmp_path / "INV_X1.spice"
    wrong.write_text(".subckt INV_X1 Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n")
    status, out = latch("--pairs", "none", tmp_path=tmp_path, driver=wrong)
    assert status == 2 and "not A Y VDD VSS" in out, out


def flip_flop(tmp_path, driver, ideal=False):
    """A bench on FF_T at typ; ideal puts the ideal source straight on D, as the harness once did."""
    corner = seu.read_corner("typ", REPO / "signoff" / "ebret.limits.toml")
    netlist = seu.read_netlist(CASES / "FF_T.spice", "FF_T")
    roles = seu.read_roles(netlist, "FF_T", [])
    bench = seu.Bench("FF_T", netlist, seu.own_header(tmp_path, corner), corner, roles, tmp_path,
                      seu.spice_environment(tmp_path), {}, driver)
    if ideal:
        driven = bench.deck

        def deck(*args):
            lines = [line for line in driven(*args) if not line.startswith("Xd_driver")]
            return [line.replace("Vd d_in 0 PWL(0 1.2 0.8n 1.2 0.85n 1.2)", "Vd d 0 PWL(0 0 0.8n 0 0.85n 0)")
                    .replace("Vd d_in 0 PWL(0 0 0.8n 0 0.85n 0)", "Vd d 0 PWL(0 1.2 0.8n 1.2 0.85n 1.2)")
                    for line in lines]
        bench.deck = deck
    return bench


def strike_d(bench, folder):
    """Qmax pulling D down in master hold, Q stored 1, D equal: (upset, D's lowest voltage)."""
    mode = seu.Mode("master", 1, "equal")
    with seu.Session(bench, "test", folder, "D struck", mode, ["D"], seu.STRIKE["master"]) as session:
        seu.hold_check(bench, mode, session.strike([0.0]), folder)
        wave = session.strike([bench.corner.current(bench.corner.qmax_fc)])
        outcome = seu.judge(bench, mode, wave, ["D"], seu.STRIKE["master"])
    return outcome.upset, outcome.peaks[0]


def test_a_strike_on_d_that_an_ideal_source_absorbs_upsets_through_the_driver(tmp_path, driver):
    # D at 1 pulled below ground opens the off master TG's NMOS from its source, and MN follows
    upset, lowest = strike_d(flip_flop(tmp_path, driver), tmp_path / "driver")
    assert upset and lowest < -0.5
    upset, lowest = strike_d(flip_flop(tmp_path, driver, ideal=True), tmp_path / "ideal")
    assert not upset and lowest > 1.1
    assert "Xd_driver" not in (tmp_path / "ideal" / "run.sp").read_text()


def test_a_tie_faults_pairs_run_once_and_a_net_named_twice_in_one_sense(tmp_path, driver):
    status, out = harness("FF_T", "--corner", "typ", "--netlist", CASES / "FF_T.spice", "--seu", CASES / "FF_T_tied.seu",
                          "--spacing", CASES / "FF_T_tied_spacing.csv", "--pairs", "paper", "--no-singles",
                          out=tmp_path, driver=driver)
    assert status == 0, out
    found = [r for r in rows(tmp_path, "FF_T") if r["kind"] == "pair"]
    netlist = seu.read_netlist(CASES / "FF_T.spice", "FF_T")
    both = len(seu.senses(netlist, "sn")) * len(seu.senses(netlist, "Q"))
    assert sum(r["nets"] == "sn/Q" for r in found) == 2 * both
    tied = [r["senses"] for r in found if r["nets"] == "sn/sn"]
    assert tied and all(r.split("/")[0] == r.split("/")[1] for r in tied)


def test_pins_strike_clk_on_its_drivers_drains_in_both_senses(tmp_path, driver):
    status, out = harness("FF_T", "--corner", "typ", "--netlist", CASES / "FF_T.spice", "--seu", CASES / "FF_T.seu",
                          "--pairs", "none", "--holds", "slave", "--nodes", "CLK", "--pins", out=tmp_path, driver=driver)
    assert status == 0, out
    struck = [r for r in rows(tmp_path, "FF_T") if r["kind"] == "single"]
    assert {r["senses"] for r in struck} == {"down", "up"} and {r["nets"] for r in struck} == {"CLK"}
    assert "clock_qcrit_min_fc" in figures(out)
    status, out = harness("FF_T", "--corner", "typ", "--netlist", CASES / "FF_T.spice", "--seu", CASES / "FF_T.seu",
                          "--pairs", "none", "--holds", "slave", "--nodes", "CLK", out=tmp_path / "without", driver=driver)
    assert status == 2 and "touches no source or drain" in out, out


# ------------------------------------------------------------------------------------------------
# Senses
# ------------------------------------------------------------------------------------------------
def test_each_diffusion_sets_its_sense():
    netlist = seu.read_netlist(CASES / "FF_T.spice", "FF_T")
    assert seu.senses(netlist, "fn") == ("down",)
    assert seu.senses(netlist, "fp") == ("up",)
    assert seu.senses(netlist, "mn") == ("down", "up")
    assert seu.senses(netlist, "CLK") == ()


def test_a_pair_that_names_one_net_twice_takes_its_senses_together():
    netlist = seu.Netlist(Path("case"), [], {}, set(), {"n7": {"n+", "p+"}, "n9": {"n+", "p+"}, "n5": {"n+"}})
    assert seu.pair_senses(netlist, "n7", "n7") == [("down", "down"), ("up", "up")]
    assert len(seu.pair_senses(netlist, "n7", "n9")) == 4
    assert seu.pair_senses(netlist, "n5", "n7") == [("down", "down"), ("down", "up")]


def test_n_plus_pulls_down_and_p_plus_pulls_up_in_simulation(tmp_path, driver):
    status, out = harness("FF_T", "--corner", "typ", "--netlist", CASES / "FF_T.spice", "--seu", CASES / "FF_T.seu",
                          "--pairs", "none", "--nodes", "fn,fp,mn", "--holds", "master", "--jobs", "4",
                          out=tmp_path, driver=driver)
    assert status == 0, out
    singles = [r for r in rows(tmp_path, "FF_T") if r["kind"] == "single"]
    struck = {(r["nets"], r["senses"]) for r in singles}
    assert struck == {("fn", "down"), ("fp", "up"), ("mn", "down"), ("mn", "up")}
    for row in singles:
        peak = float(row["peak_v"])
        assert peak < -0.3 if row["senses"] == "down" else peak > 1.5, row

    # every net but the struck ones is listed with its reason, CLK as gates only
    listed = {r["nets"]: r["note"] for r in rows(tmp_path, "FF_T") if r["kind"] == "not_struck"}
    assert listed["CLK"].startswith("gates only")
    assert listed["VDD"] == listed["VSS"] == "supply"


def test_a_net_with_no_source_or_drain_cannot_be_named(tmp_path, driver):
    status, out = harness("FF_T", "--corner", "typ", "--netlist", CASES / "FF_T.spice", "--seu", CASES / "FF_T.seu",
                          "--pairs", "none", "--nodes", "CLK", out=tmp_path, driver=driver)
    assert status == 2 and "touches no source or drain" in out, out
    status, out = harness("FF_T", "--corner", "typ", "--netlist", CASES / "FF_T.spice", "--seu", CASES / "FF_T.seu",
                          "--pairs", "none", "--no-singles", "--window", "CLK", out=tmp_path, driver=driver)
    assert status == 2 and "window net CLK touches no source or drain" in out, out


# ------------------------------------------------------------------------------------------------
# Solver step
# ------------------------------------------------------------------------------------------------
def test_halving_the_step_moves_a_critical_charge_less_than_the_resolution(tmp_path, extracted, driver):
    # CKN struck down in slave hold, Q stored 1, D opposite, bisected 12 times (0.05 fC) at both
    # steps; M holds Qmax at typ, so the clock net is the strike that upsets
    corner = seu.read_corner("typ", REPO / "signoff" / "ebret.limits.toml")
    netlist = seu.read_netlist(extracted, "HLRFF_X1")
    bench = seu.Bench("HLRFF_X1", netlist, seu.own_header(tmp_path, corner), corner,
                      seu.read_roles(netlist, "HLRFF_X1", []), tmp_path, seu.spice_environment(tmp_path), {}, driver)
    mode = seu.Mode("slave", 1, "opposite")
    found = seu.parallel(2, [lambda step=step: seu.search(bench, tmp_path / f"step_{step:g}", mode, ["ckn"], [1],
                                                          steps=12, max_step=step)
                             for step in (seu.MAX_STEP, seu.MAX_STEP / 2)])
    resolution = corner.qmax_fc / 2 ** seu.BISECT_STEPS
    (lo_full, hi_full), (lo_half, hi_half) = found
    assert hi_full < corner.qmax_fc and hi_half < corner.qmax_fc
    assert abs(hi_full - hi_half) < resolution, found


# ------------------------------------------------------------------------------------------------
# Window of the weak net
# ------------------------------------------------------------------------------------------------
def test_window_runs_until_the_slave_closes():
    assert seu.window_times(3.05) == [round(1.5 + 0.05 * k, 6) for k in range(32)]
    assert seu.window_times(3.049)[-1] == 3.0
    assert seu.window_times(1.5) == [1.5]


def test_a_window_in_the_last_100_ps_before_the_slave_closes_is_found(tmp_path, driver):
    status, out = harness("FF_T", "--corner", "typ", "--netlist", CASES / "FF_T.spice", "--seu", CASES / "FF_T.seu",
                          "--pairs", "none", "--no-singles", "--window", "mb", "--jobs", "4",
                          out=tmp_path, driver=driver)
    assert status == 0, out
    closes = float(figures(out)["window_end_ns"])
    upsets = [float(r["strike_ns"]) for r in rows(tmp_path, "FF_T") if r["kind"] == "window" and r["upset"] == "1"]
    assert float(figures(out)["m_window_ps"]) > 0 and upsets

    # the slave closes well after CLK falls, and the sweep reaches it
    assert closes > seu.CLK_FALL + 0.2
    swept = {float(r["strike_ns"]) for r in rows(tmp_path, "FF_T") if r["kind"] == "window"}
    assert max(swept) > closes - seu.WINDOW_STEP

    # every upset comes after a sweep that stopped 50 ps before CLK falls, and one is within 100 ps
    assert min(upsets) > seu.CLK_FALL - 0.05
    assert max(upsets) >= closes - 0.1


# ------------------------------------------------------------------------------------------------
# Pairs
# ------------------------------------------------------------------------------------------------
def seu_file(tmp_path, text):
    path = tmp_path / "X.seu"
    path.write_text(text)
    return seu.read_seu(path)


def test_paper_pairs_take_the_hold_of_their_latch(tmp_path):
    found = seu_file(tmp_path, "nodes A B C D\nlatch master A B\nlatch slave C D\npair A B\npair D C\n")
    assert seu.paper_pairs(found) == [("master", "A", "B"), ("slave", "D", "C")]


def test_pair_across_latches_or_without_latch_lines_stops(tmp_path):
    across = seu_file(tmp_path, "nodes A B C D\nlatch master A B\nlatch slave C D\npair A C\n")
    with pytest.raises(seu.SeuError, match="both nets must stand in one latch line"):
        seu.paper_pairs(across)
    bare = seu_file(tmp_path, "nodes A B\npair A B\n")
    with pytest.raises(seu.SeuError, match="latch master"):
        seu.paper_pairs(bare)


def test_all_pairs_are_every_pair_of_the_nodes_in_both_holds(tmp_path):
    found = seu_file(tmp_path, "nodes A B C D\n")
    chosen = seu.all_pairs(found)
    assert len(chosen) == 6 * 2
    assert ("slave", "A", "D") in chosen and ("master", "A", "D") in chosen


def test_garbled_spacing_row_stops(tmp_path):
    path = tmp_path / "spacing.csv"
    path.write_text("pair,type,spacing_um,group,verdict\nN1-Q,n+,1.200,-,not judged\n")
    with pytest.raises(seu.SeuError, match="garbled row"):
        seu.read_spacing(path, [("N1", "Q")])


def test_forcing_outside_the_slave_hold_stops(tmp_path, driver):
    status, out = latch("--pairs", "none", "--force", "N1=1", tmp_path=tmp_path, driver=driver)
    assert status == 2, out
    assert "add --holds slave" in out
    status, out = latch("--pairs", "none", "--holds", "slave", "--force", "N1=2", tmp_path=tmp_path, driver=driver)
    assert status == 2 and "--force takes NET=0 or NET=1" in out, out


# ------------------------------------------------------------------------------------------------
# The .seu file against the schematic and the reference paper
# ------------------------------------------------------------------------------------------------
# The reference paper's slave pairs (section II), Case A and Case B, and the master net that
# mirrors each slave net. Held here apart from the .seu file, so that a pair dropped there fails.
CASE_A = [("N7", "Q"), ("N7", "N12"), ("N7", "N9"), ("N7", "N10"), ("N8", "Q"), ("N8", "N12"), ("N8", "N9"),
          ("N8", "N10"), ("N9", "Q"), ("N9", "N11"), ("N10", "Q"), ("N10", "N11")]
CASE_B = [("N7", "N8"), ("N7", "N11"), ("N8", "N11"), ("N9", "N10"), ("N9", "N12"), ("N10", "N12"), ("N11", "N12"),
          ("N11", "Q"), ("N12", "Q")]
MIRROR = {"N7": "N1", "N8": "N2", "N9": "N3", "N10": "N4", "N11": "N5", "N12": "N6", "Q": "M"}


def missing_paper_pairs(found):
    """The paper's pairs and their master mirrors that a .seu file lacks; its q line names Q."""
    named = {"Q": found.q}
    listed = {frozenset(pair) for pair in found.pairs}
    wanted = [(named.get(a, a), named.get(b, b)) for a, b in CASE_A + CASE_B]
    wanted += [(MIRROR[a], MIRROR[b]) for a, b in CASE_A + CASE_B]
    return [pair for pair in wanted if frozenset(pair) not in listed]


def test_the_paper_has_12_case_a_and_9_case_b_pairs():
    assert len(set(map(frozenset, CASE_A))) == 12 and len(set(map(frozenset, CASE_B))) == 9


def test_the_seu_file_holds_every_paper_pair_and_its_mirror():
    assert missing_paper_pairs(seu.read_seu(REPO / "cells" / "HLRFF_X1.seu")) == []


def test_a_pair_or_a_mirror_dropped_from_the_seu_file_fails(tmp_path):
    text = (REPO / "cells" / "HLRFF_X1.seu").read_text()
    for line, pair in (("pair N10 QS\n", ("N10", "QS")), ("pair N4 M\n", ("N4", "M"))):
        path = tmp_path / "HLRFF_X1.seu"
        path.write_text(text.replace(line, ""))
        assert missing_paper_pairs(seu.read_seu(path)) == [pair]


def schematic_devices(path, cell):
    """(drain, gate, source, model) of each MOS of a CDL subcircuit, and its ports."""
    devices, ports, inside = [], None, False
    for line in seu.logical_lines(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            inside = words[1] == cell
            ports = words[2:] if inside else ports
        elif head == ".ENDS":
            inside = False
        elif inside and head.startswith("M"):
            devices.append((words[1], words[2], words[3], words[5]))
    assert ports is not None, f"{path}: no .SUBCKT {cell}"
    return devices, ports


def c_element_output(path, cell, inputs, clocks):
    """The net that a C-element on the inputs drives: the end of an NMOS stack from VSS and of a
    PMOS stack from VDD, each gated by both inputs and at most the clocks besides."""
    devices, ports = schematic_devices(path, cell)
    channel = {}
    for drain, gate, source, _ in devices:
        for net in (drain, source):
            channel[net] = channel.get(net, 0) + 1
    gates = {gate for _, gate, _, _ in devices}

    def inner(net):
        return channel.get(net) == 2 and net not in gates and net not in ports

    def ends(rail, kind):
        found, stack = set(), [(rail, frozenset(), frozenset([rail]))]
        while stack:
            net, used, seen = stack.pop()
            for drain, gate, source, model in devices:
                if kind not in model or gate not in set(inputs) | set(clocks) or net not in (drain, source):
                    continue
                other = source if net == drain else drain
                if other in seen:
                    continue
                if inner(other):
                    stack.append((other, used | {gate}, seen | {other}))
                elif set(inputs) <= used | {gate}:
                    found.add(other)
        return found

    both = ends("VSS", "nmos") & ends("VDD", "pmos")
    assert len(both) == 1, f"{path}: the C-element on {inputs} drives {sorted(both) or 'no net'}"
    return both.pop()


def test_the_seu_q_is_the_net_ce6_drives():
    # revision C clocks CE6's PMOS from the CLK pin itself
    found = seu.read_seu(REPO / "cells" / "HLRFF_X1.seu")
    clocks = found.clocks + ["CLK"]
    assert found.q == c_element_output(REPO / "cells" / "HLRFF_X1.cdl", "HLRFF_X1", ("N11", "N12"), clocks)


def test_a_seu_q_that_ce6_does_not_drive_is_found():
    driven = c_element_output(CASES / "CE6_T.cdl", "CE6_T", ("N11", "N12"), ("CKN", "CKP"))
    assert driven == "QS"
    assert seu.read_seu(CASES / "CE6_T.seu").q == driven
    assert seu.read_seu(CASES / "CE6_T_port.seu").q != driven


def test_q_and_weak_lines_are_read_and_a_second_q_is_garbled(tmp_path):
    found = seu_file(tmp_path, "nodes A Q M\nq Q\nweak M\n")
    assert (found.q, found.weak) == ("Q", ["M"])
    with pytest.raises(seu.CheckError, match="garbled line 'q A'"):
        seu_file(tmp_path, "nodes A Q\nq Q\nq A\n")


def test_a_q_that_is_not_a_node_stops(tmp_path, driver):
    path = tmp_path / "LATCH_T.seu"
    path.write_text((CASES / "LATCH_T.seu").read_text() + "q n1x\n")
    status, out = harness("LATCH_T", "--corner", "typ", "--netlist", CASES / "LATCH_T.spice", "--seu", path,
                          "--pairs", "none", out=tmp_path, driver=driver)
    assert status == 2 and "q n1x is not one of its nodes" in out, out
