#!/usr/bin/env bash
# Whole circuit at ff_hot started wound up
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/windup
total_us=${WINDUP_US:-150}
source_run=$out/source/spec/xo/ff_hot
mkdir -p "$out/run"
export PDK=ihp-sg13g2

# Find the balance with the xo bench as it stands
echo "windup: running the ff_hot xo bench for its balance"
status=0
signoff sim signoff/ducaro.toml xo --corner ff_hot --samples 0 -j 1 --out "$out/source" \
  > "$out/source.txt" 2>&1 || status=$?
test -s "$source_run/run.log" || { tail -20 "$out/source.txt"; echo "windup: no xo run"; exit 1; }
grep -a "^xo search: balance" "$source_run/run.log" \
  || { grep -a "^xo" "$source_run/run.log" | tail -5; echo "windup: the xo search found no balance"; exit 1; }
echo "windup: xo bench returned $status"

# Build the long run from the xo netlist
cp "$source_run/cells.spice" "$out/run/"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/run/"
echo "set num_threads=1" >> "$out/run/.spiceinit"
python3 tools/windup.py "$source_run/run.sp" "$source_run/run.log" "$out/run/run.sp" "$total_us"

# Run from the rest point, printing each report as it comes
echo "windup: running $total_us us on one thread, about a minute a microsecond"
(cd "$out/run" && stdbuf -oL ngspice -b run.sp 2>&1 | tee run.log | grep --line-buffered "^windup:") \
  || { tail -20 "$out/run/run.log"; echo "windup: ngspice failed"; exit 1; }
grep -q "^windup: swing .* at balance" "$out/run/run.log" || { echo "windup: no final figures"; exit 1; }
