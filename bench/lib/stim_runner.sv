// Runs a bench's steps, one conversion at a time, around the channel's sequencer. The first LOAD edge starts
// the channel in its first range, and every later edge reads the conversion that ends there while the present
// step sets the currents of the one that starts. A step that ends at an edge hands that edge to the next one,
// and after the last step RES_DONE rises with the last currents left on the columns. A selection input high at
// the first edge runs only the steps that it names.
module stim_runner #(
    // step_t codes, first step leftmost
    // A plain vector, because Icarus 13 reads wrong elements from a packed array parameter of step_t.
    parameter STEPS                 = stim_pkg::THRESHOLD_SEARCH,
    // start in the low range whatever RSEL says, unless a selection input is high
    parameter bit START_LOW         = 1'b0,
    // print each valid decision
    parameter bit SHOW_DECISIONS    = 1'b0,
    parameter int MASK_CYCLES       = 200,
    parameter int RESET_CYCLES      = 20,
    parameter int RANGE_EDGE_CYCLES = 37
) (
    input  logic [12:0] inputs,
    output logic [31:0] outputs_a,
    output logic [31:0] outputs_b,
    output logic [24:0] outputs_c
);
    import stim_pkg::*;

    localparam int STEP_COUNT = $bits(STEPS) / 4;

    // ports as d_cosim sees them
    // The shim moves at most 32 bits a port, so the outputs leave in three vectors. Verilator lists ports of
    // one C type in declaration order, and the cosim build checks that order.
    logic        clk, load, dout, valid, trim_search, threshold_search, sign_cases, rsel;
    logic [4:0]  preset;
    logic        rst_n, range_pin;
    logic [4:0]  trim_lo = '0, trim_hi = '0, res_trim;
    logic [15:0] code_p = '0, code_n = '0;
    logic        scale_high = 1'b0, res_done = 1'b0;
    logic [9:0]  res_errors = '0, res_threshold = '0, res_decisions = '0;
    logic [7:0]  res_sign_cases = '0;

    assign {clk, load, dout, valid, trim_search, threshold_search, sign_cases, rsel, preset} = inputs;
    assign outputs_a = {code_p, code_n};
    assign outputs_b = {rst_n, range_pin, trim_lo, trim_hi, scale_high, res_done, res_errors, res_sign_cases};
    assign outputs_c = {res_threshold, res_trim, res_decisions};

    // settings taken at the first LOAD edge
    logic started = 1'b0, selected = 1'b0, report_high = 1'b0;

    assign res_trim = trim_value(report_high ? trim_hi : trim_lo);

    // steps of this run
    // With a selection input high, only the bench's steps that it names run, so that a deck can run a search
    // in a transient of its own. A selection that names none of them leaves one step that never ends.
    logic [3:0] chosen [16];
    int         chosen_count = 0;

    // The sign-case input also selects the run and power-up cases, so those decks select their list as the sign
    // decks do.
    function automatic bit named(input logic [3:0] step);
        return step == TRIM_SEARCH && trim_search || step == THRESHOLD_SEARCH && threshold_search
               || (step == SIGN_CASES || step == RUN_CASES || step == POWER_UP_CASES) && sign_cases;
    endfunction

    task automatic choose_steps();
        logic [3:0] step;
        selected     = trim_search || threshold_search || sign_cases;
        chosen_count = 0;
        for (int i = 0; i < STEP_COUNT; i++) begin
            step = STEPS[4 * (STEP_COUNT - 1 - i) +: 4];
            if (!selected || named(step)) begin
                chosen[chosen_count] = step;
                chosen_count++;
            end
        end
        if (chosen_count == 0) begin
            chosen[0]    = '0;
            chosen_count = 1;
        end
    endtask

    // reset and range pins
    logic range_goal = 1'b0, range_at_once = 1'b0;

    stim_range #(
        .RESET_CYCLES(RESET_CYCLES),
        .RANGE_EDGE_CYCLES(RANGE_EDGE_CYCLES)
    ) range (
        .clk,
        .goal(range_goal),
        .at_once(range_at_once),
        .rst_n,
        .range_pin
    );

    // step state
    int                            index = 0;
    bit                            entered = 1'b0;
    int                            stalled = 0;
    int                            list_index = 0;
    stim_trim_search::state_t      trim;
    stim_threshold_search::state_t threshold;
    logic                          trim_range = 1'b0;
    stim_watchdog::state_t         watch = '0;

    // currents between steps, the threshold pair once a threshold search has ended
    entry_t hold = currents(MID, MID);

    // the conversion that ended at this edge and the one that starts
    entry_t      run = '0, next;
    logic [4:0]  run_trim = '0;
    logic        run_scale = 1'b0;
    logic [4:0]  next_trim_lo, next_trim_hi;
    logic        next_goal;
    bit          known, applied;
    int          errors = 0, decisions = 0, sign_case_count = 0;

    function automatic int list_length(input logic [3:0] step);
        case (step)
            SIGN_CASES:     return stim_sign_cases::LENGTH;
            SIX_CASES:      return stim_function_cases::SIX_LENGTH;
            OVERLOAD_CASES: return stim_function_cases::OVERLOAD_LENGTH;
            TWO_CASES:      return stim_function_cases::TWO_LENGTH;
            COLUMN_CASES:   return stim_column_cases::LENGTH;
            RUN_CASES:      return stim_run_cases::LENGTH;
            POWER_UP_CASES: return stim_power_up_cases::LENGTH;
            default:        return stim_power_cases::LENGTH;
        endcase
    endfunction

    function automatic entry_t list_entry(input logic [3:0] step, input int number);
        case (step)
            SIGN_CASES:     return stim_sign_cases::entry(number);
            SIX_CASES:      return stim_function_cases::six(number);
            OVERLOAD_CASES: return stim_function_cases::overload(number);
            TWO_CASES:      return stim_function_cases::two(number);
            COLUMN_CASES:   return stim_column_cases::entry(number);
            RUN_CASES:      return stim_run_cases::entry(number);
            POWER_UP_CASES: return stim_power_up_cases::entry(number);
            default:        return stim_power_cases::entry(number);
        endcase
    endfunction

    // first edge
    task automatic start();
        logic [4:0] first_code;
        started     = 1'b1;
        report_high = rsel;
        choose_steps();
        next_goal   = START_LOW && !selected ? 1'b0 : rsel;
        first_code  = chosen[0] == TRIM_SEARCH ? trim_pins(0) : preset;
        if (next_goal) next_trim_hi = first_code;
        else           next_trim_lo = first_code;
        range_at_once = 1'b1;
        watch         = stim_watchdog::arm(next_goal, MASK_CYCLES);
        next          = hold;
    endtask

    // the conversion that ends here
    task automatic read_conversion();
        bit before_first_valid;
        known = (^{valid, dout}) !== 1'bx;
        before_first_valid = run.from_first_valid && watch.awaiting && known && !valid;
        if (!known) errors++;
        if (known && valid) decisions++;
        if (run.sign_case && !before_first_valid) sign_case_count++;
        if (run.judged && !before_first_valid && (!known || !valid || dout != run.expect_p)) errors++;
        if (SHOW_DECISIONS && known && valid)
            $display("decision: I_P %0d, I_N %0d (LSB %s), DOUT %0d%s", run.p, run.n,
                     run_scale ? "2.5 nA" : "0.25 nA", dout,
                     !run.judged ? "" : dout == run.expect_p ? ", right" : ", WRONG");
        watch = stim_watchdog::watch(watch, known, valid);
        if (watch.expired) errors++;
    endtask

    // A search uses a decision only if it is valid, came after the settling watchdog, and was made with the
    // currents that the search set. Too many other conversions in a row are an error.
    function automatic bit usable(input entry_t wanted);
        return known && valid && !watch.awaiting && run.p == wanted.p && run.n == wanted.n;
    endfunction

    task automatic stall();
        if (!watch.awaiting) begin
            stalled++;
            if (stalled > watch.limit) begin
                errors++;
                stalled = 0;
            end
        end
    endtask

    task automatic end_step();
        index++;
        entered = 1'b0;
    endtask

    // steps
    task automatic trim_step();
        trim_range = range_goal;
        if (!entered) begin
            entered = 1'b1;
            trim    = stim_trim_search::start();
            stalled = 0;
        end else if (usable(stim_trim_search::columns())
                     && run_trim == trim_pins(stim_trim_search::candidate(trim))) begin
            stalled = 0;
            trim    = stim_trim_search::decide(trim, dout);
        end else begin
            stall();
        end
        if (trim_range) next_trim_hi = trim_pins(stim_trim_search::code(trim));
        else            next_trim_lo = trim_pins(stim_trim_search::code(trim));
        if (stim_trim_search::running(trim)) begin
            next    = stim_trim_search::columns();
            applied = 1'b1;
        end else begin
            end_step();
        end
    endtask

    task automatic threshold_step();
        if (!entered) begin
            entered   = 1'b1;
            threshold = stim_threshold_search::start();
            stalled   = 0;
        end else if (usable(stim_threshold_search::columns(stim_threshold_search::candidate(threshold)))) begin
            stalled   = 0;
            threshold = stim_threshold_search::decide(threshold, dout);
        end else begin
            stall();
        end
        if (stim_threshold_search::running(threshold)) begin
            next    = stim_threshold_search::columns(stim_threshold_search::candidate(threshold));
            applied = 1'b1;
        end else begin
            res_threshold <= 10'(stim_threshold_search::threshold(threshold));
            hold = stim_threshold_search::columns(stim_threshold_search::threshold(threshold));
            next = hold;
            end_step();
        end
    endtask

    // A list starts once the watchdog is satisfied. The power-up cases start at once, and their first case is
    // repeated until the first valid decision, which it meets.
    task automatic list_step(input logic [3:0] step);
        if (!entered && (!watch.awaiting || step == POWER_UP_CASES)) begin
            entered    = 1'b1;
            list_index = 0;
        end
        if (!entered) begin
            applied = 1'b1;
        end else if (step == POWER_UP_CASES && watch.awaiting) begin
            next       = list_entry(step, 0);
            list_index = 1;
            applied    = 1'b1;
        end else if (list_index < list_length(step)) begin
            next = list_entry(step, list_index);
            list_index++;
            applied = 1'b1;
        end else begin
            end_step();
        end
    endtask

    // A range change ends once the pin has moved, and the conversion starting then is the first one that can
    // see the new range. The high range's trim code starts from zero.
    task automatic range_step(input logic high);
        if (!entered) begin
            entered       = 1'b1;
            range_at_once = 1'b0;
            next_goal     = high;
            if (high) next_trim_hi = trim_pins(0);
            applied = 1'b1;
        end else if (range_pin == range_goal) begin
            watch = stim_watchdog::arm(range_goal, MASK_CYCLES);
            end_step();
        end else begin
            applied = 1'b1;
        end
    endtask

    // a step that no part knows never ends
    task automatic unknown_step();
        if (!entered) errors++;
        entered = 1'b1;
        applied = 1'b1;
    endtask

    task automatic run_steps();
        next    = hold;
        applied = 1'b0;
        for (int guard = 0; guard < 4 && !applied; guard++) begin
            if (index >= chosen_count) begin
                res_done <= 1'b1;
                applied = 1'b1;
            end else begin
                case (chosen[index])
                    TRIM_SEARCH:      trim_step();
                    THRESHOLD_SEARCH: threshold_step();
                    SIGN_CASES, SIX_CASES, OVERLOAD_CASES, TWO_CASES, COLUMN_CASES, POWER_CASES, RUN_CASES,
                    POWER_UP_CASES:   list_step(chosen[index]);
                    RANGE_LOW:        range_step(1'b0);
                    RANGE_HIGH:       range_step(1'b1);
                    default:          unknown_step();
                endcase
            end
        end
    endtask

    always @(posedge load) begin
        bit first;
        first        = !started;
        next_trim_lo = trim_lo;
        next_trim_hi = trim_hi;
        next_goal    = range_goal;

        if (first) begin
            start();
        end else begin
            read_conversion();
            run_steps();
        end

        // the conversion starting now registered the pins as they were before this edge
        run       = next;
        run_trim  = trim_range ? trim_hi : trim_lo;
        run_scale = first ? next_goal : range_pin;

        code_p         <= next.p;
        code_n         <= next.n;
        scale_high     <= run_scale;
        trim_lo        <= next_trim_lo;
        trim_hi        <= next_trim_hi;
        range_goal     <= next_goal;
        res_errors     <= errors > 1023 ? 10'd1023 : 10'(errors);
        res_decisions  <= decisions > 1023 ? 10'd1023 : 10'(decisions);
        res_sign_cases <= sign_case_count > 255 ? 8'd255 : 8'(sign_case_count);
    end
endmodule
