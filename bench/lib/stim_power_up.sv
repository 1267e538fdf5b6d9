// Power-up bench: RST_N low for the power-up time, then the trim search, or the power-up cases judged from the
// first valid decision
module stim_power_up (
    input  logic [12:0] inputs,
    output logic [31:0] outputs_a,
    output logic [31:0] outputs_b,
    output logic [24:0] outputs_c
);
    import stim_pkg::*;

    // RST_N rises at the CLK rising edge HOLD_CYCLES of the transient, which starts with the supplies' ramps: at
    // 20.025 us, so 20.005 us after 20 ns ramps end, the power-up time that the datasheet states (Timing)
    localparam int HOLD_CYCLES = 2003;

    // The decks select each step for a transient of its own, the trim search at 27 C and 1.8 V.
    stim_runner #(.STEPS({TRIM_SEARCH, POWER_UP_CASES}), .SHOW_DECISIONS(1'b1), .RESET_CYCLES(HOLD_CYCLES))
        runner (.*);
endmodule
