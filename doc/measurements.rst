==========================
saccade-tank measurements
==========================

1. Envelope and frequency
=========================

The meas package reads the ngspice raw file that each deck writes and works on
the differential tank voltage vd = v(tp) - v(tn). Time steps are not uniform, so
every mean is a trapezoid mean over time and every crossing is interpolated.

The envelope A(t) is the peak of vd in each cycle between rising zero crossings,
refined by a parabola through the largest sample and its neighbours, and joined
by straight lines. Crossings count only between excursions beyond 1 mV. Before
oscillation starts, spans with no cycle are cut into one-period pieces, each
taking the largest magnitude of vd in it.

2. Figures of the vco bench
===========================

Times are in ns, EN rises at 10 ns and VREF steps up by 10% at 400 ns.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Figure
     - Definition
   * - freq_ghz
     - Whole cycles between the first and last rising crossing in 300 to 390,
       divided by the time between them.
   * - hd3_dbc
     - 20 log10 of the ratio of the third to the first Fourier coefficient of vd,
       integrated over the same whole cycles.
   * - idd_ma
     - Mean of -i(vdd) over 300 to 390, where vdd feeds the macro and the coil.
   * - amp_dev_db
     - 20 log10(A0/0.6 V), with A0 the mean envelope over 380 to 395.
   * - settle_ns
     - The last time after 400 at which A lies outside 2% of the step around
       A_end, less 400. A_end is extrapolated as a first-order tail through the
       mean envelope over 590 to 600, 640 to 650 and 690 to 700. No value if A at
       700 is outside the band or if A has not settled by 650.
   * - overshoot_pct
     - The largest excursion of A past A_end after 400, as a share of the step
       A_end - A0.
   * - startup_ns
     - From EN's midpoint to the last time before 395 at which A lies outside 5%
       of A_end/1.10. No value if EN never rises through its midpoint, if A_end
       is not positive, if A moves by more than 1% of A_end/1.10 between 345 and
       395, if A at 395 is outside the band, or if A never lies outside the band
       or last enters it before EN's midpoint.

settle_ns and overshoot_pct have no value if A_end - A0 is under 5% of A0, half
the expected step.

3. Figures of the other benches
===============================

In the tuning bench each code holds 150 ns at one end of VTUNE, ramps over 200 ns
and holds 150 ns at the other end. Holds are found from VTUNE at its source and
the code from B1 and B0. amp_dev_db is printed once for every hold, from the mean
envelope 20 to 5 ns before the hold ends, and every printed value is judged.
cover_mhz is the best, over codes, of the smaller of 2400 MHz less the lowest and
the highest frequency less 2483.5 MHz, taken over the longest VTUNE range in which
the frequency, smoothed over 16 cycles, falls as VTUNE rises. Within that range no
smoothed point may lie more than 0.2 MHz above the lowest one at a lower VTUNE.
vg_peak_v is the largest gate-to-channel voltage of either varactor over the whole
run. The run starts up at VTUNE = 1.6 V, so vg_peak_v includes the start-up
overshoot at the highest VTUNE.

In the pushing bench the supply step is placed where VDD first crosses the
midpoint between its mean over the first 20% and over the last 10% of the run.
mhz_per_v is the magnitude of the change in frequency between a 40 ns window that
ends 5 ns before the step and the last 40 ns of the run, divided by the magnitude
of the change in mean VDD between the same windows. Each frequency is counted in
whole cycles, as for freq_ghz.

In the offset bench the drawn core runs with its pair held off and ideal sources
on TP and TN. The operating point nulls the whole error path through a DC level
on TP and TN set by VCTRL, which gives the integrator's input offset (null_mv,
ERRP - ERRN at the null). Two 60 ns sine transients at 0.57 and 0.63 V peak
differential give ERRP - ERRN averaged over 40 to 60 ns, and the amplitude at
which it equals the null offset is interpolated between them (amp_null_v).
amp_err_db is 20 log10(amp_null_v/0.6 V). Every sample is measured against its
own runs, so no value is carried between runs, and the row takes the sigma over
samples. k_det is the change of VENV between the two amplitudes over 0.06 V.

In the ota bench pm_deg is the phase margin of the OTA's loop gain, read by a
Middlebrook injection. It has no value if VCTRL rests within 0.2 V of a rail or
the input pair's tail has less than 0.1 V across it.
