// ---------------------------------------------------------------------------
// davit_rail.va    Davit-rail buffer, behavioural model
// ---------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module davit_rail(VDD, VSS, INP, INN, OUT, IBIAS, T5, T4, T3, T2, T1, T0);
    inout VDD, VSS, INP, INN, OUT, IBIAS, T5, T4, T3, T2, T1, T0;
    electrical VDD, VSS, INP, INN, OUT, IBIAS, T5, T4, T3, T2, T1, T0;

    // Miller integrator, in volts of OUT against the board ground
    electrical X;
    // Input of each pair as its lower-mirror half sees it
    electrical MN, MP;

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------

    // input pairs
    parameter real gm_n       = 180u   from (0:inf);  // NMOS pair transconductance into the integrator
    parameter real gm_p       = 180u   from (0:inf);  // PMOS pair transconductance
    parameter real rise_n     = 14u    from (0:inf);  // slew current with the NMOS pair alone, OUT rising
    parameter real fall_n     = 14u    from (0:inf);  // and falling
    parameter real rise_p     = 14u    from (0:inf);
    parameter real fall_p     = 14u    from (0:inf);
    parameter real vos_n      = 0;                    // input offset of the NMOS pair
    parameter real vos_p      = 0;
    parameter real vos_both   = 0;                    // offset added to both pairs where both conduct
    parameter real on_n       = 1.2    from (0:inf);  // higher input above VSS where the NMOS pair has half its gm
    parameter real width_n    = 0.05   from (0:inf);  // logistic width of the NMOS turn-on
    parameter real on_p       = 1.2    from (0:inf);  // lower input below VDD where the PMOS pair has half its gm
    parameter real width_p    = 0.05   from (0:inf);
    parameter real both_rise  = 0      from (-1:inf); // slew gained, OUT rising, when both pairs conduct equally
    parameter real both_fall  = 0      from (-1:inf);
    parameter real mirror_n   = 10n    from (0:inf);  // time constant of the lower mirror, NMOS pair's half
    parameter real mirror_p   = 10n    from (0:inf);  // and the PMOS pair's half
    parameter real swing_rise = 0.05   from (0:inf);  // lag of a mirror half that doubles its speed, OUT rising
    parameter real swing_fall = 0.05   from (0:inf);  // and falling

    // integrator and output
    parameter real cmiller    = 1p     from (0:inf);  // integrator capacitance, sets the scale of gm and the limits
    parameter real gain       = 3e5    from (1:inf);  // DC gain at mid-supply
    parameter real rout       = 1k     from (0:inf);  // output resistance, the second pole against the load
    parameter real headroom   = 0.05   from (0:inf);  // least distance from OUT to either rail
    parameter real soft       = 0.01   from (0:inf);  // width of the rail limit's knee

    // supplies, reference and trim
    parameter real share_vdd  = 0;                    // share of VDD ripple at the integrator
    parameter real share_vss  = 0;                    // share of VSS ripple at the integrator
    parameter real iq         = 0.6m   from [0:inf);  // quiescent supply current, IBIAS excluded
    parameter real iq_out     = 100u   from (0:inf);  // output devices' current at rest
    parameter real rbias      = 100k   from (0:inf);  // IBIAS diode, as a resistor
    parameter real trim_step  = 70u    from [0:inf);  // input-referred trim step at mid-supply
    parameter real trim_mid   = 32;

    real lag_n, lag_p, reach_n, reach_p, supply, common, spread, differential;
    real weight_n, weight_p, weight_mid_n, weight_mid_p, offset_n, offset_p;
    real current_n, current_p, share_n, share_p, rise, fall, gm_mid, code, trim;
    real high, low, state, clamp;
    real drive, source, sink;

    // A tanh limit whose two sides saturate at their own currents
    analog function real limited;
        input x, rise, fall;
        real x, rise, fall;
        begin
            if (x >= 0)
                limited = rise*tanh(x/rise);
            else
                limited = fall*tanh(x/fall);
        end
    endfunction

    analog function real logistic;
        input x;
        real x;
        begin
            if (x >= 0)
                logistic = 1/(1 + exp(-x));
            else
                logistic = exp(x)/(1 + exp(x));
        end
    endfunction

    // ln(1 + exp(x/s)) times s, without overflow
    analog function real softplus;
        input x, s;
        real x, s;
        begin
            if (x > 0)
                softplus = x + s*ln(1 + exp(-x/s));
            else
                softplus = s*ln(1 + exp(x/s));
        end
    endfunction

    analog begin
        supply       = V(VDD, VSS);
        common       = (V(INP, VSS) + V(INN, VSS))/2;
        spread       = sqrt(V(INP, INN)*V(INP, INN)/4 + 1e-4);
        differential = V(INP, INN);

        // Input pairs, switched in by the higher gate (NMOS) and the lower gate (PMOS), which
        // set their tail nodes, so that a large step turns a pair on as its gate passes
        weight_n  = logistic((common + spread - on_n)/width_n);
        weight_p  = logistic((supply - on_p - common + spread)/width_p);

        // Pair offsets
        offset_n = vos_n + weight_n*weight_p*vos_both;
        offset_p = vos_p + weight_n*weight_p*vos_both;

        // Half of each pair's signal reaches the integrator through the lower mirror.
        // The mirror speeds up as its current leaves its bias, doubling at a lag of the swing.
        // A half lags above its drive as the drive falls back at the end of a rise, and
        // below it at the end of a fall, so each swing sets the overshoot of one direction.
        lag_n = V(MN) - limited(differential + offset_n, 2*rise_n/gm_n, 2*fall_n/gm_n);
        lag_p = V(MP) - limited(differential + offset_p, 2*rise_p/gm_p, 2*fall_p/gm_p);
        reach_n = logistic(lag_n/1m)/swing_rise + logistic(-lag_n/1m)/swing_fall;
        reach_p = logistic(lag_p/1m)/swing_rise + logistic(-lag_p/1m)/swing_fall;
        I(MN) <+ lag_n*(1 + sqrt(lag_n*lag_n + 1e-8)*reach_n) + mirror_n*ddt(V(MN));
        I(MP) <+ lag_p*(1 + sqrt(lag_p*lag_p + 1e-8)*reach_p) + mirror_p*ddt(V(MP));
        current_n = weight_n*gm_n*(differential + offset_n + V(MN))/2;
        current_p = weight_p*gm_p*(differential + offset_p + V(MP))/2;

        // Slew currents of the summing stage, each pair's own blended by its share of gm
        share_n = weight_n*gm_n/(weight_n*gm_n + weight_p*gm_p + 1e-3*(gm_n + gm_p));
        share_p = 1 - share_n;
        rise = (share_n*rise_n + share_p*rise_p)*(1 + 4*share_n*share_p*both_rise);
        fall = (share_n*fall_n + share_p*fall_p)*(1 + 4*share_n*share_p*both_fall);

        // Trim, a current step a code that moves the input by trim_step at mid-supply
        weight_mid_n = logistic((supply/2 - on_n)/width_n);
        weight_mid_p = logistic((supply/2 - on_p)/width_p);
        gm_mid = weight_mid_n*gm_n + weight_mid_p*gm_p;
        code = 32*logistic((V(T5, VSS) - supply/2)/0.05) + 16*logistic((V(T4, VSS) - supply/2)/0.05)
             +  8*logistic((V(T3, VSS) - supply/2)/0.05) +  4*logistic((V(T2, VSS) - supply/2)/0.05)
             +  2*logistic((V(T1, VSS) - supply/2)/0.05) +    logistic((V(T0, VSS) - supply/2)/0.05);
        trim = (code - trim_mid)*trim_step*gm_mid;

        // Miller integrator, its finite gain, and the supply ripple that reaches it
        high  = V(VDD) - headroom;
        low   = V(VSS) + headroom;
        state = V(X);
        clamp = softplus(state - high, soft) - softplus(low - state, soft);
        I(X) <+ -limited(current_n + current_p + trim, rise, fall);
        I(X) <+ cmiller*ddt(V(X) - share_vdd*V(VDD) - share_vss*V(VSS));
        I(X) <+ gm_mid/gain*(state - (V(VDD) + V(VSS))/2);
        I(X) <+ 100*gm_mid*clamp;

        // Class-AB output, each device carrying iq_out at rest
        drive  = (state - V(OUT))/rout;
        source = (drive + sqrt(drive*drive + 4*iq_out*iq_out))/2;
        sink   = source - drive;
        I(VDD, OUT) <+ source;
        I(OUT, VSS) <+ sink;

        // Quiescent current and the reference input
        I(VDD, VSS)   <+ iq - iq_out;
        I(IBIAS, VSS) <+ V(IBIAS, VSS)/rbias;
    end
endmodule
