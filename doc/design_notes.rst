Design notes
============

These notes record each design failure met while building and repairing the
blocks, with its cause and the change that fixed it. Figures are from schematic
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

**Small-signal Rneg short at tt and the slow corners.** With the first sizes
the amplifier read -140 ohm at tt at full current and code 31, against the
specification's -150 ohm, and a block bench read -70 and -72 ohm at ss_cold
and ss_hot. The cause was the inverter PMOS in triode: XO sits at the NMOS
Vgs plus the 0.3 V shift, above VBP + |Vtp|, so MP had a Vsd of 0.23 V
against a Vdsat of 0.33 V and an output conductance seven times that of MN.
The starving device also ran in triode at full current. Three attempts were
recorded on a block bench (pins 21 pF, 23.1 pF at wcs, C0 2 pF):

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - first sizes
     - -138.5
     - -70.1
     - -72.2
     - -219.2
     - -136.6
   * - VBP 0.35 VDD, MF W 4 um
     - -187.2
     - -133.3
     - -104.9
     - -293.9
     - -169.5
   * - and MP W/L 140/0.35, CCP 3 pF
     - -209.1
     - -149.2
     - -125.6
     - -294.5
     - -185.8
   * - and MPS, MPD and MB doubled, MN W 84 um
     - -252.5
     - -186.6
     - -157.0
     - -335.3
     - -228.2

The last attempt is the design. The dipole Rd at 0.40 and 0.46 V of VCTRL
moved from -51 and -73 ohm to -52 and -75 ohm. In the whole circuit the
``negres`` bench reads -249 ohm at tt and -152 ohm at ss_hot, which is a thin
margin for the extracted core. MP runs at L 0.35 um, below the 0.5 um of the
plan, because its gate has its own bias and the short device saturates above
XO at every corner.

**Inner rail bypass.** The ``negres`` deck at code 31 and full current was
rerun once with the MOS bypass MB taken out of the netlist. Without it Rneg
falls from -183 to -166 ohm at ss_cold and from -152 to -125 ohm at ss_hot,
so the bypass is what holds ss_hot inside the specification.

**Starving device at regulated current.** With VCTRL held at the balance
that the ``xo`` search finds, VDDI sits at 0.95 V at ss_cold and 0.93 V at
ss_hot, so MPS keeps 0.13 to 0.15 V across it at 1.08 V. That is above the 0.1 V or so that a device in weak
inversion needs, with little to spare.

**Negative resistance for the drawn core.** ``negres`` read -152 ohm at
ss_hot, too thin for the extracted core, and the goal on the schematic was
-200 ohm at every corner. Three attempts were run with ``negres`` (code 31,
full current, schematic) and checked with ``dipole`` at ff_hot, where the
drive peaks:

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - dipole ff_hot drive
   * - MPS 600u, MB 2700u/3u, MP 280u/0.35u, MN 252u/0.5u, CCP and CCN 5.4 pF
     - -313.4
     - -271.0
     - -220.6
     - -356.7
     - -284.0
     - 198.1 uW
   * - and MN 252u/0.35u, MP 210u/0.25u
     - -305.5
     - -268.9
     - -225.2
     - -328.2
     - -279.0
     - 191.3 uW
   * - MPS 600u, MB 5400u/3u, MP 210u/0.35u, MN 168u/0.5u, CCP and CCN 3.75 pF
     - -315.5
     - -254.4
     - -206.8
     - -382.1
     - -288.4
     - 192.5 uW

The first was dropped because its larger gate load on XI raised the
motional current for a given swing, and the drive came within 1 % of
200 uW. The second was dropped because the shorter inverter devices'
output conductance raised the reactive part by 10 to 15 %, which lowers the
running load capacitance. The third is the design. The bypass moved from
10 um to 3 um fingers, because its channel resistance (70 to 100 ohm at
ss_hot) is not in the quasi-static model, and its larger area adds Rneg
without adding reactance.

The filter clamp below then lowered VCTRL's resting level with no swing
(0.69 V at ss_hot, 0.75 V at tt), and ``negres`` fell to -191 ohm at ss_hot
and -298 ohm at tt. A weaker clamp pull-up (320 to 240 kohm) and a larger
replica degeneration (53 to 93 kohm) moved ss_hot only to -195 ohm, because
VCTRL's top is now set by the transconductor's output range, so the clamp was
kept as designed. ss_hot stays short of the -200 ohm goal on the schematic,
and is listed as ``negres_schematic_goal``. With the loop's 16 by 8 um
sinks and the 0.200 x VDD ladder, ``signoff sim negres --schematic`` reads
-199.3 ohm at ss_hot, and the ``.ci/run`` of commit 58a2602 -198.4 ohm on
the extracted core.

**Coupling gates on the bottom plate.** The MIMs that couple XI into GP and GN
had the gates on their bottom plate, whose parasitic to the substrate loads
the gate. The gates are now on the top plate. The kit's cap_cmim model has no
bottom-plate parasitic, so the schematic figures did not move; the extraction
sees it.

**Static paths with EN low.** The VBP divider and the XO level-shift follower
stayed on with EN low. A PMOS switch at the top of the divider and an NMOS in
series with the follower's load now cut them. A switch at the bottom of the
divider, tried first, started VBP from VDD and slowed the start. A small
pull-up on PD keeps MPS off, because the mirror diode alone left PD 70 mV
below VDD and MPS leaked about 2 uA at ff_hot.

Amplitude loop
--------------

**PMOS transconductor tail without headroom.** With follower and replica
gates at 0.75 V, the detector and replica sat near 0.7 V and the PMOS pair's
common source reached VDD, so the tail current collapsed and Gm fell to
about 2 uS. VB moved to 0.4 x VDD and the pair to W/L 4/2, which keeps about
0.3 V across the tail at 1.2 V.

**VCTRL latches at its rail.** In the whole circuit the swing at XI falls at
once, by about 1.4 % for 60 mV, when VCTRL rises, before the envelope grows.
This fast path has the wrong sign, and a hand estimate from the measured
sensitivities (1.4 % of swing per 60 mV, and an envelope gain of about
1.5e4 /s per volt) puts a right-half-plane zero of the loop near 32 kHz at
Rm 50 ohm. With a proportional gain of 15 the fast path alone
had a loop gain above 1, and ``xo`` ran VCTRL to 0.9 V, its top, while the
swing was still below the set point. The transconductor is now degenerated
by 1 Mohm per side with a 0.24 uA tail (Gm about 0.55 uS, read from the
loop current in the ``xo`` search), and the filter is 4 Mohm with 15 pF. By
hand, the proportional gain is then about 2, the crossover a few kHz and the
PI zero near 2.7 kHz. No bench measures the loop's margin yet, and the
model will. The ``xo`` runs show the loop settling over tens of
microseconds, with the swing still approaching its balance at under 0.6 % a
microsecond.

**Transconductor output conductance.** With 2 um mirror devices the loop
current moved by 61 nS per volt of VCTRL, which makes a leaky integrator with
a static error of about 12 % over the VCTRL range. 8 um mirror devices bring
it to 13 nS, about 2 %.

**Set point calibrated in the circuit.** Before the XI drift below was
found, the loop driven alone by a clean sine balanced up to 50 mV away from
the same loop in the whole circuit. The ladder is therefore set from the
``xo`` search in the whole circuit: VRG - VB = 0.211 x VDD balances at
331 mV at tt.

**AMP_OK threshold.** The comparator's replica sits one ladder step below
the set point. With VCTRL held and the dipole source stepped at tt, AMP_OK
stays low at 281 mV, starts to toggle at 296 mV and is high at 312 mV, so it
rises at about 91 % of the 331 mV balance. It has no hysteresis, and the logic
that counts its cycles must allow for toggling near the threshold.

**Detector reads the drift of XI.** With 816 kohm from XO to XI, XI took
about 16 us to follow a change in the XO level, and the detector's 0.3 us
high-pass passed that drift as an offset. Each 0.6 us search run read the
detector while XI was still moving, so the searches balanced at 324 mV while
the oscillator itself, in ``xo`` runs kicked at 0.90 and 1.10 of balance,
kept climbing past 350 mV. 200 kohm from XO to XI (4 us) and 100 kohm at the
detector gate (60 ns) remove the offset. The searches then read 373 mV before
the ladder was reset.

**Balance read from the loop current.** The first search read the detector
minus the replica and interpolated it to zero, which missed the
transconductor's offset, and a free VCTRL in a loop-closed bisection ran to a
rail before its direction was read. Every search now holds VCTRL mid-range
through 1 ohm and reads the sign of the loop current into it. At ff_hot the
``xo`` search once took two points on the same side of the balance and
extrapolated past them, so it now steps the source by 20 % until the sign
changes. Every search ends the run with no figures when the sign never
changes in its range, and the dipole's crossing search does the same.

**Loop with EN low.** The set-point ladder stayed on, AMP_OK floated at its
last level, and the sinks and tails relied on IREF being off. A PMOS switch
at the top of the ladder, a pull-down on IREF, a pull-up on PB and a pull-down
on the comparator output now hold every path off and AMP_OK low. The
filter's discharge switches were narrowed to 0.3 um by 0.13 um, because on
this kit a longer device leaks more, and the 1 um switch leaked 1.7 nA from
the filter node at ff_hot.

**Filter clamp.** Start-up from rest wound the filter node to the top of
VCTRL. The clamp is a 1/13.3 replica of the amplifier's input device MC and
its degeneration, loaded by a 320 kohm rppd pull-up, so its trip current
follows the amplifier current at each corner. When the replica's current
passes the pull-up's, a NAND turns on the filter's discharge switch. It
sinks 50 nA at 0.53 V (ff_hot) to 0.63 V (ss_cold) on the filter node,
against the highest balance VCTRL of 0.41 to 0.53 V (code 31, Rm 50). A clamp
fed from a mirror of PB was rejected, because IREF rises 2.3 times from
ss_cold to ff_hot and the clamp would sit near 0.56 V at every corner. The
first NAND leaked 9.7 nA into the filter node at ff_hot. ``make windup``
checks the clamp in the whole circuit.

