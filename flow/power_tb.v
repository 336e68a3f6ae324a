// ==============================================================================
// power_tb.v   Switching activity of the routed sar_ctrl
// ==============================================================================

`timescale 1ns / 1ps

module power_tb;

    localparam real HALF_PERIOD = 416.667;
    localparam real QUIET       = 200.0;

    reg        clk           = 1'b0;
    reg        rst_n         = 1'b0;
    reg        start         = 1'b0;
    reg        cmp           = 1'b0;
    reg        window        = 1'b0;
    reg  [9:0] decisions     = 10'd0;
    integer    seed          = 0;
    integer    conversions   = 0;
    integer    idle_cycles   = 0;
    integer    results       = 0;
    integer    wrong_codes   = 0;
    integer    unknown_codes = 0;
    integer    window_codes  = 0;
    integer    window_ckc    = 0;
    wire       smp;
    wire       smpt;
    wire       ckc;
    wire [9:0] dp;
    wire [9:0] dn;
    wire [9:0] data;
    wire       valid;

    sar_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .cmp   (cmp),
        .smp   (smp),
        .smpt  (smpt),
        .ckc   (ckc),
        .dp    (dp),
        .dn    (dn),
        .data  (data),
        .valid (valid)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------

    // a seeded decision 2 ns after each rising edge of ckc, held until the next
    always @(posedge ckc) begin
        #2.0 cmp = $random(seed);
    end

    // the controller takes each decision as ckc falls
    always @(negedge ckc)
        decisions <= {decisions[8:0], cmp};

    // ------------------------------------------------------------------------
    // Result check
    // ------------------------------------------------------------------------

    always @(posedge valid) begin
        #1.0;
        results = results + 1;
        if (window)
            window_codes = window_codes + 1;
        if (^data === 1'bx)
            unknown_codes = unknown_codes + 1;
        else if (data !== decisions)
            wrong_codes = wrong_codes + 1;
    end

    always @(posedge ckc)
        if (window)
            window_ckc = window_ckc + 1;

    // ------------------------------------------------------------------------
    // Stimulus and dump window
    // ------------------------------------------------------------------------

    // The window opens and closes at the same phase of the clock, away from
    // every edge, so it spans whole clock cycles. window is dumped too, and
    // its last change sets the dump's end time.
    initial begin
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "power_tb: no +seed");
        if (!$value$plusargs("conversions=%d", conversions)
            && !$value$plusargs("idle_cycles=%d", idle_cycles))
            $fatal(1, "power_tb: neither +conversions nor +idle_cycles");

        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        if (conversions > 0) begin
            @(negedge clk) start = 1'b1;
            @(posedge valid);
            #(QUIET) open_window;
            repeat (conversions) @(posedge valid);
        end else begin
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            @(posedge valid);
            repeat (4) @(posedge clk);
            #(QUIET) open_window;
            repeat (idle_cycles) @(posedge clk);
        end

        #(QUIET) window = 1'b0;
        $display("power_tb: results %0d window_codes %0d window_ckc %0d wrong_codes %0d unknown_codes %0d",
                 results, window_codes, window_ckc, wrong_codes, unknown_codes);
        $finish;
    end

    task open_window;
        begin
            $dumpfile("power_tb.vcd");
            $dumpvars(1, power_tb.window);
            $dumpvars(0, power_tb.dut);
            window = 1'b1;
        end
    endtask

endmodule
