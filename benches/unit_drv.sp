Namquill unit_drv
* ==============================================================================
* unit_drv.sp   Driver settling, crowbar charge and three-state droop
* ==============================================================================

* ---- supplies -----------------------------------------------------------------
vvdd  vdd  0 {vdd}
vvref vrefs 0 {vref}
rref  vrefs vref 20

* ---- controls through 100 Ohm, 2 ns edges --------------------------------------
vz zs 0 pwl(0 {vdd} 100n {vdd} 102n 0 1700n 0 1702n {vdd} 2900n {vdd} 2902n 0 3500n 0 3502n {vdd})
rz zs z 100
vd ds 0 pwl(0 0 200n 0 202n {vdd} 700n {vdd} 702n 0 1200n 0 1202n {vdd} 3000n {vdd} 3002n 0)
rd ds d 100

* ---- one of the four B9 drivers and its 64 units -------------------------------
xdut vdd 0 vref d z out drv
xload 0 out sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=64 mult=64
* its share of the estimated wire load on B9
cwload out 0 32f

.control
set num_threads=1
save v(out) v(vrefs) i(vvref)
tran 0.5n 4700n

* settling 417 ns after each edge, to VREF and to ground
meas tran v_ref  find v(vrefs) at=619n
meas tran v_up   find v(out) at=619n
meas tran v_down find v(out) at=1119n
let err_up_mv   = 1000 * (v_ref - v_up)
let err_down_mv = 1000 * v_down
print err_up_mv err_down_mv
meas tran t_up_s   trig at=202n targ v(out) val=1.4997 td=202n rise=1
meas tran t_down_s trig at=702n targ v(out) val=0.0003 td=702n fall=1

* settling time, the last instant OUT is off its rail by more than 0.1 LSB
let late_up   = (abs(v(out)-v(vrefs)) gt 0.293m) * (time gt 202n) * (time lt 700n) * time
let late_down = (abs(v(out)) gt 0.293m) * (time gt 702n) * (time lt 1200n) * time
let t_settle_ns = 1e9*(vecmax(late_up)-202n)
if vecmax(late_down)-702n > vecmax(late_up)-202n
  let t_settle_ns = 1e9*(vecmax(late_down)-702n)
end
print t_settle_ns

* VREF charge while OUT falls is crowbar current alone
meas tran q_fall integ i(vvref) from=700n to=1117n
let q_cross_fc = -1e15 * q_fall
print q_cross_fc

* three-state droop over 1 us, OUT left at VREF and at ground
meas tran v_hi_a find v(out) at=1800n
meas tran v_hi_b find v(out) at=2800n
meas tran v_lo_a find v(out) at=3600n
meas tran v_lo_b find v(out) at=4600n
let droop_high_mv = 1000 * (v_hi_b - v_hi_a)
let droop_low_mv  = 1000 * (v_lo_b - v_lo_a)
print droop_high_mv droop_low_mv
.endc
.end
