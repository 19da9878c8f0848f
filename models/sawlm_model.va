// sawlm behavioural model: the driver from in to out, with its code pins
//
// Each stage is a static transfer followed by its small-signal response. The parameters are
// fitted by the model testbench (benches/model.py) from block simulations at
// one corner, and are valid at that corner only. Every polynomial is evaluated
// on its input held softly to the range it was fitted over.

`include "constants.vams"
`include "disciplines.vams"

module sawlm_model(in, out, term2, term1, term0, alpha2, alpha1, alpha0,
                   beta2, beta1, beta0, pga3, pga2, pga1, pga0, vdd, vss);
    inout in, out, vdd, vss;
    input term2, term1, term0, alpha2, alpha1, alpha0, beta2, beta1, beta0;
    input pga3, pga2, pga1, pga0;
    electrical in, out, term2, term1, term0, alpha2, alpha1, alpha0;
    electrical beta2, beta1, beta0, pga3, pga2, pga1, pga0, vdd, vss;
    electrical sig_lp, sig_boost, sig, sig_state, sig_rate, coupled, pd, pd_state, pd_rate, pga_lp, sense;

    // termination: current into in, a cubic in (V(in) - in_ref_v),
    // the fixed part plus one term per code bit
    (* units="V" *) parameter real in_ref_v = 0.6;
    (* units="V" *) parameter real in_range_v = 0.25 from (0:inf);
    (* units="F" *) parameter real in_c_f = 0.0 from [0:inf);
    (* units="A" *) parameter real term_c0_a = 0.0;
    (* units="A/V" *) parameter real term_c1_a_v = 0.02;
    (* units="A/V^2" *) parameter real term_c2_a_v2 = 0.0;
    (* units="A/V^3" *) parameter real term_c3_a_v3 = 0.0;
    (* units="A" *) parameter real term_bit0_c0_a = 0.0;
    (* units="A/V" *) parameter real term_bit0_c1_a_v = 0.0;
    (* units="A/V^2" *) parameter real term_bit0_c2_a_v2 = 0.0;
    (* units="A/V^3" *) parameter real term_bit0_c3_a_v3 = 0.0;
    (* units="A" *) parameter real term_bit1_c0_a = 0.0;
    (* units="A/V" *) parameter real term_bit1_c1_a_v = 0.0;
    (* units="A/V^2" *) parameter real term_bit1_c2_a_v2 = 0.0;
    (* units="A/V^3" *) parameter real term_bit1_c3_a_v3 = 0.0;
    (* units="A" *) parameter real term_bit2_c0_a = 0.0;
    (* units="A/V" *) parameter real term_bit2_c1_a_v = 0.0;
    (* units="A/V^2" *) parameter real term_bit2_c2_a_v2 = 0.0;
    (* units="A/V^3" *) parameter real term_bit2_c3_a_v3 = 0.0;

    // SIGBUF: V(sig) in volts, a quintic in V(in) less its low-pass
    (* units="V" *) parameter real sigbuf_c0_v = 0.6;
    (* units="V/V" *) parameter real sigbuf_c1_v_v = -1.0;
    (* units="1/V" *) parameter real sigbuf_c2_1_v = 0.0;
    (* units="1/V^2" *) parameter real sigbuf_c3_1_v2 = 0.0;
    (* units="1/V^3" *) parameter real sigbuf_c4_1_v3 = 0.0;
    (* units="1/V^4" *) parameter real sigbuf_c5_1_v4 = 0.0;
    // its driver gates are coupled from in, so it sees V(in) less its low-pass
    (* units="s" *) parameter real sigbuf_coupling_tau_s = 1e-7 from (0:inf);
    // its load PMOS's gate is coupled too, so below 1 / (2 pi boost_tau_s) that PMOS lets go of
    // the signal and the swing about sigbuf_c0_v rises by the factor (1 + boost)
    parameter real sigbuf_boost = 0.0 from (-1:inf);
    (* units="s" *) parameter real sigbuf_boost_tau_s = 1e-7 from (0:inf);
    // its response, (1 + zero s) / (1 + pole_sum s + pole_product s^2)
    (* units="s" *) parameter real sigbuf_zero_s = 0.0;
    (* units="s" *) parameter real sigbuf_pole_sum_s = 1e-11 from (0:inf);
    (* units="s^2" *) parameter real sigbuf_pole_product_s2 = 1e-23 from [0:inf);

    // PDBUF coupling: the gates follow V(sig) through a high-pass
    (* units="s" *) parameter real coupling_tau_s = 1e-7 from (0:inf);
    (* units="V" *) parameter real coupled_range_v = 0.3 from (0:inf);

    // PDBUF: V(pd) in volts, a quintic in the coupled swing, given at the
    // alpha and beta codes 0, 4 and 7 and interpolated in both codes
    (* units="V" *) parameter real pdbuf_a0_b0_c0_v = 0.6;
    (* units="V/V" *) parameter real pdbuf_a0_b0_c1_v_v = -1.0;
    (* units="1/V" *) parameter real pdbuf_a0_b0_c2_1_v = 0.0;
    (* units="1/V^2" *) parameter real pdbuf_a0_b0_c3_1_v2 = 0.0;
    (* units="1/V^3" *) parameter real pdbuf_a0_b0_c4_1_v3 = 0.0;
    (* units="1/V^4" *) parameter real pdbuf_a0_b0_c5_1_v4 = 0.0;
    (* units="V" *) parameter real pdbuf_a0_b4_c0_v = 0.6;
    (* units="V/V" *) parameter real pdbuf_a0_b4_c1_v_v = -1.0;
    (* units="1/V" *) parameter real pdbuf_a0_b4_c2_1_v = 0.0;
    (* units="1/V^2" *) parameter real pdbuf_a0_b4_c3_1_v2 = 0.0;
    (* units="1/V^3" *) parameter real pdbuf_a0_b4_c4_1_v3 = 0.0;
    (* units="1/V^4" *) parameter real pdbuf_a0_b4_c5_1_v4 = 0.0;
    (* units="V" *) parameter real pdbuf_a0_b7_c0_v = 0.6;
    (* units="V/V" *) parameter real pdbuf_a0_b7_c1_v_v = -1.0;
    (* units="1/V" *) parameter real pdbuf_a0_b7_c2_1_v = 0.0;
    (* units="1/V^2" *) parameter real pdbuf_a0_b7_c3_1_v2 = 0.0;
    (* units="1/V^3" *) parameter real pdbuf_a0_b7_c4_1_v3 = 0.0;
    (* units="1/V^4" *) parameter real pdbuf_a0_b7_c5_1_v4 = 0.0;
    (* units="V" *) parameter real pdbuf_a4_b0_c0_v = 0.6;
    (* units="V/V" *) parameter real pdbuf_a4_b0_c1_v_v = -1.0;
    (* units="1/V" *) parameter real pdbuf_a4_b0_c2_1_v = 0.0;
    (* units="1/V^2" *) parameter real pdbuf_a4_b0_c3_1_v2 = 0.0;
    (* units="1/V^3" *) parameter real pdbuf_a4_b0_c4_1_v3 = 0.0;
    (* units="1/V^4" *) parameter real pdbuf_a4_b0_c5_1_v4 = 0.0;
    (* units="V" *) parameter real pdbuf_a4_b4_c0_v = 0.6;
    (* units="V/V" *) parameter real pdbuf_a4_b4_c1_v_v = -1.0;
    (* units="1/V" *) parameter real pdbuf_a4_b4_c2_1_v = 0.0;
    (* units="1/V^2" *) parameter real pdbuf_a4_b4_c3_1_v2 = 0.0;
    (* units="1/V^3" *) parameter real pdbuf_a4_b4_c4_1_v3 = 0.0;
    (* units="1/V^4" *) parameter real pdbuf_a4_b4_c5_1_v4 = 0.0;
    (* units="V" *) parameter real pdbuf_a4_b7_c0_v = 0.6;
    (* units="V/V" *) parameter real pdbuf_a4_b7_c1_v_v = -1.0;
    (* units="1/V" *) parameter real pdbuf_a4_b7_c2_1_v = 0.0;
    (* units="1/V^2" *) parameter real pdbuf_a4_b7_c3_1_v2 = 0.0;
    (* units="1/V^3" *) parameter real pdbuf_a4_b7_c4_1_v3 = 0.0;
    (* units="1/V^4" *) parameter real pdbuf_a4_b7_c5_1_v4 = 0.0;
    (* units="V" *) parameter real pdbuf_a7_b0_c0_v = 0.6;
    (* units="V/V" *) parameter real pdbuf_a7_b0_c1_v_v = -1.0;
    (* units="1/V" *) parameter real pdbuf_a7_b0_c2_1_v = 0.0;
    (* units="1/V^2" *) parameter real pdbuf_a7_b0_c3_1_v2 = 0.0;
    (* units="1/V^3" *) parameter real pdbuf_a7_b0_c4_1_v3 = 0.0;
    (* units="1/V^4" *) parameter real pdbuf_a7_b0_c5_1_v4 = 0.0;
    (* units="V" *) parameter real pdbuf_a7_b4_c0_v = 0.6;
    (* units="V/V" *) parameter real pdbuf_a7_b4_c1_v_v = -1.0;
    (* units="1/V" *) parameter real pdbuf_a7_b4_c2_1_v = 0.0;
    (* units="1/V^2" *) parameter real pdbuf_a7_b4_c3_1_v2 = 0.0;
    (* units="1/V^3" *) parameter real pdbuf_a7_b4_c4_1_v3 = 0.0;
    (* units="1/V^4" *) parameter real pdbuf_a7_b4_c5_1_v4 = 0.0;
    (* units="V" *) parameter real pdbuf_a7_b7_c0_v = 0.6;
    (* units="V/V" *) parameter real pdbuf_a7_b7_c1_v_v = -1.0;
    (* units="1/V" *) parameter real pdbuf_a7_b7_c2_1_v = 0.0;
    (* units="1/V^2" *) parameter real pdbuf_a7_b7_c3_1_v2 = 0.0;
    (* units="1/V^3" *) parameter real pdbuf_a7_b7_c4_1_v3 = 0.0;
    (* units="1/V^4" *) parameter real pdbuf_a7_b7_c5_1_v4 = 0.0;
    (* units="s" *) parameter real pdbuf_zero_s = 0.0;
    (* units="s" *) parameter real pdbuf_pole_sum_s = 1e-11 from (0:inf);
    (* units="s^2" *) parameter real pdbuf_pole_product_s2 = 1e-23 from [0:inf);

    // PGA: current into out at pga 15, a quintic in the swing of V(pd) about its low-pass
    // (the PMOS gates are coupled) times a quadratic in (V(out) - V(vdd)/2), plus the NMOS
    // gates' share of the low-pass's offset from pga_ref_v (a quadratic in the swing),
    // scaled by the units that the code turns on
    (* units="V" *) parameter real pga_ref_v = 0.6;
    (* units="V" *) parameter real pga_range_v = 0.3 from (0:inf);
    (* units="s" *) parameter real pga_coupling_tau_s = 1e-7 from (0:inf);
    (* units="V" *) parameter real pga_shift_range_v = 0.02 from (0:inf);
    (* units="A/V" *) parameter real pga_shift_c0_a_v = 0.0;
    (* units="A/V^2" *) parameter real pga_shift_c1_a_v2 = 0.0;
    (* units="A/V^3" *) parameter real pga_shift_c2_a_v3 = 0.0;
    (* units="V" *) parameter real out_range_v = 0.3 from (0:inf);
    (* units="A" *) parameter real pga_x0_y0_a = 0.0;
    (* units="A/V" *) parameter real pga_x1_y0_a_v = 0.0;
    (* units="A/V^2" *) parameter real pga_x2_y0_a_v2 = 0.0;
    (* units="A/V^3" *) parameter real pga_x3_y0_a_v3 = 0.0;
    (* units="A/V^4" *) parameter real pga_x4_y0_a_v4 = 0.0;
    (* units="A/V^5" *) parameter real pga_x5_y0_a_v5 = 0.0;
    (* units="A/V" *) parameter real pga_x0_y1_a_v = 0.0;
    (* units="A/V^2" *) parameter real pga_x1_y1_a_v2 = 0.0;
    (* units="A/V^3" *) parameter real pga_x2_y1_a_v3 = 0.0;
    (* units="A/V^4" *) parameter real pga_x3_y1_a_v4 = 0.0;
    (* units="A/V^5" *) parameter real pga_x4_y1_a_v5 = 0.0;
    (* units="A/V^6" *) parameter real pga_x5_y1_a_v6 = 0.0;
    (* units="A/V^2" *) parameter real pga_x0_y2_a_v2 = 0.0;
    (* units="A/V^3" *) parameter real pga_x1_y2_a_v3 = 0.0;
    (* units="A/V^4" *) parameter real pga_x2_y2_a_v4 = 0.0;
    (* units="A/V^5" *) parameter real pga_x3_y2_a_v5 = 0.0;
    (* units="A/V^6" *) parameter real pga_x4_y2_a_v6 = 0.0;
    (* units="A/V^7" *) parameter real pga_x5_y2_a_v7 = 0.0;
    parameter real pga_bit0_units = 1.0 from [0:inf);
    parameter real pga_bit1_units = 2.0 from [0:inf);
    parameter real pga_bit2_units = 4.0 from [0:inf);
    parameter real pga_bit3_units = 8.0 from [0:inf);
    (* units="F" *) parameter real out_c_f = 0.0 from [0:inf);

    // CMFB: current into out against its low-passed sense of out, and its
    // output conductance, which the loop does not see
    (* units="A" *) parameter real cmfb_i_a = 6e-3;
    (* units="A/V" *) parameter real cmfb_g_a_v = 0.5 from [0:inf);
    (* units="A/V" *) parameter real cmfb_g_out_a_v = 0.0;
    (* units="1/V" *) parameter real cmfb_g_out_per_a_1_v = 0.0 from [0:inf);
    (* units="V" *) parameter real cmfb_range_v = 0.02 from (0:inf);
    (* units="s" *) parameter real cmfb_tau_s = 3e-6 from (0:inf);

    // supply current besides the PGA and CMFB output currents
    (* units="A" *) parameter real vdd_i_a = 0.0;

    real x, xin, xsig, xpd, xout, shift, half, vsupply;
    real term_code0, term_code1, term_code2, alpha, beta;
    real pga_on, i_term, v_sig, v_pd, i_pga, i_cmfb;
    real wa0, wa4, wa7, wb0, wb4, wb7;
    real c0, c1, c2, c3, c4, c5;
    real y0, y1, y2;

    // identity within +-range, then bending smoothly to +-2 range
    analog function real held;
        input value, range;
        real value, range, excess;
        begin
            if (abs(value) <= range)
                held = value;
            else begin
                excess = abs(value) - range;
                held = (value > 0 ? 1 : -1) * (range + range * tanh(excess / range));
            end
        end
    endfunction

    analog function real poly5;
        input value, k0, k1, k2, k3, k4, k5;
        real value, k0, k1, k2, k3, k4, k5;
        poly5 = k0 + value * (k1 + value * (k2 + value * (k3 + value * (k4 + value * k5))));
    endfunction

    // quadratic Lagrange weight of grid code `node` (0, 4 or 7) at `code`
    analog function real weight;
        input code, node;
        real code, node;
        begin
            if (node == 0)
                weight = (code - 4) * (code - 7) / 28.0;
            else if (node == 4)
                weight = code * (code - 7) / -12.0;
            else
                weight = code * (code - 4) / 21.0;
        end
    endfunction

    // a value given at the nine pairs of codes 0, 4 and 7, weighted in alpha and beta
    analog function real grid;
        input wa0, wa4, wa7, wb0, wb4, wb7, v00, v04, v07, v40, v44, v47, v70, v74, v77;
        real wa0, wa4, wa7, wb0, wb4, wb7, v00, v04, v07, v40, v44, v47, v70, v74, v77;
        grid = wa0 * (wb0 * v00 + wb4 * v04 + wb7 * v07)
             + wa4 * (wb0 * v40 + wb4 * v44 + wb7 * v47)
             + wa7 * (wb0 * v70 + wb4 * v74 + wb7 * v77);
    endfunction

    `define BIT(pin) (V(pin, vss) > 0.5 * vsupply ? 1.0 : 0.0)
    analog begin
        vsupply = V(vdd, vss);
        half = 0.5 * vsupply;

        // codes
        term_code0 = `BIT(term0);
        term_code1 = `BIT(term1);
        term_code2 = `BIT(term2);
        alpha = 4 * `BIT(alpha2) + 2 * `BIT(alpha1) + `BIT(alpha0);
        beta = 4 * `BIT(beta2) + 2 * `BIT(beta1) + `BIT(beta0);
        pga_on = pga_bit3_units * `BIT(pga3) + pga_bit2_units * `BIT(pga2)
              + pga_bit1_units * `BIT(pga1) + pga_bit0_units * `BIT(pga0);

        // termination
        xin = held(V(in, vss) - in_ref_v, in_range_v);
        i_term = poly5(xin, term_c0_a + term_code0 * term_bit0_c0_a + term_code1 * term_bit1_c0_a + term_code2 * term_bit2_c0_a,
                       term_c1_a_v + term_code0 * term_bit0_c1_a_v + term_code1 * term_bit1_c1_a_v + term_code2 * term_bit2_c1_a_v,
                       term_c2_a_v2 + term_code0 * term_bit0_c2_a_v2 + term_code1 * term_bit1_c2_a_v2 + term_code2 * term_bit2_c2_a_v2,
                       term_c3_a_v3 + term_code0 * term_bit0_c3_a_v3 + term_code1 * term_bit1_c3_a_v3 + term_code2 * term_bit2_c3_a_v3,
                       0.0, 0.0);
        I(in, vss) <+ i_term + in_c_f * ddt(V(in, vss));

        // SIGBUF, its static transfer and response
        I(sig_lp, vss) <+ V(sig_lp, vss) - V(in, vss);
        I(sig_lp, vss) <+ sigbuf_coupling_tau_s * ddt(V(sig_lp, vss));
        xsig = held(V(in, sig_lp), in_range_v);
        v_sig = poly5(xsig, sigbuf_c0_v, sigbuf_c1_v_v, sigbuf_c2_1_v, sigbuf_c3_1_v2, sigbuf_c4_1_v3, sigbuf_c5_1_v4);
        I(sig_boost, vss) <+ V(sig_boost, vss) - (v_sig - sigbuf_c0_v);
        I(sig_boost, vss) <+ sigbuf_boost_tau_s * ddt(V(sig_boost, vss));
        v_sig = v_sig + sigbuf_boost * V(sig_boost, vss);
        // the states are held in volts: V(sig_rate) is pole_sum times the state's slope
        I(sig_state, vss) <+ sigbuf_pole_sum_s * ddt(V(sig_state, vss)) - V(sig_rate, vss);
        I(sig_rate, vss) <+ sigbuf_pole_product_s2 / sigbuf_pole_sum_s * ddt(V(sig_rate, vss))
                           + V(sig_rate, vss) + V(sig_state, vss) - v_sig;
        I(sig, vss) <+ V(sig, vss) - V(sig_state, vss) - sigbuf_zero_s / sigbuf_pole_sum_s * V(sig_rate, vss);

        // PDBUF coupling: V(coupled) is the low-passed V(sig), so the gates see their difference
        I(coupled, vss) <+ V(coupled, vss) - V(sig, vss);
        I(coupled, vss) <+ coupling_tau_s * ddt(V(coupled, vss));
        xpd = held(V(sig, coupled), coupled_range_v);

        // PDBUF, its static transfer at the codes and response
        wa0 = weight(alpha, 0);
        wa4 = weight(alpha, 4);
        wa7 = weight(alpha, 7);
        wb0 = weight(beta, 0);
        wb4 = weight(beta, 4);
        wb7 = weight(beta, 7);
        c0 = grid(wa0, wa4, wa7, wb0, wb4, wb7,
                  pdbuf_a0_b0_c0_v, pdbuf_a0_b4_c0_v, pdbuf_a0_b7_c0_v, pdbuf_a4_b0_c0_v, pdbuf_a4_b4_c0_v, pdbuf_a4_b7_c0_v, pdbuf_a7_b0_c0_v, pdbuf_a7_b4_c0_v, pdbuf_a7_b7_c0_v);
        c1 = grid(wa0, wa4, wa7, wb0, wb4, wb7,
                  pdbuf_a0_b0_c1_v_v, pdbuf_a0_b4_c1_v_v, pdbuf_a0_b7_c1_v_v, pdbuf_a4_b0_c1_v_v, pdbuf_a4_b4_c1_v_v, pdbuf_a4_b7_c1_v_v, pdbuf_a7_b0_c1_v_v, pdbuf_a7_b4_c1_v_v, pdbuf_a7_b7_c1_v_v);
        c2 = grid(wa0, wa4, wa7, wb0, wb4, wb7,
                  pdbuf_a0_b0_c2_1_v, pdbuf_a0_b4_c2_1_v, pdbuf_a0_b7_c2_1_v, pdbuf_a4_b0_c2_1_v, pdbuf_a4_b4_c2_1_v, pdbuf_a4_b7_c2_1_v, pdbuf_a7_b0_c2_1_v, pdbuf_a7_b4_c2_1_v, pdbuf_a7_b7_c2_1_v);
        c3 = grid(wa0, wa4, wa7, wb0, wb4, wb7,
                  pdbuf_a0_b0_c3_1_v2, pdbuf_a0_b4_c3_1_v2, pdbuf_a0_b7_c3_1_v2, pdbuf_a4_b0_c3_1_v2, pdbuf_a4_b4_c3_1_v2, pdbuf_a4_b7_c3_1_v2, pdbuf_a7_b0_c3_1_v2, pdbuf_a7_b4_c3_1_v2, pdbuf_a7_b7_c3_1_v2);
        c4 = grid(wa0, wa4, wa7, wb0, wb4, wb7,
                  pdbuf_a0_b0_c4_1_v3, pdbuf_a0_b4_c4_1_v3, pdbuf_a0_b7_c4_1_v3, pdbuf_a4_b0_c4_1_v3, pdbuf_a4_b4_c4_1_v3, pdbuf_a4_b7_c4_1_v3, pdbuf_a7_b0_c4_1_v3, pdbuf_a7_b4_c4_1_v3, pdbuf_a7_b7_c4_1_v3);
        c5 = grid(wa0, wa4, wa7, wb0, wb4, wb7,
                  pdbuf_a0_b0_c5_1_v4, pdbuf_a0_b4_c5_1_v4, pdbuf_a0_b7_c5_1_v4, pdbuf_a4_b0_c5_1_v4, pdbuf_a4_b4_c5_1_v4, pdbuf_a4_b7_c5_1_v4, pdbuf_a7_b0_c5_1_v4, pdbuf_a7_b4_c5_1_v4, pdbuf_a7_b7_c5_1_v4);
        v_pd = poly5(xpd, c0, c1, c2, c3, c4, c5);
        I(pd_state, vss) <+ pdbuf_pole_sum_s * ddt(V(pd_state, vss)) - V(pd_rate, vss);
        I(pd_rate, vss) <+ pdbuf_pole_product_s2 / pdbuf_pole_sum_s * ddt(V(pd_rate, vss))
                          + V(pd_rate, vss) + V(pd_state, vss) - v_pd;
        I(pd, vss) <+ V(pd, vss) - V(pd_state, vss) - pdbuf_zero_s / pdbuf_pole_sum_s * V(pd_rate, vss);

        // PGA transconductance and output conductance
        I(pga_lp, vss) <+ V(pga_lp, vss) - V(pd, vss);
        I(pga_lp, vss) <+ pga_coupling_tau_s * ddt(V(pga_lp, vss));
        x = held(V(pd, pga_lp), pga_range_v);
        shift = held(V(pga_lp, vss) - pga_ref_v, pga_shift_range_v);
        xout = held(V(out, vss) - half, out_range_v);
        y0 = poly5(x, pga_x0_y0_a, pga_x1_y0_a_v, pga_x2_y0_a_v2, pga_x3_y0_a_v3, pga_x4_y0_a_v4, pga_x5_y0_a_v5);
        y1 = poly5(x, pga_x0_y1_a_v, pga_x1_y1_a_v2, pga_x2_y1_a_v3, pga_x3_y1_a_v4, pga_x4_y1_a_v5, pga_x5_y1_a_v6);
        y2 = poly5(x, pga_x0_y2_a_v2, pga_x1_y2_a_v3, pga_x2_y2_a_v4, pga_x3_y2_a_v5, pga_x4_y2_a_v6, pga_x5_y2_a_v7);
        i_pga = pga_on / 15.0 * (y0 + xout * (y1 + xout * y2)
                + shift * (pga_shift_c0_a_v + x * (pga_shift_c1_a_v2 + x * pga_shift_c2_a_v3)));

        // CMFB mean current, falling as the sensed out rises
        I(sense, vss) <+ V(sense, vss) - V(out, vss);
        I(sense, vss) <+ cmfb_tau_s * ddt(V(sense, vss));
        i_cmfb = cmfb_i_a - cmfb_g_a_v * held(V(sense, vss) - half, cmfb_range_v);
        i_cmfb = i_cmfb - (cmfb_g_out_a_v + cmfb_g_out_per_a_1_v * i_cmfb) * (V(out, vss) - V(sense, vss));

        I(vdd, out) <+ i_pga + i_cmfb;
        I(out, vss) <+ out_c_f * ddt(V(out, vss));
        I(vdd, vss) <+ vdd_i_a;
    end
endmodule
