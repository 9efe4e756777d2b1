#!/usr/bin/env bash
# xo frequency against the largest time step
set -euo pipefail
cd "$(dirname "$0")/.."

source tools/xo_deck.sh
run=$XO_RUN
out=build/converge

# Build the tt deck once
prepare_xo_deck "$out"

# Rerun the 10 us transient at each step
for step in 250p 125p 62.5p; do
  sed "s/^tran 62.5p 10u 0 62.5p/tran $step 10u 0 $step/" "$run/run.sp" > "$out/run_$step.sp"
  grep -q "^tran $step 10u 0 $step" "$out/run_$step.sp" || { echo "no 10 us transient in the deck"; exit 1; }
  echo "xo at a $step largest step"
  (cd "$out" && ngspice -b "run_$step.sp" > "run_$step.log" 2>&1) || { echo "ngspice failed at $step"; exit 1; }
  grep "^freq_offset_ppm\|^swing_change_pct" "$out/run_$step.log" || { echo "no figure at $step"; exit 1; }
done
