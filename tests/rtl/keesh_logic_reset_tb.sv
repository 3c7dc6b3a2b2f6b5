// Keesh logic reset test
`timescale 1ns / 1ps

module keesh_logic_reset_tb;

    localparam logic [3:0] ADDR_STATUS   = 4'd9;
    localparam logic [3:0] ADDR_CODE_LOW = 4'd10;

    logic       clk_div = 1'b0;
    logic       rst_n = 1'b0;
    logic       early = 1'b1;
    logic [8:0] code;
    logic       vctrl_preset;
    logic       lock;
    logic       cal_fail;
    logic       reg_we = 1'b0;
    logic [3:0] reg_addr = ADDR_STATUS;
    logic [7:0] reg_wdata = 8'h00;
    logic [7:0] reg_rdata;

    logic [19:0] outputs;
    logic [19:0] unknown_bits = 20'b0;
    int          samples = 0;
    int          unknown_samples = 0;
    int          checks = 0;
    int          failures = 0;
    logic        sampling = 1'b1;

    keesh_logic dut (.*);

    assign outputs = {code, vctrl_preset, lock, cal_fail, reg_rdata};

    // Run clk_div at 100 MHz
    always #5 clk_div = ~clk_div;

    // Close a loop with its lock at code 200
    // early follows the code after 3.7 ns, off the clock grid, so the synchroniser sees
    // edges at every phase.
    always @(code) early <= #3.7 code <= 9'd200;

    // Sample every output bit every 0.5 ns
    initial begin
        #0.1;
        while (sampling) begin
            samples++;
            if ($countbits(outputs, 1'bx, 1'bz) != 0) begin
                unknown_samples++;
                for (int i = 0; i < 20; i++)
                    if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_bits[i] = 1'b1;
            end
            #0.5;
        end
    end

    task automatic check(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("  FAIL at %0t: %s", $realtime, message);
        end
    endtask

    // Check the reset values
    task automatic expect_reset(input string label);
        check(code === 9'd0 && vctrl_preset === 1'b1 && lock === 1'b0 && cal_fail === 1'b0,
              $sformatf("%s: code %0d, vctrl_preset %b, lock %b, cal_fail %b", label, code,
                        vctrl_preset, lock, cal_fail));
    endtask

    initial begin
        // Hold reset from time 0
        $display("reset held from time 0");
        #2;
        expect_reset("before the first clock");
        #40;
        expect_reset("in reset");

        // Release it just after an edge, then lock
        @(posedge clk_div);
        #0.2 rst_n = 1'b1;
        $display("released, running to lock");
        wait (lock === 1'b1);
        $display("  lock at %0t", $realtime);
        repeat (20) @(posedge clk_div);

        // Assert a reset shorter than a clock period in tracking
        $display("2 ns reset pulse in tracking");
        #2.3 rst_n = 1'b0;
        #2 rst_n = 1'b1;
        #0.1;
        expect_reset("after a 2 ns pulse");
        repeat (2) @(posedge clk_div);
        #0.1;
        expect_reset("in the reset synchroniser");

        // Assert reset during a register write and release it just before an edge
        $display("reset during a code write, released 0.1 ns before an edge");
        wait (vctrl_preset === 1'b0);
        @(posedge clk_div);
        #1;
        reg_we    = 1'b1;
        reg_addr  = ADDR_CODE_LOW;
        reg_wdata = 8'd150;
        #2 rst_n  = 1'b0;
        @(posedge clk_div);
        #1;
        reg_we   = 1'b0;
        reg_addr = ADDR_STATUS;
        expect_reset("during the write");
        @(posedge clk_div);
        #9.9 rst_n = 1'b1;
        repeat (3) @(posedge clk_div);
        #0.1;
        expect_reset("after the release");
        wait (lock === 1'b1);
        $display("  lock at %0t", $realtime);

        // Read every address after lock
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1;
        end
        reg_addr = ADDR_STATUS;
        #10;

        sampling = 1'b0;
        #1;
        $display("samples = %0d", samples);
        $display("unknown_samples = %0d", unknown_samples);
        $display("reset_checks = %0d", checks);
        $display("reset_failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", $countones(unknown_bits));
        $finish(0);
    end

    // Stop a run that never locks
    initial begin
        #20000;
        $display("timeout at %0t", $realtime);
        $display("reset_failures = %0d", failures + 1);
        $finish(0);
    end

endmodule
