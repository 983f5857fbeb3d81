# ------------------------------------------------------------------------------------------------
# test_keeper_charge.py: tests of the keeper loop's critical-charge check
# ------------------------------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "keeper_charge.py"
CASES = REPO / "tests" / "cases" / "keeper_charge"
SCHEMATIC = REPO / "cells" / "HLRFF_X1.cdl"
QMAX = 200.0


def load_script():
    spec = importlib.util.spec_from_file_location("keeper_charge", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


charge = load_script()


def check(*args, out):
    """Run keeper_charge.py and return its exit status and output."""
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args), "--out", str(out)],
                          cwd=REPO, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def decided(stored, critical_fc):
    return charge.Search(stored, critical_fc - QMAX / 4096, critical_fc, halvings=12)


def measures(stored, hold, back):
    """The bench's measures with one flip-flop's pair set and the other's at its rail."""
    values = {"q1_hold_min": 1.0, "q1_back_min": 1.0, "q0_hold_max": 0.0, "q0_back_max": 0.0}
    values.update(dict(zip(charge.MEASURES[stored], (hold, back))))
    return values


# ------------------------------------------------------------------------------------------------
# Verdict at the band's ends
# ------------------------------------------------------------------------------------------------
# The least critical charge is 20 fC, so half of it is 10 fC and the band 9 to 11 fC.
def test_q_hit_at_both_ends_of_the_band_passes():
    searches = [decided(1, 20.0), decided(0, 30.0)]
    for q_hit in (9.0, 10.0, 11.0):
        passed, lines = charge.judge(searches, q_hit, QMAX)
        assert passed, lines


def test_q_hit_just_past_either_end_of_the_band_fails():
    searches = [decided(1, 20.0), decided(0, 30.0)]
    for q_hit in (9.0 * (1 - 1e-9), 11.0 * (1 + 1e-9)):
        passed, lines = charge.judge(searches, q_hit, QMAX)
        assert not passed
        assert "lies outside the band" in lines[-1]


def test_least_is_taken_with_unequal_charges_in_both_orders():
    for searches, weakest in (([decided(1, 12.0), decided(0, 30.0)], 1), ([decided(1, 30.0), decided(0, 12.0)], 0)):
        for order in (searches, searches[::-1]):
            passed, lines = charge.judge(order, 6.0, QMAX)
            assert passed, lines
            assert f"least 12.000 fC (stored {weakest})" in lines[-2]
            assert not charge.judge(order, 15.0, QMAX)[0]


def test_held_at_qmax_is_undecided():
    passed, lines = charge.judge([charge.Search(1, held_at_qmax=True), decided(0, 30.0)], 15.0, QMAX)
    assert not passed
    assert "stored 1: held at seu_qmax_fc = 200 fC, so its critical charge is undecided" in lines


def test_value_lost_before_the_disturbance_fails():
    passed, lines = charge.judge([decided(1, 30.0), charge.Search(0, lost_before=True)], 15.0, QMAX)
    assert not passed
    assert any(line.startswith("stored 0: Q left its band before the disturbance") for line in lines)


# ------------------------------------------------------------------------------------------------
# Held or upset at the bench's 10% band
# ------------------------------------------------------------------------------------------------
def test_held_needs_hold_and_back_within_the_band():
    vdd = 1.0
    assert charge.held(1, measures(1, 0.9 + 1e-6, 0.9 + 1e-6), vdd)
    assert not charge.held(1, measures(1, 0.9 + 1e-6, 0.9), vdd)
    assert not charge.held(1, measures(1, 0.9, 1.0), vdd)
    assert charge.held(0, measures(0, 0.1 - 1e-6, 0.1 - 1e-6), vdd)
    assert not charge.held(0, measures(0, 0.1 - 1e-6, 0.1), vdd)
    assert not charge.held(0, measures(0, 0.1, 0.0), vdd)


def test_the_other_flip_flop_does_not_count():
    assert charge.held(1, {"q1_hold_min": 1.0, "q1_back_min": 1.0, "q0_hold_max": 1.0, "q0_back_max": 1.0}, 1.0)
    assert charge.held(0, {"q1_hold_min": 0.0, "q1_back_min": 0.0, "q0_hold_max": 0.0, "q0_back_max": 0.0}, 1.0)


# ------------------------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------------------------
def test_bisection_on_a_stub_lands_within_its_resolution():
    resolution = QMAX / 2 ** charge.HALVINGS
    for threshold in (0.03, 7.3, 12.84, 199.99):
        charges = []
        lo, hi = charge.bisect(lambda q: charges.append(q) or q >= threshold, QMAX)
        assert len(charges) == charge.HALVINGS
        assert lo < threshold <= hi
        assert hi - lo == pytest.approx(resolution)


