# ------------------------------------------------------------------------------------------------
# test_keeper_drift.py: tests of the keeperless drift check
# ------------------------------------------------------------------------------------------------

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest
from hand import node_capacitance

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "keeper_drift.py"
CASES = REPO / "tests" / "cases" / "keeper"


def load_script():
    spec = importlib.util.spec_from_file_location("keeper_drift", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


drift = load_script()


def check(*args, out):
    """Run keeper_drift.py and return its exit status and output."""
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args), "--out", str(out)],
                          cwd=REPO, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def stub(stored, time_ns, span_ns=1200.0, band_ns=None):
    return drift.Drift(stored, time_ns, span_ns, 0.0, 0.0, band_ns)


# ------------------------------------------------------------------------------------------------
# Verdict at the limit
# ------------------------------------------------------------------------------------------------
def test_drift_of_a_third_of_the_hold_passes():
    passed, lines = drift.judge([stub(1, 100.0), stub(0, 400.0)], 1200.0)
    assert passed, lines


def test_drift_just_over_a_third_of_the_hold_fails():
    passed, lines = drift.judge([stub(1, 100.0), stub(0, 400.001)], 1200.0)
    assert not passed
    assert "exceeds hold_ns = 1200 ns" in lines[-1]


def test_limit_holds_for_a_hold_that_three_does_not_divide():
    hold = 1000.0
    assert drift.judge([stub(1, hold / 3), stub(0, 1.0)], hold)[0]
    assert not drift.judge([stub(1, hold / 3 * (1 + 1e-9)), stub(0, 1.0)], hold)[0]


def test_drift_that_never_reaches_mid_supply_nor_leaves_the_band_fails():
    passed, lines = drift.judge([stub(1, None), stub(0, 100.0)], 1200.0)
    assert not passed
    assert "stored 1: QS never reached mid-supply in the 1200 ns simulated" in lines[0]
    assert "never left the 10% band either" in lines[1]
    assert not any(line.startswith("stored 1: drift") for line in lines)


def test_band_exit_stands_in_for_a_drift_that_never_reaches_mid_supply():
    assert drift.judge([stub(1, None, band_ns=400.0), stub(0, 100.0)], 1200.0)[0]
    passed, lines = drift.judge([stub(1, None, band_ns=400.001), stub(0, 100.0)], 1200.0)
    assert not passed
    assert "exceeds hold_ns = 1200 ns" in lines[-1]


def test_the_longer_of_drift_and_band_exit_counts_in_both_orders():
    for drifts in ([stub(1, None, band_ns=500.0), stub(0, 100.0)], [stub(0, 100.0), stub(1, None, band_ns=500.0)]):
        passed, lines = drift.judge(drifts, 1200.0)
        assert not passed and "1500.0 ns" in lines[-1]


def test_no_value_reaching_mid_supply_is_undecided():
    passed, lines = drift.judge([stub(1, None, band_ns=10.0), stub(0, None, band_ns=10.0)], 1200.0)
    assert not passed
    assert "drift is undecided" in lines[-1]


# ------------------------------------------------------------------------------------------------
# Inputs that stop the check
# ------------------------------------------------------------------------------------------------
def test_missing_netlist_fails_with_a_message(tmp_path):
    status, output = check("--netlist", tmp_path / "absent.spice", out=tmp_path / "out")
    assert status == 2
    assert "keeper_drift: FAIL" in output and "absent.spice: netlist missing" in output


def test_netlist_without_the_keeper_tg_fails_with_a_message(tmp_path):
    status, output = check("--netlist", CASES / "no_keeper_tg.spice", out=tmp_path / "out")
    assert status == 2
    assert "no_keeper_tg.spice: no keeper TG in HLRFF_X1" in output and "found none" in output


def test_half_a_keeper_tg_fails_with_a_message(tmp_path):
    status, output = check("--netlist", CASES / "half_keeper_tg.spice", out=tmp_path / "out")
    assert status == 2
    assert "no keeper TG in HLRFF_X1" in output and "found X8 (sg13_lv_nmos, gate ckn)" in output


