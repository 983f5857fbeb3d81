#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# block_sim.sh: Icarus run of the shift8 netlist and its bench
# ------------------------------------------------------------------------------------------------
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
netlist=$root/block/shift8/shift8.v
bench=$root/block/shift8/shift8_tb.v
run=build/block_sim
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}

# a hung vvp fails instead of stalling the build
VVP_TIMEOUT=120

fail() { echo "block_sim: $*" >&2; exit 1; }

# ------------------------------------------------------------------------------------------------
# Arguments, tools and sources
# ------------------------------------------------------------------------------------------------
while [ $# -gt 0 ]; do
  case $1 in
    --netlist) [ $# -ge 2 ] || fail "--netlist needs a file"; netlist=$2; shift 2 ;;
    -*)        fail "unknown option $1" ;;
    *)         run=$1; shift ;;
  esac
done

command -v "$iverilog" > /dev/null || fail "iverilog not found ($iverilog)"
command -v "$vvp" > /dev/null      || fail "vvp not found ($vvp)"
command -v timeout > /dev/null     || fail "timeout not found"

cells=(INV_X1 CE2_X1 CECG2_X1 HLRFF_X1 FILL_X1 FILL_X2 FILL_X4)
models=()
for cell in "${cells[@]}"; do
  test -f "$root/verilog/$cell.v" || fail "cell model verilog/$cell.v missing"
  models+=("$root/verilog/$cell.v")
done
test -f "$netlist" || fail "netlist $netlist missing"
test -f "$bench"   || fail "bench $bench missing"

mkdir -p "$run" || fail "cannot make $run"

# ------------------------------------------------------------------------------------------------
# Compile
# ------------------------------------------------------------------------------------------------
# -gspecify applies the models' path delays, which Icarus otherwise ignores. It warns of every
# $setuphold and $width in the cell models and skips them. Any other warning fails the
# run, because a port width mismatch in the netlist is only a warning.
"$iverilog" -g2012 -gspecify -s shift8_tb -o "$run/shift8_tb.vvp" "${models[@]}" "$netlist" "$bench" \
  > "$run/compile.txt" 2>&1
status=$?
if [ $status -ne 0 ]; then
  cat "$run/compile.txt" >&2
  fail "iverilog failed with exit $status"
fi
if grep -i "warning" "$run/compile.txt" | grep -vq "warning: Timing checks are not supported"; then
  cat "$run/compile.txt" >&2
  fail "iverilog warnings other than unsupported timing checks"
fi

# ------------------------------------------------------------------------------------------------
# Simulate
# ------------------------------------------------------------------------------------------------
timeout "$VVP_TIMEOUT" "$vvp" -n "$run/shift8_tb.vvp" > "$run/vvp.txt" 2>&1
status=$?
cat "$run/vvp.txt"
[ $status -ne 124 ] || fail "vvp did not finish within $VVP_TIMEOUT s"
[ $status -eq 0 ] || fail "vvp failed with exit $status"

# ------------------------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------------------------
if grep -q "FAIL" "$run/vvp.txt"; then
  fail "the bench reports FAIL"
fi
passes=$(grep -Ec '^shift8_tb: PASS \([0-9]+ clocks, [0-9]+ checks\)$' "$run/vvp.txt")
[ "$passes" -eq 1 ] || fail "the bench printed $passes PASS lines, one expected"
exit 0
