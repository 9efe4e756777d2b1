Ducaro datasheet
================

Ducaro is a 40 MHz Pierce crystal oscillator hard macro for a
microcontroller's main clock, on IHP SG13G2 with the 1.2 V sg13_lv devices.
You connect a 40 MHz fundamental AT-cut crystal between XI and XO, and the
macro starts it, regulates its swing at XI to 250 to 450 mV peak within a
safe drive level, trims the load capacitance with a 5-bit code, and delivers
a square clock on CLK. READY rises once the swing is regulated and the code
is loaded, and CLK runs only while READY is high.

A current-starved CMOS inverter sustains the crystal. A peak detector at XI
and a transconductor with a series RC filter set the inverter's current
through VCTRL, so the swing at XI is held at a set point that is a fixed
share of VDD. A beta multiplier biases the loop, a binary-weighted MIM bank
on each pin sets the load, and a self-biased inverter squares the sine at XO.
The control logic holds the trim code, qualifies the swing over 256 crystal
cycles and gates the clock.

Block diagram
-------------

::

             VDD                                      EN  TRIM[4:0]  TRIM_WE
              |                                        |      |         |
       +------+------+       IREF      +----------+    v      v         v
       | ducaro_bias |---------------->|ducaro_alc| +--------------------+
       +-------------+                 | detector | |    ducaro_ctrl     |--> CLK
                            VCTRL      | PI loop  |-+ trim code, READY   |--> READY
                        +--------------|          |AMP_OK              |
                        |              +----^-----+ +--^--------+------+
                        v                   | XI       | CLK_XO | CODE[4:0]
                 +-------------+            |          |        v
      XI o-------+ ducaro_amp  +------------+   +------+-------+ +-------------+
         |       | starved inv.|                |ducaro_squarer| | ducaro_bank | x2
         |       +------+------+                +------^-------+ | XI and XO   |
      [crystal]         | XO                           |         +-------------+
         |______________o______________________________|

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - XI, XO
     - analog
     - Crystal pins. XI is the amplifier's input and the regulated node.
   * - EN
     - input
     - High runs the oscillator. Low cuts every static path and holds CLK
       and READY low.
   * - RST_N
     - input
     - Low clears READY and the trim code (to 0).
   * - TRIM[4:0]
     - input
     - Load code, taken on the rising edge of TRIM_WE. TRIM[k] high
       switches 2^k units into both pins.
   * - TRIM_WE
     - input
     - Write strobe. Each rising edge is one write.
   * - CLK
     - output
     - Clock, rated load 100 fF. Low while READY is low, with whole pulses
       at start and stop.
   * - READY
     - output
     - High once the swing has been regulated for 256 crystal cycles with
       no write waiting.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 105 C
   * - Load on CLK
     - 100 fF
   * - Load on READY
     - 20 fF

Rated crystal
-------------

The macro is rated for a 40 MHz fundamental AT-cut crystal with the values
below. The figures in this datasheet were simulated with a Butterworth-Van
Dyke model of it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Series resonance
     - 40.000 MHz
   * - Motional resistance Rm
     - 10 to 50 ohm
   * - Motional capacitance C1
     - 4 fF
   * - Shunt capacitance C0
     - 2 pF
   * - Load capacitance over the codes
     - 6 to 12 pF
   * - Drive level the macro applies
     - at most 200 uW

Electrical characteristics
--------------------------

