v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
topsw.sch   Top-plate switch to VCM with its own S inverter
==============================================================================} -60 -360 0 0 0.3 0.3 {}
T {The open switch holds a floating top plate up to 0.71 V above or below VCM
for a whole bit cycle, above VDD at 1.62 V, where a low-Vt pMOS leaks tens of
nA, so the pMOS is high-Vt. When SMP rises the bottom plates kick a top plate
up to 0.55 V above VCM. With VCM on its source the nMOS is in weak inversion
there at ss_cold and slews at about 1 uA, so the pMOS carries that part.} -60 -290 0 0 0.25 0.25 {}
C {devices/iopin.sym} -40 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -40 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -40 -160 0 0 {name=p3 lab=A}
C {devices/iopin.sym} -40 -140 0 0 {name=p4 lab=B}
C {devices/ipin.sym} -40 -120 0 0 {name=p5 lab=S}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN
L=0.15
W=100
nf=8
mult=1
ad=20.125
pd=128.22
as=16.5
ps=102.64
nrd=0.0029 nrs=0.0029
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 0 0 0 {name=lMN_180_0 lab=S}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lMN_220_m30 lab=A}
C {devices/lab_pin.sym} 220 30 0 1 {name=lMN_220_30 lab=B}
C {devices/lab_pin.sym} 220 0 0 1 {name=lMN_220_0 lab=VSS}
T {100 / 0.15 lvt: 19 kOhm at VCM at ss_cold, for
plates below VCM and the last millivolts of every reset.
8 fingers, B on the 4 inner diffusions only} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 0 0 0 {name=MP
L=0.18
W=16
nf=2
mult=1
ad=2.4
pd=16.6
as=4.72
ps=33.18
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 0 0 0 {name=lMP_680_0 lab=SB}
C {devices/lab_pin.sym} 720 30 0 1 {name=lMP_720_30 lab=B}
C {devices/lab_pin.sym} 720 -30 0 1 {name=lMP_720_m30 lab=A}
C {devices/lab_pin.sym} 720 0 0 1 {name=lMP_720_0 lab=VDD}
T {16 / 0.18 hvt: 0.05 mV left 1.25 us after the kick at ss_cold,
where L = 0.5 left 1.6 mV. L = 0.15 leaks 0.4 nA with the plate
0.09 V above a 1.62 V supply at ff and 85 C, five times as much.
2 fingers, B on the middle diffusion} 640 60 0 0 0.2 0.2 {}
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
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 250 0 0 {name=lMPI_680_250 lab=S}
C {devices/lab_pin.sym} 720 280 0 1 {name=lMPI_720_280 lab=SB}
C {devices/lab_pin.sym} 720 220 0 1 {name=lMPI_720_220 lab=VDD}
C {devices/lab_pin.sym} 720 250 0 1 {name=lMPI_720_250 lab=VDD}
T {1 / 0.35: off while converting, so at least 0.35 long.
SB falls to 10 % in 0.5 ns at ss_cold} 140 310 0 0 0.2 0.2 {}
T {1.5 / 0.15 hvt: off while sampling, where a regular-Vt
0.84 / 0.15 leaked 37 nA at ff_hot. The same as in
tgate, SB rises to 90 % in 1 ns at ss_cold} 640 310 0 0 0.2 0.2 {}
