v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
drv.sch   Three-state bottom-plate driver supplied from VREF
==============================================================================} -60 -520 0 0 0.3 0.3 {}
T {A bit change moves the plate through the helper pair, a current-limited switch
to each rail. The output pair follows through gate ramps of 50 to 100 ns, so the
top plate moves slowly enough for the held groups' drivers to follow it.
MPHL and MNHL must carry about equal currents. A falling B9 and a rising B8 (or
the reverse in the N array) then leave the top plate still, and any imbalance
pulls the smaller group past its rail.
During sampling KP and KN follow D. When SMP falls, PG and NG share charge with
them and MNX pulls PG down, so the output pair is on within a nanosecond and
absorbs the charge that the input switches release.
KP and KN ramp from VDD, never from VREF, to keep the reference charge of a fall
within the driver budget.} -60 -400 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 120 -30 0 1 {name=lMPZ_120_-30 lab=VDD}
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
C {devices/lab_pin.sym} 420 30 0 1 {name=lMPA1_420_30 lab=PF}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lMPA1_420_-30 lab=VDD}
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
C {devices/lab_pin.sym} 620 30 0 1 {name=lMPA2_620_30 lab=PF}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lMPA2_620_-30 lab=VDD}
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
C {devices/lab_pin.sym} 420 170 0 1 {name=lMNA1_420_170 lab=PF}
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=lMPB1_920_-30 lab=VDD}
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
C {devices/lab_pin.sym} 1120 30 0 1 {name=lMPB2_1120_30 lab=NF}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=lMPB2_1120_-30 lab=NB}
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
C {devices/lab_pin.sym} 920 170 0 1 {name=lMNB1_920_170 lab=NF}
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
C {devices/lab_pin.sym} 1120 170 0 1 {name=lMNB2_1120_170 lab=NF}
C {devices/lab_pin.sym} 1120 230 0 1 {name=lMNB2_1120_230 lab=VSS}
C {devices/lab_pin.sym} 1120 200 0 1 {name=lMNB2_1120_200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPH
L=0.17
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 0 0 0 {name=lMPH_1480_0 lab=PF}
C {devices/lab_pin.sym} 1520 30 0 1 {name=lMPH_1520_30 lab=OUT}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=lMPH_1520_-30 lab=HP}
C {devices/lab_pin.sym} 1520 0 0 1 {name=lMPH_1520_0 lab=VREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MPHL
L=2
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
C {devices/lab_pin.sym} 1780 0 0 0 {name=lMPHL_1780_0 lab=VSS}
C {devices/lab_pin.sym} 1820 30 0 1 {name=lMPHL_1820_30 lab=HP}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=lMPHL_1820_-30 lab=VREF}
C {devices/lab_pin.sym} 1820 0 0 1 {name=lMPHL_1820_0 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNH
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
C {devices/lab_pin.sym} 1480 200 0 0 {name=lMNH_1480_200 lab=NF}
C {devices/lab_pin.sym} 1520 170 0 1 {name=lMNH_1520_170 lab=OUT}
C {devices/lab_pin.sym} 1520 230 0 1 {name=lMNH_1520_230 lab=HN}
C {devices/lab_pin.sym} 1520 200 0 1 {name=lMNH_1520_200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNHL
L=2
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
C {devices/lab_pin.sym} 1780 200 0 0 {name=lMNHL_1780_200 lab=VREF}
C {devices/lab_pin.sym} 1820 170 0 1 {name=lMNHL_1820_170 lab=HN}
C {devices/lab_pin.sym} 1820 230 0 1 {name=lMNHL_1820_230 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=lMNHL_1820_200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=MPK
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
C {devices/lab_pin.sym} 80 700 0 0 {name=lMPK_80_700 lab=D}
C {devices/lab_pin.sym} 120 730 0 1 {name=lMPK_120_730 lab=KP}
C {devices/lab_pin.sym} 120 670 0 1 {name=lMPK_120_670 lab=VDD}
C {devices/lab_pin.sym} 120 700 0 1 {name=lMPK_120_700 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=MNL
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
C {devices/lab_pin.sym} 80 900 0 0 {name=lMNL_80_900 lab=VDD}
C {devices/lab_pin.sym} 120 870 0 1 {name=lMNL_120_870 lab=KP}
C {devices/lab_pin.sym} 120 930 0 1 {name=lMNL_120_930 lab=KL}
C {devices/lab_pin.sym} 120 900 0 1 {name=lMNL_120_900 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=MNK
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
C {devices/lab_pin.sym} 80 1100 0 0 {name=lMNK_80_1100 lab=D}
C {devices/lab_pin.sym} 120 1070 0 1 {name=lMNK_120_1070 lab=KL}
C {devices/lab_pin.sym} 120 1130 0 1 {name=lMNK_120_1130 lab=VSS}
C {devices/lab_pin.sym} 120 1100 0 1 {name=lMNK_120_1100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MNX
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
C {devices/lab_pin.sym} 380 1100 0 0 {name=lMNX_380_1100 lab=KPB}
C {devices/lab_pin.sym} 420 1070 0 1 {name=lMNX_420_1070 lab=KP}
C {devices/lab_pin.sym} 420 1130 0 1 {name=lMNX_420_1130 lab=KL}
C {devices/lab_pin.sym} 420 1100 0 1 {name=lMNX_420_1100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=MPI
L=8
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
C {devices/lab_pin.sym} 680 700 0 0 {name=lMPI_680_700 lab=KP}
C {devices/lab_pin.sym} 720 730 0 1 {name=lMPI_720_730 lab=KPB}
C {devices/lab_pin.sym} 720 670 0 1 {name=lMPI_720_670 lab=VDD}
C {devices/lab_pin.sym} 720 700 0 1 {name=lMPI_720_700 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MNI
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
C {devices/lab_pin.sym} 680 900 0 0 {name=lMNI_680_900 lab=KP}
C {devices/lab_pin.sym} 720 870 0 1 {name=lMNI_720_870 lab=KPB}
C {devices/lab_pin.sym} 720 930 0 1 {name=lMNI_720_930 lab=VSS}
C {devices/lab_pin.sym} 720 900 0 1 {name=lMNI_720_900 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MCP
L=6
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 700 0 0 {name=lMCP_380_700 lab=KP}
C {devices/lab_pin.sym} 420 730 0 1 {name=lMCP_420_730 lab=VDD}
C {devices/lab_pin.sym} 420 670 0 1 {name=lMCP_420_670 lab=VDD}
C {devices/lab_pin.sym} 420 700 0 1 {name=lMCP_420_700 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=MPC1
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
C {devices/lab_pin.sym} 980 700 0 0 {name=lMPC1_980_700 lab=D}
C {devices/lab_pin.sym} 1020 730 0 1 {name=lMPC1_1020_730 lab=PG}
C {devices/lab_pin.sym} 1020 670 0 1 {name=lMPC1_1020_670 lab=VDD}
C {devices/lab_pin.sym} 1020 700 0 1 {name=lMPC1_1020_700 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MPC2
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
C {devices/lab_pin.sym} 1180 700 0 0 {name=lMPC2_1180_700 lab=ZB}
C {devices/lab_pin.sym} 1220 730 0 1 {name=lMPC2_1220_730 lab=PG}
C {devices/lab_pin.sym} 1220 670 0 1 {name=lMPC2_1220_670 lab=VDD}
C {devices/lab_pin.sym} 1220 700 0 1 {name=lMPC2_1220_700 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MNS
L=0.15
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
C {devices/lab_pin.sym} 980 900 0 0 {name=lMNS_980_900 lab=ZB}
C {devices/lab_pin.sym} 1020 870 0 1 {name=lMNS_1020_870 lab=PG}
C {devices/lab_pin.sym} 1020 930 0 1 {name=lMNS_1020_930 lab=KP}
C {devices/lab_pin.sym} 1020 900 0 1 {name=lMNS_1020_900 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=MPSP
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=lMPSP_1180_1100 lab=Z}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=lMPSP_1220_1130 lab=PG}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=lMPSP_1220_1070 lab=KP}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=lMPSP_1220_1100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 1500 0 0 {name=MPKN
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
C {devices/lab_pin.sym} 80 1500 0 0 {name=lMPKN_80_1500 lab=D}
C {devices/lab_pin.sym} 120 1530 0 1 {name=lMPKN_120_1530 lab=KT}
C {devices/lab_pin.sym} 120 1470 0 1 {name=lMPKN_120_1470 lab=VDD}
C {devices/lab_pin.sym} 120 1500 0 1 {name=lMPKN_120_1500 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 1700 0 0 {name=MPL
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
C {devices/lab_pin.sym} 80 1700 0 0 {name=lMPL_80_1700 lab=VSS}
C {devices/lab_pin.sym} 120 1730 0 1 {name=lMPL_120_1730 lab=KN}
C {devices/lab_pin.sym} 120 1670 0 1 {name=lMPL_120_1670 lab=KT}
C {devices/lab_pin.sym} 120 1700 0 1 {name=lMPL_120_1700 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=MNKN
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
C {devices/lab_pin.sym} 380 1700 0 0 {name=lMNKN_380_1700 lab=D}
C {devices/lab_pin.sym} 420 1670 0 1 {name=lMNKN_420_1670 lab=KN}
C {devices/lab_pin.sym} 420 1730 0 1 {name=lMNKN_420_1730 lab=VSS}
C {devices/lab_pin.sym} 420 1700 0 1 {name=lMNKN_420_1700 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1700 0 0 {name=MCN
L=2.4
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
C {devices/lab_pin.sym} 680 1700 0 0 {name=lMCN_680_1700 lab=KN}
C {devices/lab_pin.sym} 720 1670 0 1 {name=lMCN_720_1670 lab=VSS}
C {devices/lab_pin.sym} 720 1730 0 1 {name=lMCN_720_1730 lab=VSS}
C {devices/lab_pin.sym} 720 1700 0 1 {name=lMCN_720_1700 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1700 0 0 {name=MND1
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
C {devices/lab_pin.sym} 980 1700 0 0 {name=lMND1_980_1700 lab=D}
C {devices/lab_pin.sym} 1020 1670 0 1 {name=lMND1_1020_1670 lab=NG}
C {devices/lab_pin.sym} 1020 1730 0 1 {name=lMND1_1020_1730 lab=VSS}
C {devices/lab_pin.sym} 1020 1700 0 1 {name=lMND1_1020_1700 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1700 0 0 {name=MND2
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
C {devices/lab_pin.sym} 1180 1700 0 0 {name=lMND2_1180_1700 lab=Z}
C {devices/lab_pin.sym} 1220 1670 0 1 {name=lMND2_1220_1670 lab=NG}
C {devices/lab_pin.sym} 1220 1730 0 1 {name=lMND2_1220_1730 lab=VSS}
C {devices/lab_pin.sym} 1220 1700 0 1 {name=lMND2_1220_1700 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=MPS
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
C {devices/lab_pin.sym} 980 1500 0 0 {name=lMPS_980_1500 lab=Z}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=lMPS_1020_1530 lab=NG}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=lMPS_1020_1470 lab=KN}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=lMPS_1020_1500 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=MPO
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
C {devices/lab_pin.sym} 1480 700 0 0 {name=lMPO_1480_700 lab=PG}
C {devices/lab_pin.sym} 1520 730 0 1 {name=lMPO_1520_730 lab=OUT}
C {devices/lab_pin.sym} 1520 670 0 1 {name=lMPO_1520_670 lab=VREF}
C {devices/lab_pin.sym} 1520 700 0 1 {name=lMPO_1520_700 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MNO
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
C {devices/lab_pin.sym} 1480 1500 0 0 {name=lMNO_1480_1500 lab=NG}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=lMNO_1520_1470 lab=OUT}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=lMNO_1520_1530 lab=VSS}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=lMNO_1520_1500 lab=VSS}
C {devices/capa.sym} 200 2150 0 0 {name=CWZB
m=1
value=1f}
C {devices/lab_pin.sym} 200 2120 0 0 {name=lCWZBp lab=ZB}
C {devices/lab_pin.sym} 200 2180 0 0 {name=lCWZBm lab=VSS}
C {devices/capa.sym} 350 2150 0 0 {name=CWPF
m=1
value=1f}
C {devices/lab_pin.sym} 350 2120 0 0 {name=lCWPFp lab=PF}
C {devices/lab_pin.sym} 350 2180 0 0 {name=lCWPFm lab=VSS}
C {devices/capa.sym} 500 2150 0 0 {name=CWNF
m=1
value=1f}
C {devices/lab_pin.sym} 500 2120 0 0 {name=lCWNFp lab=NF}
C {devices/lab_pin.sym} 500 2180 0 0 {name=lCWNFm lab=VSS}
C {devices/capa.sym} 650 2150 0 0 {name=CWPG
m=1
value=1f}
C {devices/lab_pin.sym} 650 2120 0 0 {name=lCWPGp lab=PG}
C {devices/lab_pin.sym} 650 2180 0 0 {name=lCWPGm lab=VSS}
C {devices/capa.sym} 800 2150 0 0 {name=CWNG
m=1
value=1f}
C {devices/lab_pin.sym} 800 2120 0 0 {name=lCWNGp lab=NG}
C {devices/lab_pin.sym} 800 2180 0 0 {name=lCWNGm lab=VSS}
C {devices/capa.sym} 950 2150 0 0 {name=CWNA
m=1
value=0.5f}
C {devices/lab_pin.sym} 950 2120 0 0 {name=lCWNAp lab=NA}
C {devices/lab_pin.sym} 950 2180 0 0 {name=lCWNAm lab=VSS}
C {devices/capa.sym} 1100 2150 0 0 {name=CWNB
m=1
value=0.5f}
C {devices/lab_pin.sym} 1100 2120 0 0 {name=lCWNBp lab=NB}
C {devices/lab_pin.sym} 1100 2180 0 0 {name=lCWNBm lab=VSS}
C {devices/capa.sym} 1250 2150 0 0 {name=CWKP
m=1
value=1f}
C {devices/lab_pin.sym} 1250 2120 0 0 {name=lCWKPp lab=KP}
C {devices/lab_pin.sym} 1250 2180 0 0 {name=lCWKPm lab=VSS}
C {devices/capa.sym} 1400 2150 0 0 {name=CWKN
m=1
value=1f}
C {devices/lab_pin.sym} 1400 2120 0 0 {name=lCWKNp lab=KN}
C {devices/lab_pin.sym} 1400 2180 0 0 {name=lCWKNm lab=VSS}
C {devices/capa.sym} 1550 2150 0 0 {name=CWKPB
m=1
value=1f}
C {devices/lab_pin.sym} 1550 2120 0 0 {name=lCWKPBp lab=KPB}
C {devices/lab_pin.sym} 1550 2180 0 0 {name=lCWKPBm lab=VSS}
T {ZB} 60 290 0 0 0.2 0.2 {}
T {helper gates} 360 290 0 0 0.2 0.2 {}
T {helper pair} 1460 290 0 0 0.2 0.2 {}
T {p ramp} 60 1200 0 0 0.2 0.2 {}
T {p output gate} 960 1200 0 0 0.2 0.2 {}
T {n ramp} 60 1800 0 0 0.2 0.2 {}
T {n output gate} 960 1800 0 0 0.2 0.2 {}
T {output pair} 1460 1800 0 0 0.2 0.2 {}
T {estimated wire loads} 160 2220 0 0 0.2 0.2 {}
T {minimum inverter} 150 60 0 0 0.2 0.2 {}
T {minimum NAND and NOR, each drives
one helper switch} 650 60 0 0 0.2 0.2 {}
T {1.5 / 0.17 and 0.42 / 0.15: small
switches next to OUT, whose channel
charge barely moves a 10 fF plate. The p
gate sits 0.12 V above VREF in three-state
at 1.62 V, where 0.84 / 0.15 leaked a plate
1.05 mV in 1 us at ff and 85 C. 0.84 / 0.2
and longer were too weak at ss and cold
and let the plates go 110 to 230 mV out} 1550 -160 0 0 0.2 0.2 {}
T {1.1 / 2 lvt at 1.5 V: about 17 uA.
Low-Vt so that its current follows
MNHL's over temperature (ratio 0.9
to 1.3 at the corners)} 1850 -80 0 0 0.2 0.2 {}
T {0.42 / 2, gate on VREF: about 16 uA
at any supply, like MPHL} 1850 230 0 0 0.2 0.2 {}
T {pulls KP up at once} 150 640 0 0 0.2 0.2 {}
T {0.42 / 18 limiter: about 3 uA, so PG
passes the p threshold about 35 ns
after D rises. L = 20 has no valid
model at ss} 150 850 0 0 0.2 0.2 {}
T {1 / 0.15: fast path for MNX} 150 1160 0 0 0.2 0.2 {}
T {1 / 0.15: ends the ramp once KP is low,
and pulls PG down when SMP falls} 450 1160 0 0 0.2 0.2 {}
T {3 / 6 p gate: about 150 fF, three times
PG, so PG drops to about 0.3 V within
a nanosecond when SMP falls} 450 620 0 0 0.2 0.2 {}
T {MPI 0.42 / 8: weak, so KPB rises only
late in the ramp and the pair draws
about 1 uA while KP passes through.
MNI minimum} 750 620 0 0 0.2 0.2 {}
T {turns the p output off at once,
three-state pull-up} 1050 620 0 0 0.2 0.2 {}
T {2 / 0.15 pass to KP: PG follows KP
within a nanosecond when SMP falls} 1050 960 0 0 0.2 0.2 {}
T {pulls KN up through MPL} 150 1440 0 0 0.2 0.2 {}
T {0.42 / 18 limiter: about 0.6 uA, so
the n output turns on about 50 ns
after D falls} 150 1760 0 0 0.2 0.2 {}
T {pulls KN down at once} 450 1760 0 0 0.2 0.2 {}
T {2 / 2.4 n gate: about 40 fF, sets
the n ramp with MPL} 750 1760 0 0 0.2 0.2 {}
T {turn the n output off at once,
three-state pull-down} 1050 1760 0 0 0.2 0.2 {}
T {pass to KN} 1050 1440 0 0 0.2 0.2 {}
T {12 / 0.35: about the on-resistance of the 1 / 0.15 pull-down, so the
P and N top plates, whose bottom plates are driven in complement, see
equal driver impedance while the comparator kicks them. At 4 / 0.35 a
10 mV common-mode kick came out 4 mV differential. L = 0.35 because
the three-state gate sits only 0.12 V above VREF at 1.62 V, where
2 / 0.15 let a three-state MSB plate drift 3.7 mV/us at ff and 85 C} 1620 660 0 0 0.2 0.2 {}
T {1 / 0.15: on-resistance matched to MPO} 1620 1490 0 0 0.2 0.2 {}
