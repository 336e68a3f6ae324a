plate_swing: DAC plates through two conversions at -0.95 and +0.95 of full scale
* ==============================================================================
* plate_swing.sp   Plate excursion, top-plate charge loss and kickback
* ==============================================================================

* The controls replay the controller's words for codes 25 and 998, so no
* decision of this run feeds back. Cycle k of the second conversion starts at
* (k + 12) tc.

.include $ROOT/spice/sar_analog.spice

.param tc  = 833.333n
.param dl  = 1n
.param ed  = 0.5n
.param vin = 1.425
.csparam vsupply = {vdd}
.csparam tclk    = {tc}

* ------------------------------------------------------------------------------
* Supplies and sources, each through its source impedance
* ------------------------------------------------------------------------------
vvdd  vdd     0  {vdd}
vvddd vddd    0  {vdd}
vvref vrefs   0  {vref}
rvref vrefs   vref  20
vvcm  vcms    0  {vcm}
rvcm  vcms    vcm   1k

* -vin until the middle of the first conversion, then +vin
vinp  vinps   0  pwl(0 {0.75-vin/2}  {6*tc} {0.75-vin/2}  {6*tc+10n} {0.75+vin/2})
vinn  vinns   0  pwl(0 {0.75+vin/2}  {6*tc} {0.75+vin/2}  {6*tc+10n} {0.75-vin/2})
rinp  vinps   vinp  1k
rinn  vinns   vinn  1k

* ------------------------------------------------------------------------------
* Controls, 1 ns after each clock edge as the controller gives them
* ------------------------------------------------------------------------------
vsmp  smp_l 0 pwl(0 {vdd}  {2*tc+dl} {vdd} {2*tc+dl+ed} 0  {12*tc+dl} 0 {12*tc+dl+ed} {vdd}
+                   {14*tc+dl} {vdd} {14*tc+dl+ed} 0  {24*tc+dl} 0 {24*tc+dl+ed} {vdd})
vsmpt smpt_l 0 pwl(0 {vdd}  {1.5*tc+dl} {vdd} {1.5*tc+dl+ed} 0
+                   {12*tc+dl} 0 {12*tc+dl+ed} {vdd}  {13.5*tc+dl} {vdd} {13.5*tc+dl+ed} 0
+                   {24*tc+dl} 0 {24*tc+dl+ed} {vdd})

* ten evaluations a conversion, the pattern repeating every 12 tc
vckc  ckc_l 0 pwl(0 0  {2.5*tc-ed} 0 {2.5*tc} {vdd}  {3*tc-ed} {vdd} {3*tc} 0
+                   {3.5*tc-ed} 0 {3.5*tc} {vdd}  {4*tc-ed} {vdd} {4*tc} 0
+                   {4.5*tc-ed} 0 {4.5*tc} {vdd}  {5*tc-ed} {vdd} {5*tc} 0
+                   {5.5*tc-ed} 0 {5.5*tc} {vdd}  {6*tc-ed} {vdd} {6*tc} 0
+                   {6.5*tc-ed} 0 {6.5*tc} {vdd}  {7*tc-ed} {vdd} {7*tc} 0
+                   {7.5*tc-ed} 0 {7.5*tc} {vdd}  {8*tc-ed} {vdd} {8*tc} 0
+                   {8.5*tc-ed} 0 {8.5*tc} {vdd}  {9*tc-ed} {vdd} {9*tc} 0
+                   {9.5*tc-ed} 0 {9.5*tc} {vdd}  {10*tc-ed} {vdd} {10*tc} 0
+                   {10.5*tc-ed} 0 {10.5*tc} {vdd}  {11*tc-ed} {vdd} {11*tc} 0
+                   {11.5*tc-ed} 0 {11.5*tc} {vdd}  {12*tc-ed} {vdd} {12*tc} 0) td={dl+ed} r=0

