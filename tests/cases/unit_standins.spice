* ==============================================================================
* unit_standins.spice   Behavioural tgate, topsw, drv and MIM unit
* ==============================================================================

* MIM unit at 2 fF/um2 with no fringe, so a load is known exactly
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1
c1 c0 c1 {W*L*2f}
.ends

* switch of standin_ron_low below 0.75 V and standin_ron_high above, on while S is high
.subckt tgate VDD VSS A B S
bsw A B i = v(A,B)*(v(S) > 0.9)/(v(B) < 0.75 ? standin_ron_low : standin_ron_high)
.ends

* reset switch of standin_up with B above A and standin_down below; open, it
* leaks through standin_leak
.subckt topsw VDD VSS A B S
bsw B A i = v(B,A)*((v(S) > 0.9)/(v(B) > v(A) ? standin_up : standin_down) + 1/standin_leak)
.ends

* driver pulling OUT to VREF through standin_rise or to ground through
* standin_fall, three-state while Z is high
.subckt drv VDD VSS VREF D Z OUT
bpull OUT 0 i = (v(Z) < 0.9)*(v(D) > 0.9 ? (v(OUT)-v(VREF))/standin_rise : v(OUT)/standin_fall)
.ends
