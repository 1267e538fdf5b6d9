// Trim search: a bisection of the trim code from -15 to +15 in the present range
// I_P is SPLIT codes below mid-scale and I_N as many above, so the code it ends on leaves the offset within
// 3.1 nA of 6.1 nA (low) and 37 nA of 67 nA (high).
package stim_trim_search;
    import stim_pkg::*;

    localparam int SPLIT = 6;

    // the code lies between low and high
    typedef struct packed {
        int low;
        int high;
    } state_t;

    function automatic state_t start();
        state_t s;
        s.low  = -15;
        s.high = 15;
        return s;
    endfunction

    function automatic logic running(input state_t s);
        return s.low < s.high;
    endfunction

    function automatic int candidate(input state_t s);
        return (s.low + s.high) >>> 1;
    endfunction

    // the code on the pins: the candidate while the search runs, then the one found
    function automatic int code(input state_t s);
        return running(s) ? candidate(s) : s.low;
    endfunction

    // DOUT high: I_P still wins, so the code must rise
    function automatic state_t decide(input state_t s, input logic dout);
        if (dout) s.low  = candidate(s) + 1;
        else      s.high = candidate(s);
        return s;
    endfunction

    function automatic entry_t columns();
        return currents(MID - SPLIT, MID + SPLIT);
    endfunction
endpackage
