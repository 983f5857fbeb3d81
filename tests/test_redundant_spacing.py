# ------------------------------------------------------------------------------------------------
# test_redundant_spacing.py: tests of the redundant-spacing check
# ------------------------------------------------------------------------------------------------

import csv
import importlib.util
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "redundant_spacing.py"
CASES = REPO / "tests" / "cases" / "spacing"
TECH = REPO / "tech" / "sg13g2.toml"
RULE = REPO / "tech" / "redundant_spacing.toml"
EBRET = REPO / "target" / "release" / "ebret"
LAYERS = tomllib.loads(TECH.read_text())["layers"]
RULES = tomllib.loads(TECH.read_text())["rules"]

# rows of the drawn test cells, y of the lower edge in um
N_ROW = 1.00
P_ROW = 3.00
HEIGHT = 0.42


def load_script():
    spec = importlib.util.spec_from_file_location("redundant_spacing", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


spacing = load_script()


# ------------------------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------------------------
def box(cell, layout, layer, x0, y0, x1, y1):
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))


def wire(cell, layout, layer, a, b, width):
    """A straight Manhattan wire between two points, width wide."""
    half = width / 2
    box(cell, layout, layer, min(a[0], b[0]) - half, min(a[1], b[1]) - half,
        max(a[0], b[0]) + half, max(a[1], b[1]) + half)


