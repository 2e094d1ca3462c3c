`timescale 1ns / 1ps

// Sequencer and successive-approximation search of the cutoff tuning loop. A rising CAL turns the
// calibration blocks on and starts a square tone at CLK / 4 with the sampler's strobes, and after
// START_PERIODS tone periods the capacitor code is searched from the MSB down. Each bit's trial code
// settles for SETTLE_PERIODS tone periods and the bit follows the majority of DECISIONS latch
// decisions, with the swapped ones undone. CODE_OFFSET is then added, the calibration blocks turn
// off and DONE rises one tone period later.
module tune_ctrl #(
    parameter logic [5:0] RESET_CODE = 6'd29,
    // The lock sits 6.6 to 8.6 % above 5 MHz over the corners; six codes centre it (doc/sizing.rst).
    parameter int CODE_OFFSET = 6,
    parameter int START_PERIODS = 8,
    parameter int SETTLE_PERIODS = 3,
    parameter int DECISIONS = 9
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       decision,
    output logic [5:0] code,
    output logic       done,
    output logic       calen,
    output logic       tone,
    output logic       sample,
    output logic       latch,
    output logic       swap
);
    localparam int BIT_PERIODS = SETTLE_PERIODS + DECISIONS;
    localparam int LONGEST_WAIT = START_PERIODS > BIT_PERIODS ? START_PERIODS : BIT_PERIODS;
    localparam int PERIOD_WIDTH = $clog2(LONGEST_WAIT + 1);
    localparam int VOTE_WIDTH = $clog2(DECISIONS + 1);

    typedef enum logic [1:0] {IDLE, START, SEARCH, FINISH} state_t;

    state_t state;
    logic cal_meta, cal_sync, cal_seen;
    logic [1:0] phase;
    logic [PERIOD_WIDTH-1:0] periods;
    logic [2:0] bit_index;
    logic [VOTE_WIDTH-1:0] votes;

    // Odd decisions of a bit are taken with the sampler's inputs swapped
    function automatic logic [2**PERIOD_WIDTH-1:0] swap_pattern();
        swap_pattern = '0;
        for (int period = SETTLE_PERIODS; period < BIT_PERIODS; period++)
            swap_pattern[period] = (period - SETTLE_PERIODS) % 2 == 1;
    endfunction

    localparam logic [2**PERIOD_WIDTH-1:0] SWAPPED = swap_pattern();

    function automatic logic [5:0] trimmed(input logic [5:0] search);
        int sum;
        sum = $signed({1'b0, search}) + CODE_OFFSET;
        if (sum < 0)
            trimmed = 6'd0;
        else if (sum > 63)
            trimmed = 6'd63;
        else
            trimmed = sum[5:0];
    endfunction

    // Kind of the coming clock edge
    logic starting, reading, wrapping;
    assign starting = cal_sync && !cal_seen;
    assign reading = phase == 2'd0;
    assign wrapping = phase == 2'd3;

    // Vote and bit decision
    logic sense, keep;
    logic [VOTE_WIDTH-1:0] tally;
    logic [5:0] trial_bit, kept;
    logic [1:0] next_phase;

    always_comb begin
        // The decision was latched at the ph 3 edge, 100 ns before it is read here, so it needs
        // no synchroniser.
        sense = decision ^ SWAPPED[periods];
        tally = votes + VOTE_WIDTH'(sense);

        // A bit is kept on a majority of "too fast", so the search ends on the last code read too
        // fast and truncates. A half-LSB trial can't be applied with a sign-only detector and a
        // 6-bit bank, so CODE_OFFSET carries the mean rounding error as well.
        keep = tally > VOTE_WIDTH'(DECISIONS / 2);
        trial_bit = 6'd1 << bit_index;
        kept = keep ? code : code & ~trial_bit;
        next_phase = phase + 2'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_meta <= 1'b0;
            cal_sync <= 1'b0;
            cal_seen <= 1'b0;
            state <= IDLE;
            phase <= 2'd0;
            periods <= '0;
            bit_index <= 3'd0;
            votes <= '0;
            code <= RESET_CODE;
            done <= 1'b1;
            calen <= 1'b0;
            tone <= 1'b0;
            sample <= 1'b0;
            latch <= 1'b0;
            swap <= 1'b0;
        end else begin
            // CAL synchroniser. A CAL held high through reset reads as a rising edge.
            cal_meta <= cal;
            cal_sync <= cal_meta;
            cal_seen <= cal_sync;

            if (starting) begin
                state <= START;
                phase <= 2'd0;
                periods <= '0;
                votes <= '0;
                bit_index <= 3'd5;
                done <= 1'b0;
                calen <= 1'b1;
                tone <= 1'b1;
                sample <= 1'b1;
                latch <= 1'b0;
                swap <= 1'b0;
            end else begin
                phase <= state == IDLE ? 2'd0 : next_phase;

                // Tone and strobes
                if (state == START || state == SEARCH) begin
                    tone <= !next_phase[1];
                    sample <= next_phase == 2'd0;
                    latch <= next_phase == 2'd3;
                end

                case (state)
                    START:
                        if (reading) begin
                            if (periods == PERIOD_WIDTH'(START_PERIODS)) begin
                                state <= SEARCH;
                                periods <= '0;
                                code <= 6'b100000;
                            end else begin
                                periods <= periods + 1'b1;
                            end
                        end

                    SEARCH: begin
                        if (wrapping)
                            swap <= SWAPPED[periods + 1'b1];

                        if (reading) begin
                            if (periods >= PERIOD_WIDTH'(SETTLE_PERIODS))
                                votes <= tally;

                            if (periods == PERIOD_WIDTH'(BIT_PERIODS - 1)) begin
                                periods <= '0;
                                votes <= '0;
                                if (bit_index == 3'd0) begin
                                    state <= FINISH;
                                    code <= trimmed(kept);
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
                            end
                        end
                    end

                    FINISH:
                        if (reading) begin
                            state <= IDLE;
                            done <= 1'b1;
                        end

                    default: ;
                endcase
            end
        end
    end
endmodule