**AMP_OK threshold and hysteresis.** The comparator now rises at 264 mV at
tt, about 80 % of the set point, and falls at 221 mV. MP4H is switched onto
MP4 while AMP_OK is high. A 0.5 Mohm and 0.3 pF filter ahead of MP3 removes
the 24 mV ripple of the hold node, which otherwise made AMP_OK rise and fall
again 7 ns later. With the first ladder step the rise stayed near 303 mV.
The comparator mirror stuck high at ss_cold with 1 by 2 um devices and
moved to 8 by 4 um. Thresholds, read with VCTRL held and the dipole source
ramped over 4 us each way (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rises at
     - Falls at
     - Lowest regulated swing
   * - tt
     - 263.9 mV
     - 220.7 mV
     - 332 mV
   * - ss_cold
     - 227.8 mV
     - 185.2 mV
     - 260.6 mV
   * - ff_hot
     - 307.4 mV
     - 263.4 mV
     - 360.4 mV

The hysteresis is about 43 mV, more than the 15 to 30 mV aimed at, and
shrinking MP4H barely moved it, so the filter's lag during the ramp is the
likely cause.

On the drawn core with the lowered ladder, ``xo`` holds AMP_OK at its
highest level over its last 2 us at every corner, at least 99.99 % of VDD,
with ss_cold at 252 mV after 10 us (``signoff sim`` runs of commit
4af1159, extracted core), so the miss expected there from the
schematic thresholds above did not happen.

**Mismatch.** The transconductor's 1 by 8 um NMOS mirror gave a pair-input
offset of about 12.7 mV (3 % to 4 % of swing). It is now 8 by 16 um, the
sinks 2 by 8 um and the pair 8 um wide, which brings the estimate from the
kit's mismatch coefficients to about 3.6 mV (1.1 %). The resized mirror moved
the balance to 317 mV at tt, because the ladder had absorbed the old
mirror's offset, and the ladder was reset twice. ``make balance-mismatch``
runs ten samples at ff_hot.

**Tail headroom.** At ss_cold the tail MPT sat at 0.126 V against a Vdsat of
0.190 V. VB moved from 0.40 to 0.355 x VDD, and PB's diode and both tails
were rebuilt from equal 4 um fingers. Scaling the tails by width alone had
given them a Vth 61 mV below the diode's, so MPT carried 2.3 times its share
in triode. The ``dipole`` bench now prints the least Vds - Vdsat of the
sinks and tails at the balance (``source_headroom``).

**Set point with the drawn detector.** The extracted DG load raised the
``alc_balance`` set point by 4 to 8 %, so the ladder was lowered from
VRG - VB = 0.2315 to 0.208 x VDD (R1 436.8 um, R2 84.7 um) to hold the
whole-circuit balance near its schematic value. In the CI run of that commit
(``dipole``, extracted core) the balance is 328 to 344 mV at tt, 228 to
231 mV at ss_cold, 275 to 281 mV at ss_hot, 370 to 390 mV at ff_cold and 380
to 396 mV at ff_hot, with a drive of 200.1 uW at ff_hot, code 31, Rm 50 ohm.
ss_cold fell further than the block bench predicted and now misses amp_low,
while ff_hot's drive sits at its limit. Three settings of the ladder have now
been run (0.2315 x VDD on the schematic: ss_cold 260 mV and ff_hot drive
213 to 218 uW; the same on the extracted block bench: set point up 4 to 8 %;
0.208 x VDD extracted: ss_cold 228 mV and drive 200.1 uW), and none fits
both rows, because the set point scales with VDD while the detector's
deficit grows toward the hot, fast corner. At the time the fix looked like a
set point that does not scale with VDD. The next note shows that the spread
came from the way the loop current was read.

**Loop current read before the loop settles.** Every balance search held
VCTRL, started the detector's hold node VPK at 0.47 V and read the loop
current into VCTRL over 0.4 to 0.6 us. The transconductor's NMOS mirror
(8 by 16 um at about 0.1 uA) settles with a time constant near 0.8 us, and a
detector start far from its level steers the pair hard at first, so the
early current read the swing as too high. At ss_cold VPK settles near
0.26 V, far below the start, and ``alc_balance`` read a set point of 188 mV
where held runs of 2 to 4 us on the same extracted block settle at about
299 mV. At ff_hot VPK settles near 0.52 V, close to the start, and the read
was only a few mV low. This is why the loop seemed to regulate 228 mV at
ss_cold while ``xo`` climbed past 252 mV, and why the spread between ss_cold
and ff_hot looked too wide for a set point that scales with VDD. Each search
(``alc_balance``, ``bisect``, and the ``xo`` search) now starts VPK at the
replica's level from an operating point, where the pair is balanced, and
reads the loop current over 0.8 to 1 us. On the extracted block at ss_cold,
tt and ff_hot the held runs settle at 299, 349 and 381 mV, and the new read
gives 295, 346 and 379 mV.

With the true spread the ladder had room to come down, and VRG - VB moved
from 0.208 to 0.200 x VDD (R1 445 um, R2 81.4 um, R3 118.6 um), which keeps
AMP_OK's share of the set point. ``dipole`` on the extracted core, run one
corner at a time with ``signoff sim`` on this change, gives these figures.

.. list-table::
   :header-rows: 1

   * - Ladder
     - ss_cold swing
     - ff_hot swing
     - ff_hot drive
   * - 0.208 x VDD
     - 299.6 to 307.8 mV
     - 369.2 to 385.3 mV
     - 190.2 uW
   * - 0.200 x VDD
     - 289.3 to 296.6 mV
     - 358.4 to 374.0 mV
     - 180.1 uW

The amp_low, drive and alc_setpoint rows are met at every corner, and the
second ladder leaves about 16 % over the low swing limit and 10 % under the
drive limit.

The first runs of ``loadcap`` with the new start read its running load at a
swing about 12 % too high, because the bench had switched EN low for its
32-code read and its ``alterparam`` back to EN high takes effect only at the
next ``reset``. The bisection's operating point therefore saw EN low and
started VPK at 36 mV. ``bisect`` now resets before its operating point.

**Bank span for the running spread.** With the searches' new start, the
running load at code 31 read 12.06 pF at the ff_wcs_cold crossing and code 0
read 6.09 pF at ss_bcs_hot, a spread of 5.96 pF inside a 6 pF window. Those
two figures came from the ``loadcap`` runs that still had the EN-low start
above, but they showed that the span left no room. The bank unit shrank from
12.1 to 11.9 um, which takes about 3 % off every step and the trim range.
Single ``loadcap`` runs with ``signoff sim`` on the extracted core (commit
58a2602) give the following running figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - CL code 0 (pF)
     - CL code 31 (pF)
   * - tt
     - 6.96
     - 10.54
   * - ff_cold
     - 6.23
     - 9.77
   * - ff_hot
     - 8.14
     - 11.65
   * - ss_bcs_hot
     - 6.28
     - 9.37
   * - ff_wcs_cold
     - 7.73
     - 11.81
   * - ff_wcs_hot
     - 7.80
     - 11.53
   * - ss_cold_hv
     - 7.72
     - 11.68
   * - ss_bcs_cold
     - 6.26
     - 9.34

The crossings section gives ``loadcap`` at ff_hot_lv and the other
benches at every crossing on this design.

**Sink headroom.** At ss_hot the detector sink MSD and the AMP_OK replica's
sink MS9 (2 by 8 um at 2.3 uA) sat 5 to 16 mV above their Vdsat of 0.28 V,
because W/L 0.25 put them in strong inversion, and raising VB would take the
headroom from the tails at 1.08 V. The diode MB and the three sinks are now
16 by 8 um in four fingers, which brings Vdsat to 0.16 V at ss_hot and
0.10 V at ss_cold. MSP, which feeds PB, first took the same size, but at its
0.7 V drain it carried 1.14 times the diode's current and left the tail MPT
only 38 mV above Vdsat at ss_hot, so it is 14 by 8 um. In the ``.ci/run``
of commit 58a2602 ``dipole`` reads a least headroom of 99.0 mV at ss_cold
(MS9) and 71.3 mV at ss_hot (MPT), on the extracted core, and
source_headroom is met at every corner.

**Mismatch at ff_hot.** ``make balance-mismatch`` first ran ``balance`` at
ff_hot with ten mismatch samples on the schematic, after the loop repairs and
before the core was drawn. Eight samples regulated 400.9 to 415.2 mV at codes 0 and
31, a spread of 3.5 %, with a drive of 204 to 218 uW. Two samples found no
balance at code 31 between 1 and 3 mA, so the search range of the shared
bisection is too narrow at ff_hot, and those samples gave no figure.

The same target ran again on the design of commit 58a2602, with the drawn
amplifier and loop (three runs at a time, 12 to 14 minutes a sample). Every
sample found its balance at both codes. The swing at codes 0 and 31 spans
361.7 to 373.2 mV over the ten samples, a spread of 3.2 %, and the drive at
Rm 50 ohm reads 158.2 to 166.2 uW. The drive takes only three values,
because the bisection resolves Im to 31 uA, about 2.5 % of drive. The
``dipole`` run at ff_hot without mismatch gives 354.7 to 369.9 mV and a
highest drive of 173.6 uW over Rm 10 to 50 ohm and codes 0, 16 and 31, so a
sample at the top of this spread would reach about 180 uW there (a hand
estimate from the spread), inside
200 uW.

**Wound-up start.** ``make windup`` runs the ``xo`` bench at ff_hot as it
stands and takes the balance from its search, which finds 395.8 mV at a
motional current of 2.409 mA and VCTRL 0.459 V, a drive of 145 uW. It then builds a deck of its
own on the same netlist, in which the amplifier and the loop are the
extracted cells from ``build/merged``, at code 16 with Rm 50 ohm. An
operating point with EN high and no swing gives the start, VCTRL at 0.739 V
and the filter node VF at the clamp, 0.535 V. The motional current starts at
0.6 of balance, and the run uses ``method=trap`` with a largest step of
62.5 ps on one thread. Every 5 us it prints the swing and drive over the last
0.5 us, VCTRL, VF and AMP_OK, and at the end the peak swing and drive over
0.5 us windows against the 450 mV and 200 uW limits.

The two earlier runs stopped in a balance search inside the edited deck. That
deck started VF at the netlist's default of 0.5 V while the search held VCTRL
at 0.40 V, and RZ carried the difference into the held node. At 2.76 mA the
loop current read +0.7 nA with VF at 0.5 V against -32.7 nA with VF at
0.40 V, so its sign never changed within the search's range. The later edit
that kept VF with VCTRL looked for an indented line, which signoff does not
write, so the script stopped before any run. The deck now saves its nodes
after ngspice's ``reset``, because the reset drops the ``save`` list, and the
first run kept every node and grew by about 140 MB a microsecond.

The run takes about a minute a microsecond on this machine, so 150 us takes
about two and a half hours after the 14-minute ``xo`` run, and no run has
finished yet. The first one reached 70 us before it was stopped for memory,
and the run with the saves after the reset gives the same figures at 10, 15
and 20 us. Up to 70 us the extracted core gives:

.. list-table::
   :header-rows: 1

   * - Time
     - Swing
     - VCTRL
     - VF
     - Drive
     - AMP_OK
   * - 10 us
     - 240 mV
     - 0.709 V
     - 0.533 V
     - 64 uW
     - low
   * - 20 us
     - 262 mV
     - 0.694 V
     - 0.533 V
     - 74 uW
     - low
   * - 30 us
     - 281 mV
     - 0.675 V
     - 0.532 V
     - 84 uW
     - low
   * - 40 us
     - 298 mV
     - 0.652 V
     - 0.532 V
     - 93 uW
     - low
   * - 50 us
     - 313 mV
     - 0.630 V
     - 0.531 V
     - 101 uW
     - low
   * - 60 us
     - 326 mV
     - 0.610 V
     - 0.530 V
     - 108 uW
     - high
   * - 70 us
     - 336 mV
     - 0.592 V
     - 0.529 V
     - 114 uW
     - high

The swing rises toward the balance from below, by 5 to 6 mV every 5 us at
70 us, while VCTRL falls from the top by about 10 mV every 5 us and the clamp
holds VF within 5 mV of its resting level. AMP_OK rises between 55 and 60 us,
at 319 to 326 mV. At 70 us the swing is 336 mV and the drive 114 uW, both
still rising and within the 450 mV and 200 uW limits. The run has not yet
reached the balance, the overshoot past it or the settled swing, so it stays
listed as ``dr18_windup_run``.

The run finished on commit 5a17e49, after the loop's sinks were widened and
the searches' start was corrected and before the ladder came down to
0.200 x VDD and the bank unit to 11.9 um. Its ``xo`` search found the balance
at 384.0 mV, 2.338 mA and VCTRL 0.443 V, a drive of 136.6 uW. Started wound
up with VCTRL at 0.737 V and VF at its clamp of 0.535 V, the run gives:

.. list-table::
   :header-rows: 1

   * - Time
     - Swing
     - VCTRL
     - VF
     - Drive
     - AMP_OK
   * - 30 us
     - 276.7 mV
     - 0.680 V
     - 0.533 V
     - 81.7 uW
     - low
   * - 60 us
     - 322.4 mV
     - 0.615 V
     - 0.532 V
     - 105.8 uW
     - high
   * - 90 us
     - 351.1 mV
     - 0.567 V
     - 0.527 V
     - 122.1 uW
     - high
   * - 120 us
     - 368.4 mV
     - 0.535 V
     - 0.522 V
     - 132.1 uW
     - high
   * - 150 us
     - 378.3 mV
     - 0.512 V
     - 0.514 V
     - 137.7 uW
     - high

The swing rises from below at every step and never passes the balance. Its
peak over the run is the last reading, 378.3 mV and 137.7 uW at 150 us,
1.5 % under the balance and far inside the 450 mV and 200 uW limits. VF
leaves the clamp after about 100 us and VCTRL comes down toward its balance
at about 5 mV every 5 us, so the clamp trades the overshoot for a slow final
approach. The start from rest and its time to 90 % are left to the model
(``dr18_start_from_rest``).

Whole circuit
-------------

**Slow approach to balance.** ``xo`` starts the motional current at 0.975
of the balance current from its own search, and the inductor current reads
exactly that at t = 0. The swing at XI then dips, VCTRL rises, and the swing
climbs back at under 0.5 % a microsecond, because the loop crosses over at a
few kHz. ``make kicks`` reran the tt run with kicks of 0.90 and 1.10 (DR-13):

.. list-table::
   :header-rows: 1

   * - Kick
     - Swing at 4 us
     - Swing at 10 us
     - VCTRL, last 2 us
     - swing_change_pct
   * - 0.90
     - 286 mV
     - 299 mV
     - 0.48 V
     - 1.39
   * - 0.975
     - 310 mV
     - 318 mV
     - 0.44 V
     - 0.83
   * - 1.10
     - 349 mV
     - 349 mV
     - 0.38 V
     - 0.05

VCTRL stays well inside its 0 to 0.85 V range in all three, so the loop does
not run to a rail. The dipole search balances at 331 mV, while the runs on
the crystal suggest a balance between 318 and 349 mV, and none has settled at
10 us. Held passes because the swing moves slowly, not because it has
settled. This stays open as ``xo_settling`` in ``signoff/pending``.

**XO flattens at the bottom.** At tt XO swings from 0.04 to 0.87 V while XI
swings 0.32 V peak, so MN reaches triode at the bottom of XO and XO carries
harmonics (``doc/xo_tt.png``, made by ``make sim``). The drive level and the
regulated swing are read at the crystal and at XI, and both rows are met.

**Time step.** ``make converge`` reran the tt ``xo`` run at three largest
steps. The offset moves as the square of the step, as trapezoidal
integration predicts, and the 62.5 ps figure reads about 20 ppm low.

.. list-table::
   :header-rows: 1

   * - Largest step
     - freq_offset_ppm
     - swing_change_pct
   * - 250 ps
     - -124.5
     - 0.820
   * - 125 ps
     - 115.5
     - 0.820
   * - 62.5 ps
     - 176.2
     - 0.827

The two differences are 240.0 and 60.8 ppm, a ratio of 3.95, and the
extrapolation to a zero step gives about 196 ppm.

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

**Dipole source charge and the XI centre.** The dipole passes changed the
forced VCTRL but not its start, and the source started at sin(0), which
injects a net charge of Im/w into XI. XI settles through 200 kohm and the
pin capacitance over several microseconds, much longer than a 0.6 us search
run, and its drift couples into the gates and the detector. The source now
ramps up over two whole periods, which injects no net charge, VCTRL's start
is set with every forced level, and each run starts XI at the XO average of
the run before (``benches/xi_centre.spice``). A 6 us dipole run at the tt
balance (schematic) showed XO's average settled within 1.5 us while XI still
crept toward it at 5 mV a microsecond, so the XO average is the right start.

With these changes the searches read a higher balance at the warm and fast
corners: 348 mV at tt against 331 mV before, and about 413 mV at ff_hot
against 360 to 376 mV. ``xo`` at tt agrees with the new reading. Started
from the new search, the whole circuit held 345 to 347 mV from 4 to 10 us
(swing change 0.19 %, schematic, first-cut blocks), where the first cut's
runs had crept from 318 mV toward 349 mV. The first cut's ff_hot drive of
176.7 uW was therefore read about 10 % low. At ff_hot the loop now
regulates 410 to 415 mV, and at code 31 with Rm 50 ohm the amplifier at the
top of the VCTRL range balances Rm 50 ohm at about 400 mV, a drive of 213 to
218 uW (``make balance-mismatch``, ten samples). Lowering the set point
cannot fix it, because ss_cold regulates 260 mV and the set point scales
with VDD: a 5 % lower ladder would take ss_cold below 250 mV. The spread
between ss_cold and ff_hot (1.6 to 1) is wider than the drive and amplitude
limits allow (1.53 to 1), and the set point needs a reference that does not
scale with VDD. A weaker filter clamp, tried to limit the current at
ff_hot, moved neither ``negres`` nor the current, because VCTRL's top is set
by the transconductor's output range. ``drive`` at ff_hot stays listed.

The XI centre in the dipole's balance runs still differs from the ``xo``
run's by more than 20 mV at tt (about 0.41 V against 0.48 V), because XI has
not settled in 0.6 us. This stays listed as ``dr21_xi_centre``.

Hand runs of the ss_cold search deck for 6 and 8 us show why the XO average
is a poor start there. When the swing starts, the amplifier's bias nodes
(XF, GN, GP and VDDI) move from the operating point to their running point
and ring with a period of about 2.7 us, so XO's average in a short run sits
in the first dip, near 0.28 V, while it settles near 0.52 V. Copying it into
the next run's XI start walked XI down from run to run. XI itself settles
with a time constant of about 9 us at ss_cold and 6 us at tt. On the design
before the sinks and the ladder changed, a search that runs once for 4 us
near the balance, holds those bias nodes at their settled averages in the
following operating points and starts XI at XO's settled average centred XI
within 3 mV of its settled value at every corner, at about 40 % more
``dipole`` run time. It is kept on the branch ``xi-centre`` and is not part of
this design, because it was not rerun after the searches' new VPK start.
With the 1 us searches of this design the XI centre of ``dipole`` is within
2 mV of ``xo``'s at tt, 22 mV away at ff_hot and 86 mV away at ss_cold, so
``dr21_xi_centre`` stays listed.

**Running load capacitance.** ``loadcap`` now reads cl_min and cl_max from
the dipole source at the balance swing of codes 0 and 31, with VCTRL where
Rd, with C0 put back across it, is -50 and -10 ohm, and C0 removed for the
reactance read. The lowest figure is at code 0 with Rm 50 ohm and the
highest at code 31 with Rm 10 ohm, where the amplifier runs at low current
and its reactive part adds 0.1 to 0.2 pF to the EN-low figure. At tt, code
16, the bench read 8.52 pF at the Rm 50 balance. That was first compared with
the first cut's ``xo`` frequency (176.2 ppm, 8.16 pF), which no longer
described the repaired amplifier. With the repaired amplifier the running
load spanned 6.24 pF (ff_cold, code 0) to 11.84 pF (ss_cold, code 31), and
12.25 pF at the ss_cold_hv crossing, so the bank units shrank from 12.6 to
12.1 um, which narrows the span by about 0.3 pF at code 31 and the trim
range by 8 %.

**Running load against the xo frequency.** On the drawn core ``xo`` at tt,
code 16, reads 141.8, 202.6 and 218.3 ppm at largest steps of 125, 62.5 and
31.25 ps, which taken alone implies about 6.95 pF of load, against 7.92 pF
from the dipole read at the ``xo`` run's VCTRL (0.44 V) with C0 in place
(hand runs of the commit 4af1159 decks). The impedance that the motional
branch sees in the ``xo`` run itself, from the fundamental of XI - XO and of
the motional current over the last 40 cycles, is -66.1 - j397.7 ohm at every
step, a load of 8.00 pF, which agrees with the dipole read. The motional
current's own zero crossings give 179.8 ppm at 62.5 ps, which is what a
linear oscillator with the same crystal and -66 - j398 ohm gives at that
step (200 ppm without the step error). ``xo`` counts the zero crossings of
XI - XO instead, and those run about 23 ppm fast at every step, because the
waveform's DC level and shape still drift while XI settles, so the crossings
move against the fundamental (its phase drifts 0.039 rad over 7 us against
the crossings' frequency). The ``loadcap`` figures therefore stand, and the
``xo`` frequency figure reads about 23 ppm high at tt. The ``xo`` bench must
count the motional current's crossings, which stays open as
``xo_frequency_read``.

``xo`` now counts the rising zero crossings of the motional current,
(v(xxtal.m2) - v(xo)) / Rm, over the same 80 periods of the last 2 us, and
prints the XI - XO reading beside it in its log. Single-corner ``signoff
sim`` runs of commit 6834a79 on the extracted core, at a largest step of
62.5 ps, give the following readings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Motional current
     - XI - XO
   * - tt
     - 179.8 ppm
     - 202.6 ppm
   * - ff_cold
     - 195.5 ppm
     - 212.2 ppm

The XI - XO reading and the swing at 10 us (340 mV at tt, 381 mV at
ff_cold) match the earlier runs, and every ``xo`` row passes at both
corners. Each run took about 12.5 minutes on one core.

In ngspice a ``reset`` drops the save list given before it, so every run of
the bench after the first ``reset`` had kept all nodes. The bench now gives
its save list after each ``reset``, and each run keeps only the nodes that
it reads.

``xo`` now also prints the load that the motional branch sees, from the
fundamentals of XI - XO and of the motional current over the counted
periods, less C0. In the ``.ci/run`` of commit 58a2602 (extracted core,
code 16) it gives 8.09 pF at tt and 8.58 pF at ff_hot. A copy of
``loadcap`` that makes its running read at code 16, run with ``signoff sim``
on the same benches, reads a reactance of -472.8 ohm at tt and -449.5 ohm
at ff_hot at its Rm 50 balance, which is 8.42 and 8.85 pF, about 0.3 pF
above the ``xo`` figures.

The gap comes from the ``xo`` run's state, not from the dipole read. At
10 us the swing of ``xo`` is still rising (337 to 340 mV at tt), VCTRL sits
12 to 20 mV above its balance, and the motional branch sees -60.3 ohm at tt
and -54.8 ohm at ff_hot where a settled oscillator sees -50 ohm. With C0
taken away the pins then present Rd -93.7 ohm and Xd -488.1 ohm at tt
(8.15 pF), and -83.2 ohm and -460.7 ohm at ff_hot (8.64 pF). In the
dipole reads Xd grows with |Rd| as VCTRL rises (tt: -472.8 ohm at
Rd -79.6 ohm, -502.7 ohm at Rd -110.6 ohm). On that line, at the ``xo``
run's own Rd, the dipole gives 8.18 pF at tt and 8.74 pF at ff_hot, within
0.03 and 0.10 pF of ``xo``. ``loadcap``'s running figures are read where
Rd with C0 balances Rm exactly, which is where the oscillator settles, so
they stand. ``xo`` now prints the pins' Rd and Xd without C0 beside the
load, so that the comparison can be read from its log. In the ``.ci/run``
of commit b9402be it prints the same figures as above at tt and ff_hot.

The ``xo`` frequency gives the same load once the time step is counted:
177.8 ppm at tt reads about 20 ppm low at 62.5 ps (``make converge``; the
trapezoidal rule predicts 20.6 ppm), and C1 / (2 x 198.4 ppm) - C0 is
8.08 pF.

**Running read at ff_hot.** The ``.ci/run`` of commit 6deb7b8 failed every
``loadcap`` row at ff_hot. The straight-line step from the Rm 50 balance to
the Rm 10 balance at code 0 landed below 0.05 V, because Rd flattens as the
starving device cuts off, and the bench stopped before it printed any
figure. cl_monotonic failed with the rest, so the planted bank fault could
catch nothing. The Rm 10 search now takes secant steps of at most 0.12 V
from the Rm 50 point and stays inside a bracket once it has one, and the
figures of the 32 codes are printed before the running read, so a running
read that fails fails only cl_low and cl_high. At ff_hot the search reaches
-8.8 ohm at VCTRL 0.16 V (code 0) in two steps, and the other corners give
the figures they gave before. A mismatch sample leaves out the running
read, because its row judges monotonic alone, and two equal bench devices
tell a sample from a corner run, because their currents differ only under
mismatch. That run also took 106 minutes, most of it the 30 samples'
running reads.

**Power-down.** The squarer's first stage and the bank's code inverters take
their supply through PMOS headers that EN turns off, and EN low pulls the
squarer's first inverter input low, so CLK rests low. The bank's off plates
go to VSS with EN low rather than to VDD, because during the crystal's
ring-down after EN falls a plate held at VDD would follow its pin to about
1.7 V. The ``idle`` bench reads the supply from a transient with EN low at
codes 0 and 31.

Layout
------

``ducaro_amp`` (308 by 211 um) and ``ducaro_alc`` (349 by 383 um) are drawn by
``layout/ducaro_amp.tcl`` and ``layout/ducaro_alc.tcl`` from the kit's Magic
device generators, and ``make layouts`` writes their GDS under ``build/gds``.
Magic leaves EXTBlock out of rppd and rhigh and nSD out of rhigh, so
``tools/gds_markers.py`` adds them around each resistor body as the kit's
PCells draw them. ``make layout-plots`` remakes ``doc/ducaro_amp_layout.png``
and ``doc/ducaro_alc_layout.png`` with ``tools/plot_layout.py``.

In the amplifier the starving mirror is one row of 10 um by 0.5 um fingers,
MPS in four 15-finger blocks with MPD's three fingers between them,
symmetric about the row's centre. The bypass is a block of 10 rows of 54
fingers with a 3 um Metal3 VDDI spine. XI leaves on Metal5 at the left edge
and XO on Metal4 at the right, and VCTRL enters at the top, away from both.
In the loop the followers are placed dummy, MD, MR, MR9, MR9, MR, MD, dummy,
the pair and its degeneration resistors are ABBA, and the sinks are equal
units in one row. The XI coupling capacitor is walled off by grounded Metal2
down to the VSS track. The loop's layout is loose, VF and VPK run on long
Metal4 columns, and there is no substrate ring between XI and the loop
nodes, so it stays listed as ``alc_layout_compaction``.

**Generator widths.** Called directly, ``magic::gencell`` takes a MOS ``w``
per finger, not in total, so the first PB diode and tail came out 8 and 4
times too wide. ``cap_cmim`` clamps w and l to 30 um unless its limits are
raised, and no set of smaller plates matches a 58 um plate in both area and
perimeter, so the scripts raise the limit. The kit's DRC deck accepts the
larger plates.

**Shorts through the generators' straps.** The MOS generator puts Via1 and a
Metal2 strip on every source and drain finger by default, so Metal2 straps
joined drain and source, and LVS saw XO, VDD and VSS shorted. Every MOS is
now placed with ``viasrc 0 viadrn 0``. A via pad on the gate contact of a
minimum-length device touched its source and drain and shorted VCTRL, EN,
VDD and VSS, so gates step down on a Metal1 stub first.

**DRC.** The generators' small Metal2 stubs failed M2.d and M2.b until the
gates were covered, wide risers left M3.b notches beside their via rows, and
one tie at each row's end broke the 20 um tie-distance rules LU.a and LU.b,
so ties are placed every 12 um.

**Extracted detector input.** The wiring on DG loads the XI coupling
capacitor and divides the detector's input, which raises the set point.
With CD at the far end of the capacitor row DG carried 47 fF and the
``alc_balance`` set point rose from 346.9 to 392.2 mV at tt. With CD beside
the DG column DG carries 36 fF and the extracted set point is 375.1 mV at tt
and 278.7 mV at ss_cold, against 346.9 and 263.4 mV on the schematic.

**Amplifier block bench.** The first ``amp_negres`` fed VDD through 1 kohm,
which dropped most of the supply at 1 mA, and read -117 ohm at ss_hot. VDD is
now a plain source, VCTRL sits at 0.69 V (the lowest resting level over the
corners, at ss_hot), and each pin carries about 20 pF of MIM as the bank
does at code 31.

Crossings
---------

``make crossings`` ran each block's shortest bench once, outside CI, at six
crossings of the ranges (``benches/crossings.toml``): slow MOS at 1.32 V and
-40 C (ss_cold_hv), fast MOS at 1.08 V and 105 C (ff_hot_lv), slow MOS with
bcs passives at -40 and 105 C, and fast MOS with wcs passives at -40 and
105 C. The run was on the schematic, after the amplifier and loop repairs and
before the bank units shrank and the core was drawn. ``balance`` gives codes
0 and 31 at Rm 50 ohm, ``loadcap`` the running load.

.. list-table::
   :header-rows: 1

   * - Crossing
     - negres (ohm)
     - CL code 0 to 31 (pF)
     - Duty (%)
     - Bias start (us)
     - EN low (uA)
     - Swing (mV)
     - Drive (uW)
   * - ss_cold_hv
     - -305.2
     - 7.73 to 12.25
     - 50.46 to 50.64
     - 0.20
     - 0.001
     - 371
     - 166
   * - ff_hot_lv
     - -225.9
     - no figure
     - 50.59 to 50.92
     - 0.09
     - 0.61
     - 315
     - 128
   * - ss_bcs_cold
     - -292.0
     - 6.26 to 9.69
     - 50.44 to 50.84
     - 0.40
     - 0.0003
     - 304 to 306
     - 84
   * - ss_bcs_hot
     - -248.4
     - 6.21 to 9.72
     - 50.48 to 50.76
     - 0.35
     - 0.07
     - 342 to 343
     - 108
   * - ff_wcs_cold
     - -328.9
     - 7.71 to 12.43
     - 50.47 to 50.67
     - 0.03
     - 0.01
     - 371 to 374
     - 174
   * - ff_wcs_hot
     - -251.4
     - no figure
     - 50.17 to 50.48
     - 0.03
     - 0.67
     - 367 to 370
     - 174

Two crossings missed a row in that run. The running load at code 31 with
Rm 10 ohm passed 12 pF at ss_cold_hv and ff_wcs_cold, both with wcs
capacitors at -40 C, which led to the smaller bank units above (about
0.3 pF less at code 31). At ff_hot_lv and ff_wcs_hot ``loadcap`` found no
VCTRL for Rm 10 ohm inside its range, the same failure as at ff_hot below.
The run took about 35 minutes on two workers.

``CROSSING_BENCHES=loadcap make crossings`` then reran ``loadcap`` alone at
the six crossings on the drawn core, after the bank shrink and the bracketed
Rm 10 search (commit 4af1159). Every row is met, and the highest running
load, 11.98 pF at ff_wcs_cold, is 0.02 pF inside the limit.

.. list-table::
   :header-rows: 1

   * - Crossing
     - CL code 0 (pF)
     - CL code 31 (pF)
     - Largest step (pF)
   * - ss_cold_hv
     - 7.72
     - 11.80
     - 0.136
   * - ff_hot_lv
     - 7.73
     - 11.56
     - 0.137
   * - ss_bcs_cold
     - 6.27
     - 9.39
     - 0.116
   * - ss_bcs_hot
     - 6.22
     - 9.45
     - 0.119
   * - ff_wcs_cold
     - 7.72
     - 11.98
     - 0.136
   * - ff_wcs_hot
     - 7.77
     - 11.70
     - 0.133

The crossings were run again on the design of commit 58a2602 (16 by 8 um
sinks, 0.200 x VDD ladder, 11.9 um bank unit, searches that start VPK at
the replica's level), with the extracted amplifier and loop. ``loadcap``
at ss_cold_hv, ss_bcs_cold, ss_bcs_hot, ff_wcs_cold and ff_wcs_hot comes
from the single runs listed under the bank span above. Every other figure
comes from ``signoff sim benches/crossings.toml BENCH --corner CROSSING``
runs of that design, two at a time. Every row is met at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - negres (ohm)
     - CL code 0 to 31 (pF)
     - Duty (%)
     - Bias start (us)
     - EN low (uA)
     - Swing (mV)
     - Drive (uW)
   * - ss_cold_hv
     - -318.1
     - 7.72 to 11.68
     - 50.46 to 50.64
     - 0.20
     - 0.001
     - 351 to 354
     - 143
   * - ff_hot_lv
     - -233.6
     - 7.78 to 11.46
     - 50.59 to 50.92
     - 0.09
     - 0.79
     - 301 to 302
     - 111
   * - ss_bcs_cold
     - -307.8
     - 6.26 to 9.34
     - 50.44 to 50.84
     - 0.40
     - 0.0003
     - 313 to 317
     - 84
   * - ss_bcs_hot
     - -259.0
     - 6.28 to 9.37
     - 50.48 to 50.76
     - 0.35
     - 0.10
     - 341 to 350
     - 102
   * - ff_wcs_cold
     - -343.6
     - 7.73 to 11.81
     - 50.47 to 50.67
     - 0.03
     - 0.01
     - 343
     - 139
   * - ff_wcs_hot
     - -260.4
     - 7.80 to 11.53
     - 50.17 to 50.48
     - 0.03
     - 0.86
     - 321
     - 125

The swing and drive are ``balance``'s, at codes 0 and 31 with Rm 50 ohm.
At ff_hot_lv the largest code step is 0.133 pF. The lowest running load,
6.26 pF at ss_bcs_cold, and the highest, 11.81 pF at ff_wcs_cold, leave
0.26 and 0.19 pF to the limits. The 24 small runs took under a minute
each, ``balance`` 11 to 14 minutes and ``loadcap`` at ff_hot_lv 20 minutes,
with up to eight runs sharing the machine.

Model
-----

The model bench (``model/bench.py``) simulates the blocks at its corner
through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` (extracted
``ducaro_amp`` and ``ducaro_alc``, the other blocks as schematics) and fits
``model/ducaro_model.py`` to them. Its run folder keeps each deck, its log
and ``model.json``, the fitted parameters.

**Bench too slow.** The first cut took 16 minutes at tt, against 10: the
project's bisection at code 16 (six 1 us runs, 5.6 minutes), the loop's
own six-step search and two held runs (2 minutes), and 15 to 19 dipole reads
of 0.6 us (8 minutes). The bench now reads the transistor balance first,
from three runs: the first estimates the balance from its swing and its loop
current, and the next two straddle that estimate by 2.5 % of current, so the
balance lies between two reads instead of inside a bisection's last step.
The loop block's two held runs then start 3 % either side of that balance,
with no search. The transistor balance's read nearest its root also serves
as code 16's read at mid-range VCTRL. A read at 12 % more current, for Rd's
slope in current, rides on the same transient as its read at the
balance (0.3 us more instead of a run of its own). The second round of
reads is the last, and code 16 gets one read in it near its Rm 10 ohm
balance, where Xd bends as the amplifier starves. At ff_hot that read
brought the trim residue from 4.94 to 2.35 ppm.

**Reads with XI far from its centre.** The same six reads measured over
0.3 to 0.5 us and over 0.4 to 0.6 us agree within 0.6 ohm when VCTRL stays
put, but differ by 3 to 5 ohm of Rd where VCTRL jumped from 0.44 to 0.26 V
between reads, because XI then starts about 0.12 V from its centre. At the
Rm 10 ohm balance that is half of Rd. The reads of a session now run from
the highest VCTRL down, and each starts XI at the centre of the read before
it, moved by 0.45 V per volt of VCTRL, the slope read at tt.

**Trim fit on the whole load.** At tt the trim procedure stopped: the
difference of +30.67 ppm between codes 16 and 0 fit no scale of the whole
load between 0.7 and 1.3 of nominal. The running load at code 0 is set by
the amplifier and the fixed MIM, and the step per code by the unit MIM
alone, so one scale on both misfits the corners. The procedure now scales
the step per code, from 0.5 to 1.5 of nominal, on a nominal load of
7.08 pF at code 0 and 0.0968 pF a code, the mean of the Rm 10 and 50 ohm
balances at tt.

**Code 16 balance outside its reads.** At ff_hot the Rm 10 ohm balance at
code 16 lies below 0.20 V, while code 16 was read only at 0.26 and 0.44 V,
and the bench stopped. Code 16 now gets a read near its Rm 10 ohm balance,
and each balance is taken on the line through two reads, with Rd's slope in
current from codes 0 and 31, up to 0.6 of their span beyond either read. It
must lie between the balances of codes 0 and 31 at the same Rm, or within
0.05 V of them. At ss_cold the new read, at 0.285 V, gave -5.3 ohm against
-4.7 ohm at 0.26 V, and the line through the two reads nearest -10 ohm ran
far out, so the line now takes the nearest reads on either side of -Rm when
there are such reads.

**Balance that did not converge.** At ss_cold the damped Newton steps on
planes through the nearest reads cycled at code 31, Rm 10 ohm, because the
planes changed from one step to the next. The balance now takes three
undamped steps, each on planes refitted around the last estimate, and is
refused when it lies more than 0.05 V or 15 % of current from every read.

**Values set in a hidden plot.** ngspice keeps a vector made with ``let``
in the plot that is current at the time, and the next analysis hides it.
The step current was first made inside the read loop, the next read could
not use it, and the whole session stopped. Every vector of a deck's loop is
now made before the first analysis. The bench also matched the printed
currents to the asked ones within one part in a million, while ngspice
prints six digits, and refused every read.

**Filter state at rest.** The first start-up envelope put the filter
capacitor at rest at VCTRL less RZ times the loop current at zero swing,
read at the balance VCTRL (144 nA), which gave 0.13 V at tt. At rest the
transconductor's output is out of range and gives only about 28 nA. The
bench now reads VF and VCTRL at rest from the operating point (0.575 and
0.716 V at tt), and the loop current under a ceiling that falls on a line
from the balance to that rest point.

**Figures at the five corners.** The ``model`` bench in the CI run of
0c2dde5 (extracted ``ducaro_amp`` and ``ducaro_alc``, the other blocks as
schematics) gives the figures below. Single runs before the load line gave
the same figures except the trim residue (1.38 to 4.14 ppm).
The loop margin is the lowest over codes 0 and 31 and Rm 10 and 50 ohm,
and it is set at code 31 with Rm 10 ohm at every corner. The trim residue is
the worst over crystal errors spread across the trim range and over Rm 10
and 50 ohm. The amplitude error is the gap between the loop block's
balance, which the model regulates, and the transistor balance of the whole
circuit at code 16.

.. list-table::
   :header-rows: 1

   * - Corner
     - loop_pm_deg
     - Crossover
     - Plant zero
     - trim_residue_ppm
     - amp_error_pct
   * - tt
     - 69.6
     - 2.86 kHz
     - +30.2 kHz
     - 1.17
     - 0.31
   * - ss_cold
     - 63.1
     - 2.00 kHz
     - +71.1 kHz
     - 1.20
     - 1.69
   * - ss_hot
     - 73.8
     - 1.97 kHz
     - +40.9 kHz
     - 1.16
     - 0.26
   * - ff_cold
     - 63.6
     - 4.35 kHz
     - +22.7 kHz
     - 1.23
     - 0.66
   * - ff_hot
     - 68.7
     - 2.61 kHz
     - +24.6 kHz
     - 1.24
     - 0.29

The plant zero is in the right half plane at the worst case of every
corner, five to 36 times above the crossover, so it costs 2 to 11
degrees, most at ff_cold. The rest of the margin is set by the PI zero
(RZ and CZ of 3.1 Mohm and 16.8 pF at ff_hot, 4.4 Mohm and 13.9 pF at
ff_cold, 7.3 Mohm and 16.9 pF at ss_cold) against the envelope's pole, which
compression puts at Im dRd/dIm / (2 L1).

**Bend in the load at code 16.** The trim residue first missed 4 ppm at
ff_cold with Rm 50 ohm (4.14 ppm at code 31). There the model's running
load rose by 0.071 pF a code from code 0 to 16 and by 0.083 pF a code from
16 to 31, and a step fitted to codes 16 and 0 missed code 31 by about 3 ppm
on top of the half step. Scaling the whole load, an offset at code 0, or
the MIM share of the load in the trim procedure left larger residues at the
corners read (3.6 to 5.5 ppm at worst), and measuring at codes 0 and 31
moved the worst case to ff_hot with Rm 10 ohm (8.1 ppm). The bend was in
the model, not in the bank. The model put a parabola through its three
load reads, and its code 16 read sat -0.05 to +0.18 pF off the line
through codes 0 and 31 over the corners, while ``make dipole-codes`` put
the transistors' code 16 within 0.01 pF of that line at tt and every code
within 0.021 pF of the line through codes 0, 16 and 31. The model now
takes the load on the least-squares line through its three reads, and the
trim procedure's nominal curve on the tt line (7.10 pF at code 0 and
0.0962 pF a code). On the fits of the runs above, the worst residue is then
1.05 to 1.24 ppm at every corner and both Rm, about half a step.

**Run time.** Under a load average of 8 to 9 on 8 cores the bench took
13.8 to 15.2 minutes a corner, of which ngspice used 12.0 to 13.4 minutes
of CPU: about 2.5 minutes for the transistor balance, 1 for the loop
block's held runs, 4 for the five first reads, 4.5 for the four reads with
their current steps and code 16's read near its Rm 10 ohm balance, and
under a minute for the loop's AC and DC reads, the pins' impedance and the
envelopes. That is over the 10 minutes aimed at. The reads took about
45 s of CPU each against 31 s in the first cut's runs, with less running
beside them.

**Planted fault.** On a scratch copy with ``tests/faults/filter_zero.patch``
applied and rebuilt (``make netlists layouts``), the bench at tt fits RZ at
0.02 Mohm and gives loop_pm_deg = 23.7 (code 31, Rm 10 ohm), against 69.6
without the fault, so the fault fails loop_pm. The other cases give 34.8 to
55.2 degrees.

**Start from rest (DR-18).** The envelope integrates the motional current
with Rd(A, VCTRL) = Rss (1 - (A / reach)^power), where Rss is the pins'
small-signal Re Z at 40 MHz from the operating point at rest, at each
balance and none at VCTRL = 0, and the reach and power at each balance give
Rd = -Rm with the slope of the dipole reads. Where the small-signal Re Z is
within 5 % of -Rm or weaker, as at ss_cold with Rm 10 ohm, the law is the
straight line through the balance with that slope. The loop current comes
from the transconductor's DC curve through the detector gain, less the
output conductance, under a ceiling that reaches the current read at rest,
and the filter's capacitor starts at its rest level (0.53 to 0.63 V) and
never passes it. The start is the crystal's thermal current, the square
root of 2 kT / L1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Time to 90 %
     - Peak swing
     - Peak drive
   * - tt
     - 504 us
     - 415.3 mV
     - 130.2 uW
   * - ss_cold
     - 596 us
     - 393.1 mV
     - 137.8 uW
   * - ss_hot
     - 815 us
     - 385.1 mV
     - 125.5 uW
   * - ff_cold
     - 415 us
     - 438.9 mV
     - 125.3 uW
   * - ff_hot
     - 603 us
     - 438.6 mV
     - 169.6 uW

The time is the longest over codes 0, 16 and 31 and Rm 10 and 50 ohm, the
peak swing comes at Rm 10 ohm and the peak drive at code 31 with Rm 50 ohm.
These are model figures. At ss_cold the law is extreme at two balances: the
reads at code 0 with Rm 10 ohm give a power of 21, and at code 31 with
Rm 10 ohm Rd hardly moves with current (595 ohm/A), which gives a power of
0.04. The envelope there rests on the reads' slopes more than on a smooth
law. The model's swing against time is compared with the whole circuit
in the settling run below.

**Third overtone (DR-20).** With VCTRL at rest the fundamental grows faster
than the third overtone (Re Z at 120 MHz against 3 Rm, the same L1) by
24.6 to 40.7 per ms, and at every balance the overtone decays at 2.8 to
3.3 per ms or faster. The slowest decay is at Rm 10 ohm,
where Re Z at 120 MHz is -4.1 to -8.1 ohm against 30 ohm.

**Settling against the whole circuit (DR-23).** ``make settling`` runs 200 us
of the whole circuit outside CI, at ff_hot, code 16 and Rm 10 ohm, from
VCTRL and VF at the ``xo`` search's Rm 50 ohm balance (0.411 V) and 0.8 of
its current, on the extracted core of commit 563fa72. The run recorded here
used a 125 ps step, from 0.8 us to 200 us in about 2 hours, and the same
deck at 62.5 ps gave the same swing within 0.1 mV over the 81 us that it
reached before it was stopped. The model's envelope from the same start
(its own balance, 0.417 V and 2.238 mA) reads:

.. list-table::
   :header-rows: 1

   * - Time
     - Whole circuit
     - Model
   * - 10 us
     - 314.1 mV, VCTRL 0.521 V
     - 317.5 mV, VCTRL 0.452 V
   * - 20 us
     - 343.8 mV, VCTRL 0.486 V
     - 339.2 mV, VCTRL 0.421 V
   * - 50 us
     - 409.9 mV, VCTRL 0.374 V
     - 391.6 mV, VCTRL 0.320 V
   * - 100 us
     - 442.7 mV, VCTRL 0.247 V
     - 411.3 mV, VCTRL 0.218 V
   * - 150 us
     - 429.1 mV, VCTRL 0.200 V
     - 398.3 mV, VCTRL 0.181 V
   * - 200 us
     - 408.5 mV, VCTRL 0.195 V
     - 386.1 mV, VCTRL 0.167 V

The two agree within 5 mV over the first 20 us. The whole circuit then
overshoots further: it peaks at 442.7 mV at 99.5 us, 7 mV under the 450 mV
limit and 72.6 mV over its 370.1 mV balance, where the model peaks at
about 411 mV at the same time. Both then fall at about the same rate, and
at 200 us the circuit is still 10.4 % above its balance. The drive stays
under 34 uW at Rm 10 ohm. The model's VCTRL sits 20 to 70 mV lower
throughout, because the whole circuit's VCTRL steps about 60 mV above VF
within the first microsecond, a loop current that the model's DC curve,
read at the balance VCTRL, does not give. The model therefore has the
loop's time scale right and understates the overshoot at Rm 10 ohm by
about 30 mV, and its start-from-rest peak of 438.9 mV at ff_cold may read
low by as much. ``xo_settling`` and ``dr18_start_from_rest`` stay open.

**Pulling against the whole circuit.** At code 16 and Rm 50 ohm the model's
running load is 8.68 pF at ff_hot and 8.20 pF at tt, against 8.58 and
8.09 pF that ``xo`` reads from its motional branch (ff_hot from the
settling run's ``xo`` source run, tt from the CI run of b9402be, the same
circuits), with ``xo``'s swing still rising and its branch seeing about
-55 and -60 ohm. The model's pulling is 187.2 ppm at ff_hot and 196.2 ppm at
tt. ``xo`` reads 168.6 and 177.8 ppm at a 62.5 ps step, about 189.2 and
198.4 ppm once the trapezoidal step error of 20.6 ppm is added back, so the
model lies 2.0 and 2.2 ppm below.

Run times
---------

The extracted core first simulated about twenty times slower than the
schematic, because Magic writes each of the amplifier's 669 fingers as a
device of its own. ``tools/merge_fingers.py`` merges parallel fingers into one
device with their summed width and junctions and keeps every extracted
capacitor, and the ``dipole`` search runs took about 35 s each with eight
runs at once, as on the schematic. ``loadcap`` reads the running load and
takes 5 to 5.7 minutes a run. The ``.ci/run`` of commit 6deb7b8 took 106
minutes. Its 30 mismatch samples each ran the 5-minute running read, which
their row does not use, so a sample now reads the 32 codes alone in about a
minute.
The ``.ci/run`` of commit aa5d9b9 on a fresh clone took 63 minutes on 8
cores: 46 minutes for the spec section, 16 minutes for the planted bank
fault, which reruns ``loadcap`` with its running read at every corner, and
under a minute for the two drawn cells. That is still over the 30 minutes
aimed at, and the long benches allow 20 minutes a run.

The ``.ci/run`` of commit b9402be on a fresh clone, with nothing else
running, took 79 minutes on 8 cores: 59 minutes for the spec section,
19 minutes for the planted bank fault and about a minute for the two drawn
cells. Its runs took the following times, eight at once.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time
   * - ``negres``, ``bias``, ``idle``
     - 1 to 3 s
   * - ``squarer``
     - 17 to 27 s
   * - ``loadcap``
     - 17 to 20 min a corner, 0.5 to 1 min a sample
   * - ``dipole``
     - 14 to 15 min
   * - ``balance``
     - 13 to 15 min a sample
   * - ``xo``
     - 14 to 15 min

The spec section is set by its order: the ten ``balance`` samples follow
the five ``dipole`` runs, and the ``loadcap`` and ``xo`` corners start only
as they free a worker. The planted fault reruns ``loadcap`` with its running
read at every corner.

The ``.ci/run`` of commit 4ff7839, which adds the control logic, took
83 minutes on a fresh clone: 50 minutes for the spec section, with the
``logic`` bench (seconds) and the ``flow`` bench (about a minute), and
32 minutes for the two planted faults. The early-READY fault fails
logic_bench in seconds, and the bank fault reran ``loadcap`` for most of
that time. Simulations of the model, at the lowest priority, shared the
machine during part of the run.

The ``.ci/run`` of commit 0c2dde5 on a fresh clone, which adds the model,
the ``noise`` bench and the logic in the whole circuit, took 109 minutes:
74 minutes for the spec section and 32 for the three planted faults, which
run side by side. The filter-zero fault reruns the ``model`` bench at every
corner and sets that time, and the bank fault, now judged on the mismatch
row, took 13 minutes. The ``model`` bench took 13 to 15 minutes a corner
and ``xo`` with the logic 19 to 25. A whole-circuit run on one core
(``make running-write-ff_hot``) shared the machine for about 50 minutes of
it. Every configuration ended SIGNOFF PASS.

The first cut's run times, with eight runs at once on 8 cores:

.. list-table::
   :header-rows: 1

   * - Bench
     - Time
   * - ``negres``
     - under 1 s
   * - ``squarer``
     - 11 s
   * - ``bias``
     - 2 s
   * - ``xo``
     - 4.5 min
   * - ``dipole``
     - 3.3 min
   * - ``balance``
     - 2.6 min a sample

Control logic
-------------

**Write request.** A synchroniser on the TRIM_WE level misses a pulse
shorter than a CLK_XO period and any write made before the crystal runs. The
block therefore synchronises a request that each rising edge of TRIM_WE
raises with no clock. A request that toggled on every write would cancel
itself after two writes before the clock, so a write raises it only when
none is outstanding, and the acknowledge comes one cycle before the load
pulse. The bench has both cases, a 3 ns TRIM_WE pulse while running and two
writes before the first CLK_XO edge.

**Icarus refuses the kit's cell models.** Icarus 13 stops on each of the 68
``ifnone`` statements before an edge-sensitive path in ``sg13g2_stdcell.v``
("sorry: ifnone with an edge-sensitive path is not supported"). The bench
writes a copy of the models without those paths into its run folder and
refuses any other ``ifnone`` (``strip_ifnone_edges`` in
``tools/logic_bench.py``). The conditional and plain paths stay, and the
clock gate, the AND gate and the flops have no ``ifnone`` path.

**OpenSTA's SDF not applied in Icarus.** The first gate-level run read the
SDF with "Chosen value not defined" errors for the VOLTAGE and TEMPERATURE
lines, which had no typical value, and "Could not find intermodpath" for the
wire to the READY port, and CLK followed CLK_XO with no delay at all. With
typical values written (``write_sdf -include_typ``) the cell delays applied.
Dropping every wire then left the top cell with an empty DELAY block, which
Icarus read as a syntax error. The bench now drops the operating-condition
lines and empty blocks, drops wires to or from a port only up to 10 ps and
refuses longer ones, and keeps the inner wires with ``-ginterconnect``. A
run fails on any "SDF ERROR", and a gate-level run fails when CLK shows no
delay after CLK_XO.

**Bench waited on a READY that had not fallen.** In the first RTL run three
direct CODE checks after running writes (codes 15, 8 and 31) failed, while
the comparisons with the model passed. A one-cycle TRIM_WE had already
ended and the step waited for READY, which was still high from before the
write, because the request takes three edges to act. The bench now waits
for READY to fall, then to rise.

**Reset checked too early on the routed netlist.** The bench first counted
unknown outputs 1 ns after RST_N fell in the middle of a CLK pulse. On the
routed netlist at the slow corner CODE still held 27 and CLK was still high
then (4 failures), because in the routed netlist RST_N passes an input
buffer, the clear gate, the reset flops, the latch and an output buffer
before CODE and CLK change. The check now comes 5 ns after, still inside
the CLK_XO high phase.

**Reset released on a CLK_XO edge.** With the later check, RST_N rose 40 ns
after the check, exactly on a rising edge of CLK_XO, and each gate-level run
disagreed with the model by one cycle (2 failures). The bench now releases
RST_N, and drops EN at the end, a quarter period after a falling edge of
CLK_XO.

**The bench against the runt of the second review's case 1.** Two altered
copies of the RTL ran once, outside CI. With CLK as the gated clock ANDed
with READY itself, the RTL run measured pulses of 0 % at start and stop,
and each gate-level run had 11 failures, because the last pulse of each
stop was cut to nothing. With the copy of READY taken on the rising edge
of CLK_XO, every check passed, but the shortest pulse fell from 49.60 % to
49.24 % at the slow corner, because the copy then rises a clock-to-Q after
the edge that starts the first pulse.

**Hold repair in the flow.** The first flow run, with 0.25 ns of clock
uncertainty for setup and hold, inserted 57 timing-repair buffers for 29
registers and latches, and ended with 0.096 ns of hold slack. The hold
uncertainty is now 0.05 ns, and the flow inserts 27 buffers and ends with
0.118 ns of hold slack and 11.46 ns of setup slack, at the worst of the slow
and fast corners with the 5 % derate.

**Clock gate on the platform's list of cells not to use.** ORFS lists
``sg13g2_lgcp_1`` as not to use. The RTL instantiates both gates, so
synthesis keeps them and the routed block has its 2 clock gate cells.
``logic/synth.tcl`` passes the cell as not to use to abc only.

**Planted fault.** ``tests/faults/ready_early.patch``, applied to a scratch
copy, releases READY after 255 samples of AMP_OK. The bench counts 26
failures in each of its three runs, from the first qualification on.

The logic bench takes about 3 s for its three runs. The flow takes about
80 s on one core, and the bench on the routed netlist adds about 2 s.

Control logic in the whole circuit
----------------------------------

``ducaro`` in ``spice/ducaro.spice`` now adds ``ducaro_ctrl`` to the analog
part, ``ducaro_analog``, through ngspice's ``d_cosim`` with Icarus. A
transistor netlist of the synthesised block was the other choice. It would
add a few hundred standard-cell transistors switching at 40 MHz to every
whole-circuit run, so ``d_cosim`` was tried first, and it works with the
measures below. A deck of ideal sources, ``d_cosim`` and the bridges
(``build/cosim_test``, outside the project's files) showed the mechanics
before any transistor run.

**Icarus runs once in an ngspice process.** After the first analysis that
holds the instance, an ``op`` followed by a ``tran`` or a ``reset`` and a
second ``tran`` prints "This VVP simulation has already run and can not be
reused". The instance then finds no ports ("mismatched XSPICE/co-simulator
input counts: 10/0") and its outputs stay where they were. ``xo`` runs one
operating point and several search runs before its long run, so
``benches/ducaro_pins.spice`` places the macro under ``.if (logic == 1)``
and the analog part with the code held otherwise. ``alterparam logic=1``
and the one ``reset`` before the long run bring the instance in for that
run alone, and the ``.if`` is evaluated again on each ``reset``. ``idle``
runs its two codes in one transient.

**SystemVerilog hides the ports.** Icarus compiles ``-g2012`` sources with a
``$unit`` scope ahead of the top module, and ``d_cosim`` takes the first
root scope as the top, so it found no ports. ``logic/cosim.ys`` has Yosys
write ``logic/ducaro_ctrl.sv`` as plain Verilog after ``proc`` alone, with
the clock gate left a black box. Icarus then compiles it with the wrapper
``logic/ducaro_ctrl_cosim.v`` and the kit's ``sg13g2_lgcp_1`` model, and the
build refuses a compiled file that has a ``$unit`` scope.

**Bit order and names.** The first node of an instance's vector is the
most significant bit of the Verilog port. A node name with brackets, such
as ``TRIM[4]``, cannot stand in an XSPICE vector, so voltage-controlled
sources copy TRIM[4:0] to plain names inside ``ducaro``.

**Outputs in the operating point.** ``d_cosim`` sets every output to 0 when
the instance is made, and Icarus first runs at the start of the transient.
The operating point therefore sees CODE at 0, CLK and READY low, whatever
the inputs. ``xo`` holds RST_N low for its first 10 ns, so the logic starts
from the same state.

**Unknowns.** With RST_N high from the start and no write, CODE and CLK are
unknown, and the ``dac_bridge`` drove its ``out_undef`` level, 0.5 V by
default, onto them. ``ducaro`` sets ``out_undef`` to 0 and scales the
bridges' 0 and 1 by VDD, so an unknown output is driven to VSS, as after a
reset, and no bank switch or CLK sits at mid-supply.

**Inputs read twice an edge.** The first ``xo`` runs at ss_cold and ff_hot
read the inputs with ``adc_bridge`` thresholds at half the supply less and
plus 50 mV. READY rose at 4.35 and 3.80 us, about 170 and 150 cycles of
CLK_XO after the write, against the 260 that the logic counts. A short run
at ss_cold showed CLK_XO clean, 59 rising edges in 1.5 us. The bridge gives
an unknown between its two thresholds, and Icarus counts 0 to X and X to 1
as two rising edges, so every edge whose crossing fell across a time point
counted twice. Both thresholds are now at half the supply.

**Block benches on the analog part.** ``negres``, ``loadcap``, ``dipole``,
``balance`` and the bisection runs hold the code at the TRIM pins on
``ducaro_analog``, because the code register does not move while they read
and Icarus could not follow their many analyses. The ``xo`` run at tt with
the logic reads a running load of 8.106 pF at -60.24 ohm and a swing of
340.5 mV at 10 us. The CI run of b9402be, on the same analog design with the
code held at the pins, read 8.09 pF at -60.3 ohm and 340 mV, so the two
agree within 0.02 pF and 1 mV.

**READY within the 10 us run.** ``xo`` holds RST_N low for 10 ns and writes
code 16 at 20 ns. The kicked start holds VPK at its balance, so AMP_OK is
high from the operating point, and READY rises 260 cycles of CLK_XO after
the write, at 6.50 us at tt. CLK starts on the next edge, 25 ns later, and
its duty is read over the last 2 us. The 10 us run is long enough, with
3.5 us to spare, so it stays. A start from rest, where AMP_OK rises late,
is the model's (DR-18), and READY there follows AMP_OK by 258 cycles.

**Whole-circuit runs with the logic.** These are single ``signoff sim`` runs
of this design on the extracted amplifier and loop, two at a time on a
shared machine. The ss_cold figures come from the ``make running-write``
run, whose deck is the ``xo`` deck with its long run extended past 10 us.
The ff_hot and ss_cold runs with the 50 mV band gave the same old figures
at ss_cold, but a swing of 424 mV at ff_hot, and are not used. ``xo`` was
not run at ss_hot and ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - freq_offset_ppm
     - 177.75
     - 156.48
     - 168.64
   * - swing_change_pct
     - 0.238
     - 0.054
     - 0.110
   * - idd_ma
     - 0.2795
     - 0.1739
     - 0.5104
   * - vctrl_margin_mv
     - 302.3
     - 238.0
     - 296.7
   * - amp_ok_min_pct
     - 99.993
     - 99.992
     - 99.995
   * - Swing at 10 us
     - 340.5 mV
     - 296.8 mV
     - 360.2 mV
   * - Running load
     - 8.106 pF
     - 9.321 pF
     - 8.587 pF
   * - ready_rise_us
     - 6.501
     - 6.503
     - 6.501
   * - clk_start_us
     - 6.526
     - 6.528
     - 6.526
   * - clk_early_v
     - 0
     - 0
     - 0
   * - clk_duty_pct
     - 50.68
     - 50.43
     - 51.49
   * - Run time
     - 26.5 min
     - 51 min with the running write
     - 19.9 min

The README's CI figures of b9402be, with the code held at the pins, were
340 and 360 mV at 10 us at tt and ff_hot, 296 mV at ss_cold, 177.8 ppm at
tt, and 8.09 and 8.58 pF at tt and ff_hot. ``idle`` with the logic read
0.0124 uA at tt and 0.104 uA at ss_hot, with CLK and READY at 0 V, in
9 s each.

Running write
-------------

``make -j2 running-write`` runs ``tools/running_write.py`` at ss_cold and
ff_hot. It takes the corner's ``xo`` deck, lets the long run go on to
24.2 us, switches TRIM to 15 at 10.1 us and writes it at 10.2 us, then
switches TRIM back to 16 at 17.1 us and writes it at 17.2 us. It reads
CLK, READY, AMP_OK and XI from the wave and prints, for each write, when
READY drops and returns, when CLK stops and restarts, the shortest CLK high
and low time among the pulses before the stop and after the restart, and
the swing at XI over the 250 ns before the write and before READY returns.
The run at ss_cold took 51 minutes, and the ff_hot run, made later on
commit 0c2dde5 beside a CI run, about 50 minutes.

.. list-table::
   :header-rows: 1

   * - ss_cold
     - Code 16 to 15
     - Code 15 to 16
   * - Write
     - 10.200 us
     - 17.200 us
   * - READY drops after the write
     - 52.4 ns
     - 51.3 ns
   * - CLK's last falling edge
     - 10.26 us
     - 17.26 us
   * - READY returns
     - 16.68 us (259.1 cycles)
     - 23.68 us (259.0 cycles)
   * - CLK restarts
     - 16.70 us
     - 23.70 us
   * - CLK edges while stopped
     - 0
     - 0
   * - Shortest CLK high and low, stop
     - 12.57 and 12.36 ns
     - 12.56 and 12.38 ns
   * - Shortest CLK high and low, restart
     - 12.53 and 12.40 ns
     - 12.51 and 12.42 ns
   * - Swing before the write
     - 296.8 mV
     - 299.2 mV
   * - Swing when READY returns
     - 299.4 mV
     - 295.2 mV
   * - AMP_OK falls
     - 0
     - 0

No pulse is shorter than 49.4 % of the 25 ns period, so the stop and the
restart leave no runt. AMP_OK stays high through both writes, the swing
moves by under 1.4 % for the one-LSB step, and READY requalifies 259 cycles
after each write.

At ff_hot, ``make running-write-ff_hot`` gave:

.. list-table::
   :header-rows: 1

   * - ff_hot
     - Code 16 to 15
     - Code 15 to 16
   * - READY drops after the write
     - 75.1 ns
     - 73.9 ns
   * - CLK stops
     - 10.29 us
     - 17.29 us
   * - READY returns
     - 16.70 us (260 cycles)
     - 23.70 us (259.9 cycles)
   * - CLK restarts
     - 16.72 us
     - 23.72 us
   * - CLK edges while stopped
     - 0
     - 0
   * - Shortest CLK high and low, stop
     - 12.85 and 12.12 ns
     - 12.85 and 12.12 ns
   * - Shortest CLK high and low, restart
     - 12.86 and 12.12 ns
     - 12.85 and 12.12 ns
   * - Swing before the write
     - 360.2 mV
     - 365.9 mV
   * - Swing when READY returns
     - 365.9 mV
     - 362.4 mV
   * - AMP_OK falls
     - 0
     - 0

The shortest pulse is 48.5 % of the period, so there is no runt at ff_hot
either. The swing moves by under 1.6 % for the one-LSB step, and READY
requalifies 260 cycles after each write.

Long runs, noise and datasheet
------------------------------

**Settling at Rm 10 ohm (DR-23).** ``make settling`` runs
``tools/windup.sh`` with its settings for this case: Rm 10 ohm, 200 us, a
report every 1 us, the start from the balance instead of the wound-up
rest, and a 125 ps step. The ``xo`` bench at ff_hot finds the balance first (at Rm 50 ohm, as
it stands), and ``tools/windup.py`` then builds a deck on the same netlist,
with the amplifier and the loop extracted, at code 16. VCTRL and VF start at
the balance VCTRL, VPK at the replica level as in the ``xo`` search, and the
motional current at 0.8 of the balance current. The run keeps
``method=trap`` on one thread at nice 19. Every microsecond it prints a ``settling:`` line with the
swing at XI and the drive over the last 0.5 us, VCTRL, VF and AMP_OK, to
``build/settling/run/run.log``.

The run started on the circuit of commit 563fa72. Its ``xo`` search found
370.1 mV at 2.247 mA and VCTRL 0.411 V, which is a drive of 25.3 uW at
Rm 10 ohm. At 62.5 ps the run takes about a minute a microsecond, so the
recorded run used 125 ps (``WINDUP_STEP_PS``), and the comparison with the
model is under Model, settling against the whole circuit.

**Dipole balance over all 32 codes.** The ``dipole`` bench reads the codes
``code_first + k code_stride`` for k below ``code_count``, three parameters
that default to codes 0, 16 and 31, so that CI's runs and figures stay as
they were. ``make dipole-codes`` sets them with ``--at``. It first ran two
runs of 16 codes on two cores, and the bench's 30-minute limit stopped both
in the last pass, after the Rd and load reads of codes 0 to 11 and 16 to 27
but before the pass that prints the drive at Rm 10 and 50 ohm. A second
command read the remaining codes:

::

  signoff sim signoff/ducaro.toml dipole --corner tt --samples 0 -j 2 \
    --out build/dipole_codes_rest --at code_first=12,28 --at code_count=4 --at code_stride=1

The target now runs four runs of 8 codes, each well inside the limit. Both
commands ran at tt on the circuit of commit 563fa72, with the amplifier and
the loop extracted from their layouts and the bias, bank and squarer
schematic. The bisection at code 16 found 339.0 mV at 1.922 mA.

In the table, the swing and Im are the held balance read at the top of the
VCTRL range, at which the bench judges Rm 10 and 50 ohm. The drive is
Im^2 Rm / 2 at that current. At every code Rd runs from about +9 ohm at
VCTRL 0.05 V to about -77 ohm at 0.666 V, so both Rm 10 and 50 ohm lie inside
the range, and the bench's last pass takes this same current. Where the
second command printed the drive, it agrees with the table to 0.1 uW. The
Rd slope is the change of Rd over that range of VCTRL. The running load is
the load besides C0 that the pins and C0 present to the motional branch,
read at each end of the VCTRL range, and interpolated in Rd to the VCTRL at
which Rd is -50 ohm.

.. list-table::
   :header-rows: 1

   * - Code
     - Swing
     - Im
     - Drive, Rm 10 ohm
     - Drive, Rm 50 ohm
     - Rd slope
     - Load at 0.05 V
     - Load at 0.666 V
     - Load at Rd -50 ohm
   * - 0
     - 330.2 mV
     - 1.682 mA
     - 14.1 uW
     - 70.7 uW
     - -152.1 ohm/V
     - 7.26 pF
     - 5.22 pF
     - 5.93 pF
   * - 1
     - 331.9 mV
     - 1.705 mA
     - 14.5 uW
     - 72.7 uW
     - -151.2 ohm/V
     - 7.36 pF
     - 5.32 pF
     - 6.03 pF
   * - 2
     - 332.7 mV
     - 1.726 mA
     - 14.9 uW
     - 74.5 uW
     - -150.6 ohm/V
     - 7.47 pF
     - 5.41 pF
     - 6.12 pF
   * - 3
     - 333.4 mV
     - 1.745 mA
     - 15.2 uW
     - 76.1 uW
     - -150.1 ohm/V
     - 7.57 pF
     - 5.50 pF
     - 6.21 pF
   * - 4
     - 334.2 mV
     - 1.767 mA
     - 15.6 uW
     - 78.0 uW
     - -149.5 ohm/V
     - 7.68 pF
     - 5.59 pF
     - 6.31 pF
   * - 5
     - 334.8 mV
     - 1.786 mA
     - 15.9 uW
     - 79.7 uW
     - -149.0 ohm/V
     - 7.78 pF
     - 5.68 pF
     - 6.40 pF
   * - 6
     - 335.5 mV
     - 1.806 mA
     - 16.3 uW
     - 81.6 uW
     - -148.4 ohm/V
     - 7.88 pF
     - 5.77 pF
     - 6.50 pF
   * - 7
     - 336.1 mV
     - 1.825 mA
     - 16.7 uW
     - 83.3 uW
     - -147.8 ohm/V
     - 7.98 pF
     - 5.86 pF
     - 6.59 pF
   * - 8
     - 336.8 mV
     - 1.846 mA
     - 17.0 uW
     - 85.2 uW
     - -147.0 ohm/V
     - 8.09 pF
     - 5.95 pF
     - 6.68 pF
   * - 9
     - 337.3 mV
     - 1.865 mA
     - 17.4 uW
     - 86.9 uW
     - -146.4 ohm/V
     - 8.19 pF
     - 6.04 pF
     - 6.77 pF
   * - 10
     - 337.9 mV
     - 1.885 mA
     - 17.8 uW
     - 88.8 uW
     - -145.8 ohm/V
     - 8.29 pF
     - 6.14 pF
     - 6.86 pF
   * - 11
     - 338.5 mV
     - 1.904 mA
     - 18.1 uW
     - 90.6 uW
     - -145.2 ohm/V
     - 8.39 pF
     - 6.23 pF
     - 6.95 pF
   * - 12
     - 338.3 mV
     - 1.922 mA
     - 18.5 uW
     - 92.3 uW
     - -144.9 ohm/V
     - 8.49 pF
     - 6.32 pF
     - 7.05 pF
   * - 13
     - 339.6 mV
     - 1.944 mA
     - 18.9 uW
     - 94.5 uW
     - -143.8 ohm/V
     - 8.60 pF
     - 6.41 pF
     - 7.14 pF
   * - 14
     - 340.1 mV
     - 1.964 mA
     - 19.3 uW
     - 96.5 uW
     - -143.1 ohm/V
     - 8.70 pF
     - 6.51 pF
     - 7.24 pF
   * - 15
     - 340.6 mV
     - 1.983 mA
     - 19.7 uW
     - 98.3 uW
     - -142.5 ohm/V
     - 8.80 pF
     - 6.60 pF
     - 7.33 pF
   * - 16
     - 340.5 mV
     - 2.004 mA
     - 20.1 uW
     - 100.4 uW
     - -141.8 ohm/V
     - 8.92 pF
     - 6.71 pF
     - 7.43 pF
   * - 17
     - 341.6 mV
     - 2.025 mA
     - 20.5 uW
     - 102.6 uW
     - -140.8 ohm/V
     - 9.02 pF
     - 6.80 pF
     - 7.52 pF
   * - 18
     - 342.0 mV
     - 2.045 mA
     - 20.9 uW
     - 104.6 uW
     - -140.1 ohm/V
     - 9.13 pF
     - 6.90 pF
     - 7.62 pF
   * - 19
     - 342.4 mV
     - 2.064 mA
     - 21.3 uW
     - 106.5 uW
     - -139.4 ohm/V
     - 9.22 pF
     - 6.99 pF
     - 7.71 pF
   * - 20
     - 342.8 mV
     - 2.085 mA
     - 21.7 uW
     - 108.7 uW
     - -138.6 ohm/V
     - 9.33 pF
     - 7.09 pF
     - 7.81 pF
   * - 21
     - 343.2 mV
     - 2.103 mA
     - 22.1 uW
     - 110.6 uW
     - -138.0 ohm/V
     - 9.43 pF
     - 7.18 pF
     - 7.90 pF
   * - 22
     - 343.6 mV
     - 2.123 mA
     - 22.5 uW
     - 112.7 uW
     - -137.2 ohm/V
     - 9.54 pF
     - 7.28 pF
     - 7.99 pF
   * - 23
     - 343.9 mV
     - 2.141 mA
     - 22.9 uW
     - 114.6 uW
     - -136.5 ohm/V
     - 9.63 pF
     - 7.37 pF
     - 8.08 pF
   * - 24
     - 344.2 mV
     - 2.161 mA
     - 23.4 uW
     - 116.8 uW
     - -135.7 ohm/V
     - 9.74 pF
     - 7.47 pF
     - 8.17 pF
   * - 25
     - 344.5 mV
     - 2.179 mA
     - 23.7 uW
     - 118.7 uW
     - -135.0 ohm/V
     - 9.84 pF
     - 7.56 pF
     - 8.26 pF
   * - 26
     - 344.8 mV
     - 2.199 mA
     - 24.2 uW
     - 120.9 uW
     - -134.2 ohm/V
     - 9.94 pF
     - 7.66 pF
     - 8.35 pF
   * - 27
     - 345.1 mV
     - 2.217 mA
     - 24.6 uW
     - 122.9 uW
     - -133.5 ohm/V
     - 10.04 pF
     - 7.75 pF
     - 8.44 pF
   * - 28
     - 345.4 mV
     - 2.237 mA
     - 25.0 uW
     - 125.1 uW
     - -132.7 ohm/V
     - 10.15 pF
     - 7.86 pF
     - 8.54 pF
   * - 29
     - 345.6 mV
     - 2.255 mA
     - 25.4 uW
     - 127.1 uW
     - -132.1 ohm/V
     - 10.25 pF
     - 7.95 pF
     - 8.63 pF
   * - 30
     - 345.8 mV
     - 2.274 mA
     - 25.9 uW
     - 129.3 uW
     - -131.3 ohm/V
     - 10.35 pF
     - 8.05 pF
     - 8.73 pF
   * - 31
     - 346.0 mV
     - 2.292 mA
     - 26.3 uW
     - 131.3 uW
     - -130.6 ohm/V
     - 10.45 pF
     - 8.14 pF
     - 8.82 pF

The bench scales each code's Im only once toward the code 16 swing of
339.0 mV, so the held swing spreads from 330.2 mV at code 0 to 346.0 mV at
code 31. The current for that swing grows with the load, and the drive at
Rm 50 ohm rises from 70.7 to 131.3 uW. The running
load at Rd -50 ohm rises by 0.09 to 0.10 pF a code, from 5.93 to 8.82 pF,
with no step out of line at the MSB.

This load is read where the pins' own Rd, without C0, is -50 ohm. ``loadcap``
and the model read the load where Rd with C0 across it balances Rm, a
weaker drive, and there the load sits about 0.9 pF higher (6.86 pF at code
0 and 9.61 pF at code 31 in the model at tt, Rm 50 ohm). Compare the two
only in their steps.

The model reads codes 0, 16 and 31 and interpolates the others on a line
through them. Applied to this table, that line predicts every other code
within 1.45 mV of swing (code 8), 0.68 uW of drive at Rm 50 ohm (code 12),
0.53 ohm/V of Rd slope and 0.021 pF of load (code 13). The bank and the
amplifier therefore need no more reads between those three codes.

**Noise bench.** ``noise`` finds the dipole balance at code 16 with the
bisection of the ``dipole`` bench, VCTRL held at 0.45 V, and reads the
running load from the last bisection run. It then holds VCTRL at 0.45 V with
no swing and opens the motional branch, and runs ``.noise`` at that
operating point from 39.9 to 40.1 MHz, once across the pins and once at XO.
The open-circuit noise across the pins lies in series with the motional
branch, so ``model/noise.py``, the bench's post script, takes it as the
amplifier's added noise against the thermal noise of Rm 50 ohm. With C1
4 fF, C0 2 pF, the running load, the balance current as carrier power at
Rm 50 ohm and the corner's temperature, Leeson's formula gives the floor at
100 kHz as ``pn_floor_dbc``. The figure is an estimate from ``.noise`` at
the DC bias, not at the running point, and it leaves out the flicker corner
and the squarer's own input noise. At 100 kHz the resonator term adds under
0.001 dB, so the crystal's Q does not move the floor.

The kit's poly resistors make thermal noise in ``.noise``:
``tests/cases/poly_noise.spice`` puts a lone rhigh, rppd and ideal resistor
on a probe current, and each reads 4kTR to 0.1 % (``tests/test_noise.py``).
Neither the kit's ``.spiceinit`` nor signoff's decks set KLU, which breaks
``.noise``.

The corners ran with ``signoff sim signoff/ducaro.toml noise --corner C
--samples 0 -j 1``, four of them in one command into ``build/noise`` and
ff_cold alone into ``build/noise_ff_cold``, on the circuit of commit 563fa72
with the amplifier and the loop extracted and VCTRL held at 0.45 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Balance swing
     - Im
     - Running load
     - Pins noise
     - XO noise
     - F
     - pn_floor_dbc
   * - tt
     - 339.0 mV
     - 1.922 mA
     - 7.86 pF
     - 2.41 nV/rtHz
     - 2.69 nV/rtHz
     - 8.02
     - -157.45 dBc/Hz
   * - ss_cold
     - 296.8 mV
     - 1.766 mA
     - 9.24 pF
     - 1.69 nV/rtHz
     - 1.87 nV/rtHz
     - 5.45
     - -159.49 dBc/Hz
   * - ss_hot
     - 307.5 mV
     - 1.859 mA
     - 8.92 pF
     - 2.16 nV/rtHz
     - 2.38 nV/rtHz
     - 5.45
     - -157.83 dBc/Hz
   * - ff_cold
     - 369.5 mV
     - 1.953 mA
     - 6.79 pF
     - 2.70 nV/rtHz
     - 3.03 nV/rtHz
     - 12.28
     - -156.83 dBc/Hz
   * - ff_hot
     - 363.8 mV
     - 2.234 mA
     - 8.46 pF
     - 2.73 nV/rtHz
     - 3.00 nV/rtHz
     - 8.13
     - -157.70 dBc/Hz

The pins noise is the open-circuit density across XI and XO at 40 MHz, and
it varies by under 0.6 % over 39.9 to 40.1 MHz at every corner. F is the
amplifier's noise over that of Rm 50 ohm. The floor stays between -156.8
and -159.5 dBc/Hz, 11.8 dB or more inside the -145 dBc/Hz stretch row, and
the hand estimate of the architecture (3 nV/rtHz at 325 mV, -161 dBc/Hz)
lies about 3 dB lower. The small-signal pins at the DC bias present -175
to -347 ohm, against -46 to -68 ohm at the running balance, so the device
noise at the DC bias may differ from the running circuit's. The bench
takes about 7 minutes a corner, most of it in the bisection, against the
20 s that the architecture's table names.

**Frequency against supply.** ``xo`` ran at tt at the ends of the supply
range, each a single run of the command below with one value of ``vdd``, on
the circuit of commit 563fa72 with the amplifier and the loop extracted.
The 1.2 V run was stopped to give its core to the ``noise`` corners, and
the middle of the range is the ``xo`` run at tt of the CI run of 0c2dde5,
177.75 ppm, the same as on commit 563fa72 before the logic joined the
whole circuit.

::

  signoff sim signoff/ducaro.toml xo --corner tt --at vdd=1.08 --samples 0 -j 1 --out build/xo_supply_1v08
  signoff sim signoff/ducaro.toml xo --corner tt --at vdd=1.32 --samples 0 -j 1 --out build/xo_supply_1v32

.. list-table::
   :header-rows: 1

   * - VDD
     - Balance swing
     - Swing at 10 us
     - VCTRL, last 2 us
     - freq_offset_ppm
   * - 1.08 V
     - 318.2 mV
     - 313.3 mV
     - 0.393 to 0.398 V
     - 176.2
   * - 1.32 V
     - 376.5 mV
     - 367.6 mV
     - 0.424 to 0.431 V
     - 178.3

The frequency moves by 2.0 ppm over the 0.24 V range, about 8.4 ppm/V, while
the swing scales with VDD through the set-point ladder. Both runs use the
62.5 ps step, whose error is about 20 ppm at tt (``make converge``) and
cancels in the difference.

**Datasheet plots.** ``tools/plot_datasheet.py`` reads the run folders it is
given, a signoff ``--out`` folder or a single run folder, and writes
600 by 400 pixel PNGs to ``doc/``. It stops with the folder and the line it
could not read when a folder, a ``run.log``, the deck's header or a number
is missing or garbled. ``make datasheet-plots`` passes the folders of the
targets above. This first cut was drawn with the venv's Python from the
folders of these runs:

::

  build/venv/bin/python tools/plot_datasheet.py --out doc \
    --rd build/negres build/dipole_codes_first build/dipole_codes_rest \
    --codes build/dipole_codes_first build/dipole_codes_rest \
    --supply build/xo_supply_1v08 build/xo_supply_1v32 \
    --noise build/noise build/noise_ff_cold

.. list-table::
   :header-rows: 1

   * - Picture
     - Content
     - Runs behind it
   * - ``doc/ducaro_rd_swing.png``
     - Rd against the swing at XI
     - ``negres`` at the five corners (no swing, code 31), and every held
       read of ``make dipole-codes`` at tt at both ends of the VCTRL range,
       extracted core
   * - ``doc/ducaro_codes.png``
     - Running load at Rd -50 ohm, and the pulling C1 / (2 (C0 + CL)) it
       gives, against code
     - ``make dipole-codes`` at tt, extracted core
   * - ``doc/ducaro_supply.png``
     - freq_offset_ppm against VDD
     - ``xo`` at tt, code 16, Rm 50 ohm, extracted core
   * - ``doc/ducaro_phase_noise.png``
     - Leeson estimate against offset
     - ``noise`` at the five corners, extracted core

The model's loop step or Bode plot and its start-up join the script's
``PLOTS`` table as readers of the model bench's run folders, once that bench
exists.


Model cost and overshoot
------------------------

**Where the minutes went.** The ``model`` bench at tt and ff_hot on commit
bba1b72 (schematic of bias, bank and squarer, extracted amplifier and loop)
took 11.9 and 11.5 minutes, with about six other simulations on the
8 cores. Each simulation now prints its own time:

.. list-table::
   :header-rows: 1

   * - Simulation
     - Before (62.5 ps)
     - Now (250 ps)
   * - Transistor balance, three runs of 0.6, 1 and 1 us
     - 2.4 min
     - 47 to 48 s
   * - Loop block's held runs, two of 3 us
     - 1.0 min
     - 29 to 34 s
   * - First dipole reads, five of 0.6 us
     - 3.3 min
     - 58 to 71 s
   * - Second dipole reads, one of 0.6 us and four of 0.9 us
     - 4.4 min
     - 78 to 79 s
   * - Loop reads (AC, DC and the new DC table)
     - 13 s
     - 17 to 21 s
   * - Pins' impedance at 40 and 120 MHz
     - 7 s
     - 9 to 14 s
   * - Envelopes in Python
     - 20 s
     - about 20 s

The whole-circuit reads cost about 4 ms a time point, so their cost follows
the simulated time over the step. Every read that the fit uses is still
made: the planes at codes 0 and 31 need both VCTRL and current, and code
16's line needs its read near the Rm 10 ohm balance.

**Step.** Two reads at tt (code 0 at VCTRL 0.44 V and code 31 at 0.26 V,
each with its 12 % current step) were run in one deck with Rd, Xd and the
swing taken over every 0.1 us from 0.2 to 1.2 us:

.. list-table::
   :header-rows: 1

   * - Step
     - Swing
     - Rd
     - Xd
   * - 125 ps against 62.5 ps
     - under 0.02 %
     - under 0.01 ohm
     - under 0.03 %
   * - 250 ps against 62.5 ps
     - under 0.06 %
     - under 0.03 ohm
     - under 0.03 %
   * - 500 ps against 62.5 ps
     - 0.13 to 0.27 %
     - 0.09 to 0.36 ohm (up to 0.4 %, 2 % at Rd -5.8 ohm)
     - under 0.14 %

The whole-circuit reads therefore run at 250 ps, where a 0.6 us read takes
about 11 s alone against 45 s before. The loop block's held runs at
250 ps put the detector balance at tt 0.04 mV from 125 ps. Against the runs
of bba1b72 at 62.5 ps, the bench at 250 ps (runs ``build/fin_tt`` and
``build/fin_ff_hot``, model with block simulations) moves:

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ff_hot
   * - Detector balance, transistor balance
     - -0.012 %, -0.002 %
     - 0.000 %, +0.003 %
   * - Balance current, VCTRL, Xd (six balances)
     - under 0.05 %
     - under 0.11 %
   * - dRd/dIm, dRd/dV, dA/dIm
     - under 0.22 %
     - under 0.20 %
   * - dA/dV
     - up to 2.8 %
     - up to 2.9 %
   * - RZ, CZ
     - under 0.01 %
     - under 0.08 %
   * - loop_pm_deg, trim_residue_ppm, amp_error_pct
     - 69.62 to 69.59, 1.166 to 1.166, 0.31 to 0.32
     - 68.66 to 68.72, 1.243 to 1.243, 0.29 to 0.29
   * - model_cl_min_pf, model_cl_max_pf
     - 6.86 and 10.55, unchanged
     - 7.29 and 11.71, unchanged

dA/dV is the difference of two swings 0.1 to 0.2 V apart, a few mV, so its
share moves most; it sets the plant's fast path, and the margins moved by
under 0.3 degrees.

**Shorter reads, tried and dropped.** Reads of 0.5 us with the current step
at 0.5 us and four-period windows saved about 35 s a corner, but the reads
are not settled: XI's centre drifts over its 4 us, and Rd at tt moved by
0.3 to 0.9 ohm per 0.1 us even at 0.5 us. The balances' dRd/dIm then moved
by 4 to 9 % and VCTRL by up to 3.9 %, so the reads keep their windows. A
transistor balance from two runs of 1 us also failed: the first run starts
XI at 0.5 V instead of a running centre, and at tt it read 344.9 mV against
341.5 mV (and, when the first run fell on the balance, two runs 0.1 %
apart gave a loop current that rose with the swing). The balance keeps its
three runs.

**Overshoot (DR-25): cause.** The loop's set point moves with VCTRL. The
transconductor's output (the NMOS mirror and the PMOS pair at VCTRL) has an
output conductance of 40 to 200 nS that grows with its sinking current, so
the detector level at zero loop current falls from 0.529 V at VCTRL 0.19 V
to 0.508 V at 0.45 V at ff_hot. The held runs that set the detector balance
hold VCTRL at 0.45 V, and 21 mV of VPK is 31 mV of swing: at the Rm 10 ohm
balance, near VCTRL 0.2 V, the loop regulates near 398 mV, not 367 mV.
The old model read the transconductor's DC curve at each balance's own
VCTRL, laid the held runs' swing on that curve's zero, and then took the
current away from that VCTRL on a straight line of the small-signal output
conductance (84 nS at 0.19 V) under a straight ceiling to the current at
rest. At Rm 10 ohm that moved the set point the wrong way by about 30 mV and
took 15 to 20 nA too little loop current at VCTRL near 0.5 V, so its VCTRL
sat 20 to 70 mV low and its overshoot 30 mV short.

**Overshoot (DR-25): fix.** The loop reads now include one DC table of the
current into a held VCTRL over VPK (0.1 to 1.1 V in 20 mV) and VCTRL (0 to
0.8 V in 25 mV), with VF at each point. VF sits below the held VCTRL by RZ
times the clamp's current, so the clamp's curve is (VCTRL - VF) / RZ
against VF, and the loop current besides RZ is the held current plus it.
The held runs now also average VPK, and the detector level is the line
through their two points, never below VPK at rest (from the pins' operating
point). The envelope then solves f(VPK(A), VCTRL) = (VCTRL - VF) / RZ for
VCTRL at each step, and VF follows CZ dVF/dt = (VCTRL - VF) / RZ - Iclamp(VF)
from its rest level, with no hard clamp. The reads that this adds cost
about 5 s a corner. Against the recorded 200 us run (``make settling`` on
commit 563fa72, ff_hot, code 16, Rm 10 ohm, 125 ps, extracted core), the
model of run ``build/fin_ff_hot`` gives:

.. list-table::
   :header-rows: 1

   * - Time
     - Whole circuit
     - Model before
     - Model now
   * - 10 us
     - 314.1 mV, VCTRL 0.521 V
     - 317.5 mV, VCTRL 0.452 V
     - 320.1 mV, VCTRL 0.513 V
   * - 20 us
     - 343.8 mV, VCTRL 0.486 V
     - 339.2 mV, VCTRL 0.421 V
     - 344.2 mV, VCTRL 0.483 V
   * - 50 us
     - 409.9 mV, VCTRL 0.374 V
     - 391.6 mV, VCTRL 0.320 V
     - 402.0 mV, VCTRL 0.385 V
   * - 100 us
     - 442.7 mV, VCTRL 0.247 V
     - 411.3 mV, VCTRL 0.218 V
     - 437.2 mV, VCTRL 0.265 V
   * - 150 us
     - 429.1 mV, VCTRL 0.200 V
     - 398.3 mV, VCTRL 0.181 V
     - 426.6 mV, VCTRL 0.220 V
   * - 200 us
     - 408.5 mV, VCTRL 0.195 V
     - 386.1 mV, VCTRL 0.167 V
     - 411.2 mV, VCTRL 0.208 V
   * - Peak
     - 442.7 mV at 99.5 us
     - 411.7 mV at 91.5 us
     - 437.2 mV at 101.5 us

The peak now lies 5.5 mV under the circuit's and the 200 us value 2.7 mV
over it, inside the 10 mV aimed at, and VCTRL within 8 to 20 mV. The run was
not repeated here. The model's slow tail needed no change of its own: with
the set point near 395 mV at Rm 10 ohm, the circuit's 408.5 mV at 200 us is
about 15 mV above the model's end of 393 mV, not 38 mV above 370 mV.

**Start from rest on the corrected model (DR-25, DR-18).** Runs
``build/fin_*`` on this branch, model with block simulations, the worst of
codes 0, 16 and 31 and Rm 10 and 50 ohm:

.. list-table::
   :header-rows: 1

   * - Corner
     - Time to 90 %
     - Peak swing, before and now
     - Peak drive, before and now
   * - tt
     - 505 us
     - 415.3 and 433.4 mV
     - 130.2 and 130.6 uW
   * - ss_cold
     - 598 us
     - 393.1 and 406.4 mV
     - 137.8 and 139.0 uW
   * - ss_hot
     - 820 us
     - 385.1 and 403.7 mV
     - 125.5 and 124.0 uW
   * - ff_cold
     - 414 us
     - 438.9 and 455.1 mV
     - 125.3 and 126.6 uW
   * - ff_hot
     - 605 us
     - 438.6 and 465.2 mV
     - 169.6 and 166.7 uW

**Start peak over 450 mV.** The corrected model puts the start peak at
455.1 mV at ff_cold and 465.2 mV at ff_hot, both at code 0 with Rm 10 ohm,
so ``start_peak_swing`` is missed at those two corners. The cause is the
one above: at Rm 10 ohm the loop regulates near VCTRL 0.2 V, where the set
point lies 20 to 30 mV above the detector balance, and the start overshoots
from there. The circuit is not changed here. DR-25 names the remedies (the
clamp level, a soft set point), and a transconductor output that moves
less with VCTRL would also lower the set point at Rm 10 ohm. The drive
stays under 170 uW.

**Regulated swing at Rm 10 ohm.** The envelopes end at 390 to 398 mV at
Rm 10 ohm and ff_hot, against the 366.9 mV detector balance that the
amplitude grid and ``model_drive_max_uw`` still take at every VCTRL. The
amplitude row compares like with like, the detector balance and the
transistor balance both at VCTRL 0.45 V, so ``amp_error_pct`` holds, but
the model's regulated swing at Rm 10 ohm reads 20 to 30 mV low until the
grid takes the set point from the DC table too.

**Run time now.** Each corner ran alone with ``signoff sim
signoff/ducaro.toml model --corner C``, two at once, beside four to six
other workers' simulations on the 8 cores:

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - ngspice CPU
   * - tt
     - 4.6 min
     - 4.4 min
   * - ss_cold
     - 4.6 min
     - 4.4 min
   * - ss_hot
     - 4.7 min
     - 4.4 min
   * - ff_cold
     - 5.6 min
     - 5.4 min
   * - ff_hot
     - 4.4 min
     - 4.1 min
   * - tt with ``tests/faults/filter_zero.patch``
     - 5.1 min
     - 4.9 min

The five corners and the fault's five reruns come to about 50 core-minutes
against about 140 before, over the 40 aimed at. The planted fault still
fails: on a scratch copy with the patch applied and ``make netlists
layouts``, the bench at tt gives loop_pm_deg = 23.73 (code 31, Rm 10 ohm).

Search and step cost
--------------------

The benches that drive the pins with the dipole source (``dipole``,
``balance`` and ``loadcap``) share ``benches/bisect.spice``, which now sets
one largest step for all of them and finds the balance by secant steps from
a settled start. You change the step in one place, the ``source_step``
parameter in ``bisect.spice``, or for one run with
``--at source_step=125p``.

**Step.** The table gives ``dipole`` on the extracted core, single
``signoff sim`` runs of this design at three largest steps, two runs at
once on a shared machine. Each row names the code and the end of the VCTRL
range of its read, and the load is the running load besides C0.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 62.5 ps
     - tt, 125 ps
     - tt, 250 ps
     - ss_cold, 62.5 ps
     - ss_cold, 125 ps
     - ss_cold, 250 ps
   * - amp_xi_min_mv (mV)
     - 324.89
     - 324.86
     - 324.80
     - 280.82
     - 280.82
     - 280.78
   * - amp_xi_max_mv (mV)
     - 342.48
     - 342.45
     - 342.46
     - 284.26
     - 284.24
     - 284.20
   * - drive_max_uw (uW)
     - 129.33
     - 129.33
     - 129.42
     - 98.14
     - 98.14
     - 98.21
   * - Rd, code 0, top (ohm)
     - -94.01
     - -94.05
     - -94.02
     - -113.46
     - -113.47
     - -113.27
   * - Rd, code 0, 0.05 V (ohm)
     - 7.27
     - 7.27
     - 7.27
     - -1.38
     - -1.39
     - -1.41
   * - Rd, code 31, top (ohm)
     - -80.77
     - -80.80
     - -80.75
     - -101.66
     - -101.68
     - -101.61
   * - Load, code 16, top (pF)
     - 6.666
     - 6.667
     - 6.669
     - 7.912
     - 7.913
     - 7.915
   * - Load, code 16, 0.05 V (pF)
     - 9.128
     - 9.129
     - 9.131
     - 9.535
     - 9.536
     - 9.539
   * - Load, code 16, Rd -50 ohm (pF)
     - 7.595
     - 7.596
     - 7.598
     - 8.841
     - 8.842
     - 8.844
   * - Wall time (min)
     - 9.0
     - 5.7
     - 3.8
     - 9.8
     - 6.0
     - 4.5

Every amplitude, Rd and load figure at 250 ps is within 0.5 % of its
62.5 ps value, so every dipole-source run now steps at 250 ps (T/100). Rd
near zero at the bottom of the range moves by a few hundredths of an ohm,
which is the same absolute error. The settling run below steps at 1 ns,
because it gives no figure, only the levels that the later runs start
from. At ss_cold its node averages at 1 ns and at 125 ps agree within
6 mV after 8 us (hand runs of the bench deck, schematic bias and bank,
extracted core).

**Secant search.** Each code's search starts at the typical balance,
1.70 mA + 19.5 uA x code, scaled by VDD / 1.2 V because the set point
scales with VDD, and at later codes by what the first code found. The
second run steps toward the balance by the loop current into VCTRL over a
typical slope (1.2e-7 A per unit of Im), held to 1 to 8 %. Secant steps
follow, held to 20 % and, once both signs are seen, inside the bracket. The
search stops when the next step is under 31 uA, the final bracket of the
old six-step bisection, and gives no figures when the root leaves 1 to
3 mA or after six runs. It stops after two or three runs of 1 us,
reading over 0.8 to 1 us. ``tests/test_search.py`` checks the search on a stand-in
circuit with a known balance, and that a balance out of range, a swapped
sign and a bench without codes give no figures.

**Read window too early.** The search was first written with 0.6 us runs
read over 0.4 to 0.6 us, on the view that the settled start and VPK's start
at the replica level would let the loop current's sign change at the same
Im while the transconductor's mirror settles. It did not. At ss_cold the
balance read 280.8 to 284.2 mV against 291.2 to 298.3 mV from the old
bisection and 295.8 mV in ``xo``. A read over 0.8 to 1 us gave 286.1 to
289.2 mV and one over 1.3 to 1.5 us 287.2 to 290.3 mV (single ``dipole``
runs at ss_cold, extracted core), so the runs went back to 1 us with the
read from 0.8 us. The remaining 3 % gap to ``xo`` at ss_cold has no cause
found yet. The figures in the tables of this section that were taken
before this change (the step table and the five corners) used the early
read. The README gives the figures of the CI run of 3bf8c91, which uses
the 0.8 us read.

**Settled start (DR-21).** A run from the operating point moves XF, GN, GP
and VDDI to their running levels, and they ring with a period of about
3 us at ss_cold. XI follows XO's average through 200 kohm with a time
constant of 6 to 9 us. Hand runs of 8 us at ss_cold (125 ps) and tt (1 ns)
showed XO's average settled near 0.465 V at ss_cold and 0.432 V at tt
(1.75 mA) while XI was still 0.56 V and 0.45 V and falling. The search
therefore starts with one settling run of 6 us from the operating point at
the first code's first Im, averages XO, XF, GN, GP and VDDI over its last
3 us (one ring period), and starts every later run with XI and XO at XO's
average and the bias nodes at theirs. The dipole reads keep their own
starts at each end of the VCTRL range, taken from the run before.

The first version started only XI and the four bias nodes there. The
search runs' XO average then walked from 0.505 to 0.572 V over three runs
at ss_cold against a settled start of 0.467 V, because the operating point
that each run starts from set XO at its resting level, so the 1 Mohm line
from XO to XF and the 200 kohm line to XI started far from their running
levels. XO now starts at XI's level too. At tt the search runs' XO average
then stays within 5 mV of the settled start. At ss_cold it still moves from
0.445 to 0.510 V as Im falls 7 % below the settling run's, while XI's
centre stays within 0.468 to 0.477 V.

The first ``loadcap`` runs with the settled start carried each read's
averages into the next run. At ss_cold the first reads at code 31 then
started from code 0's last read at VCTRL 0.25 V, read Rd -26 ohm at both
0.40 and 0.46 V, and the line to Rm 50 ohm left the VCTRL range, so the run
printed no running figures and failed cl_low and cl_high. Each code's
running reads now start from the settled start and carry the averages only
within the code.

A bench that gave no codes first still printed bisect_ok = 1, because
ngspice runs on after a bad ``let``. The search now sets bisect_ok only
after it has made its vectors.

**XI centre against xo.** A hand run of the ``xo`` deck of commit bba1b72
at tt (62.5 ps, extracted core, with the logic), with XI and XO averaged
over each microsecond of the 10 us whole-circuit run, shows that the
whole-circuit XI centre is not settled either. XO's average holds 0.400 to
0.401 V from 3 us on, while XI climbs from 0.284 V toward it with a time
constant of about 7 us and still rises by 4.6 mV a microsecond at the end.

.. list-table::
   :header-rows: 1

   * - Window
     - XI average
     - XO average
   * - 0 to 1 us
     - 0.284 V
     - 0.400 V
   * - 2 to 3 us
     - 0.314 V
     - 0.405 V
   * - 4 to 5 us
     - 0.337 V
     - 0.401 V
   * - 6 to 7 us
     - 0.353 V
     - 0.400 V
   * - 8 to 9 us
     - 0.364 V
     - 0.401 V
   * - 9 to 10 us
     - 0.369 V
     - 0.401 V

``xo`` prints 0.367 V over its last 2 us because it starts XI at the XO
average of its last 1 us search run, which sits in the first dip of the
bias nodes' ring. Its settled XI centre is XO's average, 0.401 V. The
search holds VCTRL at 0.45 V, while the whole circuit balances near 0.40 V
at tt (its own search), so the amplifier runs at another current, and XO's
average in the search is 0.440 V. The search's XI centre is therefore 40 mV from the whole
circuit's settled level and 74 mV from the figure that ``xo`` prints, and
the 20 mV check of DR-21 is not met. Two changes would make it
comparable, and neither is in this design. ``xo`` would start XI at its own
settled level, as the search now does, and the search would hold VCTRL at
the balance VCTRL of the case it reads rather than mid-range, which moves
every balance figure and needs its own runs. ``dr21_xi_centre`` stays open.

**Figures at the five corners.** Single ``signoff sim`` runs of
``dipole`` at 250 ps on the extracted core, two at once on a shared machine,
give the figures below. The old swing and drive at tt and ss_cold come from
runs of the bench of commit bba1b72 at 62.5 ps made beside these, and at
the other corners from the README (CI runs of b9402be and 0c2dde5). Every
row is met at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing (mV)
     - Old swing (mV)
     - Drive (uW)
     - Old drive (uW)
     - Headroom (mV)
     - Plate (V)
     - XI centre (V)
     - Runs at code 16
     - Minutes
   * - tt
     - 324.8 to 342.5
     - 330.2 to 345.7
     - 129.4
     - 131.1
     - 156.6
     - 1.065
     - 0.441
     - 2
     - 3.8
   * - ss_cold
     - 280.8 to 284.2
     - 291.2 to 298.3
     - 98.2
     - 110.5
     - 108.4
     - 0.890
     - 0.477
     - 3
     - 4.5
   * - ss_hot
     - 291.6 to 297.8
     - 301 to 308
     - 108.9
     - not recorded
     - 70.9
     - 0.939
     - 0.404
     - 2
     - 3.9
   * - ff_cold
     - 356.7 to 378.4
     - 359 to 379
     - 136.2
     - not recorded
     - 260.5
     - 1.182
     - 0.477
     - 3
     - 4.2
   * - ff_hot
     - 348.8 to 364.4
     - 355 to 370
     - 169.2
     - 173.6
     - 202.3
     - 1.154
     - 0.420
     - 2
     - 3.2

**Moves against the old figures.** The new searches read the balance
swing 0.9 % lower at tt (code 16, 335.9 against 339.0 mV) and 4.3 % lower
at ss_cold (284.1 against 296.8 mV), and the drive, which goes as Im
squared, 1.3 % and 11 % lower. At ss_hot and ff_hot the swing is 2 to 3 %
below the README's figures, and at ff_cold within 1 %. The bench, circuit
and step are the same for old and new at tt and ss_cold, so the moves come
from the state that the search reads. The old bisection started each run's
XI at the XO average of the run before, and its runs' XI centres walked
from 0.473 to 0.388 V at tt and from 0.451 to 0.287 V at ss_cold, with XI
still drifting in each read window, and the detector's 0.3 us high-pass
passes that drift as an offset (Amplitude loop, the detector reads the
drift of XI). The new runs hold XI within a few mV of the settled start.

The whole-circuit check does not yet support the new reading. The ``xo``
hand run above holds 340.5 mV at 10 us at tt and still rises by about 0.4
mV a microsecond, 1.4 % above the new search and 0.4 % above the old. The
README gives 296 mV for ``xo`` at ss_cold (CI run of b9402be), 4 % above
the new search and level with the old. In ``xo`` XI is still drifting too,
from 0.284 V toward 0.401 V, so both the old search and ``xo`` read with XI
moving, while the new search reads with XI at the level that a held VCTRL
of 0.45 V gives. Two hand runs at tt from the same settled start with XI
started at 0.37 V in place of 0.44 V (XI centre 0.382 V) moved the loop
current by -0.69 nA at the balance Im, about 10 uA of Im or 0.5 % of swing
lower still, so XI's level alone does not explain the gap. Which of the two
readings the settled oscillator gives stays open until a whole-circuit run
starts from its own settled levels. Every row keeps its margin either way:
the lowest swing is 280.8 mV against 250 mV, and the highest drive 169.2 uW
here against 173.6 uW in the old CI run and 200 uW allowed.

The plate voltage at code 0 moved from 1.073 to 1.065 V at tt and from
0.852 to 0.890 V at ss_cold, because the plate read starts from the settled
levels too. The least headroom moved from 99.0 to 108.4 mV at ss_cold with
the lower balance current.

**Running load.** ``loadcap`` at 250 ps, from the settled start, gives the
figures below (single ``signoff sim`` runs, extracted core). The old
figures are the running load at codes 0 and 31 on the design of commit
58a2602, the last that the notes give per corner, so they differ by the
design changes since as well. Every row is met at every corner. At
ff_hot cl_min reads 6.99 pF against 8.14 pF there, and at ff_cold 6.36
against 6.23 pF. No run of the bba1b72 bench was made at these corners, so
those moves are not yet split between the settled start and the design
changes. The tt run
includes two mismatch samples, which read monotonic 1 and a largest step of
0.123 pF.

.. list-table::
   :header-rows: 1

   * - Corner
     - cl_min_pf
     - cl_max_pf
     - Old (pF)
     - step_max_pf
     - monotonic
     - plate_max_v
     - Running reads
     - Minutes
   * - tt
     - 6.98
     - 10.39
     - 6.96 and 10.54
     - 0.123
     - 1
     - 1.033
     - 9
     - 5.0 with two samples
   * - ss_cold
     - 7.59
     - 11.20
     - not recorded
     - 0.132
     - 1
     - 0.975
     - 12
     - 5.0
   * - ss_hot
     - 7.59
     - 11.27
     - not recorded
     - 0.133
     - 1
     - 0.972
     - 10
     - 4.6
   * - ff_cold
     - 6.36
     - 9.60
     - 6.23 and 9.77
     - 0.113
     - 1
     - 1.093
     - 12
     - 4.9
   * - ff_hot
     - 6.99
     - 11.79
     - 8.14 and 11.65
     - 0.133
     - 1
     - 1.057
     - 10
     - 4.4

**Run time.** The table gives the wall time of single runs, two at once on
the shared 8-core machine (load average about 6), from the run's deck to
the last write of its log.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - Now
   * - ``dipole``, a corner
     - 12.7 and 12.9 min at tt and ss_cold (62.5 ps, bench of bba1b72)
     - 3.2 to 4.5 min (250 ps)
   * - ``balance``, a sample
     - 7 to 10 min (CI run of 0c2dde5)
     - 1.8 min, two samples at once
   * - ``loadcap``, a corner
     - about 18 min (CI run of 0c2dde5)
     - 4.1 to 5.0 min
   * - ``loadcap``, a mismatch sample
     - about 0.4 min (CI run of 0c2dde5)
     - 0.3 min

``dipole`` meets its 4-minute target at tt, ss_hot and ff_hot and takes
4.2 and 4.5 minutes at ff_cold and ss_cold, and ``loadcap`` takes 4.1 to
5.0 minutes against 4. The settling run (6 us at 1 ns) costs about a
minute of each, judged from the run times. A mismatch sample of ``loadcap`` now leaves out the EN-high
plate read as well as the running read, because its rows judge the EN-low
load alone. No CI run was made on this branch.

Whole-circuit run cost
----------------------

``xo`` now runs at a largest step of 250 ps, takes secant steps in its
balance search, and counts the time points of its 10 us run. Every figure
below comes from ``signoff sim signoff/ducaro.toml xo --corner C --samples 0``
on the extracted amplifier and loop, the schematics of the other blocks and
``ducaro_ctrl`` as RTL, with two runs at a time on a machine that three other
workers shared. Wall time runs from the deck's ``run.sp`` to the last write
of its ``run.log``. The baseline is the bench of bba1b72 at tt, with a
``rusage`` line added after its 10 us run.

**Time points.** The 10 us run prints the accepted and rejected time points
(ngspice ``rusage``) and how many steps in the counted periods fall under
0.9 of the largest step. Two causes added steps beyond those of the largest
step. ngspice lowers trtol from 7 to 1 once an XSPICE device is present, so
the whole-circuit run had a truncation tolerance seven times tighter than
the search runs. ``.option xtrtol=7`` in ``benches/xo.spice`` restores it.
The logic's output edges then cut the steps at every CLK_XO edge after
READY, and with the wider tolerance the crystal lost energy at each cut:
the swing fell from 339.2 mV at 6 us to 335.7 mV at 10 us and the supply
current rose by 3 %. The fix is in the bridge models of
``spice/ducaro.spice``. The input bridge's 10 ps and the ``d_cosim`` delay
now add up to 250 ps (the ``d_cosim`` delay went from 100 to 240 ps), a
whole number of steps at 250, 125 and 62.5 ps, so the outputs' edges land on
steps. A stand-alone deck of the bridges and the logic driven by a 40 MHz
sine took 41,569 steps at 250 ps with the old delays and 40,037 with the new
ones. The CLK edge moves 140 ps later, which no figure resolves, and
``idle``, the other bench with the logic in, still meets its rows at tt. The PWL
sources of ``benches/ducaro_pins.spice`` set under ten breakpoints in the
run and were left as they are.

.. list-table::
   :header-rows: 1

   * - Run at tt
     - Largest step
     - Accepted
     - Rejected
     - Nominal
     - 10 us transient
     - Wall
   * - bba1b72 bench
     - 62.5 ps
     - 168,062
     - 5,826
     - 160,000
     - 795 s
     - 19.0 min
   * - 250 ps, trtol 1, old delays
     - 250 ps
     - 54,549
     - 9,041
     - 40,000
     - 287 s
     - 6.3 min
   * - 250 ps, trtol 7, old delays
     - 250 ps
     - 44,241
     - 2,555
     - 40,000
     - 227 s
     - 5.5 min
   * - 250 ps, trtol 7, new delays
     - 250 ps
     - 42,929
     - 1,999
     - 40,000
     - 232 s
     - 5.9 min
   * - new bench
     - 62.5 ps
     - 161,650
     - 1,156
     - 160,000
     - 767 s
     - 19.6 min

The steps still under 0.9 of the largest (about one in six at 250 ps) come
from the analog part's own truncation error, since the bridges alone leave
none with the new delays.

**Balance search.** The search no longer steps the source by 20 % until the
loop current changes sign. It starts at 1.9 mA, the tt balance at code 16,
steps 5 % in the direction of the loop current, and then takes secant steps
on the loop current against the source amplitude, each kept within a factor
of 1.5 of the last. It stops once the next step would move the amplitude by
under 0.5 %, and that run's swing and Rd stand for the balance, as the
interpolated run did before. The VCTRL reads at 0.40 and 0.46 V and the
secant step to -Rm are unchanged, and the motional current still starts at
0.975 of the balance (DR-06). The search took three secant runs at tt,
ss_cold and ff_cold and four at ss_hot and ff_hot, so five or six runs in
all with the VCTRL reads, against six before. A
first try that started at 1.6 mA with a 10 % step took four. The balance at
tt moved by under 0.05 % between 250 and 62.5 ps (349.09 and 349.13 mV,
1.9402 and 1.9394 mA, VCTRL 0.4036 and 0.4036 V).

**Frequency and the step.** Trapezoidal integration lowers the frequency by
(w h)^2 / 12 for steps of h. The bench sums that error over the steps taken
in the 80 counted periods, each weighted by its length, adds it back to
give ``freq_offset_ppm``, and prints the raw offset as
``freq_offset_raw_ppm``. The error at the largest step alone is printed
beside it. Because about one step in six is shorter, the largest step alone
over-corrects by 11 ppm at 250 ps, while the sum over the steps taken agrees
with the 62.5 ps run within 0.5 ppm. The tests in
``tests/test_xo_measure.py`` check the bench's measures against known
answers, and a vector that was never saved must raise an error.

**READY after it rises and the carried code.** ``xo`` prints
``ready_low_pct``, READY's lowest level from 1 ns after it rises to the end
of the run as a share of VDD, and the row ``ready_held`` holds it at 90 % or
more (DR-26). It also reads the five bank switch gates, ``xd.code[0]`` to
``xd.code[4]``, which are the CODE nets that the logic's output bridge
drives into both banks, over the last 2 us. A gate whose lowest level is
above half the supply carries a 1, one whose highest level is below it a 0,
and a gate that crosses half the supply, or whose measure fails, makes
``code_read`` -1. The row ``code_carried`` holds it at 16, the code that the
bench writes (DR-27), so an unknown logic output that the bridge drives low
now fails a row.

**Step study.** Each table comes from runs of the final bench at one corner
and three largest steps (``tools/converge.sh CORNER``, which passes
``--at largest_step=STEP`` to ``signoff sim``). The balance search runs at
the same step as the 10 us run.

.. list-table::
   :header-rows: 1

   * - tt
     - 250 ps
     - 125 ps
     - 62.5 ps
   * - freq_offset_ppm
     - 198.02
     - 197.522
     - 197.554
   * - freq_offset_raw_ppm
     - -119.479
     - 117.482
     - 177.247
   * - swing at 10 us, mV
     - 340.896
     - 340.788
     - 340.797
   * - swing_change_pct
     - 0.234308
     - 0.221884
     - 0.223465
   * - idd_ma
     - 0.280909
     - 0.281132
     - 0.281096
   * - vctrl_margin_mv
     - 301.458
     - 301.349
     - 301.345
   * - ready_rise_us
     - 6.50358
     - 6.50206
     - 6.50156
   * - clk_start_us
     - 6.52844
     - 6.52702
     - 6.52656
   * - clk_duty_pct
     - 50.6325
     - 50.5552
     - 50.5671
   * - accepted and rejected points
     - 42929 and 1999
     - 82990 and 1819
     - 161650 and 1156
   * - wall, min
     - 4.8
     - 10.7
     - 19.5

.. list-table::
   :header-rows: 1

   * - ss_cold
     - 250 ps
     - 125 ps
     - 62.5 ps
   * - freq_offset_ppm
     - 176.538
     - 176.398
     - 176.865
   * - freq_offset_raw_ppm
     - -139.727
     - 96.2118
     - 156.48
   * - swing at 10 us, mV
     - 295.812
     - 295.867
     - 295.949
   * - swing_change_pct
     - 0.0920411
     - 0.0659372
     - 0.0501912
   * - idd_ma
     - 0.175325
     - 0.175525
     - 0.17552
   * - vctrl_margin_mv
     - 236.993
     - 236.869
     - 236.901
   * - ready_rise_us
     - 6.50523
     - 6.50362
     - 6.50319
   * - clk_start_us
     - 6.53012
     - 6.52859
     - 6.52818
   * - clk_duty_pct
     - 50.2506
     - 50.2797
     - 50.3771
   * - accepted and rejected points
     - 43327 and 1924
     - 82360 and 1508
     - 161490 and 579
   * - wall, min
     - 4.8
     - 9.8
     - 20.9

Between 250 and 62.5 ps the swing, the supply current, VCTRL's margin and
READY's and CLK's times move by under 0.1 % at tt and ss_cold. The raw
offset follows the h^2 law: it moves by 59.8 and 237.0 ppm at tt over the
two halvings (ratio 3.96), and by 60.3 and 236.0 ppm at ss_cold. The other
three corners ran at 250 and 125 ps only.

.. list-table::
   :header-rows: 1

   * - Corner
     - raw, 250 ps
     - raw, 125 ps
     - corrected, 250 ps
     - corrected, 125 ps
     - CLK duty, 250 and 125 ps
     - idd_ma, 250 and 125 ps
   * - ss_hot
     - -135.678
     - 101.276
     - 181.785
     - 181.445
     - 50.3767 and 50.7466
     - 0.265091 and 0.265073
   * - ff_cold
     - -99.2307
     - 136.728
     - 216.234
     - 216.577
     - 50.8183 and 50.8298
     - 0.310697 and 0.310562
   * - ff_hot
     - -126.06
     - 108.873
     - 189.056
     - 188.754
     - 51.7856 and 51.4963
     - 0.510883 and 0.510371

The raw offset moves by 235 to 237 ppm between 250 and 125 ps at every
corner, against 247 ppm for whole steps, and the corrected figures agree
within 0.5 ppm, so ``freq_offset_ppm`` is judged on the figure corrected at
250 ps. The CLK duty is the one figure that moves by more than 0.5 % of
itself: 0.37 points at ss_hot and 0.29 points at ff_hot between 250 and
125 ps, against 0.13 points at tt and ss_cold between 250 and 62.5 ps. The
input bridge reads CLK_XO only at time points, so CLK's edges fall on the
steps. This stays open: reading the duty from CLK_XO's interpolated crossings
beside CLK's would separate the two.

**Figures at the five corners.** The final bench at 250 ps, one run each:

.. list-table::
   :header-rows: 1

   * - Corner
     - freq_offset_ppm
     - freq_offset_raw_ppm
     - swing_change_pct
     - idd_ma
     - vctrl_margin_mv
     - amp_ok_min_pct
     - ready_rise_us
     - clk_start_us
     - clk_duty_pct
     - ready_low_pct
     - code_read
     - search runs
     - points
     - wall, min
   * - tt
     - 198.02
     - -119.479
     - 0.234308
     - 0.280909
     - 301.458
     - 99.9933
     - 6.50358
     - 6.52844
     - 50.6325
     - 100
     - 16
     - 3
     - 42929 and 1999
     - 4.8
   * - ss_cold
     - 176.538
     - -139.727
     - 0.0920411
     - 0.175325
     - 236.993
     - 99.9919
     - 6.50523
     - 6.53012
     - 50.2506
     - 100
     - 16
     - 3
     - 43327 and 1924
     - 4.8
   * - ss_hot
     - 181.785
     - -135.678
     - 0.121431
     - 0.265091
     - 224.216
     - 99.9898
     - 6.50435
     - 6.52949
     - 50.3767
     - 100
     - 16
     - 4
     - 42117 and 1625
     - 4.7
   * - ff_cold
     - 216.234
     - -99.2307
     - 0.330211
     - 0.310697
     - 367.238
     - 99.9957
     - 6.50302
     - 6.52786
     - 50.8183
     - 100
     - 16
     - 3
     - 43619 and 2252
     - 6.1
   * - ff_hot
     - 189.056
     - -126.06
     - 0.0953204
     - 0.510883
     - 296.746
     - 99.9947
     - 6.50299
     - 6.52783
     - 51.7856
     - 100
     - 16
     - 4
     - 43760 and 2451
     - 5.9

Every locked ``xo`` row and the two new rows are met at every corner. The
10 us run takes 42,117 to 43,760 accepted and 1,625 to 2,451 rejected points
against 40,000. A corner took 4.7 to 6.1 minutes of wall time with another
run beside it and three other workers on the machine, against 19.0 minutes
for the bba1b72 bench at tt under the same load. Five corners cost about
26 core-minutes, against about 95 had every corner taken tt's 19 minutes. No run on an idle machine was
made, so the 5-minute target stands unproven for ff_cold and ff_hot.


CI cost
-------

``tools/ci_cost.py`` reads ``build/signoff`` after a run and prints, for each
configuration, section and bench, the number of runs, the longest run and
the sum of run wall times. A run is a tool's command line (``NAME.log.cmd``)
with its log, timed from its deck (``run.sp``, or the command line where a
bench has no deck) to the log's last write. A fault's inner sign-off run is
counted through the runs inside it. A run with no log, a log older than
its run, or a deck with no command line fails the table.
``.ci/run`` prints it after ``signoff/pending``.

Two runs of commit 3bf8c91 were made on fresh clones with an empty HOME at
the same time, on separate cores of this 8-core machine. One was
``taskset -c 0,1 bash .ci/run`` with CI set. It exited 0 after 110 minutes,
with ``ducaro`` SIGNOFF OPEN on the start-from-rest row alone (57 of 58 spec
items, 3 of 3 faults caught) and ``ducaro_alc`` and ``ducaro_amp`` SIGNOFF
PASS. The other was ``make sim`` and then ``make check`` on cores 2 to 7.
``make sim`` built the Python environment, the netlists, the logic and the
drawn blocks and ran ``xo`` at tt in 6 minutes, and ``make check`` ended
with the same verdicts after 44 more minutes. The sums below are minutes
of wall time, so a run that shared a core counts in full.

.. list-table::
   :header-rows: 1

   * - Bench or item
     - Runs
     - Longest, 6 cores
     - Sum, 6 cores
     - Longest, 2 cores
     - Sum, 2 cores
   * - loadcap
     - 35
     - 7.21
     - 47.22
     - 7.14
     - 43.34
   * - model
     - 5
     - 5.69
     - 27.30
     - 5.32
     - 25.05
   * - xo
     - 5
     - 5.57
     - 27.20
     - 6.43
     - 31.27
   * - fault filter_zero
     - 13
     - 4.75
     - 22.23
     - 9.46
     - 39.71
   * - balance
     - 10
     - 2.48
     - 20.75
     - 2.77
     - 24.53
   * - dipole
     - 5
     - 3.88
     - 18.26
     - 4.06
     - 19.35
   * - squarer
     - 35
     - 0.53
     - 16.30
     - 0.56
     - 14.69
   * - fault bank_msb_8_units
     - 38
     - 0.64
     - 11.83
     - 1.12
     - 22.75
   * - noise
     - 10
     - 1.71
     - 7.79
     - 1.86
     - 8.49
   * - ducaro_alc alc_balance
     - 5
     - 1.50
     - 7.30
     - 1.09
     - 5.04
   * - flow
     - 1
     - 1.52
     - 1.52
     - 1.73
     - 1.73
   * - others (bias, negres, idle, logic, DRC, LVS, the layout fault)
     - 44
     - 0.24
     - 1.90
     - 0.99
     - 2.78
   * - all
     - 206
     - 7.21
     - 209.58
     - 9.46
     - 238.75

Against the run of 0c2dde5 (about 600 core-minutes, 109 minutes on 8 cores)
one run now costs 210 to 239 core-minutes, and ends within CI's 120 minutes
on 2 cores. It is still over the 180 core-minutes aimed at, and on 2 cores
four of the filter-zero fault's model reruns took 8.2 to 9.5 minutes, over
the 8 allowed. In that fault phase every run took about 1.7 times its time
in the spec section (the model 8.2 to 9.5 minutes against 4.7 to 5.3, a
``loadcap`` sample 0.7 against 0.4 minutes), although the fault reruns ran
one job each. The cause was not found in this run. ``ci_runtime`` stays
listed with these figures.

The levers left, largest first, are the running reads of ``loadcap`` (5 to
7 minutes a corner, each code restarted from its own settled run), the
``model`` bench and its fault rerun (about 50 core-minutes together), and
``xo`` (5 to 6.4 minutes a corner).

Before these changes ``make sim`` failed on a fresh clone: it built the
netlists but not the drawn blocks' extraction, and its plot needed
matplotlib from CI's virtual environment. The Makefile now makes
``build/venv`` from ``requirements.txt`` for every target that runs Python,
and ``make sim`` builds the layouts first. An earlier ``make sim`` on a fresh
clone of commit 71ae38a with an empty HOME took 20 minutes,
most of it the 62.5 ps ``xo`` run.
