comp_hold: comparator supply current with the clock held in evaluate
* ==============================================================================
* comp_hold.sp   Comparator held-decision supply current, both polarities
* ==============================================================================

* Decisions at 100 ns (-1 mV, priming), 250 ns (+1 mV) and 1500 ns (-1 mV).
* CLK stays high for 1.15 us after each measured clock edge. Each input drives
* 1 kOhm onto 5.12 pF of DAC top plate plus 0.3 pF of parasitics per side.
* The comparator has its own supply, the kit inverter loads another.
*
* The held current is averaged 1.005 to 1.105 us after the clock edge, which
* is at least 1 us after any decision within the 5 ns delay limit. A decision
* that never comes still gives a figure, the current of the state it sticks in.

.param vstep = 1m
.csparam vsupply = {vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vload vddl  0  {vdd}

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
vclk  clks  0  pwl(0 0  100n 0  102n {vdd}  150n {vdd}  152n 0
+                 250n 0  252n {vdd}  1400n {vdd}  1402n 0
+                 1500n 0  1502n {vdd}  2650n {vdd})
rclk  clks  clk  100

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
vinp  inps  0  pwl(0 {vcm-vstep/2}  170n {vcm-vstep/2}  171n {vcm+vstep/2}
+                 1420n {vcm+vstep/2}  1421n {vcm-vstep/2})
vinn  inns  0  pwl(0 {vcm+vstep/2}  170n {vcm+vstep/2}  171n {vcm-vstep/2}
+                 1420n {vcm-vstep/2}  1421n {vcm+vstep/2})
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

.control
save v(clk) v(q) i(vdd)
tran 100p 2650n

* ---- measured clock edges
let vhalf = vsupply/2
meas tran t_clk_pos when v(clk)=$&vhalf rise=2
meas tran t_clk_neg when v(clk)=$&vhalf rise=3

* ---- held current, 1.005 to 1.105 us after each edge
let from_pos = t_clk_pos+1.005u
let to_pos   = t_clk_pos+1.105u
let from_neg = t_clk_neg+1.005u
let to_neg   = t_clk_neg+1.105u
meas tran i_pos avg i(vdd) from=$&from_pos to=$&to_pos
meas tran i_neg avg i(vdd) from=$&from_neg to=$&to_neg
meas tran q_pos find v(q) at=$&from_pos
meas tran q_neg find v(q) at=$&from_neg

let t_edge_pos_ns   = t_clk_pos*1e9
let t_edge_neg_ns   = t_clk_neg*1e9
let t_window_pos_ns = from_pos*1e9
let t_window_neg_ns = from_neg*1e9
let q_pos_v         = q_pos
let q_neg_v         = q_neg
let i_hold_pos_na   = -i_pos*1e9
let i_hold_neg_na   = -i_neg*1e9
let i_hold_na       = i_hold_pos_na
if i_hold_neg_na > i_hold_pos_na
  let i_hold_na = i_hold_neg_na
end
print t_edge_pos_ns t_edge_neg_ns t_window_pos_ns t_window_neg_ns q_pos_v q_neg_v
print i_hold_pos_na i_hold_neg_na i_hold_na
.endc

.end
