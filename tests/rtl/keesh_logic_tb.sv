// Keesh logic testbench
`timescale 1ns / 1ps

module keesh_logic_tb;

    localparam int LOCK_CODE = 200;

    logic       clk_div = 1'b0;
    logic       rst_n;
    logic       early;
    logic [8:0] code;
    logic       vctrl_preset;
    logic       lock;
    logic       cal_fail;
    logic       reg_we;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata;
    logic [7:0] reg_rdata;

    logic early_drive;
    logic alternate_on = 1'b0;
    logic plant_on = 1'b0;
    logic plant_early;

    int failures = 0;
    int checks = 0;
    int cases = 0;
    int reset_unknown = 0;

    keesh_logic dut (.*);

    // Run clk_div at 100 MHz
    always #5 clk_div = ~clk_div;

    // Model the loop around the logic
    // The plant answers the code 3 ns after it changes, inside the same clk_div cycle,
    // so the logic sees a decision three updates after the code that caused it.
    always @(code) plant_early <= #3 (code <= LOCK_CODE);

    assign early = plant_on ? plant_early : early_drive;

    // Toggle early once a cycle, away from the clock edge
    always @(posedge clk_div)
        if (alternate_on) early_drive <= #2 ~early_drive;

    task automatic check(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("  FAIL at %0d ns: %s", $time, message);
        end
    endtask

    task automatic start_case(input string name);
        cases++;
        $display("case %0d: %s", cases, name);
    endtask

    // Wait for count rising edges, then 1 ns more
    task automatic cycles(input int count);
        repeat (count) @(posedge clk_div);
        #1;
    endtask

    // Write and read one register
    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        cycles(1);
        reg_we    = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [7:0] data);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    // Preset the code, code[8] first
    task automatic preset_code(input logic [8:0] value);
        write_register(3'd7, {7'b0, value[8]});
        write_register(3'd6, value[7:0]);
    endtask

    // Hold tracking, preset the code and fill the synchroniser with one level
    task automatic restart_at(input logic [8:0] value, input logic level, input logic [7:0] threshold);
        write_register(3'd0, 8'h00);
        write_register(3'd3, threshold);
        early_drive = level;
        preset_code(value);
        cycles(3);
        write_register(3'd0, 8'h01);
    endtask

    // Count unknown output bits
    function automatic int count_unknown();
        logic [19:0] outputs;
        int count = 0;
        outputs = {code, vctrl_preset, lock, cal_fail, reg_rdata};
        for (int i = 0; i < 20; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
        return count;
    endfunction

    // Check one code per update
    // The list is a queue set by the caller because Icarus fails on array literals passed as arguments.
    int expected[$];

    task automatic expect_codes(input string label);
        foreach (expected[i]) begin
            cycles(1);
            check(code === 9'(expected[i]),
                  $sformatf("%s update %0d: code %0d, expected %0d", label, i + 1, code, expected[i]));
        end
    endtask

    initial begin
        logic [7:0] data;
        int         unknown;
        int         lock_update;
        int         reversals;
        int         last_reversal;
        int         last_step;
        int         run;
        int         previous_code;

        rst_n       = 1'b0;
        early_drive = 1'b1;
        reg_we      = 1'b0;
        reg_addr    = 3'd0;
        reg_wdata   = 8'h00;

        // Apply reset
        start_case("reset");
        #3;
        unknown = count_unknown();
        reset_unknown += unknown;
        check(unknown == 0, $sformatf("%0d unknown output bits before the first clock", unknown));
        cycles(4);
        unknown = count_unknown();
        reset_unknown += unknown;
        check(unknown == 0, $sformatf("%0d unknown output bits in reset", unknown));
        check(code === 9'd0, "code is 0 in reset");
        check(vctrl_preset === 1'b1, "vctrl_preset asserted in reset");
        check(lock === 1'b0 && cal_fail === 1'b0, "lock and cal_fail low in reset");

        #4 rst_n = 1'b1;
        cycles(2);
        check(vctrl_preset === 1'b1, "vctrl_preset held through the reset synchroniser");
        cycles(1);
        unknown = count_unknown();
        reset_unknown += unknown;
        check(unknown == 0, $sformatf("%0d unknown output bits after reset", unknown));
        check(vctrl_preset === 1'b0, "vctrl_preset released after the internal reset");
        check(code === 9'd0, "code is 0 after reset");
        expected = '{1, 2, 3};
        expect_codes("tracking after reset");

        // Read defaults and store values
        start_case("registers");
        write_register(3'd0, 8'h00);
        read_register(3'd0, data);
        check(data === 8'h00, "control reads back 0");
        write_register(3'd0, 8'h01);
        read_register(3'd1, data);
        check(data === 8'd32, $sformatf("bias wait default %0d", data));
        read_register(3'd2, data);
        check(data === 8'd3, $sformatf("search stride default %0d", data));
        read_register(3'd3, data);
        check(data === 8'd1, $sformatf("threshold default %0d", data));
        read_register(3'd4, data);
        check(data === 8'd8, $sformatf("lock window default %0d", data));
        write_register(3'd1, 8'ha5);
        write_register(3'd2, 8'h5a);
        read_register(3'd1, data);
        check(data === 8'ha5, "bias wait stores a write");
        read_register(3'd2, data);
        check(data === 8'h5a, "search stride stores a write");
        write_register(3'd0, 8'h07);
        read_register(3'd0, data);
        check(data === 8'h07, "control keeps its reserved bits");
        write_register(3'd5, 8'hff);
        read_register(3'd5, data);
        check(data === {6'b0, cal_fail, lock}, "status is read only");

        // Track with threshold 1
        start_case("tracking, threshold 1");
        restart_at(9'd100, 1'b1, 8'd1);
        expected = '{101, 102, 103, 104};
        expect_codes("early = 1");
        restart_at(9'd100, 1'b0, 8'd1);
        expected = '{99, 98, 97, 96};
        expect_codes("early = 0");

        // Track with threshold 3
        start_case("tracking, threshold 3");
        restart_at(9'd100, 1'b1, 8'd3);
        expected = '{100, 100, 101, 101, 101, 102};
        expect_codes("early = 1");
        restart_at(9'd100, 1'b0, 8'd3);
        expected = '{100, 100, 99, 99, 99, 98};
        expect_codes("early = 0");

        // Cancel alternating decisions
        start_case("accumulator, threshold 2");
        write_register(3'd0, 8'h00);
        write_register(3'd3, 8'd2);
        preset_code(9'd100);
        alternate_on = 1'b1;
        cycles(3);
        write_register(3'd0, 8'h01);
        cycles(8);
        alternate_on = 1'b0;
        check(code === 9'd100, $sformatf("alternating decisions moved the code to %0d", code));

        // Hold the code with enable low
        start_case("enable");
        restart_at(9'd100, 1'b1, 8'd1);
        write_register(3'd0, 8'h00);
        data = code[7:0];
        cycles(5);
        check(code === {1'b0, data}, "code held while enable is low");

        // Carry from fine into coarse
        start_case("carry");
        restart_at(9'd30, 1'b1, 8'd1);
        expected = '{31, 32};
        expect_codes("carry up");
        check(code[8:5] === 4'd1 && code[4:0] === 5'd0, "coarse 1, fine 0 after the carry");
        early_drive = 1'b0;
        expected = '{33, 34, 33, 32, 31};
        expect_codes("carry down");
        check(code[8:5] === 4'd0 && code[4:0] === 5'd31, "coarse 0, fine 31 after the borrow");
        restart_at(9'd254, 1'b1, 8'd1);
        expected = '{255, 256};
        expect_codes("carry into code[8]");
        read_register(3'd6, data);
        check(data === 8'd0, "register 6 reads code[7:0]");
        read_register(3'd7, data);
        check(data === 8'd1, "register 7 reads code[8]");

        // Saturate at both ends
        start_case("saturation");
        restart_at(9'd509, 1'b1, 8'd1);
        expected = '{510, 511, 511, 511};
        expect_codes("top");
        restart_at(9'd2, 1'b0, 8'd1);
        expected = '{1, 0, 0, 0};
        expect_codes("bottom");

        // Preset through register 6
        start_case("preset");
        restart_at(9'd300, 1'b1, 8'd2);
        cycles(1);
        check(code === 9'd300, "one decision below threshold 2");
        write_register(3'd6, 8'd77);
        check(code === 9'd333, $sformatf("preset {code[8] register, 77} gave %0d", code));
        cycles(1);
        check(code === 9'd333, "preset cleared the accumulator");
        cycles(1);
        check(code === 9'd334, "second decision after the preset steps");
        write_register(3'd7, 8'd0);
        check(code === 9'd334, "register 7 alone does not move the code");
        write_register(3'd6, 8'd77);
        check(code === 9'd77, "preset with code[8] = 0");

        // Lock on a limit cycle
        start_case("lock");
        restart_at(9'(LOCK_CODE - 6), 1'b1, 8'd1);
        plant_on      = 1'b1;
        lock_update   = 0;
        reversals     = 0;
        last_reversal = 0;
        last_step     = 0;
        run           = 0;
        previous_code = code;
        for (int update = 1; update <= 40; update++) begin
            int  step_now;
            logic expected_lock;
            cycles(1);
            step_now = int'(code) - previous_code;
            expected_lock = 1'b0;
            if (last_step != 0 && step_now != last_step) begin
                reversals++;
                if (reversals >= 2 && update - last_reversal < 8) expected_lock = 1'b1;
                last_reversal = update;
            end
            if (lock_update == 0 && lock === 1'b1) begin
                lock_update = update;
                $display("  lock asserted at update %0d, code %0d", update, code);
            end
            if (lock_update == 0 || lock_update == update)
                check(lock === expected_lock,
                      $sformatf("lock %b at update %0d, reversal rule gives %b", lock, update, expected_lock));
            if (lock_update != 0)
                check(lock === 1'b1, $sformatf("lock held at update %0d", update));
            if (update > 10)
                check(code >= LOCK_CODE - 2 && code <= LOCK_CODE + 3,
                      $sformatf("code %0d outside the limit cycle at update %0d", code, update));
            run = step_now == last_step ? run + 1 : 1;
            last_step = step_now;
            previous_code = code;
        end
        check(lock_update == 15, $sformatf("lock at update %0d, expected 15", lock_update));
        read_register(3'd5, data);
        check(data === 8'h01, "status shows lock");

        // Lose lock after sixteen decisions one way
        start_case("loss of lock");
        plant_on    = 1'b0;
        early_drive = 1'b1;
        for (int update = 1; update <= 24; update++) begin
            int step_now;
            cycles(1);
            step_now = int'(code) - previous_code;
            run = step_now == last_step ? run + 1 : 1;
            last_step = step_now;
            previous_code = code;
            if (run < 16)
                check(lock === 1'b1, $sformatf("lock dropped after %0d decisions one way", run));
            if (run == 16) begin
                check(lock === 1'b0, "lock still asserted after 16 decisions one way");
                $display("  lock deasserted after %0d decisions up, code %0d", run, code);
            end
            if (run > 16)
                check(lock === 1'b0, "lock came back without reversals");
        end
        check(run >= 16 && last_step == 1, "run of decisions up never reached 16");

        // Probe the window edge
        // Reversals five updates apart span six updates, so a window of 5 must never lock.
        start_case("lock window 5 and 6");
        write_register(3'd4, 8'd5);
        restart_at(9'(LOCK_CODE - 6), 1'b1, 8'd1);
        plant_on = 1'b1;
        for (int update = 1; update <= 40; update++) begin
            cycles(1);
            check(lock === 1'b0, $sformatf("lock in a window of 5 at update %0d", update));
        end
        plant_on = 1'b0;
        write_register(3'd4, 8'd6);
        restart_at(9'(LOCK_CODE - 6), 1'b1, 8'd1);
        plant_on = 1'b1;
        cycles(14);
        check(lock === 1'b0, "lock before update 15 in a window of 6");
        cycles(1);
        check(lock === 1'b1, "no lock at update 15 in a window of 6");
        plant_on = 1'b0;
        write_register(3'd4, 8'd8);

        $display("checks = %0d", checks);
        $display("cases = %0d", cases);
        $display("reset_unknown_outputs = %0d", reset_unknown);
        $display("failures = %0d", failures);
        if (failures != 0) $stop(0);
        $finish(0);
    end

endmodule
