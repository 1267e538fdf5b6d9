// Stimulus and search logic of the BOAS channel benches. It holds the channel in reset for the first CLK
// cycles, then sets new column currents at every rising edge of LOAD and reads the result of the conversion
// that the previous edge started. Each mode runs a plan of steps (settling waits, trim and threshold
// searches, judged case lists, range changes) and leaves its figures on the result outputs.
module boas_stim #(
    parameter int MASK_CYCLES       = 200,
    parameter int RESET_CYCLES      = 20,
    parameter int RANGE_EDGE_CYCLES = 37,
    // A trim search runs with I_P this many codes below mid-scale and I_N as many above, so the code
    // it ends on leaves the offset within 3.1 nA of 6.1 nA (low) and 37 nA of 67 nA (high).
    parameter int TRIM_SPLIT        = 6
) (
    input  logic        clk,
    input  logic        load,
    input  logic        dout,
    input  logic        valid,
    input  logic [2:0]  mode,
    input  logic        rsel,
    input  logic [4:0]  preset,
    output logic        rst_n,
    output logic        range_pin,
    output logic [4:0]  trim_lo,
    output logic [4:0]  trim_hi,
    output logic [15:0] code_p,
    output logic [15:0] code_n,
    output logic        scale_high,
    output logic        res_done,
    output logic [9:0]  res_err,
    output logic [9:0]  res_thr,
    output logic [4:0]  res_trim,
    output logic [9:0]  res_nconv,
    output logic [7:0]  res_cases
);

    // modes
    localparam logic [2:0] MODE_TRIM     = 3'd0;
    localparam logic [2:0] MODE_OFFSET   = 3'd1;
    localparam logic [2:0] MODE_SIGN     = 3'd2;
    localparam logic [2:0] MODE_FUNCTION = 3'd3;
    localparam logic [2:0] MODE_COLUMN   = 3'd4;
    localparam logic [2:0] MODE_POWER    = 3'd5;

    // current codes
    // A 3% case is 120 codes apart, split across the two columns.
    localparam int FULL      = 4000;
    localparam int BOTTOM    = 80;
    localparam int MID       = 2040;
    localparam int HALF_CASE = 60;
    localparam int OVER      = 8000;

    // plan steps
    localparam int OP_END    = 0;
    localparam int OP_TRIM   = 1;
    localparam int OP_OFFSET = 2;
    localparam int OP_LIST   = 3;
    localparam int OP_RANGE  = 4;
    localparam int OP_HALT   = 5;

    // case lists
    localparam int LIST_SIGN   = 0;
    localparam int LIST_SIX    = 1;
    localparam int LIST_OVER   = 2;
    localparam int LIST_TWO    = 3;
    localparam int LIST_COLUMN = 4;
    localparam int LIST_POWER  = 5;

    // one planned conversion
    typedef struct packed {
        logic [15:0] p;
        logic [15:0] n;
        logic        expect_p;
        logic        judged;
        logic        sign_case;
    } entry_t;

    function automatic entry_t make_entry(input int p, input int n, input bit judged);
        entry_t e;
        e.p         = 16'(p);
        e.n         = 16'(n);
        e.expect_p  = p > n;
        e.judged    = judged;
        e.sign_case = judged && (p > n ? p - n : n - p) <= 2 * HALF_CASE;
        return e;
    endfunction

    function automatic int list_length(input int list);
        case (list)
            LIST_SIGN:   return 80;
            LIST_SIX:    return 12;
            LIST_OVER:   return 4;
            LIST_TWO:    return 4;
            LIST_COLUMN: return 12;
            default:     return 12;
        endcase
    endfunction

    // ten common-mode levels from 140 to 3940 in equal steps, rounded to whole codes
    function automatic int sign_level(input int level);
        return 140 + (3800 * level + 4) / 9;
    endfunction

    // a 3% case after a full-scale conversion of the opposite sign (first for +3%, second for -3%)
    function automatic entry_t opposite_pair(input int cm, input bit positive, input bit second);
        if (!second)
            return positive ? make_entry(BOTTOM, FULL, 1'b1) : make_entry(FULL, BOTTOM, 1'b1);
        return positive ? make_entry(cm + HALF_CASE, cm - HALF_CASE, 1'b1) : make_entry(cm - HALF_CASE, cm + HALF_CASE, 1'b1);
    endfunction

    function automatic entry_t list_entry(input int list, input int index);
        int cm, pair, corner_cm;
        bit positive, history_plus, second;
        second = index[0];
        case (list)
            // per level: +3% after FS+, +3% after FS-, -3% after FS+, -3% after FS-
            LIST_SIGN: begin
                cm           = sign_level(index / 8);
                pair         = (index % 8) / 2;
                positive     = pair < 2;
                history_plus = pair[0] == 1'b0;
                if (!second)
                    return history_plus ? make_entry(FULL, BOTTOM, 1'b1) : make_entry(BOTTOM, FULL, 1'b1);
                return positive ? make_entry(cm + HALF_CASE, cm - HALF_CASE, 1'b1) : make_entry(cm - HALF_CASE, cm + HALF_CASE, 1'b1);
            end
            // bottom, middle and top common mode, +3% then -3%
            LIST_SIX: begin
                pair      = index / 2;
                corner_cm = pair < 2 ? BOTTOM + HALF_CASE : pair < 4 ? MID : FULL - HALF_CASE;
                return opposite_pair(corner_cm, pair[0] == 1'b0, second);
            end
            // twice full scale on one column, then a 3% case of the other sign
            LIST_OVER: begin
                if (index == 0) return make_entry(0, OVER, 1'b1);
                if (index == 1) return make_entry(MID + HALF_CASE, MID - HALF_CASE, 1'b1);
                if (index == 2) return make_entry(OVER, 0, 1'b1);
                return make_entry(MID - HALF_CASE, MID + HALF_CASE, 1'b1);
            end
            LIST_TWO:
                return opposite_pair(MID, index < 2, second);
            // every full-scale step on each column, and equal inputs at the bottom, middle and top
            // after a full-scale conversion of each sign
            LIST_COLUMN: begin
                if (!second) return index % 4 == 0 ? make_entry(FULL, BOTTOM, 1'b0) : make_entry(BOTTOM, FULL, 1'b0);
                cm = index < 4 ? MID : index < 8 ? BOTTOM : FULL;
                return make_entry(cm, cm, 1'b0);
            end
            default:
                return make_entry(MID, MID, 1'b0);
        endcase
    endfunction

    // plans: {op, argument}
    function automatic logic [7:0] plan_step(input logic [2:0] plan_mode, input logic plan_range, input int index);
        logic [3:0] r;
        r = {3'd0, plan_range};
        case (plan_mode)
            MODE_TRIM:   return index == 0 ? {4'(OP_TRIM), r} : {4'(OP_END), 4'd0};
            MODE_OFFSET: return index == 0 ? {4'(OP_OFFSET), r} : {4'(OP_END), 4'd0};
            MODE_SIGN:   return index == 0 ? {4'(OP_LIST), 4'(LIST_SIGN)} : {4'(OP_END), 4'd0};
            MODE_COLUMN: return index == 0 ? {4'(OP_LIST), 4'(LIST_COLUMN)} : {4'(OP_END), 4'd0};
            MODE_FUNCTION:
                case (index)
                    0:       return {4'(OP_TRIM), 4'd0};
                    1:       return {4'(OP_LIST), 4'(LIST_SIX)};
                    2:       return {4'(OP_LIST), 4'(LIST_OVER)};
                    3:       return {4'(OP_RANGE), 4'd1};
                    4:       return {4'(OP_TRIM), 4'd1};
                    5:       return {4'(OP_LIST), 4'(LIST_SIX)};
                    6:       return {4'(OP_LIST), 4'(LIST_OVER)};
                    7:       return {4'(OP_RANGE), 4'd0};
                    8:       return {4'(OP_LIST), 4'(LIST_TWO)};
                    default: return {4'(OP_END), 4'd0};
                endcase
            MODE_POWER:  return index == 0 ? {4'(OP_LIST), 4'(LIST_POWER)} : {4'(OP_END), 4'd0};
            default:     return {4'(OP_HALT), 4'd0};
        endcase
    endfunction

    // trim pins are sign and magnitude, the sign set for d >= 0 (adds to COLN)
    function automatic logic [4:0] trim_pins(input int d);
        return d >= 0 ? {1'b1, 4'(d)} : {1'b0, 4'(-d)};
    endfunction

    function automatic logic [4:0] trim_value(input logic [4:0] pins);
        return pins[4] ? {1'b0, pins[3:0]} : -{1'b0, pins[3:0]};
    endfunction

    // reset, range edges
    // A range request made at a LOAD edge is seen at the next CLK edge, so the pin moves RANGE_EDGE_CYCLES
    // CLK edges after that LOAD edge.
    logic [31:0] cycles = '0;
    logic [7:0]  range_count = '0;
    logic        range_goal = 1'b0;
    logic        range_at_once = 1'b0;

    initial begin
        rst_n     = 1'b0;
        range_pin = 1'b0;
    end

    always @(posedge clk) begin
        cycles <= cycles + 1;
        if (cycles == 32'(RESET_CYCLES - 1))
            rst_n <= 1'b1;
        if (range_goal == range_pin) begin
            range_count <= '0;
        end else if (range_at_once || range_count == 8'(RANGE_EDGE_CYCLES - 1)) begin
            range_pin   <= range_goal;
            range_count <= '0;
        end else begin
            range_count <= range_count + 1;
        end
    end

    // mode, taken at the first LOAD edge
    logic       started = 1'b0;
    logic [2:0] cfg_mode = '0;
    logic       cfg_range = 1'b0;
    logic [4:0] cfg_preset = '0;

    // plan state
    int          plan_index = 0;
    logic [3:0]  op = 4'd0;
    logic [3:0]  arg = 4'd0;
    bit          op_entered = 1'b0;
    int          search_lo = 0, search_hi = 0, candidate = 0;
    int          list_index = 0;
    int          stalled = 0;
    bit          range_wait = 1'b0;
    logic        search_range = 1'b0;

    // currents between steps, the threshold pair once an offset search has ended
    logic [15:0] hold_p = 16'(MID), hold_n = 16'(MID);

    // settling watchdog after a reset release or a range change
    // VALID must first be seen low and then high within the mask plus three conversions of the new range.
    bit          awaiting = 1'b0;
    bit          seen_low = 1'b0;
    int          await_count = 0;
    int          await_limit = 0;

    // the conversion that ended at this edge and the one that starts
    logic [15:0] run_p = '0, run_n = '0;
    logic [4:0]  run_trim = '0;
    logic        run_expect = 1'b0, run_judged = 1'b0, run_case = 1'b0, run_scale = 1'b0;
    logic [15:0] next_p, next_n;
    logic        next_expect, next_judged, next_case;
    logic [4:0]  start_trim;
    logic [4:0]  next_trim_lo, next_trim_hi;
    logic        next_range_goal;
    bit          known, usable, applied, started_now;
    int          errors = 0, decisions = 0, cases = 0;
    entry_t      entry;

    initial begin
        trim_lo    = '0;
        trim_hi    = '0;
        code_p     = '0;
        code_n     = '0;
        scale_high = 1'b0;
        res_done   = 1'b0;
        res_err    = '0;
        res_thr    = '0;
        res_nconv  = '0;
        res_cases  = '0;
    end

    function automatic int period_of(input logic high_range);
        return high_range ? 10 : 100;
    endfunction

    always @(posedge load) begin
        next_trim_lo    = trim_lo;
        next_trim_hi    = trim_hi;
        next_range_goal = range_goal;

        started_now = !started;
        if (!started) begin
            started    = 1'b1;
            cfg_mode   = mode;
            cfg_range  = rsel;
            cfg_preset = preset;
            if (cfg_mode == MODE_FUNCTION) begin
                next_range_goal = 1'b0;
                next_trim_lo    = trim_pins(0);
            end else begin
                next_range_goal = cfg_range;
                if (cfg_mode == MODE_TRIM) begin
                    if (cfg_range) next_trim_hi = trim_pins(0);
                    else           next_trim_lo = trim_pins(0);
                end else begin
                    if (cfg_range) next_trim_hi = cfg_preset;
                    else           next_trim_lo = cfg_preset;
                end
            end
            range_at_once = 1'b1;
            awaiting      = 1'b1;
            seen_low      = 1'b0;
            await_count   = 0;
            await_limit   = (MASK_CYCLES + period_of(next_range_goal) - 1) / period_of(next_range_goal) + 3;
            plan_index    = 0;
            op_entered    = 1'b0;
            next_p        = 16'(MID);
            next_n        = 16'(MID);
            next_expect   = 1'b0;
            next_judged   = 1'b0;
            next_case     = 1'b0;
        end else begin
            // the result of the conversion that ends here
            known = (^{valid, dout}) !== 1'bx;
            if (!known) errors++;
            if (known && valid) decisions++;
            if (run_case) cases++;
            if (run_judged && (!known || !valid || dout != run_expect)) errors++;
            if (cfg_mode == MODE_FUNCTION && known && valid)
                $display("decision: I_P %0d, I_N %0d (LSB %s), DOUT %0d%s", run_p, run_n,
                         run_scale ? "2.5 nA" : "0.25 nA", dout,
                         !run_judged ? "" : dout == run_expect ? ", right" : ", WRONG");

            if (awaiting) begin
                if (known && !valid) seen_low = 1'b1;
                if (known && valid && seen_low) begin
                    awaiting = 1'b0;
                end else begin
                    await_count++;
                    if (await_count > await_limit) begin
                        errors++;
                        awaiting = 1'b0;
                    end
                end
            end

            // plan steps, several in one edge when a step ends here
            next_p      = hold_p;
            next_n      = hold_n;
            next_expect = 1'b0;
            next_judged = 1'b0;
            next_case   = 1'b0;
            applied     = 1'b0;
            for (int guard = 0; guard < 4 && !applied; guard++) begin
                {op, arg} = plan_step(cfg_mode, cfg_range, plan_index);
                case (int'(op))
                    OP_TRIM: begin
                        search_range = arg[0];
                        if (!op_entered) begin
                            op_entered = 1'b1;
                            search_lo  = -15;
                            search_hi  = 15;
                            candidate  = 0;
                            stalled    = 0;
                        end else begin
                            usable = known && valid && !awaiting && run_p == 16'(MID - TRIM_SPLIT)
                                     && run_n == 16'(MID + TRIM_SPLIT) && run_trim == trim_pins(candidate);
                            if (usable) begin
                                stalled = 0;
                                if (dout) search_lo = candidate + 1;
                                else      search_hi = candidate;
                                candidate = (search_lo + search_hi) >>> 1;
                            end else if (!awaiting) begin
                                stalled++;
                                if (stalled > await_limit) begin
                                    errors++;
                                    stalled = 0;
                                end
                            end
                        end
                        if (search_range) next_trim_hi = trim_pins(search_lo < search_hi ? candidate : search_lo);
                        else              next_trim_lo = trim_pins(search_lo < search_hi ? candidate : search_lo);
                        if (search_lo < search_hi) begin
                            next_p  = 16'(MID - TRIM_SPLIT);
                            next_n  = 16'(MID + TRIM_SPLIT);
                            applied = 1'b1;
                        end else begin
                            plan_index++;
                            op_entered = 1'b0;
                        end
                    end

                    OP_OFFSET: begin
                        if (!op_entered) begin
                            op_entered = 1'b1;
                            search_lo  = -512;
                            search_hi  = 511;
                            candidate  = (search_lo + search_hi) >>> 1;
                            stalled    = 0;
                        end else begin
                            usable = known && valid && !awaiting && run_p == 16'(MID + candidate)
                                     && run_n == 16'(MID - candidate);
                            if (usable) begin
                                stalled = 0;
                                if (dout) search_hi = candidate;
                                else      search_lo = candidate + 1;
                                candidate = (search_lo + search_hi) >>> 1;
                            end else if (!awaiting) begin
                                stalled++;
                                if (stalled > await_limit) begin
                                    errors++;
                                    stalled = 0;
                                end
                            end
                        end
                        if (search_lo < search_hi) begin
                            next_p  = 16'(MID + candidate);
                            next_n  = 16'(MID - candidate);
                            applied = 1'b1;
                        end else begin
                            res_thr <= 10'(search_lo);
                            hold_p  = 16'(MID + search_lo);
                            hold_n  = 16'(MID - search_lo);
                            next_p  = hold_p;
                            next_n  = hold_n;
                            plan_index++;
                            op_entered = 1'b0;
                        end
                    end

                    OP_LIST: begin
                        if (!op_entered && !awaiting) begin
                            op_entered = 1'b1;
                            list_index = 0;
                        end
                        if (!op_entered) begin
                            applied = 1'b1;
                        end else if (list_index < list_length(int'(arg))) begin
                            entry       = list_entry(int'(arg), list_index);
                            next_p      = entry.p;
                            next_n      = entry.n;
                            next_expect = entry.expect_p;
                            next_judged = entry.judged;
                            next_case   = entry.sign_case;
                            list_index++;
                            applied = 1'b1;
                        end else begin
                            plan_index++;
                            op_entered = 1'b0;
                        end
                    end

                    OP_RANGE: begin
                        if (!op_entered) begin
                            op_entered      = 1'b1;
                            range_at_once   = 1'b0;
                            next_range_goal = arg[0];
                            range_wait      = 1'b1;
                            if (arg[0]) next_trim_hi = trim_pins(0);
                            applied = 1'b1;
                        end else if (range_wait && range_pin == range_goal) begin
                            // the conversion starting now is the first one that can see the new range
                            range_wait  = 1'b0;
                            awaiting    = 1'b1;
                            seen_low    = 1'b0;
                            await_count = 0;
                            await_limit = (MASK_CYCLES + period_of(range_goal) - 1) / period_of(range_goal) + 3;
                            plan_index++;
                            op_entered = 1'b0;
                        end else begin
                            applied = 1'b1;
                        end
                    end

                    // unknown modes never finish
                    OP_HALT: begin
                        if (!op_entered) errors++;
                        op_entered = 1'b1;
                        applied    = 1'b1;
                    end

                    default: begin
                        res_done <= 1'b1;
                        applied = 1'b1;
                    end
                endcase
            end
        end

        // the conversion starting now registered the pins as they were before this edge
        start_trim = search_range ? trim_hi : trim_lo;
        run_p      = next_p;
        run_n      = next_n;
        run_trim   = start_trim;
        run_expect = next_expect;
        run_judged = next_judged;
        run_case   = next_case;
        run_scale  = started_now ? next_range_goal : range_pin;

        code_p     <= next_p;
        code_n     <= next_n;
        scale_high <= started_now ? next_range_goal : range_pin;
        trim_lo    <= next_trim_lo;
        trim_hi    <= next_trim_hi;
        range_goal <= next_range_goal;
        res_err    <= errors > 1023 ? 10'd1023 : 10'(errors);
        res_nconv  <= decisions > 1023 ? 10'd1023 : 10'(decisions);
        res_cases  <= cases > 255 ? 8'd255 : 8'(cases);
    end

    assign res_trim = trim_value(cfg_range ? trim_hi : trim_lo);
endmodule
