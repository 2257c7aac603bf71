============================
saccade-tank envelope model
============================

1. Model
========

The envelope model follows the loss-control loop of the macro through the
slow quantities that set its settling: the tank's peak differential amplitude,
the detector's hold voltage, the error ERRP-ERRN, the integrator's output VCTRL,
and the tail and Gm2 currents that feed the pair. The carrier is not modelled.
The model is written in Verilog-A (model/loss_loop.va), compiled by OpenVAF to
build/model/loss_loop.osdi by `make model`, and uses no events, so it holds no
cross, timer, transition, idtmod or absdelay. Every constant is a plain model
parameter, fitted at each corner by the model bench from block benches of the
same corner.

The model's ports are listed below. All are electrical, so ngspice can save and
plot them, and the currents appear as voltages of one volt per ampere.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Unit
     - Quantity
   * - vref
     - V
     - input, the voltage of the VREF source ahead of its 1 kOhm
   * - amplitude
     - V
     - tank envelope A, peak differential
   * - envelope
     - V
     - detector hold voltage VENV
   * - error
     - V
     - ERRP-ERRN
   * - integral
     - V
     - integrator state
   * - vctrl
     - V
     - tail gate VCTRL
   * - tail
     - A
     - tail current
   * - gm2
     - A
     - Gm2 mirror current into SRC

2. Equations
============

The model implements the equations below, in the order of the loop. Time
constants are in seconds and currents in amperes.

::

    tank         tau_t dA/dt = min(m A, K (I_t + I_g - I_0)) - A
    detector     tau_h dVENV/dt = V_0 + k (A - A_0) - VENV
                 tau_h = tau_a while VENV is below its target, tau_r above,
                 blended over det_edge
    error pair   s = g_e (VENV - V_0),  r = g_r (VREF - VREF_0)
                 tau_f dx_f/dt = a_e s - a_r r - x_f
                 tau_s dx_s/dt = (1 - a_e) s - (1 - a_r) r - x_s
                 e = x_f + x_s
    integrator   dX/dt = -w (e - e_0), X held between the output limits
                 tau_o^2 d2VCTRL/dt2 + 2 zeta tau_o dVCTRL/dt + VCTRL = X - g (e - e_0)
    tail         I_t = I_1 + gm_t (VCTRL - V_1) + c (VCTRL - V_1)^2
    Gm2 path     tau_g dI_g/dt = I_lo + (I_hi - I_lo) / (1 + exp(-(x_0 - b e))) - I_g

The Gm2 path's logistic passes through the balanced current I_bal at e = 0 with
the slope -f N Gm2 there, where f is the parameter fscale. The tank starts with
the small-signal margin m and is current limited once m A exceeds
K (I - I_0). The error pair's two modes are shared by the amplitude side and the
reference side, which enter it with their own shares a_e and a_r of their gains.

The symbols stand for the model's parameters as listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - Symbols
     - Parameters
     - Units
   * - tau_t, m, K, I_0
     - tank_tau, tank_margin, tank_k, tank_knee
     - s, 1, V/A, A
   * - tau_a, tau_r, k, V_0, A_0
     - det_attack, det_release, det_k, det_venv, amp_null
     - s, s, 1, V, V
   * - tau_f, tau_s, g_e, a_e
     - err_fast, err_slow, err_gain, err_share
     - s, s, 1, 1
   * - g_r, a_r, VREF_0
     - ref_gain, ref_share, ref_null
     - 1, 1, V
   * - w, g, tau_o, zeta, e_0
     - int_rate, int_prop, int_tau, int_damping, int_offset
     - 1/s, 1, s, 1, V
   * - output limits
     - int_low, int_high
     - V
   * - gm_t, c, V_1, I_1
     - tail_gm, tail_curve, tail_vctrl, tail_i
     - A/V, A/V2, V, A
   * - I_bal, N Gm2, I_lo, I_hi, tau_g, f
     - gm2_balance, gm2_gain, gm2_low, gm2_high, gm2_tau, fscale
     - A, A/V, A, A, s, 1

