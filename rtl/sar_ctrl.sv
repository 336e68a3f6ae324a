// ==============================================================================
// sar_ctrl.sv   Namquill conversion controller
// ==============================================================================

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic       smp,
    output logic       smpt,
    output logic       ckc,
    output logic [9:0] dp,
    output logic [9:0] dn,
    output logic [9:0] data,
    output logic       valid
);

    localparam logic [3:0] IDLE       = 4'd15;
    localparam logic [3:0] FIRST_TEST = 4'd2;
    localparam logic [3:0] LAST_CYCLE = 4'd11;
    localparam logic [9:0] FIRST_WORD = 10'b10_0000_0000;

    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic [9:0] trial;
    logic [9:0] probe;
    logic       converting;
    logic       top_enable;
    logic       running;
    logic       gclk;
    logic       gclk_n;
    logic       data_clk;

    // ------------------------------------------------------------------------
    // Cycle count and decodes
    // ------------------------------------------------------------------------

    // A conversion starts from IDLE, or back to back from the last cycle,
    // at a rising edge with start high. start is not looked at in between.
    always_comb begin
        if (cycle == LAST_CYCLE || cycle == IDLE)
            next_cycle = start ? 4'd0 : IDLE;
        else
            next_cycle = cycle + 4'd1;
    end

    assign converting = cycle >= FIRST_TEST && cycle <= LAST_CYCLE;

    // trial bit under test, B9 in cycle 2 down to BX in cycle 11
    assign probe = converting ? FIRST_WORD >> (cycle - FIRST_TEST) : 10'd0;

    // ------------------------------------------------------------------------
    // Clock gates
    // ------------------------------------------------------------------------

    // The registers' clock runs for a request, a conversion, the cycle that
    // clears valid, and during reset, which lets the CKC gate's latch learn
    // that no conversion runs before reset is released.
    assign running = start | (cycle != IDLE) | valid | ~rst_n;

    sky130_fd_sc_hd__dlclkp_1 register_gate (
        .CLK  (clk),
        .GATE (running),
        .GCLK (gclk)
    );

    // CKC is the gated clock's low phase in cycles 2 to 11. The gate's latch
    // is open while gclk is high, so the decode settles behind it.
    assign gclk_n = ~gclk;

    sky130_fd_sc_hd__dlclkp_1 comparator_gate (
        .CLK  (gclk_n),
        .GATE (converting),
        .GCLK (ckc)
    );

    // the result register is clocked once a conversion, at the end of cycle 11
    sky130_fd_sc_hd__dlclkp_1 result_gate (
        .CLK  (gclk),
        .GATE (cycle == LAST_CYCLE),
        .GCLK (data_clk)
    );

    // ------------------------------------------------------------------------
    // Rising edge: phases and decisions
    // ------------------------------------------------------------------------

    // DP and DN are don't care during sampling because SMP holds the drivers
    // three-state. They keep the finished word through cycle 0 and while idle,
    // and take the first trial word (B = 256), which is also their reset
    // value, at the edge that starts cycle 1. D then never changes on an edge
    // where SMP does, to avoid a brief wrong drive as the drivers enter or
    // leave three-state.
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= IDLE;
            smp   <= 1'b1;
            trial <= FIRST_WORD;
            valid <= 1'b0;
        end else begin
            cycle <= next_cycle;
            smp   <= next_cycle < FIRST_TEST || next_cycle == IDLE;
            valid <= cycle == LAST_CYCLE;

            // first trial word
            if (cycle == 4'd0)
                trial <= FIRST_WORD;

            // decisions 1 to 9, the ninth also raising dp[0]
            if (converting && cycle != LAST_CYCLE)
                trial <= (cmp ? trial : trial & ~probe) | (probe >> 1);
        end
    end

    // tenth decision
    always_ff @(posedge data_clk or negedge rst_n) begin
        if (!rst_n)
            data <= 10'd0;
        else
            data <= {trial[9:1], cmp};
    end

    // ------------------------------------------------------------------------
    // Falling edge: sampling instant
    // ------------------------------------------------------------------------

    always_ff @(negedge gclk or negedge rst_n) begin
        if (!rst_n)
            top_enable <= 1'b1;
        else
            top_enable <= cycle != 4'd1;
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // SMPT falls at 1.5T and rises with SMP, so it never glitches: the two
    // flags change on opposite edges and only one of them is low at a time
    assign smpt = smp & top_enable;

    assign dp = trial;
    assign dn = {~trial[9:1], 1'b1};

endmodule
