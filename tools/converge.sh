#!/usr/bin/env bash
# xo figures against the largest time step
set -euo pipefail
cd "$(dirname "$0")/.."

corner=${1:-tt}
steps=${2:-"250p 125p 62.5p"}
table_only=${3:-}
out=build/converge
figures="freq_offset_ppm freq_offset_raw_ppm swing_change_pct idd_ma vctrl_margin_mv amp_ok_min_pct
ready_rise_us clk_start_us clk_early_v clk_duty_pct ready_low_pct code_read"

# Run xo at each step through signoff, unless only the table is asked for
for step in $steps; do
  [ -z "$table_only" ] || break
  run=$out/${corner}_$step
  rm -rf "$run"
  echo "xo at $corner, largest step $step"
  signoff sim signoff/ducaro.toml xo --corner "$corner" --samples 0 --at "largest_step=$step" --out "$run" > "$run.out" 2>&1 \
    || { tail -5 "$run.out"; echo "xo failed at $corner and $step"; exit 1; }
done

# Tabulate the figures and the swings
printf "%-22s" figure; for step in $steps; do printf "%14s" "$step"; done; echo
for name in $figures "xo: swing at 10u"; do
  printf "%-22s" "${name#xo: }"
  for step in $steps; do
    log=$(find "$out/${corner}_$step" -name run.log | head -1)
    [ -n "$log" ] || { echo; echo "no run.log for $step"; exit 1; }
    if [ "${name#xo: }" = "$name" ]; then pattern="^$name = "; else pattern="^$name "; fi
    value=$(grep -m1 "$pattern" "$log" | sed 's/.*[= ]\([-0-9.eE+]*\)\( mV\)\?$/\1/')
    [ -n "$value" ] || { echo; echo "no $name in $log"; exit 1; }
    printf "%14s" "$value"
  done
  echo
done
