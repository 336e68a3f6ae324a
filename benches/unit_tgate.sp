Namquill unit_tgate
* ==============================================================================
* unit_tgate.sp   Input and top-plate switch settling, hold droop
* ==============================================================================

vvdd vdd 0 {vdd}

* ---- input switch into the B9 group ---------------------------------------------
* full-scale steps both ways, then steps into the 0.9 V dead zone from each side
vin ins 0 pwl(0 0 100n 0 102n 1.5 1400n 1.5 1402n 0 2700n 0 2702n 0.9
+ 4000n 0.9 4002n 1.5 5300n 1.5 5302n 0.9)
rin ins in 1k
xsin vdd 0 in b9 vdd tgate
xcin 0 b9 0 0 0 0 0 0 0 0 0 cdac

* ---- top-plate reset from both ends of the swing ----------------------------------
vcm cms 0 {vcm}
rcmh cms cmh 1k
rcml cms cml 1k
vst sts 0 pwl(0 0 100n 0 102n {vdd})
rst sts st 100
xsth vdd 0 cmh toph st tgate
xstl vdd 0 cml topl st tgate
xcth toph 0 0 0 0 0 0 0 0 0 0 cdac
xctl topl 0 0 0 0 0 0 0 0 0 0 cdac
.ic v(toph)=1.75 v(topl)=0.25

* ---- hold: reset, open, then push the top plate up or down ------------------------
rcmd cms cmd 1k
vso sos 0 pwl(0 {vdd} 300n {vdd} 302n 0)
rso sos so 100
vbu bus 0 pwl(0 0.75 500n 0.75 502n 1.5)
vbd bds 0 pwl(0 0.75 500n 0.75 502n 0)
rbu bus bu 1k
rbd bds bd 1k
xshu vdd 0 cmd topu so tgate
xshd vdd 0 cmd topd so tgate
xcu topu bu bu bu bu bu bu bu bu bu bu cdac
xcd topd bd bd bd bd bd bd bd bd bd bd cdac

* first decision at 0.95 of full scale, held for one bit cycle
vbf bfs 0 pwl(0 0.75 500n 0.75 502n 1.4625)
rbf bfs bf 1k
xshf vdd 0 cmd topf so tgate
xcf topf bf bf bf bf bf bf bf bf bf bf cdac

.control
set num_threads=1
save v(b9) v(toph) v(topl) v(topu) v(topd) v(topf) v(cms)
tran 1n 10000n

* input switch, 1.25 us after each step
meas tran v_up    find v(b9) at=1352n
meas tran v_down  find v(b9) at=2652n
meas tran v_mid_a find v(b9) at=3952n
meas tran v_mid_b find v(b9) at=6552n
let err_in_up_mv     = 1000 * (1.5 - v_up)
let err_in_down_mv   = 1000 * v_down
let err_in_mid_lo_mv = 1000 * (0.9 - v_mid_a)
let err_in_mid_hi_mv = 1000 * (v_mid_b - 0.9)
print err_in_up_mv err_in_down_mv err_in_mid_lo_mv err_in_mid_hi_mv

* time to 0.1 LSB (0.293 mV)
meas tran t_in_up_s     trig at=102n  targ v(b9) val=1.499707 td=102n rise=1
meas tran t_in_down_s   trig at=1402n targ v(b9) val=0.000293 td=1402n fall=1
meas tran t_in_mid_lo_s trig at=2702n targ v(b9) val=0.899707 td=2702n rise=1
meas tran t_in_mid_hi_s trig at=5302n targ v(b9) val=0.900293 td=5302n fall=1

* top-plate reset, 1.25 us after the switch closes
meas tran v_toph find v(toph) at=1352n
meas tran v_topl find v(topl) at=1352n
meas tran v_cm   find v(cms)  at=1352n
let err_top_high_mv = 1000 * (v_toph - v_cm)
let err_top_low_mv  = 1000 * (v_cm - v_topl)
print err_top_high_mv err_top_low_mv
meas tran t_top_high_s trig at=102n targ v(toph) val=1.000293 td=102n fall=1
meas tran t_top_low_s  trig at=102n targ v(topl) val=0.999707 td=102n rise=1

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
.endc
.end