* trial words, code 25 (B = 000001100, D0 = 1) then code 998 (B = 111110011, D0 = 0)
vdp9  dp9_l 0 pwl(0 {vdd}  {3*tc+dl} {vdd} {3*tc+dl+ed} 0  {13*tc+dl} 0 {13*tc+dl+ed} {vdd})
vdp8  dp8_l 0 pwl(0 0  {3*tc+dl} 0 {3*tc+dl+ed} {vdd}  {4*tc+dl} {vdd} {4*tc+dl+ed} 0
+                   {15*tc+dl} 0 {15*tc+dl+ed} {vdd})
vdp7  dp7_l 0 pwl(0 0  {4*tc+dl} 0 {4*tc+dl+ed} {vdd}  {5*tc+dl} {vdd} {5*tc+dl+ed} 0
+                   {16*tc+dl} 0 {16*tc+dl+ed} {vdd})
vdp6  dp6_l 0 pwl(0 0  {5*tc+dl} 0 {5*tc+dl+ed} {vdd}  {6*tc+dl} {vdd} {6*tc+dl+ed} 0
+                   {17*tc+dl} 0 {17*tc+dl+ed} {vdd})
vdp5  dp5_l 0 pwl(0 0  {6*tc+dl} 0 {6*tc+dl+ed} {vdd}  {7*tc+dl} {vdd} {7*tc+dl+ed} 0
+                   {18*tc+dl} 0 {18*tc+dl+ed} {vdd})
vdp4  dp4_l 0 pwl(0 0  {7*tc+dl} 0 {7*tc+dl+ed} {vdd}  {13*tc+dl} {vdd} {13*tc+dl+ed} 0
+                   {19*tc+dl} 0 {19*tc+dl+ed} {vdd}  {20*tc+dl} {vdd} {20*tc+dl+ed} 0)
vdp3  dp3_l 0 pwl(0 0  {8*tc+dl} 0 {8*tc+dl+ed} {vdd}  {13*tc+dl} {vdd} {13*tc+dl+ed} 0
+                   {20*tc+dl} 0 {20*tc+dl+ed} {vdd}  {21*tc+dl} {vdd} {21*tc+dl+ed} 0)
vdp2  dp2_l 0 pwl(0 0  {9*tc+dl} 0 {9*tc+dl+ed} {vdd}  {10*tc+dl} {vdd} {10*tc+dl+ed} 0
+                   {21*tc+dl} 0 {21*tc+dl+ed} {vdd})
vdp1  dp1_l 0 pwl(0 0  {10*tc+dl} 0 {10*tc+dl+ed} {vdd}  {11*tc+dl} {vdd} {11*tc+dl+ed} 0
+                   {22*tc+dl} 0 {22*tc+dl+ed} {vdd})
vdp0  dp0_l 0 pwl(0 0  {11*tc+dl} 0 {11*tc+dl+ed} {vdd}  {13*tc+dl} {vdd} {13*tc+dl+ed} 0
+                   {23*tc+dl} 0 {23*tc+dl+ed} {vdd})

