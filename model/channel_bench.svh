// The channel model with its 100 MHz clock, and conversions and searches on it, included in a testbench
// module. code_amps is the current of one column code.

localparam int MID = 2040;

logic       clk = 1'b0;
logic       rst_n = 1'b0;
logic       range_in = 1'b0;
logic [4:0] trim_lo = 5'b10000;
logic [4:0] trim_hi = 5'b10000;
real        col_p = MID * 0.25e-9;
real        col_n = MID * 0.25e-9;
real        code_amps = 0.25e-9;
logic       dout, valid, load;

boas_channel channel (
    .clk     (clk),
    .rst_n   (rst_n),
    .range_in(range_in),
    .trim_lo (trim_lo),
    .trim_hi (trim_hi),
    .col_p   (col_p),
    .col_n   (col_n),
    .dout    (dout),
    .valid   (valid),
    .load    (load)
);

always #5 clk = ~clk;

// Currents set at one LOAD edge belong to the conversion that starts there, whose result is read at the
// next edge.
task automatic convert(input int code_p, input int code_n, output logic decided_p, output logic was_valid);
    @(posedge load);
    col_p = code_p * code_amps;
    col_n = code_n * code_amps;
    @(posedge load);
    #1;
    decided_p = dout;
    was_valid = valid;
endtask

function automatic logic [4:0] trim_pins(input int code);
    return code >= 0 ? {1'b1, 4'(code)} : {1'b0, 4'(-code)};
endfunction

// lowest I_P - I_N pair, in steps of two codes, that decides I_P; invalid conversions count as errors
task automatic threshold_search(output real threshold_amps, inout int errors);
    int   low = -512, high = 511, pair;
    logic decided_p, was_valid;
    while (low < high) begin
        pair = (low + high) >>> 1;
        convert(MID + pair, MID - pair, decided_p, was_valid);
        if (!was_valid) errors++;
        if (decided_p) high = pair;
        else           low = pair + 1;
    end
    threshold_amps = 2.0 * low * code_amps;
endtask

// power-up trim search with I_N six codes above mid-scale and I_P six below, as in the transistor benches
task automatic trim_search(input logic high_range, output int code, inout int errors);
    int   low = -15, high = 15, candidate;
    logic decided_p, was_valid;
    while (low < high) begin
        candidate = (low + high) >>> 1;
        if (high_range) trim_hi = trim_pins(candidate);
        else            trim_lo = trim_pins(candidate);
        convert(MID - 6, MID + 6, decided_p, was_valid);
        if (!was_valid) errors++;
        if (decided_p) low = candidate + 1;
        else           high = candidate;
    end
    code = low;
    if (high_range) trim_hi = trim_pins(code);
    else            trim_lo = trim_pins(code);
endtask

// wait for the first valid conversion, at most a given number of conversions
task automatic settle(input int limit, inout int errors);
    logic decided_p, was_valid = 1'b0;
    for (int count = 0; count < limit && !was_valid; count++)
        convert(MID, MID, decided_p, was_valid);
    if (!was_valid) errors++;
endtask
