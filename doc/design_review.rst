==========================
saccade-tank design review
==========================

1. Result
=========

The plan was reviewed before any design work by reviewers who had no part in it
and were given only the specification and the plan. They worked cases by hand and
ran no simulation. A second review of the plan, also by reading alone, added
cases S1 to S5. Each case that held is listed below with its severity, the fix
that the circuit or the measurement now carries, and the test or run that covers
it. A covering run marked *not built* does not exist yet and is listed in
signoff/pending.

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 307 ohms is the coil's differential resistance and a current-limited pair
       gives A = (2/pi) I R, so 1.8 mA gives 0.31 V, 5.8 dB under the setpoint.
     - Blocks amplitude
     - Pair, tail and Gm2 mirror sized for about 3.5 mA through the pair.
     - amplitude_tt and supply_current rows (vco bench, in CI). The tail current
       at each corner is not yet recorded.
   * - 2
     - With VCTRL parked at VSS the integrator needs 180 to 270 ns to reach the
       tail threshold, so start-up takes 360 to 450 ns.
     - Blocks start-up
     - EN switch above the tail, VCTRL preset from a scaled tail replica while EN
       is low, kick 5 ns after EN. The integrator's output stage joins about
       33 ns after enable, so the Gm2 path starts the tank from the preset.
       Start-up takes 53 to 81 ns over the three corners.
     - startup row at all three corners (vco bench, in CI). The crossing run at ss
       and 85 C is *not built*.
   * - 3
     - startup_ns, read against the envelope at 395 ns, could never exceed its
       limit.
     - Row could not fail
     - Final amplitude taken as A_end/1.10, no value if the envelope moves by more
       than 1% between 345 and 395 ns.
     - tcltest cases with a slow start-up (no value) and a fast one (passes).
   * - 4
     - settle_ns passed a 75 ns tail (true 2% time 293 ns) and a motionless loop.
     - False pass
     - A_end extrapolated as a first-order tail through 600, 650 and 700 ns. No
       value if the envelope is outside the band at 700 ns or has not settled by
       650 ns, or if the loop moved less than half the expected step.
     - tcltest cases with 75 ns and 150 ns tails and a motionless envelope (no
       value) and a 40 ns tail (passes).
   * - 5
     - A 0.6 mA degenerated pair gave a proportional loop gain of 0.06 to 0.3, so
       the Gm2 path was inert.
     - Technique inert
     - F defined as the proportional loop gain, Gm2 cell with a mirror gain of
       27.5 into SRC and its balanced current subtracted (see S1). F was 1.06 at
       tt, 1.01 at ss and 0.91 at ff in the first circuit. The integrator's own compensation
       zero adds a proportional term of similar weight.
     - settling and overshoot rows at every corner (in CI), the vco bench with and
       without the Gm2 path, make sweep-f and the model bench's fitted F (README,
       section 5.2, and the loss_control_weight row in CI).
   * - 6
     - At ss the followers sit near 0.65 V, so one of an NMOS Gm2 pair or a
       pfet_01v8 OTA pair starves.
     - No F path or no integrator at ss
     - Both input pairs are pfet_01v8_lvt, the error network attenuates by 0.45 to
       put ERRP and ERRN near 0.45 V at ss.
     - offset bench prints the ERRP/ERRN common mode and the Gm2 tail voltage at
       each corner. settling row at ss (in CI).
   * - 7
     - At ngspice's balanced operating point the OTA rails, so pm_deg read a
       margin with no loop.
     - Row meant nothing
     - ota bench closes the OTA through the error network's source resistance with
       the tail gate, C_int and 0.5 pF, bias at the setpoint VCTRL, no value near a
       rail.
     - integrator_stability at all three corners and a planted fault with the
       Miller capacitor left out (in CI).
   * - 8
     - With channels on the tank and gates on VTUNE the oxide sees 2.08 V and
       pushing equals the tuning gain.
     - Reliability, tuning, pushing
     - Varactor gates coupled through cap_mim_m3_1 and held at VSS, channels on
       VTUNE, wells on VDD (see S2).
     - tuning row at all corners, the pushing stretch row, and the project's row
       varactor_stress (peak gate-to-channel voltage at most 1.95 V).
   * - 9
     - At ss with caps high a 130 fF step needs 293 fF of span, more than the
       VDD-referenced C-V gave.
     - Blocks tuning
     - Bank step of 125 fF (three steps must exceed 1.2 times the fixed spread),
       span of every code at least 146 fF + 1.13 step + 70 fF at ss and ff.
     - tuning row at all corners (in CI), and the core's small-signal span at the
       crossings with passives against transistors (doc/crossings.rst). The
       tuning bench itself at those crossings is *not built*.
   * - 10
     - Twelve minutes buy about 1 us, too short for eight settled readings, and
       the CI total was understated.
     - Misread rows, CI time
     - One start-up, each code held 150 ns, ramped over 200 ns and held, bench
       minutes at 1.5 times the measured time.
     - .ci/run prints each bench's wall time.

