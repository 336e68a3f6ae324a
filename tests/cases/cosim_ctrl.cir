sar_ctrl alone in d_cosim, two conversions back to back, idle, then one on request
* ==============================================================================
* cosim_ctrl.cir   sar_ctrl d_cosim model with ideal digital stimulus
* ==============================================================================

.param tclk = {1 / 1.2e6}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vclk  clk   0 pulse(0 1.8 1u 2n 2n {tclk / 2 - 2n} {tclk})
vrst  rst_n 0 pwl(0 0 0.6u 0 0.602u 1.8)

* Start is held high through the first conversion and dropped in the second,
* which goes on to its end. One request 28T after the first edge starts the
* third, and a pulse over the edges that start its cycles 6 and 7 is ignored.
vstart start 0 pwl(0 1.8
+     {1u + 17.25 * tclk} 1.8  {1u + 17.25 * tclk + 2n} 0
+     {1u + 27.75 * tclk} 0    {1u + 27.75 * tclk + 2n} 1.8
+     {1u + 28.25 * tclk} 1.8  {1u + 28.25 * tclk + 2n} 0
+     {1u + 33.75 * tclk} 0    {1u + 33.75 * tclk + 2n} 1.8
+     {1u + 35.25 * tclk} 1.8  {1u + 35.25 * tclk + 2n} 0)

* comparator stand-in, one bit a decision, written by the test
acmp  [d_cmp] pattern
.model pattern d_source(input_file = "cmp_pattern.txt")

aclk  [clk rst_n start] [d_clk d_rst_n d_start] to_logic
.model to_logic adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1n fall_delay = 1n)

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

actrl [d_clk d_rst_n d_start d_cmp]
+     [d_smp d_smpt d_ckc
+      d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+      d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+      d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0
+      d_valid] sar_model
.model sar_model d_cosim(simulation = "./sar_cosim.so" delay = 1n)

* ------------------------------------------------------------------------------
* Outputs to analog
* ------------------------------------------------------------------------------

aout  [d_cmp d_smp d_smpt d_ckc
+      d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+      d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+      d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0
+      d_valid]
+     [cmp smp smpt ckc
+      dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+      dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+      data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+      valid] to_analog
.model to_analog dac_bridge(out_low = 0 out_high = 1.8 out_undef = 0.9 t_rise = 1n t_fall = 1n)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 1n 36u

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
run
wrdata cosim_wave.txt v(clk) v(rst_n) v(start) v(cmp) v(smp) v(smpt) v(ckc)
+ v(dp9) v(dp8) v(dp7) v(dp6) v(dp5) v(dp4) v(dp3) v(dp2) v(dp1) v(dp0)
+ v(dn9) v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
+ v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(valid)
quit
.endc

.end
