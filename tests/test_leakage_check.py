# ------------------------------------------------------------------------------------------------
# test_leakage_check.py: tests of the flop leakage check
# ------------------------------------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "leakage_check.py"
CASES = REPO / "tests" / "cases" / "leakage_check"
TYP_LIBRARY = "ebret_typ_1p20V_25C.lib"


def load_script():
    sys.path.insert(0, str(REPO / "scripts"))
    spec = importlib.util.spec_from_file_location("leakage_check", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


leakage = load_script()
import seu  # noqa: E402  (on the path once the check is loaded)

PINS = leakage.Pins("CLK", "D", "Q")
TYP = seu.Corner("typ", "tt", 1.2, 25, 200, 5, 100)


def check(*args, out, env=None):
    """Run leakage_check.py outside signoff; returns (exit status, output)."""
    env = {k: v for k, v in (env or os.environ).items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT), "HLRFF_X1", *map(str, args), "--out", str(out)],
                          cwd=REPO, capture_output=True, text=True, timeout=900, env=env)
    return done.returncode, done.stdout + done.stderr


def typ_library(folder, source):
    """a folder holding source as the typ Liberty"""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, folder / TYP_LIBRARY)
    return folder


def stub_ngspice(folder, body):
    """an ngspice on PATH that runs the given shell body in the run folder"""
    folder.mkdir(parents=True, exist_ok=True)
    stub = folder / "ngspice"
    stub.write_text("#!/bin/sh\n" + body + "\n")
    stub.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")


def row(liberty, transient, corner="typ", when="!CLK&!D&!Q", held=True):
    return leakage.Row(corner, when, liberty, transient, held)


# ------------------------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("factor, passed", [(1.2999, True), (1.3001, False), (0.7001, True), (0.6999, False),
                                            (1.0, True)])
def test_within_just_inside_and_just_past_thirty_percent(factor, passed):
    assert leakage.within(1500.0 * factor, 1500.0) is passed
    assert row(1500.0 * factor, 1500.0).passed is passed


def test_the_tolerance_is_a_share_of_the_transient_in_both_orders():
    # 2000 lies 33% off a transient of 1500, and 1500 lies 25% off one of 2000
    assert not leakage.within(2000.0, 1500.0)
    assert leakage.within(1500.0, 2000.0)


def test_worst_with_unequal_values_in_both_orders():
    near, far = row(1600.0, 1500.0, when="CLK&D&Q"), row(611644.0, 1500.0, when="CLK&!D&!Q")
    assert leakage.worst([near, far]) is far and leakage.worst([far, near]) is far
    # a figure half the transient lies further off than one 1.4 times it
    low, high = row(750.0, 1500.0, when="!CLK&D&Q"), row(2100.0, 1500.0, when="CLK&D&!Q")
    assert leakage.worst([low, high]) is low and leakage.worst([high, low]) is low
    with pytest.raises(leakage.CheckError):
        leakage.worst([])


def test_a_lost_state_fails_whatever_its_power():
    lost = row(1500.0, 1500.0, held=False)
    assert not lost.passed and lost.verdict == "LOST"
    assert "Q lost" in leakage.failure_line("HLRFF_X1", lost)


def test_q_just_inside_and_just_past_ten_percent_of_the_supply():
    assert leakage.holds(1.2 - 0.119, 1, 1.2) and not leakage.holds(1.2 - 0.121, 1, 1.2)
    assert leakage.holds(0.119, 0, 1.2) and not leakage.holds(0.121, 0, 1.2)


def test_transient_power_adds_every_source_and_refuses_zero():
    measures = {"p_vdd": 1.459503e-09, "p_clk": 4.022762e-11, "p_d": 0.0}
    assert leakage.transient_power(measures, PINS, "case") == pytest.approx(1499.73, abs=0.01)
    with pytest.raises(leakage.CheckError, match="give 0 pW"):
        leakage.transient_power({"p_vdd": 0.0, "p_clk": 0.0, "p_d": 0.0}, PINS, "case")


# ------------------------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------------------------
def test_good_liberty_gives_each_state_once():
    found = leakage.read_leakage(CASES / "good.lib", "HLRFF_X1", PINS)
    assert {state.when(PINS): value for state, value in found.items()} == {
        "!CLK&!D&!Q": 1619.25, "!CLK&!D&Q": 2482.62, "!CLK&D&!Q": 2902.96, "!CLK&D&Q": 1338.84,
        "CLK&!D&!Q": 1499.73, "CLK&!D&Q": 2204.58, "CLK&D&!Q": 2222.52, "CLK&D&Q": 2262.79}


