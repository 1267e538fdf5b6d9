// Power-up cases: 3% cases at the run cases' top, bottom and middle levels, I_N larger first at each, four
// times over. The runner applies the first case from the second conversion after the reset release until the
// first valid decision, and judges every case from that decision on. The first conversion after the release
// carries the mid-scale currents of the hold, and the sequencer never marks it valid.
package stim_power_up_cases;
    import stim_pkg::*;

    localparam int ROUNDS = 4;
    localparam int LENGTH = ROUNDS * 6;

    function automatic entry_t entry(input int index);
        int low;
        low = stim_run_cases::pair_low((index / 2) % 3);
        return index % 2 == 0 ? judged_from_first_valid(low, low + 2 * HALF_CASE)
                              : judged_from_first_valid(low + 2 * HALF_CASE, low);
    endfunction
endpackage
