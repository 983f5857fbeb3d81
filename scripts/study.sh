#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# study.sh: one HLRFF_X1 variant, extracted, struck and timed
# ------------------------------------------------------------------------------------------------
# Usage: scripts/study.sh VARIANT_DIR [JOBS] [pairs]
# VARIANT_DIR holds HLRFF_X1.cdl, HLRFF_X1.sym and HLRFF_X1.seu. The run works in a copy of the
# project's tracked files under build/study/NAME, so that the variant goes through the same make
# rules, signoff extraction, strike harness and characterisation as the cell in cells/. The
# paper's pairs at slow run first, since they decide most candidates; with `pairs` the run stops
# there.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
variant=$(cd "$1" && pwd)
jobs=${2:-$(nproc)}
only=${3:-}
name=$(basename "$variant")
run=$root/build/study/$name
python=$root/build/venv/bin/python3

for f in HLRFF_X1.cdl HLRFF_X1.sym HLRFF_X1.seu; do
  test -f "$variant/$f" || { echo "study: $variant/$f missing" >&2; exit 2; }
done
case "$only" in ""|pairs) ;; *) echo "study: the third argument is 'pairs' or nothing, not '$only'" >&2; exit 2 ;; esac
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
# The paper's pairs at slow
# ------------------------------------------------------------------------------------------------
export PYTHON_EXE=$python
target/release/ebret seu HLRFF_X1 --corner slow --pairs paper --no-singles --jobs "$jobs" \
  --out build/seu_pairs > seu_slow_pairs.txt 2> seu_slow_pairs.err || { tail -5 seu_slow_pairs.err; exit 1; }

# Q's longest wrong time after a master-hold pair strike at 1.5 ns, beside the 1.45 ns to the
# end of the master hold
recovery=$("$python" - build/seu_pairs/HLRFF_X1_slow.csv <<'EOF'
import csv, sys
rows = [r for r in csv.DictReader(open(sys.argv[1])) if r["kind"] == "pair" and r["hold"] == "master"]
if not rows:
    sys.exit("no master-hold pair rows")
worst = max(rows, key=lambda r: float(r["glitch_ps"]))
print(f"q_wrong_ps = {float(worst['glitch_ps']):.0f} ({worst['nets']} {worst['senses']}, stored {worst['stored']})")
EOF
)
echo "$recovery" >> seu_slow_pairs.txt
if [ "$only" = pairs ]; then
  { echo "variant $name"; grep -h "SIZE" build/lef/HLRFF_X1.lef; sed "s/^/slow /" seu_slow_pairs.txt; } > figures.txt
  cat figures.txt
  exit 0
fi

# ------------------------------------------------------------------------------------------------
# Strikes, CLK to Q, the typ Liberty and energy
# ------------------------------------------------------------------------------------------------
for corner in typ slow fast; do
  pairs=paper
  [ "$corner" = slow ] && pairs=none
  target/release/ebret seu HLRFF_X1 --corner $corner --pairs $pairs --window M --jobs "$jobs" \
    --out build/seu > seu_$corner.txt 2> seu_$corner.err || { tail -5 seu_$corner.err; exit 1; }
done
signoff sim signoff/ebret.toml clk_q --corner typ -j 1 --out build/clk_q > clk_q.txt 2>&1 || true
target/release/ebret char --corner typ HLRFF_X1 INV_X1 CE2_X1 CECG2_X1 --jobs "$jobs" > char.txt 2>&1
"$python" scripts/compare_kit.py > compare.md 2>&1 || true
make -s PYTHON_EXE="$python" build/extracted/sg13g2_dfrbpq_1.spice >> make.txt 2>&1
"$python" scripts/energy.py --jobs 3 --out build/energy > energy.txt 2> energy.err || { tail -5 energy.err; exit 1; }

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
  sed "s/^/slow /" seu_slow_pairs.txt
  grep -h "clk_q" clk_q.txt | head -5
  grep -h "HLRFF_X1" compare.md | head -20
  awk '/cell \(HLRFF_X1\)/,0' build/lib/ebret_typ_1p20V_25C.lib | grep -m 1 "cell_leakage_power" | sed 's/^ */typ /'
  awk '/cell \(HLRFF_X1\)/,0' build/lib/ebret_typ_1p20V_25C.lib | awk '/pin \(CLK\)/,/}/' | grep -m 1 "capacitance :" | sed 's/^ */CLK /'
  sed "s/^/energy /" energy.txt
} > figures.txt
cat figures.txt