def test_search_on_a_stub_bench_finds_each_stored_value():
    thresholds = {1: 12.84, 0: 31.5}

    def run(folder, charge_fc):
        return {"q1_hold_min": 1.0, "q1_back_min": 1.0 if charge_fc < thresholds[1] else 0.5,
                "q0_hold_max": 0.0, "q0_back_max": 0.0 if charge_fc < thresholds[0] else 0.5}

    at_qmax = run("qmax", QMAX)
    for stored, threshold in thresholds.items():
        found = charge.search(run, stored, QMAX, at_qmax, 1.0)
        assert found.halvings == charge.HALVINGS
        assert found.lo_fc < threshold <= found.hi_fc <= threshold + QMAX / 2 ** charge.HALVINGS


def test_search_held_at_qmax_runs_no_halving():
    found = charge.search(lambda *_: pytest.fail("a halving ran"), 1, QMAX, measures(1, 1.0, 1.0), 1.0)
    assert found.held_at_qmax and found.halvings == 0


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------
def test_deck_cuts_the_hold_and_sets_the_charge_on_the_bench_itself(tmp_path):
    bench = REPO / "benches" / "hiz_hold.sp"
    corner = charge.drift.Corner("ss", 1.08, 125.0, {"seu_qmax_fc": 200})
    driver = REPO / "cells" / "INV_X1.cdl"
    lines = charge.charge_deck(bench, SCHEMATIC, driver, Path("models.lib"), corner, 7.5)
    assert lines.count(".param hold_ns = 20") == 1 and lines.count(".param q_hit_fc = 7.5") == 1
    assert not any(line.startswith((".param hold_ns ", ".param q_hit_fc ")) for line in lines if "=" in line
                   and line not in (".param hold_ns = 20", ".param q_hit_fc = 7.5"))
    assert f".include {driver}" in lines and f".include {SCHEMATIC}" in lines
    own = bench.read_text().splitlines()
    for measure in [line for line in own if line.startswith("meas ")] + [".tran 0.1n {end_ns * 1n}"]:
        assert measure in lines


# ------------------------------------------------------------------------------------------------
# Inputs that stop the check
# ------------------------------------------------------------------------------------------------
def test_bench_without_the_disturbance_fails_with_a_message(tmp_path):
    status, output = check("--bench", CASES / "no_hit.sp", out=tmp_path / "out")
    assert status == 2
    assert "keeper_charge: FAIL" in output and "no_hit.sp: 0 lines set q_hit_fc, not one" in output


def test_bench_without_the_hold_fails_with_a_message(tmp_path):
    status, output = check("--bench", CASES / "no_hold.sp", out=tmp_path / "out")
    assert status == 2
    assert "no_hold.sp: 0 lines set hold_ns, not one" in output


def test_garbled_disturbance_fails_with_a_message(tmp_path):
    status, output = check("--bench", CASES / "hit_garbled.sp", out=tmp_path / "out")
    assert status == 2
    assert "hit_garbled.sp:7: q_hit_fc is not a plain positive number of fC: '= 6,42'" in output


def test_garbled_hold_fails_with_a_message(tmp_path):
    status, output = check("--bench", CASES / "hold_garbled.sp", out=tmp_path / "out")
    assert status == 2
    assert "hold_garbled.sp:5: hold_ns is not a plain positive number of ns: '= 12OO'" in output


def test_missing_netlist_fails_with_a_message(tmp_path):
    status, output = check("--netlist", tmp_path / "absent.spice", out=tmp_path / "out")
    assert status == 2
    assert "absent.spice: netlist missing" in output


def test_missing_driver_netlist_fails_with_a_message(tmp_path):
    status, output = check("--netlist", SCHEMATIC, "--driver", tmp_path / "absent.spice", out=tmp_path / "out")
    assert status == 2
    assert "absent.spice: driver netlist missing" in output


def test_missing_limits_fails_with_a_message(tmp_path):
    status, output = check("--limits", tmp_path / "absent.toml", out=tmp_path / "out")
    assert status == 2
    assert "absent.toml: limits file missing" in output


def test_log_without_a_measure_fails_with_a_message():
    log = (CASES / "no_back.txt").read_text()
    with pytest.raises(charge.DriftError, match="no q0_back_max line"):
        charge.read_measures(log, CASES / "no_back.txt")
