// Zaro behavioural model: the unity-gain buffer's op amp, continuous-time only
`include "constants.vams"
`include "disciplines.vams"

module zaro(vdd, vss, inp, inn, out);
    inout vdd, vss, inp, inn, out;
    electrical vdd, vss, inp, inn, out;
    electrical x, y, m, onset;

    // Every parameter comes from the model bench (python3 -m zaro.model) at one corner,
    // with the sampling capacitor and its switch as the load.

    // open loop: loop-gain response at mid-rail
    parameter real a0 = 3e4 from (1:inf);            // V/V, DC gain
    parameter real fp1 = 300 from (0:inf);           // Hz, dominant pole
    parameter real fp2 = 50e6 from (0:inf);          // Hz, second pole
    parameter real fz = 1e12 exclude 0;              // Hz, zero, negative in the right half-plane

    // offset against common mode: unity-gain sweep, eleven equal steps from vcm_lo to vcm_hi
    parameter real vcm_lo = 0.15;                    // V above vss
    parameter real vcm_hi = 1.65;                    // V above vss
    parameter real vos0 = 0;                         // V, input offset at each point
    parameter real vos1 = 0;
    parameter real vos2 = 0;
    parameter real vos3 = 0;
    parameter real vos4 = 0;
    parameter real vos5 = 0;
    parameter real vos6 = 0;
    parameter real vos7 = 0;
    parameter real vos8 = 0;
    parameter real vos9 = 0;
    parameter real vos10 = 0;

    // slew limit against the level of inn: full-range step, seven equal steps from vcm_lo to vcm_hi
    parameter real srr0 = 5e6 from (0:inf);          // V/s, rising output
    parameter real srr1 = 5e6 from (0:inf);
    parameter real srr2 = 5e6 from (0:inf);
    parameter real srr3 = 5e6 from (0:inf);
    parameter real srr4 = 5e6 from (0:inf);
    parameter real srr5 = 5e6 from (0:inf);
    parameter real srr6 = 5e6 from (0:inf);
    parameter real srf0 = 5e6 from (0:inf);          // V/s, falling output
    parameter real srf1 = 5e6 from (0:inf);
    parameter real srf2 = 5e6 from (0:inf);
    parameter real srf3 = 5e6 from (0:inf);
    parameter real srf4 = 5e6 from (0:inf);
    parameter real srf5 = 5e6 from (0:inf);
    parameter real srf6 = 5e6 from (0:inf);

    // slew onset: both fit steps, the model run against the transistors' edges while they slew
    parameter real j_onset = 0 from [0:inf);         // share of the mean slew current that a slew's start adds and its end takes back
    parameter real tau_onset = 10e-9 from (0:inf);   // s, time constant of that kick

    // slew recovery: two full-range steps, the model run against the transistors' settling,
    // each direction at two distances of the output from the rail it approaches
    parameter real room_a = 0.35 from (0:inf);       // V, first distance from the rail
    parameter real room_b = 0.6 from (0:inf);        // V, second distance
    parameter real k_rise_a = 0 from [0:inf);        // share of the slew current held after a rising slew
    parameter real k_rise_b = 0 from [0:inf);
    parameter real k_fall_a = 0 from [0:inf);        // share held after a falling slew
    parameter real k_fall_b = 0 from [0:inf);
    parameter real tau_rise_a = 20e-9 from (0:inf);  // s, time constant of that memory after a rising slew
    parameter real tau_rise_b = 20e-9 from (0:inf);
    parameter real tau_fall_a = 20e-9 from (0:inf);  // s, after a falling slew
    parameter real tau_fall_b = 20e-9 from (0:inf);

    // output swing: unity-gain sweep of the input from rail to rail
    parameter real swing_lo = 0.05 from [0:inf);     // V, lowest output above vss
    parameter real swing_hi = 0.05 from [0:inf);     // V, highest output below vdd

    // currents: common-mode sweep at mid-rail
    parameter real iq = 300e-6 from [0:inf);         // A, quiescent supply current
    parameter real iin = 0;                          // A, input current into each input
    parameter real cin = 0 from [0:inf);             // F, input capacitance of each input

    // model constants, not fitted
    parameter real rout = 1 from (0:inf);            // ohm, output resistance, small so that the fitted poles hold
    parameter real cscale = 1e-9;                    // F, integrator capacitance, sets the internal current scale
    parameter real vsoft = 1e-3 from (0:inf);        // V, knee width of the swing limit
    parameter real isoft = 1e-7 from (0:inf);        // A, knee width of the supply split

    // piecewise-linear interpolation on an equal grid
    analog function real hat;
        input u;
        real u;
        hat = max(0.0, 1.0 - abs(u));
    endfunction

    analog function real softplus;
        input a, width;
        real a, width;
        if (a > 40 * width)
            softplus = a;
        else
            softplus = width * ln(1 + exp(a / width));
    endfunction

    real vmid, vcm, u_os, u_sr, vos, sr_rise, sr_fall;
    real gm, r1, drive, i_rise, i_fall, i_limit, limited, between, held, tau_memory, saturation, kick, i1;
    real x_lo, x_hi, tau2, tauz, i_out;

    analog begin
        vmid = (V(vdd) + V(vss)) / 2;

        // offset table, on the common mode
        vcm = (V(inp) + V(inn)) / 2 - V(vss);
        u_os = min(max((vcm - vcm_lo) / (vcm_hi - vcm_lo) * 10, 0), 10);
        vos = vos0 * hat(u_os) + vos1 * hat(u_os - 1) + vos2 * hat(u_os - 2)
            + vos3 * hat(u_os - 3) + vos4 * hat(u_os - 4) + vos5 * hat(u_os - 5)
            + vos6 * hat(u_os - 6) + vos7 * hat(u_os - 7) + vos8 * hat(u_os - 8)
            + vos9 * hat(u_os - 9) + vos10 * hat(u_os - 10);

        // slew tables, on the feedback input
        u_sr = min(max((V(inn) - V(vss) - vcm_lo) / (vcm_hi - vcm_lo) * 6, 0), 6);
        sr_rise = srr0 * hat(u_sr) + srr1 * hat(u_sr - 1) + srr2 * hat(u_sr - 2)
                + srr3 * hat(u_sr - 3) + srr4 * hat(u_sr - 4) + srr5 * hat(u_sr - 5)
                + srr6 * hat(u_sr - 6);
        sr_fall = srf0 * hat(u_sr) + srf1 * hat(u_sr - 1) + srf2 * hat(u_sr - 2)
                + srf3 * hat(u_sr - 3) + srf4 * hat(u_sr - 4) + srf5 * hat(u_sr - 5)
                + srf6 * hat(u_sr - 6);

        // input stage: transconductance limited to the slew current of each direction
        gm = `M_TWO_PI * a0 * fp1 * cscale;
        r1 = a0 / gm;
        drive = gm * (V(inp) - V(inn) + vos);
        i_rise = sr_rise * cscale;
        i_fall = sr_fall * cscale;
        i_limit = drive > 0 ? i_rise : i_fall;

        // How far the stage is driven into its limit. The ninth power is near 1 in slew and
        // near 0 in small signal, so the two memories below leave the fitted poles alone.
        limited = tanh(drive / i_limit);
        saturation = limited * limited * limited * limited * limited * limited * limited
                * limited * limited;

        // Slew recovery: after a slew the stage goes on delivering k of its limit while the
        // memory m decays, as the summing stage's boosters come back from their rails.
        // k and its time constant follow the output's distance from the rail it approaches.
        if (V(m) > 0) begin
            between = min(max((V(vdd) - V(inn) - room_a) / (room_b - room_a), 0), 1);
            held = (k_rise_a + (k_rise_b - k_rise_a) * between) * i_rise * V(m);
            tau_memory = tau_rise_a + (tau_rise_b - tau_rise_a) * between;
        end else begin
            between = min(max((V(inn) - V(vss) - room_a) / (room_b - room_a), 0), 1);
            held = (k_fall_a + (k_fall_b - k_fall_a) * between) * i_fall * V(m);
            tau_memory = tau_fall_a + (tau_fall_b - tau_fall_a) * between;
        end
        I(m) <+ V(m) - saturation + tau_memory * ddt(V(m));

        if (drive + held > 0)
            i1 = i_rise * tanh((drive + held) / i_rise);
        else
            i1 = i_fall * tanh((drive + held) / i_fall);

        // Slew onset: as the stage enters or leaves its limit, a kick of current decays with
        // tau_onset, while the summing stage's internal nodes move to their slewing levels
        // and back.
        I(onset) <+ V(onset) - saturation + tau_onset * ddt(V(onset));
        kick = j_onset * (i_rise + i_fall) / 2 * (saturation - V(onset));
        i1 = i1 + kick;

        // dominant pole: x is the output's distance from mid-rail, held inside the swing
        x_lo = V(vss) + swing_lo - vmid;
        x_hi = V(vdd) - swing_hi - vmid;
        I(x) <+ -i1 + V(x) / r1 + cscale * ddt(V(x));
        I(x) <+ (i_rise + i_fall) / vsoft
                * (softplus(V(x) - x_hi, vsoft) - softplus(x_lo - V(x), vsoft));

        // second pole and zero: y (1 + s tau2) = x (1 + s tauz)
        tau2 = 1 / (`M_TWO_PI * fp2);
        tauz = 1 / (`M_TWO_PI * fz);
        I(y) <+ V(y) - V(x) + tau2 * ddt(V(y)) - tauz * ddt(V(x));

        // output, with the load current drawn from the rail that supplies it
        i_out = (vmid + V(y) - V(out)) / rout;
        I(vdd, out) <+ softplus(i_out, isoft);
        I(out, vss) <+ softplus(-i_out, isoft);

        // supply and inputs
        I(vdd, vss) <+ iq;
        I(inp, vss) <+ iin + cin * ddt(V(inp));
        I(inn, vss) <+ iin + cin * ddt(V(inn));
    end
endmodule
