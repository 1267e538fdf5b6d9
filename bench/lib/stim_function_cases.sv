// Case lists of the function bench: six 3% cases over the common-mode range, inputs of twice full scale,
// and two 3% cases at mid-scale
package stim_function_cases;
    import stim_pkg::*;

    localparam int SIX_LENGTH      = 12;
    localparam int OVERLOAD_LENGTH = 4;
    localparam int TWO_LENGTH      = 4;

    // a 3% case after a full-scale conversion of the opposite sign
    function automatic entry_t after_opposite(input int common, input bit positive, input bit second);
        if (!second)
            return positive ? judged(BOTTOM, FULL) : judged(FULL, BOTTOM);
        return positive ? judged(common + HALF_CASE, common - HALF_CASE)
                        : judged(common - HALF_CASE, common + HALF_CASE);
    endfunction

    // bottom, middle and top common mode, +3% then -3%
    function automatic entry_t six(input int index);
        int pair, common;
        pair   = index / 2;
        common = pair < 2 ? BOTTOM + HALF_CASE : pair < 4 ? MID : FULL - HALF_CASE;
        return after_opposite(common, pair % 2 == 0, index % 2 == 1);
    endfunction

    // twice full scale on one column, then a 3% case of the other sign
    function automatic entry_t overload(input int index);
        case (index)
            0:       return judged(0, OVER);
            1:       return judged(MID + HALF_CASE, MID - HALF_CASE);
            2:       return judged(OVER, 0);
            default: return judged(MID - HALF_CASE, MID + HALF_CASE);
        endcase
    endfunction

    // +3% then -3% at mid-scale
    function automatic entry_t two(input int index);
        return after_opposite(MID, index < 2, index % 2 == 1);
    endfunction
endpackage
