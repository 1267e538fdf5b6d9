// Run bench: the trim search, then the run cases
module stim_run (
    input  logic [12:0] inputs,
    output logic [31:0] outputs_a,
    output logic [31:0] outputs_b,
    output logic [24:0] outputs_c
);
    import stim_pkg::*;

    // The decks select each step for a transient of its own, the trim search at 27 C and 1.8 V.
    stim_runner #(.STEPS({TRIM_SEARCH, RUN_CASES}), .SHOW_DECISIONS(1'b1)) runner (.*);
endmodule
