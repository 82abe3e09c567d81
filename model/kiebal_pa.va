// KIEBAL power amplifier: Pout and supply currents from the lattice balun and Class E stage equations

`include "disciplines.vams"
`include "constants.vams"

module kiebal_pa(rfin_p, rfin_n, en1, en2, rfout, vddpa, vddd, vss);
    inout rfin_p, rfin_n, en1, en2, rfout, vddpa, vddd, vss;
    electrical rfin_p, rfin_n, en1, en2, rfout, vddpa, vddd, vss;

    // carrier filter and drive envelope
    electrical bp_x, bp_y, env;

    // carrier and load
    parameter real f0 = 2.45e9 from (0:inf);
    parameter real r_l = 50 from (0:inf);

    // lattice branches at f0: series coil with its DC block, series capacitor
    parameter real z_l_re = 0 from [0:inf);
    parameter real z_l_im = 75 from (0:inf);
    parameter real z_c_re = 0 from [0:inf);
    parameter real z_c_im = -75 from (-inf:0);

    // DC path: header and wiring, and each drain's feed coil
    parameter real r_sup = 0.5 from [0:inf);
    parameter real r_sup_tc = 1.5;
    parameter real r_dc_a = 0.9 from [0:inf);
    parameter real r_dc_b = 0.4 from [0:inf);

    // stack on-resistance and output capacitance
    parameter real ron = 1.0 from (0:inf);
    parameter real ron_tc = 1.5;
    parameter real c_out = 1.5e-12 from [0:inf);
    parameter real tnom_c = 27;
    parameter real vnom = 1.2 from (0:inf);

    // driver charge per cycle, per driver and volt of VDDD
    parameter real c_drv = 10e-12 from [0:inf);

    // stage waveform factors, drains A and B, one and two sections on
    parameter real kappa_a1 = 1.0 from (0:inf);
    parameter real kappa_b1 = 1.0 from (0:inf);
    parameter real kappa_a2 = 1.0 from (0:inf);
    parameter real kappa_b2 = 1.0 from (0:inf);
    parameter real phi_a1 = 0;
    parameter real phi_b1 = 0;
    parameter real phi_a2 = 0;
    parameter real phi_b2 = 0;
    parameter real k_on_a1 = 0 from [0:inf);
    parameter real k_on_b1 = 0 from [0:inf);
    parameter real k_on_a2 = 0 from [0:inf);
    parameter real k_on_b2 = 0 from [0:inf);
    parameter real rho_a1 = 0;
    parameter real rho_b1 = 0;
    parameter real rho_a2 = 0;
    parameter real rho_b2 = 0;

    // the factors' temperature and VDDD laws, per kelvin and per volt
    parameter real kappa_t1 = 0;
    parameter real kappa_t2 = 0;
    parameter real kappa_v1 = 0;
    parameter real kappa_v2 = 0;
    parameter real rho_t1 = 0;
    parameter real rho_t2 = 0;
    parameter real rho_v1 = 0;
    parameter real rho_v2 = 0;

    // carrier filter
    parameter real q_bp = 4 from (0:inf);
    parameter real tau_env = 1e-9 from (0:inf);

    real w0, dk, dt, dv, law, shift, ron_t, r_sup_t;
    real e1, e2, n_on, n_off, s;
    real yl_re, yl_im, yc_re, yc_im, d_re, d_im, ydis_re, ydis_im;
    real yo_re, yo_im, num_re, num_im, den_re, den_im, den2, ratio_re, ratio_im;
    real ya_re, yb_re, ra, rb;
    real kappa_a, kappa_b, phi_a, phi_b, k_on_a, k_on_b, rho_a, rho_b;
    real ka, kb, ga, gb, gsum, vsec, vda, vdb, ia, ib;
    real va_re, va_im, vb_re, vb_im, isec_re, isec_im, isec, g_out;
    real u, carrier, drive, vdd_d;

    analog begin
        w0 = 2 * `M_PI * f0;
        dk = $temperature / (tnom_c + `P_CELSIUS0);
        dt = $temperature - (tnom_c + `P_CELSIUS0);
        dv = V(vddd, vss) - vnom;
        ron_t = ron * pow(dk, ron_tc);
        r_sup_t = r_sup * pow(dk, r_sup_tc);

        // sections on
        e1 = 0.5 * (1 + tanh((V(en1, vss) - 0.5 * V(vddd, vss)) / 0.05));
        e2 = 0.5 * (1 + tanh((V(en2, vss) - 0.5 * V(vddd, vss)) / 0.05));
        n_on = e1 + e2;
        n_off = 2 - n_on;
        s = min(max(n_on, 1), 2) - 1;

        // branch admittances yl = 1/z_l, yc = 1/z_c
        d_re = z_l_re * z_l_re + z_l_im * z_l_im;
        yl_re = z_l_re / d_re;
        yl_im = -z_l_im / d_re;
        d_re = z_c_re * z_c_re + z_c_im * z_c_im;
        yc_re = z_c_re / d_re;
        yc_im = -z_c_im / d_re;

        // disabled section: both branches to ground through the held-on stacks,
        // a tank of Z0^2 / (Z0/Q + R_A + R_B) across the output
        d_re = (z_l_re + ron_t) * (z_l_re + ron_t) + z_l_im * z_l_im;
        ydis_re = (z_l_re + ron_t) / d_re;
        ydis_im = -z_l_im / d_re;
        d_re = (z_c_re + ron_t) * (z_c_re + ron_t) + z_c_im * z_c_im;
        ydis_re = ydis_re + (z_c_re + ron_t) / d_re;
        ydis_im = ydis_im - z_c_im / d_re;

        // drain loads with the drains in antiphase: vo / v = N (yl - yc) / (yo + N (yl + yc)),
        // ya = (1 - vo/v) yl and yb = (1 + vo/v) yc, so R_in = Z0^2 / (2 N R_L) for a lossless balun
        yo_re = 1 / r_l + n_off * ydis_re;
        yo_im = n_off * ydis_im;
        num_re = max(n_on, 1) * (yl_re - yc_re);
        num_im = max(n_on, 1) * (yl_im - yc_im);
        den_re = yo_re + max(n_on, 1) * (yl_re + yc_re);
        den_im = yo_im + max(n_on, 1) * (yl_im + yc_im);
        den2 = den_re * den_re + den_im * den_im;
        ratio_re = (num_re * den_re + num_im * den_im) / den2;
        ratio_im = (num_im * den_re - num_re * den_im) / den2;
        ya_re = (1 - ratio_re) * yl_re + ratio_im * yl_im;
        yb_re = (1 + ratio_re) * yc_re - ratio_im * yc_im;
        ra = 1 / ya_re;
        rb = 1 / yb_re;

        // waveform factors at this load
        kappa_a = kappa_a1 + s * (kappa_a2 - kappa_a1);
        kappa_b = kappa_b1 + s * (kappa_b2 - kappa_b1);
        phi_a = phi_a1 + s * (phi_a2 - phi_a1);
        phi_b = phi_b1 + s * (phi_b2 - phi_b1);
        k_on_a = k_on_a1 + s * (k_on_a2 - k_on_a1);
        k_on_b = k_on_b1 + s * (k_on_b2 - k_on_b1);
        rho_a = rho_a1 + s * (rho_a2 - rho_a1);
        rho_b = rho_b1 + s * (rho_b2 - rho_b1);

        // The gate drive and the stack's current capability set how the factors move with
        // temperature and VDDD, which the block runs give as quadratics about the corner
        law = (1 + kappa_t1 * dt + kappa_t2 * dt * dt) * (1 + kappa_v1 * dv + kappa_v2 * dv * dv);
        shift = rho_t1 * dt + rho_t2 * dt * dt + rho_v1 * dv + rho_v2 * dv * dv;
        ka = kappa_a * law;
        kb = kappa_b * law;
        rho_a = rho_a + shift;
        rho_b = rho_b + shift;

        // DC current per volt of drain: drain power, the switch's conduction loss of 1.4 Ron / R
        // of it, the output capacitance discharged at turn-on, and the rest (harmonics, feed coil)
        // as a share of the drain power
        ga = 0.5 * ka * ka * ya_re * (1 + 1.4 * ron_t / ra + rho_a) + 0.5 * c_out * k_on_a * k_on_a * f0;
        gb = 0.5 * kb * kb * yb_re * (1 + 1.4 * ron_t / rb + rho_b) + 0.5 * c_out * k_on_b * k_on_b * f0;

        // header and coil drops: vd = vsec / (1 + g r_dc), vsec = VDDPA / (1 + r_sup sum)
        gsum = ga / (1 + ga * r_dc_a) + gb / (1 + gb * r_dc_b);
        vsec = max(V(vddpa, vss), 0) / (1 + r_sup_t * gsum);
        vda = vsec / (1 + ga * r_dc_a);
        vdb = vsec / (1 + gb * r_dc_b);
        ia = ga * vda;
        ib = gb * vdb;

        // section output current, 2 V_A / Z0 for a lossless balun: va yl + vb yc, B in antiphase
        va_re = ka * vda * cos(phi_a);
        va_im = ka * vda * sin(phi_a);
        vb_re = -kb * vdb * cos(phi_b);
        vb_im = -kb * vdb * sin(phi_b);
        isec_re = va_re * yl_re - va_im * yl_im + vb_re * yc_re - vb_im * yc_im;
        isec_im = va_re * yl_im + va_im * yl_re + vb_re * yc_im + vb_im * yc_re;
        // OpenVAF folds sqrt(x * x) to x and returns nan for sqrt(a * a + b * b), so the sum goes
        // through max() first
        isec = sqrt(max(isec_re * isec_re + isec_im * isec_im, 1e-30));

        // output conductance: live baluns' loss and the disabled tanks
        g_out = n_on * (yl_re + yc_re) + n_off * ydis_re;

        // carrier from the drive: band-pass at f0, unity gain, on the drive difference
        vdd_d = max(V(vddd, vss), 0.1);
        u = (V(rfin_p, vss) - V(rfin_n, vss)) / vdd_d;
        I(bp_x) <+ ddt(V(bp_x)) / w0 - V(bp_y);
        I(bp_y) <+ ddt(V(bp_y)) / w0 + V(bp_x) + (V(bp_y) - u) / q_bp;
        carrier = V(bp_y) * `M_PI / 4;

        // drive envelope, 1 while the drive runs
        I(env) <+ tau_env * ddt(V(env)) + V(env) - 2 * carrier * carrier;
        drive = min(sqrt(max(V(env), 0) + 1e-6), 1);

        I(rfout, vss) <+ -n_on * isec * carrier + g_out * V(rfout, vss);
        I(vddpa, vss) <+ drive * n_on * (ia + ib);
        I(vddd, vss) <+ drive * n_on * 2 * c_drv * V(vddd, vss) * f0;
    end
endmodule
