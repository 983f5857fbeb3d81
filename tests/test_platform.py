# ------------------------------------------------------------------------------------------------
# test_platform.py: the flow platform's assembly and the flow's inputs
# ------------------------------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CELLS = ("INV_X1", "CE2_X1", "CECG2_X1", "HLRFF_X1", "FILL_X1", "FILL_X2", "FILL_X4")
LIBS = ("ebret_typ_1p20V_25C", "ebret_slow_1p08V_125C", "ebret_fast_1p32V_m40C")
FLOW = Path(os.environ.get("FLOW_HOME", "FLOW_HOME is not set"))


def views(tmp_path):
    """The committed LEF, and stand-ins for GDS and Liberty, which the script only copies."""
    root = tmp_path / "views"
    for folder in ("lef", "gds", "lib"):
        (root / folder).mkdir(parents=True)
    for cell in CELLS:
        shutil.copy(REPO / "lef" / f"{cell}.lef", root / "lef")
        (root / "gds" / f"{cell}.gds").write_text("stand-in\n")
    shutil.copy(REPO / "lef" / "ebret_site.lef", root / "lef")
    for lib in LIBS:
        (root / "lib" / f"{lib}.lib").write_text("stand-in\n")
    return root


def assemble(out, root, flow=FLOW):
    return subprocess.run(["bash", str(REPO / "scripts" / "platform.sh"), str(out), str(root)],
                          env={**os.environ, "FLOW_HOME": str(flow)}, capture_output=True, text=True)


def test_the_site_and_every_macro_reach_the_platform(tmp_path):
    done = assemble(tmp_path / "platform", views(tmp_path))
    assert done.returncode == 0, done.stderr
    tech = (tmp_path / "platform" / "lef" / "ebret_tech.lef").read_text()
    assert tech.count("END LIBRARY") == 1
    assert tech.index("SITE ebret_site") < tech.index("END LIBRARY")
    cells = (tmp_path / "platform" / "lef" / "ebret_cells.lef").read_text()
    assert [line.split()[1] for line in cells.splitlines() if line.startswith("MACRO ")] == list(CELLS)
    assert cells.count("END LIBRARY") == 1 and cells.startswith("VERSION 5.8 ;")
    assert "CLASS CORE SPACER ;" in cells and "ANTENNAGATEAREA" in cells


def test_the_liberty_comes_from_its_own_folder_when_given(tmp_path):
    root = views(tmp_path)
    committed = tmp_path / "committed"
    committed.mkdir()
    for lib in LIBS:
        (committed / f"{lib}.lib").write_text(f"committed {lib}\n")
    done = subprocess.run(["bash", str(REPO / "scripts" / "platform.sh"), str(tmp_path / "platform"), str(root),
                           str(committed)], env={**os.environ, "FLOW_HOME": str(FLOW)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for lib in LIBS:
        assert (tmp_path / "platform" / "lib" / f"{lib}.lib").read_text() == f"committed {lib}\n"


def test_a_missing_liberty_file_stops_the_assembly(tmp_path):
    root = views(tmp_path)
    (root / "lib" / "ebret_slow_1p08V_125C.lib").unlink()
    done = assemble(tmp_path / "platform", root)
    assert done.returncode != 0 and "ebret_slow_1p08V_125C.lib missing" in done.stderr


def test_an_unset_flow_home_stops_the_assembly(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    done = subprocess.run(["bash", str(REPO / "scripts" / "platform.sh"), str(tmp_path / "platform"),
                           str(views(tmp_path))], env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "FLOW_HOME is not set" in done.stderr


def test_a_missing_flow_stops_the_assembly_and_the_flow(tmp_path):
    done = assemble(tmp_path / "platform", views(tmp_path), flow=tmp_path / "noflow")
    assert done.returncode != 0 and "no OpenROAD-flow-scripts" in done.stderr
    done = subprocess.run(["bash", str(REPO / "scripts" / "block_flow.sh"), "shift8", "1"],
                          env={**os.environ, "FLOW_HOME": str(tmp_path / "noflow")}, capture_output=True, text=True)
    assert done.returncode != 0 and "no OpenROAD-flow-scripts" in done.stderr
