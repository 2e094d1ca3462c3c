`timescale 1ns / 1ps

// One input and one output vector, because vlnggen reorders separate ports. Both are MSB first:
// pins_in is clk, rst_n, cal, decision, and pins_out is code[6:0], clear, done, calen, tone, sample,
// latch, swap, clamped.
module tune_cosim (
    input  logic [3:0]  pins_in,
    output logic [14:0] pins_out
);
    // An adc_bridge reports an unknown between in_low and in_high, and 0 to x to 1 would make two
    // rising clock edges, so an unknown input is read as 0.
    logic clk, rst_n, cal, decision;
    assign clk = pins_in[3] === 1'b1;
    assign rst_n = pins_in[2] === 1'b1;
    assign cal = pins_in[1] === 1'b1;
    assign decision = pins_in[0] === 1'b1;

    tune_ctrl control (
        .clk(clk),
        .rst_n(rst_n),
        .cal(cal),
        .decision(decision),
        .code(pins_out[14:8]),
        .clear(pins_out[7]),
        .done(pins_out[6]),
        .calen(pins_out[5]),
        .tone(pins_out[4]),
        .sample(pins_out[3]),
        .latch(pins_out[2]),
        .swap(pins_out[1]),
        .clamped(pins_out[0])
    );
endmodule
