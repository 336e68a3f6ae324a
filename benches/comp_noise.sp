comp_noise: comparator input-referred noise estimate over the integration window
* ==============================================================================
* comp_noise.sp   Comparator input-referred noise estimate from .noise
* ==============================================================================

* vn_in_uv is an estimate. ngspice devices are silent in transient, so the
* transient only gives the integration window T_int and the first-stage state
* at its middle, and .noise in that state gives the input-referred density
* S_in. vn = sqrt(S_in / (2 T_int)) is the noise of a white S_in integrated
* over T_int.
*
* T_int runs from the first-stage common mode falling through 0.95 VDD to the
* second-stage output common mode rising through 0.1 VDD, which is where the
* second stage starts to regenerate.
*
* For .noise, CLK is held high and each first-stage node is held at its
* mid-window voltage by a source through 1e9 H, which is stiff at DC and open
* at every noise frequency. The run fails if that operating point is off the
* transient's mid-window state by more than 5 mV on fn or fp, or by more than
* 15 mV on the pair's sources sn and sp or on the tail node. With the pair's
* gates at vcm, 15 mV on its source is about a 20 % change in its current
* (the schematic showed 8.5 mV for 10 % at tt). The transient state differs
* by 5 to 10 mV at the four corners, because the displacement current of the
* switch gates adds to the pair current as fn and fp slew. Only nets that the
* layout labels are read, because the extracted netlist renumbers devices.

* S_in is read at 10 MHz, in the white region above the flicker corner (under
* 1 MHz) and far below 1 / T_int. Each input drives 1 kOhm onto 5.12 pF of DAC
* top plate plus 0.3 pF of parasitics, and the noise source sits at the INP pin
* after that network, so the density is that of the comparator alone. The
* 1 kOhm resistors are noiseless because in the converter the top plates float
* while the comparator decides.

.param vstep   = 1m
.param phase   = 0
.param hold_fn = {vdd}
.param hold_fp = {vdd}
.csparam vsupply = {vdd}

* KLU breaks .noise
.option sparse

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vload vddl  0  {vdd}

* ------------------------------------------------------------------------------
* Clock, high at the .noise operating point (phase 1)
* ------------------------------------------------------------------------------
vclk  clks  0  pwl(0 {phase*vdd}  1n 0  100n 0  102n {vdd}  150n {vdd}  152n 0
+                 250n 0  252n {vdd}  300n {vdd})
rclk  clks  clk  100

* ------------------------------------------------------------------------------
* Inputs: -1 mV priming, +1 mV measured and at the operating point
* ------------------------------------------------------------------------------
vinp   inps  0  pwl(0 {vcm+(2*phase-1)*vstep/2}  170n {vcm-vstep/2}  171n {vcm+vstep/2})
vinn   inns  0  pwl(0 {vcm-(2*phase-1)*vstep/2}  170n {vcm+vstep/2}  171n {vcm-vstep/2})
rinp   inps  inpt 1k noisy=0
rinn   inns  inn  1k noisy=0
cinp   inpt  0    5.42p
cinn   inn   0    5.42p
vnoise inpt  inp  dc 0 ac 1

* ------------------------------------------------------------------------------
* Comparator and its loads
* ------------------------------------------------------------------------------
xdut  vdd 0 clk inp inn q qb comparator
xlq   q  0 0 vddl vddl yq  sky130_fd_sc_hd__inv_1
xlqb  qb 0 0 vddl vddl yqb sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* First-stage holds, open in the transient (phase 0)
* ------------------------------------------------------------------------------
vhold_fn  hfn   0        {hold_fn}
rhold_fn  hfn   hfn1     {1e12*(1-phase)+1m} noisy=0
lhold_fn  hfn1  xdut.fn  1e9
vhold_fp  hfp   0        {hold_fp}
rhold_fp  hfp   hfp1     {1e12*(1-phase)+1m} noisy=0
lhold_fp  hfp1  xdut.fp  1e9

.control
save v(clk) v(xdut.fn) v(xdut.fp) v(xdut.outp) v(xdut.outn)
+ v(xdut.sn) v(xdut.sp) v(xdut.tail)
tran 5p 300n 0 20p

* ---- integration window
let vhalf    = vsupply/2
let v_start  = 0.95*vsupply
let v_regen  = 0.1*vsupply
let first_cm = (v(xdut.fn)+v(xdut.fp))/2
let second_cm = (v(xdut.outp)+v(xdut.outn))/2
meas tran t_clk   when v(clk)=$&vhalf rise=2
meas tran t_start when first_cm=$&v_start fall=1 td=250n
meas tran t_stop  when second_cm=$&v_regen rise=1 td=250n
let t_int = t_stop-t_start
let t_mid = (t_start+t_stop)/2

* ---- mid-window state
meas tran fn_mid   find v(xdut.fn)   at=$&t_mid
meas tran fp_mid   find v(xdut.fp)   at=$&t_mid
meas tran sn_mid   find v(xdut.sn)   at=$&t_mid
meas tran sp_mid   find v(xdut.sp)   at=$&t_mid
meas tran tail_mid find v(xdut.tail) at=$&t_mid

* ---- operating point with CLK high and the nodes held
alterparam phase=1
alterparam hold_fn=$&fn_mid
alterparam hold_fp=$&fp_mid
reset
op
let fn_error_mv   = 1e3*abs(v(xdut.fn)-tran1.fn_mid)
let fp_error_mv   = 1e3*abs(v(xdut.fp)-tran1.fp_mid)
let sn_error_mv   = 1e3*abs(v(xdut.sn)-tran1.sn_mid)
let sp_error_mv   = 1e3*abs(v(xdut.sp)-tran1.sp_mid)
let tail_error_mv = 1e3*abs(v(xdut.tail)-tran1.tail_mid)
let i_hold_fn_ua  = 1e6*i(lhold_fn)
let i_hold_fp_ua  = 1e6*i(lhold_fp)
print fn_error_mv fp_error_mv sn_error_mv sp_error_mv tail_error_mv i_hold_fn_ua i_hold_fp_ua
if fn_error_mv > 5
  echo "Error: fn at the .noise operating point is more than 5 mV off its mid-window value"
end
if fp_error_mv > 5
  echo "Error: fp at the .noise operating point is more than 5 mV off its mid-window value"
end
if sn_error_mv > 15
  echo "Error: sn at the .noise operating point is more than 15 mV off its mid-window value"
end
if sp_error_mv > 15
  echo "Error: sp at the .noise operating point is more than 15 mV off its mid-window value"
end
if tail_error_mv > 15
  echo "Error: tail at the .noise operating point is more than 15 mV off its mid-window value"
end

* ---- input-referred density and the estimate
noise v(xdut.fn,xdut.fp) vnoise lin 1 10meg 10meg
setplot noise1
let s_in      = inoise_spectrum^2
let t_int_ns  = tran1.t_int*1e9
let t_clk_ns  = tran1.t_clk*1e9
let vn_in_uv  = sqrt(s_in/(2*tran1.t_int))*1e6
print t_clk_ns t_int_ns s_in vn_in_uv
.endc

.end
