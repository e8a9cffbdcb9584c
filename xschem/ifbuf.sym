v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=QP dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=QN dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IFP dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IFN dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBUF dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VCCG dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {QP} -75 -86 0 0 0.15 0.15 {}
T {QN} -75 -66 0 0 0.15 0.15 {}
T {IFP} -75 -46 0 0 0.15 0.15 {}
T {IFN} -75 -26 0 0 0.15 0.15 {}
T {VBUF} -75 -6 0 0 0.15 0.15 {}
T {VCCG} -75 14 0 0 0.15 0.15 {}
T {VSS} -75 34 0 0 0.15 0.15 {}
T {@symname} -20 -10 0 0 0.25 0.25 {}
T {@name} -60 -95 0 0 0.2 0.2 {}