The cases of the second review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With one drain into the mirror, F = 1 needs Gm2 = 1.21 mS, and any raise of
       N or the cell current raises the balanced mirror output, which takes over
       the whole tail. Worked by hand; the plan's one-drain cell was not
       simulated.
     - Loop unregulated or F too low
     - The second drain is mirrored and subtracted ahead of the gain-27.5
       mirror, and a 20 uA source keeps the mirror live, so the balanced output
       (1.19 mA at tt, gm2_dc bench) no longer grows with the cell current.
     - The project's row gm2_balance (at most 1.75 mA, half the pair current, at
       every corner), the vco bench at nominal F and F = 0 (README).
   * - S2
     - Wells on VTUNE make a plain MOS capacitor whose C-V falls until inversion,
       so the tuning curve reverses and cover_mhz could not see it. Shown at ss in
       the tank_caps bench: 1891 fF at 0.2 V falls to 1876 fF at 0.5 V.
     - PLL can lock up at the range end
     - Wells on VDD (inversion mode, monotonic at tt, ss and ff). cover_mhz counts
       only the longest VTUNE range over which frequency falls.
     - tuning row at all corners, tcltest cases on falling ranges. Pushing now
       misses its stretch row and is printed as unmet.
   * - S3
     - One amp_dev_db value per tuning run cannot carry both the highest and the
       lowest amplitude to the spread goal.
     - Spread goal false pass
     - The tuning post script prints one amp_dev_db line per hold (eight), and
       every printed value is judged.
     - tcltest cases with the extremes in both orders, amplitude_codes rows.
   * - S4
     - VREF entered after the detector pole and drove the Gm2 path directly, so
       the budgeted loop overshot by over 30%. Shown at tt: with the ERRN
       capacitor removed the vco bench overshoots by 22.0%, against 0.004% with
       it.
     - Overshoot row
     - ERRP and ERRN have equal source resistance and input capacitance, and a
       capacitor on ERRN gives VREF the detector and tank poles.
     - overshoot row at every corner (in CI).
   * - S5
     - The OTA bench put both inputs at VCTRL, starving the input pair at ss and
       flattering the phase margin. Shown at ss: with the inputs at 0.9 V the
       pair's tail keeps 67 mV and the unity-gain frequency falls from 46 to
       25 MHz, so the margin reads about 80 degrees.
     - Stability row
     - The bench holds the inputs at the ERRP/ERRN common mode with a level shift
       in its feedback, and gives no value if the input pair's tail is starved.
     - integrator_stability at all three corners (in CI).

2. Review of the first circuit
==============================

