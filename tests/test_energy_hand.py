# ------------------------------------------------------------------------------------------------
# test_energy_hand.py: tests of the energy bench's hand check
# ------------------------------------------------------------------------------------------------

import importlib.util
import subprocess
import sys

import pytest

from conftest import REPO

SCRIPT = REPO / "scripts" / "energy_hand.py"
CASES = REPO / "tests" / "cases" / "energy"


def load_script():
    sys.path.insert(0, str(REPO / "scripts"))
    spec = importlib.util.spec_from_file_location("energy_hand", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


energy_hand = load_script()


def check(tmp_path, netlist, report, seu="cells/HLRFF_X1.seu"):
    done = subprocess.run([sys.executable, str(SCRIPT), "--report", str(report), "--netlist", str(netlist),
                           "--seu", str(seu)], cwd=REPO, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


# ------------------------------------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------------------------------------
def test_bound_just_inside_and_just_past_each_side():
    factor = energy_hand.FACTOR
    assert energy_hand.judge(100.0 * factor * 0.9999, 100.0)
    assert not energy_hand.judge(100.0 * factor * 1.0001, 100.0)
    assert energy_hand.judge(100.0 / factor * 1.0001, 100.0)
    assert not energy_hand.judge(100.0 / factor * 0.9999, 100.0)


def test_a_factor_of_two_either_way_fails():
    assert not energy_hand.judge(200.0, 100.0)
    assert not energy_hand.judge(50.0, 100.0)


def test_a_hand_sum_of_zero_stops():
    with pytest.raises(energy_hand.HandError, match="not positive"):
        energy_hand.judge(100.0, 0.0)


# ------------------------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("report, says", [("report_missing.txt", "report missing"),
                                          ("report_garbled.txt", "cannot read"),
                                          ("report_garbled_value.txt", "garbled value"),
                                          ("report_no_idle.txt", "no hlrff_idle_fj")])
def test_missing_or_garbled_report_stops(tmp_path, extracted, report, says):
    status, out = check(tmp_path, extracted, CASES / report)
    assert status == 2 and says in out, out


def test_a_clock_net_the_extraction_lacks_stops(tmp_path, extracted):
    status, out = check(tmp_path, extracted, CASES / "report_good.txt", CASES / "HLRFF_X1_misspelt_clock.seu")
    assert status == 2 and "CKP3" in out, out


def test_missing_netlist_stops(tmp_path):
    status, out = check(tmp_path, tmp_path / "none.spice", CASES / "report_good.txt")
    assert status == 2 and "netlist missing" in out, out


# ------------------------------------------------------------------------------------------------
# On the extraction
# ------------------------------------------------------------------------------------------------
def test_the_benchs_figure_passes_and_double_or_half_of_it_fails(tmp_path, extracted):
    status, out = check(tmp_path, extracted, CASES / "report_good.txt")
    assert status == 0 and "PASS" in out, out
    for scale in (2.0, 0.5):
        report = tmp_path / f"report_{scale}.txt"
        report.write_text(f"hlrff_idle_fj = {128.593 * scale}\n")
        status, out = check(tmp_path, extracted, report)
        assert status == 1 and "FAIL" in out, out
