// Reset test of the sequencer from unknown flip-flops
`timescale 1ns / 1ps

module tb_reset;

    // Two sequencers share the pins but RANGE, so that one leaves its first reset into each range. Every
    // input is unknown until RST_N has been low for a while.
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       range_a = 1'bx;
    logic       range_b = 1'bx;
    logic [4:0] trim_lo = 5'bx;
    logic [4:0] trim_hi = 5'bx;
    logic       cmp_a = 1'bx;
    logic       cmp_b = 1'bx;
    wire        rst_a, latch_a, range_q_a, dout_a, valid_a, load_a;
    wire        rst_b, latch_b, range_q_b, dout_b, valid_b, load_b;
    wire [4:0]  trim_q_a, trim_q_b;

    boas_seq seq_a (
        .clk     (clk),
        .rst_n   (rst_n),
        .range_in(range_a),
        .trim_lo (trim_lo),
        .trim_hi (trim_hi),
        .cmp     (cmp_a),
        .rst     (rst_a),
        .latch   (latch_a),
        .range_q (range_q_a),
        .trim_q  (trim_q_a),
        .dout    (dout_a),
        .valid   (valid_a),
        .load    (load_a)
    );

    boas_seq seq_b (
        .clk     (clk),
        .rst_n   (rst_n),
        .range_in(range_b),
        .trim_lo (trim_lo),
        .trim_hi (trim_hi),
        .cmp     (cmp_b),
        .rst     (rst_b),
        .latch   (latch_b),
        .range_q (range_q_b),
        .trim_q  (trim_q_b),
        .dout    (dout_b),
        .valid   (valid_b),
        .load    (load_b)
    );

    always #5 clk = ~clk;

    // a latch stand-in: a known decision while LATCH is high, low otherwise
    int pattern = 0;

    always @(latch_a) begin
        pattern++;
        #0.5 cmp_a = latch_a && pattern % 3 != 0;
    end

    always @(latch_b) begin
        pattern++;
        #0.5 cmp_b = latch_b && pattern % 5 != 0;
    end

    // unknown bits, counted one by one
    localparam int BITS = 22;

    function automatic int unknown_bits(input logic [BITS-1:0] value);
        int count = 0;
        for (int i = 0; i < BITS; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    function automatic logic [BITS-1:0] outputs();
        return {rst_a, latch_a, range_q_a, trim_q_a, dout_a, valid_a, load_a,
                rst_b, latch_b, range_q_b, trim_q_b, dout_b, valid_b, load_b};
    endfunction

    int checks = 0;
    int unknown_outputs = 0;

    task automatic sample(input string where);
        int count;
        count = unknown_bits(outputs());
        checks++;
        unknown_outputs += count;
        if (count > 0) $display("FAIL unknown_output %s at %0.3f ns: %b", where, $realtime, outputs());
    endtask

    // a check 1 ps after every CLK edge, rising and falling
    bit checking = 1'b0;
    string phase = "";

    always @(clk) begin
        #0.001;
        if (checking) sample(phase);
    end

    task automatic abort(input string why);
        $display("logic_reset: %s", why);
        $fatal(1);
    endtask

    initial begin
        // the counter's known answers
        if (unknown_bits(22'h000000) != 0 || unknown_bits(22'h3fffff) != 0 || unknown_bits({22{1'bx}}) != 22
            || unknown_bits({22{1'bz}}) != 22 || unknown_bits({1'bx, 20'haaaaa, 1'bz}) != 2
            || unknown_bits({4'b1x0z, 14'h0000, 4'bz01x}) != 4)
            abort("the unknown-bit count fails its known answers");

        // no output may be known before the first reset, or an initial value would hide what reset does
        repeat (3) @(posedge clk);
        #2;
        if (unknown_bits(outputs()) != BITS)
            abort($sformatf("outputs known before the first reset: %b", outputs()));

        // reset with CLK running, inputs unknown, then known
        rst_n = 1'b0;
        #0.001 sample("at the assertion");
        phase = "in reset, inputs unknown";
        checking = 1'b1;
        repeat (10) @(posedge clk);
        #2;
        range_a = 1'b0;
        range_b = 1'b1;
        trim_lo = 5'b01011;
        trim_hi = 5'b10110;
        cmp_a = 1'b0;
        cmp_b = 1'b0;
        phase = "in reset, inputs known";
        repeat (10) @(posedge clk);

        // release, A into the low range and B into the high range, past the first valid results
        #3 rst_n = 1'b1;
        phase = "after the first release";
        repeat (600) @(posedge clk);
        #4 trim_lo = 5'b00110;
        trim_hi = 5'b11001;
        repeat (400) @(posedge clk);

        // a second reset mid-conversion, and a release with the ranges swapped
        #7 rst_n = 1'b0;
        #0.001 sample("at the second assertion");
        phase = "in the second reset";
        repeat (10) @(posedge clk);
        range_a = 1'b1;
        range_b = 1'b0;
        #3 rst_n = 1'b1;
        phase = "after the second release";
        repeat (600) @(posedge clk);

        checking = 1'b0;
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("logic_reset done");
        $finish;
    end

endmodule
