// Sequencer of the BOAS sense amplifier. A phase counter makes each conversion as 3 ticks of RST, 6 of
// integration and 1 of LATCH, ticking on CLK in the high range and on CLK divided by 10 in the low range,
// where a ripple prescaler keeps CLK on its first flip-flop alone and a glitch-free switch hands the counter
// from one clock to the other. RANGE and the trim code of that range are registered at the tick that starts
// RST, and CMP is captured into DOUT at the tick that ends the conversion, with VALID low while the biases
// settle after a reset release or a range change.
module boas_seq #(
    parameter int MASK_CYCLES = 200
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range_in,
    input  logic [4:0] trim_lo,
    input  logic [4:0] trim_hi,
    input  logic       cmp,
    output logic       rst,
    output logic       latch,
    output logic       range_q,
    output logic [4:0] trim_q,
    output logic       dout,
    output logic       valid,
    output logic       load
);

    localparam int PRESCALE = 10;
    localparam int MASK_BITS = $clog2(MASK_CYCLES + PRESCALE + 1);
    localparam logic [3:0] LAST_TICK = 4'd9;
    localparam logic [3:0] FIRST_INTEGRATE = 4'd3;

    // Every flip-flop resets to zero, so the state that a two-state simulator starts in is the reset state.

    // reset release, synchronous to CLK
    // Counting CLK rising edges from the first one with rst_n high, run_n rises after edge 2 and the first
    // conversion starts at edge 3, where the prescaler's first output edge falls. RST then ends at edge 33 in
    // the low range, or at edge 8 in the high range after the clock handover.
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // range input synchronizer
    logic range_meta, range_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {range_sync, range_meta} <= 2'b00;
        else        {range_sync, range_meta} <= {range_meta, range_in};

    // ripple prescaler
    // div5 steps 0, 4, 3, 2, 1, so its bit 2 is a clean clock that rises on the first div2 edge after release.
    logic       div2;
    logic [2:0] div5;
    logic       slow_clk;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) div2 <= 1'b0;
        else        div2 <= ~div2;

    always_ff @(posedge div2 or negedge run_n)
        if (!run_n)            div5 <= 3'd0;
        else if (div5 == 3'd0) div5 <= 3'd4;
        else                   div5 <= div5 - 3'd1;

    assign slow_clk = div5[2];

    // glitch-free clock switch
    // Each enable changes only while its own clock is low, and only after the other enable has dropped. The
    // two clocks are related (slow_clk is divided from clk), so one flip-flop a side is enough.
    logic fast_on, slow_off;
    logic phase_clk;

    always_ff @(negedge clk or negedge run_n)
        if (!run_n) fast_on <= 1'b0;
        else        fast_on <= range_q & slow_off;

    always_ff @(negedge slow_clk or negedge run_n)
        if (!run_n) slow_off <= 1'b0;
        else        slow_off <= range_q | fast_on;

    assign phase_clk = (clk & fast_on) | (slow_clk & ~slow_off);

    // phase counter
    logic                 started;
    logic [3:0]           tick;
    logic                 rst_off;
    logic                 latch_q;
    logic                 start;
    logic [3:0]           tick_next;

    assign start     = !started || tick == LAST_TICK;
    assign tick_next = start ? 4'd0 : tick + 4'd1;

    always_ff @(posedge phase_clk or negedge run_n)
        if (!run_n) begin
            started <= 1'b0;
            tick    <= 4'd0;
            rst_off <= 1'b0;
            latch_q <= 1'b0;
        end else begin
            started <= 1'b1;
            tick    <= tick_next;
            rst_off <= tick_next >= FIRST_INTEGRATE;
            latch_q <= tick_next == LAST_TICK;
        end

    assign rst   = ~rst_off;
    assign load  = rst;
    assign latch = latch_q;

    // range, trim and result registers
    always_ff @(posedge phase_clk or negedge run_n)
        if (!run_n) begin
            range_q <= 1'b0;
            trim_q  <= 5'd0;
            dout    <= 1'b0;
        end else if (start) begin
            range_q <= range_sync;
            trim_q  <= range_sync ? trim_hi : trim_lo;
            dout    <= started & cmp;
        end

    // settling mask
    // mask counts CLK cycles down, by ten a tick in the low range. A conversion is clean when it starts with the
    // mask run out and is neither the first nor the second since the event. A range change loads the mask,
    // because the pedestal and DAC references need MASK_CYCLES to settle then. The core runs the low range
    // during reset, so a release with RANGE high is a range change too.
    logic [MASK_BITS-1:0] mask;
    logic [MASK_BITS-1:0] mask_left;
    logic [MASK_BITS-1:0] tick_weight;
    logic                 second;
    logic                 clean;
    logic                 event_now;

    assign tick_weight = range_q ? MASK_BITS'(1) : MASK_BITS'(PRESCALE);
    assign mask_left   = mask > tick_weight ? mask - tick_weight : '0;
    assign event_now   = !started || range_sync != range_q;

    always_ff @(posedge phase_clk or negedge run_n)
        if (!run_n) begin
            mask   <= '0;
            second <= 1'b0;
            clean  <= 1'b0;
            valid  <= 1'b0;
        end else if (start) begin
            valid <= clean;
            if (event_now) begin
                mask   <= started || range_sync ? MASK_BITS'(MASK_CYCLES) : '0;
                second <= 1'b1;
                clean  <= 1'b0;
            end else begin
                mask   <= mask_left;
                second <= 1'b0;
                clean  <= !second && mask_left == '0;
            end
        end else begin
            mask <= mask_left;
        end

endmodule
