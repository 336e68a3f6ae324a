// ==============================================================================
// sar_ctrl.sv   Namquill conversion controller
// ==============================================================================

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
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
    logic       evaluate;
    logic       top_enable;

    // ------------------------------------------------------------------------
    // Cycle count
    // ------------------------------------------------------------------------

    // reset parks the count at IDLE, so the first rising edge starts cycle 0
    always_comb begin
        if (cycle >= LAST_CYCLE)
            next_cycle = 4'd0;
        else
            next_cycle = cycle + 4'd1;
    end

    // ------------------------------------------------------------------------
    // Rising edge: phases, decisions and result
    // ------------------------------------------------------------------------

    // DP and DN are don't care during sampling because SMP holds the drivers
    // three-state. They keep the finished word through cycle 0 and take the
    // first trial word (B = 256), which is also their reset value, at the edge
    // that starts cycle 1. D then never changes on an edge where SMP does, to
    // avoid a brief wrong drive as the drivers enter or leave three-state.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle      <= IDLE;
            smp        <= 1'b1;
            converting <= 1'b0;
            trial      <= FIRST_WORD;
            probe      <= FIRST_WORD;
            data       <= 10'd0;
            valid      <= 1'b0;
        end else begin
            cycle      <= next_cycle;
            smp        <= next_cycle < FIRST_TEST;
            converting <= next_cycle >= FIRST_TEST;
            valid      <= cycle == LAST_CYCLE;

            // first trial word
            if (cycle == 4'd0) begin
                trial <= FIRST_WORD;
                probe <= FIRST_WORD;
            end

            // decisions 1 to 9, the ninth also raising dp[0]
            if (cycle >= FIRST_TEST && cycle < LAST_CYCLE) begin
                trial <= (cmp ? trial : trial & ~probe) | (probe >> 1);
                probe <= probe >> 1;
            end

            // tenth decision
            if (cycle == LAST_CYCLE)
                data <= {trial[9:1], cmp};
        end
    end

    // ------------------------------------------------------------------------
    // Falling edge: sampling instant and comparator gate
    // ------------------------------------------------------------------------

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            top_enable <= 1'b1;
            evaluate   <= 1'b0;
        end else begin
            top_enable <= cycle != 4'd1;
            evaluate   <= converting;
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign smpt = smp & top_enable;

    // CKC is gated by one flag from each clock edge. At 2T the falling-edge
    // flag is still low and at 12.5T the rising-edge flag is already low,
    // which keeps either flag from racing the inverted clock into a runt pulse.
    assign ckc = ~clk & converting & evaluate;

    assign dp = trial;
    assign dn = {~trial[9:1], 1'b1};

endmodule
