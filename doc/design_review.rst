Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below names its failing case, the fix, and the bench or run that
covers it today. A finding whose test is not built yet says which part of the
work will build it, and its row stands in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-01
     - The follower detector holds the peak less its conduction deficit and
       body effect, so a set point of 0.275 x VDD regulates 452 to 462 mV at
       ff_hot and fails amp_high and drive.
     - high
     - The set point ladder counts the deficit and the drawn detector's
       input load, at VRG - VB = 0.200 x VDD. The balance searches start the
       detector at the replica's level and read the loop current after the
       transconductor settles.
     - ``dipole`` at every corner, extracted core, and ``alc_balance`` on
       the drawn loop alone (design notes, loop current read).
   * - DR-02
     - Tail current sources degenerate the inverter, and a four-high stack
       does not fit 1.08 V.
     - high
     - One PMOS starving device feeds VDDI, bypassed by 50 pF of MOS
       capacitance, and the NMOS source is at VSS. Both inverter gates are
       AC-coupled with their own bias (design notes, sustaining amplifier).
     - ``negres`` at every corner, -152 ohm at worst (ss_hot), on the
       schematic. One run without the bypass (-166 and -125 ohm at ss_cold and
       ss_hot) and the starving device's Vsd at regulated current (0.13 to
       0.15 V) are recorded in the design notes, outside CI.
   * - DR-03
     - The follower sinks at the XI DC level drop out of saturation at
       ss_cold.
     - high
     - XI is AC-coupled into the follower. Follower and replica gates share
       VB at 0.355 x VDD so that the PMOS transconductor tails keep their
       headroom, and the sinks are 16 by 8 um, near weak inversion.
     - Project row source_headroom (``dipole``, every corner): the least
       Vds - Vdsat of the loop's sinks and tails at the balance swing, met
       on the extracted core.
   * - DR-04
     - An off plate held at VDD follows the pin to 1.65 V and the off switch
       sees more than 1.5 V.
     - medium
     - Off plates sit at mid-supply through rhigh dividers driven from the
       inverted code bit.
     - Project rows plate_voltage and switch_vds (``loadcap``) and
       plate_voltage_running (``dipole``).
   * - DR-05
     - A proportional loop leaves a static amplitude error of about 9 %.
     - medium
     - PI filter: 4 Mohm rhigh in series with 15 pF MIM from VCTRL.
     - ``dipole`` over Rm 10 and 50 at codes 0, 16 and 31, every corner, and
       the ``model`` bench's loop_pm_deg (63.1 degrees at worst, ss_cold).
   * - DR-06
     - ``xo`` started 25 % from the regulated swing cannot show held.
     - high
     - ``xo`` runs 10 us, started at 0.975 of its own balance from a short
       search in the same run.
     - ``xo`` at tt prints the swing at 4, 6, 8 and 10 us.
   * - DR-07
     - Trapezoidal integration lowers the frequency by (wh)^2/12, and gear
       damps the crystal.
     - high
     - Resonant benches use trap and a 62.5 ps largest step.
     - ``xo`` at tt at 250, 125 and 62.5 ps, recorded in the design notes.
   * - DR-08
     - The dipole budget was 17 times too low.
     - high
     - Bisection at code 16, then Rd at both ends of the control range.
     - Run times at tt in the design notes. CI's dipole reads codes 0, 16
       and 31. ``make dipole-codes`` read all 32 at tt once, and a line
       through codes 0, 16 and 31 predicts every code within 1.5 mV of
       swing, 0.7 uW of drive and 0.021 pF of load (design notes).
   * - DR-09
     - A halved hold capacitor fault fails no row.
     - medium
     - The model-moving fault is the loop filter's zero resistor left out.
     - ``tests/faults/filter_zero.patch`` on a scratch copy: loop_pm_deg
       falls from 69.6 to 23.7 at tt (design notes, Model).
   * - DR-10
     - Poles at 300 kHz leave 44 to 47 degrees at ff_cold.
     - medium
     - The VCTRL node pole sits near 0.5 MHz (4 Mohm with about 70 fF), and
       the loop now crosses over at a few kHz, below a right-half-plane zero
       of the plant (design notes, amplitude loop).
     - ``model`` loop_pm at every corner: 63.1 degrees at worst (ss_cold,
       code 31, Rm 10 ohm) and 63.6 at ff_cold, with transconductor poles
       of 1.1 to 1.5 MHz.
   * - DR-11
     - A trim write while running steps both pins and gives 25 % duty pulses.
     - high
     - A running write drops READY, gates CLK and requalifies.
     - The ``logic`` bench on the block alone, and ``make running-write``,
       which writes code 16 to 15 and back in the whole circuit, recorded at
       ss_cold and ff_hot: no CLK pulse under 48.5 % of the period, no edge
       while stopped, AMP_OK never falls, and READY returns after 259 to
       260 cycles.
   * - DR-12
     - TRIM_WE synchronised to CLK_XO is never seen before the crystal runs.
     - medium
     - The register loads on TRIM_WE while EN is low, with no clock.
     - The ``logic`` bench writes with EN low and no clock.
   * - DR-13
     - Overshoot drives VCTRL to its rail and held can pass there.
     - medium
     - The kick starts below balance, and a project row holds VCTRL 50 mV
       inside its range.
     - Project row vctrl_margin (``xo``, every corner). ``make kicks`` ran
       ``xo`` at tt with kicks of 0.90 and 1.10, outside CI, and VCTRL stayed
       at 0.48 and 0.38 V of its 0.85 V range (design notes).
   * - DR-14
     - READY at 80 % after 64 cycles releases CLK below any squarer bench
       amplitude.
     - medium
     - AMP_OK rises at about 80 % of the set point with hysteresis (DR-19).
       The squarer bench also runs 200 and 230 mV.
     - Project rows duty_200mv and duty_230mv (``squarer``). The ``logic``
       bench checks the 256-cycle count with AMP_OK held for 254 to 257
       samples, and the planted fault ``ready_early`` fails it.

