v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
L 4 0 -140 0 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=TOP dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=B9 dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=B8 dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=B7 dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=B6 dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=B5 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=B4 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=B3 dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=B2 dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=B1 dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=BX dir=inout}
T {@symname} -20 -10 0 0 0.2 0.2 {}
T {@name} 65 -135 0 0 0.2 0.2 {}
T {TOP} 5 -115 0 0 0.15 0.15 {}
T {B9} -55 -107 0 0 0.15 0.15 {}
T {B8} -55 -87 0 0 0.15 0.15 {}
T {B7} -55 -67 0 0 0.15 0.15 {}
T {B6} -55 -47 0 0 0.15 0.15 {}
T {B5} -55 -27 0 0 0.15 0.15 {}
T {B4} -55 -7 0 0 0.15 0.15 {}
T {B3} -55 13 0 0 0.15 0.15 {}
T {B2} -55 33 0 0 0.15 0.15 {}
T {B1} -55 53 0 0 0.15 0.15 {}
T {BX} -55 73 0 0 0.15 0.15 {}
