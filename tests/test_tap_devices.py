"""Tests for scripts/tap_devices.py, the tap-ring check against the kit's KLayout LVS.

Run with: $PYTHON_EXE -m pytest tests/test_tap_devices.py

The cells come from tests/cases/taps/make_tap_cases.py, run into a temporary folder: by default it draws
INV_RING_OK from tech/template.toml; with EBRET_TAP_GDS, EBRET_TAP_CDL and EBRET_TAP_CELL set it takes
that library cell as the good one. The broken and touching cells are derived from the good one. The runs
that need the kit's LVS (some seconds each) start together, once per module.
"""

import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "tap_devices.py"
MAKE_CASES = REPO / "tests" / "cases" / "taps" / "make_tap_cases.py"
KIT_TIMEOUT = 900  # seconds for one call that runs the kit's LVS


def check(*args, build, env=None, timeout=120):
    """Run tap_devices.py; returns (exit status, stdout and stderr)."""
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args), "--build-dir", str(build)],
                          capture_output=True, text=True, timeout=timeout, env=env)
    return done.returncode, done.stdout + done.stderr


def load_script():
    spec = importlib.util.spec_from_file_location("tap_devices", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def scale_ptap_area(cdl_text, cell, factor):
    """The CDL with the ptap1 area of one cell's subcircuit scaled."""
    out, current = [], None
    for line in cdl_text.splitlines():
        m = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if m:
            current = m.group(1).lower()
        tokens = line.split()
        if current == cell.lower() and len(tokens) > 3 and tokens[3].lower() == "ptap1":
            line = re.sub(r"\bA=([0-9.eE+-]+)([a-zA-Z]*)",
                          lambda a: f"A={float(a.group(1)) * factor:.6g}{a.group(2)}", line)
        out.append(line)
    return "\n".join(out) + "\n"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("tap_cases")
    cmd = [sys.executable, str(MAKE_CASES), "--out", str(out)]
    if os.environ.get("EBRET_TAP_GDS"):
        cdl, cell = os.environ.get("EBRET_TAP_CDL"), os.environ.get("EBRET_TAP_CELL")
        if not (cdl and cell):
            pytest.fail("EBRET_TAP_GDS is set: EBRET_TAP_CDL and EBRET_TAP_CELL must be set too")
        cmd += ["--from-gds", os.environ["EBRET_TAP_GDS"], "--cdl", cdl, "--cell", cell]
    done = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return json.loads((out / "cases.json").read_text())


@pytest.fixture(scope="module")
def kit_runs(cases, tmp_path_factory):
    """Good cell alone; broken and touching cells in one call with --jobs 2; good cell against a CDL
    whose ptap1 area is 10 % off. All three start at once."""
    work = tmp_path_factory.mktemp("tap_runs")
    wrong = work / "wrong_ptap_area.cdl"
    wrong.write_text(scale_ptap_area(Path(cases["cdl"]).read_text(), cases["good"], 1.1))
    calls = {
        "good": ["--gds", cases["gds"], "--cdl", cases["cdl"], cases["good"]],
        "faults": ["--gds", cases["gds"], "--cdl", cases["cdl"], cases["broken"], cases["touching"],
                   "--jobs", "2"],
        "mismatch": ["--gds", cases["gds"], "--cdl", wrong, cases["good"]],
    }
    procs = {name: subprocess.Popen([sys.executable, str(SCRIPT), *map(str, args),
                                     "--build-dir", str(work / name)],
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
             for name, args in calls.items()}
    results = {}
    for name, proc in procs.items():
        out, _ = proc.communicate(timeout=KIT_TIMEOUT)
        results[name] = (proc.returncode, out)
    return results


def test_good_ring_passes(cases, kit_runs):
    status, out = kit_runs["good"]
    assert status == 0, out
    assert f"== {cases['good']}: PASS" in out
    for kind in ("ptap1", "ntap1"):
        assert re.search(rf"array {kind}\s+pass\s+12 {kind} for 12 placed cells", out), out
    assert "netlists match" in out


def test_broken_ring_fails(cases, kit_runs):
    status, out = kit_runs["faults"]
    assert status == 1, out
    assert f"FAIL {cases['broken']}: ptap1 ring: broken" in out, out


def test_touching_rings_fail(cases, kit_runs):
    status, out = kit_runs["faults"]
    assert status == 1, out
    for kind in ("ptap1", "ntap1"):
        assert f"FAIL {cases['touching']}: array {kind}: rings merge with a neighbour's" in out, out
        assert f"FAIL {cases['touching']}: {kind} ring: ring 0.000 um from" in out, out
    assert "0 of 2 cell(s) pass" in out


def test_lvs_mismatch_fails(cases, kit_runs):
    status, out = kit_runs["mismatch"]
    assert status == 1, out
    assert f"FAIL {cases['good']}: lone LVS: netlists don't match" in out, out
    assert "ptap1" in out.split("lone LVS: netlists don't match", 1)[1]


def test_missing_gds_fails(cases, tmp_path):
    status, out = check("--gds", tmp_path / "no_such.gds", "--cdl", cases["cdl"], cases["good"], build=tmp_path)
    assert status == 1, out
    assert f"FAIL {cases['good']}: inputs: GDS not found" in out, out


def test_missing_schematic_fails(cases, tmp_path):
    status, out = check("--gds", cases["gds"], "--cdl", tmp_path / "no_such.cdl", cases["good"], build=tmp_path)
    assert status == 1, out
    assert f"FAIL {cases['good']}: inputs: schematic not found" in out, out


def test_schematic_without_the_cell_fails(cases, tmp_path):
    other = tmp_path / "other.cdl"
    other.write_text(".SUBCKT SOME_OTHER_CELL A\n.ENDS\n")
    status, out = check("--gds", cases["gds"], "--cdl", other, cases["good"], build=tmp_path)
    assert status == 1, out
    assert f"has no .SUBCKT {cases['good']}" in out, out


def test_cell_missing_from_gds_fails(cases, tmp_path):
    status, out = check("--gds", cases["gds"], "--cdl", cases["cdl"], "NO_SUCH_CELL", build=tmp_path)
    assert status == 1, out
    assert "FAIL NO_SUCH_CELL: inputs:" in out and "not in" in out, out


def test_missing_kit_fails(cases, tmp_path):
    status, out = check("--gds", cases["gds"], "--cdl", cases["cdl"], cases["good"], "--kit", "nokit",
                        build=tmp_path)
    assert status == 1, out
    assert "kit LVS deck not found" in out and "nokit" in out, out


def test_missing_klayout_fails(cases, tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    status, out = check("--gds", cases["gds"], "--cdl", cases["cdl"], cases["good"], build=tmp_path, env=env)
    assert status == 1, out
    assert "klayout not found on PATH" in out, out


def test_kit_time_out_fails(cases, tmp_path):
    status, out = check("--gds", cases["gds"], "--cdl", cases["cdl"], cases["good"], "--timeout", "1",
                        build=tmp_path)
    assert status == 1, out
    assert f"FAIL {cases['good']}: lone LVS: run_lvs.py timed out" in out, out


def test_unparsable_netlist_and_log_fail(tmp_path):
    taps = load_script()
    netlist = tmp_path / "x_extracted.cir"
    netlist.write_text(".SUBCKT X\nR$1 VSS \\$1 ptap1 A=1.5381p P=15.56u\n? what is this\n.ENDS X\n")
    with pytest.raises(taps.CheckError, match="cannot parse"):
        taps.read_taps(netlist)
    netlist.write_text(".SUBCKT X\nR$1 VSS \\$1 ptap1 A=big P=15.56u\n.ENDS X\n")
    with pytest.raises(taps.CheckError, match="no readable A and P"):
        taps.read_taps(netlist)
    log = tmp_path / "x.log"
    log.write_text("Starting SG13G2 LVS runset\n")
    with pytest.raises(taps.CheckError, match="no verdict"):
        taps.lvs_verdict(log)
    with pytest.raises(taps.CheckError, match="no LVS log"):
        taps.lvs_verdict(tmp_path / "missing.log")


def test_extracted_taps_are_read_with_units(tmp_path):
    taps = load_script()
    netlist = tmp_path / "x_extracted.cir"
    netlist.write_text("* extracted\n.SUBCKT X\nM$1 VSS A Y \\$1 sg13_lv_nmos L=0.13u W=0.74u AS=0.2516p\n"
                       "+ AD=0.3404p PS=2.16u PD=2.4u rfmode=0\nR$2 VDD \\$2 ntap1 A=1.542p P=17.44u\n"
                       "R$3 VSS \\$1 ptap1 A=1.5381e-12 P=15.56e-6\n.ENDS X\n")
    found, devices = taps.read_taps(netlist)
    assert devices == 3
    assert found["ntap1"] == [pytest.approx((1.542, 17.44))]
    assert found["ptap1"] == [pytest.approx((1.5381, 15.56))]


def test_ring_shapes(tmp_path):
    """Closed ring passes; a C shape fails with or without gates; a plain rectangle passes only without
    gates (a one-site filler); a gate outside the ring fails."""
    taps = load_script()
    import klayout.db as db

    def region(*boxes):
        r = db.Region()
        for b in boxes:
            r.insert(db.Box(*b))
        return r.merged()

    cell = db.Box(0, 0, 1920, 6300)
    ring = region((105, 105, 1815, 2690)) - region((285, 405, 1635, 2540))
    c_shape = ring - region((860, 2500, 1060, 2700))
    bar = region((105, 105, 375, 2690))
    gate_in, gate_out = region((835, 1360, 965, 2100)), region((835, 2900, 965, 3000))

    def ok(tie, gates):
        return taps.check_ring("ptap1", tie, gates, cell, 0.105, 0.001, 0.005)[0]

    assert ok(ring, gate_in)
    assert ok(ring, db.Region())
    assert not ok(c_shape, gate_in)
    assert not ok(c_shape, db.Region())
    assert ok(bar, db.Region())
    assert not ok(bar, gate_in)
    assert not ok(ring, gate_in + gate_out)
    assert not ok(db.Region(), gate_in)
    assert not ok(ring.moved(-105, 0), gate_in.moved(-105, 0))  # inset 0 on the left