Review of the first cut
-----------------------

The first cut was reviewed once it ran, with short runs on a copy of the
project. Each finding below names its fix and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-15
     - ``negres`` at ss_hot read -151.9 ohm on the schematic, 1 % inside a
       row judged on the extracted core, and the coupling MIMs had the gates
       on their bottom plate.
     - high
     - Larger starving device, inverter and bypass (3 um fingers), gates on
       the MIM top plates (design notes, sustaining amplifier).
     - ``negres`` at every corner, on the extracted core where the layout
       is drawn. ss_hot reads -199.3 ohm on the schematic, short of the
       -200 ohm goal (``negres_schematic_goal``).
   * - DR-16
     - ``loadcap`` read CL with EN low, while the crystal sees the running
       circuit, so code 0 ran near 4.9 pF at ff_cold.
     - high
     - cl_min and cl_max come from the dipole source at the balance swing
       with VCTRL at the Rm 50 and Rm 10 balance, codes 0 and 31. The bank
       units shrank from 12.6 to 11.9 um to fit the running spread.
     - ``loadcap`` at every corner. ``xo`` counts the motional current's
       crossings and prints the load that the motional branch sees, which
       was checked against the dipole read of a ``loadcap`` copy at code 16
       at tt and ff_hot: at the ``xo`` run's own Rd they agree within 0.03
       and 0.10 pF (design notes).
   * - DR-17
     - With EN low the macro drew 27 uA at tt and 106 uA at ff_hot, CLK
       rested high and AMP_OK floated.
     - high
     - EN cuts the amplifier's divider and follower, the loop's ladder, the
       squarer's first stage and the bank dividers, and holds CLK and AMP_OK
       low.
     - Project rows idd_off (tt, at most 1 uA), idd_off_corners (printed),
       clk_off and amp_ok_off, from the ``idle`` transient.
   * - DR-18
     - Start-up from rest winds the filter to the top of VCTRL, and the
       swing overshoots past 200 uW at ff_hot.
     - high
     - The filter node is clamped by a replica of the amplifier's input
       device, a little above the highest balance current.
     - ``make windup`` (ff_hot, code 16, started wound up at 0.6 of
       balance, extracted core, commit 5a17e49), recorded in the design
       notes. Over 150 us the swing rises from below to 378.3 mV
       (137.7 uW) against a balance of 384.0 mV and never overshoots. The
       model's start from rest peaks at 438.9 mV and 169.6 uW at worst
       (project rows start_peak_swing and start_peak_drive, design notes,
       Model), from an envelope that understates the overshoot of a 200 us
       whole-circuit run at Rm 10 ohm.
   * - DR-19
     - AMP_OK never rose in the whole circuit, because its threshold sat
       within 5 % of the regulated swing with no hysteresis.
     - high
     - The threshold rises at about 80 % of the set point (264 mV at tt) and
       falls about 43 mV lower, and EN low holds it low.
     - Project row amp_ok_high (``xo``, every corner), met at all five
       corners on the drawn core (lowest 99.99 % of VDD). With the logic in
       the whole circuit, ``xo`` shows READY rising at 6.50 us and CLK
       starting at 6.53 us at every corner, with no CLK before READY
       (project rows ready_rise, clk_start, clk_before_ready, clk_duty).
   * - DR-20
     - At full current the amplifier's real part is negative at the third
       overtone.
     - medium
     - Left to the model's start-up section.
     - ``model``: the fundamental grows faster at start by 24.6 per ms or
       more, and the overtone decays at every balance (project rows
       overtone_start_lead and overtone_regulated, design notes, Model).
   * - DR-21
     - The dipole passes changed vforce but not vctrl0, and the source
       started at sin(0), injecting charge into XI.
     - medium
     - vctrl0 is set with every vforce, the source ramps up over two whole
       periods, and each run starts XI at the XO average of the run before.
     - ``dipole`` prints the search's XI centre (xi_centre_v). The searches
       now start from one settled run, which centres XI at 0.441 V at tt,
       but ``xo``'s own XI has not settled in 10 us (0.368 V at tt, still
       rising), so the 20 mV check cannot be judged yet (pending
       ``dr21_xi_centre``).
   * - DR-22
     - The drive at ff_hot was 6 % of swing from its limit and the
       transconductor's 1 by 8 um mirror dominated mismatch.
     - medium
     - The mirror is 8 by 16 um, the sinks 16 by 8 um and the pair 8 um
       wide.
     - ``make balance-mismatch`` (ten samples at ff_hot), recorded in the
       design notes. On the drawn core every sample finds its balance, the
       swing spans 361.7 to 373.2 mV and the drive at Rm 50 ohm 158.2 to
       166.2 uW.
   * - DR-23
     - ``held`` cannot see a slow envelope limit cycle, and RZ moves the PI
       zero from 1.5 to 3.5 kHz over the corners.
     - medium
     - The model takes RZ and CZ at each corner.
     - ``model`` loop_pm over Rm 10 and 50 ohm and codes 0 and 31 at every
       corner. Against ``make settling`` (200 us of the whole circuit at
       ff_hot, Rm 10 ohm) the model's envelope agrees within 5 mV over the
       first 20 us, but the circuit peaks at 442 mV near 100 us where the
       model peaks at 412 mV (pending ``xo_settling``).

