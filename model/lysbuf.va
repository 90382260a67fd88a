// Behavioural model of the lysbuf test buffer: bias start-up, one integrating stage, a second pole, Rprot.
`include "constants.vams"
`include "disciplines.vams"

module lysbuf(in, en, pad, vdd, vss);
    inout in, en, pad, vdd, vss;
    electrical in, en, pad, vdd, vss;
    electrical bias1, bias2, bias3, stage, lagged;

    // BIAS START-UP (the bias node's rise after enable)
    parameter real t_ready = 1e-6 from (0:inf);    // en at 50% to enb released, start-up run
    parameter real t_sleep = 20e-9 from (0:inf);   // bias discharge while asleep; fixed, the pulls are fast

    // LOOP (AC runs of the loop bench's deck)
    parameter real a0 = 2000 from (1:inf);         // first stage's DC gain, error to drive, at VDD/2
    parameter real fc = 3e6 from (0:inf);          // crossover at VDD/2, trimmed until the model's own matches
    parameter real f2 = 12e6 from (0:inf);         // second pole, from the phase margin less the pad pole
    parameter real g_lo = 1 from (0:inf);          // gm below the handover, over gm at VDD/2
    parameter real g_hi = 1 from (0:inf);          // gm above the handover, over gm at VDD/2
    parameter real g_bump = 0;                     // gm gained where both pairs run, over gm at VDD/2

    // SLEW (large step, each edge)
    parameter real sr_rise = 3e6 from (0:inf);     // V/s at the pad, trimmed like fc
    parameter real sr_fall = 3e6 from (0:inf);

    // OFFSET AND HANDOVER (DC sweep, and AC runs over the input level)
    parameter real vos_p = 0;                      // input offset where only the PMOS pair runs
    parameter real vos_n = 0;                      // input offset where only the NMOS pair runs
    parameter real v_sw = 0.9;                     // input level at the middle of the handover
    parameter real w_sw = 0.05 from (0:inf);       // width of the handover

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

    real supply, middle, enable, ready, rate, unity, limit, share, gain, offset, error, drive, low, high, target;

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
        // The pairs hand over near v_sw: the offset steps there, and the transconductance moves from
        // g_lo to g_hi with a bump where both pairs run (4 s (1 - s) is the sech^2 of the step).
        share = 0.5 * (1 + tanh((V(in, vss) - v_sw) / w_sw));
        gain = g_lo * (1 - share) + g_hi * share + g_bump * 4 * share * (1 - share);
        offset = vos_p + (vos_n - vos_p) * share;
        error = V(in, vss) + offset - V(pad, vss);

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
