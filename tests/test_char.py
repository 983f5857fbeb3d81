# ------------------------------------------------------------------------------------------------
# test_char.py: tests of the characteriser behind ebret char
# ------------------------------------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "char.py"
CASES = REPO / "tests" / "cases" / "char"
FIXTURES = REPO / "tests" / "fixtures" / "char"
COMMITTED = REPO / "lib" / "ebret_typ_1p20V_25C.lib"


def load_script():
    sys.path.insert(0, str(REPO / "scripts"))
    spec = importlib.util.spec_from_file_location("char", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


char = load_script()
import hand  # noqa: E402
import seu  # noqa: E402  (on the path once char is loaded)

CORNER = seu.Corner("typ", "tt", 1.2, 25, 200, 5, 100)


def characterise(*args, out):
    """Run char.py outside signoff; returns (exit status, output)."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args), "--out", str(out)], cwd=REPO,
                          capture_output=True, text=True, timeout=900, env=env)
    return done.returncode, done.stdout + done.stderr


def liberty_table(text, cell, pin, group, table):
    """rows of one table of a cell's pin, in the first group past the given line"""
    body = text[text.index(f"cell ({cell})"):]
    body = body[body.index(f"pin ({pin})"):]
    body = body[body.index(group):]
    body = body[body.index(f"{table} ("):]
    values = re.search(r"values \( \\\n(.*?)\);", body, re.DOTALL).group(1)
    return [[float(v) for v in line.split('"')[1].split(",")] for line in values.strip().splitlines()]


def liberty_leakage(text, cell, when):
    body = text[text.index(f"cell ({cell})"):]
    found = re.search(r'when : "' + re.escape(when) + r'";\s*value : ([-0-9.eE+]+);', body)
    return float(found.group(1))


def own_deck(tmp_path, deck, params, netlist=None):
    """a deck of tests/cases/char, apart from char.py, at typ with its .param lines set; its output"""
    work = tmp_path / f"{deck.stem}_{len(list(tmp_path.iterdir()))}"
    work.mkdir()
    seu.own_header(work, CORNER)
    text = deck.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value}", text, flags=re.MULTILINE)
        assert count == 1, f"{deck.name} has no .param {name}"
    (work / deck.name).write_text(text)
    if netlist:
        shutil.copy(netlist, work / netlist.name)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=seu.spice_environment(work),
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def measured(output, name):
    found = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
    assert found, f"no {name} in the deck's output"
    return float(found.group(1))


# ------------------------------------------------------------------------------------------------
# Expressions and arcs
# ------------------------------------------------------------------------------------------------
def test_expressions_take_liberty_precedence():
    assert char.evaluate("!A^B", {"A": 0, "B": 1}) == 0
    assert char.evaluate("A|B&C", {"A": 1, "B": 0, "C": 0}) == 1
    assert char.evaluate("(A|B)&C", {"A": 1, "B": 0, "C": 0}) == 0
    assert char.evaluate("!CK|CKN|(A&!B)|(!A&B)", {"A": 1, "B": 1, "CK": 1, "CKN": 0}) == 0


@pytest.mark.parametrize("text", ["A&", "(A|B", "A B", "A&Z"])
def test_garbled_expressions_stop(text):
    with pytest.raises(char.CharError):
        char.evaluate(text, {"A": 0, "B": 1})


def cell(name, inputs, function, three_state="", pairs=()):
    return char.Cell(name, inputs + ["Y", "VDD", "VSS"], inputs, ["Y"], 1.0, function, three_state, list(pairs))


def test_c_element_arcs_are_enables_and_disables_of_each_input():
    ce = cell("CE", ["A", "B"], "!A", "(A&!B)|(!A&B)")
    arcs = {(a.pin, a.kind): a for a in char.arcs_of(ce)}
    assert sorted(arcs) == [("A", "three_state_disable"), ("A", "three_state_enable"),
                            ("B", "three_state_disable"), ("B", "three_state_enable")]
    rise = arcs["A", "three_state_enable"].edge(True)
    assert [(c.rising, c.start) for c in rise] == [(False, {"B": 0, "A": 1})]
    assert arcs["A", "three_state_enable"].sense == "non_unate"


