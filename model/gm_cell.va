// gm_cell: the transconductor as its equations, with parameters fitted per corner (nepta.model)

`include "constants.vams"
`include "disciplines.vams"

module gm_cell_va(inp, inn, outp, outn, dp, dn, vcm, cmc, cmfb, ib, rng, rng_b, vdd, vss);
    inout inp, inn, outp, outn, dp, dn, vcm, cmc, cmfb, ib, rng, rng_b, vdd, vss;
    electrical inp, inn, outp, outn, dp, dn, vcm, cmc, cmfb, ib, rng, rng_b, vdd, vss;

    // Gate nodes of the output units, as source-gate voltages: gp follows dp (units to outn),
    // gn follows dn (units to outp).
    electrical gp, gn;

    // bias pin: i_bias = ib_ref exp((V(ib) - vib_ref) / vib_slope)
    parameter real ib_ref = 10e-6 from (0:inf);
    parameter real vib_ref = 0.64;
    parameter real vib_slope = 0.06 from (0:inf);

    // Every bias-dependent quantity follows a law in x = ln(i_bias / ib_ref):
    // q = q_ref exp(q_slope x + q_bend x^2).

    // differential transconductance of the low range, gm_eq = M gm1 / 2 with M = 1
    parameter real gm_ref = 190e-6 from (0:inf);
    parameter real gm_slope = 0.5;
    parameter real gm_bend = 0;
    // mirror gain of the high range
    parameter real mirror_hi = 4 from (0:inf);

    // quiescent drain current of each input device
    parameter real iq_ref = 40e-6 from (0:inf);
    parameter real iq_slope = 1;
    parameter real iq_bend = 0;
    // the pair's large-signal law: differential drain current = i_lim tanh(gm1 vid / i_lim)
    parameter real ilim_ref = 60e-6 from (0:inf);
    parameter real ilim_slope = 1;
    parameter real ilim_bend = 0;
    // input capacitance of each side, differential drive
    parameter real cin_ref = 230e-15 from (0:inf);
    parameter real cin_slope = 0;
    parameter real cin_bend = 0;

    // mirror diode: conductance and source-gate voltage at the bias point
    parameter real gd_ref = 270e-6 from (0:inf);
    parameter real gd_slope = 0.6;
    parameter real gd_bend = 0;
    parameter real vsg_ref = 0.7;
    parameter real vsg_slope = 0.1;
    parameter real vsg_bend = 0;
    // mirror delay of each range, the sum of its two equal poles
    parameter real tau_lo_ref = 0.7e-9 from (0:inf);
    parameter real tau_lo_slope = -0.4;
    parameter real tau_lo_bend = 0;
    parameter real tau_hi_ref = 1.4e-9 from (0:inf);
    parameter real tau_hi_slope = -0.4;
    parameter real tau_hi_bend = 0;

    // output conductance and capacitance of each range
    parameter real go_lo_ref = 0.6e-6 from (0:inf);
    parameter real go_lo_slope = 1;
    parameter real go_lo_bend = 0;
    parameter real go_hi_ref = 2.4e-6 from (0:inf);
    parameter real go_hi_slope = 1;
    parameter real go_hi_bend = 0;
    parameter real co_lo_ref = 170e-15 from (0:inf);
    parameter real co_lo_slope = 0;
    parameter real co_lo_bend = 0;
    parameter real co_hi_ref = 170e-15 from (0:inf);
    parameter real co_hi_slope = 0;
    parameter real co_hi_bend = 0;

    // common-mode loop: sense transconductance into cmfb, the cmc diode, the sinks' copy ratio
    parameter real gcm_ref = 40e-6 from (0:inf);
    parameter real gcm_slope = 0.6;
    parameter real gcm_bend = 0;
    parameter real gc_ref = 200e-6 from (0:inf);
    parameter real gc_slope = 0.6;
    parameter real gc_bend = 0;
    parameter real vc_ref = 0.76;
    parameter real vc_slope = 0.08;
    parameter real vc_bend = 0;
    parameter real cc_lo = 70e-15 from [0:inf);
    parameter real cc_hi = 270e-15 from [0:inf);
    parameter real sink_ratio = 2 from (0:inf);

    // range pins: a logic swing, read over this width
    parameter real v_logic = 0.1 from (0:inf);

    real x, i_bias, w, m, gm1, i_q, i_lim, i_pair, c_in, g_d, v_sg, tau, c_d, g_o, c_o;
    real g_cm, g_c, v_c, c_c, i_c, v_ocm;

    analog function real law;
        input ref, slope, bend, u;
        real ref, slope, bend, u;
        law = ref * exp(slope * u + bend * u * u);
    endfunction

    // Every capacitance is written as a charge, ddt(c V). Written as c ddt(V), with c following
    // the range and bias pins, the model biquad's transient took picosecond steps from its start
    // and stopped with "Timestep too small".
    analog begin
        // bias
        i_bias = ib_ref * limexp((V(ib, vss) - vib_ref) / vib_slope);
        I(ib, vss) <+ i_bias;
        // The laws are fitted from 0.5 to 2 times ib_ref, so they are held beyond 0.13 to 7.4
        // times, where a start-up or a Newton step can take the pin.
        x = min(max((V(ib, vss) - vib_ref) / vib_slope, -2), 2);

        // range: M = 1 in the low range, mirror_hi in the high range
        w = 0.5 * (1 + tanh(V(rng, rng_b) / v_logic));
        m = 1 + (mirror_hi - 1) * w;

        // input pair
        gm1 = 2 * law(gm_ref, gm_slope, gm_bend, x);
        i_q = law(iq_ref, iq_slope, iq_bend, x);
        i_lim = law(ilim_ref, ilim_slope, ilim_bend, x);
        i_pair = i_lim * tanh(gm1 * V(inp, inn) / i_lim);
        I(dp, vss) <+ i_q + i_pair / 2;
        I(dn, vss) <+ i_q - i_pair / 2;
        c_in = law(cin_ref, cin_slope, cin_bend, x);
        I(inp, vss) <+ ddt(c_in * V(inp, vss));
        I(inn, vss) <+ ddt(c_in * V(inn, vss));

        // mirror diodes, linear about their bias point
        g_d = law(gd_ref, gd_slope, gd_bend, x);
        v_sg = law(vsg_ref, vsg_slope, vsg_bend, x);
        tau = law(tau_lo_ref, tau_lo_slope, tau_lo_bend, x) * (1 - w)
            + law(tau_hi_ref, tau_hi_slope, tau_hi_bend, x) * w;
        c_d = g_d * tau / 2;
        I(vdd, dp) <+ i_q + g_d * (V(vdd, dp) - v_sg) + ddt(c_d * V(vdd, dp));
        I(vdd, dn) <+ i_q + g_d * (V(vdd, dn) - v_sg) + ddt(c_d * V(vdd, dn));

        // mirror pole: the units' gates follow the diode through a node of the same conductance
        // and capacitance. The cascoded mirror's phase grows almost linearly up to 50 MHz, which
        // two equal poles follow better than one: at 20 MHz in the high range they lose 0.8% of
        // the gain where the transistors lose 0.7%, and one pole of the same phase loses 1.6%.
        I(gp, vss) <+ g_d * (V(gp, vss) - V(vdd, dp)) + ddt(c_d * V(gp, vss));
        I(gn, vss) <+ g_d * (V(gn, vss) - V(vdd, dn)) + ddt(c_d * V(gn, vss));

        // output mirrors, M units each a copy of the diode (dp drives outn)
        I(vdd, outn) <+ m * (i_q + g_d * (V(gp, vss) - v_sg));
        I(vdd, outp) <+ m * (i_q + g_d * (V(gn, vss) - v_sg));

        // output conductance and capacitance
        g_o = law(go_lo_ref, go_lo_slope, go_lo_bend, x) * (1 - w)
            + law(go_hi_ref, go_hi_slope, go_hi_bend, x) * w;
        c_o = law(co_lo_ref, co_lo_slope, co_lo_bend, x) * (1 - w)
            + law(co_hi_ref, co_hi_slope, co_hi_bend, x) * w;
        I(outp, vss) <+ g_o * V(outp, vcm) + ddt(c_o * V(outp, vss));
        I(outn, vss) <+ g_o * V(outn, vcm) + ddt(c_o * V(outn, vss));

        // common-mode loop: the sense current leaves at cmfb, the biquad joins cmfb to cmc, and
        // the cmc diode sets the sinks
        g_cm = law(gcm_ref, gcm_slope, gcm_bend, x);
        g_c = law(gc_ref, gc_slope, gc_bend, x);
        v_c = law(vc_ref, vc_slope, vc_bend, x);
        c_c = cc_lo * (1 - w) + cc_hi * w;
        v_ocm = (V(outp, vss) + V(outn, vss)) / 2;
        I(vdd, cmfb) <+ i_q / sink_ratio + g_cm * (v_ocm - V(vcm, vss));
        i_c = i_q / sink_ratio + g_c * (V(cmc, vss) - v_c);
        I(cmc, vss) <+ i_c + ddt(c_c * V(cmc, vss));
        I(outp, vss) <+ m * sink_ratio * i_c;
        I(outn, vss) <+ m * sink_ratio * i_c;
    end
endmodule
