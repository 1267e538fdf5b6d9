// Testbench of the bench stimuli around boas_seq and a behavioural comparator with known offset and trim step
// One scenario a run, chosen with +scenario=NAME.
`timescale 1ns / 1ps

module tb_stim;
    import stim_pkg::*;

    logic        clk = 1'b0;
    always #5 clk = ~clk;

    // stimulus and sequencer
    wire         rst_n, range_pin, scale_high, res_done;
    wire  [4:0]  trim_lo, trim_hi, res_trim;
    wire  [15:0] code_p, code_n;
    wire  [9:0]  res_errors, res_threshold, res_decisions;
    wire  [7:0]  res_sign_cases;
    wire         rst, latch, range_q, dout, valid, load;
    wire  [4:0]  trim_q;
    logic        cmp = 1'b0;
    logic        trim_search = 1'b0, threshold_search = 1'b0, sign_cases = 1'b0;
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

    // every bench's stimulus, as d_cosim runs it; the scenario picks the one that sees and drives the channel
    typedef enum int {OFFSET, SIGN, FUNCTION, COLUMN, POWER, RUN, POWER_UP, UNKNOWN_STEP} bench_t;
    bench_t      bench = OFFSET;
    wire  [12:0] inputs = {clk, load_seen, dout_seen, valid_seen, trim_search, threshold_search, sign_cases, rsel, preset};
    wire  [31:0] outputs_a [8];
    wire  [31:0] outputs_b [8];
    wire  [24:0] outputs_c [8];

    stim_offset offset_stim (.inputs(bench == OFFSET ? inputs : '0), .outputs_a(outputs_a[OFFSET]),
        .outputs_b(outputs_b[OFFSET]), .outputs_c(outputs_c[OFFSET]));
    stim_sign sign_stim (.inputs(bench == SIGN ? inputs : '0), .outputs_a(outputs_a[SIGN]),
        .outputs_b(outputs_b[SIGN]), .outputs_c(outputs_c[SIGN]));
    stim_function function_stim (.inputs(bench == FUNCTION ? inputs : '0), .outputs_a(outputs_a[FUNCTION]),
        .outputs_b(outputs_b[FUNCTION]), .outputs_c(outputs_c[FUNCTION]));
    stim_column column_stim (.inputs(bench == COLUMN ? inputs : '0), .outputs_a(outputs_a[COLUMN]),
        .outputs_b(outputs_b[COLUMN]), .outputs_c(outputs_c[COLUMN]));
    stim_power power_stim (.inputs(bench == POWER ? inputs : '0), .outputs_a(outputs_a[POWER]),
        .outputs_b(outputs_b[POWER]), .outputs_c(outputs_c[POWER]));
    stim_run run_stim (.inputs(bench == RUN ? inputs : '0), .outputs_a(outputs_a[RUN]),
        .outputs_b(outputs_b[RUN]), .outputs_c(outputs_c[RUN]));
    stim_power_up power_up_stim (.inputs(bench == POWER_UP ? inputs : '0), .outputs_a(outputs_a[POWER_UP]),
        .outputs_b(outputs_b[POWER_UP]), .outputs_c(outputs_c[POWER_UP]));
    // a step code that no part knows
    stim_runner #(.STEPS(4'd15)) unknown_stim (.inputs(bench == UNKNOWN_STEP ? inputs : '0),
        .outputs_a(outputs_a[UNKNOWN_STEP]), .outputs_b(outputs_b[UNKNOWN_STEP]), .outputs_c(outputs_c[UNKNOWN_STEP]));

    assign {code_p, code_n} = outputs_a[bench];
    assign {rst_n, range_pin, trim_lo, trim_hi, scale_high, res_done, res_errors, res_sign_cases} = outputs_b[bench];
    assign {res_threshold, res_trim, res_decisions} = outputs_c[bench];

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
    logic [31:0] flipped[$];

    always @(posedge latch) begin
        conversion++;
        current_p  = code_p * (scale_high ? 2.5 : 0.25);
        current_n  = code_n * (scale_high ? 2.5 : 0.25);
        trim_na    = trim_q[3:0] * (range_q ? 66.67 : 6.06);
        difference = current_p - current_n + (range_q ? offset_high_na : offset_low_na) + (trim_q[4] ? -trim_na : trim_na);
        #0.5 cmp = difference > 0.0;
        if (scale_high != range_q) scale_mismatch++;
        foreach (flips[i]) if (flips[i] == conversion) begin
            cmp = ~cmp;
            flipped.push_back({code_p, code_n});
        end
        drop_valid = 1'b0;
        foreach (drops[i]) if (drops[i] == conversion) drop_valid = 1'b1;
    end

    // records
    int          load_rises = 0, first_valid_rise = -1, first_valid_conversion = -1, done_rise = -1;
    int          clk_count = 0, last_load_clk = 0;
    int          range_edges = 0, range_edge_offsets[$];
    logic [31:0] applied[$];

    always @(posedge clk) clk_count++;

    realtime release_time = -1;
    always @(posedge rst_n) if (release_time < 0) release_time = $realtime;

    // the decks stop 10 ns after RES_DONE rises, and decisions go on counting after it
    realtime    done_time = -1;
    logic [9:0] decisions_at_done = '0;
    always @(posedge res_done) begin
        done_time = $realtime;
        #1 decisions_at_done = res_decisions;
    end

    always @(posedge load) begin
        load_rises++;
        last_load_clk = clk_count;
        #1;
        if (valid_seen && first_valid_rise < 0) begin
            first_valid_rise       = load_rises;
            first_valid_conversion = conversion;
        end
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

    function automatic int signed_threshold();
        return $signed(res_threshold);
    endfunction

    function automatic int signed_trim(input logic [4:0] pins);
        return pins[4] ? int'(pins[3:0]) : -int'(pins[3:0]);
    endfunction

    task automatic run(input real time_us);
        #(time_us * 1000.0);
    endtask

    // A list starts at the first valid decision, so entry k is the (k + 1)th conversion after it.
    task automatic flip_entry(input int entry);
        wait (first_valid_conversion >= 0);
        flips.push_back(first_valid_conversion + 1 + entry);
    endtask

    // run cases as known answers: 200 with I_N larger, six 3% cases, 200 with I_P larger, six more
    function automatic logic [31:0] run_currents(input int index);
        if (index < 200) return {16'd80, 16'd4000};
        if (index >= 206 && index < 406) return {16'd4000, 16'd80};
        case (index)
            200:     return {16'd3880, 16'd4000};
            201:     return {16'd4000, 16'd3880};
            202:     return {16'd80, 16'd200};
            203:     return {16'd200, 16'd80};
            204:     return {16'd1940, 16'd2060};
            205:     return {16'd2060, 16'd1940};
            406:     return {16'd4000, 16'd3880};
            407:     return {16'd3880, 16'd4000};
            408:     return {16'd200, 16'd80};
            409:     return {16'd80, 16'd200};
            410:     return {16'd2060, 16'd1940};
            default: return {16'd1940, 16'd2060};
        endcase
    endfunction

    task automatic expect_run_order();
        int          wrong;
        logic [31:0] got;
        wrong = 0;
        check(first_valid_rise > 0 && done_rise - first_valid_rise == 412,
              $sformatf("done %0d conversions after the first valid, expected 412", done_rise - first_valid_rise));
        if (first_valid_rise > 0 && applied.size() >= first_valid_rise + 411)
            for (int i = 0; i < 412; i++) begin
                got = applied[first_valid_rise - 1 + i];
                if (got !== run_currents(i)) begin
                    if (wrong == 0) check(0, $sformatf("run entry %0d applied as %0d, %0d", i, got[31:16], got[15:0]));
                    wrong++;
                end
            end
        else
            check(0, "run cases not all applied");
        check(wrong == 0, $sformatf("%0d run entries out of order", wrong));
    endtask

    task automatic expect_run_counts();
        check(res_sign_cases == 12, $sformatf("%0d sign cases, expected 12", res_sign_cases));
        check(decisions_at_done == 413,
              $sformatf("%0d decisions at RES_DONE, expected the first valid one and 412 judged", decisions_at_done));
    endtask

    task automatic expect_one_flip(input logic [31:0] currents);
        check(res_done === 1'b1, "RES_DONE low");
        check(res_errors == 1, $sformatf("RES_ERRORS = %0d, expected the 1 injected", res_errors));
        check(flipped.size() == 1 && flipped[0] == currents,
              $sformatf("flipped conversion not the one at I_P %0d, I_N %0d", currents[31:16], currents[15:0]));
    endtask

    task automatic expect_clean();
        check(res_done === 1'b1, "RES_DONE low");
        check(res_errors === 10'd0, $sformatf("RES_ERRORS = %0d", res_errors));
    endtask

    // one list entry against its known currents and judgement
    task automatic expect_entry(input string list, input int index, input entry_t got, input int p, input int n,
                                input bit judged_case);
        check(got.p == 16'(p) && got.n == 16'(n) && got.judged == judged_case
              && got.expect_p == (judged_case && p > n)
              && got.sign_case == (judged_case && (p > n ? p - n : n - p) == 120),
              $sformatf("%s entry %0d is %0d, %0d (judged %b, case %b), expected %0d, %0d", list, index,
                        got.p, got.n, got.judged, got.sign_case, p, n));
    endtask

    // counts over a whole case list: entries, judged, 3% cases, those with I_P larger, judged from the first valid
    typedef struct packed {
        int entries;
        int judged;
        int cases;
        int positive;
        int first_valid;
    } list_counts_t;

    function automatic list_counts_t count_list(input string list);
        list_counts_t counts;
        entry_t       entry;
        counts         = '0;
        counts.entries = list == "sign" ? stim_sign_cases::LENGTH
                       : list == "run"  ? stim_run_cases::LENGTH : stim_power_up_cases::LENGTH;
        for (int i = 0; i < counts.entries; i++) begin
            entry = list == "sign" ? stim_sign_cases::entry(i)
                  : list == "run"  ? stim_run_cases::entry(i) : stim_power_up_cases::entry(i);
            counts.judged      += entry.judged;
            counts.cases       += entry.sign_case;
            counts.positive    += entry.sign_case && entry.expect_p;
            counts.first_valid += entry.from_first_valid;
        end
        return counts;
    endfunction

    task automatic expect_list_counts(input string list, input int entries, input int judged, input int cases,
                                      input int positive, input int first_valid);
        list_counts_t got;
        got = count_list(list);
        check(got.entries == entries && got.judged == judged && got.cases == cases && got.positive == positive
              && got.first_valid == first_valid,
              $sformatf("%s list: %0d entries, %0d judged, %0d cases, %0d positive, %0d from the first valid; expected %0d, %0d, %0d, %0d, %0d",
                        list, got.entries, got.judged, got.cases, got.positive, got.first_valid,
                        entries, judged, cases, positive, first_valid));
    endtask

    // power-up cases as known answers: the top, bottom and middle 3% pairs, I_N larger first, four times over
    function automatic logic [31:0] power_up_currents(input int index);
        case (index % 6)
            0:       return {16'd3880, 16'd4000};
            1:       return {16'd4000, 16'd3880};
            2:       return {16'd80, 16'd200};
            3:       return {16'd200, 16'd80};
            4:       return {16'd1940, 16'd2060};
            default: return {16'd2060, 16'd1940};
        endcase
    endfunction

    // RST_N at CLK edge 2003 (20.025 us), mid-scale for the first conversion after it, the first case until the
    // first valid decision, then the rest of the list, 24 judged
    task automatic expect_power_up(input int first_valid);
        int wrong;
        wrong = 0;
        check(release_time == 20025.0, $sformatf("RST_N rose at %0.3f ns, expected 20025 ns", release_time));
        check(first_valid_conversion == first_valid,
              $sformatf("first valid decision at conversion %0d, expected %0d", first_valid_conversion, first_valid));
        check(first_valid_rise > 2 && done_rise - first_valid_rise == 23,
              $sformatf("done %0d conversions after the first valid, expected 23", done_rise - first_valid_rise));
        if (first_valid_rise > 2 && applied.size() >= first_valid_rise + 22) begin
            // LOAD rises once at the start of the hold, which runs on into the first conversion after the release,
            // and next at the start of the second
            check(applied[0] == {16'd2040, 16'd2040}, "first conversion after the release not at mid-scale");
            for (int k = 1; k < first_valid_rise - 1; k++)
                if (applied[k] !== power_up_currents(0)) wrong++;
            for (int i = 0; i < 24; i++)
                if (applied[first_valid_rise - 2 + i] !== power_up_currents(i)) wrong++;
        end else begin
            check(0, "power-up cases not all applied");
        end
        check(wrong == 0, $sformatf("%0d power-up conversions out of order", wrong));
        check(res_sign_cases == 24, $sformatf("%0d sign cases, expected 24", res_sign_cases));
        check(decisions_at_done == 24, $sformatf("%0d decisions at RES_DONE, expected 24", decisions_at_done));
    endtask

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) scenario = "trim_low_plus";

        // trim search alone with I_P half an LSB below I_N: the code that leaves the offset within half an LSB
        if (scenario == "trim_low_plus") begin
            bench = OFFSET; trim_search = 1; rsel = 0; offset_low_na = 24.0;
            run(20); expect_clean();
            check($signed(res_trim) == 4, $sformatf("trim %0d, expected 4", $signed(res_trim)));
            check(signed_trim(trim_lo) == 4 && trim_hi == 0, "trim pins");
            check(applied[first_valid_rise] == {16'd2034, 16'd2046}, "search currents not half an LSB apart");
        end else if (scenario == "trim_low_minus") begin
            bench = OFFSET; trim_search = 1; rsel = 0; offset_low_na = -36.0;
            run(20); expect_clean();
            check($signed(res_trim) == -6, $sformatf("trim %0d, expected -6", $signed(res_trim)));
        end else if (scenario == "trim_high_plus") begin
            bench = OFFSET; trim_search = 1; rsel = 1; offset_high_na = 250.0; offset_low_na = -50.0;
            run(6); expect_clean();
            check($signed(res_trim) == 4, $sformatf("trim %0d, expected 4", $signed(res_trim)));
            check(signed_trim(trim_hi) == 4 && trim_lo == 0, "trim pins");
        end else if (scenario == "trim_high_minus") begin
            // the sign bench runs the same trim search alone
            bench = SIGN; trim_search = 1; rsel = 1; offset_high_na = -400.0;
            run(6); expect_clean();
            check($signed(res_trim) == -6, $sformatf("trim %0d, expected -6", $signed(res_trim)));
        end else if (scenario == "offset_low_plus37") begin
            // threshold search alone: the smallest t with I_P - I_N = 2 t LSB decided as I_P > I_N
            bench = OFFSET; threshold_search = 1; rsel = 0; preset = 5'b10000; offset_low_na = -18.25;
            run(15); expect_clean();
            check(signed_threshold() == 37, $sformatf("threshold %0d, expected 37", signed_threshold()));
        end else if (scenario == "offset_low_minus53") begin
            bench = OFFSET; threshold_search = 1; rsel = 0; preset = 5'b10000; offset_low_na = 26.75;
            run(15); expect_clean();
            check(signed_threshold() == -53, $sformatf("threshold %0d, expected -53", signed_threshold()));
        end else if (scenario == "offset_low_wide") begin
            // beyond the trim span, as an untrimmed die can be
            bench = OFFSET; threshold_search = 1; rsel = 0; preset = 5'b10000; offset_low_na = 150.25;
            run(17); expect_clean();
            check(signed_threshold() == -300, $sformatf("threshold %0d, expected -300", signed_threshold()));
        end else if (scenario == "offset_low_hold") begin
            // the threshold pair stays on the columns after the search, where the bench measures it
            bench = OFFSET; threshold_search = 1; rsel = 0; preset = 5'b10000; offset_low_na = -18.25;
            run(20); expect_clean();
            check(applied[applied.size() - 1] == {16'd2077, 16'd2003}, "threshold pair not held");
            check(applied[done_rise - 1] == {16'd2077, 16'd2003}, "threshold pair not applied at the end");
        end else if (scenario == "offset_low_preset") begin
            // preset d = -2 adds 12.12 nA to COLP
            bench = OFFSET; threshold_search = 1; rsel = 0; preset = 5'b00010; offset_low_na = -30.37;
            run(15); expect_clean();
            check(signed_threshold() == 37, $sformatf("threshold %0d, expected 37", signed_threshold()));
            check(trim_lo == 5'b00010 && $signed(res_trim) == -2, "preset pins");
        end else if (scenario == "offset_high_plus37") begin
            bench = OFFSET; threshold_search = 1; rsel = 1; preset = 5'b10000; offset_high_na = -182.5;
            run(5); expect_clean();
            check(signed_threshold() == 37, $sformatf("threshold %0d, expected 37", signed_threshold()));
        end else if (scenario == "offset_high_preset") begin
            // preset d = +3 takes 200.01 nA from the difference
            bench = OFFSET; threshold_search = 1; rsel = 1; preset = 5'b10011; offset_high_na = 467.51;
            run(5); expect_clean();
            check(signed_threshold() == -53, $sformatf("threshold %0d, expected -53", signed_threshold()));
            check(trim_hi == 5'b10011 && $signed(res_trim) == 3, "preset pins");
        end else if (scenario == "selection_not_in_bench") begin
            // the offset bench has no sign cases
            bench = OFFSET; sign_cases = 1; rsel = 0; preset = 5'b10000;
            run(20);
            check(res_done !== 1'b1 && res_errors > 0, "a selection of no step finished");
        end else if (scenario == "sign_low_clean") begin
            // sign cases alone: 80 judged conversions
            bench = SIGN; sign_cases = 1; rsel = 0; preset = 5'b10000;
            run(100); expect_clean();
            check(res_decisions >= 80, $sformatf("only %0d decisions", res_decisions));
            check(res_sign_cases == 40, $sformatf("%0d sign cases, expected 40", res_sign_cases));
        end else if (scenario == "sign_high_clean") begin
            bench = SIGN; sign_cases = 1; rsel = 1; preset = 5'b10000; offset_low_na = 500.0;
            run(15); expect_clean();
            check(scale_mismatch == 0, "currents applied with the wrong scale");
        end else if (scenario == "sign_low_flips") begin
            bench = SIGN; sign_cases = 1; rsel = 0; preset = 5'b10000;
            flips = '{10, 11, 25, 40, 41, 60, 83};
            run(100);
            check(res_done === 1'b1, "RES_DONE low");
            check(res_errors == 7, $sformatf("RES_ERRORS = %0d, expected the 7 injected", res_errors));
        end else if (scenario == "sign_high_flips") begin
            bench = SIGN; sign_cases = 1; rsel = 1; preset = 5'b10000;
            flips = '{30, 31, 57, 80};
            run(15);
            check(res_done === 1'b1, "RES_DONE low");
            check(res_errors == 4, $sformatf("RES_ERRORS = %0d, expected the 4 injected", res_errors));
        end else if (scenario == "sign_low_drops") begin
            bench = SIGN; sign_cases = 1; rsel = 0; preset = 5'b10000;
            drops = '{12, 50, 70};
            run(100);
            check(res_done === 1'b1, "RES_DONE low");
            check(res_errors == 3, $sformatf("RES_ERRORS = %0d, expected the 3 dropped", res_errors));
        end else if (scenario == "sign_low_offset") begin
            // an offset of more than 3% of full scale must fail cases
            bench = SIGN; sign_cases = 1; rsel = 0; preset = 5'b10000; offset_low_na = 31.0;
            run(100);
            check(res_done === 1'b1, "RES_DONE low");
            check(res_errors == 20, $sformatf("RES_ERRORS = %0d, expected the 20 -3%% cases", res_errors));
        end else if (scenario == "function_clean") begin
            // function: both ranges, range edges, trim in each range
            bench = FUNCTION; rsel = 0; offset_low_na = 10.0; offset_high_na = -120.0;
            run(80); expect_clean();
            check(signed_trim(trim_lo) == 2, $sformatf("low trim %0d, expected 2", signed_trim(trim_lo)));
            check(signed_trim(trim_hi) == -2, $sformatf("high trim %0d, expected -2", signed_trim(trim_hi)));
            check(range_edges == 2, $sformatf("%0d range edges", range_edges));
            check(range_edge_offsets.size() == 2 && range_edge_offsets[0] == 37 && range_edge_offsets[1] == 7,
                  "range edges not 37 CLK after a LOAD edge");
            check(scale_mismatch == 0, "currents applied with the wrong scale");
            check(range_pin == 1'b0, "not back in the low range");
            check(res_sign_cases == 18, $sformatf("%0d sign cases, expected 18", res_sign_cases));
        end else if (scenario == "function_rsel_high") begin
            // RSEL names the range whose code RES_TRIM reports, and the steps still start in the low range
            bench = FUNCTION; rsel = 1; offset_low_na = 10.0; offset_high_na = -120.0;
            run(80); expect_clean();
            check($signed(res_trim) == -2, $sformatf("RES_TRIM %0d, expected -2", $signed(res_trim)));
            check(range_edges == 2 && range_pin == 1'b0, "range not started low");
        end else if (scenario == "function_lockup") begin
            bench = FUNCTION; rsel = 0; offset_low_na = 10.0; offset_high_na = -120.0;
            valid_low_after_range = 1;
            run(80);
            check(res_done !== 1'b1 && res_errors > 0, "lock-up after a range change not caught");
        end else if (scenario == "function_wrong") begin
            bench = FUNCTION; rsel = 0; offset_low_na = 10.0; offset_high_na = -120.0;
            // one case in each part: low range, high range, back in the low range
            flips = '{15, 60, 83};
            run(80);
            check(res_done === 1'b1, "RES_DONE low");
            check(res_errors == 3, $sformatf("RES_ERRORS = %0d, expected the 3 injected", res_errors));
        end else if (scenario == "column") begin
            bench = COLUMN; rsel = 0;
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
            bench = POWER; rsel = 1;
            run(5);
            check(res_done === 1'b1, "RES_DONE low");
            check(done_rise - first_valid_rise == 12, $sformatf("done %0d conversions after the first valid", done_rise - first_valid_rise));
            check(res_errors == 0, "errors");
            for (int i = 0; i < 12; i++)
                check(applied[first_valid_rise - 1 + i] == {16'd2040, 16'd2040}, $sformatf("power conversion %0d", i));
        end else if (scenario == "run_high_clean") begin
            // run cases alone: 412 judged conversions, 12 of them sign cases, own sign first
            bench = RUN; sign_cases = 1; rsel = 1; preset = 5'b10000; offset_high_na = -120.0;
            run(50); expect_clean(); expect_run_counts(); expect_run_order();
            check(scale_mismatch == 0, "currents applied with the wrong scale");
        end else if (scenario == "run_low_clean") begin
            bench = RUN; sign_cases = 1; rsel = 0; preset = 5'b10000; offset_low_na = 10.0;
            run(440); expect_clean(); expect_run_counts(); expect_run_order();
            check(scale_mismatch == 0, "currents applied with the wrong scale");
        end else if (scenario == "run_trim_alone") begin
            bench = RUN; trim_search = 1; rsel = 1; offset_high_na = -400.0;
            run(6); expect_clean();
            check($signed(res_trim) == -6, $sformatf("trim %0d, expected -6", $signed(res_trim)));
        end else if (scenario == "run_high_case_flip") begin
            // the bottom case of the other sign after the run with I_N larger
            bench = RUN; sign_cases = 1; rsel = 1; preset = 5'b10000;
            flip_entry(203);
            run(50); expect_one_flip({16'd200, 16'd80});
        end else if (scenario == "run_low_case_flip") begin
            // the last case, middle of the range, after the run with I_P larger
            bench = RUN; sign_cases = 1; rsel = 0; preset = 5'b10000;
            flip_entry(411);
            run(440); expect_one_flip({16'd1940, 16'd2060});
        end else if (scenario == "run_high_run_flip") begin
            bench = RUN; sign_cases = 1; rsel = 1; preset = 5'b10000;
            flip_entry(399);
            run(50); expect_one_flip({16'd4000, 16'd80});
        end else if (scenario == "run_low_run_flip") begin
            bench = RUN; sign_cases = 1; rsel = 0; preset = 5'b10000;
            flip_entry(100);
            run(440); expect_one_flip({16'd80, 16'd4000});
        end else if (scenario == "run_high_offset") begin
            // an offset of more than 3% of full scale fails the six cases with I_N larger
            bench = RUN; sign_cases = 1; rsel = 1; preset = 5'b10000; offset_high_na = 310.0;
            run(50);
            check(res_done === 1'b1, "RES_DONE low");
            check(res_errors == 6, $sformatf("RES_ERRORS = %0d, expected the 6 cases with I_N larger", res_errors));
            expect_run_counts();
        end else if (scenario == "run_inverted") begin
            // every judged conversion wrong, more than an 8-bit count holds
            bench = RUN; sign_cases = 1; rsel = 1; preset = 5'b10000; invert_dout = 1;
            run(50);
            check(res_done === 1'b1, "RES_DONE low");
            check(res_errors == 412, $sformatf("inverted dout gave %0d errors, expected 412", res_errors));
            expect_run_counts();
        end else if (scenario == "power_up_low_clean") begin
            // power-up cases alone, low range: the first valid decision ends the third conversion after the release
            bench = POWER_UP; sign_cases = 1; rsel = 0; preset = 5'b10000; offset_low_na = 10.0;
            run(50); expect_clean(); expect_power_up(3);
        end else if (scenario == "power_up_high_clean") begin
            // high range: the release loads the settling mask, and the first case waits out 2 us of it
            bench = POWER_UP; sign_cases = 1; rsel = 1; preset = 5'b10000; offset_high_na = -120.0;
            run(26); expect_clean(); expect_power_up(21);
            check(scale_mismatch == 0, "currents applied with the wrong scale");
        end else if (scenario == "power_up_first_valid_flip") begin
            // the first valid decision is judged
            bench = POWER_UP; sign_cases = 1; rsel = 0; preset = 5'b10000;
            flips = '{3};
            run(50); expect_one_flip({16'd3880, 16'd4000});
        end else if (scenario == "power_up_before_first_valid_flip") begin
            // a wrong DOUT while VALID is still low is not a decision
            bench = POWER_UP; sign_cases = 1; rsel = 0; preset = 5'b10000;
            flips = '{2};
            run(50); expect_clean();
            check(flipped.size() == 1, "no conversion flipped");
        end else if (scenario == "power_up_drop") begin
            // VALID low after the first valid decision is an error
            bench = POWER_UP; sign_cases = 1; rsel = 0; preset = 5'b10000;
            drops = '{6};
            run(50);
            check(res_done === 1'b1, "RES_DONE low");
            check(res_errors == 1, $sformatf("RES_ERRORS = %0d, expected the 1 dropped", res_errors));
        end else if (scenario == "power_up_valid_stuck_low") begin
            bench = POWER_UP; sign_cases = 1; rsel = 0; preset = 5'b10000; valid_low = 1;
            run(50);
            check(res_errors >= 24, $sformatf("VALID stuck low gave only %0d errors", res_errors));
        end else if (scenario == "power_up_trim_alone") begin
            // the trim search after the same hold
            bench = POWER_UP; trim_search = 1; rsel = 0; offset_low_na = 24.0;
            run(40); expect_clean();
            check(release_time == 20025.0, $sformatf("RST_N rose at %0.3f ns, expected 20025 ns", release_time));
            check($signed(res_trim) == 4, $sformatf("trim %0d, expected 4", $signed(res_trim)));
        end else if (scenario == "lists") begin
            // known entries of every case list
            check(stim_sign_cases::level(0) == 140 && stim_sign_cases::level(4) == 1829 && stim_sign_cases::level(9) == 3940,
                  "sign case levels");
            expect_entry("sign", 0, stim_sign_cases::entry(0), 4000, 80, 1);
            expect_entry("sign", 1, stim_sign_cases::entry(1), 200, 80, 1);
            expect_entry("sign", 2, stim_sign_cases::entry(2), 80, 4000, 1);
            expect_entry("sign", 3, stim_sign_cases::entry(3), 200, 80, 1);
            expect_entry("sign", 5, stim_sign_cases::entry(5), 80, 200, 1);
            expect_entry("sign", 7, stim_sign_cases::entry(7), 80, 200, 1);
            expect_entry("sign", 9, stim_sign_cases::entry(9), 622, 502, 1);
            expect_entry("sign", 78, stim_sign_cases::entry(78), 80, 4000, 1);
            expect_entry("sign", 79, stim_sign_cases::entry(79), 3880, 4000, 1);
            expect_list_counts("sign", 80, 80, 40, 20, 0);
            expect_entry("six", 0, stim_function_cases::six(0), 80, 4000, 1);
            expect_entry("six", 1, stim_function_cases::six(1), 200, 80, 1);
            expect_entry("six", 2, stim_function_cases::six(2), 4000, 80, 1);
            expect_entry("six", 3, stim_function_cases::six(3), 80, 200, 1);
            expect_entry("six", 5, stim_function_cases::six(5), 2100, 1980, 1);
            expect_entry("six", 7, stim_function_cases::six(7), 1980, 2100, 1);
            expect_entry("six", 9, stim_function_cases::six(9), 4000, 3880, 1);
            expect_entry("six", 11, stim_function_cases::six(11), 3880, 4000, 1);
            expect_entry("overload", 0, stim_function_cases::overload(0), 0, 8000, 1);
            expect_entry("overload", 1, stim_function_cases::overload(1), 2100, 1980, 1);
            expect_entry("overload", 2, stim_function_cases::overload(2), 8000, 0, 1);
            expect_entry("overload", 3, stim_function_cases::overload(3), 1980, 2100, 1);
            expect_entry("two", 0, stim_function_cases::two(0), 80, 4000, 1);
            expect_entry("two", 1, stim_function_cases::two(1), 2100, 1980, 1);
            expect_entry("two", 2, stim_function_cases::two(2), 4000, 80, 1);
            expect_entry("two", 3, stim_function_cases::two(3), 1980, 2100, 1);
            check(stim_function_cases::SIX_LENGTH == 12 && stim_function_cases::OVERLOAD_LENGTH == 4
                  && stim_function_cases::TWO_LENGTH == 4, "function list lengths");
            expect_entry("column", 0, stim_column_cases::entry(0), 4000, 80, 0);
            expect_entry("column", 1, stim_column_cases::entry(1), 2040, 2040, 0);
            expect_entry("column", 6, stim_column_cases::entry(6), 80, 4000, 0);
            expect_entry("column", 7, stim_column_cases::entry(7), 80, 80, 0);
            expect_entry("column", 11, stim_column_cases::entry(11), 4000, 4000, 0);
            expect_entry("power", 0, stim_power_cases::entry(0), 2040, 2040, 0);
            check(stim_column_cases::LENGTH == 12 && stim_power_cases::LENGTH == 12, "column and power list lengths");
            expect_entry("run", 0, stim_run_cases::entry(0), 80, 4000, 1);
            expect_entry("run", 199, stim_run_cases::entry(199), 80, 4000, 1);
            expect_entry("run", 200, stim_run_cases::entry(200), 3880, 4000, 1);
            expect_entry("run", 201, stim_run_cases::entry(201), 4000, 3880, 1);
            expect_entry("run", 202, stim_run_cases::entry(202), 80, 200, 1);
            expect_entry("run", 203, stim_run_cases::entry(203), 200, 80, 1);
            expect_entry("run", 204, stim_run_cases::entry(204), 1940, 2060, 1);
            expect_entry("run", 205, stim_run_cases::entry(205), 2060, 1940, 1);
            expect_entry("run", 206, stim_run_cases::entry(206), 4000, 80, 1);
            expect_entry("run", 405, stim_run_cases::entry(405), 4000, 80, 1);
            expect_entry("run", 406, stim_run_cases::entry(406), 4000, 3880, 1);
            expect_entry("run", 407, stim_run_cases::entry(407), 3880, 4000, 1);
            expect_entry("run", 408, stim_run_cases::entry(408), 200, 80, 1);
            expect_entry("run", 409, stim_run_cases::entry(409), 80, 200, 1);
            expect_entry("run", 410, stim_run_cases::entry(410), 2060, 1940, 1);
            expect_entry("run", 411, stim_run_cases::entry(411), 1940, 2060, 1);
            expect_list_counts("run", 412, 412, 12, 6, 0);
            expect_entry("power-up", 0, stim_power_up_cases::entry(0), 3880, 4000, 1);
            expect_entry("power-up", 1, stim_power_up_cases::entry(1), 4000, 3880, 1);
            expect_entry("power-up", 2, stim_power_up_cases::entry(2), 80, 200, 1);
            expect_entry("power-up", 3, stim_power_up_cases::entry(3), 200, 80, 1);
            expect_entry("power-up", 4, stim_power_up_cases::entry(4), 1940, 2060, 1);
            expect_entry("power-up", 5, stim_power_up_cases::entry(5), 2060, 1940, 1);
            expect_entry("power-up", 6, stim_power_up_cases::entry(6), 3880, 4000, 1);
            expect_entry("power-up", 23, stim_power_up_cases::entry(23), 2060, 1940, 1);
            expect_list_counts("power-up", 24, 24, 24, 12, 24);
        end else if (scenario == "watchdog") begin
            // limits of the mask plus three conversions, VALID low and then high to pass
            stim_watchdog::state_t w;
            w = stim_watchdog::arm(1'b0, 200);
            check(w.awaiting && w.limit == 5, $sformatf("low-range limit %0d, expected 5", w.limit));
            for (int i = 0; i < 5; i++) w = stim_watchdog::watch(w, 1'b1, 1'b0);
            check(w.awaiting && !w.expired, "expired within the limit");
            w = stim_watchdog::watch(w, 1'b1, 1'b0);
            check(!w.awaiting && w.expired, "not expired after the limit");
            w = stim_watchdog::arm(1'b1, 200);
            check(w.limit == 23, $sformatf("high-range limit %0d, expected 23", w.limit));
            w = stim_watchdog::watch(w, 1'b1, 1'b1);
            check(w.awaiting, "VALID high without a low first passed");
            w = stim_watchdog::watch(w, 1'b1, 1'b0);
            w = stim_watchdog::watch(w, 1'b1, 1'b1);
            check(!w.awaiting && !w.expired, "VALID low then high not passed");
        end else if (scenario == "valid_stuck_low") begin
            // missing or garbled inputs must never pass
            bench = OFFSET; threshold_search = 1; rsel = 0; preset = 5'b10000; valid_low = 1;
            run(40);
            check(res_done !== 1'b1 && res_errors > 0, "valid stuck low not caught");
        end else if (scenario == "dout_unknown") begin
            bench = OFFSET; threshold_search = 1; rsel = 1; preset = 5'b10000; dout_unknown = 1;
            run(10);
            check(res_done !== 1'b1 && res_errors > 0, "unknown dout not caught");
        end else if (scenario == "dout_unknown_sign") begin
            bench = SIGN; sign_cases = 1; rsel = 1; preset = 5'b10000; dout_unknown = 1;
            run(15);
            check(res_errors >= 80, $sformatf("unknown dout gave only %0d errors", res_errors));
        end else if (scenario == "dout_inverted") begin
            bench = SIGN; sign_cases = 1; rsel = 1; preset = 5'b10000; invert_dout = 1;
            run(15);
            check(res_errors == 80, $sformatf("inverted dout gave %0d errors", res_errors));
        end else if (scenario == "load_missing") begin
            bench = OFFSET; trim_search = 1; rsel = 1; cut_load = 1;
            run(10);
            check(res_done !== 1'b1, "RES_DONE without LOAD");
        end else if (scenario == "unknown_step") begin
            bench = UNKNOWN_STEP; rsel = 1;
            run(10);
            check(res_done !== 1'b1 && res_errors > 0, "unknown step finished");
        end

        else begin
            failures++;
            $display("FAIL: no scenario %s", scenario);
        end

        $display("tb_stim %s: done %b at %0.2f us, errors %0d threshold %0d trim %0d decisions %0d sign cases %0d, %0d failures",
                 scenario, res_done, done_time / 1000.0, res_errors, signed_threshold(), $signed(res_trim), res_decisions,
                 res_sign_cases, failures);
        if (failures == 0) $display("RESULT PASS");
        else $display("RESULT FAIL");
        $finish;
    end
endmodule