Minimum and maximum are over the five corners below, and typical is tt.
Unless a row says otherwise, the crystal has Rm 10 to 50 ohm and the code
is any of 0 to 31. Each figure names its source: extracted (the amplifier
and loop from their layout, with the bias, bank, squarer and logic as
schematic or RTL), model (``model/ducaro_model.py`` fitted at that corner
by the ``model`` bench) or RTL and gate level. Every figure in this table
comes from the ``.ci/run`` of commit 3bf8c91 on a fresh clone on 2 cores,
except where the last column names another run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - -40 C
     - worst
   * - ss_hot
     - slow
     - 1.08 V
     - 105 C
     - worst
   * - ff_cold
     - fast
     - 1.32 V
     - -40 C
     - best
   * - ff_hot
     - fast
     - 1.32 V
     - 105 C
     - capacitors worst

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 28

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source and bench
   * - Regulated swing at XI, peak
     - 286.1
     - 328.4 to 346.2
     - 379.9
     - mV
     - extracted, ``dipole``
   * - Crystal drive level
     -
     - 132.0
     - 175.2
     - uW
     - extracted, ``dipole``
   * - Small-signal negative resistance, code 31
     - -397.8
     - -310.2
     - -198.4
     - ohm
     - extracted, ``negres``
   * - Load capacitance, code 0
     - 6.36
     - 6.97
     - 7.62
     - pF
     - extracted, ``loadcap``
   * - Load capacitance, code 31
     - 9.61
     - 10.40
     - 11.82
     - pF
     - extracted, ``loadcap``
   * - Largest step between codes
     - 0.113
     - 0.123
     - 0.133
     - pF
     - extracted, ``loadcap``
   * - Frequency above series resonance, code 16, Rm 50 ohm
     - 176.5
     - 198.0
     - 216.2
     - ppm
     - extracted, ``xo``, trapezoidal error added back (see below)
   * - Frequency change with VDD, tt
     -
     - 8.4
     -
     - ppm/V
     - extracted, ``xo`` at 1.08 and 1.32 V on commit 563fa72
   * - Supply current, regulated, Rm 50 ohm, code 16
     - 0.175
     - 0.281
     - 0.511
     - mA
     - extracted, ``xo``, without the logic
   * - Supply current, EN low
     - 0.0003
     - 0.012
     - 0.85
     - uA
     - extracted, ``idle``, without the logic
   * - CLK duty cycle, 250 to 450 mV at the squarer
     - 50.16
     - 50.41 to 50.72
     - 50.84
     - %
     - schematic, ``squarer``
   * - CLK duty cycle in the whole circuit, after READY
     - 50.25
     - 50.63
     - 51.79
     - %
     - extracted, ``xo``
   * - Bias start from the supply ramp
     - 0.03
     - 0.23
     - 0.43
     - us
     - schematic, ``bias``
   * - Start from rest to 90 % of the swing
     - 308
     - 505
     - 820
     - us
     - model, ``model``
   * - Highest swing after a start from rest
     -
     - 433.4
     - 465.2
     - mV
     - model, ``model``
   * - Highest drive after a start from rest
     -
     - 130.6
     - 166.7
     - uW
     - model, ``model``
   * - Amplitude-loop phase margin, Rm 10 and 50 ohm, codes 0 and 31
     - 63.0
     - 69.6
     -
     - degrees
     - model, ``model``
   * - Frequency error after trim
     -
     - 1.17
     - 1.24
     - ppm
     - model, ``model``
   * - Model swing against the transistors
     -
     - 0.32
     - 1.68
     - %
     - model, ``model``
   * - Phase-noise floor at 100 kHz, estimate from ``.noise``
     - -159.3
     - -157.5
     - -156.9
     - dBc/Hz
     - extracted, ``noise``
   * - READY after RST_N rises and the code is written, started at balance
     - 6.50
     - 6.50
     - 6.50
     - us
     - extracted, ``xo``

The ``xo`` frequency is counted over 2 us of a transient with a 250 ps
largest step. Trapezoidal integration lowers an oscillator's frequency by
(w h)^2/12 for a step h, so the bench adds that error back over the steps
that it took, and prints the raw figure beside it (about 318 ppm lower).
The corrected figure agrees with a 62.5 ps run within 0.5 ppm at tt.
The supply current leaves out the logic, which
``d_cosim`` runs as RTL. Its budget is 0.05 mA at 40 MHz.

The phase-noise floor is an estimate. ``.noise`` runs at the sustaining
circuit's DC bias at its balance VCTRL, not at the running point, and the
estimate leaves out the flicker corner and the squarer's own noise.
Leeson's formula then turns the added noise into the floor.

The start from rest comes from the model alone, because a start of about a
millisecond does not fit a transistor run. The model follows a 200 us
whole-circuit run at ff_hot with Rm 10 ohm within 10 mV (peak 437.2 against
442.7 mV). Its start from rest at code 0 with Rm 10 ohm peaks at 455.1 mV
at ff_cold and 465.2 mV at ff_hot, over the 450 mV that the design aims at.
Until the loop's clamp is changed, you should expect a first peak up to
about 465 mV at XI after EN rises, with the drive still under 200 uW.
Start-up
--------

Hold RST_N low while VDD comes up, then release it. Write the trim code
with EN low: set TRIM[4:0] and give TRIM_WE one rising edge, and the code
reaches both banks at once, with no clock. Then raise EN, with TRIM_WE
low. The bias starts within 0.5 us, the amplifier grows the swing from
noise, and the loop regulates it. When the swing has crossed about 80 % of
its set point, AMP_OK rises inside the macro. READY rises 258 cycles of
the crystal later, and CLK starts with a whole pulse on the next cycle.

.. list-table::
   :header-rows: 1

   * - Event
     - Crystal cycles after it
   * - AMP_OK rises and holds
     - READY rises at the 258th
   * - A write while running
     - READY falls at the 3rd, the code loads at the 4th, READY returns at the 260th
   * - EN or RST_N rises
     - the logic counts from the 3rd

Wait for READY before you use CLK. CLK is low while READY is low, and its
first and last pulses are whole.

Power-down
----------

EN low cuts the bias, the amplifier, the loop and the squarer, empties the
loop filter, and holds CLK and READY low. The trim code is kept. EN low
and RST_N low both stop CLK at once and can cut a pulse, so use them to
abort, not to stop the clock cleanly. To stop the clock cleanly, use the
gate in your own clock tree.

