// Sign cases: ten common-mode levels from the bottom to the top of the range, +3% and -3% of full scale at
// each, and every case once after a full-scale conversion of each sign
package stim_sign_cases;
    import stim_pkg::*;

    localparam int LENGTH = 80;

    // from 140 to 3940 in equal steps, rounded to whole codes
    function automatic int level(input int number);
        return 140 + (3800 * number + 4) / 9;
    endfunction

    // per level: +3% after FS+, +3% after FS-, -3% after FS+, -3% after FS-
    function automatic entry_t entry(input int index);
        int  common, pair;
        bit  positive, after_plus;
        common     = level(index / 8);
        pair       = (index % 8) / 2;
        positive   = pair < 2;
        after_plus = pair % 2 == 0;
        if (index % 2 == 0)
            return after_plus ? judged(FULL, BOTTOM) : judged(BOTTOM, FULL);
        return positive ? judged(common + HALF_CASE, common - HALF_CASE)
                        : judged(common - HALF_CASE, common + HALF_CASE);
    endfunction
endpackage
