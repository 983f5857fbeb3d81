#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# study.sh: one HLRFF_X1 variant, extracted, struck and timed
# ------------------------------------------------------------------------------------------------
# Usage: scripts/study.sh VARIANT_DIR [JOBS]
# VARIANT_DIR holds HLRFF_X1.cdl, HLRFF_X1.sym and HLRFF_X1.seu. The run works in a copy of the
# project's tracked files under build/study/NAME, so that the variant goes through the same make
# rules, signoff extraction, strike harness and characterisation as the cell in cells/.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
variant=$(cd "$1" && pwd)
jobs=${2:-$(nproc)}
name=$(basename "$variant")
run=$root/build/study/$name
python=$root/build/venv/bin/python3

for f in HLRFF_X1.cdl HLRFF_X1.sym HLRFF_X1.seu; do
  test -f "$variant/$f" || { echo "study: $variant/$f missing" >&2; exit 2; }
done
test -x "$root/target/release/ebret" || { echo "study: target/release/ebret missing; run make first" >&2; exit 2; }
test -x "$python" || { echo "study: build/venv missing; run make first" >&2; exit 2; }

# ------------------------------------------------------------------------------------------------
# Copy of the project with the variant's sources
# ------------------------------------------------------------------------------------------------
rm -rf "$run"
mkdir -p "$run"
(cd "$root" && git ls-files -z | grep -zv '^study/' | xargs -0 cp --parents -p -t "$run")
cp "$variant"/HLRFF_X1.cdl "$variant"/HLRFF_X1.sym "$variant"/HLRFF_X1.seu "$run/cells/"

# the binary is copied last, so that make finds it newer than its sources
mkdir -p "$run/target/release"
cp "$root/target/release/ebret" "$run/target/release/ebret"
cd "$run"

# ------------------------------------------------------------------------------------------------
# Layout, extraction and spacing
# ------------------------------------------------------------------------------------------------
make -s PYTHON_EXE="$python" all build/extracted/HLRFF_X1.spice build/extracted/INV_X1.spice \
  build/extracted/CE2_X1.spice build/extracted/CECG2_X1.spice > make.txt 2>&1 || { tail -20 make.txt; exit 1; }
make -s PYTHON_EXE="$python" build/spacing/HLRFF_X1.csv > spacing.txt 2>&1 || { grep FAIL spacing.txt; exit 1; }

# ------------------------------------------------------------------------------------------------
# Strikes, CLK to Q and the typ Liberty
# ------------------------------------------------------------------------------------------------
export PYTHON_EXE=$python
for corner in typ slow fast; do
  target/release/ebret seu HLRFF_X1 --corner $corner --pairs paper --window M --jobs "$jobs" \
    --out build/seu > seu_$corner.txt 2> seu_$corner.err || { tail -5 seu_$corner.err; exit 1; }
done
signoff sim signoff/ebret.toml clk_q --corner typ -j 1 --out build/clk_q > clk_q.txt 2>&1 || true
target/release/ebret char --corner typ HLRFF_X1 INV_X1 CE2_X1 CECG2_X1 --jobs "$jobs" > char.txt 2>&1
"$python" scripts/compare_kit.py > compare.md 2>&1 || true

# ------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------
{
  echo "variant $name"
  grep -h "SIZE" build/lef/HLRFF_X1.lef
  echo "devices $(grep -c '^M' cells/HLRFF_X1.cdl)"
  for corner in typ slow fast; do
    sed "s/^/$corner /" seu_$corner.txt
  done
  grep -h "clk_q" clk_q.txt | head -5
  grep -h "HLRFF_X1" compare.md | head -20
} > figures.txt
cat figures.txt
