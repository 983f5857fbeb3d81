# ------------------------------------------------------------------------------------------------
# test_dynamic_hold.py: tests of the dynamic-hold study
# ------------------------------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from hand import node_capacitance

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "dynamic_hold.py"
CASES = REPO / "tests" / "cases" / "dynamic_hold"
SCHEMATIC = REPO / "cells" / "HLRFF_X1.cdl"
DRIVER_SCHEMATIC = REPO / "cells" / "INV_X1.cdl"


def load_script():
    spec = importlib.util.spec_from_file_location("dynamic_hold", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


hold = load_script()
FF = hold.CORNERS[0]
SS = hold.CORNERS[1]


def study(*args, out, env=None):
    """Run dynamic_hold.py and return its exit status and output."""
    done = subprocess.run([sys.executable, str(SCRIPT), "HLRFF_X1", *map(str, args), "--out", str(out)],
                          cwd=REPO, capture_output=True, text=True, timeout=300, env=env)
    return done.returncode, done.stdout + done.stderr


def fake_ngspice(tmp_path, mode):
    """PATH and environment under which ngspice is tests/cases/dynamic_hold/fake_ngspice.py."""
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
    fake.chmod(0o755)
    env = dict(os.environ)
    env["PATH"] = f"{folder}{os.pathsep}{env['PATH']}"
    env["FAKE_NGSPICE"] = mode
    return env


# ------------------------------------------------------------------------------------------------
# Least and Longer
# ------------------------------------------------------------------------------------------------
def test_least_with_unequal_values_in_both_orders():
    assert hold.least([3.2e-6, 1.1e-6]) == 1.1e-6
    assert hold.least([1.1e-6, 3.2e-6]) == 1.1e-6


def test_published_figure_is_the_least_over_stored_values_and_corners():
    def result(corner, phase, stored, q):
        return hold.Result(hold.Case(corner, phase, stored), {"q": q}, {}, {})

    rows = [result(FF, "clock_low", 1, 1.2e-6), result(FF, "clock_low", 0, 0.4e-6),
            result(SS, "clock_low", 1, 88e-6), result(SS, "clock_low", 0, 18e-6),
            result(FF, "clock_high", 0, 0.1e-6)]
    assert hold.published(rows, "clock_low") == 0.4e-6
    assert hold.published(rows[::-1], "clock_low") == 0.4e-6
    assert hold.published(rows, "clock_high") == 0.1e-6


def test_longer_than_limit_is_not_mistaken_for_a_number():
    limit = hold.Longer(1e-3)
    assert hold.least([limit, 2e-6]) == 2e-6
    assert hold.least([2e-6, limit]) == 2e-6
    assert hold.least([limit, limit]) == limit

    # text and back
    assert hold.time_text(limit) == "longer than 1000 us"
    assert hold.read_time("longer than 1000 us") == limit
    assert hold.read_time("0.4266") == pytest.approx(0.4266e-6)
    with pytest.raises(hold.HoldError, match="neither a time"):
        hold.read_time("longer than a while")

    # figures
    assert hold.figure_line("clock_low_max", limit) == "clock_low_max_us_over = 1000"
    assert hold.figure_line("clock_low_max", 0.4266e-6) == "clock_low_max_us = 0.4266"


def test_value_kept_to_the_limit_is_longer_not_zero():
    case = hold.Case(FF, "clock_low", 1)
    end = case.hold_start_ns * 1e-9 + hold.LIMIT_US * 1e-6
    times = [0.0, 1e-9, 5e-9, end]
    wave = {"time": times, **{node: [FF.vdd] * 4 for node in ["q", *hold.PHASES["clock_low"]]}}
    result = hold.judge(case, wave, "a synthetic wave")
    assert all(time == hold.Longer(hold.LIMIT_US * 1e-6) for time in result.times.values())


def test_run_that_ends_before_the_limit_fails():
    case = hold.Case(FF, "clock_low", 1)
    times = [0.0, 1e-9, 5e-9, 10e-6]
    wave = {"time": times, **{node: [FF.vdd] * 4 for node in ["q", *hold.PHASES["clock_low"]]}}
    with pytest.raises(hold.HoldError, match="before the limit"):
        hold.judge(case, wave, "a short wave")


# ------------------------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------------------------
def test_missing_netlist_fails_with_a_message(tmp_path):
    status, output = study("--netlist", tmp_path / "absent.spice", out=tmp_path / "out")
    assert status != 0
    assert "FAIL HLRFF_X1" in output and "absent.spice: netlist missing" in output


def test_netlist_without_the_cell_fails_with_a_message(tmp_path):
    status, output = study("--netlist", CASES / "no_cell.spice", out=tmp_path / "out")
    assert status != 0
    assert "no_cell.spice: no .subckt HLRFF_X1" in output


def test_missing_driver_netlist_fails_with_a_message(tmp_path):
    status, output = study("--netlist", SCHEMATIC, "--driver", tmp_path / "absent.spice", out=tmp_path / "out")
    assert status == 2
    assert "FAIL HLRFF_X1" in output and "absent.spice: driver netlist missing" in output


def test_driver_netlist_without_inv_x1_fails_with_a_message(tmp_path):
    status, output = study("--netlist", SCHEMATIC, "--driver", SCHEMATIC, out=tmp_path / "out")
    assert status == 2
    assert "HLRFF_X1.cdl: no .subckt INV_X1" in output


def test_deck_drives_d_and_clk_through_inv_x1(tmp_path):
    bench = hold.open_bench("HLRFF_X1", SCHEMATIC, tmp_path, DRIVER_SCHEMATIC)
    for phase in hold.PHASES:
        lines = hold.deck(bench, hold.Case(SS, phase, 1), tmp_path / "wave.txt")
        sources = [line.split()[:3] for line in lines if line[:1].upper() == "V"]
        assert ["Vclk_in", "clk_in", "0"] in sources and ["Vd_in", "d_in", "0"] in sources
        assert not any(node in ("clk", "d") for _, node, _ in sources)
        assert "Xclk    clk_in clk vdd vss INV_X1" in lines and "Xd      d_in   d   vdd vss INV_X1" in lines
        assert f".include {DRIVER_SCHEMATIC}" in lines

        # stored 1: the pins start at D high and CLK low, so the inputs start low and high
        data = next(line for line in lines if line.startswith("Vd_in"))
        clock = next(line for line in lines if line.startswith("Vclk_in"))
        assert data.split("PWL(")[1].split()[1] == "0" and clock.split("PWL(")[1].split()[1] == f"{SS.vdd:g}"


def test_garbled_waveform_fails_with_a_message():
    vectors = ["vq", "xdut.n1", "xdut.n2", "xdut.n3", "xdut.n4"]
    with pytest.raises(hold.HoldError, match="garbled row '2.0000000e-11"):
        hold.read_wave(CASES / "garbled_wave.txt", vectors)


def test_garbled_ngspice_output_fails_the_study(tmp_path):
    env = fake_ngspice(tmp_path, "garbled")
    status, output = study("--netlist", SCHEMATIC, "--driver", DRIVER_SCHEMATIC, out=tmp_path / "out", env=env)
    assert status != 0
    assert "garbled row" in output
    assert not (tmp_path / "out" / "HLRFF_X1.csv").exists()


def test_failed_ngspice_run_fails_the_study(tmp_path):
    env = fake_ngspice(tmp_path, "error")
    status, output = study("--netlist", SCHEMATIC, "--driver", DRIVER_SCHEMATIC, out=tmp_path / "out", env=env)
    assert status != 0
    assert "ngspice failed (exit 1): Error: fake ngspice could not run the deck" in output


# ------------------------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------------------------
# N1 at ff 1.32 V 125 C, clock high, stored 1, D low from its INV_X1. N1 leaks towards DA,
# which follows D, and
#   t = C (V_start - VDD/2) / I
# C    every capacitor on n1 in the extracted netlist, and for each device on n1 an estimate from
#      the kit's typical figures in sg13g2_moslv_parm.lib. A diffusion on n1 adds its junction at
#      zero bias (cjorbot A + cjorsti P) and its gate overlap (Cox W lov). A gate on n1 adds
#      Cox W L for an NMOS, which is on through the swing, and two overlaps for a PMOS, which is
#      off for most of it.
# V    N1 SETTLE into the hold, read from the run. The fall of DA couples about 0.2 V out of N1
#      through the DA to N1 wiring, so the swing is less than half the supply.
# I    the current that sources holding N1..N4 at the middle of the swing feed into N1, from an
#      .op with CLK high and D low, each an ideal source at the rail where its driver stands.
def leakage(bench, corner, netlist, volts, folder):
    """Current N1 leaks with N1..N4 held at volts, in A, from tests/cases/dynamic_hold/leakage.sp."""
    text = (CASES / "leakage.sp").read_text()
    text = text.replace(".include HEADER", f".include {hold.header(bench, corner)}")
    text = text.replace(".include NETLIST", f".include {netlist.resolve()}")
    text = text.replace(".param held = 0", f".param held = {volts:.4f}")
    log = hold.run_spice(text.splitlines(), folder, bench.spice_env, "leakage .op")
    found = re.search(r"i\(vn1\)\s*=\s*(\S+)", log)
    assert found, f"no i(vn1) in {folder / 'run.log'}"
    return -float(found.group(1))


def test_drift_of_n1_matches_the_hand_calculation(tmp_path, extracted, driver):
    bench = hold.open_bench("HLRFF_X1", extracted, tmp_path, driver)
    case = hold.Case(FF, "clock_high", 1)
    result = hold.measure(bench, case)
    measured = result.times["n1"]
    assert not isinstance(measured, hold.Longer), "N1 kept its value to the limit"

    # hand calculation
    wiring, devices = node_capacitance(extracted, "n1", "sg13_lv_nmos")
    start = result.start["n1"]
    middle = (start + FF.vdd / 2) / 2
    current = leakage(bench, FF, extracted, middle, tmp_path / "leakage")
    # revision B's master holds the complement of D, so N1 may start low and leak up
    assert current * (start - FF.vdd / 2) > 0, "N1 does not leak towards DA"
    by_hand = (wiring + devices) * (start - FF.vdd / 2) / current
    print(f"n1: C {wiring * 1e15:.3f} fF wiring + {devices * 1e15:.3f} fF devices, "
          f"{start:.3f} V to {FF.vdd / 2:.3f} V, I {current * 1e9:.3f} nA at {middle:.3f} V, "
          f"{by_hand * 1e6:.3f} us by hand, {measured * 1e6:.3f} us measured")

    # a factor of 2 either way fails
    assert 2 / 3 < measured / by_hand < 3 / 2
