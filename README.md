# Ducaro

Ducaro is a 40 MHz Pierce crystal oscillator hard macro for a microcontroller's
main clock, on IHP SG13G2 with the 1.2 V sg13_lv devices (1.08 to 1.32 V, -40
to 105 C). A current-starved CMOS inverter sustains the crystal, a peak-detector
loop with a PI filter regulates the swing at XI, a beta multiplier biases the
loop, a 5-bit MIM bank on each pin trims the load capacitance, and a
self-biased squarer turns the sine into the clock.

Every analog block is a transistor schematic, and the amplifier
(`ducaro_amp`) and the amplitude loop (`ducaro_alc`) are drawn in Magic and
simulated from their extraction in every whole-circuit bench. CI runs every
transistor bench at the five corners and the mismatch samples. The rows that
are not met yet, the model and the logic stand in `signoff/pending`.

```
            VDD                                   EN      TRIM[4:0]
             |                                    |          |
      +------+------+  IREF   +------------+      |          |
      | ducaro_bias |-------->| ducaro_alc |--> READY (AMP_OK until the logic exists)
      +-------------+         | peak det.  |      |          |
                              | PI loop    |      |          v
                      VCTRL   +-----^------+      |   +-------------+
                  +-----------------|-------------+   | ducaro_bank | x2, on XI and XO
                  v                 | XI              +-------------+
           +-------------+          |
  XI o-----+ ducaro_amp  +----------+        +----------------+
     |     | starved inv.|---------------+-->| ducaro_squarer |--> CLK
     |     +-------------+               |   +----------------+
  [crystal]                          XO  o
     |___________________________________|
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| XI, XO | analog | crystal pins; XI is the amplifier input |
| EN | input | high runs the oscillator; low cuts every static path and holds CLK and READY low |
| RST_N | input | reserved for the logic, not connected yet |
| TRIM[4:0] | input | load code; TRIM[k] high switches in 2^k units on both pins |
| TRIM_WE | input | reserved for the logic, not connected yet |
| CLK | output | squared clock, rated load 100 fF |
| READY | output | the loop's AMP_OK until the logic exists: rises at about 80 % of the set point swing, with hysteresis |

## Results

Figures from the whole `signoff run signoff/ducaro.toml` that `.ci/run` made
on a fresh clone of commit 8b0fe4b on 2026-12-23, on the schematic netlists
with estimated wire loads, worst over the corners (tt, ss_cold, ss_hot,
ff_cold, ff_hot) unless a row names fewer. None is from an extracted layout or
from the model yet.

| Row | Limit | Worst figure | Corner | Bench | Source |
|---|---|---|---|---|---|
| Small-signal Rneg, code 31 | at most -150 ohm | -151.9 ohm | ss_hot | `negres` | schematic |
| Regulated swing at XI, lowest | at least 250 mV | 276.5 mV | ss_cold | `dipole` | schematic |
| Regulated swing at XI, highest | at most 450 mV | 375.9 mV | ff_hot | `dipole` | schematic |
| Drive level | at most 200 uW | 176.7 uW | ff_hot | `dipole` | schematic |
| Swing under mismatch, lowest | at least 250 mV | 306.6 mV | tt, 10 samples | `balance` | schematic |
| Swing under mismatch, highest | at most 450 mV | 347.1 mV | tt, 10 samples | `balance` | schematic |
| Drive under mismatch | at most 200 uW | 111.2 uW | tt, 10 samples | `balance` | schematic |
| Load capacitance, code 0 | at least 6 pF | 6.24 pF | ff_cold | `loadcap` | schematic |
| Load capacitance, code 31 | at most 12 pF | 11.55 pF | ff_hot | `loadcap` | schematic |
| Load capacitance monotonic | 1 | 1 | every corner, 30 samples | `loadcap` | schematic |
| Largest code step | at most 0.25 pF | 0.152 pF | ff_hot | `loadcap` | schematic |
| Clock duty, 250 to 450 mV | 45 to 55 % | 50.68 to 51.12 % | ff_hot | `squarer` | schematic |
| Clock duty under mismatch | 45 to 55 % | 49.81 to 51.52 % | tt, 30 samples | `squarer` | schematic |
| Supply current | at most 1.5 mA | 0.336 mA | tt | `xo` | schematic |
| Clock above series resonance, tt (clock_tt) | 0 to 500 ppm | 176.2 ppm | tt | `xo` | schematic |
| Swing change, tt (held_tt) | at most 2 % | 0.83 % | tt | `xo` | schematic |
| Clock above series resonance | 0 to 500 ppm | 148.4 to 214.2 ppm | ss_cold to ff_cold | `xo` | schematic |
| Swing change, last 2 us | at most 2 % | 1.08 % | ff_cold | `xo` | schematic |
| Bias start-up | at most 5 us | 0.43 us | ss_cold | `bias` | schematic |
| Squarer start-up | at most 5 us | 0.021 us | ss_cold | `squarer` | schematic |
| Loop phase margin | at least 45 deg | not built | | `model` | model |
| Trim residue | at most 4 ppm | not built | | `model` | model |
| Model against transistors | at most 10 % | not built | | `model` | model |
| Logic bench, reset test, flow | 0 failures, no negative slack | not built | | `logic`, `flow` | |
| Phase-noise floor (stretch) | at most -145 dBc/Hz | not built | | `noise` | |

Project rows, not in the specification:

| Row | Limit | Worst figure | Corner | Bench |
|---|---|---|---|---|
| Off plate voltage, 450 mV on the pins | at most 1.5 V | 1.095 V | ff_cold | `loadcap` |
| Off switch Vds, 450 mV on the pins | at most 1.5 V | 1.095 V | ff_cold | `loadcap` |
| Off plate voltage, running at balance | at most 1.5 V | 1.323 V | ff_hot | `dipole` |
| VCTRL inside its range, last 2 us | at least 50 mV | 250 mV | ss_cold | `xo` |
| Clock duty at 200 mV | 45 to 55 % | 51.36 % | ff_hot | `squarer` |
| Clock duty at 230 mV | 45 to 55 % | 51.20 % | ff_hot | `squarer` |

Every transistor row above is met on the schematic at every corner, but the
specification asks for the core extracted, which is not drawn yet. The dipole
reads codes 0, 16 and 31 rather than all 32, and the whole-circuit swing is
still moving slowly toward its balance at the end of the 10 us run. All three
stand in `signoff/pending`, with the reasons given in `doc/design_notes.rst`.

`doc/xo_tt.png` shows XI, XO and CLK for the last 50 ns of the 10 us
whole-circuit run at tt. `make sim` remakes it (in `build/`) with
`tools/plot_xo.py`.

![Whole circuit at tt](doc/xo_tt.png)

## Commands

You need the tools of this machine's image (xschem, ngspice, Magic, KLayout's
Python module, and `signoff`, the project's sign-off command) and Python 3 with the packages in
`requirements.txt`.

```
make                   # netlist every schematic, draw and extract the core
make sim               # the whole circuit on the crystal at tt: figures and build/xo_tt.png
make check             # build, signoff run on every configuration in signoff/, and pytest
make layout-plots      # doc/ducaro_amp_layout.png and doc/ducaro_alc_layout.png
make crossings         # shortest block benches at the crossings of the ranges
make balance-mismatch  # balance at ff_hot with 10 mismatch samples
make windup            # whole circuit at ff_hot started with the filter wound up
make converge kicks    # xo at three time steps, and with kicks of 0.90 and 1.10
```

The longer targets run outside CI, and `doc/design_notes.rst` records their
results. The layout pictures are generated files, made by
`tools/plot_layout.py` from the GDS that `make layouts` writes.

The drawn cells are built by `layout/ducaro_amp.tcl` and
`layout/ducaro_alc.tcl` through Magic and the kit's device generators.
`tools/gds_markers.py` adds the resistor marker layers that Magic leaves out,
and `tools/merge_fingers.py` merges the parallel fingers of the extracted
netlist that `signoff extract` writes, so that the whole-circuit runs keep
their speed. Each drawn cell has a configuration of kind analog
(`signoff/ducaro_amp.toml`, `signoff/ducaro_alc.toml`) with its own bench.

![ducaro_amp layout](doc/ducaro_amp_layout.png)

![ducaro_alc layout](doc/ducaro_alc_layout.png)

CI runs `.ci/run`, which installs what it needs and calls `make check`.
`signoff` judges the design against the locked specification in
`signoff/ducaro.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. While rows are still open, the run ends with
SIGNOFF OPEN, and the open rows are listed with their reasons in
`signoff/pending`, which CI prints.

## Documents

- `doc/design_notes.rst`: design failures met, with cause and fix, and run times
- `doc/design_review.rst`: the review findings and the test that covers each
