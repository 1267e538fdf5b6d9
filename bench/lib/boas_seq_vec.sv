// boas_seq with one input and one output vector, for d_cosim
module boas_seq_vec (
    input  logic [13:0] inputs,
    output logic [10:0] outputs
);
    logic       clk, rst_n, range_in, cmp;
    logic [4:0] trim_lo, trim_hi;
    logic       rst, latch, range_q, dout, valid, load;
    logic [4:0] trim_q;

    assign {clk, rst_n, range_in, trim_lo, trim_hi, cmp} = inputs;

    boas_seq seq (.*);

    // The d_cosim shim keeps its last outputs in static memory, which outlives the instance when a deck runs
    // a second transient. Holding every output low until the first CLK edge clears that memory, so no output
    // that starts high is lost.
    logic running = 1'b0;

    always_ff @(posedge clk) running <= 1'b1;

    assign outputs = running ? {rst, latch, range_q, trim_q, dout, valid, load} : '0;
endmodule
