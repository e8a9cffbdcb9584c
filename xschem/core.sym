v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -150 80 -150 {}
L 4 -80 180 80 180 {}
L 4 -80 -150 -80 180 {}
L 4 80 -150 80 180 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=RFP dir=inout}
T {RFP} -72 -126 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=RFN dir=inout}
T {RFN} -72 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=LOBP dir=inout}
T {LOBP} -72 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=LOBN dir=inout}
T {LOBN} -72 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VA dir=inout}
T {VA} -72 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSNK dir=inout}
T {VSNK} -72 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VCQ dir=inout}
T {VCQ} -72 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VBQ dir=inout}
T {VBQ} -72 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=QP dir=inout}
T {QP} -72 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=QN dir=inout}
T {QN} -72 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=RC dir=inout}
T {RC} -72 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=SC dir=inout}
T {SC} -72 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=TEST dir=inout}
T {TEST} -72 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VCC dir=inout}
T {VCC} -72 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VSS dir=inout}
T {VSS} -72 154 0 0 0.15 0.15 {}
T {@symname} -20 -10 0 0 0.25 0.25 {}
T {@name} -60 -145 0 0 0.2 0.2 {}