The loop weights follow from these constants. The Gm2 path's weight is
F = K k g_e N Gm2 and the integral path's rate is w_I = K k g_e gm_t w. With the
tank's pole alone kept, the loop reduces to the architecture's
tau_t s^2 + (1 + F + F_g) s + w_I = 0, where F_g = K k g_e gm_t g is the share
of proportional action that the integrator's lead term adds.

3. Fitted constants
===================

The model bench fits the constants from block benches, each written from a
template in benches/model and run with the corner's header and the sign-off
netlist, so the drawn core is the extracted one. Each block is driven through a
source impedance and loaded by its next stage, and every bench includes the top
cell's wire loads and instance parameters, read from cells/saccade_tank.spice.
The benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - What runs
   * - tail_ramp
     - the core oscillating from enable with the coil, its pin impedances and the
       start-up kick of the macro's benches, and the Gm2 cell with both inputs on
       the core's ERRN, so that it carries its balanced current into SRC. VCTRL is
       forced through 100 Ohm and ramped from 1.05 to 0.70 V over 100 ns. The
       operating point is where the core's own error crosses zero.
   * - tail_levels
     - the same core with VCTRL held at three levels, 15 mV below to 35 mV above
       the ramp's estimate, then 4 mV stepped onto one Gm2 input at the middle
       level. The pair current is read at the coil's centre tap.
   * - detector
     - the core with its pair held off, the tank driven by sines at the
       oscillator's frequency through 1 Ohm, stepping from 99% to 101% of the null
       amplitude and back, with VREF stepped by 60 mV in between. ERRP and ERRN are
       loaded by the integrator and the Gm2 cell, and the integrator's output
       stays off its rails.
   * - integrator, integrator_dc
     - the OTA after the enable sequence of the bias block, loaded by the core's
       tail gate and 0.5 pF, with a 5 mV error step through the error network's
       output resistance, which integrator_dc measures on the core. integrator_dc
       also sweeps the error for the output limits and the input offset.
   * - gm2
     - the Gm2 cell into the core's SRC, with the tail at the operating VCTRL and
       the tank held from the supply through 10 Ohm so that it cannot oscillate.
       A DC sweep of the error over +-0.2 V, then a 4 mV error step.

The constants and their sources are listed below. Time constants come from a
least-squares fit of the block's equation to its response, taken from the
input as measured at the block's pins.

.. list-table::
   :header-rows: 1
   :widths: 28 18 54

   * - Constants
     - Bench
     - Measurement
   * - K, I_0
     - tail_levels
     - amplitude against pair current at the outer levels
   * - gm_t, c, V_1, I_1
     - tail_levels
     - parabola through the pair current at the three levels, less the Gm2
       cell's balanced current
   * - tau_t
     - tail_levels
     - lag from VCTRL to A over the step between the levels
   * - m
     - tail_levels
     - growth of A from 5% to 20% after the kick, times tau_t, plus one
   * - k, g_e, A_0, V_0
     - tail_levels
     - VENV and the core's own ERRP-ERRN against A at the outer levels, with
       A_0 where the error crosses zero
   * - N Gm2
     - tail_levels
     - pair current against the Gm2 input step
   * - tau_a, tau_r
     - detector
     - lag from A to VENV on the steps up and down
   * - tau_f, tau_s, a_e, g_r, a_r
     - detector
     - two shared modes from VENV and VREF to ERRP-ERRN over all three steps
   * - w, g, tau_o, zeta
     - integrator
     - VCTRL against the error less its offset
   * - e_0, output limits
     - integrator_dc
     - error at which VCTRL crosses the operating level, and VCTRL at
       +-0.1 V of error
   * - I_bal, I_lo, I_hi
     - gm2
     - DC transfer at zero error and at its ends
   * - tau_g
     - gm2
     - lag from the error to the cell's current

The static gains of the detector and error pair come from the oscillating core,
because the driven sines lack the real tank's harmonics and common mode. A
trial run at tt without the Gm2 cell on SRC gave 0.585 V instead of 0.615 V at
3.20 mA of pair current and a 9% lower K, so the cell stays on SRC at balance in
both tail runs.