Load trim
---------

The load capacitance that the crystal sees rises by about 0.1 pF a code,
from about 7 pF at code 0 to about 10.5 pF at code 31 at the typical
corner, and every code step raises it. A higher code pulls the frequency
down.

You can write a new code while the oscillator runs. The write is captured
with no clock, READY falls, CLK stops with a whole last pulse, the code
loads on one crystal cycle, and READY returns after the swing has held for
256 more cycles. Each rising edge of TRIM_WE is one write, so you can drive
TRIM_WE from a flop on CLK. Keep TRIM steady from before TRIM_WE rises
until after it.

Production trim
---------------

The crystal's own tolerance moves the frequency, and the load code pulls
it back. Measure the clock's error against its target at code 16, or
better at codes 16 and 0, and give the measurements to the trim procedure,
which prints the code to write:

::

  python3 -m model.trim 16:+12.5 0:+44.0

.. list-table::
   :header-rows: 1

   * - Argument
     - Meaning
   * - CODE:ERROR_PPM
     - error of the clock against its target at that load code, in ppm,
       positive when the clock is fast

With one measurement the procedure moves along the typical pulling curve.
With two it first fits the load step per code to the difference between
them, which takes out most of the process spread. It refuses a code outside
0 to 31, an error beyond 500 ppm, two measurements at one code, and a pair
whose difference fits no load step within 0.5 to 1.5 of nominal. The
worst error left after trim, over crystal errors spread across the trim
range and Rm 10 to 50 ohm, is 1.16 to 1.24 ppm at the five corners, about
half a code step (model, the ``model`` bench).

Main curves
-----------

.. figure:: ducaro_rd_model.png

   Rd against swing at code 16, from the model fitted at each corner (the
   ``make check`` run of 3bf8c91 on a fresh clone), at the VCTRL of the
   Rm 50 ohm balance. The swing settles where Rd meets -Rm.

.. figure:: ducaro_load_code.png

   Running load and pulling against code, from the model at each corner
   (the ``make check`` run of 3bf8c91).

.. figure:: ducaro_settling.png

   Loop step at ff_hot, code 16, Rm 10 ohm, started at 0.8 of the Rm 50 ohm
   balance current. The model's envelope against the whole circuit
   (``make settling``, extracted core, 125 ps step). The plotted envelope
   is the model's before the correction of its loop current, which now
   peaks at 437.2 mV at 101.5 us against the circuit's 442.7 mV.

.. figure:: ducaro_start.png

   Start from rest at code 16, Rm 50 ohm, from thermal noise, from the
   model at each corner (the ``make check`` run of 3bf8c91).

.. figure:: ducaro_phase_noise.png

   Phase noise, Leeson estimate from ``.noise`` at each corner.

.. figure:: ducaro_supply.png

   Frequency against supply at tt, code 16, Rm 50 ohm (``xo``, extracted
   core), at 1.08 and 1.32 V on commit 563fa72 and at 1.2 V from the CI
   run of 0c2dde5, whose logic does not move the frequency (177.75 ppm on
   both).

.. figure:: xo_tt.png

   XI, XO and CLK over the last 50 ns of the whole-circuit run at tt.

Layout
------

The amplifier and the loop are drawn and extracted. The bias, the banks
and the squarer are schematic with estimated wire loads, and the logic is
synthesised and routed on its own by the kit's stock flow.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
   * - ``ducaro_amp``
     - drawn, 308 by 211 um
   * - ``ducaro_alc``
     - drawn, 349 by 385 um
   * - ``ducaro_ctrl``
     - routed by the stock flow at 25 % core utilisation

.. figure:: ducaro_amp_layout.png

   ``ducaro_amp``

.. figure:: ducaro_alc_layout.png

   ``ducaro_alc``

.. figure:: ducaro_ctrl_layout.png

   ``ducaro_ctrl``

Open items
----------

The items below are open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - State
   * - Loop envelope at Rm 10 ohm
     - The model's envelope follows a 200 us whole-circuit run at ff_hot
       over the first 20 us but peaks 30 mV lower, so the model's
       start-from-rest peak may read low by about that much.
   * - Start from rest
     - From the model only, whose overshoot at Rm 10 ohm reads low (above).
   * - Loop layout
     - The drawn loop is loose, and only grounded Metal2 walls guard XI
       from the loop nodes.
   * - XI centre in the balance searches
     - The searches centre XI within 2 mV of the whole circuit at tt but
       86 mV away at ss_cold, which moved the balance swing by up to 1.7 %
       on an earlier design.
   * - Schematic negative resistance
     - -199.3 ohm on the schematic at ss_hot against the design's own goal
       of -200 ohm. The specification's -150 ohm is met.
   * - CI run time
     - The whole check takes well over the 30 minutes aimed at.
   * - READY held after it rises
     - The whole-circuit run prints READY's lowest level after it rises
       (at VDD at every corner), but no row judges it yet.