@pytest.mark.parametrize("name, says", [
    ("missing_state.lib", "no leakage_power of CLK&D&!Q"),
    ("duplicated_state.lib", "!CLK&D&Q: given twice"),
    ("garbled_value.lib", "CLK&!D&!Q: garbled value '1.49973e+0x'"),
    ("wrong_unit.lib", 'leakage_power_unit is "1nW", not "1pW"'),
    ("none.lib", "Liberty missing"),
])
def test_bad_liberty_stops(name, says):
    with pytest.raises(leakage.CheckError, match=re.escape(says)):
        leakage.read_leakage(CASES / name, "HLRFF_X1", PINS)


@pytest.mark.parametrize("text", ["!CLK&!D", "!CLK&!D&!Q&D", "CLK|D&Q", "!CLK&!D&!QN", "CLK&&D&Q"])
def test_garbled_conditions_stop(text):
    with pytest.raises(leakage.CheckError):
        leakage.parse_when(text, PINS)


@pytest.mark.parametrize("name, says", [("none.lib", "Liberty missing"), ("wrong_unit.lib", 'not "1pW"')])
def test_bad_liberty_exits_2_before_any_run(tmp_path, name, says):
    folder = tmp_path / "lib"
    folder.mkdir()
    if (CASES / name).is_file():
        typ_library(folder, CASES / name)
    status, out = check("--corner", "typ", "--lib-dir", folder, "--netlist", CASES / "HLRFF_X1_ports.spice",
                        out=tmp_path / "out")
    assert status == 2 and f"typ: {folder / TYP_LIBRARY}: " in out and says in out, out
    assert not (tmp_path / "out" / "typ").exists()


def test_a_cell_that_is_no_flop_exits_2(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "INV_X1", "--out", str(tmp_path)], cwd=REPO,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and "INV_X1 is not a flop" in done.stderr


# ------------------------------------------------------------------------------------------------
# Deck and ngspice output
# ------------------------------------------------------------------------------------------------
def test_deck_writes_the_state_as_char_does(tmp_path):
    ports = ["CLK", "D", "Q", "VDD", "VSS"]
    state = leakage.State(1, 0, 1)
    text = leakage.deck("HLRFF_X1", ports, PINS, TYP, state, tmp_path / "header.spice", tmp_path / "cell.spice")
    lines = [" ".join(line.split()) for line in text.splitlines()]
    assert lines[0] == "HLRFF_X1 leakage at typ, CLK&!D&Q"
    # CLK rises at 0.2 ns and stays high, and D falls from the stored 1 at 1.1 ns
    assert "vclk clk 0 pwl(0n 0 0.2n 0 0.23n 1.2)" in lines
    assert "vd d 0 pwl(0n 1.2 1.1n 1.2 1.13n 0)" in lines
    assert "xdut clk d q vdd vss HLRFF_X1" in lines and "cq q 0 1f" in lines
    assert ".option noinit klu method=gear reltol=1e-4" in lines
    assert ".tran 0.5n 500n 0 0.5n" in lines
    assert ".meas tran p_vdd avg par('-v(vdd)*i(vvdd)') from=400n to=500n" in lines
    assert ".meas tran p_clk avg par('-v(clk)*i(vclk)') from=400n to=500n" in lines
    assert ".meas tran q_end find v(q) at=500n" in lines
    low = " ".join(leakage.deck("HLRFF_X1", ports, PINS, TYP, leakage.State(0, 0, 0), tmp_path / "h",
                                tmp_path / "c").split())
    assert "vclk clk 0 pwl(0n 0 0.2n 0 0.23n 1.2 0.9n 1.2 0.93n 0)" in low and "vd d 0 pwl(0n 0)" in low


def test_ports_other_than_the_flops_stop():
    leakage.check_ports(["CLK", "D", "Q", "VDD", "VSS"], PINS, "case")
    with pytest.raises(leakage.CheckError, match="ports"):
        leakage.check_ports(["CLK", "D", "Q", "RN", "VDD", "VSS"], PINS, "case")


def test_measures_of_an_ngspice_output_sample():
    found = leakage.read_measures((CASES / "run.txt").read_text(), PINS, "case")
    assert found == {"p_vdd": 1.459503e-09, "p_clk": 4.022762e-11, "p_d": 0.0, "q_end": 5.370762e-08}


