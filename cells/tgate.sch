v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
tgate.sch   Low-Vt transmission gate with its own S inverter
==============================================================================} -60 -360 0 0 0.3 0.3 {}
T {Low-Vt because regular-Vt gates go dead near 0.9 V at ss_cold.
One size for all 20 input switches, set by the MSB group (2.56 pF through 1 kOhm).
Worst on-resistance about 11 kOhm at ss_cold against a budget of 56 kOhm.} -60 -250 0 0 0.25 0.25 {}
C {devices/iopin.sym} -40 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -40 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -40 -160 0 0 {name=p3 lab=A}
C {devices/iopin.sym} -40 -140 0 0 {name=p4 lab=B}
C {devices/ipin.sym} -40 -120 0 0 {name=p5 lab=S}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 0 0 0 {name=lMN_180_0 lab=S}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lMN_220_m30 lab=A}
C {devices/lab_pin.sym} 220 30 0 1 {name=lMN_220_30 lab=B}
C {devices/lab_pin.sym} 220 0 0 1 {name=lMN_220_0 lab=VSS}
T {4 / 0.15 lvt: carries the inputs
up to about 0.9 V} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MP
L=1
W=8
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 0 0 0 {name=lMP_680_0 lab=SB}
C {devices/lab_pin.sym} 720 30 0 1 {name=lMP_720_30 lab=B}
C {devices/lab_pin.sym} 720 -30 0 1 {name=lMP_720_m30 lab=A}
C {devices/lab_pin.sym} 720 0 0 1 {name=lMP_720_0 lab=VDD}
T {8 / 1 lvt: carries the inputs above about 0.9 V. L = 1 is longer
than an input switch needs, and the gate still meets its budget.
Two fingers, with B on the shared middle column} 640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MNI
L=0.35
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
C {devices/lab_pin.sym} 180 250 0 0 {name=lMNI_180_250 lab=S}
C {devices/lab_pin.sym} 220 220 0 1 {name=lMNI_220_220 lab=SB}
C {devices/lab_pin.sym} 220 280 0 1 {name=lMNI_220_280 lab=VSS}
C {devices/lab_pin.sym} 220 250 0 1 {name=lMNI_220_250 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 250 0 0 {name=MPI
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 250 0 0 {name=lMPI_680_250 lab=S}
C {devices/lab_pin.sym} 720 280 0 1 {name=lMPI_720_280 lab=SB}
C {devices/lab_pin.sym} 720 220 0 1 {name=lMPI_720_220 lab=VDD}
C {devices/lab_pin.sym} 720 250 0 1 {name=lMPI_720_250 lab=VDD}
T {1 / 0.35: off while converting, so at least 0.35 long.
SB falls to 10 % in 0.6 ns at ss_cold} 140 310 0 0 0.2 0.2 {}
T {0.42 / 1 hvt: off while sampling, where a regular-Vt
0.84 / 0.15 leaked 37 nA at ff_hot. Weak on purpose: SB
rises over a few ns when SMP falls, so the p switch's
channel charge reaches a small plate slowly enough for its
driver to hold it (135 mV above VREF with a 1.5 / 0.15)} 640 310 0 0 0.2 0.2 {}
