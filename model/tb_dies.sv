// Power-up trim, residual offset and the 3% sign cases of many model dies, each in both ranges
`timescale 1ns / 1ps

module tb_dies;

    localparam int CONDITIONS = 5;
    // 3% of full scale is 120 column codes, split across the two columns
    localparam int HALF_CASE = 60;

    `include "channel_bench.svh"

    // one die's figures at each condition
    real gain_error[CONDITIONS][2], offset[CONDITIONS][2], lsb[CONDITIONS][2], trim_zero[CONDITIONS][2];

    task automatic apply_condition(input int condition);
        channel.gain_error_low  = gain_error[condition][0];
        channel.gain_error_high = gain_error[condition][1];
        channel.offset_low      = offset[condition][0];
        channel.offset_high     = offset[condition][1];
        channel.lsb_low         = lsb[condition][0];
        channel.lsb_high        = lsb[condition][1];
        channel.trim_zero_low   = trim_zero[condition][0];
        channel.trim_zero_high  = trim_zero[condition][1];
    endtask

    // ten common-mode levels from the bottom to the top of the range, a case of each sign at each
    function automatic int level(input int index);
        return 140 + (3800 * index + 4) / 9;
    endfunction

    task automatic sign_cases(output int wrong, inout int errors);
        logic decided_p, was_valid;
        wrong = 0;
        for (int index = 0; index < 10; index++) begin
            convert(level(index) + HALF_CASE, level(index) - HALF_CASE, decided_p, was_valid);
            if (!was_valid) errors++;
            if (decided_p !== 1'b1) wrong++;
            convert(level(index) - HALF_CASE, level(index) + HALF_CASE, decided_p, was_valid);
            if (!was_valid) errors++;
            if (decided_p !== 1'b0) wrong++;
        end
    endtask

    task automatic one_range(input int die, input logic high_range, inout int errors);
        int  code, wrong;
        real residual;
        code_amps = high_range ? 2.5e-9 : 0.25e-9;
        apply_condition(0);
        trim_search(high_range, code, errors);
        for (int condition = 0; condition < CONDITIONS; condition++) begin
            apply_condition(condition);
            threshold_search(residual, errors);
            sign_cases(wrong, errors);
            $display("die %0d range %s code %0d condition %0d residual_na %.3f wrong %0d", die,
                     high_range ? "high" : "low", code, condition, residual * 1.0e9, wrong);
        end
    endtask

    string table_path;
    int    table_file, dies, errors = 0;
    real   read0, read1, read2, read3, read4, read5, read6, read7;

    initial begin
        if (!$value$plusargs("table=%s", table_path)) begin
            $display("FAIL: no +table=FILE");
            $fatal(1);
        end
        table_file = $fopen(table_path, "r");
        if (table_file == 0 || $fscanf(table_file, "%d", dies) != 1) begin
            $display("FAIL: cannot read %s", table_path);
            $fatal(1);
        end

        for (int die = 0; die < dies; die++) begin
            for (int condition = 0; condition < CONDITIONS; condition++) begin
                if ($fscanf(table_file, "%f %f %f %f %f %f %f %f", read0, read1, read2, read3, read4, read5, read6,
                            read7) != 8) begin
                    $display("FAIL: die %0d condition %0d of %s unreadable", die, condition, table_path);
                    $fatal(1);
                end
                gain_error[condition][0] = read0;
                offset[condition][0]     = read1;
                lsb[condition][0]        = read2;
                trim_zero[condition][0]  = read3;
                gain_error[condition][1] = read4;
                offset[condition][1]     = read5;
                lsb[condition][1]        = read6;
                trim_zero[condition][1]  = read7;
            end

            // power-up in the low range, then a range change
            rst_n    = 1'b0;
            range_in = 1'b0;
            trim_lo  = 5'b10000;
            trim_hi  = 5'b10000;
            repeat (20) @(posedge clk);
            rst_n = 1'b1;
            settle(10, errors);
            one_range(die, 1'b0, errors);
            range_in = 1'b1;
            wait (valid == 1'b0);
            settle(40, errors);
            one_range(die, 1'b1, errors);
        end

        if (errors != 0) begin
            $display("FAIL: %0d conversions not valid", errors);
            $fatal(1);
        end
        $display("dies = %0d", dies);
        $finish;
    end

endmodule
