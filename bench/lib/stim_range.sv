// Reset release and the range pin of the channel
// A range goal set at a LOAD edge is seen at the next CLK edge, so the pin moves RANGE_EDGE_CYCLES CLK edges
// after that LOAD edge, or at once while at_once is high.
module stim_range #(
    parameter int RESET_CYCLES      = 20,
    parameter int RANGE_EDGE_CYCLES = 37
) (
    input  logic clk,
    input  logic goal,
    input  logic at_once,
    output logic rst_n,
    output logic range_pin
);
    logic [31:0] cycles = '0;
    logic [7:0]  count = '0;

    initial begin
        rst_n     = 1'b0;
        range_pin = 1'b0;
    end

    always @(posedge clk) begin
        cycles <= cycles + 1;
        if (cycles == 32'(RESET_CYCLES - 1))
            rst_n <= 1'b1;
        if (goal == range_pin) begin
            count <= '0;
        end else if (at_once || count == 8'(RANGE_EDGE_CYCLES - 1)) begin
            range_pin <= goal;
            count     <= '0;
        end else begin
            count <= count + 1;
        end
    end
endmodule
