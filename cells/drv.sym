v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -20 -60 -20 -40 {}
L 4 0 -60 0 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VREF dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=D dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=Z dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out}
T {@symname} -20 -5 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {VDD} -35 -35 0 0 0.15 0.15 {}
T {VREF} 5 -35 0 0 0.15 0.15 {}
T {VSS} 5 25 0 0 0.15 0.15 {}
T {D} -35 -27 0 0 0.15 0.15 {}
T {Z} -35 13 0 0 0.15 0.15 {}
T {OUT} 15 -7 0 0 0.15 0.15 {}
