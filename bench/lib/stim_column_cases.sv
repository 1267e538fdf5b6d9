// Column cases: every full-scale step on each column, and equal inputs at the bottom, middle and top after
// a full-scale conversion of each sign, none of them judged
package stim_column_cases;
    import stim_pkg::*;

    localparam int LENGTH = 12;

    function automatic entry_t entry(input int index);
        int common;
        if (index % 2 == 0)
            return index % 4 == 0 ? currents(FULL, BOTTOM) : currents(BOTTOM, FULL);
        common = index < 4 ? MID : index < 8 ? BOTTOM : FULL;
        return currents(common, common);
    endfunction
endpackage
