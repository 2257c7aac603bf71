// -----------------------------------------------------------------------------
// loss_loop.va: envelope model of the loss-control amplitude loop
// -----------------------------------------------------------------------------
`include "disciplines.vams"

module loss_loop(vref, amplitude, envelope, error, integral, vctrl, tail, gm2);
    inout vref, amplitude, envelope, error, integral, vctrl, tail, gm2;
    electrical vref, amplitude, envelope, error, integral, vctrl, tail, gm2;
    electrical fast, slow, ring;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // tank
    parameter real tank_tau    = 1.2e-9  from (0:inf);   // envelope time constant (s)
    parameter real tank_margin = 3.0     from (1:inf);   // small-signal start-up margin
    parameter real tank_k      = 172.0   from (0:inf);   // dA/dI when current limited (V/A)
    parameter real tank_knee   = 0.0;                    // current at which A extrapolates to zero (A)

    // tail
    parameter real tail_gm     = 10e-3   from (0:inf);   // dI/dVCTRL at the fit point (A/V)
    parameter real tail_curve  = 0.0;                    // half of d2I/dVCTRL2 (A/V^2)
    parameter real tail_vctrl  = 0.9;                    // VCTRL of the fit point (V)
    parameter real tail_i      = 2.3e-3;                 // tail current at the fit point (A)

    // detector and error network
    parameter real det_attack  = 1.7e-9  from (0:inf);   // hold capacitor charging (s)
    parameter real det_release = 2.0e-9  from (0:inf);   // hold capacitor discharging (s)
    parameter real det_edge    = 1e-3    from (0:inf);   // width of the change between them (V)
    parameter real det_k       = 0.4     from (0:inf);   // dVENV/dA
    parameter real det_venv    = 1.15;                   // VENV at the null (V)
    parameter real amp_null    = 0.6     from (0:inf);   // amplitude at which ERRP-ERRN is zero (V)
    parameter real err_fast    = 5e-9    from (0:inf);   // error pair, fast mode (s)
    parameter real err_slow    = 12e-9   from (0:inf);   // error pair, slow mode (s)
    parameter real err_gain    = 0.45    from (0:inf);   // d(ERRP-ERRN)/dVENV
    parameter real err_share   = 0.3;                    // share of err_gain in the fast mode
    parameter real ref_gain    = 0.18    from (0:inf);   // -d(ERRP-ERRN)/dVREF
    parameter real ref_share   = 0.0;                    // share of ref_gain in the fast mode
    parameter real ref_null    = 0.6;                    // VREF of the null (V)

    // integrator
    parameter real int_rate    = 2e8     from (0:inf);   // -dVCTRL/dt per volt of error (1/s)
    parameter real int_prop    = 0.0;                    // -VCTRL per volt of error, lead zero (V/V)
    parameter real int_tau     = 1e-9    from (0:inf);   // output pair, 1/natural frequency (s)
    parameter real int_damping = 0.7     from (0:inf);   // output pair, damping ratio
    parameter real int_offset  = 0.0;                    // input offset (V)
    parameter real int_low     = 0.2;                    // output limits (V)
    parameter real int_high    = 1.6;

    // Gm2 path
    parameter real gm2_balance = 1.2e-3  from (0:inf);   // output current at zero error (A)
    parameter real gm2_gain    = 30e-3   from [0:inf);   // -dI/d(ERRP-ERRN) at balance, N Gm2 (A/V)
    parameter real gm2_low     = 0.0;                    // output current limits (A)
    parameter real gm2_high    = 6e-3;
    parameter real gm2_tau     = 3e-9    from (0:inf);   // mirror pole (s)
    parameter real fscale      = 1.0     from [0:inf);   // scales the Gm2 gain and so F

    // clamp of the integrator at its limits (s)
    parameter real clamp_tau   = 10e-12  from (0:inf);

    real i_pair, drive, held, hold_tau, sense, reference, target, share, centre, slope, x, span;
    real shift;

    // The hold capacitor and the integral are written as 1 nF capacitors, so
    // that their currents stay in the range of ngspice's tolerances.
    analog begin
        // ---------------------------------------------------------------------
        // Tank: dA/dt = (min(m A, K (I - I0)) - A) / tau_tank
        // ---------------------------------------------------------------------
        i_pair = V(tail) + V(gm2);
        drive  = min(tank_margin * V(amplitude), tank_k * max(i_pair - tank_knee, 0.0));
        I(amplitude) <+ ddt(tank_tau * V(amplitude)) + V(amplitude) - drive;

        // ---------------------------------------------------------------------
        // Detector, then the error pair's two modes
        // ---------------------------------------------------------------------
        held     = det_venv + det_k * (V(amplitude) - amp_null);
        hold_tau = det_release + (det_attack - det_release)
                   * 0.5 * (1.0 + tanh((held - V(envelope)) / det_edge));
        I(envelope) <+ 1e-9 * (ddt(V(envelope)) - (held - V(envelope)) / hold_tau);
        sense     = err_gain * (V(envelope) - det_venv);
        reference = ref_gain * (V(vref) - ref_null);
        I(fast) <+ ddt(err_fast * V(fast)) + V(fast)
                   - (err_share * sense - ref_share * reference);
        I(slow) <+ ddt(err_slow * V(slow)) + V(slow)
                   - ((1.0 - err_share) * sense - (1.0 - ref_share) * reference);
        I(error) <+ V(error) - (V(fast) + V(slow));

        // ---------------------------------------------------------------------
        // Integrator: VCTRL = -(w / s + g) (e - e0), through an output pole pair
        // ---------------------------------------------------------------------
        I(integral) <+ 1e-9 * (ddt(V(integral)) + int_rate * (V(error) - int_offset)
                      + (max(V(integral) - int_high, 0.0) - max(int_low - V(integral), 0.0))
                        / clamp_tau);
        target = V(integral) - int_prop * (V(error) - int_offset);
        I(vctrl) <+ ddt(int_tau * V(vctrl)) - V(ring);
        I(ring)  <+ ddt(int_tau * V(ring)) + 2.0 * int_damping * V(ring) + V(vctrl) - target;

        // ---------------------------------------------------------------------
        // Tail: I = I1 + gm_t (VCTRL - V1) + c (VCTRL - V1)^2, held at its vertex
        // ---------------------------------------------------------------------
        shift = V(vctrl) - tail_vctrl;
        if (tail_curve > 0.0)
            shift = max(shift, -tail_gm / (2.0 * tail_curve));
        else if (tail_curve < 0.0)
            shift = min(shift, -tail_gm / (2.0 * tail_curve));
        I(tail) <+ V(tail) - max(tail_i + tail_gm * shift + tail_curve * shift * shift, 0.0);

        // ---------------------------------------------------------------------
        // Gm2 path: logistic between its limits, through the mirror pole
        // ---------------------------------------------------------------------
        span   = gm2_high - gm2_low;
        share  = (gm2_balance - gm2_low) / span;
        centre = ln(share / (1.0 - share));
        slope  = fscale * gm2_gain / (span * share * (1.0 - share));
        x      = centre - slope * V(error);
        I(gm2) <+ ddt(gm2_tau * V(gm2)) + V(gm2) - (gm2_low + span / (1.0 + exp(-x)));
    end
endmodule
