// gm_cell: transconductor with third-order compression, output conductance and device capacitances
`include "disciplines.vams"

module gm_cell(inp, inn, outp, outn, vcm, vss);
    inout inp, inn, outp, outn, vcm, vss;
    electrical inp, inn, outp, outn, vcm, vss;

    parameter real g1 = 200e-6 from (0:inf);   // small-signal Gm (S)
    parameter real g3 = 0.0;                    // cubic coefficient (A/V^3), positive for compression
    parameter real gout = 1e-6 from [0:inf);    // output conductance a side (S)
    parameter real gcm = 1e-3 from (0:inf);     // common-mode feedback conductance a side (S)
    parameter real cin = 0.0 from [0:inf);      // input capacitance a side (F)
    parameter real cout = 0.0 from [0:inf);     // output capacitance a side (F)

    real vd, voc, iout;

    analog begin
        vd = V(inp, inn);
        voc = (V(outp, vss) + V(outn, vss)) / 2 - V(vcm, vss);
        iout = g1 * vd - g3 * vd * vd * vd;

        // iout leaves outp and enters outn
        I(outp, vss) <+ -iout / 2 + gout * V(outp, vcm) + gcm * voc + cout * ddt(V(outp, vss));
        I(outn, vss) <+ iout / 2 + gout * V(outn, vcm) + gcm * voc + cout * ddt(V(outn, vss));
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
    end
endmodule
