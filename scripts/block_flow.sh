#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# block_flow.sh: one block through OpenROAD-flow-scripts into build/block
# ------------------------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

design=${1:?block_flow.sh DESIGN [CORES]}
cores=${2:-$(nproc)}
flow=${FLOW_HOME:-}
platform=$root/build/platform/ebret
out=$root/build/block/$design
work=$out/work

fail() { echo "block_flow: $*" >&2; exit 1; }

# inputs
[ -n "$flow" ] || fail "FLOW_HOME is not set: it names the flow folder of OpenROAD-flow-scripts"
[ -f "$flow/Makefile" ] || fail "no OpenROAD-flow-scripts at $flow (set FLOW_HOME)"
command -v openroad > /dev/null || fail "openroad is not on PATH"
[ -f "block/$design/config.mk" ] || fail "block/$design/config.mk missing"
[ -f "$platform/config.mk" ] || fail "$platform missing (scripts/platform.sh)"

# A fresh run each time, because the flow's own make would keep results of older views.
rm -rf "$work"
mkdir -p "$work"

# flow, with no make variable of the caller's leaking into the flow's make
echo "block_flow: $design in $work, log $out/flow.log"
status=0
( cd "$work" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$flow/Makefile" DESIGN_CONFIG="$root/block/$design/config.mk" \
    EBRET_ROOT="$root" PLATFORM_DIR="$platform" FLOW_HOME="$flow" WORK_HOME="$work" \
    NUM_CORES="$cores" ) > "$out/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 40 "$out/flow.log"
  fail "the flow stopped with exit $status; see $out/flow.log"
fi

# results
results=$work/results/ihp-sg13g2/$design/base
for file in 6_final.odb 6_final.gds 6_final.v 6_final.spef 6_final.def 6_final.sdc; do
  [ -f "$results/$file" ] || fail "the flow wrote no $file"
  cp "$results/$file" "$out/$file"
done
echo "block_flow: $design written to $out"