* N array takes the complement, and its BX stays high
vdn9  dn9_l 0 pwl(0 0  {3*tc+dl} 0 {3*tc+dl+ed} {vdd}  {13*tc+dl} {vdd} {13*tc+dl+ed} 0)
vdn8  dn8_l 0 pwl(0 {vdd}  {3*tc+dl} {vdd} {3*tc+dl+ed} 0  {4*tc+dl} 0 {4*tc+dl+ed} {vdd}
+                   {15*tc+dl} {vdd} {15*tc+dl+ed} 0)
vdn7  dn7_l 0 pwl(0 {vdd}  {4*tc+dl} {vdd} {4*tc+dl+ed} 0  {5*tc+dl} 0 {5*tc+dl+ed} {vdd}
+                   {16*tc+dl} {vdd} {16*tc+dl+ed} 0)
vdn6  dn6_l 0 pwl(0 {vdd}  {5*tc+dl} {vdd} {5*tc+dl+ed} 0  {6*tc+dl} 0 {6*tc+dl+ed} {vdd}
+                   {17*tc+dl} {vdd} {17*tc+dl+ed} 0)
vdn5  dn5_l 0 pwl(0 {vdd}  {6*tc+dl} {vdd} {6*tc+dl+ed} 0  {7*tc+dl} 0 {7*tc+dl+ed} {vdd}
+                   {18*tc+dl} {vdd} {18*tc+dl+ed} 0)
vdn4  dn4_l 0 pwl(0 {vdd}  {7*tc+dl} {vdd} {7*tc+dl+ed} 0  {13*tc+dl} 0 {13*tc+dl+ed} {vdd}
+                   {19*tc+dl} {vdd} {19*tc+dl+ed} 0  {20*tc+dl} 0 {20*tc+dl+ed} {vdd})
vdn3  dn3_l 0 pwl(0 {vdd}  {8*tc+dl} {vdd} {8*tc+dl+ed} 0  {13*tc+dl} 0 {13*tc+dl+ed} {vdd}
+                   {20*tc+dl} {vdd} {20*tc+dl+ed} 0  {21*tc+dl} 0 {21*tc+dl+ed} {vdd})
vdn2  dn2_l 0 pwl(0 {vdd}  {9*tc+dl} {vdd} {9*tc+dl+ed} 0  {10*tc+dl} 0 {10*tc+dl+ed} {vdd}
+                   {21*tc+dl} {vdd} {21*tc+dl+ed} 0)
vdn1  dn1_l 0 pwl(0 {vdd}  {10*tc+dl} {vdd} {10*tc+dl+ed} 0  {11*tc+dl} 0 {11*tc+dl+ed} {vdd}
+                   {22*tc+dl} {vdd} {22*tc+dl+ed} 0)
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

* ------------------------------------------------------------------------------
* Top-plate capacitance probe
* ------------------------------------------------------------------------------
* A 1 V step through 5 fF onto each top plate, and back, after the last
* decision. The step the plate takes gives the capacitance that its leakage
* discharges.
.param cprobe = 5f
vprobe probe 0 pwl(0 0 {23.5*tc+100n} 0 {23.5*tc+101n} 1 {23.5*tc+300n} 1 {23.5*tc+301n} 0)
cprobep probe xadc.topp {cprobe}
cproben probe xadc.topn {cprobe}
.csparam cprobe = {cprobe}

* gear, because the trapezoidal method at 10 ns rings in the latch
.options method=gear

.control
set num_threads=1
save v(vdd) v(vref) v(vcm) v(ckc) v(cmp) v(xadc.topp) v(xadc.topn)
+ v(xadc.bp9) v(xadc.bp8) v(xadc.bp7) v(xadc.bp6) v(xadc.bp5)
+ v(xadc.bp4) v(xadc.bp3) v(xadc.bp2) v(xadc.bp1) v(xadc.bp0)
+ v(xadc.bn9) v(xadc.bn8) v(xadc.bn7) v(xadc.bn6) v(xadc.bn5)
+ v(xadc.bn4) v(xadc.bn3) v(xadc.bn2) v(xadc.bn1) v(xadc.bn0)
tran 10n 20.2u

* ---- windows of the two conversions
* Each excursion window runs on 100 ns past the park edge at 12T, where the
* drivers go three-state and the input switches close. The first conversion
* parks with its input moved by 0.95 of full scale since sampling.
let drive_a  = 2*tclk
let settle_a = 3*tclk
let end_a    = 12*tclk
let drive_b  = 14*tclk
let settle_b = 15*tclk
let end_b    = 24*tclk
let park_a   = 12*tclk+100n
let park_b   = 24*tclk+100n
let open_a   = 1.5*tclk+50n
let open_b   = 13.5*tclk+50n
let vhalf    = vsupply/2

* ---- bottom plates beyond 0 and VREF
* a vector as long as the run
let beyond = -1+0*v(vref)
foreach plate bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
  let high   = v(xadc.$plate)-v(vref)
  let low    = -v(xadc.$plate)
  let side   = (high+low+abs(high-low))/2
  let beyond = (beyond+side+abs(beyond-side))/2
