# Shared by the xo reruns outside CI

XO_RUN=build/signoff/ducaro.sim.xo/spec/xo/tt

# Build the tt xo deck and copy it to a run folder of its own
prepare_xo_deck() {
  local out=$1
  mkdir -p "$out"
  export PDK=ihp-sg13g2
  signoff sim signoff/ducaro.toml xo --corner tt >/dev/null
  cp "$XO_RUN/cells.spice" "$out/"
  # Link the control logic that the deck's d_cosim names in its own folder
  cp -P "$XO_RUN"/cosim* "$out/"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"
  echo "set num_threads=1" >> "$out/.spiceinit"
}
