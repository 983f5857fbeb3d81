# ------------------------------------------------------------------------------------------------
# test_fault_patches.py: make fault-patches against good, stale and missing patches
# ------------------------------------------------------------------------------------------------

import subprocess

from conftest import REPO


def fault_patches(*patches):
    args = ["make", "-s", "fault-patches"]
    if patches:
        args.append("FAULT_PATCHES=" + " ".join(patches))
    return subprocess.run(args, cwd=REPO, capture_output=True, text=True, timeout=120)


def test_every_fault_patch_applies():
    done = fault_patches()
    assert done.returncode == 0, done.stdout + done.stderr
    for name in ("keeper_tg_removed", "spacing_violation", "n7_n8_tied"):
        assert f"tests/faults/{name}.patch applies" in done.stdout


def test_a_stale_patch_fails():
    done = fault_patches("tests/cases/faults/stale_keeper_tg_removed.patch")
    assert done.returncode != 0
    assert "stale_keeper_tg_removed.patch does not apply" in done.stdout


def test_a_missing_patch_fails():
    done = fault_patches("tests/cases/faults/no_such.patch")
    assert done.returncode != 0
    assert "no_such.patch does not apply" in done.stdout


def test_a_stale_patch_after_a_good_one_still_fails():
    done = fault_patches("tests/faults/n7_n8_tied.patch", "tests/cases/faults/stale_keeper_tg_removed.patch")
    assert done.returncode != 0
    assert "n7_n8_tied.patch applies" in done.stdout
