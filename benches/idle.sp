idle: analog core parked in the sampling state after one conversion
* ==============================================================================
* idle.sp   Idle current of the parked analog core
* ==============================================================================

* The controls replay the controller's words for code 609 (B = 100110000,
* D0 = 1) at vin = 0.2856 V, near that code's centre, so no decision of this
* run feeds back. From 12 tc the core stays parked with the finished word on
* DP and DN.
*
* The current is averaged over 4 us from 2 us after the park edge, once the
* charge flowing back through the closing switches has settled. It still falls
* slowly after that, because in every driver whose D fell the node behind the
* long pre-drive limiters charges in subthreshold, so the figure reads above
* the settled current. The window's two halves are printed beside it.
*
* Both figures are net currents. VREF's can be negative, because the drivers'
* floating nodes return charge into its wells and gates while they relax.

.include $ROOT/spice/sar_analog.spice

.param tc  = 833.333n
.param dl  = 1n
.param ed  = 0.5n
.param vin = 0.2856
.csparam tclk    = {tc}
.csparam tedge   = {dl+ed}

* ------------------------------------------------------------------------------
* Supplies and sources, each through its source impedance
* ------------------------------------------------------------------------------
vvdd  vdd     0  {vdd}
vvddd vddd    0  {vdd}
vvref vrefs   0  {vref}
rvref vrefs   vref  20
vvcm  vcms    0  {vcm}
rvcm  vcms    vcm   1k

vinp  vinps   0  {0.75+vin/2}
vinn  vinns   0  {0.75-vin/2}
rinp  vinps   vinp  1k
rinn  vinns   vinn  1k

* ------------------------------------------------------------------------------
* Controls, 1 ns after each clock edge as the controller gives them
* ------------------------------------------------------------------------------
vsmp  smp_l 0 pwl(0 {vdd}  {2*tc+dl} {vdd} {2*tc+dl+ed} 0  {12*tc+dl} 0 {12*tc+dl+ed} {vdd})
vsmpt smpt_l 0 pwl(0 {vdd}  {1.5*tc+dl} {vdd} {1.5*tc+dl+ed} 0  {12*tc+dl} 0 {12*tc+dl+ed} {vdd})

* ten evaluations, then low while parked
vckc  ckc_l 0 pwl(0 0  {2.5*tc-ed} 0 {2.5*tc} {vdd}  {3*tc-ed} {vdd} {3*tc} 0
+                   {3.5*tc-ed} 0 {3.5*tc} {vdd}  {4*tc-ed} {vdd} {4*tc} 0
+                   {4.5*tc-ed} 0 {4.5*tc} {vdd}  {5*tc-ed} {vdd} {5*tc} 0
+                   {5.5*tc-ed} 0 {5.5*tc} {vdd}  {6*tc-ed} {vdd} {6*tc} 0
+                   {6.5*tc-ed} 0 {6.5*tc} {vdd}  {7*tc-ed} {vdd} {7*tc} 0
+                   {7.5*tc-ed} 0 {7.5*tc} {vdd}  {8*tc-ed} {vdd} {8*tc} 0
+                   {8.5*tc-ed} 0 {8.5*tc} {vdd}  {9*tc-ed} {vdd} {9*tc} 0
+                   {9.5*tc-ed} 0 {9.5*tc} {vdd}  {10*tc-ed} {vdd} {10*tc} 0
+                   {10.5*tc-ed} 0 {10.5*tc} {vdd}  {11*tc-ed} {vdd} {11*tc} 0
+                   {11.5*tc-ed} 0 {11.5*tc} {vdd}  {12*tc-ed} {vdd} {12*tc} 0) td={dl+ed}