The first circuit was read block by block, and its envelope, common mode,
frequency and device nodes were read from the raw files of a sign-off run on the
schematic, with extra runs of the vco bench at VTUNE = 1.6 V. The five findings
are listed in the following table with their fixes. Figures before the fix are
from the schematic. Figures after the fix name their bench and whether the
netlist was the schematic or the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The amplitude followed the tank's 2f common mode. The coil's 0.5 nH
       common-mode inductance resonated with the tank's common-mode capacitance
       at 3.1 to 4.3 GHz, highest at VTUNE 0.2 V, so the 2f common-mode
       impedance reached 88 ohm (AC bench of the core at tt) and the ripple
       182 mV pp at ss, code 3. The peak followers read the common mode at the
       instant of the peak, and the amplitude read up to 1.07 dB high at ss.
     - Binding amplitude row missed
     - Most of the fixed MIM goes from TP and TN to VSS (1.3 pF each side), so the
       common-mode resonance sits near 3 GHz, between f0 and 2f, and the 2f
       impedance is 14 to 21 ohm. The varactors are 0.75 of their former size.
       The coil model is unchanged (uncoupled halves).
     - amplitude_codes and amplitude at every corner, on the extracted core (in
       CI).
   * - C2
     - Mismatch gave 0.248 dB sigma (offset bench, 30 samples at tt), 0.74 dB at
       three sigma. Runs with one group enlarged at a time showed the error
       network's resistors (4.9 mV on the ERRP side, 2.4 mV on the ERRN side,
       referred to VENV) and the integrator's input pair (2.8 mV) as the
       largest terms, against 1.4 mV for followers and replicas and 0.6 mV for
       the sinks. The bench also subtracted a stored typical null.
     - Spread goal could not close
     - Error network resistors 2.85 um wide, integrator input pair of 314 um2
       each and cascodes of 32 um2. The bench now interpolates each sample's null
       amplitude from its own DC null and two sine amplitudes.
     - amplitude_mismatch (30 samples at tt, in CI) and the goal
       amplitude_spread_db.
   * - C3
     - With VTUNE at 1.6 V the start-up took the varactor gate-to-channel voltage
       to 2.05 V at tt, 1.98 V at ss and 2.03 V at ff, because the tank started
       at the preset tail current plus the Gm2 cell's saturated output while the
       error path lagged by 10 to 15 ns (envelope 1.1 V against 0.63 V final).
       At ss the integrator's output stage stepped VCTRL by 0.18 V when it joined
       and the start-up rang. Only the tuning run, starting at 0.2 V, judged the
       stress.
     - Oxide reliability
     - Preset halved, Gm2 cell's tail bias ramped in through a filter on the
       tails' gate, integrator held for about 100 ns with its output gate at a
       replica's balance voltage and released a few ns after its output stage
       joins, and coupling capacitors at three times the varactor maximum, so
       the gates see about three quarters of the tank swing. The tuning run
       starts up at VTUNE = 1.6 V.
     - varactor_stress at every corner, on the extracted core (tuning bench, in
       CI).
   * - C4
     - With a bank bit off, its switch nodes sat at VSS through 100 kohm and swung
       to -0.40 V at start-up and -0.26 V in steady state (tt), so the switch's
       junctions neared forward bias.
     - Bank Q and capacitance
     - An off bit's nodes are held at half of VDD by a divider that the bit's
       NMOS pulls down when the bit is on (see R1).
     - Lowest switch-node voltage in the tuning run at ss and ff (README, run
       notes).
   * - C5
     - The integrator had an internal node named EN that was not the pin.
     - Misleading netlist
     - Renamed ENI.
     - Read of cells/integrator.spice.

The changes to the detector, the tank and the start-up were reviewed before they
were built by one reviewer who had no part in them and was given only the
specification and the changed plan. The reviewer worked cases by hand and with
small simulations of the kit's devices. The cases found are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Off bank switches with their nodes at VDD see the coupled swing on top of
       VDD, 2.07 V from drain to gate at tt and 2.25 V at ff, beyond the 1.95 V
       that the design holds thin oxide to.
     - Oxide reliability
     - Off nodes held at half of VDD instead, so no terminal strays more than
       about 1.3 V from the grounded gate and the junctions stay reverse-biased.
     - Lowest and highest switch-node voltages in the tuning run at ss and ff
       (README, run notes).
   * - R2
     - The replica's sink alone at 16 times the followers' sink cancels the
       detector's temperature term at ss cold and ff hot, but not at the
       crossings, because the error network's current, three times the
       followers' sink, moves with the resistor corner. Shown in the offset bench
       without mismatch: 0.70 dB between ss at 85 C and ff at -40 C.
     - Amplitude spread
     - The replica's load is a sink of 5 times the followers' and a resistor of
       the network's type, in the followers' proportion of sink to network
       current.
     - Offset bench at the crossings (doc/crossings.rst) and the amplitude rows.
   * - R3
     - The integrator's input pair and the divider ratios were left out of the
       mismatch budget, and the pair alone used most of it.
     - Spread goal
     - Found by runs as well (C2). The pair was doubled in area, which costs
       phase margin at ff (49.7 degrees, ota bench, schematic).
     - amplitude_mismatch and integrator_stability (in CI).
   * - R4
     - The plan gave the filter on the Gm2 tails' gate as 200 kohm and 0.45 pF.
       Worked from the gate's start near VDD, such a filter reaches 90% of the
       tail current only after 312 ns at tt, so F would still be rising at the
       reference step at ss.
     - Start-up, settling
     - The resistor drawn is 15 kohm. The ramp is set by the 20 uA reference
       charging the tails' gates, which settle within about 50 ns of enable at
       ss (vco bench, extracted core), well before the integrator joins and the
       reference steps.
     - startup and settling rows at every corner (in CI).
   * - R5
     - Frequency pushing, with the varactor wells on VDD, is far above the
       30 MHz/V stretch row.
     - Stretch row only
     - None in this change. The wells stay on VDD, because on VTUNE the C-V
       reversed at ss.
     - pushing stretch row, listed in signoff/pending.

