# ------------------------------------------------------------------------------------------------
# test_block_sim.py: tests of the shift8 netlist's Icarus run
# ------------------------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "block_sim.sh"
NETLIST = REPO / "block" / "shift8" / "shift8.v"
PASS_LINE = re.compile(r"^shift8_tb: PASS \((\d+) clocks, (\d+) checks\)$", re.MULTILINE)
FAIL_LINE = re.compile(r"^shift8_tb: FAIL \((\d+) mismatches\)$", re.MULTILINE)
TRACE_LINE = re.compile(r"^clock (\d+) Q=([01xz]{8}) model=([01xz]{8})$", re.MULTILINE)

# Q[7:0] after each of the first 12 clocks, worked by hand from the bench's FIRST_SHIFT
# 1011001110 shifted in from its left bit, then two clocks of hold
HAND_TRACE = {
    1:  "xxxxxxx1",
    2:  "xxxxxx10",
    3:  "xxxxx101",
    4:  "xxxx1011",
    5:  "xxx10110",
    6:  "xx101100",
    7:  "x1011001",
    8:  "10110011",
    9:  "01100111",
    10: "11001110",
    11: "11001110",
    12: "11001110",
}


def block_sim(run, *options, env=None):
    """Run block_sim.sh into run; returns (exit status, stdout and stderr)."""
    done = subprocess.run(["bash", str(SCRIPT), *map(str, options), str(run)], cwd=REPO,
                          capture_output=True, text=True, timeout=300, env=env)
    return done.returncode, done.stdout + done.stderr


def planted(tmp_path, name, pattern, replacement):
    """A copy of the netlist with one substitution, which must take place exactly once."""
    original = NETLIST.read_text()
    text, count = re.subn(pattern, replacement, original)
    assert count == 1 and text != original, f"planting {name} changed nothing"
    path = tmp_path / f"{name}.v"
    path.write_text(text)
    return path


def fake_vvp(tmp_path, output, status=0):
    """An executable standing in for vvp that prints output and exits with status."""
    path = tmp_path / "vvp"
    path.write_text(f"#!/usr/bin/env bash\ncat <<'END'\n{output}END\nexit {status}\n")
    path.chmod(0o755)
    return {**os.environ, "VVP": str(path)}


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return block_sim(tmp_path_factory.mktemp("block_sim_good"))


# ------------------------------------------------------------------------------------------------
# Good netlist
# ------------------------------------------------------------------------------------------------

def test_good_netlist_passes(good):
    status, output = good
    assert status == 0, output
    found = PASS_LINE.findall(output)
    assert len(found) == 1, output
    clocks, checks = map(int, found[0])
    assert clocks >= 24 and checks > 0
    assert not FAIL_LINE.search(output)


def test_first_clocks_match_the_hand_trace(good):
    status, output = good
    assert status == 0, output
    trace = {int(clock): (q, model) for clock, q, model in TRACE_LINE.findall(output)}
    for clock, expected in HAND_TRACE.items():
        assert trace.get(clock) == (expected, expected), f"clock {clock}: {trace.get(clock)}"


# ------------------------------------------------------------------------------------------------
# Planted netlists
# ------------------------------------------------------------------------------------------------

def test_hold_mux_with_clocks_exchanged_fails(tmp_path):
    netlist = planted(tmp_path, "hold_3_clocks_exchanged",
                      r"(CECG2_X1 hold_3 \([^;]*?\.CK\s+\()SHIFT_N(\),\s*\.CKN\s+\()SHIFT(\))",
                      r"\1SHIFT\2SHIFT_N\3")
    status, output = block_sim(tmp_path / "run", "--netlist", netlist)
    assert status != 0, output
    assert FAIL_LINE.search(output) and not PASS_LINE.search(output), output


def test_pass_mux_on_own_complement_fails(tmp_path):
    netlist = planted(tmp_path, "pass_3_own_complement",
                      r"(CECG2_X1 pass_3 \(\s*\.A\s+\()QN_2(\),\s*\.B\s+\()QN_2(\))",
                      r"\1QN_3\2QN_3\3")
    status, output = block_sim(tmp_path / "run", "--netlist", netlist)
    assert status != 0, output
    assert FAIL_LINE.search(output) and not PASS_LINE.search(output), output


def test_missing_netlist_fails(tmp_path):
    status, output = block_sim(tmp_path / "run", "--netlist", tmp_path / "shift8.v")
    assert status != 0
    assert "missing" in output


def test_truncated_netlist_fails(tmp_path):
    text = NETLIST.read_text()
    netlist = tmp_path / "shift8.v"
    netlist.write_text(text[: len(text) // 2])
    status, output = block_sim(tmp_path / "run", "--netlist", netlist)
    assert status != 0
    assert "iverilog failed" in output


def test_port_width_warning_fails(tmp_path):
    netlist = planted(tmp_path, "ff_0_whole_bus", r"(HLRFF_X1 ff_0 \([^;]*?\.Q\s+\()Q\[0\](\))", r"\1Q\2")
    status, output = block_sim(tmp_path / "run", "--netlist", netlist)
    assert status != 0
    assert "warnings other than" in output


# ------------------------------------------------------------------------------------------------
# Tools and the bench's verdict
# ------------------------------------------------------------------------------------------------

def test_missing_iverilog_fails(tmp_path):
    status, output = block_sim(tmp_path / "run", env={**os.environ, "IVERILOG": str(tmp_path / "iverilog")})
    assert status != 0
    assert "iverilog not found" in output


def test_missing_vvp_fails(tmp_path):
    status, output = block_sim(tmp_path / "run", env={**os.environ, "VVP": str(tmp_path / "vvp")})
    assert status != 0
    assert "vvp not found" in output


def test_verdict_pass_line_alone_passes(tmp_path):
    env = fake_vvp(tmp_path, "clock 1 Q=xxxxxxx1 model=xxxxxxx1\nshift8_tb: PASS (1 clocks, 1 checks)\n")
    status, output = block_sim(tmp_path / "run", env=env)
    assert status == 0, output


def test_verdict_without_pass_line_fails(tmp_path):
    env = fake_vvp(tmp_path, "clock 1 Q=xxxxxxx1 model=xxxxxxx1\n")
    status, output = block_sim(tmp_path / "run", env=env)
    assert status != 0
    assert "0 PASS lines" in output


def test_verdict_with_fail_line_fails(tmp_path):
    env = fake_vvp(tmp_path, "shift8_tb: PASS (1 clocks, 1 checks)\nshift8_tb: FAIL (1 mismatches)\n")
    status, output = block_sim(tmp_path / "run", env=env)
    assert status != 0
    assert "reports FAIL" in output


def test_verdict_with_two_pass_lines_fails(tmp_path):
    env = fake_vvp(tmp_path, "shift8_tb: PASS (1 clocks, 1 checks)\nshift8_tb: PASS (1 clocks, 1 checks)\n")
    status, output = block_sim(tmp_path / "run", env=env)
    assert status != 0


def test_verdict_vvp_exit_status_fails(tmp_path):
    env = fake_vvp(tmp_path, "shift8_tb: PASS (1 clocks, 1 checks)\n", status=1)
    status, output = block_sim(tmp_path / "run", env=env)
    assert status != 0
    assert "vvp failed" in output