def test_clock_pair_switches_together_and_keeps_to_legal_states():
    gated = cell("CG", ["A", "B", "CK", "CKN"], "!A", "!CK|CKN|(A&!B)|(!A&B)", [("CK", "CKN")])
    for arc in char.arcs_of(gated):
        for case in arc.cases:
            assert case.start["CK"] != case.start["CKN"] and case.end["CK"] != case.end["CKN"]
    ck = [a for a in char.arcs_of(gated) if a.pin == "CK" and a.kind == "three_state_enable"][0]
    assert {(c.start["A"], c.output_rising) for c in ck.cases} == {(0, True), (1, False)}


def test_inverter_is_one_negative_arc():
    (arc,) = char.arcs_of(cell("INV", ["A"], "!A"))
    assert (arc.kind, arc.sense, len(arc.cases)) == ("combinational", "negative_unate", 2)


# ------------------------------------------------------------------------------------------------
# Least, greatest and the slowest side state
# ------------------------------------------------------------------------------------------------
def test_least_and_greatest_with_unequal_values_in_both_orders():
    low, high = (0.043, "rise"), (0.051, "fall")
    assert char.least([low, high]) == low and char.least([high, low]) == low
    assert char.greatest([low, high]) == high and char.greatest([high, low]) == high
    with pytest.raises(char.CharError):
        char.least([])


def test_slowest_case_sets_each_entry_in_both_orders():
    first = {"delay": [[1.0, 5.0]], "slew": [[10.0, 50.0]], "energy": [[100.0, 500.0]]}
    second = {"delay": [[2.0, 4.0]], "slew": [[20.0, 40.0]], "energy": [[200.0, 400.0]]}
    want = {"delay": [[2.0, 5.0]], "slew": [[20.0, 50.0]], "energy": [[200.0, 500.0]]}
    assert char.slowest([first, second]) == want
    assert char.slowest([second, first]) == want


# ------------------------------------------------------------------------------------------------
# Measures on waveforms
# ------------------------------------------------------------------------------------------------
def ramp_wave(input_rising, output_rising, delay_s):
    """an input ramp over 100 ps from 1 ns and an output ramp over 200 ps from 1 ns + delay_s"""
    times = [k * 1e-12 for k in range(0, 3001, 5)]

    def ramp(start, span, rising):
        return [1.2 * min(max((t - start) / span, 0), 1) if rising else 1.2 * (1 - min(max((t - start) / span, 0), 1))
                for t in times]
    return {"time": times, "v(a)": ramp(1e-9, 100e-12, input_rising),
            "v(y)": ramp(1e-9 + delay_s, 200e-12, output_rising)}


def test_delay_and_slew_of_a_straight_ramp_by_hand():
    tables, _ = char.read_config(REPO / "tech" / "char.toml")
    delay, slew = char.edge_timing(ramp_wave(True, False, 150e-12), tables, 1.2, "a", "y", True, False, "case")
    # input 50% at 1.050 ns, output 50% at 1.250 ns; 20% to 80% of a 200 ps ramp is 120 ps
    assert delay == pytest.approx(200e-12, abs=1e-15)
    assert slew == pytest.approx(120e-12, abs=1e-15)


def test_output_that_moves_the_wrong_way_stops():
    tables, _ = char.read_config(REPO / "tech" / "char.toml")
    with pytest.raises(char.CharError, match="does not fall"):
        char.edge_timing(ramp_wave(True, True, 150e-12), tables, 1.2, "a", "y", True, False, "case")


def test_settled_just_inside_and_just_past_ten_percent():
    wave = {"time": [0.0, 1e-9], "v(q)": [1.2 - 0.119, 1.2 - 0.119]}
    assert char.settled(wave, "q", 1.2, 1.2, 0.5e-9, "case")
    wave["v(q)"] = [1.2 - 0.121, 1.2 - 0.121]
    assert not char.settled(wave, "q", 1.2, 1.2, 0.5e-9, "case")


def test_leakage_takes_the_operating_point_only_where_it_keeps_the_output():
    assert char.state_power(1.0e-9, 1.2 - 0.119, 5.0e-9, 1.2, 1.2) == {"power": 1.0e-9, "operating_point": True}
    assert char.state_power(1.0e-9, 1.2 - 0.121, 5.0e-9, 1.2, 1.2) == {"power": 5.0e-9, "operating_point": False}
    assert char.state_power(1.0e-9, 0.119, 5.0e-9, 0.0, 1.2)["operating_point"]


