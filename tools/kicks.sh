#!/usr/bin/env bash
# xo at tt started at 0.90 and 1.10 of the balance current
set -euo pipefail
cd "$(dirname "$0")/.."

source tools/xo_deck.sh
run=$XO_RUN
out=build/kicks

# Build the tt deck once
prepare_xo_deck "$out"

# Rerun with each kick, both at once
pids=()
for kick in 0.90 1.10; do
  sed "s/^let ikick_now = 0.975 \* im_bal/let ikick_now = $kick * im_bal/" "$run/run.sp" > "$out/run_$kick.sp"
  grep -q "^let ikick_now = $kick" "$out/run_$kick.sp" || { echo "no kick line in the deck"; exit 1; }
  echo "xo with the motional current started at $kick of balance"
  (cd "$out" && ngspice -b "run_$kick.sp" > "run_$kick.log" 2>&1) &
  pids+=($!)
done
for pid in "${pids[@]}"; do
  wait "$pid" || { echo "ngspice failed"; exit 1; }
done

# Report the swings, VCTRL and the figures
for kick in 0.90 1.10; do
  echo "kick $kick"
  grep "^xo: swing at\|^xo: VCTRL from\|^freq_offset_ppm\|^swing_change_pct\|^vctrl_margin_mv" "$out/run_$kick.log" \
    || { echo "no figure with kick $kick"; exit 1; }
done