3. Rebalance of the amplitude loop
==================================

With the first balance the Gm2 path slowed the loop instead of damping it
(doc/design_failures.rst, item 17). The loop was rebalanced from its envelope
equations. The integrating loop alone is made fast enough to overshoot and ring
on the detector's slow release, and the proportional path is made fast enough
to act ahead of it:

- Integrator OTA: input pair tail 32 to 64 uA, output stage 68 to 136 uA,
  cascode current buffers 16/2 to 32/1, NMOS mirror 15/4 to 8/2, C_int
  unchanged at 1.27 pF. The integrator is about 1.7 times faster.
- Gm2 mirror: 16/0.5 into 440/0.5 becomes 8/0.25 into 220/0.25, same ratio
  27.5 at a quarter of the gate capacitance. The ratio is a parameter of the
  cell, and the F = 0 comparison uses a top cell with both Gm2 inputs on ERRN
  (cells/saccade_tank_f0.spice), which keeps the standing current.

A C_int of 1.59 pF was tried as well. It damps the F = 0 loop (3.4 to 4.3%
overshoot) and then F = 0 settles faster than the nominal F at tt and ff, so
1.27 pF was kept. The effect of the change on the extracted core is listed in
the following table (vco bench and its F = 0 copy, one run each, with the bias
fix of doc/design_failures.rst, item 18).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Nominal F, settling (ns)
     - Nominal F, overshoot (%)
     - F = 0, settling (ns)
     - F = 0, overshoot (%)
   * - tt
     - 32.3
     - 7.4
     - 42.0
     - 13.5
   * - ss
     - 40.1
     - 14.0
     - 48.3
     - 15.8
   * - ff
     - 21.8
     - 4.2
     - 43.0
     - 12.4