class LeakageStub:
    """Each run's supply current is its own constant; an operating point is an error."""

    def __init__(self, cell, amperes):
        self.cell, self.corner, self.output, self.amperes = cell, CORNER, "Q" if cell.flop else "Y", amperes

    def simulate(self, name, runs, nodes=False):
        assert not nodes, "a cell with floating nets asked for node voltages"
        stop = char.LEAK_HOLD * 1e-9
        return [{"time": [0.0, stop], "i(vvdd)": [-a, -a], "v(clk)": [0.0] * 2, "i(vclk)": [0.0] * 2,
                 "v(d)": [0.0] * 2, "i(vd)": [0.0] * 2, "v(a)": [0.0] * 2, "i(va)": [0.0] * 2,
                 "v(b)": [0.0] * 2, "i(vb)": [0.0] * 2, "v(q)": [0.0] * 2} for a in self.amperes]

    def operating_points(self, name, states, starts):
        raise AssertionError("an operating point was solved for a cell with floating nets")


@pytest.mark.parametrize("cell", [
    char.Cell("FF", ["CLK", "D", "Q"], ["CLK", "D"], ["Q"], 1.0, flop={"clock": "CLK", "data": "D", "output": "Q"}),
    char.Cell("CE", ["A", "B", "Y"], ["A", "B"], ["Y"], 1.0, function="!A", three_state="A^B")])
def test_floating_cells_take_the_transients_window_and_no_operating_point(cell):
    stub = LeakageStub(cell, [1.5e-9, 2.5e-9])
    runs = [char.Run(f"state {k}", {}, 0.001, char.LEAK_HOLD, char.LEAK_STEP) for k in range(2)]
    found = char.leakage_of(stub, runs, [{"CLK": 0}, {"CLK": 1}])
    assert [f["power"] for f in found] == pytest.approx([1.5e-9 * 1.2, 2.5e-9 * 1.2], rel=1e-9)
    assert not any(f["operating_point"] for f in found)


def test_energy_of_a_constant_current_less_its_leakage():
    times = [k * 1e-10 for k in range(101)]
    current = [-1e-9 if t < 2e-9 or t > 3e-9 else -101e-9 for t in times]
    energy = char.supply_energy({"time": times, "i(vvdd)": current}, 1.2, 0.0, 10e-9, "case")
    # 100 nA for 1 ns above a 1 nA floor at 1.2 V
    assert energy == pytest.approx(100e-9 * 1e-9 * 1.2, rel=1e-6)


# ------------------------------------------------------------------------------------------------
# Searches on a stub
# ------------------------------------------------------------------------------------------------
class StubFixture:
    """Q takes the right level when the run's value reaches the boundary."""

    def __init__(self, boundary):
        self.boundary = boundary
        self.cell = char.Cell("FF", ["CLK", "D", "Q"], ["CLK", "D"], ["Q"], 1.0)
        self.corner = CORNER
        self.runs = 0

    def simulate(self, name, runs):
        self.runs += len(runs)
        return [{"time": [0.0, 10e-9], "v(q)": [run.load_pf] * 2} for run in runs]

    def make(self, value):
        return char.Run(f"value {value}", {}, 1.2 if value >= self.boundary else 0.0, 5.0, 0.02)


@pytest.mark.parametrize("boundary", [0.1234, -0.4321])
def test_bisection_ends_just_past_the_boundary(boundary):
    stub = StubFixture(boundary)
    search = char.Search("setup", stub.make, "q", 1.2, 4.0, char.SEARCH_LOW, char.SEARCH_HIGH)
    char.run_searches(stub, "stub", [search], 1)
    step = (char.SEARCH_HIGH - char.SEARCH_LOW) / 2 ** char.SEARCH_STEPS
    assert boundary <= search.result < boundary + step
    assert stub.runs == 2 + char.SEARCH_STEPS


@pytest.mark.parametrize("boundary", [char.SEARCH_HIGH + 0.001, char.SEARCH_LOW - 0.001])
def test_boundary_just_past_the_search_range_stops(boundary):
    stub = StubFixture(boundary)
    search = char.Search("hold", stub.make, "q", 1.2, 4.0, char.SEARCH_LOW, char.SEARCH_HIGH)
    with pytest.raises(char.CharError, match="end"):
        char.run_searches(stub, "stub", [search], 1)


