// Real-number model of the BOAS channel around its own sequencer. While RST is low, the capacitor on X
// integrates I_N - I_P*(1 + gain error) plus the trim DAC's current and the front end's offset, and the
// catches bound its voltage. At the rising edge of LATCH the latch compares X with the hold capacitor Y
// and drives CMP after its decision time, so a decision that takes longer than LATCH is high is lost.
`timescale 1ns / 1ps

module boas_channel (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range_in,
    input  logic [4:0] trim_lo,
    input  logic [4:0] trim_hi,
    input  real        col_p,
    input  real        col_n,
    output logic       dout,
    output logic       valid,
    output logic       load
);

    // block figures
    // Each is replaced by a plusarg of the same name. The defaults are the figures that the bench
    // model gave at tt, with the mirror, integrator and latch extracted.
    real gain_error_low  = -5.04e-4;   // mirror gain error
    real gain_error_high = -1.332e-3;
    real offset_low      = 0.163e-9;   // front end's own current into X, A
    real offset_high     = 1.59e-9;
    real lsb_low         = 6.070e-9;   // trim DAC step, A
    real lsb_high        = 66.33e-9;
    real trim_zero_low   = 0.0;        // trim DAC current at code 0, A
    real trim_zero_high  = 0.0;
    real c_int           = 1.436e-12;  // capacitance on X, F
    real v_reset         = 0.4517;     // VRST
    real xy_reset        = 22e-6;      // X - Y at the end of RST
    real catch_low       = 0.323;      // lowest X that the low catch holds
    real catch_high      = 0.625;      // highest X that the high catch lets through
    real latch_offset    = -0.122e-3;  // X - Y at which CMP changes
    real decision_ns     = 2.33;       // LATCH to CMP at 1 mV

    initial begin
        void'($value$plusargs("gain_error_low=%f", gain_error_low));
        void'($value$plusargs("gain_error_high=%f", gain_error_high));
        void'($value$plusargs("offset_low=%f", offset_low));
        void'($value$plusargs("offset_high=%f", offset_high));
        void'($value$plusargs("lsb_low=%f", lsb_low));
        void'($value$plusargs("lsb_high=%f", lsb_high));
        void'($value$plusargs("trim_zero_low=%f", trim_zero_low));
        void'($value$plusargs("trim_zero_high=%f", trim_zero_high));
        void'($value$plusargs("c_int=%f", c_int));
        void'($value$plusargs("v_reset=%f", v_reset));
        void'($value$plusargs("xy_reset=%f", xy_reset));
        void'($value$plusargs("catch_low=%f", catch_low));
        void'($value$plusargs("catch_high=%f", catch_high));
        void'($value$plusargs("latch_offset=%f", latch_offset));
        void'($value$plusargs("decision_ns=%f", decision_ns));
    end

    // sequencer
    logic       rst, latch, cmp, range_q;
    logic [4:0] trim_q;

    boas_seq sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .range_in(range_in),
        .trim_lo (trim_lo),
        .trim_hi (trim_hi),
        .cmp     (cmp),
        .rst     (rst),
        .latch   (latch),
        .range_q (range_q),
        .trim_q  (trim_q),
        .dout    (dout),
        .valid   (valid),
        .load    (load)
    );

    // front end and trim DAC
    // The DAC's sign pin high steers its units to COLN, so they add to I_N.
    function automatic real into_x();
        real steps;
        steps = trim_q[4] ? real'(trim_q[3:0]) : -real'(trim_q[3:0]);
        if (range_q)
            return col_n - col_p * (1.0 + gain_error_high) + steps * lsb_high + trim_zero_high + offset_high;
        return col_n - col_p * (1.0 + gain_error_low) + steps * lsb_low + trim_zero_low + offset_low;
    endfunction

    // integrator and catches
    // X is brought up to date at every change of its current or of RST, and by the latch before it
    // compares, so the current may change within a window.
    real v_x, v_y, t_last;

    initial begin
        v_x    = v_reset + xy_reset;
        v_y    = v_reset;
        t_last = 0.0;
    end

    bit integrating = 1'b0;

    task automatic advance();
        if (rst) begin
            v_x         = v_reset + xy_reset;
            v_y         = v_reset;
            integrating = 1'b0;
        end else if (!integrating) begin
            integrating = 1'b1;
        end else begin
            v_x = v_x + into_x() * ($realtime - t_last) * 1.0e-9 / c_int;
            if (v_x < catch_low)  v_x = catch_low;
            if (v_x > catch_high) v_x = catch_high;
        end
        t_last = $realtime;
    endtask

    always @(col_p, col_n, rst, range_q, trim_q) advance();

    // latch
    // CMP is high when X is below Y, that is when I_P exceeded I_N. A decision still on its way when
    // LATCH falls is lost.
    logic decision;

    initial cmp = 1'b0;

    always @(posedge latch) begin
        advance();
        decision = v_x - v_y < latch_offset;
        #(decision_ns);
        if (latch) cmp = decision;
    end

    always @(negedge latch) cmp = 1'b0;

endmodule