def test_netlist_without_the_storage_net_fails_with_a_message(tmp_path):
    status, output = check("--netlist", CASES / "port_keeper_tg.spice", out=tmp_path / "out")
    assert status == 2
    assert "port_keeper_tg.spice: HLRFF_X1 has no inner net qs" in output


def test_missing_driver_netlist_fails_with_a_message(tmp_path, extracted):
    status, output = check("--netlist", extracted, "--driver", tmp_path / "absent.spice", out=tmp_path / "out")
    assert status == 2
    assert "keeper_drift: FAIL" in output and "absent.spice: driver netlist missing" in output


def test_driver_netlist_without_inv_x1_fails_with_a_message(tmp_path, extracted):
    status, output = check("--netlist", extracted, "--driver", extracted, out=tmp_path / "out")
    assert status == 2
    assert "no .subckt INV_X1" in output


def test_garbled_hold_constant_fails_with_a_message(tmp_path):
    status, output = check("--bench", CASES / "hold_garbled.sp", out=tmp_path / "out")
    assert status == 2
    assert "hold_garbled.sp:5: hold_ns is not a plain positive number of ns: '= 12OO'" in output


def test_bench_hold_constant_is_read():
    assert drift.read_hold(REPO / "benches" / "hiz_hold.sp") > 0


def test_corner_at_a_temperature_the_row_lacks_fails():
    assert drift.read_corner(drift.LIMITS, "typ", -40).temp == -40
    with pytest.raises(drift.DriftError, match="spec row hiz_hold is not run at 85 C"):
        drift.read_corner(drift.LIMITS, "typ", 85)


def test_garbled_limits_file_fails_with_a_message():
    with pytest.raises(drift.DriftError, match="limits_garbled.toml: "):
        drift.read_points(CASES / "limits_garbled.toml")


def test_points_are_every_corner_at_every_temperature_of_the_row():
    points = drift.read_points(drift.LIMITS)
    assert len(points) == 9
    assert points["slow, -40 C"].process == "ss" and points["slow, -40 C"].temp == -40
    assert points["fast, 125 C"].vdd == 1.32 and points["fast, 125 C"].temp == 125


# ------------------------------------------------------------------------------------------------
# Inner nets of the hold benches
# ------------------------------------------------------------------------------------------------
# ngspice silently makes a new, floating node of an inner name that the cell lacks, a port's
# among them, so a strike or a probe on it lands nowhere.
def inner_nets(text):
    """Every instance.net that a deck's lines name outside comments, lower case."""
    found = set()
    for line in text.splitlines()[1:]:
        if not line.lstrip().startswith("*"):
            found.update(match.lower() for match in re.findall(r"\b(x\w+\.\w+)\b", line, re.IGNORECASE))
    return found


def inner(netlist):
    """The cell's nets but its ports, lower case."""
    cell = drift.seu.read_netlist(netlist, "HLRFF_X1")
    return set(cell.nets) - {port.lower() for port in cell.ports}


def test_a_port_or_a_name_the_cell_lacks_is_found(extracted):
    nets = inner(extracted)
    text = "title\nIone xone.q 0 1m\n* xone.nothing in a comment\nmeas tran a min v(xone.qs) v(xone.qz)\n"
    named = inner_nets(text)
    assert named == {"xone.q", "xone.qs", "xone.qz"}
    assert [name for name in sorted(named) if name.split(".")[1] not in nets] == ["xone.q", "xone.qz"]


def test_the_hold_benches_name_only_inner_nets_of_the_extraction(extracted):
    nets = inner(extracted)
    for bench in ("keeper.sp", "hiz_hold.sp"):
        named = inner_nets((REPO / "benches" / bench).read_text())
        assert {name.split(".")[0] for name in named} == {"xone", "xzero"}, bench
        assert f"xone.{drift.STORAGE}" in named and f"xzero.{drift.STORAGE}" in named, bench
        assert [name for name in sorted(named) if name.split(".")[1] not in nets] == [], bench


