Namquill unit_tgate
* ==============================================================================
* unit_tgate.sp   Input switch settling into the MSB group
* ==============================================================================

vvdd vdd 0 {vdd}

* ---- input switch into the 256 units of B9 -------------------------------------
* full-scale steps both ways, then steps into the 0.9 V dead zone from each side
vin ins 0 pwl(0 0 100n 0 102n 1.5 1400n 1.5 1402n 0 2700n 0 2702n 0.9
+ 4000n 0.9 4002n 1.5 5300n 1.5 5302n 0.9)
rin ins in 1k
xsin vdd 0 in b9 vdd tgate
* B9 units with their estimated wire load, top plate grounded
xcin 0 b9 sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=256 mult=256
cwin b9 0 128f

* ---- on-resistance: S at VDD, 1 uA through the gate, B swept over the input range
xron vdd 0 ra rb vdd tgate
iron 0 ra 1u
vron rb 0 0

.control
set num_threads=1
save v(b9) v(ra) v(rb)
tran 1n 6600n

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

* worst on-resistance over 0 to 1.5 V
dc vron 0 1.5 0.01
let ron = (v(ra)-v(rb))/1u
meas dc ron_max max ron
let ron_max_kohm = ron_max/1000
print ron_max_kohm
.endc
.end
