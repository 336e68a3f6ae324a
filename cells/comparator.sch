v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* comparator.sch   Switched double-tail comparator with NOR output latch
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {first stage} 160 -680 0 0 0.4 0.4 {}
T {clock} 1260 -680 0 0 0.4 0.4 {}
T {second stage} 160 20 0 0 0.4 0.4 {}
T {NOR latch} 1260 20 0 0 0.4 0.4 {}
T {M3 and M4 must be gated from the opposite first-stage node, so the losing branch opens
once the decision is made. Gated from its own node, a switch holds tens of uA in evaluate.} 160 -20 0 0 0.25 0.25 {}
T {The first stage runs from clkd, so it integrates with its tail fully on
whatever the edge rate of CLK. Every pMOS is hvt because pfet_01v8
at L = 0.15 um leaks about 57 nA/um at ff_hot.} 1260 -300 0 0 0.25 0.25 {}
T {pair 16/0.6 nf=4: differential Vth sigma 2.5 mV} 40 -470 0 0 0.2 0.2 {}
T {4/0.15 lvt: stays in triode as its gate node falls
(regular Vt tripled the noise at ss_cold)} 40 -310 0 0 0.2 0.2 {}
T {tail 1/0.5: about 110 uA, 0.7 ns window at tt} 620 -110 0 0 0.2 0.2 {}
T {precharge 1/0.15} 40 -630 0 0 0.2 0.2 {}
T {control 2/0.15 hvt: restores the losing node} 490 -630 0 0 0.2 0.2 {}
T {20 fF: longer window, lower noise} 490 -330 0 0 0.2 0.2 {}
T {clock inverter 0.5/0.15 and 1/0.15} 1340 -630 0 0 0.2 0.2 {}
T {buffer 1/0.15 and 2/0.15} 1590 -630 0 0 0.2 0.2 {}
T {tail 4/0.15: regeneration current} 620 80 0 0 0.2 0.2 {}
T {latch pMOS 2/0.15, nMOS 1/0.15: even rise and fall} 40 200 0 0 0.2 0.2 {}
T {reset 4/0.15: outputs rise only once fn or fp is well below VDD,
so the first stage integrates over a wider swing} 430 500 0 0 0.2 0.2 {}
T {series pMOS 2/0.15 against nMOS 0.5/0.15: even edges} 1340 200 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -660 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -620 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -300 -580 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -300 -540 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -300 -500 0 0 {name=p6 lab=Q}
C {devices/opin.sym} -300 -460 0 0 {name=p7 lab=QB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -560 0 0 {name=M6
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l1 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 220 -590 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -530 2 0 {name=l3 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 220 -560 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 -560 0 0 {name=M9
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 430 -560 0 0 {name=l5 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 470 -590 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 -530 2 0 {name=l7 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 470 -560 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -560 0 0 {name=M8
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -560 0 0 {name=l9 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 720 -590 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -530 2 0 {name=l11 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 720 -560 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 950 -560 0 0 {name=M7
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 930 -560 0 0 {name=l13 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 970 -590 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 970 -530 2 0 {name=l15 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 970 -560 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=M1
L=0.6
W=16
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0.018 nrs=0.018
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l17 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 220 -430 2 0 {name=l18 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 220 -370 2 0 {name=l19 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 220 -400 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 -400 0 0 {name=M2
L=0.6
W=16
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0.018 nrs=0.018
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 930 -400 0 0 {name=l21 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 970 -430 2 0 {name=l22 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 970 -370 2 0 {name=l23 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 970 -400 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -400 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -430 2 0 {name=l25 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 450 -370 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -400 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -430 2 0 {name=l27 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 700 -370 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -240 0 0 {name=M3
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.073 nrs=0.073
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l29 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 220 -270 2 0 {name=l30 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 220 -210 2 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -240 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 -240 0 0 {name=M4
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.073 nrs=0.073
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 930 -240 0 0 {name=l33 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 970 -270 2 0 {name=l34 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 970 -210 2 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 970 -240 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 575 -100 0 0 {name=M5
L=0.5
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
C {devices/lab_pin.sym} 555 -100 0 0 {name=l37 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 595 -130 2 0 {name=l38 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 595 -70 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 595 -100 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -560 0 0 {name=M11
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -560 0 0 {name=l41 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1320 -590 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -530 2 0 {name=l43 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1320 -560 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=M10
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l45 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1320 -430 2 0 {name=l46 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1320 -370 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -400 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1550 -560 0 0 {name=M13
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1530 -560 0 0 {name=l49 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1570 -590 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1570 -530 2 0 {name=l51 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 1570 -560 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -400 0 0 {name=M12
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
C {devices/lab_pin.sym} 1530 -400 0 0 {name=l53 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1570 -430 2 0 {name=l54 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 1570 -370 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1570 -400 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 575 120 0 0 {name=M14
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.073 nrs=0.073
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 555 120 0 0 {name=l57 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 595 90 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 595 150 2 0 {name=l59 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 595 120 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 280 0 0 {name=M15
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 280 0 0 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 250 2 0 {name=l62 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 220 310 2 0 {name=l63 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 280 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 950 280 0 0 {name=M16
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 930 280 0 0 {name=l65 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 970 250 2 0 {name=l66 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 970 310 2 0 {name=l67 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 970 280 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=M17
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
C {devices/lab_pin.sym} 180 440 0 0 {name=l69 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 410 2 0 {name=l70 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 470 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 440 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 440 0 0 {name=M19
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.073 nrs=0.073
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 430 440 0 0 {name=l73 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 470 410 2 0 {name=l74 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 470 470 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 440 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=M20
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.073 nrs=0.073
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 440 0 0 {name=l77 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 720 410 2 0 {name=l78 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 720 470 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 440 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 950 440 0 0 {name=M18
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
C {devices/lab_pin.sym} 930 440 0 0 {name=l81 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 970 410 2 0 {name=l82 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 970 470 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 970 440 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 120 0 0 {name=M23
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l85 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1320 90 2 0 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 150 2 0 {name=l87 sig_type=std_logic lab=nqb}
C {devices/lab_pin.sym} 1320 120 2 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 280 0 0 {name=M24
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 280 0 0 {name=l89 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1320 250 2 0 {name=l90 sig_type=std_logic lab=nqb}
C {devices/lab_pin.sym} 1320 310 2 0 {name=l91 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1320 280 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=M21
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l93 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1320 410 2 0 {name=l94 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1320 470 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 440 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 440 0 0 {name=M22
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1430 440 0 0 {name=l97 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1470 410 2 0 {name=l98 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1470 470 2 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1470 440 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1650 120 0 0 {name=M27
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 120 0 0 {name=l101 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1670 90 2 0 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1670 150 2 0 {name=l103 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 1670 120 2 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1650 280 0 0 {name=M28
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 280 0 0 {name=l105 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1670 250 2 0 {name=l106 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 1670 310 2 0 {name=l107 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1670 280 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1650 440 0 0 {name=M25
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 440 0 0 {name=l109 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1670 410 2 0 {name=l110 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1670 470 2 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1670 440 2 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=M26
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l113 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1820 410 2 0 {name=l114 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1820 470 2 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 440 2 0 {name=l116 sig_type=std_logic lab=VSS}