Second review
-------------

A second reading of the plan raised four cases. Each is entered here with
its status.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Case
     - Failing case
     - Status
   * - 1
     - A trim write while running cuts the last CLK pulse to a runt, because
       the reset copy of READY falls a clock-to-Q after a rising edge while
       the gated clock is high.
     - The copy of READY that CLK is ANDed with changes on the falling edge
       of CLK_XO. The ``logic`` bench measures the shortest CLK pulse at
       every start and stop at gate level with the kit's slow and fast cell
       delays (project row logic_clk_pulse, 49.60 %), and the ``flow`` bench
       on the routed netlist (flow_routed_clk_pulse, 48.57 %).
   * - 2
     - A write from a flop clocked by CLK stops its own clock, TRIM_WE stays
       high and READY never returns.
     - Each rising edge of TRIM_WE raises one request with no clock, which
       crosses to CLK_XO through two flops, and a TRIM_WE held high raises
       no other (design notes, write request). The ``logic`` bench drives
       TRIM_WE from a flop on CLK and holds it high while CLK stops.
   * - 3
     - A write between EN rising and the first clock edges is lost, and the
       oscillator starts with the old code.
     - While EN is high the code and a request are captured with no clock,
       and READY stays low until CLK_XO has loaded the code. The ``logic``
       bench writes twice before the first CLK_XO edge and checks that the
       later code is loaded.
   * - 4
     - The loop phase margin, budgeted at Rm 50 ohm, falls to about 41 degrees
       at Rm 10 ohm.
     - loop_pm_deg is the lowest margin over Rm 10 and 50 ohm and codes 0
       and 31, with the plant gain fitted at each. The worst case is code 31
       with Rm 10 ohm at every corner, 63.1 to 73.8 degrees (``model``).

