// Power cases: twelve conversions at mid-scale, none of them judged
package stim_power_cases;
    import stim_pkg::*;

    localparam int LENGTH = 12;

    function automatic entry_t entry(input int index);
        return currents(MID, MID);
    endfunction
endpackage
