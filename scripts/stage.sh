#!/usr/bin/env bash
# stage.sh NAME COMMAND...: runs one stage of the build and prints its wall time and its
# core-minutes (user plus system CPU of the stage's processes), then exits with its status.
set -u
name=$1
shift
start=$(date +%s.%N)
"$@"
rc=$?
end=$(date +%s.%N)
# `times` prints the shell's and then its children's user and system time; it must run in this
# shell (a pipe or $(...) would show a subshell's), so it writes to a file first
tfile=$(mktemp)
times > "$tfile"
cpu=$(tail -n 1 "$tfile" | awk '{ t = 0; for (i = 1; i <= 2; i++) { split($i, a, "m"); sub("s", "", a[2]); t += a[1] * 60 + a[2] } print t }')
rm -f "$tfile"
awk -v n="$name" -v s="$start" -v e="$end" -v c="$cpu" -v rc="$rc" \
  'BEGIN { printf "stage %s: %.1f s wall, %.2f core-minutes, exit %d\n", n, e - s, c / 60, rc }'
exit "$rc"