The plan was reviewed before it was built by one reviewer who had no part in
it and was given only the specification and the plan. The cases found are
listed in the following table with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6
     - The error network's RC into the input pairs, not the Gm2 mirror, may set
       the speed of the proportional path, so shortening the mirror would help
       little.
     - Argument of the change
     - Measured: the model bench fits the error path at tt with two time
       constants, 6.6 and 13.3 ns, and the Gm2 mirror's pole at 0.81 ns, so the
       network is the slower lag. The mirror
       change still moved the nominal F from no damping to a clear gain (F = 0
       and nominal F, table above, and doc/design_failures.rst, item 17). The
       network is in the drawn core and is unchanged.
     - model bench fit (err_fast_ns, err_slow_ns) at every corner, in CI.
   * - R7
     - Less margin to the 20% overshoot row, with Gm1 of the weak-inversion
       pair up at cold, and the OTA's margin at ff close to 45 degrees.
     - Binding row
     - Overshoot 4.2 to 14.0% at the three corners. The OTA's margin is 51.3
       to 58.3 degrees at the six crossed corners (make crossings) and 48.4 to
       61.2 degrees at ss, tt and ff.
     - overshoot and integrator_stability at every corner (in CI),
       doc/crossings.rst.
   * - R8
     - The faster loop could raise the start-up peak into the varactors'
       oxide limit.
     - Oxide reliability
     - Measured: the peak gate-to-channel voltage over the tuning run, which
       starts up at VTUNE 1.6 V, is 1.888 to 1.898 V (was 1.906 to 1.923 V).
     - varactor_stress at every corner (in CI).
   * - R9
     - A downward step or the fall after the start-up overshoot works against
       the detector's release, which is slow, so the loop may undershoot and
       ring.
     - Stability
     - Measured with a 10% downward step (sweeps/vco_down.sp, extracted core,
       read from its raw file with the vco bench's 2% rule mirrored, which
       meas/ does not provide): 52.7 ns and 17.1% undershoot at ss, 21.0 ns
       and 4.2% at ff. The specification's rows judge the upward step only.
     - One run each at ss and ff, not in CI.
   * - R10
     - The short Gm2 mirror's ratio moves with the SRC voltage and its
       mismatch is larger, so F and the standing current into the tail move.
     - Settling, gm2_balance
     - The balanced output is 0.61 to 1.27 mA at ss, tt and ff and 0.79 to
       1.59 mA at the crossings, under the 1.75 mA row (it was 1.97 mA at
       ff_low_hot before). The mirror's mismatch is not simulated, because
       the integrator removes any static error and F only scales.
     - gm2_balance at every corner (in CI), doc/crossings.rst.
   * - R11
     - The F = 0 cell loads ERRN twice and leaves ERRP without the Gm2 pair,
       and a ratio of 0 would remove the standing current, so the two ways of
       setting F = 0 differ.
     - Comparison
     - make sweep-f runs the ratio down to a quarter of nominal with the
       standing current falling with it, and the F = 0 cell beside it, so the
       trend to F = 0 can be read both ways.
     - make sweep-f (doc/sweep_f.rst), outside CI.
   * - R12
     - The model, fitted with one detector constant, may not reproduce the new
       loop within 20%.
     - Binding row
     - The model bench fits two error-path constants, the detector, the
       integrator with its own output pole, the tail and the Gm2 path at the
       same corner. Its settling is within 5.5% of the transistors' at tt, and
       settles early by 20% at ss and 31% at ff, where only tt is judged
       (saccade-tank envelope model, section 5).
     - model_agreement at tt (in CI).
   * - R13
     - The OTA's shorter NMOS mirror raises its offset.
     - Amplitude spread
     - Measured: 0.108 dB sigma over 30 samples (was 0.096 dB), spread goal
       0.593 dB against 1 dB, with the bias fix of doc/design_failures.rst,
       item 18.
     - amplitude_mismatch and the spread goal (in CI).

4. Review of the built specification
=====================================

