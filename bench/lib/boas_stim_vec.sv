// boas_stim with one input vector for d_cosim
// The outputs are 89 bits, more than the 32 that the d_cosim shim handles in one port, so they leave in three
// vectors of 24 to 32 bits. Verilator lists ports of one C type in declaration order, and the cosim build
// checks that order in the generated port list.
module boas_stim_vec (
    input  logic [12:0] inputs,
    output logic [31:0] outputs_a,
    output logic [31:0] outputs_b,
    output logic [24:0] outputs_c
);
    logic        clk, load, dout, valid, rsel;
    logic [2:0]  mode;
    logic [4:0]  preset;
    logic        rst_n, range_pin, scale_high, res_done;
    logic [4:0]  trim_lo, trim_hi, res_trim;
    logic [15:0] code_p, code_n;
    logic [9:0]  res_err, res_nconv, res_thr;
    logic [7:0]  res_cases;

    assign {clk, load, dout, valid, mode, rsel, preset} = inputs;

    boas_stim stim (.*);

    assign outputs_a = {code_p, code_n};
    assign outputs_b = {rst_n, range_pin, trim_lo, trim_hi, scale_high, res_done, res_err, res_cases};
    assign outputs_c = {res_thr, res_trim, res_nconv};
endmodule