end
meas tran bottom_a max beyond from=$&drive_a to=$&park_a
meas tran bottom_b max beyond from=$&drive_b to=$&park_b
let excursion_bottom = bottom_a
if bottom_b > excursion_bottom
  let excursion_bottom = bottom_b
end

* ---- top plates beyond 0 and VDD
* The first decision's residue can settle a top plate above VDD, so during
* that bit cycle the upper bound is the higher of VDD and the settled level.
let excursion_top = -1
foreach plate topp topn
  let high = v(xadc.$plate)-v(vdd)
  let low  = -v(xadc.$plate)
  let side = (high+low+abs(high-low))/2
  meas tran rest_a  max side from=$&settle_a to=$&park_a
  meas tran rest_b  max side from=$&settle_b to=$&park_b
  meas tran level_a find v(xadc.$plate) at=$&settle_a
  meas tran level_b find v(xadc.$plate) at=$&settle_b
  meas tran peak_a  max v(xadc.$plate) from=$&drive_a to=$&settle_a
  meas tran peak_b  max v(xadc.$plate) from=$&drive_b to=$&settle_b
  meas tran dip_a   min v(xadc.$plate) from=$&drive_a to=$&settle_a
  meas tran dip_b   min v(xadc.$plate) from=$&drive_b to=$&settle_b
  let bound_a = vsupply
  if level_a > bound_a
    let bound_a = level_a
  end
  let bound_b = vsupply
  if level_b > bound_b
    let bound_b = level_b
  end
  let worst = rest_a
  if rest_b > worst
    let worst = rest_b
  end
  if peak_a-bound_a > worst
    let worst = peak_a-bound_a
  end
  if peak_b-bound_b > worst
    let worst = peak_b-bound_b
  end
  if -dip_a > worst
    let worst = -dip_a
  end
  if -dip_b > worst
    let worst = -dip_b
  end
  if worst > excursion_top
    let excursion_top = worst
  end
end

let excursion_bottom_mv = 1000*excursion_bottom
let excursion_top_mv    = 1000*excursion_top
let excursion_mv        = excursion_top_mv
if excursion_bottom_mv > excursion_mv
  let excursion_mv = excursion_bottom_mv
end
print excursion_bottom_mv excursion_top_mv excursion_mv

* ---- top-plate charge lost, from the nets
* Each bit cycle's drift is read after its decision, once the bottom plates
* and the comparator's first stage have settled, and is taken for the whole
* cycle. A decision leaves the first stage on one side discharging slowly,
* which pulls that side's plate by up to 170 uV through the input devices
* and returns at reset, so a plate's drift is read only after the decisions
* that leave its own side still: CMP low for TOPP, high for TOPN. Before its
* decision the plate moves with the input pair's floating sources instead.
let probe_before = 23.5*tclk+98n
let probe_after  = 23.5*tclk+104n
let losses = 0*vector(2)
let farads = 0*vector(2)
let unread = 0
foreach sign 1 -1
  let side  = $sign
  let index = (1-side)/2
  let plate = (1+side)/2*v(xadc.topp)+(1-side)/2*v(xadc.topn)
  meas tran top_before find plate at=$&probe_before
  meas tran top_after  find plate at=$&probe_after
  let farads[index] = cprobe*(1/(top_after-top_before)-1)
  foreach offset 0 12
    let start = $offset
    let drift = 0
    let read  = 0
    let cycle = 2
    while cycle <= 11
      let held_from = (cycle+start+0.5)*tclk+60n
      let held_to   = (cycle+start+1)*tclk-10n
      meas tran decided    find v(cmp) at=$&held_to
      meas tran drift_from find plate at=$&held_from
      meas tran drift_to   find plate at=$&held_to
      if side*(vhalf-decided) > 0
        let drift = drift+(drift_to-drift_from)*tclk/(held_to-held_from)
        let read  = read+1
      end
      let cycle = cycle+1
    end
    if read > 0
      let drift = abs(drift*10/read)
    else
      let unread = unread+1
    end
    if drift > losses[index]
      let losses[index] = drift
    end
  end
