// Segment bench code schedule
`timescale 1ns / 1ps

// The code steps on each rising edge of the segment output once run is high, so the bank takes
// every new code half a period later, clear of the change. The sweep goes up through taps lo to hi
// at fine codes 0 and 31, crossing each carry upward, then comes back down across each carry.
module segment_sched (
    input  logic [9:0] inputs,
    output logic [8:0] outputs
);

    logic       clk;
    logic       run;
    logic [3:0] tap_lo;
    logic [3:0] tap_hi;

    assign {clk, run, tap_lo, tap_hi} = inputs;

    logic [6:0] index;
    logic [6:0] length;
    logic [6:0] half;

    // up: 2 codes a tap; down: the same less the top code
    assign half   = {2'b0, tap_hi - tap_lo, 1'b0} + 7'd2;
    assign length = {half[5:0], 1'b0} - 7'd1;

    always_ff @(posedge clk)
        if (!run)                index <= 7'd0;
        else if (index < length) index <= index + 7'd1;

    // pick the code of this step
    logic [8:0] code;
    logic [6:0] step;
    logic [3:0] tap;
    logic       top;

    always_comb begin
        step = index < half ? index : length - 7'd1 - index;
        tap  = 4'(tap_lo + step[6:1]);
        top  = step[0];
        if (!run || index >= length) code = {tap_lo, 5'd0};
        else                         code = {tap, top ? 5'd31 : 5'd0};
    end

    assign outputs = code;

endmodule
