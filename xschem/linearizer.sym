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
B 5 -82.5 -82.5 -77.5 -77.5 {name=VA dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSNK dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VCQ dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BP dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=BN dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=SC dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=TEST dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
T {VA} -75 -86 0 0 0.15 0.15 {}
T {VSNK} -75 -66 0 0 0.15 0.15 {}
T {VCQ} -75 -46 0 0 0.15 0.15 {}
T {BP} -75 -26 0 0 0.15 0.15 {}
T {BN} -75 -6 0 0 0.15 0.15 {}
T {SC} -75 14 0 0 0.15 0.15 {}
T {TEST} -75 34 0 0 0.15 0.15 {}
T {VSS} -75 54 0 0 0.15 0.15 {}
T {@symname} -20 -10 0 0 0.25 0.25 {}
T {@name} -60 -95 0 0 0.2 0.2 {}
