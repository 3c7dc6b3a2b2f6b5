// Line bench code schedule
`timescale 1ns / 1ps

// The code changes on each rising pad clock edge once run is high, so it is steady before the
// code register loads on the falling ref edge. Each tap is held for two cycles, then the tap
// sweeps down one tap every two cycles, rests at tap 0 while the bench changes the input duty,
// sweeps up and rests at tap 15. The code only steps at 50 % input duty. In the sweeps the fine
// code is 31 at odd taps and 0 at even ones, so every step moves every fine bit. load is high in
// each cycle whose code differs from the cycle before, and in every cycle before run, so the
// register loads once for each code, as the divider's load has it in the core.
module line_sched (
    input  logic [1:0] inputs,
    output logic [9:0] outputs
);

    logic clk;
    logic run;

    assign {clk, run} = inputs;

    localparam logic [7:0] DOWN = 8'd32;
    localparam logic [7:0] REST = 8'd62;
    localparam logic [7:0] UP   = 8'd82;
    localparam logic [7:0] TOP  = 8'd112;
    localparam logic [7:0] LAST = 8'd130;

    logic [7:0] index;

    always_ff @(posedge clk)
        if (!run)              index <= 8'd0;
        else if (index < LAST) index <= index + 8'd1;

    // pick the tap of this cycle
    logic [3:0] tap;
    logic [7:0] down;
    logic [7:0] up;

    assign down = 8'(index - DOWN) >> 1;
    assign up   = 8'(index - UP) >> 1;

    always_comb begin
        if (!run)              tap = 4'd0;
        else if (index < DOWN) tap = 4'(index >> 1);
        else if (index < REST) tap = 4'(8'd14 - down);
        else if (index < UP)   tap = 4'd0;
        else if (index < TOP)  tap = 4'(8'd1 + up);
        else                   tap = 4'd15;
    end

    logic       sweep;
    logic [8:0] code;
    logic [8:0] previous;
    logic       started;

    assign sweep = run && ((index >= DOWN && index < REST) || (index >= UP && index < TOP));
    assign code = {tap, {5{sweep & tap[0]}}};

    // flag each new code for the register
    always_ff @(posedge clk) begin
        previous <= code;
        started  <= run;
    end

    assign outputs = {!started || code != previous, code};

endmodule
