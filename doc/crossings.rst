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
     - 0.064
     - 53.5
     - 1.591
     - 9.9
   * - ss_high_cold
     - 1834.6
     - 2181.3
     - 346.7
     - -0.137
     - 57.5
     - 0.826
     - 36.8
   * - ss_hot
     - 1841.2
     - 2180.1
     - 339.0
     - 0.242
     - 52.6
     - 1.010
     - 23.6
   * - ff_cold
     - 1849.0
     - 2179.7
     - 330.7
     - -0.009
     - 57.8
     - 1.061
     - 39.9
   * - ss_rc_low
     - 1706.9
     - 2029.3
     - 322.4
     - 0.122
     - 51.3
     - 0.792
     - 34.1
   * - ff_rc_high
     - 1996.0
     - 2334.5
     - 338.4
     - 0.117
     - 58.3
     - 1.255
     - 26.6

3. Findings
===========

Every core span exceeds the 146 fF that the band needs. With the bank's step of
about 139 fF (tank_caps_cv bench at tt), some code spans the band's 2033 to
2179 fF (the tank's 2053 to 2199 fF less about 20 fF of macro loads) at every
crossing, with at least 31 fF (about 17 MHz) to spare, in this small-signal
estimate. The tightest case is ff_low_hot on code 1. The detector's null amplitude stays
within -0.14 to +0.24 dB and the OTA's margin within 51.3 to 58.3 degrees.

The Gm2 cell's balanced output stays within 0.79 to 1.59 mA, under the 1.75 mA
of the project's row gm2_balance. It was 1.97 mA at ff_low_hot with the
former mirror. Its slope still falls to 9.9 mS at ff_low_hot, so F falls to
about a third of its value at tt there. The cause has not been traced.

The core bench was not rerun after the loop was rebalanced, because the core is
unchanged. The offset, ota and gm2_dc benches were rerun on the rebalanced
integrator, Gm2 cell and bias block.