Review of the built design
--------------------------

The built design, with every locked row met, was reviewed again before the
work beyond the specification. The findings below are entered with the test
or run that covers each, or the part of the work that will build it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-24
     - One ``.ci/run`` cost about 600 core-minutes (109 minutes on 8
       cores), about five hours on 2 cores against CI's 120 minutes.
     - high
     - Every dipole-source run and ``xo`` step at 250 ps, where amplitude,
       resistance and load figures stay within 0.5 % of 62.5 ps, and ``xo``
       judges its frequency with the trapezoidal error of the steps taken.
       The searches take secant steps from the nominal balance. ``xo``
       restores trtol 7 and lands the logic's edges on its steps. The model
       bench reads at 250 ps. Every bench's ``minutes`` is 15 or less.
     - ``tools/ci_cost.py`` prints the core-minute table at the end of
       ``.ci/run``. The fresh-clone run of 3bf8c91 on 2 cores took 110
       minutes and 238.8 core-minutes, over the 180 aimed at (design notes,
       CI cost; pending ``ci_runtime``).
   * - DR-25
     - The model understated the overshoot of the 200 us whole-circuit run
       at ff_hot, Rm 10 ohm (442.7 mV peak against about 411 mV), so the
       start-from-rest rows may read low.
     - high
     - The model takes the loop current from a DC table over VPK and
       VCTRL, and the filter node from its clamp curve. It now follows the
       200 us run within 10 mV (437.2 mV peak, 411.2 mV at 200 us).
     - ``model`` at every corner. The corrected start from rest peaks at
       455.1 mV at ff_cold and 465.2 mV at ff_hot, over 450 mV, so the
       circuit change that cuts the overshoot is still to be made (pending
       ``dr18_start_from_rest`` and start_peak_swing).
   * - DR-26
     - No row judged READY after it rises, so a READY that falls again
       would pass.
     - medium
     - ``xo`` prints READY's lowest level after it rises as a share of VDD.
     - Project row ready_held (``xo``, every corner, at least 90 %).
       100 % at every corner in the CI run of 3bf8c91.
   * - DR-27
     - The output bridge drives an unknown logic output low, so an unknown
       CODE would run the banks at code 0 unseen.
     - medium
     - ``xo`` reads the five bank gate levels after the write and prints the
       code that they carry.
     - Project row code_held (``xo``, every corner, exactly 16), 16 at every
       corner in the CI run of 3bf8c91.
   * - DR-28
     - A bent poly resistor drawn straight passes LVS at a quarter of its
       value, since Magic extracts w and l only.
     - high
     - The beta multiplier's rppd and the squarer's rhigh are rewritten
       with no bends, or as series pieces in schematic and layout alike,
       before they are drawn.
     - Built with the drawn bias and squarer: a row on IREF within 10 % of
       the schematic's figure on the extracted bias leaf, and the squarer
       duty rows on its extracted leaf (pending ``dr28_resistor_bends``).
   * - DR-29
     - A bypass mode has no path from XI to CLK, and READY needs AMP_OK.
     - high (for the mode)
     - A BYPASS input takes the squarer's first stage from XI through its
       own coupling capacitor, and the logic qualifies READY on a count of
       CLK_XO cycles.
     - Built with the bypass mode: a bypass bench with a square and a sine
       on XI (pending ``dr29_bypass``).
   * - DR-30
     - Negative resistance alone starts in 420 to 730 us, not 150 us.
     - medium (beyond the specification)
     - An injection oscillator near 40 MHz starts the crystal, then the
       amplifier runs at full current until AMP_OK.
     - Built with the fast-start mode: the model's start with and without
       injection at every corner and one transistor run at ss_hot (pending
       ``dr30_fast_start``).
   * - DR-31
     - Once the bank is drawn, the bank fault's patch edits only the
       schematic, and the fault copy simulates the unpatched layout.
     - medium
     - The patch also edits the bank's layout script, builds with ``make
       netlists layouts``, and is judged on the bank leaf's AC row.
     - Built with the drawn bank (pending ``dr31_bank_fault_layout``). Until
       then the bank is a schematic and the fault is judged on
       cl_monotonic_mismatch.