def draw(path, nets, cell_name="SPACE_T"):
    """Each net: name, diffusions [(type, x, width[, y])], join layer, and its label's diffusion or None.

    Every diffusion gets a Cont and a Metal1 pad. A net's diffusions are joined in order by legs up
    or down to the net's own y, then along it, on Metal1 or with Via1 and Metal2 over every pad.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for number, net in enumerate(nets):
        pads = []
        for kind, x, width, *lower in net["diffusions"]:
            y = lower[0] if lower else (N_ROW if kind == "n+" else P_ROW)
            box(cell, layout, "Activ", x, y, x + width, y + HEIGHT)
            if kind == "p+":
                box(cell, layout, "pSD", x - 0.1, y - 0.1, x + width + 0.1, y + HEIGHT + 0.1)
            cx, cy = x + width / 2, y + HEIGHT / 2
            box(cell, layout, "Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
            box(cell, layout, "Metal1", cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)
            pads.append((cx, cy))
        join = net.get("join")
        if join == "Metal2":
            for cx, cy in pads:
                box(cell, layout, "Via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
                box(cell, layout, "Metal2", cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)
        if join:
            level = 2.0 + 0.25 * number
            for a, b in zip(pads, pads[1:]):
                wire(cell, layout, join, a, (a[0], level), 0.2)
                wire(cell, layout, join, (a[0], level), (b[0], level), 0.2)
                wire(cell, layout, join, (b[0], level), b, 0.2)
        if net.get("label") is not None:
            cx, cy = pads[net["label"]]
            index = layout.layer(*LAYERS["Metal1.text"])
            cell.shapes(index).insert(db.DText(net["name"], db.DTrans(db.DVector(cx, cy))))
    layout.write(str(path))
    return path


def column(name, x, join="Metal1", label=0):
    """A net with one n+ and one p+ diffusion, 0.42 um wide, one above the other at x."""
    return {"name": name, "diffusions": [("n+", x, 0.42), ("p+", x, 0.42)], "join": join, "label": label}


def run(tmp_path, nets, seu="SPACE_T.seu", rule=RULE, gds=None):
    """Draw the nets and run the check; returns (exit status, output, CSV rows by pair and type)."""
    gds = gds or draw(tmp_path / "SPACE_T.gds", nets)
    out = tmp_path / "SPACE_T.csv"
    done = subprocess.run([sys.executable, str(SCRIPT), "SPACE_T", "--gds", str(gds),
                           "--cdl", str(CASES / "SPACE_T.cdl"), "--seu", str(CASES / seu),
                           "--rule", str(rule), "--tech", str(TECH), "--out", str(out)],
                          capture_output=True, text=True, timeout=120)
    rows = {}
    if out.is_file():
        with out.open() as handle:
            rows = {(r["pair"], r["type"]): r for r in csv.DictReader(handle)}
    return done.returncode, done.stdout + done.stderr, rows


# ------------------------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------------------------
def test_pair_at_the_rule_passes(tmp_path):
    status, out, rows = run(tmp_path, [column("A", 0.0), column("B", 1.42), column("C", 4.0)])
    assert status == 0, out
    assert rows[("A/B", "n+")]["spacing_um"] == "1.000"
    assert rows[("A/B", "p+")]["verdict"] == "pass"


def test_pair_five_nanometres_under_fails(tmp_path):
    status, out, rows = run(tmp_path, [column("A", 0.0), column("B", 1.415), column("C", 4.0)])
    assert status == 1, out
    assert "FAIL SPACE_T A/B n+ 0.995 um under 1.000 um" in out
    assert "FAIL SPACE_T A/B p+ 0.995 um under 1.000 um" in out
    assert rows[("A/B", "n+")]["verdict"] == "under rule"


def test_diagonal_neighbours_are_measured_corner_to_corner(tmp_path):
    # B's n+ lies 0.6 um right of and 0.8 um above A's: hypot(0.6, 0.8) = 1.0
    nets = [column("A", 0.0),
            {"name": "B", "diffusions": [("n+", 1.02, 0.42, N_ROW + HEIGHT + 0.8), ("p+", 2.0, 0.42)],
             "join": "Metal1", "label": 0},
            column("C", 4.0)]
    status, out, rows = run(tmp_path, nets)
    assert status == 0, out
    assert rows[("A/B", "n+")]["spacing_um"] == "1.000"
    assert rows[("A/B", "p+")]["spacing_um"] == "1.580"


def test_least_spacing_with_unequal_values_in_both_orders():
    def rectangle(x):
        return db.Polygon(db.Box(x, 0, x + 420, 420))

    near, far, other = rectangle(1470), rectangle(1620), rectangle(0)
    assert spacing.least_spacing([other], [near, far]) == 1050
    assert spacing.least_spacing([other], [far, near]) == 1050
    assert spacing.least_spacing([near, far], [other]) == 1050


def test_least_of_a_group_with_unequal_values_in_both_orders():
    first = ["A/B", "n+", "1.200", "A B C", "pass"]
    second = ["A/C", "n+", "1.050", "A B C", "pass"]
    for rows in ([first, second], [second, first]):
        assert spacing.group_least(rows)[("A B C", "n+")] == (1.05, "A/C")


def test_two_diffusions_of_one_net_take_the_nearer(tmp_path):
    # B's n+ at 1.20 and 1.05 um from A's, drawn far first then near first
    for order in ([2.04, 1.47], [1.47, 2.04]):
        nets = [column("A", 0.0),
                {"name": "B", "diffusions": [("n+", order[0], 0.42), ("n+", order[1], 0.42),
                                             ("p+", 1.47, 0.42)], "join": "Metal1", "label": 0},
                column("C", 4.0)]
        status, out, rows = run(tmp_path, nets)
        assert status == 0, out
        assert rows[("A/B", "n+")]["spacing_um"] == "1.050"


# ------------------------------------------------------------------------------------------------
# Trace
# ------------------------------------------------------------------------------------------------
def test_net_joined_on_metal2_with_a_p_plus_violation_fails(tmp_path):
    # A's n+ and p+ meet only on Metal2 and its label sits on the n+ pad; B's p+ is 0.3 um from A's
    nets = [column("A", 0.0, join="Metal2"),
            {"name": "B", "diffusions": [("n+", 1.62, 0.42), ("p+", 0.72, 0.42)], "join": "Metal2",
             "label": 0},
            column("C", 5.0)]
    status, out, rows = run(tmp_path, nets)
    assert status == 1, out
    assert "FAIL SPACE_T A/B p+ 0.300 um under 1.000 um" in out
    assert "A/B n+" not in out and "reaches" not in out
    assert rows[("A/B", "n+")]["spacing_um"] == "1.200"


def test_net_that_reaches_one_diffusion_type_fails(tmp_path):
    # A's n+ and p+ pads are not joined, so its label reaches the n+ side only
    status, out, rows = run(tmp_path, [column("A", 0.0, join=None), column("B", 2.0), column("C", 4.0)])
    assert status == 1, out
    assert "A reaches 0 p+ diffusions, its schematic devices give it at least 1" in out


def test_pair_across_groups_is_measured_not_judged(tmp_path):
    status, out, rows = run(tmp_path, [column("A", 0.0), column("B", 2.0), column("C", 0.72)])
    assert status == 0, out
    assert rows[("A/C", "n+")]["spacing_um"] == "0.300"
    assert rows[("A/C", "n+")]["verdict"] == "not judged"
    assert rows[("A/C", "n+")]["group"] == "-"


def test_pair_naming_one_net_twice_is_same_net(tmp_path):
    status, out, rows = run(tmp_path, [column("A", 0.0), column("B", 2.0), column("C", 4.0)],
                            seu="SPACE_T_same.seu")
    assert status == 0, out
    assert rows[("A/A", "p+")]["spacing_um"] == "same net"


def test_two_names_on_one_net_fail(tmp_path):
    nets = [column("A", 0.0), column("B", 2.0), column("C", 4.0)]
    nets[1]["diffusions"].append(("n+", 0.0, 0.42))
    status, out, rows = run(tmp_path, nets)
    assert status == 2, out
    assert "labels A and B mark one net" in out


# ------------------------------------------------------------------------------------------------
# Inputs that cannot be read
# ------------------------------------------------------------------------------------------------
def test_missing_label_fails(tmp_path):
    nets = [column("A", 0.0), column("B", 2.0, label=None), column("C", 4.0)]
    status, out, rows = run(tmp_path, nets)
    assert status == 2, out
    assert "SPACE_T has no label B on Metal1.text or Metal2.text" in out
    assert not rows


def test_missing_gds_fails(tmp_path):
    status, out, rows = run(tmp_path, [], gds=tmp_path / "no_such.gds")
    assert status == 2, out
    assert "GDS missing" in out


@pytest.mark.parametrize("seu, message", [
    ("SPACE_T_no_group.seu", "no redundant group"),
    ("SPACE_T_garbled.seu", "garbled line 'pair A B C'"),
    ("no_such.seu", ".seu file missing"),
])
def test_unreadable_seu_fails(tmp_path, seu, message):
    status, out, rows = run(tmp_path, [column("A", 0.0), column("B", 2.0), column("C", 4.0)], seu=seu)
    assert status == 2, out
    assert message in out


@pytest.mark.parametrize("rule, message", [
    ("rule_garbled.toml", "least_spacing_um must be a number above 0"),
    ("rule_unparsed.toml", "garbled"),
    ("rule_no_reason.toml", "the rule has no reason"),
    ("no_such.toml", "rule file missing"),
])
def test_unreadable_rule_fails(tmp_path, rule, message):
    status, out, rows = run(tmp_path, [column("A", 0.0), column("B", 2.0), column("C", 4.0)],
                            rule=CASES / rule)
    assert status == 2, out
    assert message in out


def test_rule_file_holds_one_micron():
    assert spacing.read_rule(RULE).least_spacing_um == 1.0


# ------------------------------------------------------------------------------------------------
# HLRFF_X1 against its sticks
# ------------------------------------------------------------------------------------------------
def test_hlrff_spacing_matches_the_sticks(tmp_path):
    # MNT1 and MNT2 stand alone, N1 and N2 outwards: N1 | MNT1 | DA, Act.b, DA | MNT2 | N2
    assert EBRET.is_file(), f"{EBRET} is not built: run make"
    done = subprocess.run([str(EBRET), "build", "cells/HLRFF_X1.sym", "-o", str(tmp_path)],
                          cwd=REPO, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    status = spacing.main(["HLRFF_X1", "--gds", str(tmp_path / "gds" / "HLRFF_X1.gds"),
                           "--cdl", str(REPO / "cells" / "HLRFF_X1.cdl"),
                           "--seu", str(REPO / "cells" / "HLRFF_X1.seu"),
                           "--rule", str(RULE), "--tech", str(TECH),
                           "--out", str(tmp_path / "HLRFF_X1.csv")])
    assert status == 0
    with (tmp_path / "HLRFF_X1.csv").open() as handle:
        rows = {(r["pair"], r["type"]): r for r in csv.DictReader(handle)}

    gate = 0.26    # revision B's master TGs
    end_slot = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
    expected = gate + end_slot + RULES["Act.b"] + end_slot + gate
    assert float(rows[("N1/N2", "n+")]["spacing_um"]) == pytest.approx(expected, abs=0.0005)
    assert float(rows[("N1/N2", "p+")]["spacing_um"]) == pytest.approx(expected, abs=0.0005)
