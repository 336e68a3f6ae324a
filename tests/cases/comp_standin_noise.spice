* ==============================================================================
* comp_standin_noise.spice   Behavioural comparator with a known noise window
* ==============================================================================

* The first-stage nodes fall at 1 V/ns while CLK is high and the second-stage
* outputs rise once they pass 0.6 V, so the window from 0.95 VDD is 1.1 ns at
* 1.8 V. The only noise source is the 10 kOhm resistor in series with INP.
* standin_drift = 1 moves the pair's source and tail nodes by 50 mV after
* 200 ns, so the .noise operating point no longer matches the transient.

.subckt comparator VDD VSS CLK INP INN Q QB

* ---- first stage
bclock   ck    0    v = 1/(1+exp(-(v(CLK)-0.9)/0.02))
bfall_n  fn    0    i = v(ck)*1m*v(fn)/(v(fn)+0.01)
bfall_p  fp    0    i = v(ck)*1m*v(fp)/(v(fp)+0.01)
brise_n  VDD   fn   i = (1-v(ck))*1m*(v(VDD)-v(fn))
brise_p  VDD   fp   i = (1-v(ck))*1m*(v(VDD)-v(fp))
cfn      fn    0    1p
cfp      fp    0    1p

* ---- input path
rnoise   INP   g    10k
egain    e     0    g INN 1000
rgain    e     fn   1g noisy=0

* ---- pair source and tail nodes for the state check
bsn      sn    0    v = 0.30+standin_drift*0.05/(1+exp(-(time-200n)/1n))
bsp      sp    0    v = 0.30+standin_drift*0.05/(1+exp(-(time-200n)/1n))
btail    tail  0    v = 0.27+standin_drift*0.05/(1+exp(-(time-200n)/1n))

* ---- second stage and outputs
bout_p   outp  0    v = 1.8/(1+exp((v(fn)-0.6)/0.005))
bout_n   outn  0    v = 1.8/(1+exp((v(fp)-0.6)/0.005))
bq       Q     0    v = v(outp)
bqb      QB    0    v = v(outn)

.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
r1 A VGND 1g
r2 Y VGND 1g
.ends
