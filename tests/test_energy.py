# ------------------------------------------------------------------------------------------------
# test_energy.py: tests of the energy bench
# ------------------------------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

from conftest import REPO

SCRIPT = REPO / "scripts" / "energy.py"
CASES = REPO / "tests" / "cases" / "energy"


def load_script():
    sys.path.insert(0, str(REPO / "scripts"))
    spec = importlib.util.spec_from_file_location("energy", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


energy = load_script()


def bench(script, *args):
    """The bench outside signoff; (exit status, standard output, standard error)."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(script), *map(str, args)], cwd=REPO, capture_output=True,
                          text=True, timeout=900, env=env)
    return done.returncode, done.stdout, done.stderr


def printed(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


# ------------------------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------------------------
def test_idle_patterns_hold_d_and_half_changes_every_second_cycle():
    assert set(energy.data_pattern("idle0")) == {0}
    assert set(energy.data_pattern("idle1")) == {1}
    half = energy.data_pattern("half")
    measured = range(energy.START, energy.START + energy.CYCLES)
    captures = sum(half[k] != half[k - 1] for k in measured)
    assert captures == energy.CYCLES // 2


def test_every_source_edge_lies_inside_the_window_or_before_it_and_off_its_ends():
    start, stop = energy.START * energy.PERIOD, (energy.START + energy.CYCLES) * energy.PERIOD
    for text in (energy.clock_source(1.2, energy.START + energy.CYCLES),
                 energy.data_source(energy.data_pattern("half"), 1.2)):
        times = [float(word[:-1]) for word in text.split()[0::2]]
        assert not any(t <= start < t + energy.EDGE or t <= stop < t + energy.EDGE for t in times[1:])


def test_half_moves_d_once_a_cycle_pair_inside_the_window():
    text = energy.data_source(energy.data_pattern("half"), 1.2)
    times = [float(word[:-1]) for word in text.split()[0::2]][1::2]
    start, stop = energy.START * energy.PERIOD, (energy.START + energy.CYCLES) * energy.PERIOD
    assert sum(start < t < stop for t in times) == energy.CYCLES // 2


# ------------------------------------------------------------------------------------------------
# Read-back and figures
# ------------------------------------------------------------------------------------------------
def test_read_back_just_inside_and_just_past_the_band():
    inside, past = 0.0999 * 1.2, 0.1001 * 1.2
    assert energy.read_back([inside, 1.2 - inside], [0, 1], 1.2)
    assert not energy.read_back([past, 1.2 - inside], [0, 1], 1.2)
    assert not energy.read_back([inside, 1.2 - past], [0, 1], 1.2)


@pytest.mark.parametrize("wrong", [0, 5])
def test_one_wrong_capture_fails_the_read_back_first_or_last(wrong):
    pattern = [0, 1, 1, 0, 0, 1]
    levels = [1.2 * v for v in pattern]
    levels[wrong] = 1.2 - levels[wrong]
    assert not energy.read_back(levels, pattern, 1.2)


def test_a_reading_short_stops():
    with pytest.raises(energy.EnergyError, match="readings"):
        energy.read_back([0.0], [0, 1], 1.2)


def test_pins_share_is_the_drivers_charge_beyond_the_baseline():
    flop = energy.Flop("hlrff", "HLRFF_X1", [])
    # 1.6 pC into the cell over 16 cycles, drivers 0.2 pC above the baseline's 0.1 pC
    values = {"charge_vdd_hlrff": -1.6e-12, "charge_drv_hlrff": -0.3e-12, "charge_drv_base": -0.1e-12}
    own, pins = energy.energies(values, flop, 1.2)
    assert own == pytest.approx(0.1e-12 * 1.2)
    assert pins == pytest.approx(0.2e-12 / 16 * 1.2)


@pytest.mark.parametrize("hlrff, kit", [(2.0, 1.0), (1.0, 2.0)])
def test_ratios_take_the_cell_over_the_kit_in_both_orders(hlrff, kit):
    flops = [energy.Flop("hlrff", "HLRFF_X1", []), energy.Flop("kit", "sg13g2_dfrbpq_1", [])]
    scale = 16 / 1.2 * 1e-15
    values = {"charge_drv_base": 0.0}
    for key, fj in (("hlrff", hlrff), ("kit", kit)):
        values[f"charge_vdd_{key}"] = -fj * scale
        values[f"charge_drv_{key}"] = 0.0
    results = {a: (values, True) for a in energy.ACTIVITIES}
    rows = dict(energy.figures(results, flops, 1.2))
    assert rows["idle_ratio"] == pytest.approx(hlrff / kit)
    assert rows["half_ratio"] == pytest.approx(hlrff / kit)
    assert rows["captured"] == 1
    results["idle1"] = (values, False)
    assert dict(energy.figures(results, flops, 1.2))["captured"] == 0


@pytest.mark.parametrize("output, says", [("charge_drv_base = -1e-13\n", "printed no charge_vdd_kit"),
                                          ("charge_drv_base = -1e-13\ncharge_vdd_kit = nan-ish\n", "garbled")])
def test_missing_or_garbled_ngspice_figure_stops(output, says):
    with pytest.raises(energy.EnergyError, match=says):
        energy.read_figures(output, ["charge_drv_base", "charge_vdd_kit"], "idle0")


# ------------------------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------------------------
def test_without_the_kit_extraction_the_bench_fails(tmp_path, extracted, driver):
    copy = tmp_path / "extracted"
    copy.mkdir()
    for netlist in (extracted, driver):
        shutil.copy(netlist, copy)
    status, stdout, stderr = bench(SCRIPT, "--netlist", copy / "HLRFF_X1.spice", "--driver", copy / "INV_X1.spice",
                                   "--kit", copy / "sg13g2_dfrbpq_1.spice", "--out", tmp_path / "out")
    assert status == 2
    assert "the kit flip-flop's extraction is missing" in stderr
    assert "captured" not in stdout


def test_a_deck_whose_q_is_read_back_wrong_prints_captured_0(tmp_path, extracted, driver, kit_flop):
    copy = tmp_path / "scripts"
    copy.mkdir()
    shutil.copy(SCRIPT, copy)
    shutil.copy(REPO / "scripts" / "seu.py", copy)
    shutil.copy(REPO / "scripts" / "redundant_spacing.py", copy)
    done = subprocess.run(["patch", "-p1", "--batch", "--fuzz=0", "-i", str(CASES / "d_not_inverted.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    status, stdout, stderr = bench(copy / "energy.py", "--netlist", extracted, "--driver", driver, "--kit", kit_flop,
                                   "--out", tmp_path / "out")
    assert status == 0, stderr
    assert printed(stdout)["captured"] == "0"
    assert "read back wrong" in stderr
