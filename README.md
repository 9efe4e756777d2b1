# Ducaro

Ducaro is a 40 MHz Pierce crystal oscillator hard macro for a microcontroller's
main clock, on IHP SG13G2 with the 1.2 V sg13_lv devices (1.08 to 1.32 V, -40
to 105 C). A current-starved CMOS inverter sustains the crystal, a peak-detector
loop with a PI filter regulates the swing at XI, a beta multiplier biases the
loop, a 5-bit MIM bank on each pin trims the load capacitance, and a
self-biased squarer turns the sine into the clock. A small logic block,
`ducaro_ctrl`, holds the trim code and releases the clock once the swing is
regulated.

Every analog block is a transistor schematic, and the amplifier
(`ducaro_amp`) and the amplitude loop (`ducaro_alc`) are drawn in Magic and
simulated from their extraction in every whole-circuit bench. The whole
circuit runs `ducaro_ctrl` from its RTL in Icarus through ngspice's
`d_cosim`. CI runs every transistor bench at the five corners and the
mismatch samples. The rows that are not met yet and the model stand in
`signoff/pending`.

```
            VDD                                        EN  RST_N  TRIM[4:0]  TRIM_WE
             |                                          |    |       |          |
      +------+------+  IREF   +------------+  AMP_OK   +-v----v-------v----------v-+
      | ducaro_bias |-------->| ducaro_alc |---------->|        ducaro_ctrl        |--> CLK
      +-------------+         | peak det.  |           | trim register, READY,     |--> READY
                              | PI loop    |           | clock gate                |
                      VCTRL   +-----^------+           +----^-------------+--------+
                  +-----------------|                 CLK_XO|             | CODE[4:0]
                  v                 | XI                    |             v
           +-------------+          |                       |      +-------------+
  XI o-----+ ducaro_amp  +----------+        +----------------+    | ducaro_bank | x2, on XI and XO
     |     | starved inv.|---------------+-->| ducaro_squarer |    +-------------+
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
| RST_N | input | low clears READY and the code (to 0) |
| TRIM[4:0] | input | load code, written on the rising edge of TRIM_WE; code k switches in k units on both pins |
| TRIM_WE | input | write strobe: each rising edge is one write |
| CLK | output | gated clock from `ducaro_ctrl`, 0 until READY, rated load 100 fF |
| READY | output | high once the loop's AMP_OK has held for 256 cycles of the crystal clock with no write waiting |

The ports are those of the first cut. RST_N and TRIM_WE are now live: the
banks take the code that `ducaro_ctrl` holds, not TRIM itself, so you write
a code with a TRIM_WE pulse after RST_N has risen. READY is the logic's
qualified READY, and CLK the squarer's output through the logic's clock
gate. The section Control logic gives the timing.

## Results

The table's figures come from the `.ci/run` of commit 3bf8c91 on a fresh
clone on 2 cores, on the extracted netlists of `ducaro_amp` and `ducaro_alc`
and the schematics of the other blocks, with `ducaro_ctrl` as RTL, worst
over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) unless a row
names fewer. Every locked row of the specification is met there. The
project row on the start from rest is not met since the model was corrected
(see Model), and `signoff/pending` lists it. The model rows come
from the `model` bench in the same run, and `doc/datasheet.rst` gives
minimum, typical and maximum.

| Row | Limit | Worst figure | Corner | Bench | Source |
|---|---|---|---|---|---|
| Small-signal Rneg, code 31 | at most -150 ohm | -198.4 ohm | ss_hot | `negres` | extracted |
| Regulated swing at XI, lowest | at least 250 mV | 286.1 mV | ss_cold | `dipole` | extracted |
| Regulated swing at XI, highest | at most 450 mV | 379.9 mV | ff_cold | `dipole` | extracted |
| Drive level | at most 200 uW | 175.2 uW | ff_hot | `dipole` | extracted |
| Load capacitance, code 0 (running) | at least 6 pF | 6.36 pF | ff_cold | `loadcap` | extracted |
| Load capacitance, code 31 (running) | at most 12 pF | 11.82 pF | ff_hot | `loadcap` | extracted |
| Largest code step | at most 0.25 pF | 0.133 pF | ss_hot | `loadcap` | extracted |
| Clock duty, squarer | 45 to 55 % | 50.16 to 50.84 % | ff_hot, ss_cold | `squarer` | schematic |
| Supply current, tt, Rm 50 ohm, code 16 | at most 1.5 mA | 0.281 mA, logic not counted | tt | `xo` | extracted |
| Frequency above series resonance | 0 to 500 ppm | 176.5 to 216.2 ppm | ss_cold, ff_cold | `xo` | extracted |
| READY and CLK start (project rows) | by 10 us | 6.505 and 6.530 us | ss_cold | `xo` | extracted, RTL |
| CLK duty after READY (project row) | 45 to 55 % | 50.25 to 51.79 % | ss_cold, ff_hot | `xo` | extracted, RTL |
| AMP_OK over the last 2 us | at least 90 % of VDD | 99.99 % | every corner | `xo` | extracted |
| READY after it rises (project row) | at least 90 % of VDD | 100 % | every corner | `xo` | extracted, RTL |
| Code on the bank gates (project row) | 16, as written | 16 | every corner | `xo` | extracted, RTL |
| Supply current with EN low | at most 1 uA at tt | 0.012 uA (0.85 uA at ff_hot) | tt | `idle` | extracted |
| Loop source headroom | at least 50 mV | 68.4 mV | ss_hot | `dipole` | extracted |
| Amplifier alone, Rneg | at most -150 ohm | -207.9 ohm | ss_hot | `amp_negres` | extracted |
| Loop alone, set point, lowest | at least 250 mV | 289.3 mV | ss_cold | `alc_balance` | extracted |
| Amplitude-loop phase margin | at least 45 deg | 63.0 deg | ss_cold | `model` | model |
| Trim residue | at most 4 ppm | 1.24 ppm | ff_hot | `model` | model |
| Model against transistors, regulated swing | at most 10 % | 1.68 % | ss_cold | `model` | model |
| Start from rest, peak swing and drive (project rows) | at most 450 mV, 200 uW | 465.2 mV (not met), 166.7 uW | ff_hot | `model` | model |
| Third overtone once regulated (project row) | decays | -2.76 per ms | ff_cold | `model` | model |
| Phase-noise floor, 100 kHz (stretch) | at most -145 dBc/Hz | -156.9 dBc/Hz, estimate from `.noise` | ff_cold | `noise` | extracted |
| Logic bench, reset test, flow | | see Control logic | | `logic`, `flow` | RTL, gate level |

## Getting started

On a machine with this image's tools, two commands do the whole set-up and
the checks from a fresh clone:

```
make sim     # build everything, then the whole circuit at tt and build/xo_tt.png
make check   # signoff run on every configuration in signoff/, and pytest
```

`make sim` makes the Python environment in `build/venv` from
`requirements.txt`, netlists the schematics, compiles the control logic for
the whole circuit, draws and extracts the amplifier and the loop, and then
runs `xo` at tt. `make check` builds the same and runs the sign-off and the
tests. `.ci/run` installs `make`, calls `make check`, prints
`signoff/pending`, and ends with the run's core-minute table from
`tools/ci_cost.py`, which sums the wall time of every run folder under
`build/signoff` (from its deck to its log's last write).

The benches with the dipole source and `xo` step at 250 ps, where every
amplitude, resistance and load figure lies within 0.5 % of its value at
62.5 ps. `xo` prints its raw frequency beside the figure it is judged on,
which adds back the trapezoidal error (w h)^2/12 of the steps that it took
(`doc/design_notes.rst`, Whole-circuit run cost). The balance searches
start from one settled run with the swing applied, take secant steps on the
loop current from the nominal balance, and read it after 0.8 us, because
the loop's mirror settles over about a microsecond. At ss_cold the settled
search reads the balance at code 16 about 3 % below the whole circuit's
swing (286.1 against 295.8 mV in the CI run of 3bf8c91), where the earlier
bisection agreed with it
(`doc/design_notes.rst`, Search and step cost).

The running load capacitance is read with the dipole source where Rd,
with C0 across it, balances Rm. `xo` prints the load that the motional
branch sees over its last 2 us at code 16, and the pins' Rd and Xd without
C0. In the CI run of b9402be its swing was still rising at 10 us, so the
motional branch saw -60.3 ohm at tt and -54.8 ohm at ff_hot, and the load
read 8.09 pF and 8.58 pF. The dipole read at the same Rd gives 8.18 pF and
8.74 pF (`doc/design_notes.rst`, running load against the xo frequency).
`xo` counts the motional current's zero crossings for its frequency figure.

The table below puts schematic and extracted figures side by side. The
extracted figures come from the CI run of b9402be, and the schematic ones
from single-corner `signoff sim --schematic` runs of the same benches and
design. `negres` is at code 31, `dipole` gives the regulated swing over
codes 0, 16 and 31 and Rm 10 to 50 ohm, and `xo` the swing at XI after
10 us of the whole circuit on the crystal.

| Corner | `negres` schematic | `negres` extracted | `dipole` schematic | `dipole` extracted | `xo` schematic | `xo` extracted |
|---|---|---|---|---|---|---|
| tt | -307.4 ohm | -310.2 ohm | 304 to 319 mV | 330 to 346 mV | 315 mV | 340 mV |
| ss_cold | -253.3 ohm | -253.8 ohm | 266 to 273 mV | 291 to 298 mV | 275 mV | 296 mV |
| ss_hot | -199.3 ohm | -198.4 ohm | 278 to 283 mV | 301 to 308 mV | 288 mV | 310 mV |
| ff_cold | -385.9 ohm | -397.8 ohm | 321 to 341 mV | 359 to 379 mV | 340 mV | 369 mV |
| ff_hot | -274.1 ohm | -275.8 ohm | 330 to 344 mV | 355 to 370 mV | 335 mV | 360 mV |

The drawn loop regulates 7 % to 12 % higher than its schematic, because
the wiring on the detector's input divides the signal that it sees, which
raises the set point. `doc/design_notes.rst` records
the runs outside CI (crossings, mismatch at ff_hot, the ladder attempts,
the wound-up start).

The `noise` bench estimates the phase-noise floor at 100 kHz from `.noise`
at the dipole's balance bias, with Leeson's formula in `model/noise.py`
(stretch row `pn_floor`, at most -145 dBc/Hz, which gates nothing).
`doc/design_notes.rst` records its figures at the five corners, the dipole
balance over all 32 codes, the frequency against supply, and the pictures
that `tools/plot_datasheet.py` draws from those runs.

![Running load and pulling against code, model](doc/ducaro_load_code.png)

`doc/xo_tt.png` shows XI, XO and CLK for the last 50 ns of the 10 us
whole-circuit run at tt. `make sim` remakes it (in `build/`) with
`tools/plot_xo.py`.

![Whole circuit at tt](doc/xo_tt.png)

## Model

`model/ducaro_model.py` is the oscillator's model, and the `model` command
bench (`model/bench.py`) fits it at each corner to block simulations that it
runs itself. These are the loop block's balance, the whole circuit's
transistor balance at code 16, dipole reads of the pins at codes 0, 16 and
31, the loop's AC and DC reads at each balance, and the pins' impedance at
40 and 120 MHz. It prints the loop's phase margin, the trim residue and the gap
between the model's regulated swing and the transistors', and keeps its fit
in `model.json` in its run folder. `doc/design_notes.rst` (Model) has the
figures at each corner, the start from rest, the third overtone, and the
envelope against a 200 us whole-circuit run.

The model takes the loop's current from a DC table over VPK and VCTRL and
the filter node from its clamp curve, and so follows the 200 us
whole-circuit run at ff_hot with Rm 10 ohm within 10 mV (peak 437.2 against
442.7 mV). Its start from rest then peaks at 455.1 mV at ff_cold and
465.2 mV at ff_hot, over the project row's 450 mV. The circuit change that
cuts this overshoot (the filter clamp's level or a soft set point) is left
for the loop's redraw, and `signoff/pending` lists the row
(`doc/design_notes.rst`, Model cost and overshoot).

For the production trim you measure the clock's error at code 16, or
better at codes 16 and 0, and pass it to the trim procedure, which prints
the load code to write.

```
python3 -m model.trim 16:+12.5 0:+44.0
```

| Argument | Meaning |
|---|---|
| CODE:ERROR_PPM | error of the clock against its target at that load code, in ppm |

It refuses a code outside 0 to 31, an error beyond 500 ppm, two
measurements at one code, and a pair whose difference fits no load step
within 0.5 to 1.5 of nominal.

## Control logic

`ducaro_ctrl` (`logic/ducaro_ctrl.sv`) holds the trim code and releases the
clock once the swing is regulated. It is built, simulated and routed on its
own, and the whole circuit runs its RTL in Icarus (see In the whole circuit
below).

| Port | Direction | Function |
|---|---|---|
| CLK_XO | input | squared crystal clock from `ducaro_squarer` |
| RST_N | input | low clears READY, the count and the code (to 0) |
| EN | input | low clears READY and the count, and lets a write reach CODE with no clock |
| TRIM[4:0] | input | load code, taken on the rising edge of TRIM_WE |
| TRIM_WE | input | write strobe: each rising edge is one write |
| AMP_OK | input | swing regulated, from `ducaro_alc` |
| CODE[4:0] | output | load code to both banks |
| CLK | output | gated clock, 0 from reset and while READY is low |
| READY | output | high once AMP_OK has held for 256 cycles of CLK_XO with no write waiting |

With EN low, a write reaches CODE at once through an open latch, with no
clock. With EN high, the write is captured at once and raises a request,
and CODE keeps its value until CLK_XO runs. The request crosses to CLK_XO
through two flops. On the next edge READY falls, and one cycle later, with
CLK stopped, a single pulse of CLK_XO loads the captured code into CODE.
The count of 256 then starts again. A write made before the crystal runs is
loaded in its first cycles, and of two such writes the later code is
loaded. Keep TRIM steady from before TRIM_WE rises until after it, and keep
TRIM_WE low while EN rises.

Each rising edge of TRIM_WE is one write. A TRIM_WE that stays high starts
no further write, so you can drive it from a flop on CLK even though the
write stops CLK until READY returns. Any write, even one shorter than a
CLK_XO period, raises the request, and a write made while a request waits
is part of the code loaded.

AMP_OK also crosses through two flops. READY rises at the 256th edge of
CLK_XO in a row that sees AMP_OK high, so 258 cycles after AMP_OK rises,
and a write or AMP_OK low drops it and restarts the count. CLK is the
kit's clock gate `sg13g2_lgcp_1` on CLK_XO, enabled by READY, and ANDed
with a copy of READY taken on the falling edge of CLK_XO. Its first pulse
starts on the edge after READY rises and its last pulse on the edge that
drops READY, both whole. EN or RST_N low clears the copy at once and can
cut a pulse, so use them to abort, not to stop the clock.

| Event | CLK_XO edges after it |
|---|---|
| AMP_OK rises, held | READY rises at the 258th |
| A write while running | READY falls at the 3rd, CODE loads at the 4th, READY returns at the 260th |
| EN or RST_N rises | the block counts from the 3rd |

### In the whole circuit

`spice/ducaro.spice` holds two levels. `ducaro_analog` is the analog part:
bias, loop, amplifier, both banks on CODE[4:0], and the squarer, whose
output is CLK_XO. `ducaro` is the macro with the ports above: it adds
`ducaro_ctrl` through ngspice's `d_cosim` code model with Icarus, and an
estimated 30 fF for the logic's clock pins on CLK_XO.

| Piece | What it does |
|---|---|
| `adc_bridge` | reads CLK_XO, RST_N, EN, TRIM[4:0], TRIM_WE and AMP_OK at half the supply, 50 mV hysteresis |
| `d_cosim` | runs `build/logic/ducaro_ctrl.vvp`, one input vector and one output vector, 240 ps output delay, so that with the input bridge its edges land on the 250 ps steps |
| `dac_bridge` and B sources | drive CODE[4:0], CLK and READY between VSS and VDD, 100 ps edges; an unknown is driven low |
| `logic/ducaro_ctrl_cosim.v` | the wrapper that unpacks the two vectors into the block's ports |
| `logic/cosim.ys` | Yosys writes the block as plain Verilog, which Icarus then compiles with the kit's `sg13g2_lgcp_1` model |

`make netlists` (and so `make all` and CI) builds `build/logic/ducaro_ctrl.vvp`.
The logic draws no supply current in the whole circuit: the bridges drive
from ideal sources, so `xo`'s idd_ma leaves out the logic's budget of
0.05 mA and the 100 fF CLK load.

Icarus runs once in an ngspice process. After its first analysis a
`reset` or a second analysis finds the simulation spent, and the instance
then runs with no ports. `benches/ducaro_pins.spice` therefore takes the
parameter `logic`. With `logic` at 0, the default, the bench holds the
analog part at the code on its TRIM pins, with CLK at CLK_XO and READY at
AMP_OK. With `logic` at 1 it places the macro. The block benches (`negres`,
`loadcap`, `dipole`, `balance`, and the bisection runs) keep the analog
part, since the code register is static while they read. `xo` runs its
balance search on the analog part, then sets `logic` to 1 for its one long
run. `idle` runs one transient with the macro. Inner nodes of the macro
bench are under `xd.xanalog`, for example `xd.xanalog.vctrl`.

The figures below come from single `signoff sim` runs of this design on
the extracted amplifier and loop (`doc/design_notes.rst`, whole-circuit
runs with the logic). `xo` has not yet run with the logic at ss_hot and
ff_cold.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| READY rises (project row) | by 10 us | 6.501 us | 6.503 us | 6.501 us | `xo` |
| CLK starts (project row) | by 10 us | 6.526 us | 6.528 us | 6.526 us | `xo` |
| CLK before READY (project row) | at most 0.05 V | 0 V | 0 V | 0 V | `xo` |
| CLK duty after READY (project row) | 45 to 55 % | 50.68 % | 50.43 % | 51.49 % | `xo` |
| READY with EN low (project row) | at most 0.05 V | 0 V | | | `idle` (0 V at ss_hot too) |

A write while running (DR-11) was run once at ss_cold with `make
running-write`. READY dropped about 52 ns after each write, CLK stopped
after a whole pulse and restarted 259 cycles later, no CLK pulse was shorter
than 12.36 ns of the 25 ns period, and AMP_OK stayed high.

### Bench and flow

The bench, its reference model and the synthesis scripts are in `logic/`.
`logic/ducaro_ctrl_bench.sv` checks the block against
`logic/ducaro_ctrl_model.sv`, a model written apart from the RTL, in the
middle of every CLK_XO phase. It drives TRIM_WE from a flop on CLK, writes
before the first CLK_XO edge, lets AMP_OK chatter, holds it high for 254
to 257 samples, drops EN in the middle of the count and resets in the middle of a CLK
pulse. It checks that CODE only changes under a gated CLK, measures every
CLK pulse at a start and a stop, and counts the outputs that are unknown
after each reset.

```
make logic      # the bench on the RTL, then on the synthesised netlist at slow and fast
make flow       # the stock flow, its figures, and the bench on the routed netlist
make flow-plot  # the flow, then doc/ducaro_ctrl_layout.png
```

`make logic` runs `tools/logic_bench.py`, which writes to `build/logic`. It
runs the bench in Icarus on the RTL, synthesises the block with Yosys and
the kit's typical Liberty (`logic/synth.tcl`), and runs the bench again on
the netlist with the cells' delays from the slow and fast Liberty, written
by OpenSTA (`logic/sdf.tcl`). It prints `failures` and `reset_unknowns`
summed over the three runs, and `clk_pulse_min_pct`, the shortest CLK high
or low time at a start or stop as a share of the CLK_XO period.

`make flow` runs `tools/flow.py`, which runs the kit's stock OpenROAD flow
(ORFS in `$FLOW_HOME`) with `flow/config.mk` and `flow/ducaro_ctrl.sdc` into
`build/flow`. The flow repairs and reports the slow and fast corners with
a 5 % derate. The script reads `route_violations`, `setup_slack_ns` and
`hold_slack_ns` from the flow's own reports, then runs the bench on the
routed netlist with its clock tree and extracted wires at both corners. It
exits non-zero if the flow fails or a figure is missing. `FLOW_CORES` sets
the cores that the flow uses (1 by default).

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Mismatches with the model, RTL and gate level | 0 | 0 of 16,897 checks on the RTL | `logic` |
| Outputs unknown after reset | 0 | 0 | `logic` |
| Shortest CLK pulse at a start or stop (project row) | at least 45 % | 49.60 % (slow) | `logic` |
| Router violations | 0 | 0 | `flow` |
| Setup slack, worst of slow and fast | at least 0 | 11.46 ns | `flow` |
| Hold slack, worst of slow and fast | at least 0 | 0.118 ns | `flow` |
| Routed netlist, mismatches and unknowns after reset (project rows) | 0 | 0 | `flow` |
| Routed netlist, shortest CLK pulse (project row) | at least 45 % | 48.57 % (slow) | `flow` |

These figures come from the `.ci/run` of commit 4ff7839, and match single
`signoff sim` runs of the `logic` and `flow` benches. The planted fault
`tests/faults/ready_early.patch` releases READY one cycle early, and the
bench then counts 26 failures in each of its three runs.

![ducaro_ctrl routed](doc/ducaro_ctrl_layout.png)

## Commands

You need the tools of this machine's image (xschem, ngspice, Magic, KLayout's
Python module, Icarus Verilog, Yosys, OpenSTA, the OpenROAD flow in
`$FLOW_HOME`, and `signoff`, the project's sign-off command) and Python 3
with the packages in `requirements.txt`.

```
make                   # netlist every schematic, draw and extract the core
make sim               # the whole circuit on the crystal at tt: figures and build/xo_tt.png
make check             # build, signoff run on every configuration in signoff/, and pytest
make layout-plots      # doc/ducaro_amp_layout.png and doc/ducaro_alc_layout.png
make crossings         # shortest block benches at the crossings of the ranges
make balance-mismatch  # balance at ff_hot with 10 mismatch samples
make windup            # whole circuit at ff_hot started with the filter wound up
make converge kicks    # xo at three time steps, and with kicks of 0.90 and 1.10
make settling          # whole circuit at ff_hot, Rm 10 ohm, 200 us from 0.8 of balance
make dipole-codes      # dipole balance, drive, Rd slope and running load at all 32 codes, tt
make supply            # xo at tt with VDD 1.08, 1.2 and 1.32 V
make datasheet-plots   # doc/ducaro_*.png from the runs above, negres, noise and the model bench
make logic             # control logic bench, RTL and gate level
make flow              # stock flow on the control logic, and the bench on its routed netlist
make -j2 running-write # whole circuit at ss_cold and ff_hot, code 16 to 15 and back while running
```

The longer targets run outside CI, and `doc/design_notes.rst` records their
results. The layout pictures are generated files, made by
`tools/plot_layout.py` from the GDS that `make layouts` writes. The other
PNGs in `doc/` are generated by `tools/plot_datasheet.py` from the run
folders that `make datasheet-plots` names, the model's from the CI run's
`model` folders in `build/signoff/ducaro`.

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

- `doc/datasheet.rst`: the macro's user guide, with its electrical table, trim procedure and main curves
- `doc/design_notes.rst`: design failures met, with cause and fix, and run times
- `doc/design_review.rst`: the review findings and the test that covers each
