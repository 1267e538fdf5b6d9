// Settling watchdog: after a reset release or a range change, VALID must be seen low and then high within
// the settling mask plus three conversions of the new range
package stim_watchdog;

    typedef struct packed {
        logic awaiting;
        logic seen_low;
        logic expired;
        int   count;
        int   limit;
    } state_t;

    function automatic int period_cycles(input logic high_range);
        return high_range ? 10 : 100;
    endfunction

    function automatic state_t arm(input logic high_range, input int mask_cycles);
        state_t w;
        w.awaiting = 1'b1;
        w.seen_low = 1'b0;
        w.expired  = 1'b0;
        w.count    = 0;
        w.limit    = (mask_cycles + period_cycles(high_range) - 1) / period_cycles(high_range) + 3;
        return w;
    endfunction

    // one conversion result; expired marks the conversion at which the limit ran out
    function automatic state_t watch(input state_t w, input logic known, input logic valid);
        w.expired = 1'b0;
        if (!w.awaiting) return w;
        if (known && !valid) w.seen_low = 1'b1;
        if (known && valid && w.seen_low) begin
            w.awaiting = 1'b0;
        end else begin
            w.count = w.count + 1;
            if (w.count > w.limit) begin
                w.expired  = 1'b1;
                w.awaiting = 1'b0;
            end
        end
        return w;
    endfunction
endpackage
