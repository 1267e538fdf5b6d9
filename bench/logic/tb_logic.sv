// Self-checking testbench of the sequencer inside the channel model
`timescale 1ns / 1ps

module tb_logic;

    localparam int  MASK_CYCLES = 200;
    localparam real GUARD_V     = 10.0e-6;   // X - Y band around the latch threshold left unjudged
    localparam int  DECISIONS   = 300;       // judged decisions wanted in each range

    // channel
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       range_in = 1'b0;
    logic [4:0] trim_lo = 5'd0;
    logic [4:0] trim_hi = 5'd0;
    real        col_p = 0.5e-6;
    real        col_n = 0.5e-6;
    wire        dout, valid, load;

    boas_channel channel (
        .clk     (clk),
        .rst_n   (rst_n),
        .range_in(range_in),
        .trim_lo (trim_lo),
        .trim_hi (trim_hi),
        .col_p   (col_p),
        .col_n   (col_n),
        .dout    (dout),
        .valid   (valid),
        .load    (load)
    );

    always #5 clk = ~clk;

    // checks
    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string name, input string detail);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0.3f ns: %s", name, $realtime, detail);
        end
    endtask

    // random numbers
    // Each stream has its own fixed seed, so the trim pins do not shift the currents' draws.
    int current_seed = 7321;
    int trim_seed = 9157;

    function automatic real uniform_current();
        return real'($random(current_seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    function automatic real uniform_trim();
        return real'($random(trim_seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    // decision truth
    // The model's own equation, from the registered range and code and the nominal window, with the model's
    // figures read from the instance, so a plusarg moves the truth with the model.
    // Icarus 13 crashes on a list of class properties in one declaration
    class figures_t;
        real gain_error;
        real offset;
        real lsb;
        real trim_zero;
        real c_int;
        real v_reset;
        real xy_reset;
        real catch_low;
        real catch_high;
        real latch_offset;
        real decision_ns;
    endclass

    function automatic figures_t channel_figures(input bit high);
        figures_t f = new;
        f.gain_error   = high ? channel.gain_error_high : channel.gain_error_low;
        f.offset       = high ? channel.offset_high : channel.offset_low;
        f.lsb          = high ? channel.lsb_high : channel.lsb_low;
        f.trim_zero    = high ? channel.trim_zero_high : channel.trim_zero_low;
        f.c_int        = channel.c_int;
        f.v_reset      = channel.v_reset;
        f.xy_reset     = channel.xy_reset;
        f.catch_low    = channel.catch_low;
        f.catch_high   = channel.catch_high;
        f.latch_offset = channel.latch_offset;
        f.decision_ns  = channel.decision_ns;
        return f;
    endfunction

    function automatic real trim_steps(input logic [4:0] code);
        return code[4] ? real'(code[3:0]) : -real'(code[3:0]);
    endfunction

    // X - Y - latch_offset at the LATCH edge
    function automatic real margin_of(input figures_t f, input real window_ns, input logic [4:0] code,
                                      input real p, input real n);
        real current, x;
        current = n - p * (1.0 + f.gain_error) + trim_steps(code) * f.lsb + f.trim_zero + f.offset;
        x = f.v_reset + f.xy_reset + current * window_ns * 1.0e-9 / f.c_int;
        if (x < f.catch_low)  x = f.catch_low;
        if (x > f.catch_high) x = f.catch_high;
        return x - f.v_reset - f.latch_offset;
    endfunction

    // CMP is high for a negative margin, if the latch decides while LATCH is high
    task automatic truth(input figures_t f, input real window_ns, input real latch_ns, input logic [4:0] code,
                         input real p, input real n, output bit decided, output real margin);
        margin  = margin_of(f, window_ns, code, p, n);
        decided = margin < 0.0 && latch_ns > f.decision_ns;
    endtask

    // one known answer, margin within 1%
    task automatic known_answer(input figures_t f, input real window_ns, input real latch_ns, input logic [4:0] code,
                                input real p, input real n, input bit want, input real want_margin, input string what);
        bit  decided;
        real margin, tolerance;
        truth(f, window_ns, latch_ns, code, p, n, decided, margin);
        tolerance = 0.01 * (want_margin < 0.0 ? -want_margin : want_margin);
        check(decided == want && margin > want_margin - tolerance && margin < want_margin + tolerance,
              "truth_self_test", $sformatf("%s: CMP %0d at %g V, expected %0d at %g V", what, decided, margin, want, want_margin));
    endtask

    // known answers of the truth, at round figures
    task automatic truth_self_test();
        figures_t f = new;

        f.gain_error   = 0.0;
        f.offset       = 0.0;
        f.lsb          = 6.0e-9;
        f.trim_zero    = 0.0;
        f.c_int        = 1.0e-12;
        f.v_reset      = 0.45;
        f.xy_reset     = 0.0;
        f.catch_low    = 0.3;
        f.catch_high   = 0.6;
        f.latch_offset = 0.0;
        f.decision_ns  = 1.7;

        // 10 nA moves X by 6 mV in 600 ns, and by 0.6 mV in 60 ns
        known_answer(f, 600.0, 100.0, 5'b00000, 100.0e-9, 90.0e-9, 1'b1, -6.0e-3, "P ahead by 10 nA");
        known_answer(f, 600.0, 100.0, 5'b00000, 90.0e-9, 100.0e-9, 1'b0, 6.0e-3, "N ahead by 10 nA");
        known_answer(f, 60.0, 10.0, 5'b00000, 100.0e-9, 90.0e-9, 1'b1, -0.6e-3, "60 ns window");

        // code +3 adds 18 nA to N, code -3 takes it away
        known_answer(f, 600.0, 100.0, 5'b10011, 100.0e-9, 90.0e-9, 1'b0, 4.8e-3, "code +3");
        known_answer(f, 600.0, 100.0, 5'b00011, 100.0e-9, 90.0e-9, 1'b1, -16.8e-3, "code -3");

        // gain error, offset and trim zero
        f.gain_error = 0.1;
        known_answer(f, 600.0, 100.0, 5'b00000, 100.0e-9, 105.0e-9, 1'b1, -3.0e-3, "gain error 0.1");
        f.gain_error = 0.0;
        f.offset     = 4.0e-9;
        f.trim_zero  = -1.0e-9;
        known_answer(f, 600.0, 100.0, 5'b00000, 100.0e-9, 95.0e-9, 1'b1, -1.2e-3, "offset and trim zero");
        f.offset     = 0.0;
        f.trim_zero  = 0.0;

        // reset step and latch offset move the threshold
        f.xy_reset     = 2.0e-3;
        f.latch_offset = -3.0e-3;
        known_answer(f, 600.0, 100.0, 5'b00000, 100.0e-9, 90.0e-9, 1'b1, -1.0e-3, "reset step and latch offset");
        f.xy_reset     = 0.0;
        f.latch_offset = 0.0;

        // catches bound X
        known_answer(f, 600.0, 100.0, 5'b00000, 1.0e-6, 0.0, 1'b1, -0.15, "low catch");
        known_answer(f, 600.0, 100.0, 5'b00000, 0.0, 1.0e-6, 1'b0, 0.15, "high catch");

        // a decision slower than LATCH is lost
        f.decision_ns = 12.0;
        known_answer(f, 60.0, 10.0, 5'b00000, 100.0e-9, 90.0e-9, 1'b0, -0.6e-3, "decision slower than LATCH");
    endtask

    // edge history
    // Inputs move only between CLK edges, so their value at an edge is the value that the sequencer sampled.
    int         edge_count = 0;
    realtime    last_edge_time = -1.0;
    realtime    last_reset_time = -1.0;
    logic       range_at [16];
    logic [4:0] lo_at [16];
    logic [4:0] hi_at [16];

    // conversion under way
    bit         monitoring = 1'b0;
    bit         open = 1'b0;
    bit         awaiting_first = 1'b0;
    int         release_edge = 0;
    int         conv_start, conv_rst_expected;
    bit         conv_high;
    logic [4:0] conv_code;
    real        conv_p, conv_n;
    int         conv_index, conv_mask, conv_event_edge;
    bit         conv_clean;
    int         conv_rst_fall, conv_latch_rise, conv_latch_fall;
    int         conv_rst_falls, conv_latch_rises;

    // previous conversion since the last release
    bit         history = 1'b0;
    bit         last_high;
    int         last_index, last_mask, last_event_edge;

    // outputs at the previous edge
    logic       prev_rst, prev_latch, prev_load, prev_dout, prev_valid, prev_range;
    logic [4:0] prev_trim;

    // tallies
    int decided [2] = '{0, 0};
    int guarded = 0;
    int valid_results [2] = '{0, 0};
    int events = 0;
    int ambiguous_range = 0;

    task automatic sample_outputs();
        prev_rst   = channel.rst;
        prev_latch = channel.latch;
        prev_load  = load;
        prev_dout  = dout;
        prev_valid = valid;
        prev_range = channel.range_q;
        prev_trim  = channel.trim_q;
    endtask

    function automatic string range_name(input bit high);
        return high ? "high" : "low";
    endfunction

    // currents of a conversion
    // P is drawn between 45% and 95% of the range's full scale, and N around the threshold at the registered
    // code: a quarter of the draws within 0.25 LSB of it, a quarter within 1 LSB, a quarter within 4 LSB and
    // the rest within 40 LSB.
    task automatic choose_currents(input bit high, input logic [4:0] code);
        figures_t f;
        real      window, full_scale, threshold, width, pick;
        f          = channel_figures(high);
        window     = high ? 60.0e-9 : 600.0e-9;
        full_scale = high ? 10.0e-6 : 1.0e-6;
        threshold  = (f.latch_offset - f.xy_reset) * f.c_int / window
                     - trim_steps(code) * f.lsb - f.trim_zero - f.offset;
        pick  = uniform_current();
        width = pick < 0.25 ? 0.25 : pick < 0.5 ? 1.0 : pick < 0.75 ? 4.0 : 40.0;
        col_p = full_scale * (0.45 + 0.5 * uniform_current());
        col_n = col_p * (1.0 + f.gain_error) + threshold + (2.0 * uniform_current() - 1.0) * width * f.lsb;
        if (col_n < 0.0) col_n = 0.0;
        conv_p = col_p;
        conv_n = col_n;
    endtask

    // end of a conversion, judged at the start of the next
    task automatic close_conversion(input int n);
        int       tick, rst_length, integrate_length, latch_length, period;
        real      margin;
        bit       expected;
        string    which;

        tick             = conv_high ? 1 : 10;
        rst_length       = conv_rst_fall - conv_start;
        integrate_length = conv_latch_rise - conv_rst_fall;
        latch_length     = n - conv_latch_rise;
        period           = n - conv_start;
        which            = $sformatf("%s range, conversion from edge %0d", range_name(conv_high), conv_start);

        // phases
        check(conv_rst_falls == 1 && conv_latch_rises == 1, "phase_pulses",
              $sformatf("%0d RST falls and %0d LATCH rises, %s", conv_rst_falls, conv_latch_rises, which));
        check(rst_length == conv_rst_expected, "rst_length",
              $sformatf("RST %0d CLK, expected %0d, %s", rst_length, conv_rst_expected, which));
        check(integrate_length == 6 * tick, "integrate_length",
              $sformatf("integration %0d CLK, expected %0d, %s", integrate_length, 6 * tick, which));
        check(latch_length == tick, "latch_length",
              $sformatf("LATCH %0d CLK, expected %0d, %s", latch_length, tick, which));
        check(conv_latch_fall == n, "latch_end",
              $sformatf("LATCH fell at edge %0d, not with LOAD at %0d, %s", conv_latch_fall, n, which));
        check(period == conv_rst_expected + 7 * tick, "period",
              $sformatf("period %0d CLK, expected %0d, %s", period, conv_rst_expected + 7 * tick, which));

        // result
        truth(channel_figures(conv_high), 6.0 * tick * 10.0, tick * 10.0, conv_code, conv_p, conv_n, expected, margin);
        if (margin < GUARD_V && margin > -GUARD_V) begin
            guarded++;
        end else begin
            decided[conv_high]++;
            check(dout === expected, "decision",
                  $sformatf("DOUT %b, truth %b (X - Y - latch offset %g V, code %b, P %g A, N %g A), %s",
                            dout, expected, margin, conv_code, conv_p, conv_n, which));
        end

        // settling mask
        check(valid === conv_clean, "valid",
              $sformatf("VALID %b, expected %b (conversion %0d since the event at edge %0d, mask %0d), %s",
                        valid, conv_clean, conv_index, conv_event_edge, conv_mask, which));
        if (conv_clean) valid_results[conv_high]++;
        if (conv_clean && conv_mask > 0)
            check(conv_start - conv_event_edge >= MASK_CYCLES, "mask_time",
                  $sformatf("clean conversion %0d CLK after the event, %s", conv_start - conv_event_edge, which));
    endtask

    // start of a conversion: registered range and code, and the rule for its VALID
    task automatic open_conversion(input int n, input bit first);
        logic       sample_late, sample_early, registered;
        bit         slow_start, is_event;
        logic [4:0] code;

        // RANGE goes through two flip-flops. A start on the divided clock comes a delta after CLK's own
        // flip-flops have moved in zero-delay simulation, so it may see the sample one edge later.
        sample_early = range_at[(n - 2) % 16];
        sample_late  = range_at[(n - 1) % 16];
        registered   = channel.range_q;
        slow_start   = first || !last_high;
        if (slow_start) begin
            check(registered === sample_early || registered === sample_late, "range_registered",
                  $sformatf("range %b at the start at edge %0d, RANGE %b and %b two and one edges before",
                            registered, n, sample_early, sample_late));
            if (sample_early !== sample_late) ambiguous_range++;
        end else begin
            check(registered === sample_early, "range_registered",
                  $sformatf("range %b at the start at edge %0d, RANGE %b two edges before",
                            registered, n, sample_early));
        end
        conv_high = registered === 1'b1 || registered === 1'b0 ? registered : sample_early;

        code = conv_high ? hi_at[n % 16] : lo_at[n % 16];
        check(channel.trim_q === code, "trim_registered",
              $sformatf("code %b at the start at edge %0d in the %s range, TRIM_LO %b, TRIM_HI %b",
                        channel.trim_q, n, range_name(conv_high), lo_at[n % 16], hi_at[n % 16]));
        conv_code = code;

        // a range change or a release loads the mask, except a release into the low range
        is_event = first || conv_high != last_high;
        if (is_event) begin
            events++;
            conv_index      = 0;
            conv_mask       = first && !conv_high ? 0 : MASK_CYCLES;
            conv_event_edge = n;
        end else begin
            conv_index      = last_index + 1;
            conv_mask       = last_mask;
            conv_event_edge = last_event_edge;
        end
        conv_clean = conv_index >= 2 && 10 * conv_index * (conv_high ? 1 : 10) >= conv_mask;

        // The first RST in a range is stretched by the clock handover: the fast clock takes over 3 CLK
        // after a slow start, and the slow clock 18 CLK after a fast one.
        if (is_event && conv_high)       conv_rst_expected = 5;
        else if (is_event && !first)     conv_rst_expected = 38;
        else                             conv_rst_expected = conv_high ? 3 : 30;

        conv_start       = n;
        conv_rst_fall    = -1;
        conv_latch_rise  = -1;
        conv_latch_fall  = -1;
        conv_rst_falls   = 0;
        conv_latch_rises = 0;
        open             = 1'b1;
        history          = 1'b1;
        last_high        = conv_high;
        last_index       = conv_index;
        last_mask        = conv_mask;
        last_event_edge  = conv_event_edge;

        choose_currents(conv_high, conv_code);
    endtask

    // every CLK edge, judged 1 ps after it
    task automatic monitor_edge();
        int  n, since;
        bit  start, first, changed, overrun;

        n     = edge_count;
        since = n - release_edge;

        if (rst_n !== 1'b1) begin
            check(channel.rst === 1'b1 && load === 1'b1 && channel.latch === 1'b0 && dout === 1'b0 && valid === 1'b0
                  && channel.range_q === 1'b0 && channel.trim_q === 5'd0, "reset_hold",
                  $sformatf("RST %b LOAD %b LATCH %b DOUT %b VALID %b range %b code %b while RST_N is low",
                            channel.rst, load, channel.latch, dout, valid, channel.range_q, channel.trim_q));
            sample_outputs();
            return;
        end

        check(load === channel.rst, "load_is_rst", $sformatf("LOAD %b, RST %b", load, channel.rst));

        // the first start after a release comes at the third edge, with RST already high
        first = awaiting_first && since == 3;
        start = first || (!awaiting_first && prev_load === 1'b0 && load === 1'b1);
        if (awaiting_first && prev_load === 1'b0 && load === 1'b1)
            check(1'b0, "load_before_first_start", $sformatf("LOAD rose at edge %0d after the release", since));

        // phase edges of the conversion under way
        if (open) begin
            if (prev_rst === 1'b1 && channel.rst === 1'b0) begin
                conv_rst_falls++;
                conv_rst_fall = n;
            end
            if (prev_latch === 1'b0 && channel.latch === 1'b1) begin
                conv_latch_rises++;
                conv_latch_rise = n;
            end
            if (prev_latch === 1'b1 && channel.latch === 1'b0) conv_latch_fall = n;
        end else if (channel.rst !== prev_rst || channel.latch !== prev_latch) begin
            check(1'b0, "phase_without_conversion",
                  $sformatf("RST %b LATCH %b at edge %0d after the release, before the first start",
                            channel.rst, channel.latch, since));
        end

        // results and registers move only at a start
        changed = dout !== prev_dout || valid !== prev_valid
                  || channel.range_q !== prev_range || channel.trim_q !== prev_trim;
        check(!changed || start, "change_between_starts",
                  $sformatf("DOUT %b->%b VALID %b->%b range %b->%b code %b->%b at edge %0d, no start", prev_dout, dout,
                            prev_valid, valid, prev_range, channel.range_q, prev_trim, channel.trim_q, n));

        if (start) begin
            if (open) begin
                close_conversion(n);
            end else if (first) begin
                check(dout === 1'b0 && valid === 1'b0, "first_start_result",
                      $sformatf("DOUT %b VALID %b at the first start after the release", dout, valid));
            end else begin
                check(1'b0, "start_without_conversion",
                      $sformatf("LOAD rose at edge %0d with no conversion under way", n));
            end
            awaiting_first = 1'b0;
            open_conversion(n, first);
        end

        // a conversion that never ends is judged once
        overrun = open && n - conv_start > (conv_high ? 20 : 150);
        if (overrun) begin
            check(1'b0, "conversion_overrun",
                  $sformatf("no start %0d CLK after the one at edge %0d", n - conv_start, conv_start));
            open = 1'b0;
            history = 1'b0;
        end
        if (awaiting_first && since > 3) begin
            check(1'b0, "release", "no first start after the release");
            awaiting_first = 1'b0;
        end

        sample_outputs();
    endtask

    always @(posedge clk) begin
        edge_count++;
        last_edge_time = $realtime;
        range_at[edge_count % 16] = range_in;
        lo_at[edge_count % 16] = trim_lo;
        hi_at[edge_count % 16] = trim_hi;
        #0.001;
        if (monitoring) monitor_edge();
    end

    // outputs move only at a CLK rising edge, or at once when RST_N falls
    always @(load, dout, valid, channel.rst, channel.latch, channel.range_q, channel.trim_q)
        if (monitoring && $realtime != last_edge_time && $realtime != last_reset_time)
            check(1'b0, "change_off_edge",
                  $sformatf("LOAD %b DOUT %b VALID %b RST %b LATCH %b range %b code %b between CLK edges",
                            load, dout, valid, channel.rst, channel.latch, channel.range_q, channel.trim_q));

    // asynchronous reset and release
    always @(negedge rst_n) begin
        last_reset_time = $realtime;
        open = 1'b0;
        history = 1'b0;
        awaiting_first = 1'b0;
        #0.001;
        check(channel.rst === 1'b1 && load === 1'b1 && channel.latch === 1'b0 && dout === 1'b0 && valid === 1'b0
              && channel.range_q === 1'b0 && channel.trim_q === 5'd0, "reset_assert",
              $sformatf("RST %b LOAD %b LATCH %b DOUT %b VALID %b range %b code %b 1 ps after RST_N fell",
                        channel.rst, load, channel.latch, dout, valid, channel.range_q, channel.trim_q));
        sample_outputs();
    end

    always @(posedge rst_n) begin
        release_edge = edge_count;
        awaiting_first = 1'b1;
    end

    // trim pins
    // New codes land at random 2, 4, 6 or 8 ns after a CLK edge in every phase. The two codes differ, so a
    // code taken from the wrong range is seen.
    bit trims_running = 1'b0;

    initial begin
        wait (trims_running);
        forever begin
            repeat (1 + $rtoi(uniform_trim() * 30.0)) @(posedge clk);
            #(2.0 * (1 + $rtoi(uniform_trim() * 4.0)));
            trim_lo = 5'($rtoi(uniform_trim() * 32.0));
            trim_hi = 5'($rtoi(uniform_trim() * 32.0));
            if (trim_hi == trim_lo) trim_hi = ~trim_lo;
        end
    end

    // stimulus helpers
    task automatic release_reset(input bit high);
        range_in = high;
        @(posedge clk);
        #3 rst_n = 1'b1;
    endtask

    task automatic assert_reset(input real after_edge);
        #(after_edge) rst_n = 1'b0;
        repeat (4) @(posedge clk);
    endtask

    task automatic wait_starts(input int count);
        repeat (count) @(posedge load);
    endtask

    // RANGE changes `offset` CLK after a LOAD rise, 2 ns after the edge
    task automatic change_range(input bit target, input int offset);
        @(posedge load);
        repeat (offset) @(posedge clk);
        #2 range_in = target;
    endtask

    // a RANGE pulse of `width` CLK, starting `offset` CLK after a LOAD rise
    task automatic pulse_range(input int offset, input int width);
        @(posedge load);
        repeat (offset) @(posedge clk);
        #2 range_in = ~range_in;
        repeat (width) @(posedge clk);
        #2 range_in = ~range_in;
    endtask

    // up to the edge at which the registered range becomes `target`
    task automatic wait_registered(input bit target);
        int count = 0;
        @(posedge clk);
        #0.002;
        while (channel.range_q !== target && count < 300) begin
            @(posedge clk);
            #0.002;
            count++;
        end
        check(channel.range_q === target, "range_change",
              $sformatf("range not %b 300 CLK after RANGE changed", target));
    endtask

    // one RST_N assertion: release into `high`, reach the phase, assert `after_edge` ns past a CLK edge
    // kind 0: `offset` edges after the release; 1: `offset` edges after the first LOAD rise;
    // 2: `offset` edges after the start that registers a change to the other range
    task automatic reset_trial(input bit high, input int kind, input int offset, input real after_edge);
        release_reset(high);
        if (kind == 1) @(posedge load);
        if (kind == 2) begin
            @(posedge load);
            #2 range_in = ~high;
            wait_registered(~high);
        end
        repeat (offset) @(posedge clk);
        assert_reset(after_edge);
    endtask

    int offsets_low [] = '{0, 1, 2, 13, 29, 30, 31, 47, 66, 89, 90, 95, 96, 97, 98, 99};

    initial begin
        truth_self_test();

        // the first reset, from the outputs' start
        #1 rst_n = 1'b0;
        $display("model: X - Y after RST %g V, latch offset %g V, offsets %g and %g A, DAC zero %g and %g A",
                 channel.xy_reset, channel.latch_offset, channel.offset_low, channel.offset_high,
                 channel.trim_zero_low, channel.trim_zero_high);
        #0.002 sample_outputs();
        monitoring = 1'b1;
        trims_running = 1'b1;
        repeat (20) @(posedge clk);

        // low range, from a release until the decisions are in
        release_reset(1'b0);
        wait_starts(DECISIONS + 10);

        // range changes at offsets across a conversion, each left until VALID has returned
        foreach (offsets_low[index]) begin
            change_range(1'b1, offsets_low[index]);
            wait_starts(24);
            change_range(1'b0, index % 10);
            wait_starts(5);
        end

        // changes within the mask: back to low in the sixth high conversion, back to high in the second low one
        change_range(1'b1, 40);
        wait_starts(5);
        change_range(1'b0, 3);
        wait_starts(1);
        change_range(1'b1, 50);
        wait_starts(24);

        // RANGE pulses of 1 CLK in a high conversion: in the middle, one edge before a start (too late) and
        // two edges before (registered)
        pulse_range(4, 1);
        wait_starts(2);
        pulse_range(8, 1);
        wait_starts(2);
        pulse_range(7, 1);
        wait_starts(5);

        // in a low conversion: 2 CLK in the middle, 1 CLK at the start (too late), 2 CLK just before a start
        // (registered)
        pulse_range(40, 2);
        wait_starts(2);
        pulse_range(99, 1);
        wait_starts(2);
        pulse_range(97, 2);
        wait_starts(5);

        // RST_N asserted at every CLK of a conversion, in either half of the CLK period
        assert_reset(2.0);
        for (int half = 0; half < 2; half++) begin
            for (int offset = 0; offset < 100; offset++) reset_trial(1'b0, 1, offset, 2.0 + 5.0 * half);
            for (int offset = 0; offset < 10; offset++)  reset_trial(1'b1, 1, offset, 2.0 + 5.0 * half);
            for (int offset = 0; offset < 104; offset++) reset_trial(1'b0, 0, offset, 2.0 + 5.0 * half);
            for (int offset = 0; offset < 16; offset++)  reset_trial(1'b1, 0, offset, 2.0 + 5.0 * half);
            for (int offset = 0; offset < 13; offset++)  reset_trial(1'b0, 2, offset, 2.0 + 5.0 * half);
            for (int offset = 0; offset < 109; offset++) reset_trial(1'b1, 2, offset, 2.0 + 5.0 * half);
        end

        // high range, from a release until the decisions are in
        release_reset(1'b1);
        wait_starts(DECISIONS + 30);

        // enough of each kind judged
        check(decided[0] >= DECISIONS && decided[1] >= DECISIONS, "decision_count",
              $sformatf("%0d decisions judged in the low range, %0d in the high range", decided[0], decided[1]));
        check(guarded * 50 <= decided[0] + decided[1], "guard_share",
              $sformatf("%0d conversions within the guard band, %0d judged", guarded, decided[0] + decided[1]));
        check(valid_results[0] >= 100 && valid_results[1] >= 100, "valid_count",
              $sformatf("%0d valid results in the low range, %0d in the high range",
                        valid_results[0], valid_results[1]));

        $display("decisions_low = %0d", decided[0]);
        $display("decisions_high = %0d", decided[1]);
        $display("guarded = %0d", guarded);
        $display("events = %0d", events);
        $display("range_either_edge = %0d", ambiguous_range);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("logic_bench done");
        $finish;
    end

    // a hung run is a failure, never a figure
    initial begin
        #5.0e6;
        $display("logic_bench timed out");
        $fatal(1);
    end

endmodule