@pytest.mark.parametrize("boundary, says", [(char.SEARCH_HIGH + 0.001, "easy end"), (char.SEARCH_LOW - 0.001, "hard end")])
def test_an_unbracketed_search_keeps_no_result_and_its_reason_when_allowed(boundary, says):
    stub = StubFixture(boundary)
    inside = char.Search("setup", StubFixture(0.1234).make, "q", 1.2, 4.0, char.SEARCH_LOW, char.SEARCH_HIGH)
    outside = char.Search("hold", stub.make, "q", 1.2, 4.0, char.SEARCH_LOW, char.SEARCH_HIGH)
    char.run_searches(stub, "stub", [outside, inside], 1, strict=False)
    assert outside.result is None and says in outside.unbracketed
    assert 0.1234 <= inside.result < 0.1234 + (char.SEARCH_HIGH - char.SEARCH_LOW) / 2 ** char.SEARCH_STEPS


def test_searches_run_at_the_search_step_under_trtol(tmp_path):
    tables, described = char.read_config(REPO / "tech" / "char.toml")
    cell = char.load_cell("HLRFF_X1", described)
    fixture = char.Fixture(cell, CORNER, tmp_path / "HLRFF_X1.spice", tmp_path / "header.spice", {}, tmp_path)
    searches = char.constraint_searches(fixture, tables, [0.0186], [0.6408]) + char.width_searches(fixture, tables)
    assert len(searches) == 4 + 4 * len(tables.constraint_slews)
    assert all(search.make(0.01).step_ns == char.SEARCH_STEP for search in searches)
    assert f"trtol={char.TRTOL:g}" in fixture.deck("case", [searches[0].make(0.01)])


def test_a_width_that_captures_at_zero_is_zero_and_a_constraint_there_stops():
    stub = StubFixture(-0.5)
    width = char.Search("width", stub.make, "q", 1.2, 4.0, 0.0, char.SEARCH_HIGH, floor=True)
    char.run_searches(stub, "stub", [width], 1)
    assert width.result == 0.0 and stub.runs == 2
    hold = char.Search("hold", StubFixture(-0.5).make, "q", 1.2, 4.0, 0.0, char.SEARCH_HIGH)
    with pytest.raises(char.CharError, match="hard end"):
        char.run_searches(StubFixture(-0.5), "stub", [hold], 1)


# ------------------------------------------------------------------------------------------------
# Inputs that must stop the command
# ------------------------------------------------------------------------------------------------
def test_unknown_cell_stops(tmp_path):
    status, out = characterise("NOCELL_X1", "--corner", "typ", out=tmp_path)
    assert status == 2 and "unknown cell NOCELL_X1" in out


def test_unknown_corner_stops(tmp_path):
    status, out = characterise("INV_X1", "--corner", "nokit", out=tmp_path)
    assert status == 2 and "no corner nokit" in out


def test_missing_netlist_stops(tmp_path):
    status, out = characterise("INV_X1", "--corner", "typ", "--netlist", tmp_path / "none.spice", out=tmp_path)
    assert status == 2 and "netlist missing" in out


@pytest.mark.parametrize("name", ["garbled_index.toml", "missing_cell_table.toml"])
def test_garbled_config_stops(tmp_path, name):
    status, out = characterise("INV_X1", "--corner", "typ", "--config", CASES / name, out=tmp_path)
    assert status == 2 and name in out


def stub_ngspice(folder, body):
    """an ngspice on PATH that runs the given shell body in the run folder"""
    folder.mkdir(parents=True, exist_ok=True)
    stub = folder / "ngspice"
    stub.write_text("#!/bin/sh\n" + body + "\n")
    stub.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")


@pytest.mark.parametrize("body, says", [
    ("echo 'Error: unknown model sg13_lv_nmos'", "ngspice: Error: unknown model"),
    ("exit 3", "exit 3"),
    ("true", "wrote no waveform"),
    ("printf ' time v(a)\\n 0.0 1.2e-x\\n' > run0.txt", "garbled"),
])
def test_failed_missing_or_garbled_ngspice_output_stops(tmp_path, body, says):
    tables, described = char.read_config(REPO / "tech" / "char.toml")
    inverter = char.load_cell("INV_X1", described)
    env = stub_ngspice(tmp_path / "bin", body)
    fixture = char.Fixture(inverter, CORNER, FIXTURES / "INV_X1.spice", tmp_path / "header.spice", env, tmp_path)
    (tmp_path / "header.spice").write_text("* none\n")
    run = char.Run("A rise", {"A": [(0.0, 0.0), (0.3, 0.0), (0.35, 1.2)]}, 0.001, 2.0, 0.02)
    with pytest.raises(char.CharError, match=re.escape(says)):
        fixture.simulate("stub", [run])


