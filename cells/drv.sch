v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
drv.sch   Three-state bottom-plate driver supplied from VREF
==============================================================================} -60 -520 0 0 0.3 0.3 {}
T {A bit change opens the old output device at once and moves the plate through
a helper, a current-limited switch to each rail, which starts with the edge.
The new output device turns on through a gate ramp, so the top plate moves
slowly enough for the held groups' output devices to hold their plates.
MHL and MHN must carry about equal currents. A falling B9 and a rising B8 (or
the reverse in the N array) then leave the top plate still.
During sampling PG and NG follow D behind the open MPZ and MNZ, so the output
pair is on within a nanosecond when SMP falls and absorbs the charge that the
input switches release.} -60 -400 0 0 0.25 0.25 {}
C {devices/iopin.sym} -40 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -40 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -40 -160 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -40 -140 0 0 {name=p4 lab=D}
C {devices/ipin.sym} -40 -120 0 0 {name=p5 lab=Z}
C {devices/opin.sym} -40 -100 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 0 0 0 {name=MPZI
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 80 0 0 0 {name=lMPZI_g lab=Z}
C {devices/lab_pin.sym} 120 30 0 1 {name=lMPZI_d lab=ZB}
C {devices/lab_pin.sym} 120 -30 0 1 {name=lMPZI_s lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=lMPZI_b lab=VDD}
T {minimum inverter, hvt:
off while converting} 160 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MNZI
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 200 0 0 {name=lMNZI_g lab=Z}
C {devices/lab_pin.sym} 120 170 0 1 {name=lMNZI_d lab=ZB}
C {devices/lab_pin.sym} 120 230 0 1 {name=lMNZI_s lab=VSS}
C {devices/lab_pin.sym} 120 200 0 1 {name=lMNZI_b lab=VSS}
T {0.35 long: off while
sampling and idle} 160 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=MPG
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMPG_g lab=D}
C {devices/lab_pin.sym} 420 30 0 1 {name=lMPG_d lab=PG}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lMPG_s lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=lMPG_b lab=VDD}
T {0.84 / 0.15 hvt: turns the p
output off at once, and high-Vt
because it is off while D is high} 460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNGL
L=18
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 200 0 0 {name=lMNGL_g lab=VDD}
C {devices/lab_pin.sym} 420 170 0 1 {name=lMNGL_d lab=PG}
C {devices/lab_pin.sym} 420 230 0 1 {name=lMNGL_s lab=PGM}
C {devices/lab_pin.sym} 420 200 0 1 {name=lMNGL_b lab=VSS}
T {two 0.42 / 18 in series:
PG reaches the p output's
threshold about 27 ns after D} 460 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNGL2
L=18
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 400 0 0 {name=lMNGL2_g lab=VDD}
C {devices/lab_pin.sym} 420 370 0 1 {name=lMNGL2_d lab=PGM}
C {devices/lab_pin.sym} 420 430 0 1 {name=lMNGL2_s lab=PGL}
C {devices/lab_pin.sym} 420 400 0 1 {name=lMNGL2_b lab=VSS}
T {second 0.42 / 18 limiter
of the PG ramp} 460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNG
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 600 0 0 {name=lMNG_g lab=D}
C {devices/lab_pin.sym} 420 570 0 1 {name=lMNG_d lab=PGL}
C {devices/lab_pin.sym} 420 630 0 1 {name=lMNG_s lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=lMNG_b lab=VSS}
T {0.42 / 0.35: the limiters set
the current, and 0.35 long because
it is off while D is low. Switch
next to the rail, limiter next
to the node} 460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 0 0 0 {name=MPN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 0 0 0 {name=lMPN_g lab=D}
C {devices/lab_pin.sym} 820 30 0 1 {name=lMPN_d lab=NGL}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lMPN_s lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=lMPN_b lab=VDD}
T {0.42 / 0.15 hvt: minimum, the
limiters set the current. Off
while D is high. Switch next to
the rail} 860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPNL2
L=18
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 200 0 0 {name=lMPNL2_g lab=VSS}
C {devices/lab_pin.sym} 820 230 0 1 {name=lMPNL2_d lab=NGM}
C {devices/lab_pin.sym} 820 170 0 1 {name=lMPNL2_s lab=NGL}
C {devices/lab_pin.sym} 820 200 0 1 {name=lMPNL2_b lab=VDD}
T {two 0.42 / 18 in series,
slower than PG because
NG turns its device on
nearer the start of its swing} 860 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPNL
L=18
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 400 0 0 {name=lMPNL_g lab=VSS}
C {devices/lab_pin.sym} 820 430 0 1 {name=lMPNL_d lab=NG}
C {devices/lab_pin.sym} 820 370 0 1 {name=lMPNL_s lab=NGM}
C {devices/lab_pin.sym} 820 400 0 1 {name=lMPNL_b lab=VDD}
T {second 0.42 / 18 limiter
of the NG ramp} 860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNN
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 600 0 0 {name=lMNN_g lab=D}
C {devices/lab_pin.sym} 820 570 0 1 {name=lMNN_d lab=NG}
C {devices/lab_pin.sym} 820 630 0 1 {name=lMNN_s lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=lMNN_b lab=VSS}
T {0.42 / 0.35: turns the n output
off at once, 0.35 long because it
is off while D is low} 860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPZ
L=0.35
W=16
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lMPZ_g lab=Z}
C {devices/lab_pin.sym} 1220 30 0 1 {name=lMPZ_d lab=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=lMPZ_s lab=VREF}
C {devices/lab_pin.sym} 1220 0 0 1 {name=lMPZ_b lab=VREF}
T {16 / 0.35 in four fingers:
wide, because SMP's logic
buffer drives its gate, and at
VDD it holds it off above VREF} 1260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPO
L=0.35
W=10
nf=2
mult=1
ad=1.45
pd=10.58
as=2.9
ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 200 0 0 {name=lMPO_g lab=PG}
C {devices/lab_pin.sym} 1220 230 0 1 {name=lMPO_d lab=OUT}
C {devices/lab_pin.sym} 1220 170 0 1 {name=lMPO_s lab=X}
C {devices/lab_pin.sym} 1220 200 0 1 {name=lMPO_b lab=VREF}
T {10 / 0.35 in two fingers with
OUT on the shared drain, in
series with MPZ: 1.9 kOhm against
the n side's 1.7 kOhm at tt, so
the comparator's kickback stays
common mode (6 / 0.35 and 3.6 kOhm
gave code 24 for 25.1)} 1260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNO
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 400 0 0 {name=lMNO_g lab=NG}
C {devices/lab_pin.sym} 1220 370 0 1 {name=lMNO_d lab=OUT}
C {devices/lab_pin.sym} 1220 430 0 1 {name=lMNO_s lab=Y}
C {devices/lab_pin.sym} 1220 400 0 1 {name=lMNO_b lab=VSS}
T {2 / 0.35, 0.35 long:
off in a held state} 1260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNZ
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 600 0 0 {name=lMNZ_g lab=ZB}
C {devices/lab_pin.sym} 1220 570 0 1 {name=lMNZ_d lab=Y}
C {devices/lab_pin.sym} 1220 630 0 1 {name=lMNZ_s lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=lMNZ_b lab=VSS}
T {2 / 0.35, as MNO, so the
n stack is 1.7 kOhm at tt.
Three-state switch} 1260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 0 0 0 {name=MHL
L=1
W=1.1
nf=1
mult=1
ad=0.319
pd=2.78
as=0.319
ps=2.78
nrd=0.2636 nrs=0.2636
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 0 0 0 {name=lMHL_g lab=VSS}
C {devices/lab_pin.sym} 1670 30 0 1 {name=lMHL_d lab=HU}
C {devices/lab_pin.sym} 1670 -30 0 1 {name=lMHL_s lab=X}
C {devices/lab_pin.sym} 1670 0 0 1 {name=lMHL_b lab=VREF}
T {1.1 / 1 lvt at 1.5 V:
about 28 uA at tt} 1710 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 200 0 0 {name=MHU
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 200 0 0 {name=lMHU_g lab=D}
C {devices/lab_pin.sym} 1670 170 0 1 {name=lMHU_d lab=HU}
C {devices/lab_pin.sym} 1670 230 0 1 {name=lMHU_s lab=OUT}
C {devices/lab_pin.sym} 1670 200 0 1 {name=lMHU_b lab=VSS}
T {lvt so it carries the plate
to within VDD less one
threshold at 1.62 V} 1710 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 400 0 0 {name=MHD
L=0.35
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 400 0 0 {name=lMHD_g lab=D}
C {devices/lab_pin.sym} 1670 430 0 1 {name=lMHD_d lab=HD}
C {devices/lab_pin.sym} 1670 370 0 1 {name=lMHD_s lab=OUT}
C {devices/lab_pin.sym} 1670 400 0 1 {name=lMHD_b lab=VREF}
T {lvt so it carries the plate
down to about 0.5 V} 1710 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 600 0 0 {name=MHN
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 600 0 0 {name=lMHN_g lab=VREF}
C {devices/lab_pin.sym} 1670 570 0 1 {name=lMHN_d lab=HD}
C {devices/lab_pin.sym} 1670 630 0 1 {name=lMHN_s lab=Y}
C {devices/lab_pin.sym} 1670 600 0 1 {name=lMHN_b lab=VSS}
T {0.42 / 1, gate on VREF:
about 21 uA at tt,
near the pull-up helper} 1710 560 0 0 0.2 0.2 {}
T {enable inverter} 60 -80 0 0 0.25 0.25 {}
T {p output gate} 360 -80 0 0 0.25 0.25 {}
T {n output gate} 760 -80 0 0 0.25 0.25 {}
T {output pair} 1160 -80 0 0 0.25 0.25 {}
T {helpers} 1610 -80 0 0 0.25 0.25 {}
