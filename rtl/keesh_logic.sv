// Keesh loop logic
`timescale 1ns / 1ps

module keesh_logic (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       early,
    output logic [8:0] code,
    output logic       vctrl_preset,
    output logic       lock,
    output logic       cal_fail,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata
);

    // Register addresses
    localparam logic [3:0] ADDR_CONTROL       = 4'd0;
    localparam logic [3:0] ADDR_BIAS_WAIT     = 4'd1;
    localparam logic [3:0] ADDR_STRIDE        = 4'd2;
    localparam logic [3:0] ADDR_SEARCH_WAIT   = 4'd3;
    localparam logic [3:0] ADDR_FINE_SETTLING = 4'd4;
    localparam logic [3:0] ADDR_ACQUIRE       = 4'd5;
    localparam logic [3:0] ADDR_TRACK         = 4'd6;
    localparam logic [3:0] ADDR_WINDOW        = 4'd7;
    localparam logic [3:0] ADDR_GAP           = 4'd8;
    localparam logic [3:0] ADDR_STATUS        = 4'd9;
    localparam logic [3:0] ADDR_CODE_LOW      = 4'd10;
    localparam logic [3:0] ADDR_CODE_HIGH     = 4'd11;

    localparam logic [8:0]        CODE_MAX   = 9'd511;
    localparam logic [4:0]        TAP_TOP    = 5'd16;
    localparam logic [4:0]        LOSS_RUN   = 5'd16;
    localparam logic [4:0]        FINE_LAST  = 5'b00010;
    localparam logic [7:0]        WAIT_LIMIT = 8'd6;
    localparam logic signed [3:0] VOTE_LIMIT = 4'sd7;

    // Synchronise the reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Synchronise early
    // These two flops have no reset. They fill with real samples on the two edges that the reset
    // synchroniser needs.
    logic [1:0] early_sync;
    logic       decision_up;

    always_ff @(posedge clk_div)
        early_sync <= {early_sync[0], early};

    assign decision_up = early_sync[1];

    // Decode the writes
    logic restart;
    logic code_write;
    logic threshold_write;

    assign restart         = reg_we && reg_addr == ADDR_CONTROL && reg_wdata[1];
    assign code_write      = reg_we && reg_addr == ADDR_CODE_LOW;
    assign threshold_write = reg_we && (reg_addr == ADDR_ACQUIRE || reg_addr == ADDR_TRACK);

    // Store the registers
    logic       enable;
    logic       override;
    logic [7:0] bias_wait;
    logic [7:0] stride;
    logic [7:0] search_wait;
    logic [7:0] fine_settling;
    logic [7:0] acquire_threshold;
    logic [7:0] track_threshold;
    logic [7:0] window;
    logic [7:0] gap;
    logic       code_high;
    logic       wait_short;

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            enable            <= 1'b1;
            override          <= 1'b0;
            bias_wait         <= 8'd32;
            stride            <= 8'd3;
            search_wait       <= 8'd4;
            fine_settling     <= 8'd8;
            acquire_threshold <= 8'd1;
            track_threshold   <= 8'd5;
            window            <= 8'd12;
            gap               <= 8'd5;
            code_high         <= 1'b0;
        end else begin
            // Lengthen the search wait when it looks shorter than the loop latency
            // Such a search reads each trial's decision from the trial before, and would land
            // in the same wrong place at every restart. A write on the same edge wins.
            if (wait_short && search_wait < WAIT_LIMIT)
                search_wait <= search_wait + 8'd1;

            if (reg_we)
                case (reg_addr)
                    ADDR_CONTROL:       {override, enable} <= {reg_wdata[2], reg_wdata[0]};
                    ADDR_BIAS_WAIT:     bias_wait          <= reg_wdata;
                    ADDR_STRIDE:        stride             <= reg_wdata;
                    ADDR_SEARCH_WAIT:   search_wait        <= reg_wdata;
                    ADDR_FINE_SETTLING: fine_settling      <= reg_wdata;
                    ADDR_ACQUIRE:       acquire_threshold  <= reg_wdata;
                    ADDR_TRACK:         track_threshold    <= reg_wdata;
                    ADDR_WINDOW:        window             <= reg_wdata;
                    ADDR_GAP:           gap                <= reg_wdata;
                    ADDR_CODE_HIGH:     code_high          <= reg_wdata[0];
                    default: ;
                endcase
        end

    // Name the sequencer states
    // WAIT must stay at 0, because Verilator starts every flop at 0 and its first clk_div edge
    // can come after rst_n has risen. The outputs then show their reset values until the
    // reset synchroniser, also at 0, applies the reset.
    typedef enum logic [2:0] {
        STATE_WAIT   = 3'd0,
        STATE_CLIMB  = 3'd1,
        STATE_BISECT = 3'd2,
        STATE_FINE   = 3'd3,
        STATE_TRACK  = 3'd4,
        STATE_FAIL   = 3'd5
    } state_t;

    state_t     state;
    logic [8:0] delay_code;
    logic       locked;
    logic       calibration_failed;

    // Select the read data
    logic [7:0] read_data;
    logic [7:0] status;
    logic [7:0] code_low_read;
    logic [7:0] code_high_read;

    assign status         = {3'b0, state, calibration_failed, locked};
    assign code_low_read  = delay_code[7:0];
    assign code_high_read = {7'b0, delay_code[8]};

    always_comb
        case (reg_addr)
            ADDR_CONTROL:       read_data = {5'b0, override, 1'b0, enable};
            ADDR_BIAS_WAIT:     read_data = bias_wait;
            ADDR_STRIDE:        read_data = stride;
            ADDR_SEARCH_WAIT:   read_data = search_wait;
            ADDR_FINE_SETTLING: read_data = fine_settling;
            ADDR_ACQUIRE:       read_data = acquire_threshold;
            ADDR_TRACK:         read_data = track_threshold;
            ADDR_WINDOW:        read_data = window;
            ADDR_GAP:           read_data = gap;
            ADDR_STATUS:        read_data = status;
            ADDR_CODE_LOW:      read_data = code_low_read;
            ADDR_CODE_HIGH:     read_data = code_high_read;
            default:            read_data = 8'h00;
        endcase

    // Gate the loop
    logic loop_running;
    logic tracking;

    assign loop_running = enable && !override;
    assign tracking     = loop_running && state == STATE_TRACK;

    // Time the trials
    logic [7:0] count;
    logic [7:0] settle_count;
    logic       settled;
    logic       trial_read;

    assign settled    = settle_count >= fine_settling;
    assign trial_read = loop_running && {1'b0, count} + 9'd1 >= {1'b0, search_wait}
                        && (state == STATE_CLIMB || state == STATE_BISECT
                            || (state == STATE_FINE && settled));

    // Judge the trials
    // The code is 0 throughout a bias wait, so the trial at code 0 that follows one is judged
    // by a saturating vote of the decisions in the wait. Any other late read in the climb is
    // read again on the next edge. Both keep one wrong decision from starting the climb on a
    // line that is already past half a period, or from ending it early. A second read of early
    // restarts the search, because with a search wait shorter than the loop latency it means
    // that the climb has passed a full period.
    logic signed [3:0] zero_vote;
    logic              zero_voted;
    logic              voted;
    logic              confirming;
    logic              confirm;
    logic              contradicted;
    logic              trial_up;

    assign voted        = state == STATE_CLIMB && delay_code == 9'd0 && zero_voted;
    assign trial_up     = voted ? zero_vote > 4'sd0 : decision_up;
    assign confirm      = trial_read && state == STATE_CLIMB && delay_code != 9'd0
                          && !decision_up && !confirming;
    assign contradicted = trial_read && state == STATE_CLIMB && confirming && decision_up;

    // Plan the next trial
    // A climb trial at tap 16 stands for code 511, the last code below the top of the line.
    logic [3:0] low_tap;
    logic [4:0] high_tap;
    logic [4:0] trial_tap;
    logic [4:0] climb_tap;
    logic [5:0] climb_sum;
    logic [7:0] stride_taps;
    logic [3:0] bound_low;
    logic [4:0] bound_high;
    logic [3:0] middle_tap;
    logic       bracketed;
    logic [4:0] fine_bit;
    logic [4:0] fine_kept;
    logic       search_failed;

    assign trial_tap   = delay_code == CODE_MAX ? TAP_TOP : {1'b0, delay_code[8:5]};
    assign stride_taps = stride == 8'd0 ? 8'd1 : stride;
    assign climb_sum   = {1'b0, trial_tap} + (stride_taps > 8'd16 ? 6'd16 : stride_taps[5:0]);
    assign climb_tap   = climb_sum >= {1'b0, TAP_TOP} ? TAP_TOP : climb_sum[4:0];

    assign bound_low  = state == STATE_BISECT && trial_up ? trial_tap[3:0] : low_tap;
    assign bound_high = state == STATE_CLIMB || !trial_up ? trial_tap : high_tap;
    assign middle_tap = 4'(({1'b0, bound_high} + {2'b0, bound_low}) >> 1);
    assign bracketed  = bound_high - {1'b0, bound_low} <= 5'd1;
    assign fine_kept  = trial_up ? delay_code[4:0] : delay_code[4:0] & ~fine_bit;

    assign search_failed = trial_read && !confirm && !contradicted && state == STATE_CLIMB
                           && (trial_up ? delay_code == CODE_MAX : delay_code == 9'd0);

    // Filter the decisions
    logic signed [8:0] accumulator;
    logic signed [8:0] accumulator_next;
    logic        [7:0] magnitude;
    logic        [7:0] threshold;
    logic              step;
    logic              step_up;
    logic              update;

    assign threshold        = locked ? track_threshold : acquire_threshold;
    assign accumulator_next = decision_up ? accumulator + 9'sd1 : accumulator - 9'sd1;
    assign magnitude        = accumulator_next[8] ? 8'(-accumulator_next) : accumulator_next[7:0];
    assign step_up          = !accumulator_next[8];

    // Count decisions in one direction
    logic       last_decision;
    logic [4:0] run_length;
    logic [4:0] run_length_next;
    logic       lost;
    logic       rail_lost;
    logic       failed;

    assign run_length_next = decision_up == last_decision && run_length != 5'd0
                             ? (run_length == 5'd31 ? run_length : run_length + 5'd1)
                             : 5'd1;
    assign lost            = tracking && run_length_next >= LOSS_RUN;
    assign rail_lost       = lost && (decision_up ? delay_code == CODE_MAX : delay_code == 9'd0);
    assign step            = tracking && !lost && magnitude >= threshold;
    assign update          = step && (step_up ? delay_code != CODE_MAX : delay_code != 9'd0);

    // Collect the failures and the signs of a short search wait
    // A loss pinned at a rail is a failed search, because the lock point lies beyond that rail.
    assign failed     = search_failed || rail_lost;
    assign wait_short = ((lost && !rail_lost && !locked) || contradicted)
                        && !restart && !code_write;

    // Find reversals
    // Lock needs two runs in a row, one each way, that fit the gap and the window. A single run
    // is not enough, because near a rail one wrong decision makes a short run back between two
    // long ones. The start of tracking counts as a turn. A turn at a rail never asserts lock,
    // because the rail and not the loop turned the code, but the run it ends still counts as
    // the first of the two.
    logic       last_up;
    logic       have_direction;
    logic       last_run_fits;
    logic [7:0] since_reversal;
    logic [8:0] distance;
    logic [8:0] turn_code;
    logic [8:0] middle_code;
    logic       at_rail;
    logic       reversal;
    logic       run_fits;
    logic       gained;

    assign distance    = {1'b0, since_reversal} + 9'd1;
    assign at_rail     = delay_code == 9'd0 || delay_code == CODE_MAX;
    assign reversal    = update && have_direction && step_up != last_up;
    assign run_fits    = distance >= {1'b0, gap} && distance < {1'b0, window};
    assign gained      = reversal && run_fits && last_run_fits && !at_rail && !locked;
    assign middle_code = 9'(({1'b0, delay_code} + {1'b0, turn_code}) >> 1);

    // Drive the outputs
    // The outputs also take their reset values straight from rst_n, because a simulator that
    // sees no falling edge on an rst_n held low from time 0 would otherwise show unknown
    // outputs until the first clk_div edge.
    logic released;

    assign code         = rst_n ? delay_code : 9'd0;
    assign vctrl_preset = !rst_n || !released;
    assign lock         = rst_n && locked;
    assign cal_fail     = rst_n && calibration_failed;
    assign reg_rdata    = rst_n ? read_data : 8'h00;

    // Sequence the search and step the code
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            state              <= STATE_WAIT;
            delay_code         <= 9'd0;
            released           <= 1'b0;
            calibration_failed <= 1'b0;
            count              <= 8'd0;
            settle_count       <= 8'd0;
            low_tap            <= 4'd0;
            high_tap           <= 5'd0;
            fine_bit           <= 5'd0;
            zero_vote          <= 4'sd0;
            zero_voted         <= 1'b0;
            confirming         <= 1'b0;
        end else if (restart) begin
            state              <= STATE_WAIT;
            delay_code         <= 9'd0;
            released           <= 1'b0;
            calibration_failed <= 1'b0;
            count              <= 8'd0;
            settle_count       <= 8'd0;
            zero_vote          <= 4'sd0;
            confirming         <= 1'b0;
        end else if (code_write) begin
            state      <= STATE_TRACK;
            delay_code <= {code_high, reg_wdata};
            released   <= 1'b1;
            confirming <= 1'b0;
        end else if (failed && calibration_failed) begin
            state    <= STATE_FAIL;
            released <= 1'b1;
        end else if (failed) begin
            state              <= STATE_WAIT;
            delay_code         <= 9'd0;
            released           <= 1'b0;
            calibration_failed <= 1'b1;
            count              <= 8'd0;
            settle_count       <= 8'd0;
            zero_vote          <= 4'sd0;
            confirming         <= 1'b0;
        end else if (enable) begin
            if (state != STATE_WAIT && settle_count != 8'hff)
                settle_count <= settle_count + 8'd1;

            // Vote on code 0 until its trial is read
            // The vote also runs under override, which holds the code at 0.
            if (state == STATE_WAIT || (voted && !trial_read)) begin
                if (decision_up && zero_vote != VOTE_LIMIT)
                    zero_vote <= zero_vote + 4'sd1;
                else if (!decision_up && zero_vote != -VOTE_LIMIT)
                    zero_vote <= zero_vote - 4'sd1;
            end

            case (state)
                // Count the bias wait on into the trial at code 0
                STATE_WAIT: begin
                    count <= count + 8'd1;
                    if ({1'b0, count} + 9'd1 >= {1'b0, bias_wait}) begin
                        state      <= STATE_CLIMB;
                        released   <= 1'b1;
                        zero_voted <= 1'b1;
                    end
                end

                STATE_CLIMB, STATE_BISECT, STATE_FINE:
                    if (confirm) begin
                        confirming <= 1'b1;
                    end else if (contradicted) begin
                        delay_code <= 9'd0;
                        count      <= 8'd0;
                        zero_voted <= 1'b0;
                        confirming <= 1'b0;
                    end else if (trial_read) begin
                        count      <= 8'd0;
                        confirming <= 1'b0;

                        if (state == STATE_FINE) begin
                            fine_bit <= fine_bit >> 1;
                            if (fine_bit == FINE_LAST) begin
                                state      <= STATE_TRACK;
                                delay_code <= {delay_code[8:5], fine_kept};
                            end else begin
                                delay_code <= {delay_code[8:5], fine_kept | (fine_bit >> 1)};
                            end
                        end else if (state == STATE_CLIMB && trial_up) begin
                            low_tap    <= trial_tap[3:0];
                            delay_code <= climb_tap == TAP_TOP ? CODE_MAX : {climb_tap[3:0], 5'd0};
                        end else if (bracketed) begin
                            state      <= STATE_FINE;
                            low_tap    <= bound_low;
                            fine_bit   <= 5'b10000;
                            delay_code <= {bound_low, 5'b10000};
                        end else begin
                            state      <= STATE_BISECT;
                            low_tap    <= bound_low;
                            high_tap   <= bound_high;
                            delay_code <= {middle_tap, 5'd0};
                        end
                    end else if (state == STATE_FINE && !settled) begin
                        count <= 8'd0;
                    end else if (loop_running) begin
                        count <= count + 8'd1;
                    end

                STATE_TRACK:
                    if (lost) begin
                        state      <= STATE_CLIMB;
                        delay_code <= 9'd0;
                        count      <= 8'd0;
                        zero_voted <= 1'b0;
                    end else if (gained) begin
                        delay_code         <= middle_code;
                        calibration_failed <= 1'b0;
                    end else if (update) begin
                        delay_code <= step_up ? delay_code + 9'd1 : delay_code - 9'd1;
                    end

                default: ;
            endcase
        end

    // Track the decisions and detect lock
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            accumulator    <= 9'sd0;
            locked         <= 1'b0;
            last_up        <= 1'b0;
            have_direction <= 1'b0;
            last_run_fits  <= 1'b0;
            since_reversal <= 8'd0;
            turn_code      <= 9'd0;
            last_decision  <= 1'b0;
            run_length     <= 5'd0;
        end else if (restart || code_write || lost || state != STATE_TRACK) begin
            accumulator    <= 9'sd0;
            locked         <= 1'b0;
            have_direction <= 1'b0;
            last_run_fits  <= 1'b0;
            since_reversal <= 8'd0;
            run_length     <= 5'd0;
        end else begin
            if (threshold_write || step) accumulator <= 9'sd0;
            else if (tracking)           accumulator <= accumulator_next;

            if (gained) begin
                locked     <= 1'b1;
                run_length <= 5'd0;
            end else if (tracking) begin
                last_decision <= decision_up;
                run_length    <= run_length_next;
            end

            if (update) begin
                last_up        <= step_up;
                have_direction <= 1'b1;
                if (reversal) begin
                    last_run_fits  <= run_fits;
                    since_reversal <= 8'd0;
                    turn_code      <= delay_code;
                end else if (since_reversal != 8'hff) begin
                    since_reversal <= since_reversal + 8'd1;
                end
            end
        end

endmodule