def test_figures_older_than_their_netlist_are_not_read(tmp_path):
    tables, described = char.read_config(REPO / "tech" / "char.toml")
    cells = [char.load_cell(name, described) for name in ("INV_X1", "CE2_X1")]
    pattern = str(FIXTURES / "{cell}.spice")
    fresh = {"arcs": [], "sources": char.sources_of(FIXTURES / "INV_X1.spice")}
    stale = {"arcs": [], "sources": dict(char.sources_of(FIXTURES / "CE2_X1.spice"), netlist="0" * 64)}
    (tmp_path / "INV_X1.json").write_text(char.json.dumps(fresh))
    (tmp_path / "CE2_X1.json").write_text(char.json.dumps(stale))
    measured, missing = char.read_measured(tmp_path, cells, pattern)
    assert list(measured) == ["INV_X1"] and missing == [
        "the figures of CE2_X1 are older than its netlist or the characteriser"]
    (tmp_path / "CE2_X1.json").unlink()
    assert char.read_measured(tmp_path, cells, pattern)[1] == ["no figures of CE2_X1"]
    (tmp_path / "INV_X1.json").write_text("{garbled")
    with pytest.raises(char.CharError, match="cannot read"):
        char.read_measured(tmp_path, cells, pattern)


@pytest.mark.parametrize("text", [".ic v(xdut.n1) = 1.2x", "garbage line"])
def test_garbled_node_voltages_stop(tmp_path, text):
    path = tmp_path / "run0.nodes"
    path.write_text("* Intermediate Transient Solution\n" + text + "\n")
    with pytest.raises(char.CharError):
        char.read_nodes(path, "case")
    with pytest.raises(char.CharError, match="no node voltages"):
        char.read_nodes(tmp_path / "none.nodes", "case")


# ------------------------------------------------------------------------------------------------
# Against decks of their own and hand calculations
# ------------------------------------------------------------------------------------------------
# The committed typ Liberty must equal the one just built (signoff's rebuilt), so these read it.
def middle_ramp():
    """the 0 to 100% ramp of the constraint tables' middle slew, both D's and CLK's, for a deck"""
    tables, _ = char.read_config(REPO / "tech" / "char.toml")
    return f"{tables.constraint_slews[1] / tables.ramp_share:.5f}n"


def test_setup_entry_holds_on_both_sides_in_a_own_deck(tmp_path, extracted):
    setup = liberty_table(COMMITTED.read_text(), "HLRFF_X1", "D", "timing_type : setup_rising;", "rise_constraint")[1][1]
    full = middle_ramp()
    early = measured(own_deck(tmp_path, CASES / "HLRFF_X1_setup.sp", {"setup": f"{setup + 0.005:.4f}n", "full": full},
                              extracted), "q_end")
    late = measured(own_deck(tmp_path, CASES / "HLRFF_X1_setup.sp", {"setup": f"{setup - 0.005:.4f}n", "full": full},
                             extracted), "q_end")
    # captured means Q within 10% of the new value; 5 ps past the entry Q is still resolving
    assert early > 0.9 * CORNER.vdd and late < 0.9 * CORNER.vdd, (setup, early, late)


def test_hold_entry_holds_on_both_sides_in_a_own_deck(tmp_path, extracted):
    hold = liberty_table(COMMITTED.read_text(), "HLRFF_X1", "D", "timing_type : hold_rising;", "rise_constraint")[1][1]
    full = middle_ramp()
    late = measured(own_deck(tmp_path, CASES / "HLRFF_X1_hold.sp", {"hold": f"{hold + 0.005:.4f}n", "full": full},
                             extracted), "q_end")
    early = measured(own_deck(tmp_path, CASES / "HLRFF_X1_hold.sp", {"hold": f"{hold - 0.005:.4f}n", "full": full},
                              extracted), "q_end")
    assert late < 0.1 * CORNER.vdd and early > 0.1 * CORNER.vdd, (hold, late, early)


