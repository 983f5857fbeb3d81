# ------------------------------------------------------------------------------------------------
# test_study.py: the variant runner refuses incomplete variants
# ------------------------------------------------------------------------------------------------

import subprocess

from conftest import REPO

STUDY = REPO / "scripts" / "study.sh"


def study(folder):
    return subprocess.run(["bash", str(STUDY), str(folder), "1"], cwd=REPO, capture_output=True,
                          text=True, timeout=60)


def test_a_variant_without_its_seu_file_stops(tmp_path):
    for name in ("HLRFF_X1.cdl", "HLRFF_X1.sym"):
        (tmp_path / name).write_text((REPO / "cells" / name).read_text())
    done = study(tmp_path)
    assert done.returncode == 2
    assert "HLRFF_X1.seu missing" in done.stderr
    assert not (REPO / "build" / "study" / tmp_path.name).exists()


def test_a_missing_variant_folder_stops(tmp_path):
    done = study(tmp_path / "no_such")
    assert done.returncode != 0


def test_every_study_variant_is_complete():
    variants = sorted(p for p in (REPO / "study" / "HLRFF_X1").iterdir() if p.is_dir())
    assert variants, "study/HLRFF_X1 holds no variant"
    for variant in variants:
        for name in ("HLRFF_X1.cdl", "HLRFF_X1.sym", "HLRFF_X1.seu"):
            assert (variant / name).is_file(), f"{variant.name}/{name} missing"
