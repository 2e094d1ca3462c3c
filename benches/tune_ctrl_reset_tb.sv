`timescale 1ns / 1ps

module tune_ctrl_reset_tb;
    localparam real CLOCK_PERIOD = 50.0;

    logic clk = 1'b0;
    logic rst_n;
    logic cal = 1'b0;
    logic decision = 1'b0;
    logic [6:0] code;
    logic clear, done, calen, tone, sample, latch, swap, clamped;
    bit watching = 1'b0;
    int unknowns = 0;

    tune_ctrl control (
        .clk(clk), .rst_n(rst_n), .cal(cal), .decision(decision), .code(code), .clear(clear),
        .done(done), .calen(calen), .tone(tone), .sample(sample), .latch(latch), .swap(swap),
        .clamped(clamped)
    );

    always #(CLOCK_PERIOD / 2) clk = !clk;

    // Each latch pulse flips the decision, so the search moves both ways
    always @(posedge latch) decision <= #2 !decision;

    // Each output on its own: an XOR of a concatenation would hide one unknown behind another
    task automatic count();
        if ((^code) === 1'bx) unknowns++;
        if ((^clear) === 1'bx) unknowns++;
        if ((^done) === 1'bx) unknowns++;
        if ((^calen) === 1'bx) unknowns++;
        if ((^tone) === 1'bx) unknowns++;
        if ((^sample) === 1'bx) unknowns++;
        if ((^latch) === 1'bx) unknowns++;
        if ((^swap) === 1'bx) unknowns++;
        if ((^clamped) === 1'bx) unknowns++;
    endtask

    always @(posedge clk) if (watching) count();
    always @(code or clear or done or calen or tone or sample or latch or swap or clamped)
        if (watching) count();

    task automatic pulse_cal();
        @(posedge clk);
        #10 cal = 1'b1;
        repeat (4) @(posedge clk);
        #10 cal = 1'b0;
    endtask

    initial begin
        // Reset from power-up, with CAL moving while it is held
        #7 rst_n = 1'b0;
        #1 watching = 1'b1;
        count();
        repeat (2) @(posedge clk);
        pulse_cal();
        repeat (4) @(posedge clk);
        #13 rst_n = 1'b1;
        repeat (10) @(posedge clk);

        // A whole calibration
        pulse_cal();
        for (int edge_count = 0; edge_count < 1000 && !done; edge_count++)
            @(posedge clk);
        repeat (10) @(posedge clk);

        // Reset in the middle of a calibration
        pulse_cal();
        repeat (100) @(posedge clk);
        #13 rst_n = 1'b0;
        #1 count();
        repeat (3) @(posedge clk);
        #13 rst_n = 1'b1;
        repeat (20) @(posedge clk);

        $display("unknowns = %0d", unknowns);
        $finish(0);
    end
endmodule