def test_inverter_energy_against_c_v_squared_of_its_output():
    text = COMMITTED.read_text()
    rise = liberty_table(text, "INV_X1", "Y", "internal_power", "rise_power")[0][0]
    fall = liberty_table(text, "INV_X1", "Y", "internal_power", "fall_power")[0][0]
    # one rise and one fall charge and discharge Y's own capacitance once from the supply
    wiring, devices = hand.node_capacitance(FIXTURES / "INV_X1.spice", "Y", channel_on="none")
    by_hand = (wiring + devices) * CORNER.vdd ** 2
    assert 0.6 < (rise + fall) * 1e-12 / by_hand < 1.6, (rise, fall, by_hand)


def test_inverter_leakage_against_its_two_devices_alone(tmp_path):
    liberty = liberty_leakage(COMMITTED.read_text(), "INV_X1", "!A") * 1e-12
    current = measured(own_deck(tmp_path, CASES / "inverter_devices.sp", {}), "i(vdrain)")
    alone = abs(current) * CORNER.vdd
    assert 0.75 < liberty / alone < 1.33, (liberty, alone)


def test_disable_delay_against_the_pull_and_the_load_by_hand():
    # with the driver off at once, Y decays through the 10 kOhm pull: 10% of the swing takes
    # R (C_load + C_Y) ln(1 / 0.9)
    text = COMMITTED.read_text()
    body = text[text.index("cell (CE2_X1)"):]
    table = liberty_table(body, "CE2_X1", "Y", "timing_type : three_state_disable;", "cell_fall")
    wiring, devices = hand.node_capacitance(FIXTURES / "CE2_X1.spice", "Y", channel_on="none")
    load = 0.0648e-12
    by_hand = char.PULL_OHMS * (load + wiring + devices) * 0.10536
    assert 0.8 < table[0][6] * 1e-9 / by_hand < 1.25, (table[0][6], by_hand)


def test_capacitance_takes_the_greatest_and_the_range_in_both_orders():
    for rise in ([1e-15, 3e-15], [3e-15, 1e-15]):
        lines = char.capacitance_lines({"rise": rise, "fall": [2e-15]}, 0)
        assert lines[0] == "capacitance : 0.003;"
        assert lines[2] == "rise_capacitance_range (0.001, 0.003);"


def test_specify_delays_are_the_typ_tables_middle_entries():
    text = COMMITTED.read_text()
    model = (REPO / "verilog" / "HLRFF_X1.v").read_text()
    rise = liberty_table(text, "HLRFF_X1", "Q", "timing_type : rising_edge;", "cell_rise")[3][3]
    fall = liberty_table(text, "HLRFF_X1", "Q", "timing_type : rising_edge;", "cell_fall")[3][3]
    assert f"(posedge CLK => (Q +: D)) = ({rise:.3f}, {fall:.3f});" in model
    setup = max(liberty_table(text, "HLRFF_X1", "D", "timing_type : setup_rising;", edge)[1][1]
                for edge in ("rise_constraint", "fall_constraint"))
    hold = max(liberty_table(text, "HLRFF_X1", "D", "timing_type : hold_rising;", edge)[1][1]
               for edge in ("rise_constraint", "fall_constraint"))
    assert f"$setuphold(posedge CLK, D, {setup:.3f}, {hold:.3f});" in model


def test_c_element_energy_against_c_v_squared_of_the_nodes_it_charges():
    # signoff finds no input sequence that shows this energy alone. A rise of Y from A charges Y
    # and the PMOS stack node NP from VDD, and a fall draws next to nothing from VDD.
    text = COMMITTED.read_text()
    body = text[text.index("cell (CE2_X1)"):]
    group = body[body.index("internal_power () {"):]
    assert group.split("\n")[1].strip() == 'related_pin : "A";'
    rise = liberty_table(body, "CE2_X1", "Y", "internal_power () {", "rise_power")[0][0]
    fall = liberty_table(body, "CE2_X1", "Y", "internal_power () {", "fall_power")[0][0]
    nodes = sum(sum(hand.node_capacitance(FIXTURES / "CE2_X1.spice", net, channel_on="none")) for net in ("Y", "np"))
    by_hand = nodes * CORNER.vdd ** 2
    assert 0.6 < (rise + fall) * 1e-12 / by_hand < 1.6, (rise, fall, by_hand)
