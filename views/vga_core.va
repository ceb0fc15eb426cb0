// vga_core.va -- behavioural model of the thistle-gain VGA core (IHP SG13G2), hand-over view.
//
// Terminals as the xschem symbol (xschem/vga_core.sym) plus p, the input common-mode node (the core's internal
// net P; tb_wake reads v(xdut.P)): the wrapper views/vga_core_model.spice keeps p internal to `.subckt vga_core`.
//
// Signal path (differential, every internal node a normalised state, 1 ohm / 1 A scale):
//   v(inp,inn) + input noise en_in -> offset-loop high-pass (first order, corner fhp; fhp_fs while the
//   fast-settle switch is on) -> gain 10^(g(vctrl)/20) x enable envelope s(t) -> second-order low-pass
//   (f0(vctrl), q(vctrl)), output noise en_out entering with the low-pass -> + wake-up offset kick -> outputs vocm +- y/2 behind rout/2
//   per side, cside per side to vss.
// g(vctrl): monotone cubic (PCHIP) through 13 equally spaced knots g0..g12 (dB) from vmin to vmax;
// f0, q: linear in ln() between the same knots. Outside [vmin, vmax] the end values hold.
// Input: rin, cin differential (rin/2, 2 cin per side to p); p is held at vicm through rcm.
// Enable: tgt = smooth step of v(en,vss) at ven_th; a timer tm (us since EN rose, reset when EN falls) drives
//   s = 1 - exp(-(tm - td_on)/tau_on) (0 before td_on), the fast-settle interval (tm < tfs), the output offset
//   at EN rising vk0 exp(-tm/tau0) and the offset step vk exp(-(tm - tfs)/tau_k) that the extracted core shows
//   when the fast-settle switch opens (both differential, added at the output).
// Supply current: ioff + s (ion_min .. ion_max, linear in vctrl).
// Parameter values are fitted by scripts/va_fit.tcl from the extracted netlist (views/README.md); none is typed
// by hand. Typical corner, 27 C, VDD 3.3 V only.
`include "constants.vams"
`include "disciplines.vams"

