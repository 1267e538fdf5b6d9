// Self-checking testbench of boas_seq
`timescale 1ns / 1ps

module tb_seq;
    parameter int MASK = 200;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       range_in = 1'b0;
    logic [4:0] trim_lo = 5'h05;
    logic [4:0] trim_hi = 5'h1a;
    logic       cmp = 1'b0;
    wire        rst, latch, range_q, dout, valid, load;
    wire [4:0]  trim_q;

    boas_seq #(.MASK_CYCLES(MASK)) dut (.*);

    always #5 clk = ~clk;

    int failures = 0;
    int checks = 0;
    int unknown_outputs = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Icarus mishandles !$isunknown of a concatenation, so unknown bits are found by reduction
    function automatic bit known(input logic [15:0] value);
        return (^value) !== 1'bx;
    endfunction

    // continuous checks
    logic checking_x = 1'b0;

    always @(rst or load or latch or range_q or trim_q or dout or valid) begin
        #0;
        if (checking_x && !known({rst, load, latch, range_q, trim_q, dout, valid})) begin
            unknown_outputs++;
            check(1'b0, "unknown output");
        end
        check(load === rst, "load differs from rst");
        if (rst_n === 1'b0)
            check(rst === 1'b1 && latch === 1'b0 && valid === 1'b0 && dout === 1'b0, "outputs while rst_n is low");
    end

    always @(posedge latch) check(rst === 1'b0, "latch while rst is high");

    // every result and register change falls on a tick that starts a conversion
    realtime last_start = -1;

    always @(posedge dut.phase_clk) if (dut.start) last_start = $realtime;

    always @(dout or valid or range_q or trim_q) begin
        #0;
        if (rst_n === 1'b1 && $realtime > 0)
            check($realtime == last_start, "result or register change away from the start of RST");
    end

    // phase clock pulses never shorter than half a CLK period
    realtime phase_edge = 0;

    always @(dut.phase_clk) begin
        if (rst_n === 1'b1 && $realtime > 0 && phase_edge > 0)
            check($realtime - phase_edge >= 5.0, $sformatf("phase clock pulse of %0.2f ns", $realtime - phase_edge));
        phase_edge = $realtime;
    end

    // conversion records
    realtime t_start = 0, t_rst_fall = 0, t_latch_rise = 0;
    bit      record = 1'b0, after_event = 1'b0, record_range = 1'b0;
    int      conversions = 0;
    logic    cmp_expected;
    logic    was_started;
    int      nominal_rst, nominal_int, nominal_lat, rst_len, int_len, latch_len;

    always @(negedge rst) t_rst_fall = $realtime;
    always @(posedge latch) t_latch_rise = $realtime;

    always @(posedge dut.phase_clk) if (dut.start) begin
        // close the conversion that ends here
        if (record && dut.started) begin
            nominal_rst = record_range ? 3 : 30;
            nominal_int = record_range ? 6 : 60;
            nominal_lat = record_range ? 1 : 10;
            rst_len     = int'((t_rst_fall - t_start) / 10.0);
            int_len     = int'((t_latch_rise - t_rst_fall) / 10.0);
            latch_len   = int'(($realtime - t_latch_rise) / 10.0);
            if (after_event)
                check(rst_len >= nominal_rst && rst_len <= nominal_rst + 13, $sformatf("RST after an event %0d CLK", rst_len));
            else
                check(rst_len == nominal_rst, $sformatf("RST %0d CLK, range %0d", rst_len, record_range));
            check(int_len == nominal_int, $sformatf("integration %0d CLK, range %0d", int_len, record_range));
            check(latch_len == nominal_lat, $sformatf("LATCH %0d CLK, range %0d", latch_len, record_range));
            conversions++;
        end
        was_started = dut.started;
        #0.001;
        t_start = $realtime - 0.001;
        after_event = !was_started || record_range != range_q || !record;
        record = 1'b1;
        record_range = range_q;
        check(trim_q == (range_q ? trim_hi : trim_lo), "trim of the registered range");
    end

    // cmp follows a pattern that changes at each LATCH rise, like the latch output
    int pattern = 0;

    always @(posedge latch) begin
        #0.3;
        pattern++;
        cmp = pattern % 3 == 1 || pattern % 7 == 0;
    end

    always @(posedge rst) begin
        cmp_expected = cmp;
        #0.001;
        if (rst_n === 1'b1)
            check(dout === cmp_expected, "dout is not cmp at the end of the conversion");
    end

    // timing of the first valid result after an event
    realtime t_event = 0;
    realtime t_valid = -1;

    always @(posedge valid) if (t_valid < 0) t_valid = $realtime;

    task automatic wait_valid(input int limit_clk);
        t_valid = -1;
        repeat (limit_clk) begin
            @(posedge clk);
            if (t_valid >= 0) return;
        end
    endtask

    // rst_n is released 3 ns after a CLK edge, so edge n after release is at release + 10 n - 3 ns
    task automatic release_reset(input bit high_range, output realtime t_release);
        rst_n = 1'b0;
        range_in = high_range;
        repeat (20) @(posedge clk);
        #3 rst_n = 1'b1;
        t_release = $realtime;
    endtask

    function automatic int first_valid_edge(input bit high_range);
        // conversion k (k = 1 at edge 3) is clean from k = 3: a reset release masks the first two only. In the
        // high range the release is a range change from the reset state as well, so the mask runs out first.
        int k = 3;
        if (high_range) return 15 + 10 * ((k - 1) > (MASK + 9) / 10 ? (k - 1) : (MASK + 9) / 10);
        return 3 + 100 * k;
    endfunction

    realtime t_release, t_fall;
    int      latency;
    bit      target;
    int      period;

    initial begin
        rst_n = 1'b0;
        #1;
        if (!known({rst, load, latch, range_q, trim_q, dout, valid})) unknown_outputs++;
        check(known({rst, load, latch, range_q, trim_q, dout, valid}), $sformatf("unknown output at time 0 with rst_n low: %b", {rst, load, latch, range_q, trim_q, dout, valid}));
        check(rst && load && !latch && !valid && !dout && !range_q && trim_q == 0, "reset values");
        checking_x = 1'b1;

        // reset held with inputs moving
        repeat (5) begin
            @(negedge clk) range_in = ~range_in;
            trim_lo = trim_lo + 3;
            cmp = ~cmp;
        end
        check(rst && !valid && !latch && !range_q && trim_q == 0, "outputs held while rst_n is low");

        // low range from release
        cmp = 1'b1;
        release_reset(1'b0, t_release);
        @(negedge rst) t_fall = $realtime;
        check(dout === 1'b0 && valid === 1'b0, "result registers moved before a conversion ended");
        latency = int'((t_fall - t_release + 3.0) / 10.0);
        check(latency == 33, $sformatf("low range: RST falls at edge %0d after release, expected 33", latency));
        wait_valid(2000);
        latency = int'((t_valid - t_release + 3.0) / 10.0);
        check(latency == first_valid_edge(1'b0), $sformatf("low range: first valid at edge %0d, expected %0d", latency, first_valid_edge(1'b0)));
        repeat (600) @(posedge clk);

        // high range from release
        release_reset(1'b1, t_release);
        @(negedge rst) t_fall = $realtime;
        latency = int'((t_fall - t_release + 3.0) / 10.0);
        check(latency == 8, $sformatf("high range: RST falls at edge %0d after release, expected 8", latency));
        wait_valid(2000);
        latency = int'((t_valid - t_release + 3.0) / 10.0);
        check(latency == first_valid_edge(1'b1), $sformatf("high range: first valid at edge %0d, expected %0d", latency, first_valid_edge(1'b1)));
        repeat (100) @(posedge clk);

        // range changes at many offsets from load, both ways
        for (int offset = 1; offset < 40; offset += 6) begin
            for (int direction = 0; direction < 2; direction++) begin
                target = direction == 0 ? 1'b0 : 1'b1;
                if (range_q == target) begin
                    range_in = ~target;
                    wait (range_q == ~target);
                    t_valid = -1;
                    wait_valid(3000);
                end
                @(posedge load);
                repeat (offset) @(posedge clk);
                #2 range_in = target;
                @(range_q);
                t_event = $realtime;
                t_valid = -1;
                wait_valid(3000);
                check(t_valid >= 0, "valid never returns after a range change");
                check(t_valid - t_event >= MASK * 10.0, "valid before the mask ran out");
                // the first two conversions of the new range are masked
                check(t_valid - t_event >= (target ? 30 : 300) - 0.5, "valid before the third conversion of a new range ended");
                // the first clean conversion starts at the first tick after MASK CLK or two periods, plus the clock handover
                period = target ? 10 : 100;
                check(t_valid - t_event <= ((MASK > 2 * period ? MASK : 2 * period) + 2 * period) * 10.0 + (target ? 30 : 200),
                      $sformatf("valid late after a range change, %0.1f ns", t_valid - t_event));
                if (target && MASK == 200)
                    check(int'((t_valid - t_event) / 10.0) == 212,
                          $sformatf("low to high: valid after %0d CLK, expected 212", int'((t_valid - t_event) / 10.0)));
            end
        end

        // trims move between conversions and are picked by the registered range
        repeat (6) begin
            @(posedge load);
            repeat (4) @(posedge clk);
            #1 trim_lo = trim_lo + 7;
            trim_hi = trim_hi - 5;
        end

        // asynchronous reset in mid-integration
        @(negedge rst);
        repeat (3) @(posedge clk);
        #2.5 rst_n = 1'b0;
        #0.01;
        check(rst && load && !latch && !valid && !dout && !range_q && trim_q == 0, "asynchronous reset");
        repeat (50) @(posedge clk);
        check(rst && load && !latch && !valid, "RST held while rst_n is low");
        #3 rst_n = 1'b1;
        repeat (400) @(posedge clk);

        check(conversions > 100, $sformatf("only %0d conversions checked", conversions));
        $display("tb_seq MASK_CYCLES=%0d: %0d checks, %0d conversions", MASK, checks, conversions);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        if (failures == 0) $display("RESULT PASS");
        else $display("RESULT FAIL");
        $finish;
    end

    // ripple prescaler: in the low range nothing but div2 follows CLK edge for edge
    realtime last_change[6] = '{-1.0, -1.0, -1.0, -1.0, -1.0, -1.0};
    task automatic ripple(input int index, input string name);
        if (range_q === 1'b0 && dut.fast_on === 1'b0 && rst_n === 1'b1 && last_change[index] >= 0)
            check($realtime - last_change[index] >= 19.9, $sformatf("%s toggles at CLK rate in the low range", name));
        last_change[index] = $realtime;
    endtask

    always @(dut.div5) ripple(0, "div5");
    always @(dut.tick) ripple(1, "tick");
    always @(dut.mask) ripple(2, "mask");
    always @(dut.slow_off) ripple(3, "slow_off");
    always @(dut.fast_on) ripple(4, "fast_on");
    always @(dut.rst_off or dut.latch_q) ripple(5, "phases");

    initial begin
        #2000000;
        $display("FAIL: time-out");
        $display("RESULT FAIL");
        $finish;
    end
endmodule
