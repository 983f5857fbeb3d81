# ------------------------------------------------------------------------------------------------
# test_slow_clock.py: tests of the setup and hold run over every CLK slew
# ------------------------------------------------------------------------------------------------

import importlib.util
import subprocess
import sys

import pytest

from conftest import REPO

SCRIPT = REPO / "scripts" / "slow_clock.py"


def load_script():
    sys.path.insert(0, str(REPO / "scripts"))
    spec = importlib.util.spec_from_file_location("slow_clock", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


slow_clock = load_script()


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=REPO, capture_output=True,
                          text=True, timeout=120)


@pytest.mark.parametrize("values", [(0.1754, 0.0684), (0.0684, 0.1754)])
def test_greatest_hold_with_unequal_values_in_both_orders(values):
    rows = [("hold", "slow", "fall", 1.263, values[0]), ("hold", "typ", "fall", 0.6408, values[1]),
            ("setup", "slow", "rise", 0.0186, 0.209)]
    assert slow_clock.greatest(rows, "hold")[4] == max(values)
    assert slow_clock.greatest(rows, "setup")[4] == 0.209


def test_no_figure_of_a_kind_stops():
    with pytest.raises(slow_clock.CharError, match="no hold figures"):
        slow_clock.greatest([("setup", "typ", "rise", 0.0186, 0.1)], "hold")


def test_a_missing_netlist_stops(tmp_path):
    done = run("HLRFF_X1", "--netlist", tmp_path / "none.spice", "--out", tmp_path / "out")
    assert done.returncode == 2 and "netlist missing" in done.stderr, done.stderr


def test_a_cell_that_is_no_flop_stops(tmp_path):
    done = run("INV_X1", "--out", tmp_path / "out")
    assert done.returncode == 2 and "not a flop" in done.stderr, done.stderr
