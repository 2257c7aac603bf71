==========================
saccade-tank crossing runs
==========================

1. Corners
==========

Each block's shortest bench and two benches of the whole macro were run once
outside CI at the corners where process, supply, temperature and passives are
taken against each other. The runs are the outputs of make crossings
(configuration sweeps/crossings.toml) on the tree of the redrawn core.

The core is the redrawn RF layout (saccade-tank design review, section 4). It
is simulated as its capacitance-only extraction, with parallel fingers folded
and MOS capacitors folded with m (make netlist). The integrator, the Gm2 cell
and the bias block are schematics. The hookup of every whole-macro bench
includes the route inductance of the tank straps (benches/route.spice), which
is 0.0101 nH per side with a mutual inductance of 0.0037 nH.

The corners are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 14 12 14 40

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - Resistors and capacitors
   * - ff_low_hot
     - ff
     - 1.62
     - 85
     - typical
   * - ss_high_cold
     - ss
     - 1.98
     - -40
     - typical
   * - ss_hot
     - ss
     - 1.62
     - 85
     - typical
   * - ff_cold
     - ff
     - 1.98
     - -40
     - typical
   * - ss_rc_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_rc_high
     - ff
     - 1.98
     - 85
     - high

The benches and the corners at which each is run are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 12 22 44 22

   * - Bench
     - Deck
     - What it runs
     - Corners
   * - core_cv
     - benches/core_cv.sp
     - the extracted core alone, capacitance across TP and TN
     - all six
   * - offset
     - benches/offset.sp
     - DC null of detector, error network and integrator
     - all six
   * - ota
     - benches/ota.sp
     - the OTA closed through the error network's source resistance
     - all six
   * - gm2_dc
     - benches/gm2_dc.sp
     - Gm2 cell with the bias block
     - all six
   * - vco
     - benches/vco.sp
     - whole macro, 700 ns from EN, VREF up by 10% at 400 ns
     - all six
   * - band
     - benches/band.sp
     - whole macro at codes 00 and 11, VTUNE held at 0.2 and 1.6 V
     - ss_rc_low, ff_rc_high

The band bench runs only where the passives are taken against the transistors,
because there the tuning range sits highest (ss_rc_low) and lowest
(ff_rc_high). The macro starts up at code 00 and VTUNE = 0.2 V and holds it for
250 ns. VTUNE is then ramped to 1.6 V and held, the code is set to 11, and VTUNE
is ramped back to 0.2 V and held. The code change is held 130 ns and each VTUNE
change 200 ns, long enough for the amplitude loop and the varactor gates to
settle. Each frequency is read over the 15 ns that end 5 ns before its hold
ends. The band's cover is the smaller of 2400 MHz less the frequency at code 11
and 1.6 V, and the frequency at code 00 and 0.2 V less 2483.5 MHz. A positive
cover means that the range spans the band from one end to the other.

2. Results
==========

2.1 Blocks
----------

The figures of the block benches are listed in the following table. The core
bench gives the small-signal capacitance across TP and TN at 2.44 GHz, code 00,
at VTUNE 0.2 and 1.6 V. The offset bench gives the amplitude error at which the
error path nulls (no mismatch), the ota bench the phase margin, and the gm2_dc
bench the balanced output current and the slope N Gm2.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 12 12 12 10 10

   * - Corner
     - C at 0.2 V (fF)
     - C at 1.6 V (fF)
     - Span (fF)
     - amp_err_db
     - pm_deg
     - i_balance_ma
     - N Gm2 (mS)
   * - ff_low_hot
     - 1865.6
     - 2156.8
     - 291.2
     - 0.065
     - 57.1
     - 1.517
     - 13.1
   * - ss_high_cold
     - 1839.5
     - 2161.7
     - 322.2
     - -0.116
     - 61.1
     - 0.832
     - 36.6
   * - ss_hot
     - 1846.8
     - 2161.6
     - 314.9
     - 0.240
     - 56.4
     - 0.985
     - 24.5
   * - ff_cold
     - 1851.2
     - 2157.2
     - 306.0
     - 0.008
     - 61.3
     - 1.068
     - 39.6
   * - ss_rc_low
     - 1724.1
     - 2021.4
     - 297.2
     - 0.119
     - 55.3
     - 0.792
     - 34.1
   * - ff_rc_high
     - 1985.7
     - 2300.8
     - 315.1
     - 0.143
     - 61.7
     - 1.260
     - 26.5

2.2 Whole macro
---------------

