# ------------------------------------------------------------------------------------------------
# test_constraint_check.py: tests of the converged setup and hold check
# ------------------------------------------------------------------------------------------------

import importlib.util
import math
import shutil
import subprocess
import sys

import pytest

from conftest import REPO

SCRIPT = REPO / "scripts" / "constraint_check.py"
CASES = REPO / "tests" / "cases" / "constraint_check"


def load_script():
    sys.path.insert(0, str(REPO / "scripts"))
    spec = importlib.util.spec_from_file_location("constraint_check", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


check = load_script()
import char  # noqa: E402  (on the path once the check is loaded)
import seu  # noqa: E402

CORNER = seu.Corner("typ", "tt", 1.2, 25, 200, 5, 100)


def planted(tmp_path, old, new, count=1):
    """a copy of the case Liberty with one text replaced"""
    text = (CASES / "flop.lib").read_text()
    assert text.count(old) == count, old
    path = tmp_path / "flop.lib"
    path.write_text(text.replace(old, new))
    return path


def read(path):
    return check.read_constraints(path, "HLRFF_X1", "D", "CLK")


# ------------------------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------------------------
def test_the_column_of_the_clock_slew_is_read_by_the_templates_axes():
    slews, entries = check.column(read(CASES / "flop.lib"), 0.6408, "case")
    assert slews == [0.0186, 0.174, 0.6408]
    assert [entries[("setup", "rise", s)] for s in slews] == [0.103, 0.113, 0.123]
    assert [entries[("setup", "fall", s)] for s in slews] == [0.203, 0.213, 0.223]
    assert [entries[("hold", "rise", s)] for s in slews] == [-0.303, -0.313, -0.323]
    assert [entries[("hold", "fall", s)] for s in slews] == [0.403, 0.413, 0.423]


def test_a_template_with_the_pins_swapped_reads_the_other_axis(tmp_path):
    path = planted(tmp_path, "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                   "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;")
    slews, entries = check.column(read(path), 0.6408, "case")
    assert [entries[("setup", "rise", s)] for s in slews] == [0.121, 0.122, 0.123]


@pytest.mark.parametrize("old, new, says", [
    ('"0.111, 0.112, 0.113"', '"0.111, 0.1l2, 0.113"', "garbled number"),
    ('"0.111, 0.112, 0.113"', '"0.111, 0.112"', "not 3 x 3"),
    ('"0.111, 0.112, 0.113"', '"0.111, nan, 0.113"', "is not a number"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit is 1ps"),
    ("timing_type : hold_rising;", "timing_type : removal_rising;", "no hold rise, hold fall table"),
    ('related_pin : "CLK";\n        timing_type : setup_rising;', 'related_pin : "D";\n        timing_type : setup_rising;',
     "related to D"),
    ("fall_constraint (constraint_3x3) {\n          values", "rise_constraint (constraint_3x3) {\n          values",
     "given twice"),
    ("fall_constraint (constraint_3x3) {\n          values", "fall_constraint (constraint_5x5) {\n          values",
     "no lu_table_template"),
    ("variable_2 : related_pin_transition;", "variable_2 : total_output_net_capacitance;", "not the two pins'"),
    ("cell (HLRFF_X1) {", "cell (HLRFF_X2) {", "0 groups of cell HLRFF_X1"),
    ("  }\n}\n", "  }\n", "ends inside a group"),
])
def test_a_garbled_or_incomplete_liberty_stops(tmp_path, old, new, says):
    with pytest.raises(check.CheckError, match=says):
        read(planted(tmp_path, old, new))


def test_a_clock_slew_outside_the_index_stops():
    with pytest.raises(check.CheckError, match="no CLK slew 1.263 ns"):
        check.column(read(CASES / "flop.lib"), 1.263, "case")


def test_a_missing_liberty_stops_the_command(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "HLRFF_X1", "--lib-dir", str(tmp_path), "--netlist",
                           str(CASES / "flop.spice"), "--out", str(tmp_path / "out")],
                          cwd=REPO, capture_output=True, text=True, timeout=120)
    assert done.returncode == 2 and "Liberty missing" in done.stderr, done.stdout + done.stderr
    assert not (tmp_path / "out").exists()


def test_a_garbled_liberty_of_one_corner_stops_before_any_run(tmp_path):
    lib = tmp_path / "lib"
    lib.mkdir()
    for corner in ("typ", "slow", "fast"):
        name = char.library_name(seu.read_corner(corner, REPO / "signoff" / "ebret.limits.toml"))
        shutil.copy(CASES / "flop.lib", lib / f"{name}.lib")
    slow = lib / "ebret_slow_1p08V_125C.lib"
    slow.write_text(slow.read_text().replace('"0.121, 0.122, 0.123"', '"0.121, 0.122, x"'))
    done = subprocess.run([sys.executable, str(SCRIPT), "HLRFF_X1", "--lib-dir", str(lib), "--netlist",
                           str(CASES / "flop.spice"), "--out", str(tmp_path / "out")],
                          cwd=REPO, capture_output=True, text=True, timeout=120)
    assert done.returncode == 2 and "garbled number 'x'" in done.stderr, done.stdout + done.stderr
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------------------------
def point(liberty, converged):
    return check.Point("typ", "setup", "rise", 0.0186, liberty, converged)


@pytest.mark.parametrize("liberty, converged, passed", [
    (11.99, 10.0, True), (12.01, 10.0, False), (8.01, 10.0, True), (7.99, 10.0, False),
    (104.99, 100.0, True), (105.01, 100.0, False), (-104.99, -100.0, True), (-105.01, -100.0, False),
    (95.01, 100.0, True), (94.99, 100.0, False),
    # the limit is the converged figure's: 5% of the Liberty's 42.05 ps would allow 2.10 ps
    (42.05, 40.0, False),
])
def test_limits_just_inside_and_just_past_two_ps_and_five_percent(liberty, converged, passed):
    assert point(liberty, converged).passed is passed


def test_a_point_without_a_converged_figure_fails():
    missing = check.Point("typ", "hold", "fall", 0.0186, 65.4, None, "no converged figure")
    assert not missing.passed and missing.share == math.inf
    assert "FAIL HLRFF_X1 typ hold D fall" in check.failure_line("HLRFF_X1", missing)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_with_unequal_values_in_both_orders(order):
    points = [point(-31.2, -34.9), point(30.3, 29.9)]
    if order:
        points.reverse()
    assert check.worst(points).liberty == -31.2
    missing = check.Point("slow", "hold", "fall", 0.0186, 65.4, None, "no converged figure")
    assert check.worst(points + [missing]) is missing


def test_worst_of_nothing_stops():
    with pytest.raises(check.CheckError, match="no point"):
        check.worst([])


@pytest.mark.parametrize("liberty", [-210.94, -31.2, 0.0, 2.5, 65.4, 210.94])
def test_a_figure_just_outside_the_window_is_past_the_limit(liberty):
    half = check.window(liberty)
    for converged in (liberty - half - 0.001, liberty + half + 0.001):
        assert not point(liberty, converged).passed, (liberty, converged)


@pytest.mark.parametrize("spans", [[4.2], [4.2, 22.6], [0.1]])
def test_steps_bring_the_widest_span_within_the_resolution(spans):
    steps = check.steps_for([s / 2 for s in spans])
    assert max(spans) / 2 ** steps <= check.RESOLUTION_PS
    assert steps == 1 or max(spans) / 2 ** (steps - 1) > check.RESOLUTION_PS


# ------------------------------------------------------------------------------------------------
# Searches on a stub
# ------------------------------------------------------------------------------------------------
class StubFixture:
    """Q takes the right level when the search's value reaches the point's boundary, in ns."""

    def __init__(self, boundaries):
        self.boundaries = boundaries
        self.cell = char.Cell("HLRFF_X1", ["CLK", "D", "Q"], ["CLK", "D"], ["Q"], 1.0,
                              flop={"clock": "CLK", "data": "D", "output": "Q"})
        self.corner = CORNER
        self.runs = 0

    def simulate(self, name, runs):
        self.runs += len(runs)
        return [{"time": [0.0, 10e-9], "v(q)": [run.load_pf] * 2} for run in runs]

    def searches(self, fixture, tables, d_slews, clock_slews, step_ns):
        found = []
        for key, boundary in self.boundaries.items():
            def make(value, boundary=boundary):
                return char.Run(f"value {value}", {}, 1.2 if value >= boundary else 0.0, 5.0, step_ns)
            found.append(char.Search(" ".join(map(str, key)), make, "q", 1.2, 4.0, -1.0, 1.0, key=key))
        return found


def test_entries_near_just_past_and_outside_the_window(monkeypatch):
    keys = [("setup", "rise", 0.0186, 0.6408), ("setup", "rise", 0.174, 0.6408), ("setup", "fall", 0.174, 0.6408),
            ("hold", "rise", 0.0186, 0.6408), ("hold", "fall", 0.0186, 0.6408)]
    entries = {("setup", "rise", 0.0186): -0.0312, ("setup", "rise", 0.174): 0.0303, ("setup", "fall", 0.174): 0.0303,
               ("hold", "rise", 0.0186): 0.0654, ("hold", "fall", 0.0186): 0.0654}
    # converged 0.5 ps and 2.05 ps from their entries, 3.7 ps below and 40 ps above, and none
    stub = StubFixture(dict(zip(keys, [-0.0307, 0.03235, 0.0266, 0.1054, 1.5])))
    monkeypatch.setattr(check, "constraint_searches", stub.searches)
    near, past, below, above, none = check.measure(stub, None, [0.0186, 0.174], 0.6408, entries, 2)
    assert near.passed and 0 <= near.converged - (-30.7) <= check.RESOLUTION_PS
    assert not past.passed and 0 <= past.converged - 32.35 <= check.RESOLUTION_PS
    assert not below.passed and 0 <= below.converged - 26.6 <= check.RESOLUTION_PS
    assert not above.passed and 0 <= above.converged - 105.4 <= check.RESOLUTION_PS
    assert not none.passed and none.converged is None and "easy end" in none.reason


def test_the_check_runs_no_coarser_than_the_characteriser_under_trtol(tmp_path):
    _, described = char.read_config(REPO / "tech" / "char.toml")
    cell = char.load_cell("HLRFF_X1", described)
    fixture = check.fixture_of(cell, CORNER, CASES / "flop.spice", tmp_path)
    tables, _ = char.read_config(REPO / "tech" / "char.toml")
    searches = check.constraint_searches(fixture, tables, [0.0186], [0.6408], step_ns=check.STEP_NS)
    assert check.STEP_NS <= char.SEARCH_STEP and check.TRTOL <= char.TRTOL
    assert all(search.make(0.0).step_ns == check.STEP_NS for search in searches)
    assert f"trtol={check.TRTOL:g}" in fixture.deck("case", [searches[0].make(0.0)])
