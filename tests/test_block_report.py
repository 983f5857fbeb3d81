# ------------------------------------------------------------------------------------------------
# test_block_report.py: the routed block's figures and verdict
# ------------------------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "scripts"))

import block_report as br  # noqa: E402

CASES = REPO / "tests" / "cases" / "block"


def run_folder(tmp_path, route="route_good.log", report="report_good.json"):
    """A flow run folder with the given route log and final report."""
    logs = tmp_path / "run" / "logs" / "ihp-sg13g2" / "tiny" / "base"
    logs.mkdir(parents=True)
    shutil.copy(CASES / route, logs / "5_2_route.log")
    shutil.copy(CASES / report, logs / "6_report.json")
    return tmp_path / "run"


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# rows\n" + "".join(f"{row} reason\n" for row in rows))
    return path


# ------------------------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------------------------
def test_the_last_route_count_is_taken():
    text = (CASES / "route_good.log").read_text()
    assert br.last_count(br.ROUTE_VIOLATIONS, text, "log", "violations") == 0
    text = (CASES / "route_left_one.log").read_text()
    assert br.last_count(br.ROUTE_VIOLATIONS, text, "log", "violations") == 1


def test_a_missing_antenna_line_fails():
    text = (CASES / "route_no_pin_count.log").read_text()
    with pytest.raises(br.ReportError, match="antenna check's pin"):
        br.last_count(br.ANTENNA_PINS, text, "log", "antenna check's pin violations")


def test_elapsed_times_add_up(tmp_path):
    (tmp_path / "a.log").write_text("Elapsed time: 1:04.29[h:]min:sec. CPU\n")
    (tmp_path / "b.log").write_text("Elapsed time: 0:00.71[h:]min:sec. CPU\n"
                                    "Elapsed time: 1:00:00.00[h:]min:sec. CPU\n")
    assert br.flow_seconds(tmp_path) == pytest.approx(64.29 + 0.71 + 3600)


def test_logs_without_elapsed_time_fail(tmp_path):
    (tmp_path / "a.log").write_text("nothing\n")
    with pytest.raises(br.ReportError, match="no elapsed time"):
        br.flow_seconds(tmp_path)


def test_a_garbled_or_short_report_fails(tmp_path):
    with pytest.raises(br.ReportError, match="not JSON"):
        br.metrics(CASES / "report_garbled.json")
    short = tmp_path / "short.json"
    short.write_text('{"finish__design__instance__count__stdcell": 3}')
    with pytest.raises(br.ReportError, match="no figure"):
        br.metrics(short)


def test_a_lost_instance_is_named_and_a_filler_is_not():
    lost = br.compare(br.instances(CASES / "source.v"), br.instances(CASES / "routed_lost.v"))
    assert lost == ["instance second (INV_X1) of the source is not in the routed netlist"]


def test_a_changed_or_added_instance_is_named():
    source = {"first": "INV_X1"}
    assert br.compare(source, {"first": "CE2_X1"}) == ["instance first is INV_X1 in the source and CE2_X1 routed"]
    assert br.compare(source, {"first": "INV_X1", "extra": "INV_X1"}) == [
        "instance extra (INV_X1) of the routed netlist is not in the source"]


def test_an_unknown_cell_fails(tmp_path):
    path = tmp_path / "bad.v"
    path.write_text("module m (A);\n  input A;\n  NAND2_X1 gate (.A(A));\nendmodule\n")
    with pytest.raises(br.ReportError, match="not a library cell"):
        br.instances(path)


# ------------------------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------------------------
def test_a_clean_run_passes(tmp_path):
    lines, passed = br.report("tiny", run_folder(tmp_path), CASES / "source.v", CASES / "source.v",
                              pending(tmp_path))
    assert passed and lines[-1] == "block_report: PASS"
    assert "cells 35 and fillers 156: INV_X1 2, CE2_X1 1, CECG2_X1 0, HLRFF_X1 0" in lines


def test_one_route_violation_fails(tmp_path):
    lines, passed = br.report("tiny", run_folder(tmp_path, route="route_left_one.log"), CASES / "source.v",
                              CASES / "source.v", pending(tmp_path))
    assert not passed and "FAIL detailed route left 1 violations" in lines


def test_a_lost_instance_fails(tmp_path):
    lines, passed = br.report("tiny", run_folder(tmp_path), CASES / "source.v", CASES / "routed_lost.v",
                              pending(tmp_path))
    assert not passed and lines[-1] == "block_report: FAIL"


def test_an_antenna_violation_fails_unless_listed(tmp_path):
    run = run_folder(tmp_path, route="route_antenna.log")
    lines, passed = br.report("tiny", run, CASES / "source.v", CASES / "source.v", pending(tmp_path))
    assert not passed and any("signoff/pending has no row block:tiny:antenna" in line for line in lines)
    lines, passed = br.report("tiny", run, CASES / "source.v", CASES / "source.v",
                              pending(tmp_path, "block:tiny:antenna"))
    assert passed and "open: 2 antenna violations, listed in signoff/pending as block:tiny:antenna" in lines


def test_a_listed_antenna_row_with_no_violation_fails(tmp_path):
    lines, passed = br.report("tiny", run_folder(tmp_path), CASES / "source.v", CASES / "source.v",
                              pending(tmp_path, "block:tiny:antenna"))
    assert not passed and any("remove the row" in line for line in lines)


def test_a_missing_route_log_fails(tmp_path):
    run = run_folder(tmp_path)
    (run / "logs" / "ihp-sg13g2" / "tiny" / "base" / "5_2_route.log").unlink()
    with pytest.raises(br.ReportError, match="detailed route log missing"):
        br.report("tiny", run, CASES / "source.v", CASES / "source.v", pending(tmp_path))
