// Codes, conversions and step names shared by the stimulus parts
package stim_pkg;

    // current codes, 0.25 nA (low range) or 2.5 nA (high range) each
    // A 3% case is 120 codes apart, split across the two columns.
    localparam int FULL      = 4000;
    localparam int BOTTOM    = 80;
    localparam int MID       = 2040;
    localparam int HALF_CASE = 60;
    localparam int OVER      = 8000;

    // steps that a bench can run
    typedef enum logic [3:0] {
        TRIM_SEARCH      = 4'd1,
        THRESHOLD_SEARCH = 4'd2,
        SIGN_CASES       = 4'd3,
        SIX_CASES        = 4'd4,
        OVERLOAD_CASES   = 4'd5,
        TWO_CASES        = 4'd6,
        COLUMN_CASES     = 4'd7,
        POWER_CASES      = 4'd8,
        RANGE_LOW        = 4'd9,
        RANGE_HIGH       = 4'd10,
        RUN_CASES        = 4'd11,
        POWER_UP_CASES   = 4'd12
    } step_t;

    // one conversion: the column currents and, for a judged case, the decision it must give
    // A case judged from the first valid decision is not an error if it ends with VALID low while the settling
    // watchdog still waits for VALID; the watchdog counts a VALID that never comes.
    typedef struct packed {
        logic [15:0] p;
        logic [15:0] n;
        logic        expect_p;
        logic        judged;
        logic        sign_case;
        logic        from_first_valid;
    } entry_t;

    function automatic entry_t currents(input int p, input int n);
        entry_t e;
        e.p                = 16'(p);
        e.n                = 16'(n);
        e.expect_p         = 1'b0;
        e.judged           = 1'b0;
        e.sign_case        = 1'b0;
        e.from_first_valid = 1'b0;
        return e;
    endfunction

    // a judged case, counted as a sign case when it is no more than 3% of full scale
    function automatic entry_t judged(input int p, input int n);
        entry_t e;
        e           = currents(p, n);
        e.expect_p  = p > n;
        e.judged    = 1'b1;
        e.sign_case = (p > n ? p - n : n - p) <= 2 * HALF_CASE;
        return e;
    endfunction

    // a judged case of a list that starts before the first valid decision
    function automatic entry_t judged_from_first_valid(input int p, input int n);
        entry_t e;
        e                  = judged(p, n);
        e.from_first_valid = 1'b1;
        return e;
    endfunction

    // trim pins are sign and magnitude, the sign set for d >= 0 (adds to COLN)
    function automatic logic [4:0] trim_pins(input int d);
        return d >= 0 ? {1'b1, 4'(d)} : {1'b0, 4'(-d)};
    endfunction

    function automatic logic [4:0] trim_value(input logic [4:0] pins);
        return pins[4] ? {1'b0, pins[3:0]} : -{1'b0, pins[3:0]};
    endfunction

endpackage
