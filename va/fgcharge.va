// Charge on one floating gate: injection, tunnelling, retention and a monitor
`include "constants.vams"
`include "disciplines.vams"

module fgcharge(fg, cg, chan, src, drn, vtun, qmon);
    inout fg, cg, chan, src, drn, vtun, qmon;
    electrical fg, cg, chan, src, drn, vtun, qmon;

    // Injection: I_inj = beta I_s^alpha (exp(V_sd / V_inj) - 1); the -1 only clears it at V_sd = 0
    parameter real beta = 3.8e-9 from (0:inf);
    parameter real alpha = 1.0 from (0:2];
    parameter real vinj = 0.25 from (0:inf);

    // Newton's trial V_sd above vcrit moves on logarithmically, as SPICE limits
    // a diode's junction (a write runs at about 2.95 V). Unlimited, a trial of
    // 20 V at the comparator's trip gave each cell 1e16 A of injection, and the
    // step never converged again. A limited iteration never counts as
    // converged, so the limit moves no result.
    parameter real vcrit = 3.5 from (0:inf);

    // Tunnelling: I_tun = area A E^2 exp(-B / E), E = (V_tun - V_fg) / t_ox, SI units.
    // A and B are from Lenzlinger and Snow, Fowler-Nordheim Tunneling into
    // Thermally Grown SiO2 (3.2 eV barrier, effective mass 0.42 m0):
    // A = 1.15e-6 A/V^2 and B = 2.53e8 V/cm.
    parameter real fn_a = 1.15e-6 from (0:inf);
    parameter real fn_b = 2.53e10 from (0:inf);
    parameter real tox = 11.75e-9 from (0:inf);
    parameter real area = 4e-12 from [0:inf);

    // Below this field the law gives nothing a double can hold
    parameter real field_floor = 1e8 from (0:inf);

    // Channel current, read by a branch across the cell's probe resistor. The
    // branch is written in voltage form, so that its current is an unknown of
    // its own. As a 10 mohm conductance it gave injection a 0.1 S pull on the
    // gate, and mismatch samples stopped at the comparator's trip.
    parameter real rsense = 0.01 from (0:inf);

    // Monitor of the net charge: V(qmon) = (Q_inj - Q_tun) / cmon
    parameter real cmon = 10e-15 from (0:inf);
    parameter real rmon = 1e18 from (0:inf);

    // Stored charge as the gate-to-control-gate voltage it holds at DC. The
    // path has a time constant of minutes, so it fixes the operating point
    // and nothing else.
    (*type="instance"*) parameter real vstore = -1.5;
    (*type="instance"*) parameter real rleak = 1e15 from (0:inf);

    parameter real ifloor = 1e-15 from (0:inf);

    branch (src, chan) sense;
    real ichan, ipos, vsd, iinj, field, itun;

    analog begin
        V(sense) <+ rsense * I(sense);
        ichan = I(sense);

        // injection
        ipos = 0.5 * (ichan + sqrt(ichan * ichan + ifloor * ifloor));
        vsd = $limit(V(chan, drn), "pnjlim", vinj, vcrit);
        iinj = beta * pow(ipos, alpha) * (limexp(vsd / vinj) - 1);

        // Electrons arrive on the gate, so conventional current leaves it for the drain
        I(fg, drn) <+ iinj;

        // tunnelling
        field = V(vtun, fg) / tox;
        if (field > field_floor)
            itun = area * fn_a * field * field * exp(-fn_b / field);
        else
            itun = 0;

        // Electrons leave the gate for vtun, so conventional current enters it
        I(vtun, fg) <+ itun;

        I(qmon) <+ ddt(cmon * V(qmon)) + V(qmon) / rmon - (iinj - itun);

        I(fg, cg) <+ (V(fg, cg) - vstore) / rleak;
    end
endmodule
