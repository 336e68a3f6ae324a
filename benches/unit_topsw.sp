Namquill unit_topsw
* ==============================================================================
* unit_topsw.sp   Top-plate switch reset, injection and hold droop
* ==============================================================================

vvdd vdd 0 {vdd}
vcm  cms 0 {vcm}

* ---- reset from both ends of the swing ------------------------------------------
vst  sts 0 pwl(0 0 100n 0 102n {vdd})
rst  sts st 100
rcmh cms cmh 1k
rcml cms cml 1k
xsth vdd 0 cmh toph st topsw
xstl vdd 0 cml topl st topsw
* a whole array on each plate, bottom plates grounded
xcth toph 0 sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=512 mult=512
xctl topl 0 sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=512 mult=512
cwth toph 0 250f
cwtl topl 0 250f
.ic v(toph)=1.75 v(topl)=0.25

* ---- hold: reset, open, then push the top plate up or down ------------------------
rcmd cms cmd 1k
vso  sos 0 pwl(0 {vdd} 300n {vdd} 302n 0)
rso  sos so 100
vbu  bus 0 pwl(0 0.75 500n 0.75 502n 1.5)
vbd  bds 0 pwl(0 0.75 500n 0.75 502n 0)
rbu  bus bu 1k
rbd  bds bd 1k
xshu vdd 0 cmd topu so topsw
xshd vdd 0 cmd topd so topsw
xcu  topu bu sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=512 mult=512
xcd  topd bd sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=512 mult=512
cwu  topu 0 250f
cwd  topd 0 250f

* first decision at 0.95 of full scale, held for one bit cycle
vbf  bfs 0 pwl(0 0.75 500n 0.75 502n 1.4625)
rbf  bfs bf 1k
xshf vdd 0 cmd topf so topsw
xcf  topf bf sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=512 mult=512
cwf  topf 0 250f

* ---- leakage: switch open, plate held at VCM + 0.71 V ----------------------------
vcmk cmk  0 {vcm}
vtpk topk 0 {vcm+0.71}
xslk vdd 0 cmk topk 0 topsw

.control
set num_threads=1
save v(toph) v(topl) v(topu) v(topd) v(topf) v(cms) i(vtpk)
tran 1n 10000n

* reset, 1.25 us after the switch closes
meas tran v_toph find v(toph) at=1352n
meas tran v_topl find v(topl) at=1352n
meas tran v_cm   find v(cms)  at=1352n
let err_top_high_mv = 1000 * (v_toph - v_cm)
let err_top_low_mv  = 1000 * (v_cm - v_topl)
print err_top_high_mv err_top_low_mv

* time to 0.1 LSB (0.293 mV)
meas tran t_top_high_s trig at=102n targ v(toph) val=1.000293 td=102n fall=1
meas tran t_top_low_s  trig at=102n targ v(topl) val=0.999707 td=102n rise=1

* reset time, the last instant either plate is off VCM by more than 0.1 LSB
let late_h = (abs(v(toph)-v(cms)) gt 0.293m) * (time gt 102n) * (time lt 1400n) * time
let late_l = (abs(v(topl)-v(cms)) gt 0.293m) * (time gt 102n) * (time lt 1400n) * time
let t_reset_ns = 1e9*(vecmax(late_h)-102n)
if vecmax(late_l) > vecmax(late_h)
  let t_reset_ns = 1e9*(vecmax(late_l)-102n)
end
print t_reset_ns

* step left on the plate as the switch opens, before the bottom plates move
meas tran v_open_a find v(topu) at=290n
meas tran v_open_b find v(topu) at=450n
let inject_mv = 1000 * (v_open_b - v_open_a)
print inject_mv

* droop over one conversion, 8.75 us
meas tran v_u_a find v(topu) at=1000n
meas tran v_u_b find v(topu) at=9750n
meas tran v_d_a find v(topd) at=1000n
meas tran v_d_b find v(topd) at=9750n
let droop_top_high_mv = 1000 * (v_u_b - v_u_a)
let droop_top_low_mv  = 1000 * (v_d_b - v_d_a)
print droop_top_high_mv droop_top_low_mv

* droop over the first bit cycle, 833 ns
meas tran v_f_a find v(topf) at=600n
meas tran v_f_b find v(topf) at=1433n
let droop_first_cycle_mv = 1000 * (v_f_b - v_f_a)
print droop_first_cycle_mv

* leakage from the held plate, the source's current averaged over the last us
meas tran i_leak avg i(vtpk) from=9000n to=10000n
let i_leak_pa = 1e12*abs(i_leak)
print i_leak_pa
.endc
.end
