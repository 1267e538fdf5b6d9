// Offset bench: the trim search, then the threshold search
module stim_offset (
    input  logic [12:0] inputs,
    output logic [31:0] outputs_a,
    output logic [31:0] outputs_b,
    output logic [24:0] outputs_c
);
    import stim_pkg::*;

    // The decks select each step for a transient of its own, the trim search at 27 C and 1.8 V.
    // Run in one transient, the threshold search would make its first decision with the trim search's last
    // candidate code.
    stim_runner #(.STEPS({TRIM_SEARCH, THRESHOLD_SEARCH})) runner (.*);
endmodule
