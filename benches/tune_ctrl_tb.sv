`timescale 1ns / 1ps

// Detector of the filter's phase, in codes, as cal_sample reports it
module phase_model #(
    parameter real TONE_PERIOD = 200.0
) (
    input  logic [5:0] code,
    input  logic       latch,
    input  logic       swap,
    output logic       decision
);
    real target = 31.5;
    real offset = 0.0;
    real noise = 0.0;
    integer seed = 1;

    logic [5:0] settled_code;
    real signal, disturbance;

    // The filter answers a code step two tone periods later
    always @(code) settled_code <= #(2 * TONE_PERIOD) code;

    // The swap inverts the filter's signal but not the latch's own offset and noise
    initial decision = 1'b0;
    always @(posedge latch) begin
        signal = target - settled_code;
        if (swap)
            signal = -signal;
        disturbance = noise > 0 ? noise * $dist_normal(seed, 0, 1000) / 1000.0 : 0.0;
        decision <= #2 signal + offset + disturbance > 0;
    end
endmodule


// tune_ctrl with its own model, checked against the reference sequence every clock cycle
module tune_channel #(
    parameter int CODE_OFFSET = 0,
    parameter int SWAPPED_PERIODS = 24
) (
    input logic       clk,
    input logic       rst_n,
    input logic       cal,
    input logic [4:0] expected,
    input logic       period_start,
    input logic       first_period,
    input logic       last_period
);
    localparam logic [5:0] RESET_CODE = 6'd29;
    localparam int REPORTED = 12;

    logic [5:0] code;
    logic done, calen, tone, sample, latch, swap, decision;

    tune_ctrl #(.CODE_OFFSET(CODE_OFFSET)) control (
        .clk(clk), .rst_n(rst_n), .cal(cal), .decision(decision), .code(code), .done(done),
        .calen(calen), .tone(tone), .sample(sample), .latch(latch), .swap(swap)
    );

    phase_model model (.code(code), .latch(latch), .swap(swap), .decision(decision));

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL %0t, CODE_OFFSET %0d: %s", $time, CODE_OFFSET, message);
    endtask

    function automatic int clamped(input int value);
        clamped = value < 0 ? 0 : value > 63 ? 63 : value;
    endfunction

    task automatic check_code(input int search, input int tolerance, input string label);
        int wanted;
        wanted = clamped(search + CODE_OFFSET);
        if (!done)
            fail($sformatf("%s: DONE low at the end", label));
        else if ((^code) === 1'bx || code > wanted + tolerance || code + tolerance < wanted)
            fail($sformatf("%s: code %0d, expected %0d", label, code, wanted));
    endtask

    task automatic check_idle(input logic [5:0] wanted, input string label);
        if ((^{code, done, calen, tone, sample, latch, swap}) === 1'bx)
            fail($sformatf("%s: unknown output", label));
        else if ({code, done, calen, tone, sample, latch, swap} !== {wanted, 6'b100000})
            fail($sformatf("%s: code %0d, done calen strobes %b%b%b%b%b%b, expected code %0d",
                           label, code, done, calen, tone, sample, latch, swap, wanted));
    endtask

    task automatic check_reset(input string label);
        check_idle(RESET_CODE, label);
    endtask

    // Outputs against the reference sequence, half a clock after each edge
    logic last_calen, last_swap;
    logic [5:0] last_code;
    int swapped_periods;

    always @(negedge clk) begin
        if (rst_n) begin
            if ({calen, done, tone, sample, latch} !== expected)
                fail($sformatf("calen done tone sample latch %b%b%b%b%b, expected %b", calen, done,
                               tone, sample, latch, expected));

            if (period_start) begin
                if (first_period)
                    swapped_periods = 0;
                if (swap === 1'b1)
                    swapped_periods++;
            end else if (swap !== last_swap) begin
                fail("swap changed away from a tone period's start");
            end
            if (!expected[4] && swap !== 1'b0)
                fail("swap high outside a calibration");
            if (last_period && swapped_periods != SWAPPED_PERIODS)
                fail($sformatf("%0d tone periods swapped in a calibration, expected %0d",
                               swapped_periods, SWAPPED_PERIODS));

            if ((^code) === 1'bx)
                fail("unknown code");
            else if (!calen && !last_calen && code !== last_code)
                fail($sformatf("code moved from %0d to %0d between calibrations", last_code, code));
        end
        last_calen = calen;
        last_swap = swap;
        last_code = code;
    end
endmodule


module tune_ctrl_tb;
    localparam real CLOCK_PERIOD = 50.0;
    localparam int START_PERIODS = 8;
    localparam int SETTLE_PERIODS = 3;
    localparam int DECISIONS = 9;

    // Reference sequence: calen rises on the third clock edge after CAL rises (two synchroniser
    // stages and the edge detector), the bits start at the second edge of a tone period, and DONE
    // rises one tone period after calen falls.
    localparam int SYNC_EDGES = 3;
    localparam int CALEN_CYCLES = 4 * START_PERIODS + 1 + 6 * 4 * (SETTLE_PERIODS + DECISIONS);
    localparam int DONE_CYCLE = CALEN_CYCLES + 4;
    localparam int CALIBRATION_CYCLES = SYNC_EDGES + DONE_CYCLE;
    localparam int SWAPPED_PERIODS = 6 * (DECISIONS / 2);
    localparam int IDLE = -1;
    localparam int NO_CAL = 1000;

    logic clk = 1'b0;
    logic rst_n;
    logic cal = 1'b0;
    bit clock_running = 1'b1;
    int cycle = IDLE;
    int edges_since_cal = NO_CAL;
    int measured_cycles = -1;
    int calibrations = 0;

    always #(CLOCK_PERIOD / 2) if (clock_running) clk = !clk;

    always @(posedge cal) edges_since_cal = 0;

    logic [4:0] expected = 5'b01000;
    logic period_start = 1'b0;
    logic first_period = 1'b0;
    logic last_period = 1'b0;

    // Expected calen, done, tone, sample and latch, and where swap may move
    task automatic follow();
        logic running;
        running = cycle >= 0 && cycle < CALEN_CYCLES;
        expected = {running, !(cycle >= 0 && cycle < DONE_CYCLE), running && cycle % 4 < 2,
                    running && cycle % 4 == 0, running && cycle % 4 == 3};
        period_start = running && cycle % 4 == 0;
        first_period = cycle == 0;
        last_period = cycle == DONE_CYCLE;
    endtask

    always @(negedge rst_n) begin
        cycle = IDLE;
        edges_since_cal = NO_CAL;
        follow();
    end

    always @(posedge clk) begin
        if (rst_n) begin
            if (edges_since_cal < NO_CAL)
                edges_since_cal++;
            if (edges_since_cal == SYNC_EDGES)
                cycle = 0;
            else if (cycle >= DONE_CYCLE)
                cycle = IDLE;
            else if (cycle != IDLE)
                cycle++;
            follow();
        end
    end

    tune_channel #(.CODE_OFFSET(0), .SWAPPED_PERIODS(SWAPPED_PERIODS)) centred (
        .clk(clk), .rst_n(rst_n), .cal(cal), .expected(expected), .period_start(period_start),
        .first_period(first_period), .last_period(last_period)
    );

    tune_channel #(.CODE_OFFSET(3), .SWAPPED_PERIODS(SWAPPED_PERIODS)) raised (
        .clk(clk), .rst_n(rst_n), .cal(cal), .expected(expected), .period_start(period_start),
        .first_period(first_period), .last_period(last_period)
    );

    tune_channel #(.CODE_OFFSET(-3), .SWAPPED_PERIODS(SWAPPED_PERIODS)) lowered (
        .clk(clk), .rst_n(rst_n), .cal(cal), .expected(expected), .period_start(period_start),
        .first_period(first_period), .last_period(last_period)
    );

    int bench_failures = 0;

    task automatic fail(input string message);
        bench_failures++;
        $display("FAIL %0t: %s", $time, message);
    endtask

    // Truncating search on the noiseless detector: the last code read too fast
    function automatic int search(input real target, input real offset);
        search = 0;
        for (int trial = 0; trial < 64; trial++)
            if (target - trial + offset > 0)
                search = trial;
    endfunction

    task automatic set_model(input real target, input real offset, input real noise);
        centred.model.target = target;
        centred.model.offset = offset;
        centred.model.noise = noise;
        raised.model.target = target;
        raised.model.offset = offset;
        raised.model.noise = noise;
        lowered.model.target = target;
        lowered.model.offset = offset;
        lowered.model.noise = noise;
    endtask

    task automatic check_codes(input int wanted, input int tolerance, input string label);
        centred.check_code(wanted, tolerance, label);
        raised.check_code(wanted, tolerance, label);
        lowered.check_code(wanted, tolerance, label);
    endtask

    task automatic check_reset(input string label);
        centred.check_reset(label);
        raised.check_reset(label);
        lowered.check_reset(label);
    endtask

    // CAL is moved 10 ns after a rising edge and held for four clock cycles
    task automatic pulse_cal();
        @(posedge clk);
        #10 cal = 1'b1;
        repeat (4) @(posedge clk);
        #10 cal = 1'b0;
    endtask

    // Counts clock edges from the last rise of CAL up to DONE
    task automatic wait_done(input string label);
        int edges;
        edges = 4;
        while (!(centred.done && raised.done && lowered.done) && edges < 2 * CALIBRATION_CYCLES) begin
            @(posedge clk);
            #1 edges++;
        end
        if (!(centred.done && raised.done && lowered.done))
            fail($sformatf("%s: no DONE within %0d clock cycles", label, edges));
        else if (edges != CALIBRATION_CYCLES)
            fail($sformatf("%s: DONE after %0d clock cycles, expected %0d", label, edges,
                           CALIBRATION_CYCLES));
        measured_cycles = edges;
        calibrations++;
        repeat (3) @(posedge clk);
    endtask

    task automatic calibrate(input real target, input real offset, input real noise,
                             input int tolerance, input string label);
        set_model(target, offset, noise);
        pulse_cal();
        wait_done(label);
        check_codes(search(target, offset), tolerance, label);
    endtask

    initial begin
        real target;
        int search_code;

        $timeformat(-9, 0, " ns", 0);

        // Reset
        rst_n = 1'b0;
        #(3.3 * CLOCK_PERIOD);
        check_reset("in reset");
        @(posedge clk);
        #13 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1 check_reset("after reset");

        // Every target from below code 0 to above 63
        for (int step = 0; step < 150; step++) begin
            target = -1.93 + 0.45 * step;
            calibrate(target, 0.0, 0.0, 0, $sformatf("target %.2f", target));
        end

        // Detector offsets under a code and of several codes, both signs
        for (int index = 0; index < 3; index++) begin
            target = index == 0 ? 4.61 : index == 1 ? 29.32 : 58.27;
            for (int shift = 0; shift < 6; shift++) begin
                real offset;
                offset = shift == 0 ? -3.62 : shift == 1 ? -0.45 : shift == 2 ? -0.21
                         : shift == 3 ? 0.17 : shift == 4 ? 0.43 : 2.71;
                calibrate(target, offset, 0.0, 0,
                          $sformatf("target %.2f, offset %.2f", target, offset));
            end
        end

        // Latch noise of 0.7 code rms: the majority with the swapped decisions undone holds the
        // code within one of the noiseless search. Counting the swapped ones unchanged leaves
        // about one vote of margin and misses by two or more in several of these runs.
        begin
            integer seed;
            seed = 7;
            for (int run = 0; run < 64; run++) begin
                target = $dist_uniform(seed, 150, 6150) / 100.0;
                calibrate(target, 0.0, 0.7, 1, $sformatf("target %.2f, noise 0.7", target));
            end
        end

        // CAL raised again in the middle of the search and while DONE is pending
        set_model(12.38, 0.0, 0.0);
        pulse_cal();
        repeat (150) @(posedge clk);
        set_model(50.74, 0.0, 0.0);
        pulse_cal();
        wait_done("CAL again during the search");
        check_codes(search(50.74, 0.0), 0, "CAL again during the search");

        set_model(40.16, 0.0, 0.0);
        pulse_cal();
        wait (centred.calen === 1'b0);
        set_model(9.57, 0.0, 0.0);
        #10 cal = 1'b1;
        repeat (4) @(posedge clk);
        #10 cal = 1'b0;
        wait_done("CAL again before DONE");
        check_codes(search(9.57, 0.0), 0, "CAL again before DONE");

        // RSTN in the middle of a calibration
        set_model(45.83, 0.0, 0.0);
        pulse_cal();
        repeat (200) @(posedge clk);
        #13 rst_n = 1'b0;
        #1 check_reset("RSTN during a calibration");
        repeat (3) @(posedge clk);
        #13 rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #1 check_reset("after RSTN");
        calibrate(45.83, 0.0, 0.0, 0, "calibration after RSTN");

        // CAL while the clock is stopped: nothing moves until the clock returns
        calibrate(20.22, 0.0, 0.0, 0, "before the clock stops");
        search_code = search(20.22, 0.0);
        set_model(44.47, 0.0, 0.0);
        @(negedge clk);
        clock_running = 1'b0;
        #10 cal = 1'b1;
        #2000;
        centred.check_idle(6'(search_code), "CAL with the clock stopped");
        raised.check_idle(6'(search_code + 3), "CAL with the clock stopped");
        lowered.check_idle(6'(search_code - 3), "CAL with the clock stopped");
        clock_running = 1'b1;
        repeat (4) @(posedge clk);
        #10 cal = 1'b0;
        wait_done("CAL with the clock stopped");
        check_codes(search(44.47, 0.0), 0, "CAL with the clock stopped");

        if (calibrations != 150 + 18 + 64 + 5)
            fail($sformatf("%0d calibrations ran", calibrations));
        $display("calibrations = %0d", calibrations);
        $display("calibration_cycles = %0d", measured_cycles);
        $display("failures = %0d", bench_failures + centred.failures + raised.failures
                 + lowered.failures);
        $finish(0);
    end
endmodule
