comp_offset: comparator input offset from a slow differential ramp
* ==============================================================================
* comp_offset.sp   Comparator offset from a slow differential ramp
* ==============================================================================

* The differential input ramps from -45 mV to +45 mV around vcm, 0.25 mV per
* 30 ns clock period, so 360 decisions cover any offset up to 40 mV. The first
* decision (-45 mV) primes Q low, and the first Q rise after it marks the flip.
* vos_mv is the mean of the pin voltages at the flipping edge and the edge
* before it.
*
* Each input drives 1 kOhm onto 5.12 pF of DAC top plate plus 0.3 pF of
* parasitics per side. CLK is high for only 6 ns of each period, so the
* kickback of a decision is mostly returned at reset and the rest settles
* through the source for 22 ns (4 time constants) before the next edge.
* With a 50 % duty cycle the residual was 1.2 mV at the pins and the flip
* bracket widened to 0.7 mV.

.param span    = 90m
.param period  = 30n
.param ramp_t0 = 100n
.param ramp_t1 = {100n+360*period}
.csparam vsupply = {vdd}
.csparam clock_period = {period}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vload vddl  0  {vdd}

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
vclk  clks  0  pulse(0 {vdd} 100n 2n 2n 4n {period})
rclk  clks  clk  100

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
vinp  inps  0  pwl(0 {vcm-span/4}  {ramp_t0} {vcm-span/4}  {ramp_t1} {vcm+span/4})
vinn  inns  0  pwl(0 {vcm+span/4}  {ramp_t0} {vcm+span/4}  {ramp_t1} {vcm-span/4})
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
save v(clk) v(q) v(inp) v(inn)
tran 100p 10.92u

* ---- first Q rise after the priming decision
let vhalf = vsupply/2
meas tran t_flip when v(q)=$&vhalf rise=1 td=112n

* ---- clock edges of the flip and of the decision before it
let t_search = t_flip-clock_period
meas tran t_edge when v(clk)=$&vhalf rise=1 td=$&t_search
let t_before = t_edge-clock_period

let vd = v(inp)-v(inn)
meas tran vd_flip   find vd at=$&t_edge
meas tran vd_before find vd at=$&t_before

let t_edge_ns = t_edge*1e9
let vos_mv    = (vd_flip+vd_before)/2*1e3
print t_edge_ns vos_mv
.endc

.end
