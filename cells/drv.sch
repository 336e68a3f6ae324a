v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
drv.sch   Three-state bottom-plate driver supplied from VREF
==============================================================================} -60 -420 0 0 0.3 0.3 {}
T {The NAND and NOR pre-drive turn an output device off faster than they turn
the other one on, so the output pair breaks before it makes.
The p output bulk sits on VREF to avoid body effect, and its gate swings to VDD,
which is above VREF at every corner, so the three-state p side is firmly off.} -60 -320 0 0 0.25 0.25 {}
C {devices/iopin.sym} -40 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -40 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -40 -160 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -40 -140 0 0 {name=p4 lab=D}
C {devices/ipin.sym} -40 -120 0 0 {name=p5 lab=Z}
C {devices/opin.sym} -40 -100 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPZ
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 0 0 0 {name=lMPZ_80_0 lab=Z}
C {devices/lab_pin.sym} 120 30 0 1 {name=lMPZ_120_30 lab=ZB}
C {devices/lab_pin.sym} 120 -30 0 1 {name=lMPZ_120_m30 lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=lMPZ_120_0 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MNZ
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 200 0 0 {name=lMNZ_80_200 lab=Z}
C {devices/lab_pin.sym} 120 170 0 1 {name=lMNZ_120_170 lab=ZB}
C {devices/lab_pin.sym} 120 230 0 1 {name=lMNZ_120_230 lab=VSS}
C {devices/lab_pin.sym} 120 200 0 1 {name=lMNZ_120_200 lab=VSS}
T {minimum inverter} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPA1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMPA1_380_0 lab=D}
C {devices/lab_pin.sym} 420 30 0 1 {name=lMPA1_420_30 lab=PG}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lMPA1_420_m30 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=lMPA1_420_0 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPA2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMPA2_580_0 lab=ZB}
C {devices/lab_pin.sym} 620 30 0 1 {name=lMPA2_620_30 lab=PG}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lMPA2_620_m30 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=lMPA2_620_0 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNA1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 200 0 0 {name=lMNA1_380_200 lab=D}
C {devices/lab_pin.sym} 420 170 0 1 {name=lMNA1_420_170 lab=PG}
C {devices/lab_pin.sym} 420 230 0 1 {name=lMNA1_420_230 lab=NA}
C {devices/lab_pin.sym} 420 200 0 1 {name=lMNA1_420_200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNA2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 200 0 0 {name=lMNA2_580_200 lab=ZB}
C {devices/lab_pin.sym} 620 170 0 1 {name=lMNA2_620_170 lab=NA}
C {devices/lab_pin.sym} 620 230 0 1 {name=lMNA2_620_230 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=lMNA2_620_200 lab=VSS}
T {minimum series n stack pulls PG down slowly,
parallel p pull it up fast (p output off first)} 360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPB1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 0 0 0 {name=lMPB1_880_0 lab=Z}
C {devices/lab_pin.sym} 920 30 0 1 {name=lMPB1_920_30 lab=NB}
C {devices/lab_pin.sym} 920 -30 0 1 {name=lMPB1_920_m30 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=lMPB1_920_0 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPB2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 0 0 0 {name=lMPB2_1080_0 lab=D}
C {devices/lab_pin.sym} 1120 30 0 1 {name=lMPB2_1120_30 lab=NG}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=lMPB2_1120_m30 lab=NB}
C {devices/lab_pin.sym} 1120 0 0 1 {name=lMPB2_1120_0 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNB1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 200 0 0 {name=lMNB1_880_200 lab=D}
C {devices/lab_pin.sym} 920 170 0 1 {name=lMNB1_920_170 lab=NG}
C {devices/lab_pin.sym} 920 230 0 1 {name=lMNB1_920_230 lab=VSS}
C {devices/lab_pin.sym} 920 200 0 1 {name=lMNB1_920_200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MNB2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 200 0 0 {name=lMNB2_1080_200 lab=Z}
C {devices/lab_pin.sym} 1120 170 0 1 {name=lMNB2_1120_170 lab=NG}
C {devices/lab_pin.sym} 1120 230 0 1 {name=lMNB2_1120_230 lab=VSS}
C {devices/lab_pin.sym} 1120 200 0 1 {name=lMNB2_1120_200 lab=VSS}
T {series p stack raises NG slowly,
parallel n drop it fast (n output off first)} 860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPO
L=0.35
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 0 0 0 {name=lMPO_1380_0 lab=PG}
C {devices/lab_pin.sym} 1420 30 0 1 {name=lMPO_1420_30 lab=OUT}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=lMPO_1420_m30 lab=VREF}
C {devices/lab_pin.sym} 1420 0 0 1 {name=lMPO_1420_0 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MNO
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 200 0 0 {name=lMNO_1380_200 lab=NG}
C {devices/lab_pin.sym} 1420 170 0 1 {name=lMNO_1420_170 lab=OUT}
C {devices/lab_pin.sym} 1420 230 0 1 {name=lMNO_1420_230 lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=lMNO_1420_200 lab=VSS}
T {12 / 0.35: about the on-resistance of the 1 / 0.15 pull-down, so the
P and N top plates, whose bottom plates are driven in complement, see
equal driver impedance while the comparator kicks them. At 4 / 0.35 a
10 mV common-mode kick came out 4 mV differential. L = 0.35 because
the three-state gate sits only 0.12 V above VREF at 1.62 V, where
2 / 0.15 let a three-state MSB plate drift 3.7 mV/us at ff and 85 C} 1520 -40 0 0 0.2 0.2 {}
T {1 / 0.15: the same step down takes 37 ns at ss_cold} 1520 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 450 0 0 {name=CWZB
m=1
value=1f}
C {devices/lab_pin.sym} 200 420 0 0 {name=lCWZBp lab=ZB}
C {devices/lab_pin.sym} 200 480 0 0 {name=lCWZBm lab=VSS}
C {devices/capa.sym} 400 450 0 0 {name=CWPG
m=1
value=1f}
C {devices/lab_pin.sym} 400 420 0 0 {name=lCWPGp lab=PG}
C {devices/lab_pin.sym} 400 480 0 0 {name=lCWPGm lab=VSS}
C {devices/capa.sym} 600 450 0 0 {name=CWNG
m=1
value=1f}
C {devices/lab_pin.sym} 600 420 0 0 {name=lCWNGp lab=NG}
C {devices/lab_pin.sym} 600 480 0 0 {name=lCWNGm lab=VSS}
C {devices/capa.sym} 800 450 0 0 {name=CWNA
m=1
value=0.5f}
C {devices/lab_pin.sym} 800 420 0 0 {name=lCWNAp lab=NA}
C {devices/lab_pin.sym} 800 480 0 0 {name=lCWNAm lab=VSS}
C {devices/capa.sym} 1000 450 0 0 {name=CWNB
m=1
value=0.5f}
C {devices/lab_pin.sym} 1000 420 0 0 {name=lCWNBp lab=NB}
C {devices/lab_pin.sym} 1000 480 0 0 {name=lCWNBm lab=VSS}
T {estimated wire loads} 160 520 0 0 0.2 0.2 {}
