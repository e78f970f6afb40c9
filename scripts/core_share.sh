#!/usr/bin/env bash
# CPU time of one ngspice run when N copies of it run at once on this machine.
#
#   scripts/core_share.sh RUN_FOLDER N...
#
# RUN_FOLDER is a run folder that signoff wrote (run.sp and cells.spice). For each N, N copies run
# at once in build/core_share/N/K, and the line printed gives N, the wall time and the mean CPU time
# of a copy, from /usr/bin/time. A copy that fails stops the script.
set -euo pipefail
src=$(readlink -f "$1"); shift
for n in "$@"; do
  out=build/core_share/$n
  rm -rf "$out"; mkdir -p "$out"
  start=$(date +%s.%N)
  pids=""
  for k in $(seq 1 "$n"); do
    dir=$(readlink -f "$out")/$k; mkdir -p "$dir"
    cp "$src/run.sp" "$src/cells.spice" "$dir/"
    sed -i "s#$src#$dir#g" "$dir/run.sp"
    ( cd "$dir" && /usr/bin/time -f "%U %S" -o time.txt ngspice -b run.sp > run.log 2>&1 ) & pids="$pids $!"
  done
  for pid in $pids; do wait "$pid" || { echo "core_share: a copy failed, see $out" >&2; exit 1; }; done
  end=$(date +%s.%N)
  awk -v n="$n" -v wall="$(echo "$end - $start" | bc)" '{cpu += $1 + $2} END {printf "copies %d: wall %.0f s, CPU of a copy %.1f s\n", n, wall, cpu / NR}' "$out"/*/time.txt
done
