# Ducaro

Ducaro is a 40 MHz Pierce crystal oscillator hard macro for a microcontroller's
main clock, on IHP SG13G2 with the 1.2 V sg13_lv devices (1.08 to 1.32 V, -40
to 105 C). A current-starved CMOS inverter sustains the crystal, a peak-detector
loop with a PI filter regulates the swing at XI, a beta multiplier biases the
loop, a 5-bit MIM bank on each pin trims the load capacitance, and a
self-biased squarer turns the sine into the clock.

This is the first cut: every analog block is drawn as a transistor schematic
and the whole circuit oscillates, regulated, at the typical corner. The other
corners, mismatch, the layout of the core, the model and the logic are not
done yet, and each stands in `signoff/pending`.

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
| EN | input | high runs the oscillator; low stops the amplifier, loop and bias |
| RST_N | input | reserved for the logic, not connected yet |
| TRIM[4:0] | input | load code; TRIM[k] high switches in 2^k units on both pins |
| TRIM_WE | input | reserved for the logic, not connected yet |
| CLK | output | squared clock, rated load 100 fF |
| READY | output | the loop's AMP_OK: the swing is above 90 % of its set point |

## Results

Figures from `signoff sim signoff/ducaro.toml BENCH --corner tt` on the
schematic netlists with estimated wire loads. None is from an extracted layout
or from the model yet.

RESULTS_TABLE

## Commands

You need the tools of this machine's image (xschem, ngspice, and `signoff`,
the project's sign-off command) and Python 3 with the packages in
`requirements.txt`.

```
make          # netlist every schematic into build/xschem
make sim      # the whole circuit on the crystal at tt: figures and build/xo_tt.png
make check    # build, signoff run on every configuration in signoff/, and pytest
```

CI runs `.ci/run`, which installs what it needs and calls `make check`.
`signoff` judges the design against the locked specification in
`signoff/ducaro.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. While rows are still open, the run ends with
SIGNOFF OPEN, and the open rows are listed with their reasons in
`signoff/pending`, which CI prints.

## Documents

- `doc/design_notes.rst`: design failures met, with cause and fix, and run times
- `doc/design_review.rst`: the review findings and the test that covers each
