Namquill unit_cdac
* ==============================================================================
* unit_cdac.sp   Group capacitance of the DAC array from charge
* ==============================================================================

* ---- top plate held at ground through an ammeter ---------------------------------
vtop top 0 0
xdut top b9 b8 b7 b6 b5 b4 b3 b2 b1 bx cdac

* ---- each group steps 1 V through 1 kOhm in its own 200 ns slot -----------------
vb9 sb9 0 pwl(0 0 100n 0 102n 1)
rb9 sb9 b9 1k
vb8 sb8 0 pwl(0 0 300n 0 302n 1)
rb8 sb8 b8 1k
vb7 sb7 0 pwl(0 0 500n 0 502n 1)
rb7 sb7 b7 1k
vb6 sb6 0 pwl(0 0 700n 0 702n 1)
rb6 sb6 b6 1k
vb5 sb5 0 pwl(0 0 900n 0 902n 1)
rb5 sb5 b5 1k
vb4 sb4 0 pwl(0 0 1100n 0 1102n 1)
rb4 sb4 b4 1k
vb3 sb3 0 pwl(0 0 1300n 0 1302n 1)
rb3 sb3 b3 1k
vb2 sb2 0 pwl(0 0 1500n 0 1502n 1)
rb2 sb2 b2 1k
vb1 sb1 0 pwl(0 0 1700n 0 1702n 1)
rb1 sb1 b1 1k
vbx sbx 0 pwl(0 0 1900n 0 1902n 1)
rbx sbx bx 1k

.control
set num_threads=1
save i(vtop)
tran 0.2n 2100n

* charge into the top plate over each slot is C times 1 V
meas tran q_b9 integ i(vtop) from=100n to=300n
meas tran q_b8 integ i(vtop) from=300n to=500n
meas tran q_b7 integ i(vtop) from=500n to=700n
meas tran q_b6 integ i(vtop) from=700n to=900n
meas tran q_b5 integ i(vtop) from=900n to=1100n
meas tran q_b4 integ i(vtop) from=1100n to=1300n
meas tran q_b3 integ i(vtop) from=1300n to=1500n
meas tran q_b2 integ i(vtop) from=1500n to=1700n
meas tran q_b1 integ i(vtop) from=1700n to=1900n
meas tran q_bx integ i(vtop) from=1900n to=2100n

let c_b9_ff = 1e15 * q_b9
let c_b8_ff = 1e15 * q_b8
let c_b7_ff = 1e15 * q_b7
let c_b6_ff = 1e15 * q_b6
let c_b5_ff = 1e15 * q_b5
let c_b4_ff = 1e15 * q_b4
let c_b3_ff = 1e15 * q_b3
let c_b2_ff = 1e15 * q_b2
let c_b1_ff = 1e15 * q_b1
let c_bx_ff = 1e15 * q_bx
let c_array_pf = 1e-3 * (c_b9_ff + c_b8_ff + c_b7_ff + c_b6_ff + c_b5_ff + c_b4_ff + c_b3_ff + c_b2_ff + c_b1_ff + c_bx_ff)
let units_b9 = c_b9_ff / c_bx_ff
let units_b1 = c_b1_ff / c_bx_ff
print c_b9_ff c_b8_ff c_b7_ff c_b6_ff c_b5_ff c_b4_ff c_b3_ff c_b2_ff c_b1_ff c_bx_ff
print c_array_pf units_b9 units_b1
.endc
.end
