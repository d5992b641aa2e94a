// ----------------------------------------------------------------------------
// curdrop.va    Behavioural model of the Curdrop readout channel
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module curdrop(vdd, vss, inp, ref, out, trim0, trim1, trim2, trim3, trim4, trim5, pd);
    inout vdd, vss, inp, ref, out;
    input trim0, trim1, trim2, trim3, trim4, trim5, pd;
    electrical vdd, vss, inp, ref, out, trim0, trim1, trim2, trim3, trim4, trim5, pd;
    electrical mid, inn1, out1, mirror1, inn2, mirror2;
    electrical noise1, noise2, noise_trim;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    // Defaults are the typical corner's fit. The model bench sets every
    // parameter from the block benches at its own corner.

    // supply and reference buffer
    parameter real supply_current  = 372.0e-6  from [0:inf);
    parameter real supply_knee     = 0.3       from (0:inf);
    parameter real ref_offset      = -498.2e-6;
    parameter real ref_resistance  = 4.899e3   from (0:inf);
    parameter real ref_inductance  = 267.2e-6  from [0:inf);

    // power-down: supply current with pd high (the idd_pd figure at typical,
    // not fitted per corner) and the switch that holds ref at vss
    parameter real pd_current      = 21.15e-9  from [0:inf);
    parameter real pd_resistance   = 10.0e3    from (0:inf);

    // stage 1
    parameter real gm1             = 1.440e-3  from (0:inf);
    parameter real go1             = 9.045e-9  from (0:inf);
    parameter real co1             = 44.68e-12 from (0:inf);
    parameter real mirror_pole1    = 554.5e3   from (0:inf);
    parameter real rf1             = 610.4e3   from (0:inf);
    parameter real rg1             = 19.69e3   from (0:inf);
    parameter real cf1             = 635.3e-15 from [0:inf);
    parameter real cin1            = 2.919e-12 from [0:inf);
    parameter real offset1         = -4.415e-3;
    parameter real headroom1_high  = 209.4e-3;
    parameter real headroom1_low   = 178.2e-3;
    parameter real swing1_low      = -13.34e-3;
    parameter real swing1_high     = 17.57e-3;
    parameter real swing1_g2       = -1.041e-9;
    parameter real swing1_g3       = 29.59e-9;
    parameter real swing1_g4       = 0;
    parameter real swing1_g5       = 0;
    parameter real swing1_c2       = 110.6e-15;
    parameter real swing1_c3       = -8.434e-12;
    parameter real noise1_white    = 391.6e-18 from [0:inf);
    parameter real noise1_flicker  = 231.4e-15 from [0:inf);
    parameter real noise1_exponent = 1.109     from (0:inf);

    // trim DAC, input-referred
    parameter real trim_weight0    = 140.4e-6;
    parameter real trim_weight1    = 280.7e-6;
    parameter real trim_weight2    = 561.3e-6;
    parameter real trim_weight3    = 1.122e-3;
    parameter real trim_weight4    = 2.243e-3;
    parameter real trim_weight5    = 4.483e-3;
    parameter real trim_white      = 1.488e-18 from [0:inf);
    parameter real trim_flicker    = 600.6e-18 from [0:inf);
    parameter real trim_exponent   = 1.145     from (0:inf);
    parameter real logic_width     = 0.05      from (0:inf);

    // stage 2
    parameter real gm2             = 1.214e-3  from (0:inf);
    parameter real go2             = 9.080e-9  from (0:inf);
    parameter real co2             = 18.37e-12 from (0:inf);
    parameter real mirror_pole2    = 1.647e6   from (0:inf);
    parameter real rf2             = 2.512e6   from (0:inf);
    parameter real rg2             = 78.48e3   from (0:inf);
    parameter real cf2             = 94.03e-15 from [0:inf);
    parameter real cin2            = 66.46e-15 from [0:inf);
    parameter real offset2         = 21.84e-6;
    parameter real headroom2_high  = 116.1e-3;
    parameter real headroom2_low   = 80.41e-3;
    parameter real swing2_low      = -588.0e-3;
    parameter real swing2_high     = 718.3e-3;
    parameter real swing2_g2       = -1.080e-9;
    parameter real swing2_g3       = 400.2e-12;
    parameter real swing2_g4       = 3.989e-9;
    parameter real swing2_g5       = 6.614e-9;
    parameter real swing2_c2       = 331.8e-15;
    parameter real swing2_c3       = -195.6e-15;
    parameter real rail2_high_current = 2.292e-9 from [0:inf);
    parameter real rail2_high_width   = 107.4e-3 from (0:inf);
    parameter real rail2_low_current  = 113.1e-12 from [0:inf);
    parameter real rail2_low_width    = 97.27e-3 from (0:inf);
    parameter real noise2_white    = 1.422e-15 from [0:inf);
    parameter real noise2_flicker  = 2.260e-12 from [0:inf);
    parameter real noise2_exponent = 1.116     from (0:inf);

    // output limits
    parameter real limit_gain      = 100       from (0:inf);
    parameter real limit_knee      = 0.01      from (0:inf);

    real supply, awake, code_offset, vd1, vd2, swing1, swing2;

    // ------------------------------------------------------------------------
    // Functions
    // ------------------------------------------------------------------------

    // Polynomial in the swing, continued along its tangent outside the
    // range it was fitted over, so a railed output never runs into the
    // polynomial's steep high-order terms.
    analog function real bend;
        input v, low, high, a2, a3, a4, a5;
        real v, low, high, a2, a3, a4, a5, nearest;
        begin
            nearest = v;
            if (v > high)
                nearest = high;
            if (v < low)
                nearest = low;
            bend = a2 * pow(nearest, 2) + a3 * pow(nearest, 3) + a4 * pow(nearest, 4) + a5 * pow(nearest, 5)
                 + (2 * a2 * nearest + 3 * a3 * pow(nearest, 2) + 4 * a4 * pow(nearest, 3) + 5 * a5 * pow(nearest, 4)) * (v - nearest);
        end
    endfunction

    // Current past a polynomial edge as the output nears a rail,
    // I (e^x - 1 - x) with x the distance over the width. It starts with
    // zero value and slope at the edge, and runs on linearly above x = 30.
    analog function real rail;
        input beyond, current, width;
        real beyond, current, width, x;
        begin
            x = beyond / width;
            if (x <= 0)
                rail = 0;
            else if (x > 30)
                rail = current * (exp(30) * (x - 29) - 1 - x);
            else
                rail = current * (exp(x) - 1 - x);
        end
    endfunction

    // smooth ln(1 + e^x), linear above 30
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 30)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // current that holds a swing between its limits
    analog function real clamp;
        input v, low, high, conductance, knee;
        real v, low, high, conductance, knee;
        begin
            clamp = conductance * knee * (softplus((v - high) / knee) - softplus((low - v) / knee));
        end
    endfunction

    // trim pin as a logic level against vdd/2
    analog function real level;
        input pin, threshold, width;
        real pin, threshold, width;
        begin
            level = 0.5 * (1 + tanh((pin - threshold) / width));
        end
    endfunction

    analog begin

        // --------------------------------------------------------------------
        // Supply and reference
        // --------------------------------------------------------------------

        // The current fades out below supply_knee, so a supply ramped from
        // zero never meets a current source at 0 V.
        // awake is 1 with pd low and 0 with pd high. Power-down stops the
        // stages' currents and holds ref at vss, so out follows it down
        // through the feedback resistors. The bias start-up is not modelled:
        // the model wakes as fast as its reference and stages settle.
        supply = V(vdd, vss);
        awake = 1 - level(V(pd, vss), 0.5 * supply, logic_width);
        I(vdd, vss) <+ (awake * supply_current + (1 - awake) * pd_current) * tanh(supply / supply_knee);

        V(mid, vss) <+ awake * (0.5 * supply + ref_offset);
        V(mid, ref) <+ (awake * ref_resistance + (1 - awake) * pd_resistance) * I(mid, ref)
                       + ddt(ref_inductance * I(mid, ref));

        // --------------------------------------------------------------------
        // Input noise and trim
        // --------------------------------------------------------------------

        // Each noise node has 1 ohm to vss, so its voltage density in V2/Hz
        // equals the current density set here.
        I(noise1, vss) <+ V(noise1, vss);
        I(noise1, vss) <+ white_noise(noise1_white, "stage1");
        I(noise1, vss) <+ flicker_noise(noise1_flicker, noise1_exponent, "stage1");
        I(noise_trim, vss) <+ V(noise_trim, vss);
        I(noise_trim, vss) <+ white_noise(trim_white, "trim");
        I(noise_trim, vss) <+ flicker_noise(trim_flicker, trim_exponent, "trim");
        I(noise2, vss) <+ V(noise2, vss);
        I(noise2, vss) <+ white_noise(noise2_white, "stage2");
        I(noise2, vss) <+ flicker_noise(noise2_flicker, noise2_exponent, "stage2");

        code_offset = trim_weight0 * level(V(trim0, vss), 0.5 * supply, logic_width)
                    + trim_weight1 * level(V(trim1, vss), 0.5 * supply, logic_width)
                    + trim_weight2 * level(V(trim2, vss), 0.5 * supply, logic_width)
                    + trim_weight3 * level(V(trim3, vss), 0.5 * supply, logic_width)
                    + trim_weight4 * level(V(trim4, vss), 0.5 * supply, logic_width)
                    + trim_weight5 * level(V(trim5, vss), 0.5 * supply, logic_width);

        // --------------------------------------------------------------------
        // Stage 1
        // --------------------------------------------------------------------

        vd1 = V(inp, inn1) + offset1 + code_offset + V(noise1, vss) + V(noise_trim, vss);
        I(mirror1, vss) <+ V(mirror1, vss) - vd1;
        I(mirror1, vss) <+ ddt(V(mirror1, vss)) / (`M_TWO_PI * mirror_pole1);

        // The OTA's output currents return to vss, not ref, so the reference
        // carries only the gain-resistor currents, as in the channel.
        swing1 = V(out1, ref);
        I(out1, vss) <+ -awake * gm1 * V(mirror1, vss);
        I(out1, vss) <+ go1 * swing1 + bend(swing1, swing1_low, swing1_high, swing1_g2, swing1_g3, swing1_g4, swing1_g5);
        I(out1, vss) <+ ddt(co1 * swing1 + bend(swing1, swing1_low, swing1_high, swing1_c2, swing1_c3, 0, 0));
        I(out1, vss) <+ awake * clamp(V(out1, vss), headroom1_low, supply - headroom1_high, limit_gain * gm1, limit_knee);

        I(out1, inn1) <+ V(out1, inn1) / rf1 + ddt(cf1 * V(out1, inn1));
        I(inn1, ref) <+ V(inn1, ref) / rg1 + ddt(cin1 * V(inn1, ref));

        // --------------------------------------------------------------------
        // Stage 2
        // --------------------------------------------------------------------

        vd2 = V(out1, inn2) + offset2 + V(noise2, vss);
        I(mirror2, vss) <+ V(mirror2, vss) - vd2;
        I(mirror2, vss) <+ ddt(V(mirror2, vss)) / (`M_TWO_PI * mirror_pole2);

        swing2 = V(out, ref);
        I(out, vss) <+ -awake * gm2 * V(mirror2, vss);
        I(out, vss) <+ go2 * swing2 + bend(swing2, swing2_low, swing2_high, swing2_g2, swing2_g3, swing2_g4, swing2_g5);
        I(out, vss) <+ awake * (rail(swing2 - swing2_high, rail2_high_current, rail2_high_width)
                              - rail(swing2_low - swing2, rail2_low_current, rail2_low_width));
        I(out, vss) <+ ddt(co2 * swing2 + bend(swing2, swing2_low, swing2_high, swing2_c2, swing2_c3, 0, 0));
        I(out, vss) <+ awake * clamp(V(out, vss), headroom2_low, supply - headroom2_high, limit_gain * gm2, limit_knee);

        I(out, inn2) <+ V(out, inn2) / rf2 + ddt(cf2 * V(out, inn2));
        I(inn2, ref) <+ V(inn2, ref) / rg2 + ddt(cin2 * V(inn2, ref));
    end
endmodule
