// Threshold search: a bisection of t from -512 to +511 with I_P = MID + t and I_N = MID - t
// It ends on the smallest t that the channel decides as I_P > I_N, so the offset is -2 t codes.
package stim_threshold_search;
    import stim_pkg::*;

    // t lies between low and high
    typedef struct packed {
        int low;
        int high;
    } state_t;

    function automatic state_t start();
        state_t s;
        s.low  = -512;
        s.high = 511;
        return s;
    endfunction

    function automatic logic running(input state_t s);
        return s.low < s.high;
    endfunction

    function automatic int candidate(input state_t s);
        return (s.low + s.high) >>> 1;
    endfunction

    function automatic int threshold(input state_t s);
        return s.low;
    endfunction

    function automatic state_t decide(input state_t s, input logic dout);
        if (dout) s.high = candidate(s);
        else      s.low  = candidate(s) + 1;
        return s;
    endfunction

    function automatic entry_t columns(input int t);
        return currents(MID + t, MID - t);
    endfunction
endpackage
