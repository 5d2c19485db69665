// Behavioural models of the image-reject mixer's IF amplifier and output followers

`include "constants.vams"
`include "disciplines.vams"

// IF amplifier: MIM-coupled bases, a degenerated pair and resistive loads. The dummy inputs
// carry the same coupling and base network and nothing else.
module asapeak_ifamp(inp, inn, dqp, dqn, outp, outn, vdd, vss);
    inout inp, inn, dqp, dqn, outp, outn, vdd, vss;
    electrical inp, inn, dqp, dqn, outp, outn, vdd, vss;
    electrical bp, bn, dp, dn;

    // each input: coupling MIM, then the bias resistor and the base capacitance to an AC ground
    parameter real cc = 150f from (0:inf);
    parameter real rb = 1.5k from (0:inf);
    parameter real cb = 40f from [0:inf);
    // each dummy input
    parameter real dcc = 150f from (0:inf);
    parameter real drb = 1.5k from (0:inf);
    parameter real dcb = 40f from [0:inf);

    // pair: differential transconductance and the tail current of each side
    parameter real gm = 10m from (0:inf);
    parameter real itail = 1.6m from (0:inf);

    // load, each side
    parameter real rl = 185 from (0:inf);
    parameter real cl = 50f from [0:inf);

    real i_diff;

    analog begin
        // inputs and dummy inputs
        I(inp, bp) <+ cc * ddt(V(inp, bp));
        I(inn, bn) <+ cc * ddt(V(inn, bn));
        I(bp, vss) <+ V(bp, vss) / rb + cb * ddt(V(bp, vss));
        I(bn, vss) <+ V(bn, vss) / rb + cb * ddt(V(bn, vss));
        I(dqp, dp) <+ dcc * ddt(V(dqp, dp));
        I(dqn, dn) <+ dcc * ddt(V(dqn, dn));
        I(dp, vss) <+ V(dp, vss) / drb + dcb * ddt(V(dp, vss));
        I(dn, vss) <+ V(dn, vss) / drb + dcb * ddt(V(dn, vss));

        // pair: the differential current limits at twice a tail, where one side is off
        i_diff = 2 * itail * tanh(gm * V(bp, bn) / (2 * itail));
        I(outp, vss) <+ itail - i_diff / 2;
        I(outn, vss) <+ itail + i_diff / 2;

        // loads
        I(vdd, outp) <+ V(vdd, outp) / rl;
        I(vdd, outn) <+ V(vdd, outn) / rl;
        I(outp, vss) <+ cl * ddt(V(outp, vss));
        I(outn, vss) <+ cl * ddt(V(outn, vss));
    end
endmodule

// Output followers into the load, as in the single mixer's model: the bases follow the
// differential input about the output level vcm, and each sink takes ief
module asapeak_follower(inp, inn, outp, outn, vss);
    inout inp, inn, outp, outn, vss;
    electrical inp, inn, outp, outn, vss;
    electrical bp, bn, ep, en;

    parameter real a_ef = 1 from (0:inf);
    parameter real ief = 3.5m from (0:inf);
    parameter real ree = 0 from [0:inf);
    parameter real vcm = 1.2;

    real vt;

    analog begin
        vt = $vt;
        V(bp, vss) <+ vcm + ree * ief + a_ef * V(inp, inn) / 2;
        V(bn, vss) <+ vcm + ree * ief - a_ef * V(inp, inn) / 2;
        I(bp, ep) <+ ief * limexp(V(bp, ep) / vt);
        I(bn, en) <+ ief * limexp(V(bn, en) / vt);
        I(ep, outp) <+ V(ep, outp) / max(ree, 1m);
        I(en, outn) <+ V(en, outn) / max(ree, 1m);
        I(outp, vss) <+ ief;
        I(outn, vss) <+ ief;
    end
endmodule