module vga_core_va(inp, inn, vctrl, en, outp, outn, vdd, vss, p);
    inout inp, inn, vctrl, en, outp, outn, vdd, vss, p;
    electrical inp, inn, vctrl, en, outp, outn, vdd, vss, p;
    electrical nin, nout, hl, l1, l2, tm;

    parameter real vmin = 1.2;
    parameter real vmax = 2.4 from (vmin:inf);
    parameter real g0 = 0.0;
    parameter real g1 = 0.0;
    parameter real g2 = 0.0;
    parameter real g3 = 0.0;
    parameter real g4 = 0.0;
    parameter real g5 = 0.0;
    parameter real g6 = 0.0;
    parameter real g7 = 0.0;
    parameter real g8 = 0.0;
    parameter real g9 = 0.0;
    parameter real g10 = 0.0;
    parameter real g11 = 0.0;
    parameter real g12 = 0.0;
    parameter real f0 = 1e9 from (0:inf);
    parameter real f1 = 1e9 from (0:inf);
    parameter real f2 = 1e9 from (0:inf);
    parameter real f3 = 1e9 from (0:inf);
    parameter real f4 = 1e9 from (0:inf);
    parameter real f5 = 1e9 from (0:inf);
    parameter real f6 = 1e9 from (0:inf);
    parameter real f7 = 1e9 from (0:inf);
    parameter real f8 = 1e9 from (0:inf);
    parameter real f9 = 1e9 from (0:inf);
    parameter real f10 = 1e9 from (0:inf);
    parameter real f11 = 1e9 from (0:inf);
    parameter real f12 = 1e9 from (0:inf);
    parameter real q0 = 0.7 from (0:inf);
    parameter real q1 = 0.7 from (0:inf);
    parameter real q2 = 0.7 from (0:inf);
    parameter real q3 = 0.7 from (0:inf);
    parameter real q4 = 0.7 from (0:inf);
    parameter real q5 = 0.7 from (0:inf);
    parameter real q6 = 0.7 from (0:inf);
    parameter real q7 = 0.7 from (0:inf);
    parameter real q8 = 0.7 from (0:inf);
    parameter real q9 = 0.7 from (0:inf);
    parameter real q10 = 0.7 from (0:inf);
    parameter real q11 = 0.7 from (0:inf);
    parameter real q12 = 0.7 from (0:inf);
    parameter real rin = 100 from (0:inf);       // differential input resistance (ohm)
    parameter real cin = 50f from [0:inf);       // differential input capacitance (F)
    parameter real rcm = 1k from (0:inf);        // common-mode source resistance of p (ohm)
    parameter real vicm = 1.5;                   // input common mode, v(p,vss) (V)
    parameter real rout = 100 from (0:inf);      // differential output resistance (ohm)
    parameter real cside = 0 from [0:inf);       // output capacitance per side to vss, without load (F)
    parameter real vocm = 2.6;                   // output common mode, enabled (V to vss)
    parameter real dvoff = 0.0;                  // output common mode below v(vdd,vss), disabled (V)
    parameter real fhp = 500k from (0:inf);      // offset-loop high-pass corner (Hz)
    parameter real fhp_fs = 5M from (0:inf);     // the same while the fast-settle switch is on (Hz)
    parameter real tfs = 0.5u from [0:inf);      // fast-settle interval after EN rising (s)
    parameter real td_on = 10n from [0:inf);     // gain envelope: delay after EN rising (s)
    parameter real tau_on = 10n from (0:inf);    // gain envelope: time constant (s)
    parameter real vk0 = 0.0;                    // output offset at EN rising (V, differential)
    parameter real tau0 = 0.1u from (0:inf);     // its decay time constant (fast-settle loop) (s)
    parameter real vk = 0.0;                     // output offset kick when fast-settle ends (V, differential)
    parameter real tau_k = 0.5u from (0:inf);    // its decay time constant (s)
    parameter real en_in = 2n from [0:inf);      // input-referred white noise (V/sqrt(Hz))
    parameter real en_out = 0 from [0:inf);      // output noise floor, differential (V/sqrt(Hz))
    parameter real ion_min = 3m;                 // supply current enabled at vmin (A)
    parameter real ion_max = 3m;                 // supply current enabled at vmax (A)
    parameter real ioff = 1n;                    // supply current disabled (A)
    parameter real ven_th = 1.65;                // EN threshold (V to vss)
    parameter real ven_w = 0.05 from (0:inf);    // EN transition width (V)

    // value number j (clamped to 0..12) of a 13-knot table
    analog function real pk;
        input j, a0, a1, a2, a3, a4, a5, a6, a7, a8, a9, a10, a11, a12;
        real j, a0, a1, a2, a3, a4, a5, a6, a7, a8, a9, a10, a11, a12;
        begin
            if (j < 0.5) pk = a0;
            else if (j < 1.5) pk = a1;
            else if (j < 2.5) pk = a2;
            else if (j < 3.5) pk = a3;
            else if (j < 4.5) pk = a4;
            else if (j < 5.5) pk = a5;
            else if (j < 6.5) pk = a6;
            else if (j < 7.5) pk = a7;
            else if (j < 8.5) pk = a8;
            else if (j < 9.5) pk = a9;
            else if (j < 10.5) pk = a10;
            else if (j < 11.5) pk = a11;
            else pk = a12;
        end
    endfunction

    // PCHIP slope at a knot from the secants on its left (a) and right (b)
    analog function real pslope;
        input a, b;
        real a, b;
        begin
            if (a * b <= 0.0) pslope = 0.0;
            else pslope = 2.0 / (1.0 / a + 1.0 / b);
        end
    endfunction

    // smooth max(x, 0) with width w
    analog function real splus;
        input x, w;
        real x, w;
        begin
            if (x / w > 40.0) splus = x;
            else if (x / w < -40.0) splus = 0.0;
            else splus = w * ln(1.0 + exp(x / w));
        end
    endfunction

    real vc, u, t, idx, ym, y0, y1, y2, dm, d0, d1, d2, gdb, h00, h10, h01, h11;
    real lf0, lf1, lq0, lq1, w0, qq, tgt, tmu, s, fs, kick, whp, a, vid, vh, yout, vcm, ion, xs;
    real gin, gout;

    analog begin
        vc = V(vctrl, vss);
        u = (vc - vmin) / (vmax - vmin) * 12.0;
        if (u < 0.0) u = 0.0;
        if (u > 12.0) u = 12.0;
        idx = floor(u);
        if (idx > 11.0) idx = 11.0;
        t = u - idx;
        ym = pk(idx - 1.0, g0, g1, g2, g3, g4, g5, g6, g7, g8, g9, g10, g11, g12);
        y0 = pk(idx, g0, g1, g2, g3, g4, g5, g6, g7, g8, g9, g10, g11, g12);
        y1 = pk(idx + 1.0, g0, g1, g2, g3, g4, g5, g6, g7, g8, g9, g10, g11, g12);
        y2 = pk(idx + 2.0, g0, g1, g2, g3, g4, g5, g6, g7, g8, g9, g10, g11, g12);
        dm = y0 - ym; d1 = y1 - y0; d2 = y2 - y1;
        if (idx < 0.5) d0 = d1; else d0 = pslope(dm, d1);
        if (idx > 10.5) d2 = d1; else d2 = pslope(d1, d2);
        h00 = 2*t*t*t - 3*t*t + 1; h10 = t*t*t - 2*t*t + t; h01 = -2*t*t*t + 3*t*t; h11 = t*t*t - t*t;
        gdb = h00*y0 + h10*d0 + h01*y1 + h11*d2;
        lf0 = ln(pk(idx, f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10, f11, f12));
        lf1 = ln(pk(idx + 1.0, f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10, f11, f12));
        lq0 = ln(pk(idx, q0, q1, q2, q3, q4, q5, q6, q7, q8, q9, q10, q11, q12));
        lq1 = ln(pk(idx + 1.0, q0, q1, q2, q3, q4, q5, q6, q7, q8, q9, q10, q11, q12));
        w0 = `M_TWO_PI * exp(lf0 + t*(lf1 - lf0));
        qq = exp(lq0 + t*(lq1 - lq0));

        // enable: timer in microseconds since EN rose (1 s cap; reset within 10 ns when EN falls)
        tgt = 0.5 * (1.0 + tanh((V(en, vss) - ven_th) / ven_w));
        I(tm) <+ 1e-6 * ddt(V(tm)) - tgt + V(tm) * (tgt / 1e6 + (1.0 - tgt) / 0.01);
        tmu = V(tm);
        s = tgt * (1.0 - exp(-splus(tmu - td_on*1e6, 1e-3) / (tau_on*1e6)));
        fs = 0.5 * (1.0 - tanh((tmu - tfs*1e6) / 1e-3));
        xs = splus(tmu - tfs*1e6, 1e-3);
        kick = vk * (1.0 - fs) * exp(-xs / (tau_k*1e6)) + tgt * vk0 * exp(-tmu / (tau0*1e6));

        // input: rin/2 and 2 cin per side to p; p at vicm through rcm
        gin = 2.0 / rin;
        I(inp, p) <+ gin * V(inp, p) + 2.0 * cin * ddt(V(inp, p));
        I(inn, p) <+ gin * V(inn, p) + 2.0 * cin * ddt(V(inn, p));
        I(p, vss) <+ (V(p, vss) - vicm) / rcm;

        // noise sources: 1 ohm nodes carrying a white noise current
        I(nin) <+ V(nin);
        I(nin) <+ white_noise(en_in * en_in, "en_in");
        I(nout) <+ V(nout);
        I(nout) <+ white_noise(en_out * en_out, "en_out");

        // offset-loop high-pass: hl tracks the low-frequency part of the input
        vid = V(inp, inn) + V(nin);
        whp = `M_TWO_PI * (fhp + fs * (fhp_fs - fhp));
        I(hl) <+ (V(hl) - vid) + ddt(V(hl)) / whp;
        vh = vid - V(hl);

        // gain and second-order low-pass: l1'' / w0^2 + l1' / (q w0) + l1 = a vh + output noise (shaped like the
        // signal: the extracted core's output noise comes from stages inside its bandwidth)
        a = s * pow(10.0, gdb / 20.0);
        I(l1) <+ ddt(V(l1)) / w0 - V(l2);
        I(l2) <+ ddt(V(l2)) / w0 - (a * vh + V(nout) - V(l1) - V(l2) / qq);

        // outputs
        yout = V(l1) + kick;
        vcm = V(vdd, vss) - dvoff + s * (vocm - V(vdd, vss) + dvoff);
        gout = 2.0 / rout;
        I(outp, vss) <+ gout * (V(outp, vss) - vcm - 0.5 * yout) + cside * ddt(V(outp, vss));
        I(outn, vss) <+ gout * (V(outn, vss) - vcm + 0.5 * yout) + cside * ddt(V(outn, vss));

        // supply current
        ion = ion_min + (ion_max - ion_min) * (u / 12.0);
        I(vdd, vss) <+ ioff + s * ion;
    end
endmodule
