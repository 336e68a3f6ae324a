* ==============================================================================
* comp_standin.spice   Behavioural comparator with known delay, current, offset
* ==============================================================================

.subckt comparator VDD VSS CLK INP INN Q QB

* ---- decision, driven while CLK is high and held while it is low
bclock  ck    0  v = 1/(1+exp(-(v(CLK)-0.9)/0.02))
bsign   dec   0  v = 1/(1+exp(-(v(INP)-v(INN)-standin_vos)/20u))
bstate  0     s  i = v(ck)*0.1*(v(dec)*(1.8-v(s))-(1-v(dec))*v(s))
cstate  s     0  1p
rstate  s     0  1g

* ---- two delayed copies of the state
ea      sa    0  s 0 1
rsa     sa    sat 50
ta      sat   0  a 0 z0=50 td={standin_ta}
ra      a     0  50
eb      sb    0  s 0 1
rsb     sb    sbt 50
tb      sbt   0  b 0 z0=50 td={standin_tb}
rb      b     0  50

* ---- outputs and held current
* With standin_or = 0, Q rises after the later path and falls after the earlier.
bq      Q     0  v = 2*(standin_or*max(v(a),v(b))+(1-standin_or)*min(v(a),v(b)))
bqb     QB    0  v = 1.8-v(Q)
bhold   VDD   VSS i = standin_ipos/(1+exp(-(v(Q)-0.9)/0.02))+standin_ineg/(1+exp((v(Q)-0.9)/0.02))

.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
r1 A VGND 1g
r2 Y VGND 1g
.ends
