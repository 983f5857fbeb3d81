# ------------------------------------------------------------------------------------------------
# test_compare_kit.py: tests of the comparison with the kit's Liberty
# ------------------------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "compare_kit.py"
CASES = REPO / "tests" / "cases" / "compare_kit"
EBRET = CASES / "ebret.lib"
KIT = CASES / "kit.lib"
COMMITTED = REPO / "lib" / "ebret_typ_1p20V_25C.lib"
BUILT = REPO / "build" / "lib" / "ebret_typ_1p20V_25C.lib"

INVERTER = "INV_X1 against sg13g2_inv_1"
FLOP = "HLRFF_X1 against sg13g2_dfrbpq_1"
SMALL = "18.6 ps, 1 fF"
LARGE = "96.6 ps, 23.4 fF"


def compare(ebret, kit):
    """Run the script; returns (exit status, stdout, stderr)."""
    done = subprocess.run([sys.executable, str(SCRIPT), "--ebret", str(ebret), "--kit", str(kit)],
                          cwd=REPO, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout, done.stderr


def rows(text):
    """(pair, quantity, point) to (ebret, kit, ratio) texts"""
    found, pair = {}, None
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if not line.startswith("|") or len(cells) != 5 or cells[0] in ("quantity", "---"):
            continue
        if cells[0].startswith("**"):
            pair = cells[0].strip("*")
            continue
        found[(pair, cells[0], cells[1])] = tuple(cells[2:])
    return found


def renamed(source, target, names):
    text = source.read_text()
    for old, new in names.items():
        text = text.replace(old, new)
    target.write_text(text)
    return target


# ------------------------------------------------------------------------------------------------
# Reading by index value
# ------------------------------------------------------------------------------------------------
def test_entry_found_by_index_value():
    status, out, err = compare(EBRET, KIT)
    assert status == 0, err
    table = rows(out)

    # kit cell_rise with both indices in falling order
    assert table[(INVERTER, "rise delay (ps)", SMALL)][1] == "21.0"
    assert table[(INVERTER, "rise delay (ps)", LARGE)][1] == "127"

    # kit cell_fall whose template puts the load first
    assert table[(INVERTER, "fall delay (ps)", SMALL)][1] == "19.0"
    assert table[(INVERTER, "fall delay (ps)", LARGE)][1] == "118"

    # ebret tables hold a point between the two, so positions differ from the kit's
    assert table[(INVERTER, "rise delay (ps)", LARGE)][0] == "120"
    assert table[(FLOP, "rise slew (ps)", LARGE)][0] == "122"

    # kit clock energy from the group without `when`, ebret's from its one group with `when`
    assert table[(FLOP, "CLK energy, rise + fall (fJ)", "18.6 ps")][1:] == ("32.0", "2.06")
    assert table[(FLOP, "CLK energy, rise + fall (fJ)", "18.6 ps")][0] == "66.0"


def test_point_not_in_index_fails():
    status, out, err = compare(EBRET, CASES / "kit_not_index.lib")
    assert status == 2
    assert out == ""
    for named in ("kit_not_index.lib", "cell sg13g2_inv_1", "pin Y", "cell_rise", "slew 0.0966 ns", "index_1"):
        assert named in err, err


# ------------------------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("case, named", [
    ("kit_missing_cell.lib",   ("kit_missing_cell.lib", "no cell sg13g2_inv_1")),
    ("kit_missing_pin.lib",    ("kit_missing_pin.lib", "cell sg13g2_inv_1", "no pin Y")),
    ("kit_garbled_values.lib", ("kit_garbled_values.lib", "cell sg13g2_inv_1", "pin Y", "cell_rise",
                                "slew 0.0186 ns, load 0.001 pF", "values cannot be read")),
])
def test_fault_fails_with_status_2(case, named):
    status, out, err = compare(EBRET, CASES / case)
    assert status == 2
    assert out == ""
    for text in named:
        assert text in err, err


# ------------------------------------------------------------------------------------------------
# Ratio
# ------------------------------------------------------------------------------------------------
def test_ratio_is_ebret_over_kit(tmp_path):
    # A is 2 fF in ebret.lib and 3 fF in kit.lib
    status, out, err = compare(EBRET, KIT)
    assert status == 0, err
    assert rows(out)[(INVERTER, "A capacitance (fF)", "")] == ("2.00", "3.00", "0.67")

    # the same two files with the cells' names traded
    to_kit = {"INV_X1": "sg13g2_inv_1", "HLRFF_X1": "sg13g2_dfrbpq_1"}
    to_ebret = {kit: ebret for ebret, kit in to_kit.items()}
    ebret = renamed(KIT, tmp_path / "ebret.lib", to_ebret)
    kit = renamed(EBRET, tmp_path / "kit.lib", to_kit)
    status, out, err = compare(ebret, kit)
    assert status == 0, err
    assert rows(out)[(INVERTER, "A capacitance (fF)", "")] == ("3.00", "2.00", "1.50")


# ------------------------------------------------------------------------------------------------
# Real libraries
# ------------------------------------------------------------------------------------------------
def test_real_libraries():
    if COMMITTED.is_file():
        ebret = COMMITTED
    elif BUILT.is_file():
        ebret = BUILT
    else:
        pytest.skip("neither lib/ebret_typ_1p20V_25C.lib nor build/lib/ebret_typ_1p20V_25C.lib exists")
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    status, out, err = compare(ebret, kit)
    assert status == 0, err
    pairs = {pair for pair, _, _ in rows(out)}
    assert pairs == {INVERTER, FLOP}
    for pair in pairs:
        assert (pair, "rise delay (ps)", LARGE) in rows(out)