* trial words of code 609, BX of P raised with the ninth decision
vdp9  dp9_l 0 {vdd}
vdp8  dp8_l 0 pwl(0 0  {3*tc+dl} 0 {3*tc+dl+ed} {vdd}  {4*tc+dl} {vdd} {4*tc+dl+ed} 0)
vdp7  dp7_l 0 pwl(0 0  {4*tc+dl} 0 {4*tc+dl+ed} {vdd}  {5*tc+dl} {vdd} {5*tc+dl+ed} 0)
vdp6  dp6_l 0 pwl(0 0  {5*tc+dl} 0 {5*tc+dl+ed} {vdd})
vdp5  dp5_l 0 pwl(0 0  {6*tc+dl} 0 {6*tc+dl+ed} {vdd})
vdp4  dp4_l 0 pwl(0 0  {7*tc+dl} 0 {7*tc+dl+ed} {vdd}  {8*tc+dl} {vdd} {8*tc+dl+ed} 0)
vdp3  dp3_l 0 pwl(0 0  {8*tc+dl} 0 {8*tc+dl+ed} {vdd}  {9*tc+dl} {vdd} {9*tc+dl+ed} 0)
vdp2  dp2_l 0 pwl(0 0  {9*tc+dl} 0 {9*tc+dl+ed} {vdd}  {10*tc+dl} {vdd} {10*tc+dl+ed} 0)
vdp1  dp1_l 0 pwl(0 0  {10*tc+dl} 0 {10*tc+dl+ed} {vdd}  {11*tc+dl} {vdd} {11*tc+dl+ed} 0)
vdp0  dp0_l 0 pwl(0 0  {11*tc+dl} 0 {11*tc+dl+ed} {vdd})

* N array takes the complement, and its BX stays high
vdn9  dn9_l 0 0
vdn8  dn8_l 0 pwl(0 {vdd}  {3*tc+dl} {vdd} {3*tc+dl+ed} 0  {4*tc+dl} 0 {4*tc+dl+ed} {vdd})
vdn7  dn7_l 0 pwl(0 {vdd}  {4*tc+dl} {vdd} {4*tc+dl+ed} 0  {5*tc+dl} 0 {5*tc+dl+ed} {vdd})
vdn6  dn6_l 0 pwl(0 {vdd}  {5*tc+dl} {vdd} {5*tc+dl+ed} 0)
vdn5  dn5_l 0 pwl(0 {vdd}  {6*tc+dl} {vdd} {6*tc+dl+ed} 0)
vdn4  dn4_l 0 pwl(0 {vdd}  {7*tc+dl} {vdd} {7*tc+dl+ed} 0  {8*tc+dl} 0 {8*tc+dl+ed} {vdd})
vdn3  dn3_l 0 pwl(0 {vdd}  {8*tc+dl} {vdd} {8*tc+dl+ed} 0  {9*tc+dl} 0 {9*tc+dl+ed} {vdd})
vdn2  dn2_l 0 pwl(0 {vdd}  {9*tc+dl} {vdd} {9*tc+dl+ed} 0  {10*tc+dl} 0 {10*tc+dl+ed} {vdd})
vdn1  dn1_l 0 pwl(0 {vdd}  {10*tc+dl} {vdd} {10*tc+dl+ed} 0  {11*tc+dl} 0 {11*tc+dl+ed} {vdd})
vdn0  dn0_l 0 {vdd}

