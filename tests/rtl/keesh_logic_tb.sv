// Keesh logic testbench
`timescale 1ns / 1ps

module keesh_logic_tb;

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

    // Sequencer states in status[4:2]
    localparam int WAIT   = 0;
    localparam int CLIMB  = 1;
    localparam int BISECT = 2;
    localparam int FINE   = 3;
    localparam int TRACK  = 4;
    localparam int FAIL   = 5;

    // Plant kinds
    localparam int PLANT_DRIVE     = 0;
    localparam int PLANT_THRESHOLD = 1;
    localparam int PLANT_LINE      = 2;
    localparam int PLANT_RAIL_TOP  = 3;
    localparam int PLANT_RAIL_ZERO = 4;

    logic       clk_div = 1'b0;
    logic       rst_n;
    logic       early;
    logic [8:0] code;
    logic       vctrl_preset;
    logic       lock;
    logic       cal_fail;
    logic       reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic [7:0] reg_rdata;

    int failures = 0;
    int checks = 0;
    int cases = 0;

    keesh_logic dut (.*);

    // Run clk_div at 100 MHz
    always #5 clk_div = ~clk_div;

    // Count clk_div edges
    int edge_count = 0;

    always @(posedge clk_div) edge_count++;

    task automatic check(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("  FAIL at edge %0d (%0t ns): %s", edge_count, $time, message);
        end
    endtask

    task automatic start_case(input string name);
        cases++;
        $display("case %0d: %s", cases, name);
    endtask

    // Read the status fields
    function automatic int state_now();
        return int'(dut.status[4:2]);
    endfunction

    // Model the loop around the logic
    // The plant answers 3 ns after an edge from the code it sees, so with latency 3 a decision
    // reflects the code set three edges earlier. Each further unit of latency adds one flop.
    int         plant = PLANT_DRIVE;
    int         latency = 3;
    int         lock_code = 200;
    real        fref_hz = 800e6;
    real        d0_ps = 230.0;
    real        step_ps = 82.0;
    real        slow_start = 0.0;
    real        slow_time_ns = 1.0;
    realtime    bias_start = 0;
    logic       early_drive = 1'b1;
    logic       plant_early = 1'b1;
    logic [8:0] code_pipe [0:1];
    logic [8:0] plant_code;
    logic [15:0] pattern = 16'h0000;
    int         pattern_length = 0;
    int         pattern_phase = 0;
    int         noise_length = 6;
    int         noise_phase = 0;
    int         flip_edge = -1;

    always @(posedge clk_div) begin
        code_pipe[0] <= code;
        code_pipe[1] <= code_pipe[0];
    end

    assign plant_code = latency == 3 ? code : latency == 4 ? code_pipe[0] : code_pipe[1];

    // Answer early for a plant code
    // The line plant folds the master delay into one period, as the detector does, and slows
    // the cells by 1 + slow_start at bias_start, easing to nominal over slow_time_ns. The rail
    // plants put the lock point just beyond a rail, so the decisions within six codes of that
    // rail are wrong one time in noise_length.
    function automatic logic answer(input logic [8:0] seen);
        real slow;
        real master_ps;
        real period_ps;
        if (plant == PLANT_THRESHOLD) return int'(seen) <= lock_code;
        if (plant == PLANT_RAIL_TOP)  return seen < 9'd505 || noise_phase != 0;
        if (plant == PLANT_RAIL_ZERO) return seen <= 9'd6 && noise_phase == 0;
        slow = 1.0 + slow_start * (1.0 - ($realtime - bias_start) / slow_time_ns);
        if (slow < 1.0) slow = 1.0;
        master_ps = 2.0 * (d0_ps + real'(seen) / 32.0 * step_ps) * slow;
        period_ps = 1e12 / fref_hz;
        return master_ps - period_ps * $floor(master_ps / period_ps) < period_ps / 2.0;
    endfunction

    always @(posedge clk_div) begin
        #2;
        if (pattern_length > 0) begin
            early_drive   = pattern[pattern_phase];
            pattern_phase = (pattern_phase + 1) % pattern_length;
        end
        #1;
        noise_phase = (noise_phase + 1) % noise_length;
        plant_early = answer(plant_code) ^ (edge_count == flip_edge);
    end

    assign early = plant == PLANT_DRIVE ? early_drive : plant_early;

    // Trace the code
    int trace_edge[$];
    int trace_code[$];

    always @(code) begin
        trace_edge.push_back(edge_count);
        trace_code.push_back(int'(code));
    end

    task automatic clear_trace();
        trace_edge.delete();
        trace_code.delete();
    endtask

    // Check the loop rules at every edge
    // This mirrors the decisions through a two-flop copy of the synchroniser and checks each
    // code change in tracking against the rules for steps, lock, gear shift and loss of lock.
    logic rules_on = 1'b0;
    logic sync_first, sync_second;
    int   rule_checks = 0;
    int   locks_seen = 0;
    int   losses_seen = 0;
    int   rail_failures_seen = 0;

    always @(posedge clk_div) begin : rules
        logic       decision;
        logic       was_tracking;
        logic       was_running;
        logic       was_locked;
        logic       wrote;
        logic       had_cal_fail;
        logic       fits;
        int         previous_code;
        int         threshold;
        int         window;
        int         gap;
        int         delta;
        int         distance;
        static int  last_direction = 0;
        static int  since_reversal = 0;
        static int  turn_code = 0;
        static int  last_fits = 0;
        static int  run = 0;
        static int  last_decision = 0;
        static int  since_change = 0;

        // Sample before the edge takes effect
        decision     = sync_second;
        sync_second  = sync_first;
        sync_first   = early;
        was_tracking = state_now() == TRACK;
        was_running  = dut.enable && !dut.override;
        was_locked   = lock;
        had_cal_fail = cal_fail;
        wrote        = reg_we && (reg_addr == ADDR_CODE_LOW || (reg_addr == ADDR_CONTROL && reg_wdata[1]));
        previous_code = int'(code);
        threshold    = was_locked ? int'(dut.track_threshold) : int'(dut.acquire_threshold);
        window       = int'(dut.window);
        gap          = int'(dut.gap);
        #0.5;

        if (!rules_on || wrote || !was_tracking) begin
            last_direction = 0;
            last_fits      = 0;
            since_reversal = 0;
            run            = 0;
            since_change   = 0;
        end else if (was_running) begin
            rule_checks++;
            delta = int'(code) - previous_code;
            run   = run != 0 && int'(decision) == last_decision ? run + 1 : 1;
            last_decision = int'(decision);
            since_change++;

            // A run fits when it lies within the gap and the window
            distance = since_reversal + 1;
            fits     = distance >= gap && distance < window;

            if (run >= 16 && (decision ? previous_code == 511 : previous_code == 0)) begin
                rail_failures_seen++;
                check(!lock && cal_fail === 1'b1
                      && code === (had_cal_fail ? 9'(previous_code) : 9'd0)
                      && state_now() == (had_cal_fail ? FAIL : WAIT),
                      $sformatf("decision %0d in one direction at %0d did not fail the search",
                                run, previous_code));
                last_direction = 0;
                last_fits      = 0;
                run            = 0;
            end else if (run >= 16) begin
                losses_seen++;
                check(!lock && state_now() == CLIMB && code === 9'd0,
                      $sformatf("decision %0d in one direction did not restart the search", run));
                last_direction = 0;
                last_fits      = 0;
                run            = 0;
            end else if (!was_locked && lock) begin
                locks_seen++;
                check(state_now() == TRACK, "lock outside tracking");
                check(last_direction != 0 && delta != last_direction && fits && last_fits != 0
                      && previous_code != 0 && previous_code != 511,
                      $sformatf("lock at a turn at %0d, %0d updates after the last, gap %0d, window %0d",
                                previous_code, distance, gap, window));
                check(int'(code) == (previous_code + turn_code) / 2,
                      $sformatf("gear shift to %0d, midpoint of %0d and %0d is %0d", code,
                                previous_code, turn_code, (previous_code + turn_code) / 2));
                check(cal_fail === 1'b0, "lock clears cal_fail");
                run          = 0;
                since_change = 0;
            end else begin
                check(lock === was_locked, $sformatf("lock changed to %b outside the rules", lock));
                check(state_now() == TRACK, "left tracking outside the rules");
                check(delta >= -1 && delta <= 1, $sformatf("code jumped by %0d", delta));
                if (delta != 0) begin
                    check(since_change >= threshold,
                          $sformatf("step %0d decisions after the last, threshold %0d",
                                    since_change, threshold));
                    since_change = 0;
                    if (!was_locked) begin
                        if (last_direction != 0 && delta != last_direction) begin
                            check(!(fits && last_fits != 0 && previous_code != 0
                                    && previous_code != 511),
                                  $sformatf("no lock at a turn at %0d, %0d updates after the last",
                                            previous_code, distance));
                            last_fits      = fits;
                            since_reversal = 0;
                            turn_code      = previous_code;
                        end else begin
                            since_reversal++;
                        end
                        last_direction = delta;
                    end
                end
            end
        end
    end

    // Wait for count rising edges, then 1 ns more
    task automatic cycles(input int count);
        repeat (count) @(posedge clk_div);
        #1;
    endtask

    // Write one register
    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        cycles(1);
        reg_we    = 1'b0;
        reg_addr  = ADDR_STATUS;
    endtask

    task automatic read(input logic [3:0] address, output logic [7:0] data);
        reg_addr = address;
        #1;
        data     = reg_rdata;
        reg_addr = ADDR_STATUS;
    endtask

    // Load a code, code[8] first
    task automatic write_code(input int value);
        write_register(ADDR_CODE_HIGH, 8'(value >> 8));
        write_register(ADDR_CODE_LOW, 8'(value));
    endtask

    // Reset the logic, and return the edge at which the internal reset is released
    task automatic hard_reset(output int released);
        @(posedge clk_div);
        #1 rst_n = 1'b0;
        cycles(3);
        #3 rst_n = 1'b1;
        cycles(2);
        released = edge_count;
    endtask

    // Wait for a sequencer state
    task automatic wait_state(input int target, input int limit, output int reached);
        reached = 0;
        for (int i = 0; i < limit; i++) begin
            if (state_now() == target) begin
                reached = edge_count;
                return;
            end
            cycles(1);
        end
        check(1'b0, $sformatf("state %0d not reached in %0d edges, state %0d", target, limit,
                              state_now()));
    endtask

    // Count the edges with lock asserted
    task automatic watch_lock(input int edges, output int locked);
        locked = 0;
        repeat (edges) begin
            cycles(1);
            if (lock !== 1'b0) locked++;
        end
    endtask

    task automatic wait_lock(input int limit, output int reached);
        reached = 0;
        for (int i = 0; i < limit; i++) begin
            if (lock === 1'b1) begin
                reached = edge_count;
                return;
            end
            cycles(1);
        end
        check(1'b0, $sformatf("no lock in %0d edges, code %0d", limit, code));
    endtask

    // Check the trials of a search
    // The caller fills the queue expected because Icarus fails on array literals passed as
    // arguments. The first trial is code 0, set before the release edge and read on the edge
    // after it. The climb trial at index climb_end reads late twice, so it is held one edge
    // longer than the others.
    int expected[$];

    task automatic expect_trials(input string label, input int release_edge, input int hold,
                                 input int climb_end);
        int start;
        int index;
        int held;
        start = release_edge;
        index = 0;
        while (index < trace_edge.size() && trace_edge[index] <= release_edge) index++;
        check(expected[0] == 0, "trial list starts at code 0");
        for (int i = 1; i < expected.size(); i++) begin
            if (index >= trace_edge.size()) begin
                check(1'b0, $sformatf("%s: trial %0d (code %0d) never set", label, i, expected[i]));
                return;
            end
            check(trace_code[index] == expected[i],
                  $sformatf("%s: trial %0d is code %0d, expected %0d", label, i,
                            trace_code[index], expected[i]));
            held = i == 1 ? 1 : i - 1 == climb_end ? hold + 1 : hold;
            check(trace_edge[index] - start == held,
                  $sformatf("%s: code %0d held %0d edges, expected %0d", label, expected[i - 1],
                            trace_edge[index] - start, held));
            start = trace_edge[index];
            index++;
        end
    endtask

    // Reset, write one register and search until tracking starts
    task automatic search_with(input logic [3:0] address, input logic [7:0] value,
                               output int release_edge);
        int reset_edge;
        int reached;
        hard_reset(reset_edge);
        write_register(address, value);
        clear_trace();
        release_edge = reset_edge + 32;
        wait_state(TRACK, 400, reached);
    endtask

    // Run the sequence from reset to lock with a threshold plant
    task automatic search_to_lock(input string label, input int lock_at, input int loop_latency,
                                  input int hold, input int window, output int release_edge);
        int reset_edge;
        int reached;
        plant     = PLANT_THRESHOLD;
        lock_code = lock_at;
        latency   = loop_latency;
        hard_reset(reset_edge);
        clear_trace();
        if (hold != 4) write_register(ADDR_SEARCH_WAIT, 8'(hold));
        if (window != 12) write_register(ADDR_WINDOW, 8'(window));
        release_edge = reset_edge + 32;
        wait_state(TRACK, 400, reached);
        check(int'(code) >= lock_at - 1 && int'(code) <= lock_at + 1,
              $sformatf("%s: tracking starts at %0d, lock between %0d and %0d", label, code,
                        lock_at, lock_at + 1));
        wait_lock(100, reached);
    endtask

    // Track from a written code and watch the lock
    // The code is written under override and held until the decisions reflect it, so every
    // run starts from the same decisions.
    task automatic track_from(input int start, input int lock_at, input int loop_latency,
                              input int edges, output int lock_edge, output int low,
                              output int high);
        int written;
        plant     = PLANT_THRESHOLD;
        lock_code = lock_at;
        latency   = loop_latency;
        write_register(ADDR_CONTROL, 8'h05);
        write_code(start);
        cycles(6);
        write_register(ADDR_CONTROL, 8'h01);
        written   = edge_count;
        lock_edge = 0;
        low       = 511;
        high      = 0;
        for (int i = 0; i < edges; i++) begin
            cycles(1);
            if (lock_edge == 0 && lock === 1'b1) lock_edge = edge_count - written;
            if (lock_edge != 0 && edge_count - written > lock_edge + 10) begin
                if (int'(code) < low) low = int'(code);
                if (int'(code) > high) high = int'(code);
            end
        end
    endtask

    initial begin
        logic [7:0] data;
        int         unknown;
        int         reset_edge;
        int         release_edge;
        int         reached;
        int         lock_edge;
        int         low;
        int         high;
        int         edge_mark;
        int         held;

        rst_n     = 1'b0;
        reg_we    = 1'b0;
        reg_addr  = ADDR_STATUS;
        reg_wdata = 8'h00;

        // Check the reset values and the bias wait
        start_case("reset and bias wait");
        #3;
        unknown = $countbits({code, vctrl_preset, lock, cal_fail, reg_rdata}, 1'bx, 1'bz);
        check(unknown == 0, $sformatf("%0d unknown output bits before the first clock", unknown));
        cycles(4);
        check(code === 9'd0 && vctrl_preset === 1'b1 && lock === 1'b0 && cal_fail === 1'b0,
              "code 0, vctrl_preset asserted, lock and cal_fail low in reset");
        #3 rst_n = 1'b1;
        cycles(2);
        reset_edge = edge_count;
        rules_on   = 1'b1;
        check(state_now() == WAIT && reg_rdata === 8'h00, "status reads 0 in the bias wait");
        cycles(31);
        check(vctrl_preset === 1'b1, "vctrl_preset held for 31 edges of the bias wait");
        cycles(1);
        check(vctrl_preset === 1'b0, "vctrl_preset released on the 32nd edge");
        check(state_now() == CLIMB, "search starts at the release");
        check(code === 9'd0, "first trial is code 0");
        cycles(1);
        check(code === 9'd96, $sformatf("code 0 read on the edge after the release, code %0d",
                                        code));

        // Read every register
        start_case("registers");
        hard_reset(reset_edge);
        expected = '{8'h01, 32, 3, 4, 8, 1, 5, 12, 5, 8'h00, 0, 0, 0, 0, 0, 0};
        for (int address = 0; address < 16; address++) begin
            read(4'(address), data);
            check(data === 8'(expected[address]),
                  $sformatf("address %0d reads %0d after reset, expected %0d", address, data,
                            expected[address]));
        end
        write_register(ADDR_CONTROL, 8'h00);
        for (int address = 1; address <= 8; address++) begin
            write_register(4'(address), 8'h5a ^ 8'(address));
            write_register(4'(address), 8'ha5 ^ 8'(address));
        end
        for (int address = 1; address <= 8; address++) begin
            read(4'(address), data);
            check(data === (8'ha5 ^ 8'(address)), $sformatf("address %0d stores %h", address, data));
        end
        write_register(ADDR_CONTROL, 8'hfd);
        read(ADDR_CONTROL, data);
        check(data === 8'h05, $sformatf("control reads %h after a write of fd, expected 05", data));
        write_register(ADDR_CONTROL, 8'h02);
        read(ADDR_CONTROL, data);
        check(data === 8'h00, "restart reads back 0");
        write_register(ADDR_STATUS, 8'hff);
        read(ADDR_STATUS, data);
        check(data === 8'h00, $sformatf("status is read only, reads %h", data));
        for (int address = 12; address < 16; address++) begin
            write_register(4'(address), 8'hff);
            read(4'(address), data);
            check(data === 8'h00, $sformatf("unused address %0d reads %h", address, data));
        end
        write_code(9'h1a5);
        read(ADDR_CODE_LOW, data);
        check(data === 8'ha5, "code low reads code[7:0]");
        read(ADDR_CODE_HIGH, data);
        check(data === 8'h01, "code high reads code[8]");
        read(ADDR_STATUS, data);
        check(data === 8'(TRACK << 2), $sformatf("status reads %h in tracking", data));

        // Search with the defaults
        // The lock lies between 200 (early) and 201 (late), so the climb stops at 288,
        // the bisection tries tap 7 and the fine bits c[4] to c[1] settle on 200.
        start_case("search, stride 3, wait 4, latency 3");
        search_to_lock("defaults", 200, 3, 4, 12, release_edge);
        expected = '{0, 96, 192, 288, 224, 208, 200, 204, 202, 200};
        expect_trials("defaults", release_edge, 4, 3);

        start_case("search, latency 4, latency 5 with wait 5, latency 3 with wait 3 and 8");
        search_to_lock("latency 4", 200, 4, 4, 12, release_edge);
        expect_trials("latency 4", release_edge, 4, 3);
        search_to_lock("latency 5", 200, 5, 5, 12, release_edge);
        expect_trials("latency 5", release_edge, 5, 3);
        search_to_lock("wait 3", 200, 3, 3, 12, release_edge);
        expect_trials("wait 3", release_edge, 3, 3);
        search_to_lock("wait 8", 200, 3, 8, 12, release_edge);
        expect_trials("wait 8", release_edge, 8, 3);

        // Bisect across several taps
        start_case("search, stride 5, 2 and 40");
        plant     = PLANT_THRESHOLD;
        latency   = 3;
        lock_code = 200;
        search_with(ADDR_STRIDE, 8'd5, release_edge);
        expected = '{0, 160, 320, 224, 192, 208, 200, 204, 202, 200};
        expect_trials("stride 5", release_edge, 4, 2);
        search_with(ADDR_STRIDE, 8'd2, release_edge);
        expected = '{0, 64, 128, 192, 256, 224, 208, 200, 204, 202, 200};
        expect_trials("stride 2", release_edge, 4, 4);
        search_with(ADDR_STRIDE, 8'd40, release_edge);
        expected = '{0, 511, 256, 128, 192, 224, 208, 200, 204, 202, 200};
        expect_trials("stride 40", release_edge, 4, 1);

        // Lock on each side of a stride boundary
        start_case("search, lock just above and below code 96");
        search_to_lock("above 96", 97, 3, 4, 12, release_edge);
        expected = '{0, 96, 192, 128, 112, 104, 100, 98, 96};
        expect_trials("above 96", release_edge, 4, 2);
        search_to_lock("below 96", 95, 3, 4, 12, release_edge);
        expected = '{0, 96, 32, 64, 80, 88, 92, 94};
        expect_trials("below 96", release_edge, 4, 1);
        search_to_lock("top tap", 500, 3, 4, 12, release_edge);
        expected = '{0, 96, 192, 288, 384, 480, 511, 496, 504, 500, 502, 500};
        expect_trials("top tap", release_edge, 4, 6);

        // Hold the fine bits until the fine settling count has passed
        start_case("fine settling");
        plant     = PLANT_THRESHOLD;
        latency   = 3;
        lock_code = 40;
        search_with(ADDR_FINE_SETTLING, 8'd100, release_edge);
        check(trace_code.size() >= 5 && trace_code[3] == 48 && trace_edge[3] == release_edge + 14,
              "first fine trial 48 set 14 edges after the release");
        check(trace_code.size() >= 5 && trace_code[4] == 40 && trace_edge[4] == release_edge + 104,
              $sformatf("first fine decision read %0d edges after the release, expected 104",
                        trace_code.size() >= 5 ? trace_edge[4] - release_edge : -1));
        search_with(ADDR_FINE_SETTLING, 8'd8, release_edge);
        expected = '{0, 96, 32, 64, 48, 40, 44, 42, 40};
        expect_trials("fine settling 8", release_edge, 4, 1);

        // Lock from a written code at each latency
        // With latency 3 the code climbs from 194 to 203, falls to 198 and turns at update 15,
        // where the gear shift sets the midpoint 200 of 203 and 198.
        start_case("acquisition and gear shift, latency 3");
        hard_reset(reset_edge);
        track_from(194, 200, 3, 400, lock_edge, low, high);
        check(lock_edge == 15, $sformatf("lock at update %0d, expected 15", lock_edge));
        check(lock === 1'b1, "lock held for 400 updates");
        check(low >= 199 && high <= 202 && high - low <= 2,
              $sformatf("locked code from %0d to %0d", low, high));
        $display("  lock at update %0d, locked code %0d to %0d", lock_edge, low, high);

        // At latency 5 the runs are nine updates long, inside the default window of 12.
        start_case("acquisition and gear shift, latency 4 and 5, and 5 with a window of 9");
        for (int loop_latency = 4; loop_latency <= 5; loop_latency++) begin
            hard_reset(reset_edge);
            track_from(194, 200, loop_latency, 400, lock_edge, low, high);
            check(lock_edge != 0 && lock === 1'b1,
                  $sformatf("latency %0d: lock at update %0d and held for 400 updates",
                            loop_latency, lock_edge));
            check(low >= 199 && high <= 202 && high - low <= 2,
                  $sformatf("latency %0d: locked code from %0d to %0d", loop_latency, low, high));
            $display("  latency %0d: lock at update %0d, locked code %0d to %0d", loop_latency,
                     lock_edge, low, high);
        end
        hard_reset(reset_edge);
        write_register(ADDR_WINDOW, 8'd9);
        track_from(194, 200, 5, 100, lock_edge, low, high);
        check(lock_edge == 0, $sformatf("latency 5: lock at update %0d with a window of 9",
                                        lock_edge));

        // Lock after the search at each latency
        // At latency 5 the default search wait of 4 reads each trial's decision from the trial
        // before, so the first search ends at 288. Tracking walks down for sixteen decisions,
        // and the loss starts the search again with a wait of 5.
        start_case("search to lock, latency 3, 4 and 5");
        for (int loop_latency = 3; loop_latency <= 5; loop_latency++) begin
            plant     = PLANT_THRESHOLD;
            lock_code = 200;
            latency   = loop_latency;
            hard_reset(reset_edge);
            wait_lock(300, reached);
            read(ADDR_SEARCH_WAIT, data);
            check(data === 8'(loop_latency == 5 ? 5 : 4),
                  $sformatf("latency %0d: search wait %0d at lock", loop_latency, data));
            low  = 511;
            high = 0;
            for (int i = 0; i < 200; i++) begin
                cycles(1);
                if (int'(code) < low) low = int'(code);
                if (int'(code) > high) high = int'(code);
            end
            check(lock === 1'b1 && low >= 199 && high <= 202 && high - low <= 2,
                  $sformatf("latency %0d: lock held 200 updates, code %0d to %0d", loop_latency,
                            low, high));
            $display("  latency %0d: lock %0d edges after the reset, code %0d to %0d",
                     loop_latency, reached - reset_edge, low, high);
        end
        latency = 3;

        // Probe the reversal gap and the lock window
        // At latency 3 the runs are five updates long. From 194 the first run counts from the
        // start and is ten long, so with a window of 6 lock waits for the next turn.
        start_case("reversal gap 5 and 6, lock window 5 and 6, one run alone");
        hard_reset(reset_edge);
        write_register(ADDR_GAP, 8'd6);
        track_from(194, 200, 3, 60, lock_edge, low, high);
        check(lock_edge == 0, $sformatf("lock at update %0d with a gap of 6", lock_edge));
        write_register(ADDR_GAP, 8'd5);
        track_from(194, 200, 3, 60, lock_edge, low, high);
        check(lock_edge == 15, $sformatf("lock at update %0d with a gap of 5, expected 15",
                                         lock_edge));
        write_register(ADDR_GAP, 8'd3);
        write_register(ADDR_WINDOW, 8'd5);
        track_from(194, 200, 3, 60, lock_edge, low, high);
        check(lock_edge == 0, $sformatf("lock at update %0d with a window of 5", lock_edge));
        write_register(ADDR_WINDOW, 8'd6);
        track_from(194, 200, 3, 60, lock_edge, low, high);
        check(lock_edge == 20, $sformatf("lock at update %0d with a window of 6, expected 20",
                                         lock_edge));

        // Runs of 6 down between runs of 2 up each fit alone, but never two in a row.
        hard_reset(reset_edge);
        plant          = PLANT_DRIVE;
        pattern        = 16'b00000011;
        pattern_length = 8;
        write_code(300);
        watch_lock(200, reached);
        check(reached == 0 && state_now() == TRACK,
              $sformatf("runs of 2 and 6: lock for %0d edges, state %0d", reached, state_now()));
        pattern_length = 0;

        // Never lock on an early that toggles every decision
        start_case("toggling early");
        hard_reset(reset_edge);
        plant          = PLANT_DRIVE;
        pattern        = 16'b10;
        pattern_length = 2;
        write_code(300);
        cycles(200);
        check(lock === 1'b0 && state_now() == TRACK,
              $sformatf("toggling early: lock %b, state %0d", lock, state_now()));
        check(code >= 9'd298 && code <= 9'd302, $sformatf("toggling early moved the code to %0d",
                                                         code));
        pattern_length = 0;

        // Never lock on a noisy rail
        // The lock point lies just beyond the rail and one decision in six or nine near the
        // rail is the wrong way. Steps that cannot move the code are no updates, and turns at
        // the rail do not count.
        start_case("noisy rail at 511 and 0 in tracking");
        for (int length = 6; length <= 9; length += 3) begin
            for (int offset = 2; offset <= 6; offset += 4) begin
                hard_reset(reset_edge);
                noise_length = length;
                plant        = PLANT_RAIL_TOP;
                write_code(511 - offset);
                watch_lock(300, reached);
                check(reached == 0 && code >= 9'd509 && state_now() == TRACK,
                      $sformatf("from %0d, one late in %0d: lock for %0d edges, code %0d",
                                511 - offset, length, reached, code));
                plant = PLANT_RAIL_ZERO;
                write_code(offset);
                watch_lock(300, reached);
                check(reached == 0 && code <= 9'd2 && state_now() == TRACK,
                      $sformatf("from %0d, one early in %0d: lock for %0d edges, code %0d",
                                offset, length, reached, code));
            end
        end

        // Lock beside a rail
        // With the lock point between 508 and 509 the cycle is clipped at 511. The run up to
        // the turn at 511 counts, and lock comes at the turn at 506. With the lock point between
        // 509 and 510 the clipped runs are four long, so lock needs a gap of 4. With the lock
        // point between 2 and 3 the turn at 0 cannot assert lock, and the turn at 5 does.
        start_case("lock point beside the rails");
        hard_reset(reset_edge);
        track_from(508, 508, 3, 0, lock_edge, low, high);
        wait_lock(40, reached);
        check(code === 9'd508, $sformatf("gear shift beside 511 to %0d, expected 508", code));
        watch_lock(200, reached);
        check(reached == 200 && code >= 9'd508 && code <= 9'd509,
              $sformatf("locked beside 511 for %0d of 200 edges, code %0d", reached, code));
        hard_reset(reset_edge);
        track_from(509, 509, 3, 60, lock_edge, low, high);
        check(lock_edge == 0, $sformatf("lock point 509: lock at update %0d with a gap of 5",
                                        lock_edge));
        write_register(ADDR_GAP, 8'd4);
        track_from(509, 509, 3, 60, lock_edge, low, high);
        check(lock_edge != 0 && lock === 1'b1,
              $sformatf("lock point 509: lock at update %0d with a gap of 4", lock_edge));
        hard_reset(reset_edge);
        track_from(5, 2, 3, 0, lock_edge, low, high);
        wait_lock(40, reached);
        check(code === 9'd2, $sformatf("gear shift beside 0 to %0d, expected 2", code));
        watch_lock(200, reached);
        check(reached == 200 && code <= 9'd3,
              $sformatf("locked beside 0 for %0d of 200 edges, code %0d", reached, code));
        lock_code = 200;

        start_case("noisy rail at 511 and 0 from reset");
        for (int length = 6; length <= 9; length += 3) begin
            for (int top = 0; top <= 1; top++) begin
                hard_reset(reset_edge);
                noise_length = length;
                plant        = top ? PLANT_RAIL_TOP : PLANT_RAIL_ZERO;
                watch_lock(600, reached);
                check(reached == 0 && (top ? code >= 9'd505 : code <= 9'd6),
                      $sformatf("rail %0d, one wrong in %0d: lock %0d, code %0d", top ? 511 : 0,
                                length, reached, code));
                $display("  rail %0d, one wrong in %0d: state %0d, cal_fail %b, code %0d",
                         top ? 511 : 0, length, state_now(), cal_fail, code);
            end
        end
        noise_length = 6;

        // Clear the accumulator on a threshold write
        start_case("threshold write");
        hard_reset(reset_edge);
        plant       = PLANT_DRIVE;
        early_drive = 1'b1;
        write_register(ADDR_ACQUIRE, 8'd3);
        write_code(100);
        cycles(3);
        check(code === 9'd101, $sformatf("threshold 3: code %0d after 3 decisions", code));
        cycles(1);
        write_register(ADDR_TRACK, 8'd5);
        check(code === 9'd101, "no step at the threshold write");
        cycles(2);
        check(code === 9'd101, "threshold write cleared the accumulator");
        cycles(1);
        check(code === 9'd102, $sformatf("step 3 decisions after the write, code %0d", code));

        // Saturate and carry in tracking
        start_case("carry and saturation");
        hard_reset(reset_edge);
        plant       = PLANT_DRIVE;
        early_drive = 1'b1;
        write_code(30);
        cycles(3);
        check(code === 9'd33, $sformatf("carry into c[5]: code %0d", code));
        write_code(254);
        cycles(3);
        check(code === 9'd257, $sformatf("carry into c[8]: code %0d", code));
        read(ADDR_CODE_HIGH, data);
        check(data === 8'h01, "code high reads 1 above 255");
        write_code(509);
        cycles(5);
        check(code === 9'd511, $sformatf("saturation at 511: code %0d", code));
        early_drive = 1'b0;
        write_code(2);
        cycles(5);
        check(code === 9'd0, $sformatf("saturation at 0: code %0d", code));

        // Cancel alternating decisions
        start_case("accumulator, threshold 2");
        hard_reset(reset_edge);
        write_register(ADDR_ACQUIRE, 8'd2);
        plant          = PLANT_DRIVE;
        pattern        = 16'b10;
        pattern_length = 2;
        cycles(3);
        write_code(100);
        cycles(20);
        check(code === 9'd100, $sformatf("alternating decisions moved the code to %0d", code));
        pattern_length = 0;

        // Lose lock after sixteen decisions in one direction
        // The lock at latency 3 comes at an upward reversal, and the count must start again there.
        start_case("loss of lock");
        hard_reset(reset_edge);
        plant   = PLANT_THRESHOLD;
        latency = 3;
        write_code(194);
        wait_lock(40, lock_edge);
        plant       = PLANT_DRIVE;
        early_drive = 1'b1;
        cycles(15);
        check(lock === 1'b1, "lock held for 15 decisions up after the gear shift");
        cycles(1);
        check(lock === 1'b0, "lock deasserted at the 16th decision up");
        check(state_now() == CLIMB && code === 9'd0 && vctrl_preset === 1'b0,
              "loss of lock restarts the search from code 0 with vctrl_preset low");
        plant = PLANT_THRESHOLD;
        clear_trace();
        wait_lock(200, reached);
        check(lock === 1'b1, "lock again after the new search");

        start_case("loss in acquisition");
        hard_reset(reset_edge);
        plant   = PLANT_THRESHOLD;
        latency = 3;
        write_code(150);
        cycles(15);
        check(state_now() == TRACK && code === 9'd165, $sformatf("15 steps up to %0d", code));
        cycles(1);
        check(state_now() == CLIMB && code === 9'd0, "16 decisions up restart the search");
        read(ADDR_SEARCH_WAIT, data);
        check(data === 8'd5, $sformatf("loss in acquisition: search wait %0d, expected 5", data));
        wait_lock(200, reached);
        check(lock === 1'b1 && code >= 9'd199 && code <= 9'd201, "lock after the new search");
        write_code(150);
        cycles(16);
        write_code(150);
        cycles(16);
        read(ADDR_SEARCH_WAIT, data);
        check(data === 8'd6, $sformatf("two more losses: search wait %0d, limit 6", data));
        write_register(ADDR_SEARCH_WAIT, 8'd8);
        write_code(150);
        cycles(16);
        read(ADDR_SEARCH_WAIT, data);
        check(data === 8'd8, $sformatf("a loss leaves a wait of 8 at %0d", data));

        // Lose pinned at a rail
        // Sixteen decisions up at 511 fail the search like an early read at 511. The retry
        // climbs to 511, reads early again and stops in the failed state.
        start_case("loss pinned at 511");
        hard_reset(reset_edge);
        plant       = PLANT_DRIVE;
        early_drive = 1'b1;
        write_code(505);
        cycles(15);
        check(state_now() == TRACK && code === 9'd511 && cal_fail === 1'b0,
              $sformatf("15 decisions up from 505: state %0d, code %0d", state_now(), code));
        cycles(1);
        check(state_now() == WAIT && code === 9'd0 && cal_fail === 1'b1 && vctrl_preset === 1'b1,
              "the 16th decision at 511 fails the search");
        wait_state(FAIL, 200, reached);
        check(code === 9'd511 && cal_fail === 1'b1 && lock === 1'b0,
              $sformatf("retry fails at 511: code %0d, cal_fail %b", code, cal_fail));
        plant = PLANT_THRESHOLD;

        // Judge code 0 by the vote over the bias wait
        // Three decisions of the other kind at the end of the wait do not turn the vote.
        start_case("vote on code 0");
        hard_reset(reset_edge);
        plant       = PLANT_DRIVE;
        early_drive = 1'b0;
        release_edge = reset_edge + 32;
        cycles(release_edge - 4 - edge_count);
        early_drive = 1'b1;
        cycles(release_edge + 1 - edge_count);
        check(cal_fail === 1'b1 && state_now() == WAIT && code === 9'd0,
              $sformatf("late through the wait but three early: cal_fail %b, state %0d", cal_fail,
                        state_now()));
        hard_reset(reset_edge);
        early_drive = 1'b1;
        release_edge = reset_edge + 32;
        cycles(release_edge - 4 - edge_count);
        early_drive = 1'b0;
        cycles(release_edge + 1 - edge_count);
        check(cal_fail === 1'b0 && state_now() == CLIMB && code === 9'd96,
              $sformatf("early through the wait but three late: cal_fail %b, code %0d", cal_fail,
                        code));
        plant = PLANT_THRESHOLD;

        // Read a late climb trial twice
        // One wrong late decision at the read of trial 96 is contradicted by the next, so the
        // search starts again at code 0 with a search wait of 5 and then runs as usual.
        start_case("late climb read contradicted");
        plant     = PLANT_THRESHOLD;
        latency   = 3;
        lock_code = 200;
        hard_reset(reset_edge);
        clear_trace();
        release_edge = reset_edge + 32;
        flip_edge    = release_edge + 2;
        wait_state(TRACK, 200, reached);
        flip_edge = -1;
        read(ADDR_SEARCH_WAIT, data);
        check(data === 8'd5,
              $sformatf("search wait %0d after the contradiction, expected 5", data));
        check(trace_code.size() >= 4 && trace_code[0] == 96 && trace_edge[0] == release_edge + 1
              && trace_code[1] == 0 && trace_edge[1] == release_edge + 6 && trace_code[2] == 96
              && trace_edge[2] == release_edge + 11,
              "trial 96 read twice, then code 0 held for the new wait of 5");
        wait_lock(100, reached);
        check(lock === 1'b1 && code >= 9'd199 && code <= 9'd201, "lock after the contradiction");

        // A code write between the two reads ends the pending second read, so the later loss
        // lengthens the search wait once and no stale second read restarts the new search.
        hard_reset(reset_edge);
        release_edge = reset_edge + 32;
        flip_edge    = release_edge + 2;
        cycles(release_edge + 5 - edge_count);
        flip_edge = -1;
        write_register(ADDR_CODE_LOW, 8'd150);
        check(code === 9'd150 && state_now() == TRACK, "code write between the two reads");
        wait_lock(200, reached);
        read(ADDR_SEARCH_WAIT, data);
        check(lock === 1'b1 && data === 8'd5,
              $sformatf("lock with a search wait of %0d after one loss, expected 5", data));

        // Fail the calibration at code 0
        // The plant reads late at every code, so the first trial fails and the retry waits the
        // bias wait again.
        start_case("cal_fail at code 0, one retry");
        plant     = PLANT_THRESHOLD;
        lock_code = -1;
        hard_reset(reset_edge);
        release_edge = reset_edge + 32;
        cycles(release_edge - edge_count);
        check(cal_fail === 1'b0 && vctrl_preset === 1'b0, "vctrl_preset released");
        cycles(1);
        check(cal_fail === 1'b1 && vctrl_preset === 1'b1 && state_now() == WAIT && code === 9'd0,
              "late at code 0 sets cal_fail and asserts vctrl_preset");
        cycles(31);
        check(vctrl_preset === 1'b1, "vctrl_preset held for the bias wait");
        cycles(1);
        check(vctrl_preset === 1'b0 && state_now() == CLIMB, "retry search starts");
        cycles(1);
        check(state_now() == FAIL && cal_fail === 1'b1 && code === 9'd0 && lock === 1'b0,
              "second failure leaves cal_fail set and the code at 0");
        cycles(100);
        check(state_now() == FAIL && code === 9'd0 && vctrl_preset === 1'b0, "failed state holds");

        start_case("cal_fail at code 511, one retry");
        lock_code = 600;
        hard_reset(reset_edge);
        clear_trace();
        wait_state(FAIL, 400, reached);
        check(cal_fail === 1'b1 && code === 9'd511 && lock === 1'b0,
              $sformatf("early at 511 twice: cal_fail %b, code %0d", cal_fail, code));
        expected = '{96, 192, 288, 384, 480, 511, 0, 96, 192, 288, 384, 480, 511};
        foreach (expected[i])
            check(i < trace_code.size() && trace_code[i] == expected[i],
                  $sformatf("code change %0d of the two searches", i + 1));
        check(trace_edge.size() == 13 && trace_edge[7] - trace_edge[6] == 32 + 1,
              "retry: bias wait and the read of code 0 between the failure and the next trial");

        // Recover on the retry from a bias that starts late
        // The cells are three times slow at the reset and nominal 500 ns later, after the
        // default bias wait of 320 ns, so the first trial reads late and the retry locks.
        start_case("late bias, cal_fail cleared by the retry");
        plant        = PLANT_LINE;
        fref_hz      = 800e6;
        d0_ps        = 230.0;
        step_ps      = 82.0;
        slow_start   = 2.0;
        slow_time_ns = 500.0;
        hard_reset(reset_edge);
        bias_start = $realtime;
        wait_state(WAIT, 100, reached);
        cycles(40);
        check(cal_fail === 1'b1, "first search failed on the slow cells");
        wait_state(TRACK, 300, reached);
        check(cal_fail === 1'b1, "cal_fail still set when the retry starts tracking");
        wait_lock(100, reached);
        check(cal_fail === 1'b0 && code >= 9'd30 && code <= 9'd34,
              $sformatf("retry locked at %0d, cal_fail %b", code, cal_fail));
        slow_start = 0.0;

        // Start cold at 800 MHz with slow cells
        // The segment here runs from 230 ps in steps of 82 ps a tap, so the master meets T/2 at
        // code 32.2 and 3T/2 at code 422. The cells start twice slow and reach nominal 300 ns
        // after the reset, inside the default bias wait.
        start_case("cold start, 800 MHz, slow cells");
        slow_start   = 1.0;
        slow_time_ns = 300.0;
        hard_reset(reset_edge);
        bias_start = $realtime;
        wait_lock(300, reached);
        check(cal_fail === 1'b0 && code >= 9'd31 && code <= 9'd34,
              $sformatf("cold start locked at %0d, expected 32 or 33", code));
        $display("  lock %0d edges after the reset, code %0d", reached - reset_edge, code);
        slow_start = 0.0;

        // Lock just above a stride boundary at 520 MHz
        start_case("520 MHz, lock just above code 96");
        fref_hz = 520e6;
        hard_reset(reset_edge);
        wait_lock(300, reached);
        check(code >= 9'd96 && code <= 9'd99, $sformatf("locked at %0d, expected 97 or 98", code));
        plant = PLANT_THRESHOLD;

        // Restart from lock and from failure
        start_case("restart");
        search_to_lock("restart", 200, 3, 5, 8, release_edge);
        write_register(ADDR_BIAS_WAIT, 8'd10);
        write_register(ADDR_CONTROL, 8'h03);
        edge_mark = edge_count;
        check(lock === 1'b0 && vctrl_preset === 1'b1 && code === 9'd0 && state_now() == WAIT,
              "restart clears lock, sets code 0 and asserts vctrl_preset");
        read(ADDR_CONTROL, data);
        check(data === 8'h01, "restart bit clears itself");
        cycles(edge_mark + 9 - edge_count);
        check(vctrl_preset === 1'b1, "vctrl_preset held 9 edges of a bias wait of 10");
        cycles(1);
        check(vctrl_preset === 1'b0 && state_now() == CLIMB, "released at the 10th edge");
        wait_lock(200, reached);
        lock_code = -1;
        write_register(ADDR_CONTROL, 8'h03);
        wait_state(FAIL, 200, reached);
        check(cal_fail === 1'b1, "cal_fail after two failures");
        lock_code = 200;
        write_register(ADDR_CONTROL, 8'h03);
        check(cal_fail === 1'b0 && state_now() == WAIT, "restart clears cal_fail");
        wait_lock(200, reached);

        // Write the code in the bias wait and under override
        start_case("code write and override");
        hard_reset(reset_edge);
        plant   = PLANT_THRESHOLD;
        latency = 3;
        cycles(3);
        check(vctrl_preset === 1'b1, "in the bias wait");
        write_register(ADDR_CODE_HIGH, 8'h01);
        check(code === 9'd0, "code high alone does not move the code");
        write_register(ADDR_CODE_LOW, 8'd2);
        check(code === 9'd258 && vctrl_preset === 1'b0 && state_now() == TRACK,
              $sformatf("code write loads %0d, releases vctrl_preset and starts tracking", code));
        cycles(1);
        check(code === 9'd259, "acquisition steps up on the decisions already in the synchroniser");
        write_register(ADDR_CONTROL, 8'h05);
        write_code(150);
        early_drive = 1'b1;
        plant       = PLANT_DRIVE;
        cycles(60);
        check(code === 9'd150 && lock === 1'b0 && state_now() == TRACK,
              $sformatf("override holds the code at 150 against 60 decisions up, code %0d", code));
        write_code(120);
        cycles(10);
        check(code === 9'd120, "a code write under override loads the code");
        plant = PLANT_THRESHOLD;
        write_register(ADDR_CONTROL, 8'h01);
        cycles(1);
        check(code === 9'd121, "tracking resumes when the override is cleared");

        start_case("override and enable in the sequence");
        hard_reset(reset_edge);
        write_register(ADDR_CONTROL, 8'h05);
        cycles(reset_edge + 32 - edge_count);
        check(vctrl_preset === 1'b0 && state_now() == CLIMB,
              "the bias wait runs out under override");
        cycles(50);
        check(code === 9'd0 && state_now() == CLIMB, "override holds the first trial");
        write_register(ADDR_CONTROL, 8'h01);
        clear_trace();
        release_edge = edge_count;
        wait_state(TRACK, 200, reached);
        expected = '{0, 96, 192, 288, 224, 208, 200, 204, 202, 200};
        expect_trials("after override", release_edge, 4, 3);
        hard_reset(reset_edge);
        write_register(ADDR_CONTROL, 8'h00);
        cycles(100);
        check(vctrl_preset === 1'b1 && state_now() == WAIT, "enable low holds the bias wait");
        write_register(ADDR_CONTROL, 8'h01);
        cycles(30);
        check(vctrl_preset === 1'b1, "bias wait resumes");
        cycles(1);
        check(vctrl_preset === 1'b0, "bias wait ends");
        wait_lock(200, reached);
        write_register(ADDR_CONTROL, 8'h00);
        plant       = PLANT_DRIVE;
        early_drive = 1'b1;
        held        = int'(code);
        cycles(40);
        check(code === 9'(held) && lock === 1'b1, "enable low holds the code and the lock");
        plant = PLANT_THRESHOLD;
        write_register(ADDR_CONTROL, 8'h01);
        cycles(100);
        check(lock === 1'b1, "lock held after enable returns");

        rules_on = 1'b0;
        $display("rule checks = %0d, locks = %0d, losses = %0d, failures at a rail = %0d",
                 rule_checks, locks_seen, losses_seen, rail_failures_seen);
        check(rule_checks > 1000 && locks_seen > 10 && losses_seen >= 2 && rail_failures_seen >= 1,
              "the rule checker saw tracking, lock, loss of lock and a failure at a rail");
        $display("checks = %0d", checks);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures != 0) $stop(0);
        $finish(0);
    end

endmodule