end
let top_cap_p_pf        = 1e12*farads[0]
let top_cap_n_pf        = 1e12*farads[1]
let charge_loss_topp_fc = 1e15*farads[0]*losses[0]
let charge_loss_topn_fc = 1e15*farads[1]*losses[1]
let charge_loss_fc = charge_loss_topp_fc
if charge_loss_topn_fc > charge_loss_fc
  let charge_loss_fc = charge_loss_topn_fc
end
print top_cap_p_pf top_cap_n_pf charge_loss_topp_fc charge_loss_topn_fc

* A conversion with no decision on a plate's side leaves that plate unread,
* so the figure is withheld and its row fails rather than reading zero.
if unread = 0
  print charge_loss_fc
else
  echo plate_swing: $&unread conversions left a top plate with no held window read
end

* ---- differential kickback, TOPP - TOPN over 0.5 ns from the CKC edge
* kick_first_mv and kick_last_mv belong to vin = +1.425 V, the _minus figures
* to -1.425 V.
let dtop = v(xadc.topp)-v(xadc.topn)
meas tran edge_first_a when v(ckc)=$&vhalf rise=1
meas tran edge_last_a  when v(ckc)=$&vhalf rise=10
meas tran edge_first_b when v(ckc)=$&vhalf rise=11
meas tran edge_last_b  when v(ckc)=$&vhalf rise=20
let after_first_a = edge_first_a+0.5n
let after_last_a  = edge_last_a+0.5n
let after_first_b = edge_first_b+0.5n
let after_last_b  = edge_last_b+0.5n
meas tran d0_first_a find dtop at=$&edge_first_a
meas tran d1_first_a find dtop at=$&after_first_a
meas tran d0_last_a  find dtop at=$&edge_last_a
meas tran d1_last_a  find dtop at=$&after_last_a
meas tran d0_first_b find dtop at=$&edge_first_b
meas tran d1_first_b find dtop at=$&after_first_b
meas tran d0_last_b  find dtop at=$&edge_last_b
meas tran d1_last_b  find dtop at=$&after_last_b
let kick_first_mv       = 1000*(d1_first_b-d0_first_b)
let kick_last_mv        = 1000*(d1_last_b-d0_last_b)
let kick_first_minus_mv = 1000*(d1_first_a-d0_first_a)
let kick_last_minus_mv  = 1000*(d1_last_a-d0_last_a)
print kick_first_mv kick_last_mv kick_first_minus_mv kick_last_minus_mv

* ---- top-plate reset from the first conversion's end, at the sampling instant
let sample_b = 13.5*tclk
meas tran reset_p find v(xadc.topp) at=$&sample_b
meas tran reset_n find v(xadc.topn) at=$&sample_b
meas tran reset_cm find v(vcm) at=$&sample_b
let reset_topp_mv = 1000*(reset_p-reset_cm)
let reset_topn_mv = 1000*(reset_n-reset_cm)
let reset_mv = abs(reset_topp_mv)
if abs(reset_topn_mv) > reset_mv
  let reset_mv = abs(reset_topn_mv)
end
print reset_topp_mv reset_topn_mv reset_mv

* ---- step left by the top-plate switches as SMPT falls, second conversion
let before_open = 13.5*tclk
let after_open  = 14*tclk
let ctop = (v(xadc.topp)+v(xadc.topn))/2
meas tran d0_open find dtop at=$&before_open
meas tran d1_open find dtop at=$&after_open
meas tran c0_open find ctop at=$&before_open
meas tran c1_open find ctop at=$&after_open
let inject_diff_mv = 1000*(d1_open-d0_open)
let inject_cm_mv   = 1000*(c1_open-c0_open)
print inject_diff_mv inject_cm_mv
.endc

.end
