v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* comparator.sym   Switched double-tail comparator symbol
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -60 -50 -50 -40 {}
L 4 -50 -40 -60 -30 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CLK dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=INP dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=INN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Q dir=out}
B 5 77.5 17.5 82.5 22.5 {name=QB dir=out}
T {VDD} 4 -56 0 0 0.2 0.2 {}
T {VSS} 4 44 0 0 0.2 0.2 {}
T {CLK} -46 -46 0 0 0.2 0.2 {}
T {INP} -54 -6 0 0 0.2 0.2 {}
T {INN} -54 34 0 0 0.2 0.2 {}
T {Q} 54 -26 0 1 0.2 0.2 {}
T {QB} 54 14 0 1 0.2 0.2 {}
T {@symname} -40 64 0 0 0.25 0.25 {}
T {@name} 64 -76 0 0 0.25 0.25 {}
