// Activity of the routed sequencer in one range, dumped for the power report
`timescale 1ns / 1ps

module power_tb;
    localparam realtime WINDOW = 10000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range_in = 1'b0;
    logic [4:0] trim_lo = 5'h13;
    logic [4:0] trim_hi = 5'h0a;
    logic       cmp = 1'b0;
    wire        rst, latch, range_q, dout, valid, load;
    wire [4:0]  trim_q;

    boas_seq dut (
        .clk(clk), .rst_n(rst_n), .range_in(range_in), .trim_lo(trim_lo), .trim_hi(trim_hi), .cmp(cmp),
        .rst(rst), .latch(latch), .range_q(range_q), .trim_q(trim_q), .dout(dout), .valid(valid), .load(load)
    );

    always #5 clk = ~clk;

    // decisions from a fixed-seed LFSR, settling 3 ns after the strobe as the core's latch does
    logic [15:0] lfsr = 16'hace1;

    always @(posedge latch) begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        #3 cmp = lfsr[0];
    end

    string vcd;
    int    high;

    initial begin
        if (!$value$plusargs("range=%d", high) || !$value$plusargs("vcd=%s", vcd)) begin
            $display("ERROR: give +range=0|1 and +vcd=FILE");
            $fatal(1);
        end
        range_in = high[0];

        #52 rst_n = 1'b1;

        // steady state: past the settling mask and two more conversions
        fork
            @(posedge valid);
            #20000 begin
                $display("ERROR: VALID never rose");
                $fatal(1);
            end
        join_any
        disable fork;
        repeat (2) @(posedge load);

        // The dump starts between edges, and Icarus stamps the time of $finish last, so it spans WINDOW.
        #2.5;
        $dumpfile(vcd);
        $dumpvars(2, dut);
        #(WINDOW) $display("window %0.1f ns, range %0d, valid %b", WINDOW, high, valid);
        $finish;
    end
endmodule
