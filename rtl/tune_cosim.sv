`timescale 1ns / 1ps

// One input and one output vector, because vlnggen reorders separate ports
module tune_cosim (
    input  logic [3:0]  pins_in,
    output logic [11:0] pins_out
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
        .code(pins_out[11:6]),
        .done(pins_out[5]),
        .calen(pins_out[4]),
        .tone(pins_out[3]),
        .sample(pins_out[2]),
        .latch(pins_out[1]),
        .swap(pins_out[0])
    );
endmodule
