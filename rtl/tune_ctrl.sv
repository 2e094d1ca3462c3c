`timescale 1ns / 1ps

// Sequencer and successive-approximation search of the cutoff tuning loop. A rising CAL turns the
// calibration blocks on, closes every bank unit for the first tone period and runs a square tone at
// CLK / 4 with the sampler's strobes; after START_PERIODS tone periods the 7-bit code is searched
// from the MSB down, each trial settling for SETTLE_PERIODS before its bit follows the first five of
// at most nine decisions to agree. The truncated result is corrected in proportion one tone period
// after the calibration blocks turn off, and DONE rises DONE_WAIT clock periods after they do.
module tune_ctrl #(
    parameter logic [6:0] RESET_CODE = 7'd58,
    parameter int START_PERIODS = 4,
    parameter int SETTLE_PERIODS = 3,
    // Correction c = s + ((K (s + N0) + H + 512) >> 10): N0 is the bank's fixed part in LSBs, K and H come
    // from the five corners' calibrations against the cutoff at every code (doc/sizing.rst, "Correction").
    parameter int K = 70,
    parameter int N0 = 109,
    parameter int H = 1960,
    parameter int DONE_WAIT = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       decision,
    output logic [6:0] code,
    output logic       clear,
    output logic       done,
    output logic       calen,
    output logic       tone,
    output logic       sample,
    output logic       latch,
    output logic       swap,
    output logic       clamped
);
    localparam int AGREE = 5;
    localparam int LAST_READ = SETTLE_PERIODS + 2 * AGREE - 1;
    localparam int LONGEST_COUNT = START_PERIODS > LAST_READ ? START_PERIODS : LAST_READ;
    localparam int PERIOD_WIDTH = $clog2(LONGEST_COUNT + 1);
    // The corrected code is loaded one tone period after calen falls
    localparam int CORRECTION_CYCLE = 4;
    localparam int CYCLE_WIDTH = $clog2(DONE_WAIT + 1);

    if (DONE_WAIT < CORRECTION_CYCLE) begin : done_wait_too_short
        $error("DONE_WAIT must cover the correction, at least %0d clock periods", CORRECTION_CYCLE);
    end
    if (START_PERIODS < 2) begin : start_too_short
        $error("START_PERIODS must hold clear for a tone period, at least 2");
    end

    typedef enum logic [1:0] {IDLE, START, SEARCH, FINISH} state_t;

    state_t state;
    logic cal_meta, cal_sync, cal_seen, cal_taken;
    logic clearing, finished;
    logic [1:0] phase;
    logic [PERIOD_WIDTH-1:0] periods;
    logic [2:0] bit_index;
    logic [2:0] fast_votes, slow_votes;
    logic [CYCLE_WIDTH-1:0] cycles;

    // The read at count p is vote p - SETTLE_PERIODS of the bit, and odd votes are taken swapped
    function automatic logic swapped_at(input logic [PERIOD_WIDTH-1:0] count);
        swapped_at = count >= PERIOD_WIDTH'(SETTLE_PERIODS)
                     && ((count - PERIOD_WIDTH'(SETTLE_PERIODS)) & 1'b1) == 1'b1;
    endfunction

    // Kind of the coming clock edge
    logic starting, reading, wrapping;
    assign starting = cal_sync && !cal_seen;
    assign reading = phase == 2'd0;
    assign wrapping = phase == 2'd3;

    // Vote and bit decision
    logic voting, sense, fast_agree, slow_agree, decided;
    logic [6:0] trial_bit, kept;
    logic [1:0] next_phase;

    always_comb begin
        // The decision was latched at the phase 3 edge, 100 ns before it is read here, so it needs
        // no synchroniser.
        voting = periods >= PERIOD_WIDTH'(SETTLE_PERIODS);
        sense = decision ^ swapped_at(periods);

        // Five agreeing decisions settle a majority of nine, so the bit ends there. A bit is kept on
        // "too fast", so the search ends on the last code read too fast and truncates.
        fast_agree = sense && fast_votes == 3'(AGREE - 1);
        slow_agree = !sense && slow_votes == 3'(AGREE - 1);
        decided = voting && (fast_agree || slow_agree);
        trial_bit = 7'd1 << bit_index;
        kept = fast_agree ? code : code & ~trial_bit;
        next_phase = phase + 2'd1;
    end

    // Correction in proportion to the search's result, rounded by an added half and a floor shift
    logic [6:0] corrected;
    logic beyond;

    always_comb begin
        int scaled, sum;
        scaled = (K * (int'(code) + N0) + H + 512) >>> 10;
        sum = int'(code) + scaled;
        beyond = sum < 0 || sum > 127;
        if (sum < 0)
            corrected = 7'd0;
        else if (sum > 127)
            corrected = 7'd127;
        else
            corrected = 7'(sum);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_meta <= 1'b0;
            cal_sync <= 1'b0;
            cal_seen <= 1'b0;
            cal_taken <= 1'b0;
            state <= IDLE;
            phase <= 2'd0;
            periods <= '0;
            bit_index <= 3'd0;
            fast_votes <= 3'd0;
            slow_votes <= 3'd0;
            cycles <= '0;
            code <= RESET_CODE;
            clearing <= 1'b0;
            finished <= 1'b1;
            calen <= 1'b0;
            tone <= 1'b0;
            sample <= 1'b0;
            latch <= 1'b0;
            swap <= 1'b0;
            clamped <= 1'b0;
        end else begin
            // CAL synchroniser. A CAL held high through reset reads as a rising edge.
            cal_meta <= cal;
            cal_sync <= cal_meta;
            cal_seen <= cal_sync;
            cal_taken <= cal_seen;

            if (starting) begin
                state <= START;
                phase <= 2'd0;
                periods <= '0;
                bit_index <= 3'd6;
                fast_votes <= 3'd0;
                slow_votes <= 3'd0;
                clearing <= 1'b1;
                finished <= 1'b0;
                calen <= 1'b1;
                tone <= 1'b1;
                sample <= 1'b1;
                latch <= 1'b0;
                swap <= 1'b0;
                clamped <= 1'b0;
            end else begin
                // Tone and strobes
                if (state == START || state == SEARCH) begin
                    phase <= next_phase;
                    tone <= !next_phase[1];
                    sample <= next_phase == 2'd0;
                    latch <= next_phase == 2'd3;
                end

                case (state)
                    // clear falls on the start's second read, five clock periods after it rose
                    START:
                        if (reading) begin
                            if (periods == PERIOD_WIDTH'(1))
                                clearing <= 1'b0;
                            if (periods == PERIOD_WIDTH'(START_PERIODS)) begin
                                state <= SEARCH;
                                periods <= '0;
                                code <= 7'b1000000;
                            end else begin
                                periods <= periods + 1'b1;
                            end
                        end

                    SEARCH: begin
                        if (wrapping)
                            swap <= swapped_at(periods + 1'b1);

                        if (reading) begin
                            if (decided) begin
                                periods <= '0;
                                fast_votes <= 3'd0;
                                slow_votes <= 3'd0;
                                if (bit_index == 3'd0) begin
                                    state <= FINISH;
                                    cycles <= '0;
                                    code <= kept;
                                    calen <= 1'b0;
                                    tone <= 1'b0;
                                    sample <= 1'b0;
                                    latch <= 1'b0;
                                    swap <= 1'b0;
                                end else begin
                                    code <= kept | (trial_bit >> 1);
                                    bit_index <= bit_index - 3'd1;
                                end
                            end else begin
                                periods <= periods + 1'b1;
                                if (voting && sense)
                                    fast_votes <= fast_votes + 3'd1;
                                if (voting && !sense)
                                    slow_votes <= slow_votes + 3'd1;
                            end
                        end
                    end

                    FINISH: begin
                        cycles <= cycles + 1'b1;
                        if (cycles == CYCLE_WIDTH'(CORRECTION_CYCLE - 1)) begin
                            code <= corrected;
                            clamped <= beyond;
                        end
                        if (cycles == CYCLE_WIDTH'(DONE_WAIT - 1)) begin
                            state <= IDLE;
                            finished <= 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    // clear follows RSTN without a clock, so the bank's plates go to VSS from power-up.
    assign clear = !rst_n || clearing;

    // With CAL low, RSTN leaves the reset code on the bank and DONE high. A CAL that the synchroniser
    // has not passed yet holds DONE low, so a CAL held high through the reset starts one calibration
    // with no DONE pulse before it. The mask lifts one clock after finished falls, so DONE cannot
    // glitch high between them.
    assign done = finished && !(cal && !cal_taken);
endmodule
