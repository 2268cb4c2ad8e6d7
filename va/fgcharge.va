// Hot-electron injection into a pFET floating gate, continuous time
`include "constants.vams"
`include "disciplines.vams"

module fginject(fg, cg, src, chan, drn, qmon);
    inout fg, cg, src, chan, drn, qmon;
    electrical fg, cg, src, chan, drn, qmon;

    // I_inj = beta * I_s^alpha * (exp(V_sd / V_inj) - 1); the -1 only clears it at V_sd = 0
    parameter real beta = 3.8e-9 from (0:inf);
    parameter real alpha = 1.0 from (0:2];
    parameter real vinj = 0.25 from (0:inf);

    // channel current sense in the source lead
    parameter real rsense = 1.0 from (0:inf);

    // charge monitor: V(qmon) = Q_inj / cmon
    parameter real cmon = 10e-15 from (0:inf);
    parameter real rmon = 1e18 from (0:inf);

    // Stored charge as the gate-to-control-gate voltage it holds at DC. The
    // path has a time constant of minutes, so it fixes the operating point
    // and nothing else.
    (*type="instance"*) parameter real vstore = -1.5;
    (*type="instance"*) parameter real rleak = 1e15 from (0:inf);

    parameter real ifloor = 1e-15 from (0:inf);

    real ichan, ipos, vsd, iinj;

    analog begin
        ichan = V(src, chan) / rsense;
        I(src, chan) <+ ichan;

        ipos = 0.5 * (ichan + sqrt(ichan * ichan + ifloor * ifloor));
        vsd = V(chan, drn);
        iinj = beta * pow(ipos, alpha) * (limexp(vsd / vinj) - 1);

        // electrons arrive on the gate, so conventional current leaves it for the drain
        I(fg, drn) <+ iinj;

        I(qmon) <+ ddt(cmon * V(qmon)) + V(qmon) / rmon - iinj;

        I(fg, cg) <+ (V(fg, cg) - vstore) / rleak;
    end
endmodule
