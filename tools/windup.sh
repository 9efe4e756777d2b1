#!/usr/bin/env bash
# Whole circuit on the crystal for a long run
set -euo pipefail
cd "$(dirname "$0")/.."

# Settings, the wound-up start unless told otherwise
label=${WINDUP_LABEL:-windup}
out=${WINDUP_OUT:-build/windup}
total_us=${WINDUP_US:-150}
report_us=${WINDUP_REPORT_US:-5}
rm_ohm=${WINDUP_RM:-50}
kick=${WINDUP_KICK:-0.6}
start=${WINDUP_START:-rest}
step_ps=${WINDUP_STEP_PS:-62.5}
source_run=$out/source/spec/xo/ff_hot
mkdir -p "$out/run"
export PDK=ihp-sg13g2

# Find the balance with the xo bench as it stands
echo "$label: running the ff_hot xo bench for its balance"
status=0
signoff sim signoff/ducaro.toml xo --corner ff_hot --samples 0 -j 1 --out "$out/source" \
  > "$out/source.txt" 2>&1 || status=$?
test -s "$source_run/run.log" || { tail -20 "$out/source.txt"; echo "$label: no xo run"; exit 1; }
grep -a "^xo search: balance" "$source_run/run.log" \
  || { grep -a "^xo" "$source_run/run.log" | tail -5; echo "$label: the xo search found no balance"; exit 1; }
echo "$label: xo bench returned $status"

# Build the long run from the xo netlist
cp "$source_run/cells.spice" "$out/run/"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/run/"
echo "set num_threads=1" >> "$out/run/.spiceinit"
python3 tools/windup.py "$source_run/run.sp" "$source_run/run.log" "$out/run/run.sp" \
  --label "$label" --us "$total_us" --report-us "$report_us" --rm "$rm_ohm" \
  --kick "$kick" --start "$start" --step-ps "$step_ps"

# Run from the start point, printing each report as it comes
echo "$label: running $total_us us on one thread at a $step_ps ps step"
(cd "$out/run" && stdbuf -oL ngspice -b run.sp 2>&1 | tee run.log | grep --line-buffered "^$label:") \
  || { tail -20 "$out/run/run.log"; echo "$label: ngspice failed"; exit 1; }
grep -q "^$label: swing .* at balance" "$out/run/run.log" || { echo "$label: no final figures"; exit 1; }
