# ------------------------------------------------------------------------------------------------
# test_block_timing.py: clock period limits of the routed block
# ------------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "scripts"))

import block_timing as bt  # noqa: E402

OUTPUT = """\
block_timing: register_setup slack 98.980080 from ff_6/CLK to ff_6/D
block_timing: register_hold slack 0.682284 from ff_7/CLK to ff_7/D
block_timing: input_setup slack 98.872559 from EN_B to ff_4/D
block_timing: input_hold slack 0.181885 from SI to ff_0/D
block_timing: done
"""

LIMITS = {"high": 0.4448, "low": 0.3522}


def result(period, hold=0.5):
    return {"period": period, "hold_slack": hold, "from": "a", "to": "b"}


# ------------------------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------------------------
def test_the_least_period_is_the_probe_period_less_the_slack():
    parsed = bt.parse(OUTPUT, period=100.0)
    assert parsed["register"]["period"] == pytest.approx(1.01992)
    assert parsed["input"]["period"] == pytest.approx(1.127441)
    assert parsed["register"]["hold_slack"] == pytest.approx(0.682284)
    assert parsed["register"]["from"] == "ff_6/CLK"


def test_an_unfinished_or_short_run_fails():
    with pytest.raises(bt.TimingError, match="did not finish"):
        bt.parse(OUTPUT.replace("block_timing: done\n", ""))
    with pytest.raises(bt.TimingError, match="not \\["):
        bt.parse("\n".join(line for line in OUTPUT.splitlines() if "input_hold" not in line))


def test_the_dynamic_hold_limits_are_read_and_the_shorter_phase_bounds(tmp_path):
    path = tmp_path / "hold.txt"
    path.write_text("clock_high_max_us = 0.4448\nclock_low_max_us = 0.3522\nruns = 8\n")
    assert bt.dynamic_hold(path) == {"high": 0.4448, "low": 0.3522}
    lines, _ = bt.report({}, {"high": 0.4448, "low": 0.3522}, {})
    assert lines[0].startswith("longest period at half duty 0.704 us")
    lines, _ = bt.report({}, {"high": 0.3522, "low": 0.4448}, {})
    assert lines[0].startswith("longest period at half duty 0.704 us")


def test_a_dynamic_hold_file_without_a_phase_fails(tmp_path):
    path = tmp_path / "hold.txt"
    path.write_text("clock_high_max_us = 0.4448\n")
    with pytest.raises(bt.TimingError, match="clock_low_max_us"):
        bt.dynamic_hold(path)
    with pytest.raises(bt.TimingError, match="missing"):
        bt.dynamic_hold(tmp_path / "none.txt")


# ------------------------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------------------------
def test_a_hold_slack_just_below_zero_fails():
    bounds = {"typ": (0.5, 1.5)}
    _, passed = bt.report({"typ": {"register": result(1.0, 0.0), "input": result(1.0, 0.0)}}, LIMITS, bounds)
    assert passed
    lines, passed = bt.report({"typ": {"register": result(1.0), "input": result(1.0, -0.001)}}, LIMITS, bounds)
    assert not passed and "FAIL input hold at typ" in lines


def test_a_register_period_just_outside_the_hand_bounds_fails():
    bounds = {"typ": (0.5, 1.5)}
    for period, ok in ((0.5, True), (1.5, True), (0.499, False), (1.501, False)):
        _, passed = bt.report({"typ": {"register": result(period), "input": result(9.0)}}, LIMITS, bounds)
        assert passed is ok, period


# ------------------------------------------------------------------------------------------------
# Hand bounds
# ------------------------------------------------------------------------------------------------
# Typ Liberty of revision C, slower edge, at 18.6 ps and 1 fF: HLRFF_X1 CLK to Q 0.18844, INV_X1
# 0.0194651, CECG2_X1 A to Y 0.0576962, setup 0.0900879 at least, 0.3556892 ns in all.
def test_the_lower_hand_bound_is_the_sum_of_the_table_entries():
    low, high = bt.hand_bounds(REPO / "lib" / "ebret_typ_1p20V_25C.lib")
    assert low == pytest.approx(0.18844 + 0.0194651 + 0.0576962 + 0.0900879, abs=1e-6)
    assert low < high


# A listed miss (signoff/pending, plan:miss:block_timing_bound): revision C's output stage makes
# CLK to Q far more load-dependent, and the upper sum is 2.26 times the lower at typ.
@pytest.mark.xfail(strict=True, reason="listed miss: the hand bounds of revision C are 2.26 times apart at typ")
def test_the_hand_bounds_lie_within_a_factor_of_two():
    low, high = bt.hand_bounds(REPO / "lib" / "ebret_typ_1p20V_25C.lib")
    assert high < 2 * low


def test_a_library_without_the_arc_fails(tmp_path):
    text = (REPO / "lib" / "ebret_typ_1p20V_25C.lib").read_text()
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace("three_state_enable", "three_state_other"))
    with pytest.raises(bt.TimingError, match="three_state_enable"):
        bt.hand_bounds(broken)


def test_the_corners_follow_the_specification():
    found = bt.corners()
    assert list(found) == ["typ", "slow", "fast"]
    assert found["slow"].name == "ebret_slow_1p08V_125C.lib"


def test_a_corner_with_two_liberty_files_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "typ"\nlib = ["a.lib", "b.lib"]\n')
    with pytest.raises(bt.TimingError, match="corner typ needs one Liberty file"):
        bt.corners(config=config)
