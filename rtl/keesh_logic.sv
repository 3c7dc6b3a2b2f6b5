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
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata
);

    // Register addresses
    localparam logic [2:0] ADDR_CONTROL   = 3'd0;
    localparam logic [2:0] ADDR_BIAS_WAIT = 3'd1;
    localparam logic [2:0] ADDR_STRIDE    = 3'd2;
    localparam logic [2:0] ADDR_THRESHOLD = 3'd3;
    localparam logic [2:0] ADDR_WINDOW    = 3'd4;
    localparam logic [2:0] ADDR_STATUS    = 3'd5;
    localparam logic [2:0] ADDR_CODE_LOW  = 3'd6;
    localparam logic [2:0] ADDR_CODE_HIGH = 3'd7;

    localparam logic [8:0] CODE_MAX = 9'd511;
    localparam logic [4:0] LOSS_RUN = 5'd16;

    // Synchronise the reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Synchronise early
    // These two flops have no reset, so they hold real samples by the time tracking starts.
    logic [1:0] early_sync;
    logic       decision_up;

    always_ff @(posedge clk_div)
        early_sync <= {early_sync[0], early};

    assign decision_up = early_sync[1];

    // Write the registers
    logic [7:0] control;
    logic [7:0] bias_wait;
    logic [7:0] stride;
    logic [7:0] threshold;
    logic [7:0] window;
    logic       code_high;
    logic       code_write;

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            control   <= 8'h01;
            bias_wait <= 8'd32;
            stride    <= 8'd3;
            threshold <= 8'd1;
            window    <= 8'd8;
            code_high <= 1'b0;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_CONTROL:   control   <= reg_wdata;
                ADDR_BIAS_WAIT: bias_wait <= reg_wdata;
                ADDR_STRIDE:    stride    <= reg_wdata;
                ADDR_THRESHOLD: threshold <= reg_wdata;
                ADDR_WINDOW:    window    <= reg_wdata;
                ADDR_CODE_HIGH: code_high <= reg_wdata[0];
                default: ;
            endcase
        end

    assign code_write = reg_we && reg_addr == ADDR_CODE_LOW;

    // Select the read data
    logic [7:0] status;
    logic [7:0] code_low_read;
    logic [7:0] code_high_read;

    assign status         = {6'b0, cal_fail, lock};
    assign code_low_read  = code[7:0];
    assign code_high_read = {7'b0, code[8]};

    always_comb
        case (reg_addr)
            ADDR_CONTROL:   reg_rdata = control;
            ADDR_BIAS_WAIT: reg_rdata = bias_wait;
            ADDR_STRIDE:    reg_rdata = stride;
            ADDR_THRESHOLD: reg_rdata = threshold;
            ADDR_WINDOW:    reg_rdata = window;
            ADDR_STATUS:    reg_rdata = status;
            ADDR_CODE_LOW:  reg_rdata = code_low_read;
            ADDR_CODE_HIGH: reg_rdata = code_high_read;
        endcase

    // Sequence the loop
    typedef enum logic {
        STATE_RESET,
        STATE_TRACK
    } state_t;

    state_t state;
    logic   tracking;

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) state <= STATE_RESET;
        else
            case (state)
                STATE_RESET: state <= STATE_TRACK;
                STATE_TRACK: state <= STATE_TRACK;
            endcase

    assign vctrl_preset = state == STATE_RESET;
    assign tracking     = state == STATE_TRACK && control[0];
    assign cal_fail     = 1'b0;

    // Filter the decisions and step the code
    logic signed [9:0] accumulator;
    logic signed [9:0] accumulator_next;
    logic        [9:0] magnitude;
    logic              step;
    logic              step_up;

    assign accumulator_next = decision_up ? accumulator + 10'sd1 : accumulator - 10'sd1;
    assign magnitude        = accumulator_next[9] ? 10'(-accumulator_next) : 10'(accumulator_next);
    assign step             = tracking && magnitude >= {2'b00, threshold};
    assign step_up          = !accumulator_next[9];

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            code        <= 9'd0;
            accumulator <= 10'sd0;
        end else if (code_write) begin
            code        <= {code_high, reg_wdata};
            accumulator <= 10'sd0;
        end else if (step) begin
            accumulator <= 10'sd0;
            if (step_up && code != CODE_MAX)   code <= code + 9'd1;
            else if (!step_up && code != 9'd0) code <= code - 9'd1;
        end else if (tracking) begin
            accumulator <= accumulator_next;
        end

    // Detect lock and loss of lock
    logic       last_up;
    logic       have_direction;
    logic       have_reversal;
    logic [7:0] updates_since_reversal;
    logic       last_decision;
    logic [4:0] run_length;
    logic [4:0] run_length_next;
    logic       reversal;
    logic       lock_gained;
    logic       lock_lost;

    assign run_length_next = decision_up == last_decision && run_length != 5'd0
                             ? (run_length == 5'd31 ? run_length : run_length + 5'd1)
                             : 5'd1;
    assign reversal        = step && have_direction && step_up != last_up;
    assign lock_gained     = reversal && have_reversal
                             && {1'b0, updates_since_reversal} + 9'd1 < {1'b0, window};
    assign lock_lost       = tracking && run_length_next >= LOSS_RUN;

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            lock                   <= 1'b0;
            last_up                <= 1'b0;
            have_direction         <= 1'b0;
            have_reversal          <= 1'b0;
            updates_since_reversal <= 8'd0;
            last_decision          <= 1'b0;
            run_length             <= 5'd0;
        end else if (code_write) begin
            lock           <= 1'b0;
            have_direction <= 1'b0;
            have_reversal  <= 1'b0;
            run_length     <= 5'd0;
        end else if (tracking) begin
            last_decision <= decision_up;
            run_length    <= run_length_next;

            if (step) begin
                last_up        <= step_up;
                have_direction <= 1'b1;
                if (reversal) begin
                    have_reversal          <= 1'b1;
                    updates_since_reversal <= 8'd0;
                end else if (updates_since_reversal != 8'hff) begin
                    updates_since_reversal <= updates_since_reversal + 8'd1;
                end
            end

            if (lock_lost) begin
                lock          <= 1'b0;
                have_reversal <= 1'b0;
            end else if (lock_gained) begin
                lock <= 1'b1;
            end
        end

endmodule