4. Model bench
==============

`tclsh benches/model.tcl` is run by signoff once per corner as the bench model
(`make model` must have built the model first). It starts the macro's own
transient in the background, the vco bench as it stands with the error pair,
VCTRL and VENV saved as well, and runs the block benches meanwhile, so two
ngspice processes run at most. It then runs the model through the vco bench's
own VREF waveform and stop time from its operating point, and computes the
model's settling with the vco bench's rule from the meas package
(meas::envelope_mean, meas::tail_value, meas::step_response). Every deck, log and
raw file stays in the run folder, with fit.tcl holding the fitted parameters and
loop.sp the model deck, so a sweep can rerun the model over fscale without
fitting again. The bench fails when any run fails or a fit finds no answer.

The bench prints the figures below, and each fitted constant with its unit in
its name (tank_tau_ns, tail_gm_ms, int_rate_per_us and so on).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - settle_err_pct
     - 100 |t_model - t_transistors| / t_transistors of settle_ns
   * - settle_ns, overshoot_pct
     - the model's settling and overshoot by the vco bench's rule
   * - transistor_settle_ns, transistor_overshoot_pct
     - the same for the macro's transient in the same run
   * - step_v, transistor_step_v
     - A_end - A0 of the model and of the macro
   * - f_weight
     - F = K k g_e N Gm2 at fscale = 1
   * - w_i_per_us
     - w_I = K k g_e gm_t w

5. Agreement
============

The figures below come from the model bench of `make sweep-f` at 72df578
(`signoff sim signoff/saccade_tank.toml model`, all three corners), whose
netlists are those of the sign-off run. The transistor figures are the vco
bench's, run on the extracted core folded by `make netlist` with the
integrator, Gm2 cell and bias block as schematics, and the model figures come
from the model fitted in the same run. The specification's row model_agreement
holds settle_err_pct at tt to 20% at most.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 16 12 12 12

   * - Corner
     - Transistors, settle_ns
     - Model, settle_ns
     - settle_err_pct
     - f_weight
     - w_i_per_us
     - Overshoot (%), transistors / model
   * - tt
     - 32.25
     - 30.47
     - 5.52
     - 1.024
     - 198
     - 7.4 / 2.4
   * - ss
     - 40.13
     - 31.94
     - 20.4
     - 1.020
     - 224
     - 14.0 / 7.9
   * - ff
     - 21.76
     - 15.02
     - 31.0
     - 0.900
     - 181
     - 4.2 / 0.7

At tt the model meets the 10% goal. At ss and ff it settles early, because it
damps the loop more than the transistors do, and only the tt row is judged.
Each run took about 3.5 minutes of wall time on an idle machine, most of it in
the macro's transient.

6. Approximations
=================

The model is an envelope model, so it holds nothing at the carrier. It has no
noise, no supply or temperature dependence within a run, and no enable
sequence, because it starts from its operating point. The start-up margin is
the growth after the kick at the operating VCTRL while the Gm2 cell's current
ramps in, and it matters only for start-up, which the bench does not compare.
The tank is linear in the pair current above its knee, the tail is a parabola
about the operating point, and the Gm2 cell's logistic is exact only in its
slope at balance and its limits. The detector's hold voltage follows two time
constants measured with driven sines, which lack the real tank's harmonics, and
the error pair's two modes come from the same bench. The integrator's lead and
output pair are fitted to one 5 mV step.

The model damps the loop more than the transistors do. The loop rings after
the step with 7.4, 14.0 and 4.2% overshoot at tt, ss and ff, and the model with
2.4, 7.9 and 0.7%. In a run with the bias block's former steering switches,
each block of the model, driven by the transistors' own waveforms, followed its
block within about 2% of the step, so the difference builds
up around the loop, whose phase margin is small. At ss the transistors' second
overshoot leaves the 2% band by a small margin and the model's stays inside it,
which moves settle_ns by about 8 ns.
