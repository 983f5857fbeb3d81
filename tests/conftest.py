# ------------------------------------------------------------------------------------------------
# conftest.py: fixtures the script tests share
# ------------------------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "tests"))
sys.path.insert(0, str(REPO / "scripts"))


def extract(tmp_path_factory, cell, kit=False):
    """A cell extracted by signoff into a folder of the test run, from build/gds or, for a kit
    cell, from the kit's layout."""
    work = tmp_path_factory.mktemp(f"extracted_{cell}")
    if not kit:
        assert (REPO / "build" / "gds" / f"{cell}.gds").is_file(), f"build/gds/{cell}.gds is missing: run make"
    done = subprocess.run(["signoff", "extract", "signoff/ebret.toml", cell, "--to", str(work),
                           "--out", str(work / "log")], cwd=REPO, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return work / f"{cell}.spice"


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """HLRFF_X1 extracted once for the whole test run."""
    return extract(tmp_path_factory, "HLRFF_X1")


@pytest.fixture(scope="session")
def driver(tmp_path_factory):
    """INV_X1, the strike runs' driver of D and CLK, extracted once for the whole test run."""
    return extract(tmp_path_factory, "INV_X1")


@pytest.fixture(scope="session")
def kit_flop(tmp_path_factory):
    """sg13g2_dfrbpq_1, the kit flip-flop of the energy bench, extracted once for the whole test run."""
    return extract(tmp_path_factory, "sg13g2_dfrbpq_1", kit=True)


def pytest_configure(config):
    """Marks of tests that need the routed block, which make check runs after the flow."""
    config.addinivalue_line("markers", "routed: needs the routed block and the extracted cells (make check, after the flow)")