# ------------------------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------------------------
# QS at ff 1.32 V 125 C without the keeper TG, stored 0, D high from its INV_X1, N11 and N12
# forced as in the bench. QS leaks towards M, which follows D, and
#   t = C (VDD/2 - V_start) / I
# C    every capacitor on qs in the extracted netlist, and for each device on qs an estimate from
#      the kit's typical figures in sg13g2_moslv_parm.lib. A diffusion on qs adds its junction at
#      zero bias (cjorbot A + cjorsti P) and its gate overlap (Cox W lov). A gate on qs adds
#      Cox W L for the PMOS, which is on through the swing, and two overlaps for the NMOS, which
#      is off for most of it.
# V    QS at the start of the hold, read from the run.
# I    the current that the cell feeds into QS held at the middle of the swing, from an .op of
#      tests/cases/keeper/leakage.sp. Its D is an ideal source at the rail, where the driver's
#      output stands through the hold.
HAND_SPAN_NS = 800                           # past the stored 0's crossing, short of the hold


def leakage(corner, netlist, volts, folder):
    """Current the cell feeds into QS held at volts, in A."""
    folder.mkdir(parents=True, exist_ok=True)
    env, library = drift.spice_environment(folder)
    (folder / "header.spice").write_text("\n".join(drift.header(library, corner)) + "\n")
    text = (CASES / "leakage.sp").read_text()
    text = text.replace(".include HEADER", f".include {(folder / 'header.spice').resolve()}")
    text = text.replace(".include NETLIST", f".include {netlist.resolve()}")
    text = text.replace(".param held = 0", f".param held = {volts:.4f}")
    (folder / "leakage.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "leakage.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=drift.NGSPICE_GUARD)
    log = done.stdout + done.stderr
    (folder / "leakage.log").write_text(log)
    assert done.returncode == 0 and not re.search(r"\berror\b", log, re.IGNORECASE), log[-2000:]
    found = re.search(r"i\(vqs\)\s*=\s*(\S+)", log)
    assert found, f"no i(vqs) in {folder / 'leakage.log'}"
    return float(found.group(1))


# A listed miss (signoff/pending, plan:miss:keeper_drift_hand): on revision C the drift measured
# is 0.58 times this hand estimate, whose one current at the middle voltage does not follow
# a leakage that falls eightfold over the swing.
@pytest.mark.xfail(strict=True, reason="listed miss: revision C's drift is 0.58 times the one-point hand estimate")
def test_drift_of_qs_matches_the_hand_calculation(tmp_path, extracted, driver):
    bench, limits = drift.BENCH, drift.LIMITS
    hold, corner, names, drifts = drift.measure(bench, extracted, limits, tmp_path / "drift", HAND_SPAN_NS, driver)
    zero = next(d for d in drifts if d.stored == 0)
    assert zero.time_ns is not None, f"stored 0: QS never reached mid-supply in {HAND_SPAN_NS} ns"

    # hand calculation
    cut = tmp_path / "drift" / "HLRFF_X1_no_keeper_tg.spice"
    wiring, devices = node_capacitance(cut, drift.STORAGE, "sg13_lv_pmos")
    middle = (zero.start_v + corner.vdd / 2) / 2
    current = leakage(corner, cut, middle, tmp_path / "leakage")
    assert current > 0, "QS does not leak towards M"
    by_hand = (wiring + devices) * (corner.vdd / 2 - zero.start_v) / current * 1e9
    print(f"QS: C {wiring * 1e15:.3f} fF wiring + {devices * 1e15:.3f} fF devices, "
          f"{zero.start_v:.3f} V to {corner.vdd / 2:.3f} V, I {current * 1e9:.3f} nA at {middle:.3f} V, "
          f"{by_hand:.1f} ns by hand, {zero.time_ns:.1f} ns measured")

    # a factor of 2 either way fails
    assert 2 / 3 < zero.time_ns / by_hand < 3 / 2
