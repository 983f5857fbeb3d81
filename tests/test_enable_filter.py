# ------------------------------------------------------------------------------------------------
# test_enable_filter.py: tests of the routed shift8 enable-filter check
# ------------------------------------------------------------------------------------------------

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "enable_filter.py"
CASES = REPO / "tests" / "cases" / "enable_filter"
STAND_IN = CASES / "extracted"
CELLS = REPO / "cells"
ROUTED = REPO / "build" / "block" / "shift8"


def load_script():
    spec = importlib.util.spec_from_file_location("enable_filter", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ef = load_script()


def failure(call, *args):
    with pytest.raises(ef.FilterError) as error:
        call(*args)
    return str(error.value)


def variant(tmp_path, name, old, new, count=1):
    """A copy of a case file with one edit, which must apply exactly count times."""
    text = (CASES / name).read_text()
    assert text.count(old) == count, f"{name}: '{old}' found {text.count(old)} times"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def capacitors_on(lines, node):
    """Sum in F of the deck's top-level capacitors with a terminal on node."""
    total, inside = 0.0, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        inside = (inside or head == ".subckt") and not head.startswith(".ends")
        if not inside and head.startswith("c") and node in (words[1], words[2]):
            total += float(words[3].rstrip("f")) * (1e-15 if words[3].endswith("f") else 1.0)
    return total


# ------------------------------------------------------------------------------------------------
# Routed netlist
# ------------------------------------------------------------------------------------------------
def test_good_netlist_is_read_with_its_filler_left_out():
    block = ef.read_block(CASES / "good.v")
    assert [i.name for i in block.instances] == ["enable_join", "enable_inverter", "q_inverter[1]"]
    assert block.fillers == 1
    assert not any(i.cell.startswith("FILL") for i in block.instances)
    assert block.inputs == ["EN_A", "EN_B"] and block.outputs == ["Q[0]", "Q[1]"]
    assert block.instances[0].pins == {"A": "EN_A", "B": "EN_B", "Y": "SHIFT_N"}
    assert sorted(block.nets) == ["EN_A", "EN_B", "Q[0]", "Q[1]", "SHIFT_N"]


def test_instance_of_a_cell_without_extracted_netlist_fails():
    block = ef.read_block(CASES / "unknown_cell.v")
    said = failure(ef.check_cells, block, STAND_IN, CELLS)
    assert "no extracted netlist of BUF_X2" in said


def test_extracted_netlist_with_another_port_order_fails():
    said = failure(ef.check_cells, ef.read_block(CASES / "good.v"), CASES / "swapped", CELLS)
    assert "INV_X1 has ports Y A VDD VSS, its schematic A Y VDD VSS" in said


@pytest.mark.parametrize("old, new, says", [
    (".Y(Q[0]));", ".Y());", "enable_inverter leaves Y open"),
    (".Y(Q[0]));", ".Y(Q[2]));", "Q[2] is not a bit of a declared vector"),
    (".Y(Q[0]));", ".Y(Q));", "vector Q connected whole"),
    (".Y(Q[0]));", ".Y(SHIFT));", "net SHIFT is not declared"),
    (".Y(Q[0]));", ".Y(1'b0));", "cannot read the connection '1'b0'"),
    (".Y(Q[0]));", ".Y(Q[0]), .VDD(SHIFT_N));", "connects VDD, which the deck ties"),
    (".Y(Q[0]));", ".Y(Q[0]), .Z(SHIFT_N));", "connects Z, not pins of INV_X1"),
    ("FILLER_0_0 ();", "FILLER_0_0 (.VDD(SHIFT_N));", "filler FILLER_0_0 has a connection"),
    (" wire SHIFT_N;", " wire SHIFT_N;\n assign Q[1] = Q[0];", "cannot read the statement"),
    ("endmodule", "", "no complete module"),
])
def test_netlist_that_cannot_be_read_exactly_fails(tmp_path, old, new, says):
    path = variant(tmp_path, "good.v", old, new)
    def read_and_check(path):
        ef.check_cells(ef.read_block(path), STAND_IN, CELLS)
    assert says in failure(read_and_check, path)


def test_missing_routed_netlist_fails(tmp_path):
    assert "routed netlist missing" in failure(ef.read_block, tmp_path / "none.v")


# ------------------------------------------------------------------------------------------------
# SPEF
# ------------------------------------------------------------------------------------------------
def test_good_spef_gives_each_total_in_farad():
    spef = ef.read_spef(CASES / "good.spef")
    assert spef == pytest.approx({"EN_A": 1.2e-15, "EN_B": 1.3e-15, "Q[0]": 2.1e-15, "Q[1]": 0.9e-15,
                                  "SHIFT_N": 3.4e-15}, rel=1e-12)


def test_femtofarad_unit_is_applied(tmp_path):
    path = variant(tmp_path, "good.spef", "*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert ef.read_spef(path)["SHIFT_N"] == pytest.approx(3.4e-18, rel=1e-12)


def test_net_missing_from_the_spef_fails():
    block = ef.read_block(CASES / "good.v")
    said = failure(ef.wiring, block, ef.read_spef(CASES / "missing_net.spef"))
    assert "net SHIFT_N not in the SPEF" in said


def test_garbled_spef_fails():
    assert "cannot read the capacitance unit '*C_UNIT 1 XF'" in failure(ef.read_spef, CASES / "garbled.spef")


@pytest.mark.parametrize("old, new, says", [
    ("*C_UNIT 1 PF\n", "", "net before any *C_UNIT"),
    ("*D_NET *5 0.0034", "*D_NET *5 0.0034x", "'0.0034x' is not a number"),
    ("*D_NET *5 0.0034", "*D_NET *5 0.0068", "totals 0.0068 but its *CAP entries sum to 0.0034"),
    ("*D_NET *5 0.0034", "*D_NET *9 0.0034", "*9 is not in the name map"),
    ("1 *6:Y 0.0011\n", "1 *6:Y\n", "cannot read '1 *6:Y' in net SHIFT_N"),
    ("*SPEF \"ieee 1481-1999\"\n", "", "not a SPEF"),
])
def test_garbled_spef_variants_fail(tmp_path, old, new, says):
    assert says in failure(ef.read_spef, variant(tmp_path, "good.spef", old, new))


def test_spef_cut_short_fails(tmp_path):
    text = (CASES / "good.spef").read_text()
    path = tmp_path / "short.spef"
    path.write_text(text[:text.rindex("*END")])
    assert "net SHIFT_N has no *END" in failure(ef.read_spef, path)


def test_net_given_twice_fails(tmp_path):
    text = (CASES / "good.spef").read_text()
    path = tmp_path / "twice.spef"
    path.write_text(text + text[text.index("*D_NET *5"):])
    assert "net SHIFT_N given twice" in failure(ef.read_spef, path)


# ------------------------------------------------------------------------------------------------
# Deck capacitance against a hand sum
# ------------------------------------------------------------------------------------------------
def test_deck_puts_the_spef_total_once_on_each_net():
    block = ef.read_block(CASES / "good.v")
    cells = ef.check_cells(block, STAND_IN, CELLS)
    lines = ef.block_lines(block, cells, ef.wiring(block, ef.read_spef(CASES / "good.spef")))

    # hand sums: good.spef's totals, and each Q's load of seu.LOAD_FF (5 fF)
    assert capacitors_on(lines, "shift_n") == pytest.approx(3.4e-15, rel=1e-9)
    assert capacitors_on(lines, "en_a") == pytest.approx(1.2e-15, rel=1e-9)
    assert capacitors_on(lines, "q_0") == pytest.approx(2.1e-15 + 5e-15, rel=1e-9)
    assert capacitors_on(lines, "q_1") == pytest.approx(0.9e-15 + 5e-15, rel=1e-9)
    assert "xq_inverter_1 q_0 q_1 vdd vss INV_X1" in lines


# The routed block exists only after the flow, so make check runs the tests marked routed after it.
@pytest.mark.routed
def test_routed_deck_has_the_spef_figure_on_shift_n():
    """SHIFT_N's lumped capacitance in the routed deck against its *D_NET line, read here by hand."""
    netlist, spef = ROUTED / "6_final.v", ROUTED / "6_final.spef"
    assert netlist.is_file() and spef.is_file(), "build/block/shift8 has no routed results"
    text = spef.read_text()
    assert re.search(r"^\*C_UNIT 1 PF$", text, re.MULTILINE)
    index = re.search(r"^(\*[0-9]+) SHIFT_N$", text, re.MULTILINE).group(1)
    figure = float(re.search(rf"^\*D_NET {re.escape(index)} (\S+)$", text, re.MULTILINE).group(1)) * 1e-12

    block, cells, capacitance = ef.prepare(netlist, spef, REPO / "build" / "extracted", CELLS)
    corner = ef.read_corners(ef.LIMITS, ["typ"])[0]
    lines = ef.deck(block, cells, capacitance, corner, Path("/none/cornerMOSlv.lib"), REPO / "build" / "extracted",
                    "title")
    assert capacitors_on(lines, "shift_n") == pytest.approx(figure, rel=1e-5)
    assert sum(1 for line in lines if line.startswith("cwire_")) == len(block.nets)


# ------------------------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------------------------
def test_pulse_overlaps_a_rising_clock_edge_after_two_hold_clocks():
    times = ef.timeline()
    rises = [t for t, v in times["clk"] if v == 1]
    inside = [t for t in rises if times["pulse_start"] < t < times["pulse_start"] + ef.PULSE]
    assert len(inside) == 1
    assert rises.index(inside[0]) == ef.FILL + ef.HOLD_BEFORE
    assert len(rises) - rises.index(inside[0]) - 1 == ef.HOLD_AFTER


def test_word_turns_every_stage_under_one_spurious_shift():
    word = ef.WORD
    assert all(a != b for a, b in zip(word, word[1:]))
    assert ef.timeline()["si"][1][-1] == (ef.FILL * ef.PERIOD, 1 - int(word[-1]))


def test_corners_come_from_the_limits_file():
    corners = {c.name: c for c in ef.read_corners(ef.LIMITS, ["typ", "slow", "fast"])}
    assert (corners["slow"].process, corners["slow"].vdd, corners["slow"].temp) == ("ss", 1.08, 125.0)
    assert "no corner nokit" in failure(ef.read_corners, ef.LIMITS, ["nokit"])


# ------------------------------------------------------------------------------------------------
# Verdict on printed measurements
# ------------------------------------------------------------------------------------------------
VDD = 1.2
OUTPUTS = [f"Q[{k}]" for k in range(8)]
TYP = ef.Corner("typ", "tt", VDD, 25.0)


def rail(net):
    return VDD * int(ef.WORD[7 - OUTPUTS.index(net)])


def log(run, q=None, shift_n=(VDD, VDD), width=2.0e-10):
    """ngspice's printed measures of one run: the word everywhere unless q gives (net, ns) -> V."""
    times = ef.timeline()
    values = {(net, at): rail(net) for at in times["before"] + times["after"] for net in OUTPUTS}
    values.update(q or {})
    lines = [f"{ef.sample_name(run, net, at):<20}=  {volts:.6e}" for (net, at), volts in values.items()]
    lines.append(f"{run}_shift_n_min      =  {shift_n[0]:.6e} at=  5.300000e-08")
    lines.append(f"{run}_shift_n_max      =  {shift_n[1]:.6e} at=  5.400000e-08")
    lines.append(f"{run}_pulse_width      =  {width:.6e} targ=  5.255e-08 trig=  5.235e-08")
    return "\n".join(lines) + "\n"


def verdict(filtered, control, wide=None):
    where = Path("run.log")
    wide = wide or log("wide", width=5.0e-10)
    return ef.judge(TYP, ef.read_run(filtered, "filter", OUTPUTS, where), ef.read_run(wide, "wide", OUTPUTS, where),
                    ef.read_run(control, "control", OUTPUTS, where), OUTPUTS)


AFTER = ef.timeline()["after"][-1]
BEFORE = ef.timeline()["before"][0]
THROUGH = log("control", shift_n=(0.5 * VDD - 1e-3, VDD))
EPSILON = 1e-4


def test_held_word_and_a_control_that_gets_through_pass():
    passed, line = verdict(log("filter"), THROUGH)
    assert passed, line
    assert line.startswith("typ (tt, 1.2 V, 25 C): EN_A 200 ps held, SHIFT_N worst excursion 0.0000 V; "
                           "EN_A 500 ps held, SHIFT_N worst excursion 0.0000 V (band 0.1200 V)")


@pytest.mark.parametrize("net, inside, outside", [
    ("Q[1]", 0.9 * VDD + EPSILON, 0.9 * VDD - EPSILON),
    ("Q[0]", 0.1 * VDD - EPSILON, 0.1 * VDD + EPSILON),
])
def test_q_after_the_pulse_within_its_band_holds_and_just_outside_changes(net, inside, outside):
    assert verdict(log("filter", {(net, AFTER): inside}), THROUGH)[0]
    passed, line = verdict(log("filter", {(net, AFTER): outside}), THROUGH)
    assert not passed
    assert "EN_A 200 ps changed," in line and f"filter: {net} {outside:.3f} V at {AFTER:g} ns" in line


def test_word_lost_before_the_pulse_fails_even_when_held_after():
    passed, line = verdict(log("filter", {("Q[1]", BEFORE): 0.9 * VDD - EPSILON}), THROUGH)
    assert not passed
    assert "EN_A 200 ps held," in line
    assert f"filter: word lost before the pulse (Q[1] 1.080 V at {BEFORE:g} ns)" in line


@pytest.mark.parametrize("shift_n_inside, shift_n_outside", [
    ((0.9 * VDD + EPSILON, VDD), (0.9 * VDD - EPSILON, VDD)),
    ((VDD, 1.1 * VDD - EPSILON), (VDD, 1.1 * VDD + EPSILON)),
])
def test_shift_n_band_just_inside_passes_and_just_outside_fails(shift_n_inside, shift_n_outside):
    assert verdict(log("filter", shift_n=shift_n_inside), THROUGH)[0]
    passed, line = verdict(log("filter", shift_n=shift_n_outside), THROUGH)
    assert not passed and "filter: SHIFT_N left its band" in line


def test_a_wide_one_copy_pulse_that_changes_the_register_fails():
    wide = log("wide", {("Q[2]", AFTER): 0.1 * VDD + EPSILON}, width=5.0e-10)
    passed, line = verdict(log("filter"), THROUGH, wide)
    assert not passed
    assert "EN_A 500 ps changed," in line and f"wide: Q[2] {0.1 * VDD + EPSILON:.3f} V at {AFTER:g} ns" in line


@pytest.mark.parametrize("shift_n, worst", [((1.1, 1.23), 0.1), ((1.17, 1.3), 0.1), ((1.15, 1.25), 0.05)])
def test_worst_excursion_is_the_larger_side_in_both_orders(shift_n, worst):
    passed, line = verdict(log("filter", shift_n=shift_n), THROUGH)
    assert f"worst excursion {worst:.4f} V" in line


def test_control_that_changes_the_register_passes_without_shift_n_past_mid_supply():
    control = log("control", {("Q[3]", AFTER): 0.9 * VDD - EPSILON}, shift_n=(0.5 * VDD + 1e-3, VDD))
    passed, line = verdict(log("filter"), control)
    assert passed, line
    assert "both 200 ps changed (1 of 8 stages)" in line


def test_control_through_shift_n_just_below_mid_supply_passes_just_above_fails():
    assert verdict(log("filter"), log("control", shift_n=(0.5 * VDD - EPSILON, VDD)))[0]
    passed, line = verdict(log("filter"), log("control", shift_n=(0.5 * VDD + EPSILON, VDD)))
    assert not passed
    assert "both 200 ps held (0 of 8 stages)" in line and "control pulse did not get through" in line


def test_missing_duplicated_or_garbled_measure_fails():
    text = log("filter")
    name = ef.sample_name("filter", "Q[5]", AFTER)
    line = next(line for line in text.splitlines() if line.startswith(name))
    where = Path("run.log")
    said = failure(ef.read_run, text.replace(line + "\n", ""), "filter", OUTPUTS, where)
    assert f"0 values of the measure {name}, not one" in said
    said = failure(ef.read_run, text + line + "\n", "filter", OUTPUTS, where)
    assert f"2 values of the measure {name}, not one" in said
    said = failure(ef.read_run, text.replace(line, f"{name} = nan"), "filter", OUTPUTS, where)
    assert "'nan' is not a number" in said


# ------------------------------------------------------------------------------------------------
# Command line and ngspice
# ------------------------------------------------------------------------------------------------
def test_unreadable_input_fails_the_command(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(CASES / "good.v"),
                           "--spef", str(CASES / "missing_net.spef"), "--out", str(tmp_path)],
                          cwd=REPO, capture_output=True, text=True, timeout=120)
    assert done.returncode == 2
    assert "enable_filter: FAIL:" in done.stdout


def test_missing_ngspice_fails_the_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    work = tmp_path / "work"
    work.mkdir()
    assert "ngspice is not on PATH" in failure(ef.run_ngspice, work, ["title", ".end"])


def test_ngspice_error_in_the_log_fails_the_corner(tmp_path):
    assert "ngspice failed" in failure(ef.run_ngspice, tmp_path, ["title", "R1 a 0 1k", "Xbad a nosuchcell",
                                                                  ".tran 1n 2n", ".end"])


# Runs ngspice on the whole routed block at typ, about 3 minutes of one core, beside
# scripts/enable_filter.py in make check.
@pytest.mark.routed
def test_enable_join_bypassed_is_caught_at_typ(tmp_path):
    netlist = ROUTED / "6_final.v"
    assert netlist.is_file(), "build/block/shift8/6_final.v missing"
    text = netlist.read_text()
    join = re.search(r"CE2_X1 enable_join \(.*?\);", text, re.DOTALL).group(0)
    assert join.count(".B(EN_B)") == 1
    planted = tmp_path / "6_final.v"
    planted.write_text(text.replace(join, join.replace(".B(EN_B)", ".B(EN_A)")))

    done = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(planted), "--corner", "typ",
                           "--out", str(tmp_path / "run")], cwd=REPO, capture_output=True, text=True,
                          timeout=3600)
    output = done.stdout + done.stderr
    assert done.returncode == 1, output
    line = next(line for line in done.stdout.splitlines() if line.startswith("enable_filter: typ "))
    assert re.search(r"; EN_A 4\d\d ps changed,", line) and "word lost" not in line, line
    assert "filter: SHIFT_N left its band" in line, line
    assert done.stdout.splitlines()[-1] == "enable_filter: FAIL"
