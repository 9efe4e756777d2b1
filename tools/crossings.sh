#!/usr/bin/env bash
# Shortest block benches at the crossings
set -uo pipefail
cd "$(dirname "$0")/.."

corners="ss_cold_hv ff_hot_lv ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot"
benches=${CROSSING_BENCHES:-"negres loadcap squarer bias idle balance"}
out=build/crossings
jobs=${JOBS:-3}
mkdir -p "$out"
export PDK=ihp-sg13g2

# Run one bench at one crossing in a folder of its own
run_one() {
  local bench=$1 corner=$2
  echo "crossings: $bench at $corner"
  if signoff sim benches/crossings.toml "$bench" --corner "$corner" --samples 0 \
       --out "$out/$bench.$corner" > "$out/$bench.$corner.txt" 2>&1; then
    grep -E "^$bench $corner:|^row " "$out/$bench.$corner.txt"
  else
    echo "crossings: $bench at $corner failed"
    tail -5 "$out/$bench.$corner.txt"
    return 1
  fi
}
export -f run_one
export out

# Run every pair, a few at once
status=0
for corner in $corners; do
  for bench in $benches; do
    echo "$bench $corner"
  done
done | xargs -P "$jobs" -n 2 bash -c 'run_one "$0" "$1"' || status=1

# Summarise the rows that were missed
echo "crossings: rows not met"
grep -h "^row .*unmet\|^row .*not measured" "$out"/*.txt || echo "crossings: none"
exit $status
