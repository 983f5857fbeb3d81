# ------------------------------------------------------------------------------------------------
# test_rail_keepout.py: cell Metal2 clear of a block's rail vias
# ------------------------------------------------------------------------------------------------

import tomllib

import klayout.db as kdb
import pytest

from conftest import REPO

CELLS = ["INV_X1", "CE2_X1", "CECG2_X1", "HLRFF_X1", "FILL_X1", "FILL_X2", "FILL_X4"]
METAL2 = (10, 0)
HEIGHT_UM = 6.30


# ------------------------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------------------------
def keepout_um():
    """Rail via reach from tech/template.toml plus Mn.b from tech/sg13g2.toml."""
    template = tomllib.loads((REPO / "tech" / "template.toml").read_text())
    rules = tomllib.loads((REPO / "tech" / "sg13g2.toml").read_text())
    return template["routing"]["m2_rail_reach"] + rules["rules"]["Mn.b"]


def metal2_in_rail_reach(gds, cell, keep_um, height_um=HEIGHT_UM):
    """Metal2 boxes of the cell, flat, that come within keep_um of a rail's centre."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    layer = layout.find_layer(*METAL2)
    if layer is None:
        return []
    dbu = layout.dbu
    low, high = round(keep_um / dbu), round((height_um - keep_um) / dbu)
    found = []
    for shape in top.begin_shapes_rec(layer).each():
        box = shape.shape().bbox().transformed(shape.trans())
        if box.bottom < low or box.top > high:
            found.append(box.to_dtype(dbu))
    return found


def one_box(tmp_path, bottom_um, top_um):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("T")
    layer = layout.layer(*METAL2)
    cell.shapes(layer).insert(kdb.DBox(0.2, bottom_um, 0.4, top_um))
    path = tmp_path / "t.gds"
    layout.write(str(path))
    return path


# ------------------------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------------------------
def test_keepout_is_the_rail_via_reach_and_mn_b():
    assert keepout_um() == pytest.approx(0.56)


def test_metal2_at_the_keepout_passes_and_5_nm_inside_fails(tmp_path):
    assert metal2_in_rail_reach(one_box(tmp_path, 0.56, 1.0), "T", 0.56) == []
    assert len(metal2_in_rail_reach(one_box(tmp_path, 0.555, 1.0), "T", 0.56)) == 1
    assert metal2_in_rail_reach(one_box(tmp_path, 5.0, 5.74), "T", 0.56) == []
    assert len(metal2_in_rail_reach(one_box(tmp_path, 5.0, 5.745), "T", 0.56)) == 1


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="no cell"):
        metal2_in_rail_reach(one_box(tmp_path, 1.0, 2.0), "HLRFF_X1", 0.56)


@pytest.mark.parametrize("cell", CELLS)
def test_built_cells_keep_metal2_out_of_rail_via_reach(cell):
    gds = REPO / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"build/gds/{cell}.gds is missing: run make"
    assert metal2_in_rail_reach(gds, cell, keepout_um()) == []
