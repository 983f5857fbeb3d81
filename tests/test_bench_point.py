# ------------------------------------------------------------------------------------------------
# test_bench_point.py: benches/clk_q.sp at the clk_to_q row's stated point
# ------------------------------------------------------------------------------------------------

import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import REPO

DECK = REPO / "benches" / "clk_q.sp"
CASES = REPO / "tests" / "cases" / "bench_point"
SHARE = 0.6              # 20% to 80% of a straight ramp


class PointError(Exception):
    """A deck that cannot be read for its point."""


def stated_point():
    """(CLK slew in ns, Q load in fF) from the clk_to_q row's about text"""
    rows = tomllib.loads((REPO / "signoff" / "ebret.toml").read_text())["spec"]
    about = next(row["about"] for row in rows if row["name"] == "clk_to_q")
    found = re.search(r"at ([0-9.]+) ns input slew and ([0-9.]+) fF", about)
    assert found, f"the clk_to_q row states no point: {about}"
    return float(found.group(1)), float(found.group(2))


def seconds(word):
    found = re.fullmatch(r"([0-9.eE+-]+)(n|p)?", word)
    if not found:
        raise PointError(f"cannot read time '{word}'")
    return float(found.group(1)) * {"n": 1e-9, "p": 1e-12, None: 1.0}[found.group(2)]


def deck_point(text):
    """(every CLK edge's 20% to 80% time in ns, Q's load in fF) of a clk_q deck"""
    clock = re.search(r"^Vclk\s+clk\s+0\s+PWL\((.*?)\)\s*$", text, re.MULTILINE | re.IGNORECASE)
    load = re.search(r"^C\w*\s+q\s+0\s+([0-9.]+)f\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not clock or not load:
        raise PointError("no Vclk PWL or no load on q")
    words = clock.group(1).split()
    if len(words) % 2:
        raise PointError("odd PWL")
    points = [(seconds(t), v) for t, v in zip(words[0::2], words[1::2])]
    edges = [(b[0] - a[0]) * SHARE * 1e9 for a, b in zip(points, points[1:]) if a[1] != b[1]]
    if not edges:
        raise PointError("CLK has no edge")
    return edges, float(load.group(1))


def at_point(text):
    slew, load = stated_point()
    edges, found = deck_point(text)
    return found == load and all(abs(edge - slew) < 0.0005 for edge in edges)


def planted(tmp_path, patch):
    (tmp_path / "benches").mkdir()
    shutil.copy(DECK, tmp_path / "benches")
    done = subprocess.run(["patch", "-p1", "--batch", "--fuzz=0", "-i", str(CASES / patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return (tmp_path / "benches" / "clk_q.sp").read_text()


def test_the_row_states_the_kit_point():
    assert stated_point() == (0.097, 23.0)


def test_the_deck_holds_the_rows_load_and_slew():
    edges, load = deck_point(DECK.read_text())
    assert len(edges) == 5
    assert at_point(DECK.read_text()), (edges, load)


@pytest.mark.parametrize("patch", ["clk_q_light_load.patch", "clk_q_slow_edge.patch"])
def test_a_copy_off_the_point_fails(tmp_path, patch):
    assert not at_point(planted(tmp_path, patch))


def test_a_deck_without_its_load_stops():
    text = re.sub(r"^Cload.*$", "", DECK.read_text(), flags=re.MULTILINE)
    with pytest.raises(PointError, match="no load"):
        deck_point(text)