* kit buffers on VDDD, as between the controller and the core
xbsmp  smp_l  0 0 vddd vddd smp  sky130_fd_sc_hd__buf_2
xbsmpt smpt_l 0 0 vddd vddd smpt sky130_fd_sc_hd__buf_2
xbckc  ckc_l  0 0 vddd vddd ckc  sky130_fd_sc_hd__buf_2
xbdp9  dp9_l  0 0 vddd vddd dp9  sky130_fd_sc_hd__buf_2
xbdp8  dp8_l  0 0 vddd vddd dp8  sky130_fd_sc_hd__buf_2
xbdp7  dp7_l  0 0 vddd vddd dp7  sky130_fd_sc_hd__buf_2
xbdp6  dp6_l  0 0 vddd vddd dp6  sky130_fd_sc_hd__buf_2
xbdp5  dp5_l  0 0 vddd vddd dp5  sky130_fd_sc_hd__buf_2
xbdp4  dp4_l  0 0 vddd vddd dp4  sky130_fd_sc_hd__buf_2
xbdp3  dp3_l  0 0 vddd vddd dp3  sky130_fd_sc_hd__buf_2
xbdp2  dp2_l  0 0 vddd vddd dp2  sky130_fd_sc_hd__buf_2
xbdp1  dp1_l  0 0 vddd vddd dp1  sky130_fd_sc_hd__buf_2
xbdp0  dp0_l  0 0 vddd vddd dp0  sky130_fd_sc_hd__buf_2
xbdn9  dn9_l  0 0 vddd vddd dn9  sky130_fd_sc_hd__buf_2
xbdn8  dn8_l  0 0 vddd vddd dn8  sky130_fd_sc_hd__buf_2
xbdn7  dn7_l  0 0 vddd vddd dn7  sky130_fd_sc_hd__buf_2
xbdn6  dn6_l  0 0 vddd vddd dn6  sky130_fd_sc_hd__buf_2
xbdn5  dn5_l  0 0 vddd vddd dn5  sky130_fd_sc_hd__buf_2
xbdn4  dn4_l  0 0 vddd vddd dn4  sky130_fd_sc_hd__buf_2
xbdn3  dn3_l  0 0 vddd vddd dn3  sky130_fd_sc_hd__buf_2
xbdn2  dn2_l  0 0 vddd vddd dn2  sky130_fd_sc_hd__buf_2
xbdn1  dn1_l  0 0 vddd vddd dn1  sky130_fd_sc_hd__buf_2
xbdn0  dn0_l  0 0 vddd vddd dn0  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analog core, the comparator loaded as in the converter
* ------------------------------------------------------------------------------
xadc vdd 0 vref vcm vinp vinn smp smpt ckc
+    dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+    dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp cmpb sar_analog
xinvq  cmp  0 0 vddd vddd q_load   sky130_fd_sc_hd__inv_1
xinvqb cmpb 0 0 vddd vddd cmp_load sky130_fd_sc_hd__inv_1
cload  q_load 0 2f

* gear, because the trapezoidal method at 10 ns rings in the latch
.options method=gear

.control
set num_threads=1
save i(vvdd) i(vvref) v(smp) v(ckc) v(cmp) v(xadc.topp) v(xadc.topn)

* The step limit is 50 ns rather than 10 ns, so the steps can grow while
* parked. The park edge still cuts them short, and at tt and ff_hot the
* window's total came within 0.3 % of that with a 10 ns limit.
tran 10n 16.1u 0 50n

* ---- window, 2 to 6 us after the park edge
let park         = 12*tclk+tedge
let window_start = park+2u
let window_mid   = park+4u
let window_end   = park+6u
meas tran vdd_whole  avg i(vvdd)  from=$&window_start to=$&window_end
meas tran vdd_first  avg i(vvdd)  from=$&window_start to=$&window_mid
meas tran vdd_second avg i(vvdd)  from=$&window_mid to=$&window_end
meas tran vref_whole  avg i(vvref) from=$&window_start to=$&window_end
meas tran vref_first  avg i(vvref) from=$&window_start to=$&window_mid
meas tran vref_second avg i(vvref) from=$&window_mid to=$&window_end

* ---- state while parked
meas tran smp_parked  find v(smp)  at=$&window_start
meas tran ckc_parked  find v(ckc)  at=$&window_start
meas tran cmp_parked  find v(cmp)  at=$&window_start
meas tran topp_parked find v(xadc.topp) at=$&window_start
meas tran topn_parked find v(xadc.topn) at=$&window_start

let i_idle_vdd_na         = -1e9*vdd_whole
let i_idle_vref_na        = -1e9*vref_whole
let i_idle_na             = i_idle_vdd_na+i_idle_vref_na
let i_idle_first_na       = -1e9*(vdd_first+vref_first)
let i_idle_second_na      = -1e9*(vdd_second+vref_second)
let i_idle_vdd_first_na   = -1e9*vdd_first
let i_idle_vdd_second_na  = -1e9*vdd_second
let i_idle_vref_first_na  = -1e9*vref_first
let i_idle_vref_second_na = -1e9*vref_second
print smp_parked ckc_parked cmp_parked topp_parked topn_parked
print i_idle_vdd_first_na i_idle_vdd_second_na i_idle_vref_first_na i_idle_vref_second_na
print i_idle_first_na i_idle_second_na
print i_idle_vdd_na i_idle_vref_na i_idle_na
.endc

.end
