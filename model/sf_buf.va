// sf_buf: differential follower with a cubic term, a level shift and its output resistance
`include "disciplines.vams"

module sf_buf(inp, inn, outp, outn, vss);
    inout inp, inn, outp, outn, vss;
    electrical inp, inn, outp, outn, vss;

    parameter real a1 = 0.9 from (0:inf);       // differential gain
    parameter real a3 = 0.0;                    // cubic coefficient (1/V^2), positive for compression
    parameter real shift = 0.3;                 // input less output common mode (V)
    parameter real rout = 10e3 from (0:inf);    // output resistance a side (ohm)
    parameter real cin = 0.0 from [0:inf);      // input capacitance a side (F)

    real vd, vic, vod;

    analog begin
        vd = V(inp, inn);
        vic = (V(inp, vss) + V(inn, vss)) / 2;
        vod = a1 * vd - a3 * vd * vd * vd;

        I(outp, vss) <+ (V(outp, vss) - (vic - shift + vod / 2)) / rout;
        I(outn, vss) <+ (V(outn, vss) - (vic - shift - vod / 2)) / rout;
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
    end
endmodule
