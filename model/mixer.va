// Behavioural model of the 24 GHz downconversion mixer, pin for pin the mixer subcircuit

`include "constants.vams"
`include "disciplines.vams"

module asapeak_mixer(rfp, rfn, lop, lon, ifp, ifn, iref, vdd, vss);
    inout rfp, rfn, lop, lon, ifp, ifn, iref, vdd, vss;
    electrical rfp, rfn, lop, lon, ifp, ifn, iref, vdd, vss;
    // collectors, coil taps, follower bases and emitters inside the model
    electrical cp, cn, tp, tn, bp, bn, ep, en;
    // the LO's complex envelope after each of three poles
    electrical zr1, zi1, zr2, zi2, zr3, zi3;
    branch (tp, vss) coil_p;
    branch (tn, vss) coil_n;

    // input termination: differential resistance and capacitance, common-mode level
    parameter real rf_r = 100 from (0:inf);
    parameter real rf_c = 0 from [0:inf);
    parameter real rf_vcm = 0.8;
    parameter real lo_r = 100 from (0:inf);
    parameter real lo_c = 0 from [0:inf);
    parameter real lo_vcm = 1.0;

    // pair: differential transconductance at 24 GHz and its third-order term
    parameter real g1 = 20m from (0:inf);
    parameter real g3 = 0 from [0:inf);

    // LO buffer gain at 22 GHz, LO pins to quad bases; quad emitter current and degeneration
    parameter real a_lo = 2 from (0:inf);
    parameter real iee = 4m from (0:inf);
    parameter real re = 0 from [0:inf);

    // LO error at the quad bases: phase lead in degrees and swing scale at f_lo, zero and one in
    // the single mixer; with lo_tau > 0 the LO is rebuilt from its envelope, lo_tau a pole
    parameter real lo_phase = 0 from [-180:180];
    parameter real lo_scale = 1 from (0:inf);
    parameter real f_lo = 22G from (0:inf);
    parameter real lo_tau = 0 from [0:inf);

    // load, each side: resistance and peaking coil in series to the supply, capacitance across
    parameter real rl = 240 from (0:inf);
    parameter real lp = 2.6n from (0:inf);
    parameter real cl = 100f from [0:inf);

    // followers, each side: gain to the base, sink current, emitter resistance, output level
    parameter real a_ef = 1 from (0:inf);
    parameter real ief = 3.5m from (0:inf);
    parameter real ree = 0 from [0:inf);
    parameter real if_vcm = 1.2;

    // supply current, and the reference input's level at its 100 uA
    parameter real idd = 20m from [0:inf);
    parameter real iref_v = 0.9 from (0:inf);
    parameter real iref_i = 100u from (0:inf);

    real v_rf, i_rf, v_lo, v_b, v_sw, s, i_if, vt, phi, wt;

    analog begin
        vt = $vt;

        // input termination
        I(rfp, vss) <+ (V(rfp, vss) - rf_vcm) / (rf_r / 2) + 2 * rf_c * ddt(V(rfp, vss));
        I(rfn, vss) <+ (V(rfn, vss) - rf_vcm) / (rf_r / 2) + 2 * rf_c * ddt(V(rfn, vss));
        I(lop, vss) <+ (V(lop, vss) - lo_vcm) / (lo_r / 2) + 2 * lo_c * ddt(V(lop, vss));
        I(lon, vss) <+ (V(lon, vss) - lo_vcm) / (lo_r / 2) + 2 * lo_c * ddt(V(lon, vss));

        // pair: odd transconductance
        v_rf = V(rfp, rfn);
        i_rf = g1 * v_rf - g3 * v_rf * v_rf * v_rf;

        // quad: the LO at the bases switches the pair's current with a tanh whose width is the
        // differential pair's 2 V_T widened by the emitter degeneration
        // LO at the quad bases, led by phi at f_lo
        phi = lo_phase * `M_PI / 180;
        if (lo_tau > 0) begin
            // The envelope z = v_lo e^(-j w t) through three poles, then Re(2 z e^(j (w t + phi))).
            // The phase is then exact at any time step, where the derivative's error at 2 ps
            // steps and 22 GHz reaches 2.5% and sets an image rejection near 40 dB.
            wt = 2 * `M_PI * f_lo * $abstime;
            I(zr1, vss) <+ V(zr1, vss) - V(lop, lon) * cos(wt) + lo_tau * ddt(V(zr1, vss));
            I(zi1, vss) <+ V(zi1, vss) + V(lop, lon) * sin(wt) + lo_tau * ddt(V(zi1, vss));
            I(zr2, vss) <+ V(zr2, vss) - V(zr1, vss) + lo_tau * ddt(V(zr2, vss));
            I(zi2, vss) <+ V(zi2, vss) - V(zi1, vss) + lo_tau * ddt(V(zi2, vss));
            I(zr3, vss) <+ V(zr3, vss) - V(zr2, vss) + lo_tau * ddt(V(zr3, vss));
            I(zi3, vss) <+ V(zi3, vss) - V(zi2, vss) + lo_tau * ddt(V(zi3, vss));
            v_lo = 2 * (V(zr3, vss) * cos(wt + phi) - V(zi3, vss) * sin(wt + phi));
        end else begin
            // a lead of phi is cos(phi) v + sin(phi) dv/dt / w_LO, which needs no delay
            I(zr1, vss) <+ V(zr1, vss);
            I(zi1, vss) <+ V(zi1, vss);
            I(zr2, vss) <+ V(zr2, vss);
            I(zi2, vss) <+ V(zi2, vss);
            I(zr3, vss) <+ V(zr3, vss);
            I(zi3, vss) <+ V(zi3, vss);
            v_lo = cos(phi) * V(lop, lon) + sin(phi) * ddt(V(lop, lon)) / (2 * `M_PI * f_lo);
        end
        v_b = a_lo * lo_scale * v_lo;
        v_sw = 2 * vt + re * iee;
        s = tanh(v_b / v_sw);
        i_if = s * i_rf;

        // quad collector currents, signal only (the load's DC drop is left out)
        I(cp, vss) <+ i_if / 2;
        I(cn, vss) <+ -i_if / 2;

        // load: R_L to the coil tap, the coil to the supply (an AC ground), C_L at the collector
        I(cp, tp) <+ V(cp, tp) / rl;
        I(cn, tn) <+ V(cn, tn) / rl;
        V(coil_p) <+ lp * ddt(I(coil_p));
        V(coil_n) <+ lp * ddt(I(coil_n));
        I(cp, vss) <+ cl * ddt(V(cp, vss));
        I(cn, vss) <+ cl * ddt(V(cn, vss));

        // followers: the base follows the collector; the emitter sits V_T ln(I_E / I_EF) below
        // it, less the emitter resistance, and its sink takes I_EF, which limits the swing
        V(bp, vss) <+ if_vcm + ree * ief + a_ef * V(cp, vss);
        V(bn, vss) <+ if_vcm + ree * ief + a_ef * V(cn, vss);
        I(bp, ep) <+ ief * limexp(V(bp, ep) / vt);
        I(bn, en) <+ ief * limexp(V(bn, en) / vt);
        I(ep, ifp) <+ V(ep, ifp) / max(ree, 1m);
        I(en, ifn) <+ V(en, ifn) / max(ree, 1m);
        I(ifp, vss) <+ ief;
        I(ifn, vss) <+ ief;

        // supply and reference
        I(vdd, vss) <+ idd;
        I(iref, vss) <+ iref_i * V(iref, vss) / iref_v;
    end
endmodule