The macro of 49448be, signed off on the capacitance-only extraction of its
core, was reviewed again. Its core was read from the GDS and extracted with
resistance, the whole macro was run at the crossed corners, and the benches
were read for values carried between runs. The plan for the redrawn core
(saccade-tank architecture, section 9) was then read by one further reviewer
before it was built. The findings on the core's wiring, on the benches and on
that plan are listed in the following table under the review's own numbers.
Figures in the failing cases are from the core of 49448be at tt unless a
corner is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A resistive extraction of the core, driven differentially at 2.44 GHz
       with EN low and code 00, gave 65 to 75 ohm in parallel across TP and TN
       (Q about 1), against 10.2 to 11.0 kohm on the capacitance-only
       extraction. Each side reached its capacitors through one metal3 link
       0.6 um wide and about 110 um long, with a single via3 at each end.
     - The drawn core does not oscillate
     - The core redrawn as an RF layout.
     - The project row core_loss of the core's sign-off. Its figure
       core_rc.rp_min_kohm is the capacitance network's parallel resistance
       across TP and TN at 2.44 GHz on the resistive extraction, at codes 00
       and 11 and VTUNE 0.2 and 1.6 V, and must be at least 2.8 kohm at every
       corner.
   * - 17
     - By Grover's straight-strip formula the routes from the pins to the
       capacitor groups carried 0.16 to 0.46 nH per side, about 1 nH around
       the varactor loop. That lowers the frequency by 105 MHz or more against
       30 MHz of margin at tt, and Magic extracts no inductance.
     - Band may not be covered
     - The core redrawn as an RF layout.
     - The tuning row with the route inductance in the benches (see 25), and a
       recorded tuning run without it.
   * - 18
     - Every TP capacitor sat left of the axis and every TN capacitor right of
       it, so the fixed MIMs and the bank closed their differential current
       through VSS and the switch-node tracks across 500 um. The varactor
       halves were 454 um apart on a 0.8 um VTUNE track of about 27 ohm.
     - Loss, inductance and imbalance
     - The core redrawn as an RF layout.
     - core_loss (see 16) and the picture of the layout.
   * - 19
     - XR1P and XR1N, which set most of the amplitude mismatch, were separate
       blocks 176 um apart without dummies. The pair's centroids were 24.8 um
       apart and not interdigitated. The core took 91,283 um2 with devices on
       21% of it.
     - Gradients in the amplitude error, area two to three times a compact
       floorplan
     - The core redrawn as an RF layout.
     - amplitude_mismatch for the random part, and the core's area, printed by
       its sign-off as vco_core.area_um2, against the plan's budget of
       40,000 um2.
   * - 22
     - The ota and gm2_dc benches held ERRP and ERRN at a common mode given as
       a straight line in the supply, fitted to earlier runs of the offset
       bench, and only tt had been checked against the circuit. make signoff
       on a fresh clone stopped at the model bench, because nothing built the
       model.
     - Rows judged at conditions the circuit may not have
     - The ota, gm2_dc and integrator_step benches take the common mode from
       the detector's ERRN in the same run, with TP and TN at VDD and VREF
       through 1 kohm. ERRN does not depend on the amplitude and ERRP meets it
       at the setpoint, so ERRN is the common mode. The ota bench reads the
       drawn core's own detector (0.530, 0.447 and 0.611 V at tt, ss and ff),
       and the other two place a schematic detector of their own (0.528,
       0.444 and 0.609 V in the gm2_dc bench), against the line's 0.5300,
       0.4445 and 0.6155 V.
       The phase margin moves by less than 0.01 degree and the balanced Gm2
       current by at most 0.012 mA. At ff, 1.62 V and 85 C the common mode is
       0.475 V against the line's 0.4445 V, and the Gm2 slope there is
       13.1 mS instead of 9.9 mS. make signoff builds the folded netlist and
       the model first.
     - integrator_stability and gm2_balance at every corner with the common
       mode from the circuit, and make signoff's prerequisites.
   * - 24
     - At code 11 the devices alone (bank switches at their branch Q of 75,
       the 5 kohm varactor gate-bias resistors, the detector's 47 kohm
       common-mode resistors) give the capacitance network about 5.1 to
       5.7 kohm. The plan's wiring budget of 0.2 ohm per side would then have
       left 1.4 to 1.6 kohm.
     - A layout built to the stated budget fails core_loss
     - core_loss is the requirement and the wiring's share is derived from it,
       about 0.05 ohm per side. The share is loss-weighted, the sum of each
       segment's resistance times the square of its share of the side's
       current.
     - core_loss at codes 00 and 11, every corner.
   * - 25
     - Two side-by-side straps 200 um long and 20 um wide, 30 to 60 um apart,
       carry opposite currents. Their self-inductance is 0.137 nH per side,
       but the loop sees 2(L - M), 0.136 to 0.181 nH, and about a third of
       that where the capacitors are spread along the strap. A bench built on
       the self-inductance would centre the band 52 to 133 MHz below the
       layout, more than one bank step.
     - CI passes while the drawn band misses an edge
     - The route inductance is loss-weighted, the sum of (L - M) over the
       segments times the square of each segment's share of the current. It
       is carried as coupled inductors (K = M/L) in benches/route.spice, which
       the hookup includes, so every bench of the whole macro sees it.
     - The tuning row with the route inductance, and a recorded tuning run
       without it.
   * - 26
     - Magic extracts the wiring between device terminals but not the poly
       over a gate. A 3 um varactor finger contacted at one end has about
       320 ohm of gate resistance, so 420 fingers add about 0.76 ohm per side,
       about 6 kohm across the pins at VTUNE 1.6 V. That is the whole wiring
       budget, and the resistive check would not see it.
     - core_loss can pass over budget
     - Every finger is contacted at both ends through a poly strip with a
       contact on each finger, and the n-well is tapped between every two
       rows. With both ends strapped, Magic extracts the gate poly between the
       strips as wiring and hangs each gate on one node of it, which is more
       than the distributed resistance. A per-finger estimate added on top
       counted it twice and was dropped (saccade-tank design failures,
       item 21).
     - core_loss on the resistive extraction.

The redrawn core does not meet core_loss yet. After four layouts its resistive
extraction gives 1.42 to 1.77 kohm (1.61 kohm at tt) against 2.8 kohm, so the row stands open in
signoff/pending, and the loss is mapped in saccade-tank design failures,
item 23.
