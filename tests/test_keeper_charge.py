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


RAILS = {"qs1_hold_min": 1.0, "q1_hold_max": 0.0, "qs1_back_min": 1.0, "q1_back_max": 0.0,
         "qs0_hold_max": 0.0, "q0_hold_min": 1.0, "qs0_back_max": 0.0, "q0_back_min": 1.0}


def measures(stored, hold, back, port=None):
    """The bench's measures with one flip-flop's QS and Q set, Q as QS's complement (on a 1 V
    supply) unless given, and the other flip-flop's at its rail."""
    port = (1.0 - hold, 1.0 - back) if port is None else port
    values = dict(RAILS)
    roles = charge.MEASURES[stored]
    values.update({roles["hold"][0]: hold, roles["back"][0]: back})
    values.update({roles["hold"][1]: port[0], roles["back"][1]: port[1]})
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
    assert any(line.startswith("stored 0: QS or Q left its band before the disturbance") for line in lines)


def test_least_over_points_names_its_point_in_both_orders():
    searches = [charge.Search(1, 12.0 - QMAX / 4096, 12.0, halvings=12, point="slow, 125 C"),
                charge.Search(1, 14.0 - QMAX / 4096, 14.0, halvings=12, point="typ, 25 C")]
    for order in (searches, searches[::-1]):
        passed, lines = charge.judge(order, 6.0, QMAX)
        assert passed, lines
        assert "least 12.000 fC (slow, 125 C, stored 1)" in lines[-2]
        assert "typ, 25 C, stored 1: critical charge 13.951 to 14.000 fC after 12 halvings" in lines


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


def test_the_port_must_be_the_storage_nets_complement():
    vdd = 1.0
    assert charge.held(1, measures(1, 1.0, 1.0, port=(0.1 - 1e-6, 0.0)), vdd)
    assert not charge.held(1, measures(1, 1.0, 1.0, port=(0.1, 0.0)), vdd)
    assert not charge.held(1, measures(1, 1.0, 1.0, port=(0.0, 0.1)), vdd)
    assert charge.held(0, measures(0, 0.0, 0.0, port=(0.9 + 1e-6, 1.0)), vdd)
    assert not charge.held(0, measures(0, 0.0, 0.0, port=(0.9, 1.0)), vdd)
    assert not charge.held(0, measures(0, 0.0, 0.0, port=(1.0, 0.9)), vdd)
    # a port that follows QS instead of its complement fails
    assert not charge.held(1, measures(1, 1.0, 1.0, port=(1.0, 1.0)), vdd)
    assert not charge.held_before(1, measures(1, 1.0, 1.0, port=(0.1, 0.0)), vdd)
    assert charge.held_before(1, measures(1, 1.0, 0.0, port=(0.0, 1.0)), vdd)


def test_the_other_flip_flop_does_not_count():
    other = {name: 1.0 - value for name, value in RAILS.items()}
    assert charge.held(1, {**other, **{name: RAILS[name] for name in RAILS if name.startswith(("qs1", "q1"))}}, 1.0)
    assert charge.held(0, {**other, **{name: RAILS[name] for name in RAILS if name.startswith(("qs0", "q0"))}}, 1.0)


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
        one = measures(1, 1.0, 1.0 if charge_fc < thresholds[1] else 0.5)
        zero = measures(0, 0.0, 0.0 if charge_fc < thresholds[0] else 0.5)
        return {**one, **{name: zero[name] for name in RAILS if name.startswith(("qs0", "q0"))}}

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


def test_timeline_deck_runs_the_bench_as_it_stands(tmp_path):
    bench = REPO / "benches" / "hiz_hold.sp"
    corner = charge.drift.Corner("ss", 1.08, 125.0, {"seu_qmax_fc": 200})
    driver = REPO / "cells" / "INV_X1.cdl"
    lines = charge.timeline_deck(bench, SCHEMATIC, driver, Path("models.lib"), corner)
    own = bench.read_text().splitlines()
    for line in own:
        if line.startswith((".param hold_ns", ".param q_hit_fc", ".tran")):
            assert lines.count(line) == 1, line
    wrdata = next(line for line in lines if line.startswith("wrdata "))
    for nets in charge.NETS.values():
        assert all(f"v({net})" in wrdata.split() for net in nets.values())


# ------------------------------------------------------------------------------------------------
# Return and settling
# ------------------------------------------------------------------------------------------------
TIMES = [0.0, 1.0, 2.0, 3.0, 4.0]


def test_return_is_the_last_entry_into_the_band():
    # out of the band, back, out again and back between 3 and 4
    assert charge.returned(TIMES, [1.0, 0.5, 0.95, 0.85, 1.0], 1.0, 1, 0.5) == pytest.approx(3 + 1 / 3)
    assert charge.returned(TIMES, [0.0, 0.5, 0.05, 0.15, 0.0], 1.0, 0, 0.5) == pytest.approx(3 + 1 / 3)


def test_a_net_that_never_left_its_band_returns_at_once():
    assert charge.returned(TIMES, [1.0] * 5, 1.0, 1, 0.5) == 0.5
    assert charge.returned(TIMES, [0.0] * 5, 1.0, 0, 0.5) == 0.5


def test_a_net_at_the_band_edge_at_the_end_has_not_returned():
    assert charge.returned(TIMES, [1.0, 0.5, 0.8, 0.85, 0.9], 1.0, 1, 0.5) is None
    assert charge.returned(TIMES, [1.0, 0.5, 0.8, 0.85, 0.9 + 1e-9], 1.0, 1, 0.5) == pytest.approx(4.0)
    assert charge.returned(TIMES, [0.0, 0.5, 0.2, 0.15, 0.1], 1.0, 0, 0.5) is None


