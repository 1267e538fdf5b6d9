// Decision threshold of the channel model in the low range at trim codes -8, 0 and +8
`timescale 1ns / 1ps

module tb_threshold;

    `include "channel_bench.svh"

    // every figure must come from the block runs
    string names[] = '{"gain_error_low", "offset_low", "lsb_low", "trim_zero_low", "c_int", "v_reset",
                       "xy_reset", "catch_low", "catch_high", "latch_offset", "decision_ns"};

    int    codes[3] = '{-8, 0, 8};
    string labels[3] = '{"m8", "0", "p8"};
    int    errors = 0;
    real   result;

    initial begin
        foreach (names[index])
            if (!$test$plusargs({names[index], "="})) begin
                $display("FAIL: no plusarg %s", names[index]);
                $fatal(1);
            end

        repeat (20) @(posedge clk);
        rst_n = 1'b1;
        settle(10, errors);

        foreach (codes[index]) begin
            trim_lo = trim_pins(codes[index]);
            threshold_search(result, errors);
            $display("model_code_%s_na = %.3f", labels[index], result * 1.0e9);
        end

        if (errors != 0) begin
            $display("FAIL: %0d conversions not valid", errors);
            $fatal(1);
        end
        $finish;
    end

endmodule
