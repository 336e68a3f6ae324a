v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
cdac.sch   Binary-weighted MIM array, 512 units of 10 fF
==============================================================================} -60 -420 0 0 0.3 0.3 {}
T {Unit 2.086 x 2.086 um: the kit adds 0.15 um to each side at 2 fF/um2,
so a unit is 9.999 fF at tt and the array 5.120 pF.
Each group is one instance with m = mult = N. m multiplies the value and mult
shrinks the kit's mismatch draw by 1/sqrt(N). The symbol's own format writes
MF= and m= but never mult, and ngspice takes MF= silently, so every group
carries its own format line.} -60 -300 0 0 0.25 0.25 {}
C {devices/iopin.sym} -40 -120 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -40 -100 0 0 {name=p2 lab=B9}
C {devices/iopin.sym} -40 -80 0 0 {name=p3 lab=B8}
C {devices/iopin.sym} -40 -60 0 0 {name=p4 lab=B7}
C {devices/iopin.sym} -40 -40 0 0 {name=p5 lab=B6}
C {devices/iopin.sym} -40 -20 0 0 {name=p6 lab=B5}
C {devices/iopin.sym} -40 0 0 0 {name=p7 lab=B4}
C {devices/iopin.sym} -40 20 0 0 {name=p8 lab=B3}
C {devices/iopin.sym} -40 40 0 0 {name=p9 lab=B2}
C {devices/iopin.sym} -40 60 0 0 {name=p10 lab=B1}
C {devices/iopin.sym} -40 80 0 0 {name=p11 lab=BX}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CB9
model=cap_mim_m3_1
W=2.086
L=2.086
MF=256
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {devices/lab_pin.sym} 100 -30 0 0 {name=ltB9 lab=TOP}
C {devices/lab_pin.sym} 100 30 0 0 {name=lbB9 lab=B9}
T {256 units} 115 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 0 0 0 {name=CB8
model=cap_mim_m3_1
W=2.086
L=2.086
MF=128
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {devices/lab_pin.sym} 220 -30 0 0 {name=ltB8 lab=TOP}
C {devices/lab_pin.sym} 220 30 0 0 {name=lbB8 lab=B8}
T {128 units} 235 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 0 0 0 {name=CB7
model=cap_mim_m3_1
W=2.086
L=2.086
MF=64
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {devices/lab_pin.sym} 340 -30 0 0 {name=ltB7 lab=TOP}
C {devices/lab_pin.sym} 340 30 0 0 {name=lbB7 lab=B7}
T {64 units} 355 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 0 0 {name=CB6
model=cap_mim_m3_1
W=2.086
L=2.086
MF=32
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {devices/lab_pin.sym} 460 -30 0 0 {name=ltB6 lab=TOP}
C {devices/lab_pin.sym} 460 30 0 0 {name=lbB6 lab=B6}
T {32 units} 475 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 0 0 0 {name=CB5
model=cap_mim_m3_1
W=2.086
L=2.086
MF=16
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {devices/lab_pin.sym} 580 -30 0 0 {name=ltB5 lab=TOP}
C {devices/lab_pin.sym} 580 30 0 0 {name=lbB5 lab=B5}
T {16 units} 595 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CB4
model=cap_mim_m3_1
W=2.086
L=2.086
MF=8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {devices/lab_pin.sym} 700 -30 0 0 {name=ltB4 lab=TOP}
C {devices/lab_pin.sym} 700 30 0 0 {name=lbB4 lab=B4}
T {8 units} 715 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 0 0 0 {name=CB3
model=cap_mim_m3_1
W=2.086
L=2.086
MF=4
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {devices/lab_pin.sym} 820 -30 0 0 {name=ltB3 lab=TOP}
C {devices/lab_pin.sym} 820 30 0 0 {name=lbB3 lab=B3}
T {4 units} 835 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 0 0 0 {name=CB2
model=cap_mim_m3_1
W=2.086
L=2.086
MF=2
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {devices/lab_pin.sym} 940 -30 0 0 {name=ltB2 lab=TOP}
C {devices/lab_pin.sym} 940 30 0 0 {name=lbB2 lab=B2}
T {2 units} 955 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 0 0 0 {name=CB1
model=cap_mim_m3_1
W=2.086
L=2.086
MF=1
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=ltB1 lab=TOP}
C {devices/lab_pin.sym} 1060 30 0 0 {name=lbB1 lab=B1}
T {1 unit} 1075 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 0 0 0 {name=CBX
model=cap_mim_m3_1
W=2.086
L=2.086
MF=1
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=ltBX lab=TOP}
C {devices/lab_pin.sym} 1180 30 0 0 {name=lbBX lab=BX}
T {1 unit, BX} 1195 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 200 0 0 {name=CWTOP
m=1
value=250f}
C {devices/lab_pin.sym} 100 170 0 0 {name=lwt lab=TOP}
C {devices/lab_pin.sym} 100 230 0 0 {name=lwtg lab=0}
T {estimated wire load of the top-plate routing over the array.
The reset switch and the comparator input are simulated in their own
cells, and a = C / (C + Cpar) stays at 0.9 or more at tt while those
two add less than 320 fF.} 140 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 400 0 0 {name=CWB9
m=1
value=128f}
C {devices/lab_pin.sym} 100 370 0 0 {name=lwB9 lab=B9}
C {devices/lab_pin.sym} 100 430 0 0 {name=lwB9g lab=0}
C {devices/capa.sym} 220 400 0 0 {name=CWB8
m=1
value=64f}
C {devices/lab_pin.sym} 220 370 0 0 {name=lwB8 lab=B8}
C {devices/lab_pin.sym} 220 430 0 0 {name=lwB8g lab=0}
C {devices/capa.sym} 340 400 0 0 {name=CWB7
m=1
value=32f}
C {devices/lab_pin.sym} 340 370 0 0 {name=lwB7 lab=B7}
C {devices/lab_pin.sym} 340 430 0 0 {name=lwB7g lab=0}
C {devices/capa.sym} 460 400 0 0 {name=CWB6
m=1
value=16f}
C {devices/lab_pin.sym} 460 370 0 0 {name=lwB6 lab=B6}
C {devices/lab_pin.sym} 460 430 0 0 {name=lwB6g lab=0}
C {devices/capa.sym} 580 400 0 0 {name=CWB5
m=1
value=8f}
C {devices/lab_pin.sym} 580 370 0 0 {name=lwB5 lab=B5}
C {devices/lab_pin.sym} 580 430 0 0 {name=lwB5g lab=0}
C {devices/capa.sym} 700 400 0 0 {name=CWB4
m=1
value=4f}
C {devices/lab_pin.sym} 700 370 0 0 {name=lwB4 lab=B4}
C {devices/lab_pin.sym} 700 430 0 0 {name=lwB4g lab=0}
C {devices/capa.sym} 820 400 0 0 {name=CWB3
m=1
value=2f}
C {devices/lab_pin.sym} 820 370 0 0 {name=lwB3 lab=B3}
C {devices/lab_pin.sym} 820 430 0 0 {name=lwB3g lab=0}
C {devices/capa.sym} 940 400 0 0 {name=CWB2
m=1
value=1f}
C {devices/lab_pin.sym} 940 370 0 0 {name=lwB2 lab=B2}
C {devices/lab_pin.sym} 940 430 0 0 {name=lwB2g lab=0}
C {devices/capa.sym} 1060 400 0 0 {name=CWB1
m=1
value=0.5f}
C {devices/lab_pin.sym} 1060 370 0 0 {name=lwB1 lab=B1}
C {devices/lab_pin.sym} 1060 430 0 0 {name=lwB1g lab=0}
C {devices/capa.sym} 1180 400 0 0 {name=CWBX
m=1
value=0.5f}
C {devices/lab_pin.sym} 1180 370 0 0 {name=lwBX lab=BX}
C {devices/lab_pin.sym} 1180 430 0 0 {name=lwBXg lab=0}
T {estimated wire loads of the bottom plates to substrate, 0.5 fF a unit (met3 plate and fringe)} 100 460 0 0 0.2 0.2 {}
