`timescale 1ns / 1ps

// Detector of the filter's phase, in codes, as the detector reports it
module phase_model #(
    parameter real TONE_PERIOD = 200.0
) (
    input  logic [6:0] code,
    input  logic       latch,
    input  logic       swap,
    output logic       decision
);
    real target = 63.5;
    real offset = 0.0;
    real noise = 0.0;
    integer seed = 1;

    logic [6:0] settled_code;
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


// tune_ctrl with its own phase model, its outputs checked every clock cycle against the sequence
// that its vote and correction must follow
module tune_channel #(
    parameter int K = 70,
    parameter int N0 = 109,
    parameter int H = 1960,
    parameter int DONE_WAIT = 16
) (
    input logic clk,
    input logic rst_n,
    input logic cal
);
    localparam logic [6:0] RESET_CODE = 7'd58;
    localparam int START_PERIODS = 4;
    localparam int SETTLE_PERIODS = 3;
    localparam int AGREE = 5;
    localparam int SYNC_EDGES = 3;
    localparam int FIRST_TRIAL = 4 * START_PERIODS + 1;
    localparam int CLEAR_CYCLES = 5;
    localparam int REPORTED = 12;
    localparam int NONE = -1;

    logic [6:0] code;
    logic clear, done, calen, tone, sample, latch, swap, clamped, decision;

    tune_ctrl #(.K(K), .N0(N0), .H(H), .DONE_WAIT(DONE_WAIT)) control (
        .clk(clk), .rst_n(rst_n), .cal(cal), .decision(decision), .code(code), .clear(clear),
        .done(done), .calen(calen), .tone(tone), .sample(sample), .latch(latch), .swap(swap),
        .clamped(clamped)
    );

    phase_model model (.code(code), .latch(latch), .swap(swap), .decision(decision));

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL %0t, K %0d N0 %0d H %0d: %s", $time, K, N0, H, message);
    endtask

    // Reference correction, computed in reals
    function automatic int unclamped(input int search);
        unclamped = search + $rtoi($floor((K * (search + N0) + H + 512) / 1024.0));
    endfunction

    function automatic int corrected(input int search);
        int sum;
        sum = unclamped(search);
        corrected = sum < 0 ? 0 : sum > 127 ? 127 : sum;
    endfunction

    function automatic logic beyond(input int search);
        beyond = unclamped(search) < 0 || unclamped(search) > 127;
    endfunction

    // Monitor state
    int cal_edges = NONE;
    bit running = 1'b0;
    int cycle = NONE;
    int since_fall = NONE;
    int bit_index, latches, fast, slow, vote_cycle, decisions;
    bit decided;
    int search_result = NONE;
    int starts = 0;
    int calibrations = 0;
    int calibration_decisions = 0;
    bit searched[128];
    int bits_by_decisions[10];
    logic [6:0] last_code = RESET_CODE;
    logic last_calen = 1'b0, last_latch = 1'b0, last_swap = 1'b0;

    // The start is due on the third clock edge after CAL rises, or after RSTN rises with CAL high
    always @(posedge cal) if (rst_n === 1'b1) cal_edges = 0;
    always @(posedge rst_n) if (cal === 1'b1) cal_edges = 0;
    always @(posedge clk) if (rst_n === 1'b1 && cal_edges != NONE && cal_edges < SYNC_EDGES) cal_edges++;

    always @(negedge rst_n) begin
        running = 1'b0;
        since_fall = NONE;
        cal_edges = NONE;
        last_code = RESET_CODE;
        last_calen = 1'b0;
        last_latch = 1'b0;
        last_swap = 1'b0;
    end

    // Only a calibration's end, or RSTN with CAL low, may raise DONE
    always @(posedge done) begin
        if (!(rst_n !== 1'b1 && cal !== 1'b1) && !(since_fall == DONE_WAIT && rst_n === 1'b1))
            fail("DONE rose with no calibration ending");
    end

    task automatic check_reset(input string label);
        if ((^{code, clear, done, calen, tone, sample, latch, swap, clamped}) === 1'bx)
            fail($sformatf("%s: unknown output", label));
        else if ({code, clear, calen, tone, sample, latch, swap, clamped} !== {RESET_CODE, 7'b1000000}
                 || done !== !cal)
            fail($sformatf("%s: code %0d, clear done calen tone sample latch swap clamped %b, expected code %0d, %b",
                           label, code,
                           {clear, done, calen, tone, sample, latch, swap, clamped}, RESET_CODE,
                           {1'b1, !cal, 6'b000000}));
    endtask

    // Idle outputs, the code where it was at the last clock edge
    task automatic check_still(input logic wanted_done, input string label);
        if ((^{code, clear, done, calen, tone, sample, latch, swap, clamped}) === 1'bx)
            fail($sformatf("%s: unknown output", label));
        else if (code !== last_code || {clear, calen, tone, sample, latch, swap} !== 6'b000000
                 || done !== wanted_done)
            fail($sformatf("%s: code %0d (was %0d), clear done calen tone sample latch swap %b",
                           label, code, last_code, {clear, done, calen, tone, sample, latch, swap}));
    endtask

    task automatic start();
        running = 1'b1;
        since_fall = NONE;
        cycle = 0;
        bit_index = 6;
        latches = 0;
        fast = 0;
        slow = 0;
        decided = 1'b0;
        decisions = 0;
        starts++;
    endtask

    // A vote: the swap undone, and the bit due to end once five agree
    task automatic vote();
        int index;
        logic sense;
        index = latches - SETTLE_PERIODS - 1;
        if (swap !== (index % 2 == 1))
            fail($sformatf("decision %0d of bit %0d taken with swap %b", index, bit_index, swap));
        if (decided)
            fail($sformatf("bit %0d took a decision after five agreed", bit_index));
        sense = decision ^ swap;
        if (sense)
            fast++;
        else
            slow++;
        decisions++;
        vote_cycle = cycle;
        decided = fast == AGREE || slow == AGREE;
    endtask

    // A bit's end: five agreeing decisions read two clock periods after the last one was latched.
    // The first to five agree is also the majority of nine, whatever the rest would have said.
    task automatic end_bit();
        logic [6:0] trial, kept;
        if (!decided || cycle != vote_cycle + 2)
            fail($sformatf("bit %0d ended after %0d fast and %0d slow decisions, %0d cycles on",
                           bit_index, fast, slow, cycle - vote_cycle));
        bits_by_decisions[fast + slow]++;
        trial = 7'd1 << bit_index;
        kept = fast == AGREE ? last_code : last_code & ~trial;
        if (bit_index == 0) begin
            if (calen)
                fail("calen still high after the last bit");
            if (code !== kept)
                fail($sformatf("search ended on %0d, expected %0d", code, kept));
            running = 1'b0;
            since_fall = 0;
            search_result = code;
            calibration_decisions = decisions;
        end else begin
            if (!calen)
                fail($sformatf("calen low after bit %0d", bit_index));
            if (code !== (kept | trial >> 1))
                fail($sformatf("bit %0d: code %0d, expected %0d", bit_index, code, kept | trial >> 1));
            bit_index--;
        end
        latches = 0;
        fast = 0;
        slow = 0;
        decided = 1'b0;
    endtask

    always @(negedge clk) begin
        if (rst_n !== 1'b1) begin
            check_reset("in reset");
        end else begin
            if ((^{code, clear, done, calen, tone, sample, latch, swap, clamped}) === 1'bx)
                fail("unknown output");

            if (cal_edges == SYNC_EDGES) begin
                cal_edges = NONE;
                start();
            end else if (running) begin
                cycle++;
            end

            if (running && !calen && cycle > FIRST_TRIAL) begin
                // The last bit may keep the code, so calen's fall marks its end
                end_bit();
            end else if (running) begin
                if ({calen, tone, sample, latch, clear, done} !==
                    {1'b1, cycle % 4 < 2, cycle % 4 == 0, cycle % 4 == 3, cycle < CLEAR_CYCLES, 1'b0})
                    fail($sformatf("cycle %0d: calen tone sample latch clear done %b", cycle,
                                   {calen, tone, sample, latch, clear, done}));
                if (cycle % 4 != 0 && swap !== last_swap)
                    fail("swap moved away from a tone period's start");
                if (cycle < FIRST_TRIAL) begin
                    if (swap !== 1'b0 || clamped !== 1'b0)
                        fail($sformatf("cycle %0d of the start: swap %b, clamped %b", cycle, swap,
                                       clamped));
                    if (code !== last_code)
                        fail($sformatf("code moved from %0d to %0d in the start", last_code, code));
                end else if (cycle == FIRST_TRIAL) begin
                    if (code !== 7'b1000000)
                        fail($sformatf("first trial code %0d", code));
                end else if (latch && !last_latch) begin
                    latches++;
                    if (latches > SETTLE_PERIODS)
                        vote();
                end else if (code !== last_code) begin
                    end_bit();
                end else if (decided && cycle >= vote_cycle + 2) begin
                    fail($sformatf("bit %0d went on after five agreeing decisions", bit_index));
                    decided = 1'b0;
                end
            end else if (calen && !last_calen) begin
                fail("calen rose out of turn");
            end

            if (!running && since_fall != NONE) begin
                if ({calen, tone, sample, latch, swap, clear} !== 6'b000000)
                    fail($sformatf("%0d cycles after calen fell: calen tone sample latch swap clear %b",
                                   since_fall, {calen, tone, sample, latch, swap, clear}));
                if (since_fall < 4 && code !== search_result)
                    fail($sformatf("%0d cycles after calen fell: code %0d, expected the search's %0d",
                                   since_fall, code, search_result));
                if (since_fall >= 4 && (code !== corrected(search_result)
                                        || clamped !== beyond(search_result)))
                    fail($sformatf("search %0d corrected to %0d, clamped %b, expected %0d, %b",
                                   search_result, code, clamped, corrected(search_result),
                                   beyond(search_result)));
                if (done !== (since_fall >= DONE_WAIT && cal_edges == NONE))
                    fail($sformatf("DONE %b %0d cycles after calen fell", done, since_fall));
                if (since_fall >= DONE_WAIT) begin
                    since_fall = NONE;
                    searched[search_result] = 1'b1;
                    calibrations++;
                end else begin
                    since_fall++;
                end
            end else if (!running) begin
                if ({calen, tone, sample, latch, swap, clear} !== 6'b000000)
                    fail($sformatf("idle: calen tone sample latch swap clear %b",
                                   {calen, tone, sample, latch, swap, clear}));
                if (code !== last_code)
                    fail($sformatf("code moved from %0d to %0d between calibrations", last_code, code));
                // A CAL not yet started may leave DONE high up to the start, three edges on
                if (cal_edges == NONE && done !== 1'b1)
                    fail("DONE low while idle");
            end
        end
        last_code = code;
        last_calen = calen;
        last_latch = latch;
        last_swap = swap;
    end
endmodule


module tune_ctrl_tb;
    localparam real CLOCK_PERIOD = 50.0;
    localparam int LONGEST_CYCLES = 3 + 17 + 7 * 4 * (3 + 9) + 40;

    logic clk = 1'b0;
    logic rst_n;
    logic cal = 1'b0;
    bit clock_running = 1'b1;
    int calibrations = 0;
    int shortest_cycles = 1000000;
    int longest_cycles = 0;

    always #(CLOCK_PERIOD / 2) if (clock_running) clk = !clk;

    // The product's correction, none at all, and one that takes codes away and clamps at 0
    tune_channel #(.K(70), .N0(109), .H(1960), .DONE_WAIT(16)) product (
        .clk(clk), .rst_n(rst_n), .cal(cal)
    );

    tune_channel #(.K(0), .N0(0), .H(0), .DONE_WAIT(4)) plain (
        .clk(clk), .rst_n(rst_n), .cal(cal)
    );

    tune_channel #(.K(-60), .N0(20), .H(-2500), .DONE_WAIT(37)) lowered (
        .clk(clk), .rst_n(rst_n), .cal(cal)
    );

    int bench_failures = 0;

    task automatic fail(input string message);
        bench_failures++;
        $display("FAIL %0t: %s", $time, message);
    endtask

    // Truncating search on the noiseless detector: the last code read too fast
    function automatic int search(input real target, input real offset);
        search = 0;
        for (int trial = 0; trial < 128; trial++)
            if (target - trial + offset > 0)
                search = trial;
    endfunction

    task automatic set_model(input real target, input real offset, input real noise);
        product.model.target = target;
        product.model.offset = offset;
        product.model.noise = noise;
        plain.model.target = target;
        plain.model.offset = offset;
        plain.model.noise = noise;
        lowered.model.target = target;
        lowered.model.offset = offset;
        lowered.model.noise = noise;
    endtask

    task automatic check_reset(input string label);
        product.check_reset(label);
        plain.check_reset(label);
        lowered.check_reset(label);
    endtask

    task automatic check_still(input logic wanted_done, input string label);
        product.check_still(wanted_done, label);
        plain.check_still(wanted_done, label);
        lowered.check_still(wanted_done, label);
    endtask

    function automatic int ended();
        ended = product.calibrations + plain.calibrations + lowered.calibrations;
    endfunction

    // CAL is moved 10 ns after a rising edge and held for four clock cycles
    task automatic pulse_cal();
        @(posedge clk);
        #10 cal = 1'b1;
        repeat (4) @(posedge clk);
        #10 cal = 1'b0;
    endtask

    // Counts clock edges from the last rise of CAL, or of RSTN, until every channel has ended
    task automatic wait_done(input int earlier, input int edges, input string label);
        while (ended() < earlier + 3 && edges < 2 * LONGEST_CYCLES) begin
            @(posedge clk);
            #1 edges++;
        end
        if (ended() != earlier + 3)
            fail($sformatf("%s: %0d of 3 calibrations ended within %0d clock cycles", label,
                           ended() - earlier, edges));
        calibrations++;
        repeat (3) @(posedge clk);
    endtask

    // Edges from CAL to the product channel's DONE
    int cal_rise_edges = -1;
    always @(posedge cal) if (rst_n === 1'b1) cal_rise_edges = 0;
    always @(posedge rst_n) if (cal === 1'b1) cal_rise_edges = 0;
    always @(posedge clk) if (cal_rise_edges >= 0) cal_rise_edges++;
    always @(posedge product.done) begin
        if (rst_n === 1'b1 && cal_rise_edges > 0) begin
            if (cal_rise_edges < shortest_cycles)
                shortest_cycles = cal_rise_edges;
            if (cal_rise_edges > longest_cycles)
                longest_cycles = cal_rise_edges;
            if (cal_rise_edges != 3 + 17 + 4 * (7 * 3 + product.calibration_decisions) + 16)
                fail($sformatf("DONE %0d edges after CAL, with %0d decisions", cal_rise_edges,
                               product.calibration_decisions));
        end
        cal_rise_edges = -1;
    end

    task automatic check_search(input int low, input int high, input string label);
        if (product.search_result < low || product.search_result > high
            || plain.search_result != product.search_result
            || lowered.search_result != product.search_result)
            fail($sformatf("%s: searches ended on %0d, %0d, %0d, expected %0d to %0d", label,
                           product.search_result, plain.search_result, lowered.search_result,
                           low, high));
    endtask

    task automatic calibrate(input real target, input real offset, input real noise, input int low,
                             input int high, input string label);
        int earlier;
        earlier = ended();
        set_model(target, offset, noise);
        pulse_cal();
        wait_done(earlier, 4, label);
        check_search(low, high, label);
    endtask

    initial begin
        real target;
        int wanted, earlier, started;

        $timeformat(-9, 0, " ns", 0);

        // Reset
        rst_n = 1'b0;
        #(3.3 * CLOCK_PERIOD);
        check_reset("in reset");
        @(posedge clk);
        #13 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1 check_still(1'b1, "after reset");
        if (product.code !== 7'd58)
            fail("reset code not 58");

        // Every search result from 0 to 127: targets from below code 0 to above 127
        for (int step = 0; step < 295; step++) begin
            target = -1.93 + 0.45 * step;
            wanted = search(target, 0.0);
            calibrate(target, 0.0, 0.0, wanted, wanted, $sformatf("target %.2f", target));
        end
        for (int result = 0; result < 128; result++)
            if (!(product.searched[result] && plain.searched[result] && lowered.searched[result]))
                fail($sformatf("no calibration ended on search result %0d", result));

        // Detector offsets under a code and of several codes, both signs
        for (int index = 0; index < 3; index++) begin
            target = index == 0 ? 4.61 : index == 1 ? 58.32 : 116.27;
            for (int shift = 0; shift < 6; shift++) begin
                real offset;
                offset = shift == 0 ? -3.62 : shift == 1 ? -0.45 : shift == 2 ? -0.21
                         : shift == 3 ? 0.17 : shift == 4 ? 0.43 : 2.71;
                wanted = search(target, offset);
                calibrate(target, offset, 0.0, wanted, wanted,
                          $sformatf("target %.2f, offset %.2f", target, offset));
            end
        end

        // Latch noise of 0.7 code rms, with and without an offset. The vote of each bit is checked
        // decision by decision; the result stays within a code of the noiseless searches.
        begin
            integer seed;
            real offset;
            int low, high;
            seed = 7;
            for (int run = 0; run < 96; run++) begin
                target = $dist_uniform(seed, 150, 12550) / 100.0;
                offset = run < 32 ? 0.0 : $dist_uniform(seed, -60, 60) / 100.0;
                low = search(target, 0.0) < search(target, offset) ? search(target, 0.0)
                      : search(target, offset);
                high = search(target, 0.0) > search(target, offset) ? search(target, 0.0)
                       : search(target, offset);
                calibrate(target, offset, 0.7, low - 1, high + 1,
                          $sformatf("target %.2f, offset %.2f, noise 0.7", target, offset));
            end
        end
        for (int count = 5; count <= 9; count++)
            if (product.bits_by_decisions[count] == 0)
                fail($sformatf("no bit took %0d decisions", count));

        // CAL raised again in the middle of the search and while DONE is pending
        earlier = ended();
        started = product.starts;
        set_model(12.38, 0.0, 0.0);
        pulse_cal();
        repeat (150) @(posedge clk);
        set_model(100.74, 0.0, 0.0);
        pulse_cal();
        wait_done(earlier, 4, "CAL again during the search");
        check_search(100, 100, "CAL again during the search");
        if (product.starts - started != 2)
            fail($sformatf("%0d starts for two CAL pulses", product.starts - started));

        earlier = ended();
        set_model(40.16, 0.0, 0.0);
        pulse_cal();
        wait (product.calen === 1'b0 && plain.calen === 1'b0);
        set_model(9.57, 0.0, 0.0);
        #10 cal = 1'b1;
        repeat (4) @(posedge clk);
        #10 cal = 1'b0;
        wait_done(earlier, 4, "CAL again before DONE");
        check_search(9, 9, "CAL again before DONE");

        // CAL held high through a reset: one calibration after it, and DONE low until it ends
        earlier = ended();
        started = product.starts;
        set_model(77.45, 0.0, 0.0);
        @(posedge clk);
        #13 rst_n = 1'b0;
        #10 cal = 1'b1;
        #1 check_reset("CAL high in reset");
        repeat (3) @(posedge clk);
        #13 rst_n = 1'b1;
        wait_done(earlier, 0, "CAL high through reset");
        check_search(77, 77, "CAL high through reset");
        repeat (200) @(posedge clk);
        #1 check_still(1'b1, "CAL still high after its calibration");
        if (product.starts - started != 1)
            fail($sformatf("%0d calibrations started with CAL held high through reset",
                           product.starts - started));
        #10 cal = 1'b0;

        // RSTN in the middle of a calibration, with CAL low
        set_model(45.83, 0.0, 0.0);
        pulse_cal();
        repeat (200) @(posedge clk);
        #13 rst_n = 1'b0;
        #1 check_reset("RSTN during a calibration");
        repeat (3) @(posedge clk);
        #13 rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #1 check_still(1'b1, "after RSTN");
        calibrate(45.83, 0.0, 0.0, 45, 45, "calibration after RSTN");

        // CAL while the clock is stopped: DONE falls, nothing else moves until the clock returns
        calibrate(20.22, 0.0, 0.0, 20, 20, "before the clock stops");
        earlier = ended();
        set_model(44.47, 0.0, 0.0);
        @(negedge clk);
        clock_running = 1'b0;
        #10 cal = 1'b1;
        #2000;
        check_still(1'b0, "CAL with the clock stopped");
        clock_running = 1'b1;
        repeat (4) @(posedge clk);
        #10 cal = 1'b0;
        wait_done(earlier, 4, "CAL with the clock stopped");
        check_search(44, 44, "CAL with the clock stopped");

        // RSTN with the clock stopped: the reset code with clear low, no clock edge needed
        @(negedge clk);
        clock_running = 1'b0;
        #10 rst_n = 1'b0;
        #1 check_reset("RSTN with the clock stopped");
        #500 rst_n = 1'b1;
        #1 check_still(1'b1, "RSTN released with the clock stopped");
        if (product.code !== 7'd58 || product.clear !== 1'b0)
            fail("bank not at the reset code with clear low after RSTN with the clock stopped");
        #500 clock_running = 1'b1;
        repeat (10) @(posedge clk);
        #1 check_still(1'b1, "clock back after RSTN");

        if (calibrations != 295 + 18 + 96 + 6)
            fail($sformatf("%0d calibrations ran", calibrations));
        $display("calibrations = %0d", calibrations);
        $display("decisions_per_bit = %0d %0d %0d %0d %0d (5 to 9)", product.bits_by_decisions[5],
                 product.bits_by_decisions[6], product.bits_by_decisions[7],
                 product.bits_by_decisions[8], product.bits_by_decisions[9]);
        $display("shortest_calibration_cycles = %0d", shortest_cycles);
        $display("longest_calibration_cycles = %0d", longest_cycles);
        $display("failures = %0d", bench_failures + product.failures + plain.failures
                 + lowered.failures);
        $finish(0);
    end
endmodule
