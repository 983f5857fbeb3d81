#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# platform.sh: assembles the ebret flow platform under build/
# ------------------------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

out=${1:-build/platform/ebret}
views=${2:-build}
liberty=${3:-$views/lib}
flow=${FLOW_HOME:-}
kit=$flow/platforms/ihp-sg13g2
cells=(INV_X1 CE2_X1 CECG2_X1 HLRFF_X1 FILL_X1 FILL_X2 FILL_X4)
libs=(ebret_typ_1p20V_25C ebret_slow_1p08V_125C ebret_fast_1p32V_m40C)

fail() { echo "platform: $*" >&2; exit 1; }

# inputs
[ -n "$flow" ] || fail "FLOW_HOME is not set: it names the flow folder of OpenROAD-flow-scripts"
[ -d "$flow" ] || fail "no OpenROAD-flow-scripts at $flow (set FLOW_HOME)"
for file in lef/sg13g2_tech.lef sg13g2.lyt sg13g2.lyp sg13g2.map rcx_patterns.rules setRC.tcl; do
  [ -f "$kit/$file" ] || fail "the flow's ihp-sg13g2 platform lacks $file"
done
for cell in "${cells[@]}"; do
  [ -f "$views/lef/$cell.lef" ] || fail "$views/lef/$cell.lef missing (make all)"
  [ -f "$views/gds/$cell.gds" ] || fail "$views/gds/$cell.gds missing (make all)"
done
for lib in "${libs[@]}"; do
  [ -f "$liberty/$lib.lib" ] || fail "$liberty/$lib.lib missing (make liberty)"
done
[ -f "$views/lef/ebret_site.lef" ] || fail "$views/lef/ebret_site.lef missing (make all)"

rm -rf "$out"
mkdir -p "$out/lef" "$out/lib" "$out/gds"

# kit files, as the flow ships them
cp "$kit/sg13g2.lyt" "$kit/sg13g2.lyp" "$kit/sg13g2.map" "$kit/rcx_patterns.rules" "$kit/setRC.tcl" "$out/"

# project files
cp block/platform/config.mk block/platform/make_tracks.tcl block/platform/tapcell.tcl \
   block/platform/fastroute.tcl block/platform/pdn.tcl "$out/"

# technology LEF with the ebret site before its END LIBRARY
site=$(sed -n '/^SITE /,/^END ebret_site/p' "$views/lef/ebret_site.lef")
[ -n "$site" ] || fail "$views/lef/ebret_site.lef holds no SITE ebret_site"
grep -q '^END LIBRARY' "$kit/lef/sg13g2_tech.lef" || fail "the kit's technology LEF has no END LIBRARY"
awk -v site="$site" '/^END LIBRARY/ { print site; print "" } { print }' "$kit/lef/sg13g2_tech.lef" \
  > "$out/lef/ebret_tech.lef"

# one cell LEF, with the header of the first and the macros of all
{
  sed -n '1,/^MACRO /p' "$views/lef/${cells[0]}.lef" | sed '$d' | grep -v '^#'
  for cell in "${cells[@]}"; do
    sed -n '/^MACRO /,/^END '"$cell"'$/p' "$views/lef/$cell.lef"
    echo
  done
  echo "END LIBRARY"
} > "$out/lef/ebret_cells.lef"
for cell in "${cells[@]}"; do
  grep -q "^END $cell\$" "$out/lef/ebret_cells.lef" || fail "no MACRO $cell in $views/lef/$cell.lef"
done

# Liberty and GDS
for lib in "${libs[@]}"; do cp "$liberty/$lib.lib" "$out/lib/"; done
for cell in "${cells[@]}"; do cp "$views/gds/$cell.gds" "$out/gds/"; done

echo "platform: $out from $kit and $views"