def test_settling_is_judged_at_the_rail_nearest_at_the_stop():
    rising = [0.0, 0.5, 0.99, 0.985, 0.95]
    assert charge.settled(TIMES, rising, 1.0, 3.0) == pytest.approx(1 + 0.48 / 0.49)
    assert charge.settled(TIMES, rising, 1.0, 4.0) is None
    assert charge.settled(TIMES, [1.0, 0.5, 0.01, 0.015, 0.05], 1.0, 3.0) == pytest.approx(1 + 0.48 / 0.49)
    assert charge.settled(TIMES, rising, 1.0, -1.0) is None


def test_timeline_without_a_net_fails_with_a_message():
    wave = {"time": TIMES, **{f"v({net})": [0.0] * 5 for nets in charge.NETS.values() for net in nets.values()}}
    del wave["v(xzero.m)"]
    with pytest.raises(charge.DriftError, match=r"timeline.txt: no v\(xzero.m\)"):
        charge.timelines(wave, 2.0, 3.0, 3.5, 1.0, "typ, 25 C", Path("timeline.txt"))


def test_garbled_timeline_wave_fails_with_a_message():
    with pytest.raises(charge.DriftError, match="garbled row '2.0000000e-11"):
        charge.drift.read_wave(CASES / "garbled_timeline.txt")


# ------------------------------------------------------------------------------------------------
# Verdict on the return and the timeline
# ------------------------------------------------------------------------------------------------
# The slowest return is 0.5 ns, so back_ns is 1.25 ns and its band 1.125 to 1.375 ns. D flips at
# 3 ns and the forcing is at 4.5 ns.
def timeline(point="slow, 125 C", stored=1, clocks=(2.5, 2.5), inputs=(3.1, 3.5), back=(0.5, 0.0)):
    return charge.Timeline(point, stored, dict(zip(charge.CLOCKS + charge.INPUTS, clocks + inputs)),
                           dict(zip(charge.OUTPUTS, back)))


def test_back_at_both_ends_of_the_band_passes():
    for back_ns in (1.125, 1.25, 1.375):
        passed, lines = charge.judge_timeline([timeline(), timeline(stored=0, back=(0.25, 0.0))], back_ns, 3.0, 4.5)
        assert passed, lines


def test_back_just_past_either_end_of_the_band_fails():
    for back_ns in (1.125 * (1 - 1e-9), 1.375 * (1 + 1e-9)):
        passed, lines = charge.judge_timeline([timeline()], back_ns, 3.0, 4.5)
        assert not passed
        assert "back_ns = " in lines[-3] and "lies outside the band" in lines[-3]


def test_slowest_return_is_taken_with_unequal_returns_in_both_orders():
    rows = [timeline("typ, 25 C", back=(0.25, 0.0)), timeline("slow, 125 C", 0, back=(0.1, 0.5))]
    for order in (rows, rows[::-1]):
        passed, lines = charge.judge_timeline(order, 1.25, 3.0, 4.5)
        assert passed, lines
        assert "slowest return 0.500 ns (slow, 125 C, stored 0, Q)" in lines[-4]


def test_clocks_settled_at_the_flip_of_d_fail():
    assert charge.judge_timeline([timeline(clocks=(2.5, 3.0 - 1e-9))], 1.25, 3.0, 4.5)[0]
    passed, lines = charge.judge_timeline([timeline(clocks=(2.5, 3.0))], 1.25, 3.0, 4.5)
    assert not passed
    assert "clocks settled by 3.000 ns (slow, 125 C, stored 1, CKP), not before D flips" in lines[-2]


def test_d_and_m_settled_at_the_forcing_fail_in_both_orders():
    rows = [timeline(inputs=(3.1, 4.5)), timeline("fast, -40 C", inputs=(3.0, 3.2))]
    for order in (rows, rows[::-1]):
        passed, lines = charge.judge_timeline(order, 1.25, 3.0, 4.5)
        assert not passed
        assert "D and M settled by 4.500 ns (slow, 125 C, stored 1, M), not before the forcing" in lines[-1]


def test_a_net_never_settled_or_never_back_fails():
    passed, lines = charge.judge_timeline([timeline(inputs=(3.1, None))], 1.25, 3.0, 4.5)
    assert not passed and "slow, 125 C, stored 1: M not settled by the time judged" in lines
    passed, lines = charge.judge_timeline([timeline(back=(None, 0.0))], 1.25, 3.0, 4.5)
    assert not passed and "slow, 125 C, stored 1: QS not back in the band at the end of the run" in lines


# ------------------------------------------------------------------------------------------------
# Inputs that stop the check
# ------------------------------------------------------------------------------------------------
def test_sweep_of_a_bench_without_its_return_fails_with_a_message(tmp_path):
    status, output = check("--sweep", "--bench", CASES / "no_back_ns.sp", out=tmp_path / "out")
    assert status == 2
    assert "keeper_charge: FAIL" in output and "no_back_ns.sp: 0 lines set back_ns, not one" in output
    assert not (tmp_path / "out").exists()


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


def test_netlist_without_the_nets_the_bench_names_fails_with_a_message(tmp_path):
    netlist = REPO / "tests" / "cases" / "keeper" / "port_keeper_tg.spice"
    for sweep in ((), ("--sweep",)):
        status, output = check("--netlist", netlist, *sweep, out=tmp_path / "out")
        assert status == 2
        assert "port_keeper_tg.spice: HLRFF_X1 has no inner net m qs" in output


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
    with pytest.raises(charge.DriftError, match="no q0_back_min line"):
        charge.read_measures(log, CASES / "no_back.txt")
