v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=CP dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=CN dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=LOBP dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=LOBN dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VBQ dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=QP dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=QN dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=RC dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VCC dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
T {CP} -75 -106 0 0 0.15 0.15 {}
T {CN} -75 -86 0 0 0.15 0.15 {}
T {LOBP} -75 -66 0 0 0.15 0.15 {}
T {LOBN} -75 -46 0 0 0.15 0.15 {}
T {VBQ} -75 -26 0 0 0.15 0.15 {}
T {QP} -75 -6 0 0 0.15 0.15 {}
T {QN} -75 14 0 0 0.15 0.15 {}
T {RC} -75 34 0 0 0.15 0.15 {}
T {VCC} -75 54 0 0 0.15 0.15 {}
T {VSS} -75 74 0 0 0.15 0.15 {}
T {@symname} -20 -10 0 0 0.25 0.25 {}
T {@name} -60 -115 0 0 0.2 0.2 {}
