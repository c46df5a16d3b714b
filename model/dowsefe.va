// -----------------------------------------------------------------------------
// dowsefe.va: behavioural model of the readout channel
// -----------------------------------------------------------------------------
// Continuous time only, so that OpenVAF compiles it right: no events, no
// transition or delay operators. Internal nodes carry the states (ddt), and
// every controlled quantity is a smooth function of node voltages.

`include "disciplines.vams"
`include "constants.vams"

module dowsefe(in, out, ibias, en, vdd, vss);
    inout in, out, ibias, en, vdd, vss;
    electrical in, out, ibias, en, vdd, vss;
    electrical pre_hi, rest, pre_src, pre, slow, lp, pz, sum, sho, ob, vn, vb, vo;

    // preamplifier
    parameter real cf       = 0.31e-12 from (0:inf);   // feedback capacitance, from the charge step (F)
    parameter real cin      = 0.3e-12  from [0:inf);   // input capacitance besides Cf, with the wire (F)
    parameter real vin0     = 1.10     from (0:inf);   // input rest level above vss (V)
    parameter real gbw_pre  = 100e6    from (0:inf);   // open-loop unity-gain frequency (Hz)
    parameter real a_pre    = 3000     from (1:inf);   // open-loop DC gain
    parameter real a_pf     = 0.985    from (0:inf);   // pre follower gain, pre over pre_hi
    parameter real v_pf     = -0.40;                   // pre follower level, pre less a_pf pre_hi (V)
    parameter real r_pf     = 5e3      from (0:inf);   // pre follower output resistance (Ohm)
    parameter real k_pf1    = 0;                       // front end's fast gain beyond its tanh, in pre_hi's excursion
    parameter real k_pf2    = 0;                       // front end's large-signal gain, square term in that excursion (1/V)
    parameter real k_pf3    = 0;                       // front end's large-signal gain, cubic term in that excursion (1/V^2)
    parameter real tau_rest = 10e-6    from (0:inf);   // pre_hi's rest for those terms, its low-pass (s)

    // Krummenacher feedback
    parameter real vref     = 0.80     from (0:inf);   // pre_hi where the pair is balanced, above vss (V)
    parameter real ik       = 2.0e-9   from (0:inf);   // pair tail at 1 uA bias; the current limit is ik/2 (A)
    parameter real veff     = 0.10     from (0:inf);   // pair's tanh scale: g = ik/(4 veff) (V)
    parameter real ca       = 0        from [0:inf);   // divider CA, pre_hi to the pair's gate pg; 0 is no divider (F)
    parameter real cb       = 0        from [0:inf);   // divider CB, pg to vss (F)
    parameter real c_gate   = 0        from [0:inf);   // pg's own besides CA and CB: the pair's and replica's gates (F)
    parameter real r_pg     = 5e9      from (0:inf);   // pg's resistor to pre_hi, M22 at rest (Ohm)
    parameter real tau_lp   = 300e-6   from (0:inf);   // low-pass of the leakage mirror (s)
    parameter real n_pz     = 46       from [0:inf);   // PZ replica current over the pair's
    parameter real i_pz0    = 0;                       // PZ replica standing current left by its sink (A)

    // CR-RC shaper
    parameter real c1       = 15.5e-12 from (0:inf);   // input capacitor (F)
    parameter real tau1     = 1.0e-6   from (0:inf);   // first shaping time constant (s)
    parameter real tau2     = 1.0e-6   from (0:inf);   // second shaping time constant (s)
    parameter real k_sh     = 9.0      from (0:inf);   // C1 R2 over tau2, the mid-band gain C1/C2
    parameter real vsh      = 0.70     from (0:inf);   // summing-node level, vref_sh above vss (V)
    parameter real gbw_sh   = 50e6     from (0:inf);   // OTA unity-gain frequency (Hz)

    // output follower
    parameter real a_sf     = 0.95     from (0:inf);   // out over sho
    parameter real v_sf     = 0.60;                    // out less a_sf sho (V)
    parameter real k_nl     = 0;                       // shaper compression, square term in sho's excursion (1/V)
    parameter real k_nl3    = 0;                       // shaper compression, cubic term in sho's excursion (1/V^2)
    parameter real r_out    = 20e3     from (0:inf);   // output low-pass resistor (Ohm)
    parameter real c_out    = 2.0e-12  from [0:inf);   // output low-pass capacitor (F)

    // bias and supply
    parameter real r_ib     = 650e3    from (0:inf);   // ibias pin resistance (Ohm)
    parameter real ib0      = 1e-6     from (0:inf);   // ibias pin current at which the card was taken (A)
    parameter real idd      = 100e-6   from [0:inf);   // supply current when enabled (A)

    // noise: the front end's at in, the back end's at pre, sum and ob
    parameter real sin_w    = 0        from [0:inf);   // parallel white current at in (A^2/Hz)
    parameter real sin_f    = 0        from [0:inf);   // parallel 1/f current at in, at 1 Hz (A^2/Hz)
    parameter real sen_w    = 0        from [0:inf);   // series white voltage at the input (V^2/Hz)
    parameter real sen_f    = 0        from [0:inf);   // series 1/f voltage at the input, at 1 Hz (V^2/Hz)
    parameter real sb_w     = 0        from [0:inf);   // back-end white voltage at pre (V^2/Hz)
    parameter real sb_f     = 0        from [0:inf);   // back-end 1/f voltage at pre, at 1 Hz (V^2/Hz)
    parameter real si_w     = 0        from [0:inf);   // white current into the summing node (A^2/Hz)
    parameter real si_f     = 0        from [0:inf);   // 1/f current into the summing node, at 1 Hz (A^2/Hz)
    parameter real so_w     = 0        from [0:inf);   // white voltage at the follower (V^2/Hz)

    real c_pre, gm_pre, gm_sh, c_ota, c2, r1, r2, k_pg, tau_pg;
    real scale, enable, ik_now, x, u, w, i_fast, i_pair_in, i_mirror, i_pair_lp;

    analog begin
        // internal sizes from the measured figures
        c_pre  = 1e-12;
        gm_pre = `M_TWO_PI * gbw_pre * c_pre;
        c_ota  = 1e-12;
        gm_sh  = `M_TWO_PI * gbw_sh * c_ota;
        r1     = tau1 / c1;
        r2     = k_sh * tau2 / c1;
        c2     = tau2 / r2;
        // the pair gate's divider: its fast share of pre_hi and its return
        k_pg   = ca > 0 ? ca / (ca + cb + c_gate) : 1;
        tau_pg = r_pg * (ca + cb + c_gate);

        // bias: ibias is a diode-like load, and every current follows it
        I(ibias, vss) <+ V(ibias, vss) / r_ib;
        enable = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / 0.05));
        scale  = enable * max(V(ibias, vss), 0) / r_ib / ib0;
        I(vdd, vss) <+ idd * enable;

        // preamplifier: an integrator onto Cf with one open-loop pole
        I(in, pre_hi) <+ cf * ddt(V(in, pre_hi));
        I(in, vss)    <+ cin * ddt(V(in, vss));
        I(pre_hi, vss) <+ gm_pre * (V(in, vss) - vin0 + V(vn))
                        + gm_pre / a_pre * (V(pre_hi, vss) - vref)
                        + c_pre * ddt(V(pre_hi, vss));
        // the extra terms act on pre_hi's excursion from its rest, a low-pass over tau_rest
        I(rest, vss) <+ V(rest, vss) - V(pre_hi, vss) + tau_rest * ddt(V(rest, vss));
        u = V(pre_hi, rest);
        V(pre_src, vss) <+ a_pf * V(pre_hi, vss) + k_pf1 * u + k_pf2 * u * u + k_pf3 * u * u * u + v_pf + V(vb);
        I(pre_src, pre) <+ V(pre_src, pre) / r_pf;

        // pair gate pg: pre_hi less the divider's drop, (1 - k_pg) times pre_hi's
        // excursion from slow, its low-pass through tau_pg; the divider's load
        // on pre_hi is in the fitted gbw_pre
        I(slow, vss) <+ V(slow, vss) - V(pre_hi, vss) + tau_pg * ddt(V(slow, vss));

        // Krummenacher pair: tanh in the pg excursion, its tail the limit
        ik_now    = ik * scale;
        x         = V(pre_hi, vss) - (1 - k_pg) * V(pre_hi, slow) - vref;
        i_fast    = 0.5 * ik_now * tanh(x / (2 * veff));
        i_pair_in = 0.5 * ik_now - i_fast;
        i_pair_lp = 0.5 * ik_now + i_fast;

        // leakage mirror: lp holds the mirrored current in nA, low-passed
        I(lp, vss) <+ V(lp, vss) - 1e9 * i_pair_lp + tau_lp * ddt(V(lp, vss));
        i_mirror = 1e-9 * V(lp, vss);
        I(in, vss) <+ i_pair_in - i_mirror;

        // PZ replica: a scaled copy of the pair's fast current into pz
        I(pz, vss) <+ -(n_pz * i_fast + i_pz0 * scale);

        // shaper: C1 and R1 into the OTA's summing node, R2 // C2 back from sho
        I(pre, pz)  <+ c1 * ddt(V(pre, pz));
        I(pz, sum)  <+ V(pz, sum) / r1;
        I(sum, sho) <+ V(sum, sho) / r2 + c2 * ddt(V(sum, sho));
        I(sho, vss) <+ gm_sh * (V(sum, vss) - vsh) + gm_sh / 1e4 * (V(sho, vss) - vsh)
                     + c_ota * ddt(V(sho, vss));

        // output follower with its low-pass; parked at vss when disabled
        w = V(sho, vss) - vsh;
        V(ob, vss)  <+ enable * (a_sf * (V(sho, vss) + k_nl * w * w + k_nl3 * w * w * w) + v_sf) + V(vo);
        I(ob, out)  <+ V(ob, out) / r_out;
        I(out, vss) <+ c_out * ddt(V(out, vss));

        // noise
        I(vn) <+ V(vn);
        I(vn) <+ white_noise(sen_w, "series") + flicker_noise(sen_f, 1, "series_1f");
        I(vb) <+ V(vb);
        I(vb) <+ white_noise(sb_w, "back") + flicker_noise(sb_f, 1, "back_1f");
        I(vo) <+ V(vo);
        I(vo) <+ white_noise(so_w, "follower");
        I(sum, vss) <+ white_noise(si_w, "summing") + flicker_noise(si_f, 1, "summing_1f");
        I(in, vss) <+ white_noise(sin_w, "parallel") + flicker_noise(sin_f, 1, "parallel_1f");
    end
endmodule
