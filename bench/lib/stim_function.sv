// Function bench: both ranges from the low one, a range change each way, a trim search in each range
module stim_function (
    input  logic [12:0] inputs,
    output logic [31:0] outputs_a,
    output logic [31:0] outputs_b,
    output logic [24:0] outputs_c
);
    import stim_pkg::*;

    stim_runner #(
        .STEPS({TRIM_SEARCH, SIX_CASES, OVERLOAD_CASES,
                RANGE_HIGH, TRIM_SEARCH, SIX_CASES, OVERLOAD_CASES,
                RANGE_LOW, TWO_CASES}),
        .START_LOW(1'b1),
        .SHOW_DECISIONS(1'b1)
    ) runner (.*);
endmodule
