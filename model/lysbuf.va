// Behavioural model of the lysbuf test buffer: bias start-up, one integrating stage, a second pole, Rprot,
// and the input stage's gm and in pin capacitance over the input level.
`include "constants.vams"
`include "disciplines.vams"

module lysbuf(in, en, pad, vdd, vss);
    inout in, en, pad, vdd, vss;
    electrical in, en, pad, vdd, vss;
    electrical bias1, bias2, bias3, stage, lagged;

    // BIAS START-UP (the bias node's rise after enable)
    parameter real t_ready = 1e-6 from (0:inf);    // en at 50% to enb released, start-up run
    parameter real t_sleep = 20e-9 from (0:inf);   // bias discharge while asleep; fixed, the pulls are fast

    // LOOP (the loop at VDD/2, broken at the input pairs' gates by double injection)
    parameter real a0 = 2000 from (1:inf);         // first stage's DC gain, error to drive, at VDD/2
    parameter real fc = 3e6 from (0:inf);          // crossover at VDD/2, trimmed until the model's own matches
    parameter real f2 = 12e6 from (0:inf);         // second pole, from the phase margin less the pad pole

    // SLEW (large step, each edge)
    parameter real sr_rise = 3e6 from (0:inf);     // V/s at the pad, trimmed like fc
    parameter real sr_fall = 3e6 from (0:inf);

    // OFFSET AND HANDOVER (DC sweep, and the handover's place in the profile run)
    parameter real vos_p = 0;                      // input offset where only the PMOS pair runs
    parameter real vos_n = 0;                      // input offset where only the NMOS pair runs
    parameter real v_sw = 0.9;                     // input level at the middle of the handover
    parameter real w_sw = 0.05 from (0:inf);       // width of the handover

    // PROFILE OVER THE INPUT LEVEL (closed-loop AC runs from v_lo to v_hi, one a level)
    // Each profile is a cubic spline in u = (V(in) - v_lo)/(v_hi - v_lo), held at its end value
    // outside: p0 + p1 u + p2 u^2 + p3 u^3 + d1 (u - 0.1)^3 + ... + d9 (u - 0.9)^3, each (u - k/10)^3
    // taken only where it is positive.
    parameter real v_lo = 0.27;                    // lowest level of the profile run
    parameter real v_hi = 1.53 from (0:inf);       // highest level of the profile run
    // the pairs' gm, over gm at VDD/2: the loop gain a decade below the crossover
    parameter real g_p0 = 1, g_p1 = 0, g_p2 = 0, g_p3 = 0;
    parameter real g_d1 = 0, g_d2 = 0, g_d3 = 0, g_d4 = 0, g_d5 = 0, g_d6 = 0, g_d7 = 0, g_d8 = 0, g_d9 = 0;
    // the in pin's capacitance at 100 kHz, in F; its gates are bootstrapped only where their pair runs
    parameter real c_p0 = 0, c_p1 = 0, c_p2 = 0, c_p3 = 0;
    parameter real c_d1 = 0, c_d2 = 0, c_d3 = 0, c_d4 = 0, c_d5 = 0, c_d6 = 0, c_d7 = 0, c_d8 = 0, c_d9 = 0;

    // HEADROOM AND OUTPUT (DC sweep and the protect block)
    parameter real h_lo = 0.03 from (0:inf);       // lowest drv, at the DC sweep's low end
    parameter real h_hi = 0.04 from (0:inf);       // VDD minus the highest drv
    parameter real rprot = 300 from (0:inf);       // Rprot at this corner, drv against pad in the DC sweep
    parameter real g_off = 1e-12 from [0:inf);     // pad leakage while asleep; fixed, nA at most
    parameter real knee = 0.02 from (0:inf);       // width of the headroom knees; fixed

    // log(1 + exp(x)) without overflow
    analog function real softplus;
        input x;
        real x;
        begin
            softplus = max(x, 0) + ln(1 + exp(-abs(x)));
        end
    endfunction

    // x^3 where x > 0, and its integral x^4/4
    analog function real cube;
        input x;
        real x;
        begin
            cube = x > 0 ? x * x * x : 0;
        end
    endfunction

    analog function real quartic;
        input x;
        real x;
        begin
            quartic = x > 0 ? x * x * x * x / 4 : 0;
        end
    endfunction

    // the spline at u in [0, 1]
    analog function real spline;
        input u, p0, p1, p2, p3, d1, d2, d3, d4, d5, d6, d7, d8, d9;
        real u, p0, p1, p2, p3, d1, d2, d3, d4, d5, d6, d7, d8, d9;
        begin
            spline = p0 + u * (p1 + u * (p2 + u * p3))
                + d1 * cube(u - 0.1) + d2 * cube(u - 0.2) + d3 * cube(u - 0.3) + d4 * cube(u - 0.4)
                + d5 * cube(u - 0.5) + d6 * cube(u - 0.6) + d7 * cube(u - 0.7) + d8 * cube(u - 0.8)
                + d9 * cube(u - 0.9);
        end
    endfunction

    // its integral from 0 to u in [0, 1], over u
    analog function real spline_area;
        input u, p0, p1, p2, p3, d1, d2, d3, d4, d5, d6, d7, d8, d9;
        real u, p0, p1, p2, p3, d1, d2, d3, d4, d5, d6, d7, d8, d9;
        begin
            spline_area = u * (p0 + u * (p1 / 2 + u * (p2 / 3 + u * p3 / 4)))
                + d1 * quartic(u - 0.1) + d2 * quartic(u - 0.2) + d3 * quartic(u - 0.3) + d4 * quartic(u - 0.4)
                + d5 * quartic(u - 0.5) + d6 * quartic(u - 0.6) + d7 * quartic(u - 0.7) + d8 * quartic(u - 0.8)
                + d9 * quartic(u - 0.9);
        end
    endfunction

    real supply, middle, enable, ready, rate, unity, limit, share, gain, offset, error, drive, low, high, target;
    real span, level, u, charge;

    analog begin
        supply = V(vdd, vss);
        middle = supply / 2;

        // BIAS
        // Three equal lags put the 50% point of the last at 2.674 time constants. The output runs
        // from that point on, with an edge as short as enb's in the macro.
        enable = 0.5 * (1 + tanh((V(en, vss) - middle) / 0.05));
        rate = 2.674 / t_ready;
        I(bias1) <+ ddt(V(bias1)) - (enable - V(bias1)) * (enable > V(bias1) ? rate : 1 / t_sleep);
        I(bias2) <+ ddt(V(bias2)) - (V(bias1) - V(bias2)) * (V(bias1) > V(bias2) ? rate : 1 / t_sleep);
        I(bias3) <+ ddt(V(bias3)) - (V(bias2) - V(bias3)) * (V(bias2) > V(bias3) ? rate : 1 / t_sleep);
        ready = 0.5 * (1 + tanh((V(bias3) - 0.5) / 0.001));

        // INPUT PAIRS
        // The offset steps from vos_p to vos_n across the handover near v_sw, and the pairs' gm
        // follows its profile over the input level.
        level = V(in, vss);
        span = v_hi - v_lo;
        u = min(max((level - v_lo) / span, 0), 1);
        share = 0.5 * (1 + tanh((level - v_sw) / w_sw));
        gain = spline(u, g_p0, g_p1, g_p2, g_p3, g_d1, g_d2, g_d3, g_d4, g_d5, g_d6, g_d7, g_d8, g_d9);
        offset = vos_p + (vos_n - vos_p) * share;
        error = level + offset - V(pad, vss);

        // IN PIN
        // The charge of its capacitance profile, which the source resistance turns into a level-
        // dependent drop; beyond the profile run the capacitance stays at its end value.
        charge = span * spline_area(u, c_p0, c_p1, c_p2, c_p3, c_d1, c_d2, c_d3, c_d4, c_d5, c_d6, c_d7, c_d8, c_d9)
            + spline(u, c_p0, c_p1, c_p2, c_p3, c_d1, c_d2, c_d3, c_d4, c_d5, c_d6, c_d7, c_d8, c_d9)
              * (level - (v_lo + span * u));
        I(in, vss) <+ ddt(charge);

        // FIRST STAGE
        // gm into an integrator, slew-limited on each edge, leaky for a finite a0. Its unity-gain frequency
        // sits above fc by the second pole's loss, so the loop crosses over at fc.
        // While asleep the stage follows the pad, so the output resumes where the pad was left.
        unity = fc * sqrt(1 + (fc / f2) * (fc / f2));
        limit = (error > 0 ? sr_rise : sr_fall) / (`M_TWO_PI * unity);
        I(stage) <+ ddt(V(stage)) / (`M_TWO_PI * unity);
        I(stage) <+ -ready * gain * limit * tanh(error / limit);
        I(stage) <+ ready * V(stage) / a0;
        I(stage) <+ (1 - ready) * 1e3 * (V(stage) - (V(pad, vss) - middle));

        // SECOND POLE
        I(lagged) <+ ddt(V(lagged)) / (`M_TWO_PI * f2) + V(lagged) - V(stage);

        // OUTPUT STAGE
        // Linear between the rails' limits, with soft knees of width knee, Rprot in series,
        // and a pad left open while asleep.
        low = h_lo;
        high = supply - h_hi;
        drive = middle + V(lagged);
        target = drive - knee * softplus((drive - high) / knee) + knee * softplus((low - drive) / knee);
        I(pad, vss) <+ ready * (V(pad, vss) - target) / rprot + g_off * V(pad, vss);
    end
endmodule
