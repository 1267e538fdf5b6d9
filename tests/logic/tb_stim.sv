// Testbench of boas_stim around boas_seq and a behavioural comparator with known offset and trim step
// One scenario a run, chosen with +scenario=NAME.
`timescale 1ns / 1ps

module tb_stim;
    logic        clk = 1'b0;
    always #5 clk = ~clk;

    // stimulus and sequencer
    wire         rst_n, range_pin, scale_high, res_done;
    wire  [4:0]  trim_lo, trim_hi, res_trim;
    wire  [15:0] code_p, code_n;
    wire  [9:0]  res_err, res_nconv;
    wire  [7:0]  res_cases;
    wire  [9:0]  res_thr;
    wire         rst, latch, range_q, dout, valid, load;
    wire  [4:0]  trim_q;
    logic        cmp = 1'b0;
    logic [2:0]  mode = 3'd0;
    logic        rsel = 1'b0;
    logic [4:0]  preset = 5'd0;

    // faults between the channel and the stimulus
    bit          cut_load = 0, dout_unknown = 0, invert_dout = 0, valid_low = 0, valid_low_after_range = 0;
    logic        drop_valid = 1'b0;
    bit          range_moved = 0;
    // In ngspice LOAD, DOUT and VALID leave the sequencer's d_cosim in one event, so the stimulus reads the new
    // result at the LOAD edge. Icarus would run the LOAD process between the updates, so LOAD comes 0.1 ns late.
    wire #0.1    load_late  = load;
    wire         load_seen  = cut_load ? 1'b0 : load_late;
    wire         dout_seen  = dout_unknown ? 1'bx : invert_dout ? ~dout : dout;
    wire         valid_seen = valid && !valid_low && !drop_valid && !(valid_low_after_range && range_moved);

    boas_stim stim (
        .clk, .load(load_seen), .dout(dout_seen), .valid(valid_seen), .mode, .rsel, .preset,
        .rst_n, .range_pin, .trim_lo, .trim_hi, .code_p, .code_n, .scale_high,
        .res_done, .res_err, .res_thr, .res_trim, .res_nconv, .res_cases
    );

    // the d_cosim wrapper, as ngspice runs it
    boas_seq_vec seq (
        .inputs({clk, rst_n, range_pin, trim_lo, trim_hi, cmp}),
        .outputs({rst, latch, range_q, trim_q, dout, valid, load})
    );

    // comparator: I_P + offset - I_N, less the trim current steered to COLN (or plus, to COLP), decided at LATCH
    real offset_low_na = 0.0, offset_high_na = 0.0;
    real current_p, current_n, trim_na, difference;
    int  conversion = 0;
    int  scale_mismatch = 0;
    int  flips[$];
    int  drops[$];

    always @(posedge latch) begin
        conversion++;
        current_p  = code_p * (scale_high ? 2.5 : 0.25);
        current_n  = code_n * (scale_high ? 2.5 : 0.25);
        trim_na    = trim_q[3:0] * (range_q ? 66.67 : 6.06);
        difference = current_p - current_n + (range_q ? offset_high_na : offset_low_na) + (trim_q[4] ? -trim_na : trim_na);
        #0.5 cmp = difference > 0.0;
        if (scale_high != range_q) scale_mismatch++;
        foreach (flips[i]) if (flips[i] == conversion) cmp = ~cmp;
        drop_valid = 1'b0;
        foreach (drops[i]) if (drops[i] == conversion) drop_valid = 1'b1;
    end

    // records
    int          load_rises = 0, first_valid_rise = -1, done_rise = -1;
    int          clk_count = 0, last_load_clk = 0;
    int          range_edges = 0, range_edge_offsets[$];
    logic [31:0] applied[$];

    always @(posedge clk) clk_count++;

    realtime done_time = -1;
    always @(posedge res_done) done_time = $realtime;

    always @(posedge load) begin
        load_rises++;
        last_load_clk = clk_count;
        #1;
        if (valid_seen && first_valid_rise < 0) first_valid_rise = load_rises;
        if (res_done && done_rise < 0) done_rise = load_rises;
        applied.push_back({code_p, code_n});
    end

    always @(range_pin) if ($realtime > 0) begin
        range_moved = 1;
        range_edges++;
        range_edge_offsets.push_back(clk_count - last_load_clk);
    end

    // checks
    int failures = 0;
    string scenario;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", scenario, what);
        end
    endtask

    function automatic int signed_thr();
        return $signed(res_thr);
    endfunction

    function automatic int signed_trim(input logic [4:0] pins);
        return pins[4] ? int'(pins[3:0]) : -int'(pins[3:0]);
    endfunction

    task automatic run(input real time_us);
        #(time_us * 1000.0);
    endtask

    task automatic expect_clean();
        check(res_done === 1'b1, "RES_DONE low");
        check(res_err === 10'd0, $sformatf("RES_ERR = %0d", res_err));
    endtask

    int expect_value;

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) scenario = "trim_low_plus";

        // trim search with I_P half an LSB below I_N: the code that leaves the offset within half an LSB
        if (scenario == "trim_low_plus") begin
            mode = 0; rsel = 0; offset_low_na = 24.0;
            run(20); expect_clean();
            check($signed(res_trim) == 4, $sformatf("trim %0d, expected 4", $signed(res_trim)));
            check(signed_trim(trim_lo) == 4 && trim_hi == 0, "trim pins");
            check(applied[first_valid_rise] == {16'd2034, 16'd2046}, "search currents not half an LSB apart");
        end else if (scenario == "trim_low_minus") begin
            mode = 0; rsel = 0; offset_low_na = -36.0;
            run(20); expect_clean();
            check($signed(res_trim) == -6, $sformatf("trim %0d, expected -6", $signed(res_trim)));
        end else if (scenario == "trim_high_plus") begin
            mode = 0; rsel = 1; offset_high_na = 250.0; offset_low_na = -50.0;
            run(6); expect_clean();
            check($signed(res_trim) == 4, $sformatf("trim %0d, expected 4", $signed(res_trim)));
            check(signed_trim(trim_hi) == 4 && trim_lo == 0, "trim pins");
        end else if (scenario == "trim_high_minus") begin
            mode = 0; rsel = 1; offset_high_na = -400.0;
            run(6); expect_clean();
            check($signed(res_trim) == -6, $sformatf("trim %0d, expected -6", $signed(res_trim)));
        end else if (scenario == "offset_low_plus37") begin
            // threshold search: the smallest t with I_P - I_N = 2 t LSB decided as I_P > I_N
            mode = 1; rsel = 0; preset = 5'b10000; offset_low_na = -18.25;
            run(15); expect_clean();
            check(signed_thr() == 37, $sformatf("threshold %0d, expected 37", signed_thr()));
        end else if (scenario == "offset_low_minus53") begin
            mode = 1; rsel = 0; preset = 5'b10000; offset_low_na = 26.75;
            run(15); expect_clean();
            check(signed_thr() == -53, $sformatf("threshold %0d, expected -53", signed_thr()));
        end else if (scenario == "offset_low_wide") begin
            // beyond the trim span, as an untrimmed die can be
            mode = 1; rsel = 0; preset = 5'b10000; offset_low_na = 150.25;
            run(17); expect_clean();
            check(signed_thr() == -300, $sformatf("threshold %0d, expected -300", signed_thr()));
        end else if (scenario == "offset_low_hold") begin
            // the threshold pair stays on the columns after the search, where the bench measures it
            mode = 1; rsel = 0; preset = 5'b10000; offset_low_na = -18.25;
            run(20); expect_clean();
            check(applied[applied.size() - 1] == {16'd2077, 16'd2003}, "threshold pair not held");
            check(applied[done_rise - 1] == {16'd2077, 16'd2003}, "threshold pair not applied at the end");
        end else if (scenario == "offset_low_preset") begin
            // preset d = -2 adds 12.12 nA to COLP
            mode = 1; rsel = 0; preset = 5'b00010; offset_low_na = -30.37;
            run(15); expect_clean();
            check(signed_thr() == 37, $sformatf("threshold %0d, expected 37", signed_thr()));
            check(trim_lo == 5'b00010 && $signed(res_trim) == -2, "preset pins");
        end else if (scenario == "offset_high_plus37") begin
            mode = 1; rsel = 1; preset = 5'b10000; offset_high_na = -182.5;
            run(5); expect_clean();
            check(signed_thr() == 37, $sformatf("threshold %0d, expected 37", signed_thr()));
        end else if (scenario == "offset_high_preset") begin
            // preset d = +3 takes 200.01 nA from the difference
            mode = 1; rsel = 1; preset = 5'b10011; offset_high_na = 467.51;
            run(5); expect_clean();
            check(signed_thr() == -53, $sformatf("threshold %0d, expected -53", signed_thr()));
            check(trim_hi == 5'b10011 && $signed(res_trim) == 3, "preset pins");
        end else if (scenario == "sign_low_clean") begin
            // sign: 80 judged conversions
            mode = 2; rsel = 0; preset = 5'b10000;
            run(100); expect_clean();
            check(res_nconv >= 80, $sformatf("only %0d decisions", res_nconv));
            check(res_cases == 40, $sformatf("%0d judged 3%% cases, expected 40", res_cases));
        end else if (scenario == "sign_high_clean") begin
            mode = 2; rsel = 1; preset = 5'b10000; offset_low_na = 500.0;
            run(15); expect_clean();
            check(scale_mismatch == 0, "currents applied with the wrong scale");
        end else if (scenario == "sign_low_flips") begin
            mode = 2; rsel = 0; preset = 5'b10000;
            flips = '{10, 11, 25, 40, 41, 60, 83};
            run(100);
            check(res_done === 1'b1, "RES_DONE low");
            check(res_err == 7, $sformatf("RES_ERR = %0d, expected the 7 injected", res_err));
        end else if (scenario == "sign_high_flips") begin
            mode = 2; rsel = 1; preset = 5'b10000;
            flips = '{30, 31, 57, 80};
            run(15);
            check(res_done === 1'b1, "RES_DONE low");
            check(res_err == 4, $sformatf("RES_ERR = %0d, expected the 4 injected", res_err));
        end else if (scenario == "sign_low_drops") begin
            mode = 2; rsel = 0; preset = 5'b10000;
            drops = '{12, 50, 70};
            run(100);
            check(res_done === 1'b1, "RES_DONE low");
            check(res_err == 3, $sformatf("RES_ERR = %0d, expected the 3 dropped", res_err));
        end else if (scenario == "sign_low_offset") begin
            // an offset of more than 3% of full scale must fail cases
            mode = 2; rsel = 0; preset = 5'b10000; offset_low_na = 31.0;
            run(100);
            check(res_done === 1'b1, "RES_DONE low");
            check(res_err == 20, $sformatf("RES_ERR = %0d, expected the 20 -3%% cases", res_err));
        end else if (scenario == "function_clean") begin
            // function: both ranges, range edges, trim in each range
            mode = 3; rsel = 0; offset_low_na = 10.0; offset_high_na = -120.0;
            run(80); expect_clean();
            check(signed_trim(trim_lo) == 2, $sformatf("low trim %0d, expected 2", signed_trim(trim_lo)));
            check(signed_trim(trim_hi) == -2, $sformatf("high trim %0d, expected -2", signed_trim(trim_hi)));
            check(range_edges == 2, $sformatf("%0d range edges", range_edges));
            check(range_edge_offsets.size() == 2 && range_edge_offsets[0] == 37 && range_edge_offsets[1] == 7,
                  "range edges not 37 CLK after a LOAD edge");
            check(scale_mismatch == 0, "currents applied with the wrong scale");
            check(range_pin == 1'b0, "not back in the low range");
            check(res_cases == 18, $sformatf("%0d judged 3%% cases, expected 18", res_cases));
        end else if (scenario == "function_rsel_high") begin
            mode = 3; rsel = 1; offset_low_na = 10.0; offset_high_na = -120.0;
            run(80); expect_clean();
            check($signed(res_trim) == -2, $sformatf("RES_TRIM %0d, expected -2", $signed(res_trim)));
        end else if (scenario == "function_lockup") begin
            mode = 3; rsel = 0; offset_low_na = 10.0; offset_high_na = -120.0;
            valid_low_after_range = 1;
            run(80);
            check(res_done !== 1'b1 && res_err > 0, "lock-up after a range change not caught");
        end else if (scenario == "function_wrong") begin
            mode = 3; rsel = 0; offset_low_na = 10.0; offset_high_na = -120.0;
            // one case in each part: low range, high range, back in the low range
            flips = '{15, 60, 83};
            run(80);
            check(res_done === 1'b1, "RES_DONE low");
            check(res_err == 3, $sformatf("RES_ERR = %0d, expected the 3 injected", res_err));
        end else if (scenario == "column") begin
            // column and power plans
            mode = 4; rsel = 0;
            run(20);
            check(res_done === 1'b1, "RES_DONE low");
            check(done_rise - first_valid_rise == 12, $sformatf("done %0d conversions after the first valid", done_rise - first_valid_rise));
            for (int i = 0; i < 12; i++) begin
                logic [31:0] want;
                int level;
                level = i < 4 ? 2040 : i < 8 ? 80 : 4000;
                case (i % 4)
                    0: want = {16'd4000, 16'd80};
                    2: want = {16'd80, 16'd4000};
                    default: want = {16'(level), 16'(level)};
                endcase
                check(applied[first_valid_rise - 1 + i] == want, $sformatf("column conversion %0d", i));
            end
        end else if (scenario == "power") begin
            mode = 5; rsel = 1;
            run(5);
            check(res_done === 1'b1, "RES_DONE low");
            check(done_rise - first_valid_rise == 12, $sformatf("done %0d conversions after the first valid", done_rise - first_valid_rise));
            check(res_err == 0, "errors");
        end else if (scenario == "valid_stuck_low") begin
            // missing or garbled inputs must never pass
            mode = 1; rsel = 0; preset = 5'b10000; valid_low = 1;
            run(40);
            check(res_done !== 1'b1 && res_err > 0, "valid stuck low not caught");
        end else if (scenario == "dout_unknown") begin
            mode = 1; rsel = 1; preset = 5'b10000; dout_unknown = 1;
            run(10);
            check(res_done !== 1'b1 && res_err > 0, "unknown dout not caught");
        end else if (scenario == "dout_unknown_sign") begin
            mode = 2; rsel = 1; preset = 5'b10000; dout_unknown = 1;
            run(15);
            check(res_err >= 80, $sformatf("unknown dout gave only %0d errors", res_err));
        end else if (scenario == "dout_inverted") begin
            mode = 2; rsel = 1; preset = 5'b10000; invert_dout = 1;
            run(15);
            check(res_err == 80, $sformatf("inverted dout gave %0d errors", res_err));
        end else if (scenario == "load_missing") begin
            mode = 0; rsel = 1; cut_load = 1;
            run(10);
            check(res_done !== 1'b1, "RES_DONE without LOAD");
        end else if (scenario == "bad_mode") begin
            mode = 6; rsel = 1;
            run(10);
            check(res_done !== 1'b1 && res_err > 0, "unknown mode finished");
        end

        else begin
            failures++;
            $display("FAIL: no scenario %s", scenario);
        end

        $display("tb_stim %s: done %b at %0.2f us, err %0d thr %0d trim %0d nconv %0d cases %0d, %0d failures", scenario, res_done,
                 done_time / 1000.0, res_err, signed_thr(), $signed(res_trim), res_nconv, res_cases, failures);
        if (failures == 0) $display("RESULT PASS");
        else $display("RESULT FAIL");
        $finish;
    end
endmodule