The figures of the vco bench at every crossed corner are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - freq_ghz
     - amp_dev_db
     - startup_ns
     - settle_ns
     - overshoot_pct
     - hd3_dbc
     - idd_ma
   * - ff_low_hot
     - 2.3811
     - -0.098
     - 120.5
     - 47.0
     - 6.61
     - -42.8
     - 3.78
   * - ss_high_cold
     - 2.4899
     - -0.135
     - 102.0
     - 41.8
     - 17.98
     - -41.6
     - 3.63
   * - ss_hot
     - 2.4077
     - 0.157
     - 116.6
     - 34.8
     - 3.92
     - -41.8
     - 3.75
   * - ff_cold
     - 2.4458
     - -0.027
     - 105.7
     - 40.4
     - 14.18
     - -39.9
     - 3.73
   * - ss_rc_low
     - 2.5726
     - 0.157
     - 88.0
     - 40.7
     - 21.47
     - -40.9
     - 3.64
   * - ff_rc_high
     - 2.3022
     - -0.091
     - 138.8
     - 39.3
     - 0.23
     - -42.6
     - 3.85

The frequencies of the band bench and its cover are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 14 24

   * - Corner
     - Code 00, 0.2 V (GHz)
     - Code 00, 1.6 V (GHz)
     - Code 11, 0.2 V (GHz)
     - Code 11, 1.6 V (GHz)
     - cover_mhz
   * - ss_rc_low
     - 2.7294
     - 2.5182
     - 2.4995
     - 2.3340
     - 66.0
   * - ff_rc_high
     - 2.5246
     - 2.3470
     - 2.2736
     - 2.1421
     - 41.1

2.3 Start-up envelope
---------------------

The start-up envelope of the vco bench was read from the runs at ss_hot,
ss_rc_low and ff_rc_high with the measurement package's envelope, the peak of
each cycle of TP - TN. The final amplitude is the mean envelope over 380 to
395 ns. The peak is the highest envelope between EN and 400 ns, and the dip is
the lowest envelope from its first reaching 95% of the final amplitude until
400 ns. The figures are listed in the following table, with times from the
start of the run (EN rises at 10.6 ns).

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 12 16 16 14

   * - Corner
     - Final (V)
     - Peak (% of final)
     - Peak at (ns)
     - 95% first at (ns)
     - Dip (% of final)
     - Dip at (ns)
   * - ss_hot
     - 0.611
     - 132.7
     - 57.8
     - 49.9
     - 83.7
     - 107.2
   * - ss_rc_low
     - 0.611
     - 121.7
     - 66.4
     - 39.2
     - 78.6
     - 51.6
   * - ff_rc_high
     - 0.594
     - 143.9
     - 51.4
     - 46.2
     - 78.8
     - 119.5

3. Findings
===========

One figure would miss a sign-off row if the crossed corners were sign-off
corners. The overshoot after the reference step is 21.47% at ss_rc_low,
against at most 20% in the overshoot row. The next highest is 17.98% at
ss_high_cold. Every other figure meets the row that would judge it, as listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 22 30 24

   * - Row
     - Limit
     - Range at the crossings
     - Result
   * - amplitude
     - -1 to +1 dB
     - -0.135 to +0.157 dB
     - met
   * - settling
     - at most 250 ns
     - 34.8 to 47.0 ns
     - met
   * - overshoot
     - at most 20%
     - 0.23 to 21.47%
     - missed at ss_rc_low
   * - startup
     - at most 400 ns
     - 88.0 to 138.8 ns
     - met
   * - hd3
     - at most -30 dBc
     - -42.8 to -39.9 dBc
     - met
   * - tuning
     - at least 0 MHz
     - 41.1 to 66.0 MHz (band bench)
     - met
   * - integrator_stability
     - at least 45 deg
     - 55.3 to 61.7 deg
     - met
   * - gm2_balance
     - at most 1.75 mA
     - 0.792 to 1.517 mA
     - met

No row bounds the start-up envelope. The peak reaches 121.7 to 143.9% of the
final amplitude and the dip falls to 78.6 to 83.7% of it. Both come before the
start-up time of the same run, which counts until the envelope last leaves
the 5% band, so the startup row sees how long they last but not how large they
are.

The band bench covers the band at both passives corners. The cover is set by
code 11 at 1.6 V at ss_rc_low and by code 00 at 0.2 V at ff_rc_high. At the
nominal code the vco bench runs outside the band at four of the six corners
(2.302 to 2.573 GHz), which no row judges, because the frequency row applies at
tt alone. Every core span (291.2 to 322.2 fF) exceeds the 146 fF that the band
needs.

The supply current stays within 3.63 to 3.85 mA, under the 7 mA of the supply
row, which is set at tt alone. The Gm2 slope is lowest at ff_low_hot
(13.1 mS), where the balanced current is also highest.
