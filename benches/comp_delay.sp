comp_delay: comparator clock-to-Q delay at plus and minus 1 mV
* ==============================================================================
* comp_delay.sp   Comparator clock-to-Q delay at 1 mV
* ==============================================================================

* Decisions at 100 ns (-1 mV, priming), 250 ns (+1 mV) and 400 ns (-1 mV).
* Each input drives 1 kOhm onto 5.12 pF of DAC top plate plus 0.3 pF of
* parasitics per side, and steps 80 ns (15 time constants) before its edge.

.param vstep = 1m

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vload vddl  0  {vdd}

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
vclk  clks  0  pwl(0 0  100n 0  102n {vdd}  150n {vdd}  152n 0
+                 250n 0  252n {vdd}  300n {vdd}  302n 0
+                 400n 0  402n {vdd}  450n {vdd})
rclk  clks  clk  100

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
vinp  inps  0  pwl(0 {vcm-vstep/2}  170n {vcm-vstep/2}  171n {vcm+vstep/2}
+                 320n {vcm+vstep/2}  321n {vcm-vstep/2})
vinn  inns  0  pwl(0 {vcm+vstep/2}  170n {vcm+vstep/2}  171n {vcm-vstep/2}
+                 320n {vcm-vstep/2}  321n {vcm+vstep/2})
rinp  inps  inp  1k
rinn  inns  inn  1k
cinp  inp   0    5.42p
cinn  inn   0    5.42p

* ------------------------------------------------------------------------------
* Comparator and its loads
* ------------------------------------------------------------------------------
xdut  vdd 0 clk inp inn q qb comparator
xlq   q  0 0 vddl vddl yq  sky130_fd_sc_hd__inv_1
xlqb  qb 0 0 vddl vddl yqb sky130_fd_sc_hd__inv_1

.save v(clk) v(q) i(vdd)
.tran 10p 450n 0 50p

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.meas tran t_clk_pos   when v(clk)='vdd/2' rise=2
.meas tran t_q_pos     when v(q)='vdd/2'   rise=1 td=250n
.meas tran t_clk_neg   when v(clk)='vdd/2' rise=3
.meas tran t_q_neg     when v(q)='vdd/2'   fall=1 td=400n
.meas tran q_decision  integ i(vdd) from=245n to=395n

.meas tran t_edge_pos_ns   param='t_clk_pos*1e9'
.meas tran t_edge_neg_ns   param='t_clk_neg*1e9'
.meas tran t_clk_q_pos_ns  param='(t_q_pos-t_clk_pos)*1e9'
.meas tran t_clk_q_neg_ns  param='(t_q_neg-t_clk_neg)*1e9'
.meas tran t_clk_q_ns      param='max(t_clk_q_pos_ns, t_clk_q_neg_ns)'
.meas tran e_decision_pj   param='-q_decision*vdd*1e12'

.end
