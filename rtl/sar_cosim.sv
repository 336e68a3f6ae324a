// ==============================================================================
// sar_cosim.sv   sar_ctrl wrapper for ngspice d_cosim
// ==============================================================================

// The outputs leave as two 17-bit halves, which the d_cosim instance lists as
// one 34-node vector, because the vlnggen shim masks bits with int shifts and
// corrupts bits 31 to 33 of a single 34-bit vector. Both halves keep the same
// width because Verilator orders ports by storage width before declaration.
module sar_cosim (
    input  logic [3:0]  pins_in,        // clk rst_n start cmp
    output logic [16:0] pins_out_high,  // smp smpt ckc dp[9:0] dn[9:6]
    output logic [16:0] pins_out_low    // dn[5:0] data[9:0] valid
);

    logic       smp;
    logic       smpt;
    logic       ckc;
    logic [9:0] dp;
    logic [9:0] dn;
    logic [9:0] data;
    logic       valid;

    sar_ctrl controller (
        .clk   (pins_in[3]),
        .rst_n (pins_in[2]),
        .start (pins_in[1]),
        .cmp   (pins_in[0]),
        .smp   (smp),
        .smpt  (smpt),
        .ckc   (ckc),
        .dp    (dp),
        .dn    (dn),
        .data  (data),
        .valid (valid)
    );

    assign {pins_out_high, pins_out_low} =
        {smp, smpt, ckc, dp, dn, data, valid};  // smp smpt ckc dp[9:0] dn[9:0] data[9:0] valid

endmodule
