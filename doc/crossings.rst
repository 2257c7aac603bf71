==========================
saccade-tank crossing runs
==========================

1. Corners
==========

Each block's shortest bench was run once outside CI at the corners where process,
supply, temperature and passives are taken against each other, by make crossings
(configuration sweeps/crossings.toml). The drawn core is the extracted netlist
with its fingers folded (make netlist). The integrator, the Gm2 cell and the bias
block are schematics. The corners are listed in the following table.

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

2. Results
==========

The figures of each bench are listed in the following table. The core bench gives
the small-signal capacitance across TP and TN at 2.44 GHz, code 0, at VTUNE 0.2
and 1.6 V. The offset bench gives the amplitude at which the error path nulls
(no mismatch), the ota bench the phase margin, and the gm2_dc bench the balanced
output current and the slope N Gm2.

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
     - 1863.3
     - 2178.4
     - 315.1
     - 0.309
     - 54.7
     - 1.973
     - 12.9
   * - ss_high_cold
     - 1834.6
     - 2181.3
     - 346.7
     - -0.080
     - 60.4
     - 1.058
     - 39.9
   * - ss_hot
     - 1841.2
     - 2180.1
     - 339.0
     - 0.316
     - 52.9
     - 1.255
     - 26.5
   * - ff_cold
     - 1849.0
     - 2179.7
     - 330.7
     - 0.040
     - 60.8
     - 1.149
     - 37.8
   * - ss_rc_low
     - 1706.9
     - 2029.3
     - 322.4
     - -0.089
     - 59.0
     - 0.826
     - 31.4
   * - ff_rc_high
     - 1996.0
     - 2334.5
     - 338.4
     - 0.158
     - 58.6
     - 1.389
     - 27.1

3. Findings
===========

Every core span exceeds the 146 fF that the band needs. With the bank's step of
about 139 fF (tank_caps_cv bench at tt), some code spans the band's 2033 to
2179 fF (the tank's 2053 to 2199 fF less about 20 fF of macro loads) at every
crossing, with at least 31 fF (about 17 MHz) to spare, in this small-signal
estimate. The tightest case is ff_low_hot on code 1. The detector's null amplitude stays
within -0.09 to +0.32 dB and the OTA's margin within 52.9 to 60.8 degrees.

The Gm2 cell misses the project's own gm2_balance row at ff_low_hot: its balanced
output is 1.97 mA against 1.75 mA, and its slope falls to 12.9 mS, so F falls to
about 0.4. Its cause has not been traced yet. The case is listed in
signoff/pending with its figure and is left to the rebalancing of the Gm2 path.
