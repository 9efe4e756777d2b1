Design notes
============

These notes record each design failure met while building the first cut, with
its cause and the change that fixed it. Figures are from schematic
simulations at tt (1.2 V, 27 C) unless a corner is named.

Sustaining amplifier
--------------------

**DC-coupled inverter collapses at 325 mV.** The plan's inverter had its NMOS
gate at XI and XI biased from XO, so XI, XO and the NMOS gate share one DC
level. With the PMOS fed from a current source, that level is set by the NMOS
alone, and at a large swing its rectified current pulls the gate DC down by
nearly the peak amplitude. XO then swings below VSS at the instant the NMOS
conducts, and the large-signal Rd at 0.33 V fell to -5 to -35 ohm against the
-50 ohm that Rm 50 ohm needs. A resistive divider from XI to VSS, which lifts
XO above XI, reached only -33 ohm at 0.33 V, because the gate DC still fell
with the swing.

The fix keeps the CMOS inverter and the PMOS starving device, and AC-couples
both gates from XI through 2 pF MIM. The NMOS gate is biased from XO averaged
by 1 Mohm and 0.5 pF, less the Vgs of a source follower, so XO stays about
0.3 V above the gate DC at any swing. The PMOS gate is biased at 0.25 x VDD.
At 0.35 V the prototype read -65 ohm at 0.36 mA and -86 ohm at 0.67 mA.

**Diode level shift peak-detects XO.** The first shift was a diode-connected
NMOS from XO, which charged its output to the top of the XO swing, not its
mean, and moved XO down further. A follower whose gate sees the RC average of
XO replaced it.

**Slow gate bias.** With 5 Mohm bias resistors the gate bias took about 20 us
to follow a change of swing, longer than the whole-circuit run. 100 kohm from
a 200 kohm follower load settles in about 2 us.

**Small-signal Rneg short by 7 %.** At full current and code 31 the amplifier
reads -140 ohm at tt against the specification's -150 ohm. The row stays
pending. Its attempts are recorded under Open rows.

Amplitude loop
--------------

**PMOS transconductor tail without headroom.** With follower and replica
gates at 0.75 V, the detector and replica sat near 0.7 V and the PMOS pair's
common source reached VDD, so the tail current collapsed and Gm fell to
about 2 uS. VB moved to 0.4 x VDD and the pair to W/L 4/2, which keeps about
0.3 V across the tail at 1.2 V.

**VCTRL latches at its rail.** In the whole circuit the swing at XI falls at
once, by about 1.4 % for 60 mV, when VCTRL rises, before the envelope grows.
This fast path has the wrong sign, so the loop has a right-half-plane zero
near 32 kHz at Rm 50 ohm. With a proportional gain of 15 the fast path alone
had a loop gain above 1, and ``xo`` ran VCTRL to 0.9 V, its top, while the
swing was still below the set point. The transconductor is now degenerated
by 1 Mohm per side with a 0.24 uA tail (Gm about 0.55 uS), the filter is
4 Mohm with 15 pF, and the proportional gain is about 2. The crossover is
then a few kHz and the PI zero near 2.7 kHz. The loop settles in tens of
microseconds, so ``xo`` shows a swing that is still approaching its balance
slowly, at under 0.6 % a microsecond.

**Transconductor output conductance.** With 2 um mirror devices the loop
current moved by 61 nS per volt of VCTRL, which makes a leaky integrator with
a static error of about 12 % over the VCTRL range. 8 um mirror devices bring
it to 13 nS, about 2 %.

**Set point calibrated in the circuit.** The detector in the whole circuit
balances up to 50 mV below the same ALC driven by a clean sine, because the
XI waveform carries harmonics from the inverter. The ladder was set from the
``xo`` search in the whole circuit: VRG - VB = 0.249 x VDD balances at
327 mV at tt.

**Balance read from the loop current.** The first search read the detector
minus the replica and interpolated it to zero, which missed the
transconductor's offset, and a free VCTRL in a loop-closed bisection ran to a
rail before its direction was read. Every search now holds VCTRL mid-range
through 1 ohm and reads the sign of the loop current into it.

Load bank and benches
---------------------

**Load capacitance read with the amplifier running.** At full current the
amplifier's output conductance turns part of its gm into reactance, and
``loadcap`` read 4.9 pF at code 0 against 6.9 pF with the amplifier off.
``loadcap`` now reads the pins with EN low, which is the load capacitance
that the crystal's pulling figure assumes. The reactive part at the regulated
current is in the ``xo`` frequency.

**Whole-circuit run too slow.** ``xo`` took 6.2 minutes, over the 6-minute
limit, at 41 s of CPU per microsecond. MOS devices cost about 0.18 s per
microsecond each. One switch per bit in place of one per unit, switch gates
driven from the code directly, the bias generator's eight mirror units as
fingers of one device and the bypass as one device brought it to 20 s per
microsecond.

Run times
---------

CPU time of one run at tt, schematic, one ngspice thread.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
   * - ``negres``
     - 1 s
   * - ``loadcap``
     - 30 s
   * - ``squarer``
     - 12 s
   * - ``bias``
     - 4 s
   * - ``xo``
     - 4.7 min
   * - ``dipole``
     - to be filled
   * - ``balance``
     - to be filled
