// Power bench: the power cases with the trim code held on the preset pins
module stim_power (
    input  logic [12:0] inputs,
    output logic [31:0] outputs_a,
    output logic [31:0] outputs_b,
    output logic [24:0] outputs_c
);
    import stim_pkg::*;

    stim_runner #(.STEPS(POWER_CASES)) runner (.*);
endmodule
