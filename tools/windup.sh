#!/usr/bin/env bash
# Whole circuit at ff_hot started wound up
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/windup
mkdir -p "$out"
export PDK=ihp-sg13g2

# Build the ff_hot xo deck
echo "windup: building the ff_hot xo deck"
signoff sim signoff/ducaro.toml xo --corner ff_hot --out "$out/source" > "$out/source.txt" 2>&1 || true
run=$out/source/spec/xo/ff_hot
test -s "$run/run.sp" || { echo "windup: no xo deck"; exit 1; }
cp "$run/cells.spice" "$out/"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"
echo "set num_threads=1" >> "$out/.spiceinit"
python3 tools/windup.py "$run/run.sp" "$out/run.sp"

# Run 150 us with the filter and VCTRL at their rest and the crystal at 0.6 of balance
echo "windup: running 150 us"
(cd "$out" && ngspice -b run.sp > run.log 2>&1) || { tail -20 "$out/run.log"; echo "windup: ngspice failed"; exit 1; }
grep "^windup:" "$out/run.log" || { echo "windup: no report"; exit 1; }
