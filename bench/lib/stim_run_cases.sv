// Run cases: a long run of full-scale conversions of one sign, then 3% cases at the top, bottom and middle of
// the range with the run's own sign first at each, and the same again with the other sign
package stim_run_cases;
    import stim_pkg::*;

    localparam int RUN_LENGTH  = 200;
    localparam int CASE_COUNT  = 6;
    localparam int HALF_LENGTH = RUN_LENGTH + CASE_COUNT;
    localparam int LENGTH      = 2 * HALF_LENGTH;

    // lower code of each 3% pair, top, bottom and middle
    function automatic int pair_low(input int level);
        case (level)
            0:       return FULL - 2 * HALF_CASE;
            1:       return BOTTOM;
            default: return FULL / 2 - HALF_CASE;
        endcase
    endfunction

    // I_N larger in the first half, I_P larger in the second
    function automatic entry_t entry(input int index);
        int position, low, high;
        bit p_larger, own_sign;
        p_larger = index >= HALF_LENGTH;
        position = index % HALF_LENGTH;
        if (position < RUN_LENGTH)
            return p_larger ? judged(FULL, BOTTOM) : judged(BOTTOM, FULL);
        low      = pair_low((position - RUN_LENGTH) / 2);
        high     = low + 2 * HALF_CASE;
        own_sign = (position - RUN_LENGTH) % 2 == 0;
        return p_larger == own_sign ? judged(high, low) : judged(low, high);
    endfunction
endpackage