@pytest.mark.parametrize("name, says", [
    ("missing_measure.txt", "0 lines of the measure p_clk"),
    ("garbled_measure.txt", "garbled measure p_d"),
    ("clipped_window.txt", "spans 400 to 461.2 ns"),
])
def test_missing_garbled_or_clipped_measures_stop(name, says):
    with pytest.raises(leakage.CheckError, match=re.escape(says)):
        leakage.read_measures((CASES / name).read_text(), PINS, "case")


@pytest.mark.parametrize("body, says", [
    ("echo 'Error: unknown model sg13_lv_nmos'", "ngspice: Error: unknown model"),
    (f"cat {CASES / 'run.txt'}; echo 'doAnalyses: TRAN:  Timestep too small'", "Timestep too small"),
    ("exit 3", "exit 3"),
    ("exec sleep 30", "no answer for 1 s"),
])
def test_failed_or_hung_ngspice_stops(tmp_path, monkeypatch, body, says):
    monkeypatch.setattr(leakage, "NGSPICE_LIMIT", 1)
    env = stub_ngspice(tmp_path / "bin", body)
    with pytest.raises(leakage.CheckError, match=re.escape(says)):
        leakage.run_spice(tmp_path / "run", "* deck\n", env, "HLRFF_X1 typ CLK&!D&!Q")


def test_no_ngspice_on_path_stops(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    with pytest.raises(leakage.CheckError, match="not on PATH"):
        leakage.run_spice(tmp_path / "run", "* deck\n", env, "HLRFF_X1 typ CLK&!D&!Q")


def test_a_missing_measure_exits_2_naming_corner_and_state(tmp_path):
    lib = typ_library(tmp_path / "lib", CASES / "good.lib")
    env = stub_ngspice(tmp_path / "bin", f"cat {CASES / 'missing_measure.txt'}")
    status, out = check("--corner", "typ", "--lib-dir", lib, "--netlist", CASES / "HLRFF_X1_ports.spice",
                        "--jobs", "2", out=tmp_path / "out", env=env)
    assert status == 2 and re.search(r"HLRFF_X1 typ \S+: 0 lines of the measure p_clk", out), out


# ------------------------------------------------------------------------------------------------
# The real check at typ
# ------------------------------------------------------------------------------------------------
def liberty(values):
    """a Liberty of HLRFF_X1's eight states alone, in pW"""
    lines = ["library (leakage_case) {", '  leakage_power_unit : "1pW";', "  cell (HLRFF_X1) {"]
    for when, value in values.items():
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {value:.6g};", "    }"]
    return "\n".join(lines + ["  }", "}"]) + "\n"


def table_rows(out):
    found = re.findall(r"^leakage_check: typ\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$", out, re.MULTILINE)
    return {when: (float(lib), float(transient), verdict) for when, lib, transient, _, verdict in found}


def test_real_transients_at_typ_fail_a_wrong_liberty_and_pass_a_right_one(tmp_path, extracted):
    states = [state.when(PINS) for state in leakage.STATES]

    # every state at 1 pW
    folder = tmp_path / "wrong"
    folder.mkdir()
    (folder / TYP_LIBRARY).write_text(liberty({when: 1.0 for when in states}))
    status, out = check("--corner", "typ", "--lib-dir", folder, "--netlist", extracted, "--jobs", "4",
                        out=tmp_path / "out_wrong")
    rows = table_rows(out)
    assert status == 1 and sorted(rows) == sorted(states), out
    assert all(verdict == "FAIL" for _, _, verdict in rows.values()), out
    assert len(re.findall(r"^leakage_check: FAIL HLRFF_X1 typ ", out, re.MULTILINE)) == 8, out
    assert re.search(r"^leakage_check: HLRFF_X1: 0 of 8 states within 30%", out, re.MULTILINE), out

    # each state within 30% of its transient, above and below
    transients = {when: transient for when, (_, transient, _) in rows.items()}
    folder = tmp_path / "right"
    folder.mkdir()
    (folder / TYP_LIBRARY).write_text(liberty({when: transients[when] * (1.25 if k % 2 else 0.75)
                                               for k, when in enumerate(states)}))
    status, out = check("--corner", "typ", "--lib-dir", folder, "--netlist", extracted, "--jobs", "4",
                        out=tmp_path / "out_right")
    assert status == 0 and "HLRFF_X1: 8 of 8 states within 30%" in out, out
    assert {when: transient for when, (_, transient, _) in table_rows(out).items()} == transients
