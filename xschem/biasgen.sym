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
B 5 -82.5 -82.5 -77.5 -77.5 {name=IREF dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=TRIM3 dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=TRIM2 dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TRIM1 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=TRIM0 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=TEST dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=SENSE dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=RC dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=VA dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=VSNK dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=VCQ dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VBQ dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VBUF dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=SC dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=VCC dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
T {IREF} -75 -86 0 0 0.12 0.12 {}
T {TRIM3} -75 -66 0 0 0.12 0.12 {}
T {TRIM2} -75 -46 0 0 0.12 0.12 {}
T {TRIM1} -75 -26 0 0 0.12 0.12 {}
T {TRIM0} -75 -6 0 0 0.12 0.12 {}
T {TEST} -75 14 0 0 0.12 0.12 {}
T {SENSE} -75 34 0 0 0.12 0.12 {}
T {RC} 75 -86 0 1 0.12 0.12 {}
T {VA} 75 -66 0 1 0.12 0.12 {}
T {VSNK} 75 -46 0 1 0.12 0.12 {}
T {VCQ} 75 -26 0 1 0.12 0.12 {}
T {VBQ} 75 -6 0 1 0.12 0.12 {}
T {VBUF} 75 14 0 1 0.12 0.12 {}
T {SC} 75 34 0 1 0.12 0.12 {}
T {VCC} 75 54 0 1 0.12 0.12 {}
T {VSS} 75 74 0 1 0.12 0.12 {}
T {@symname} -30 70 0 0 0.2 0.2 {}
T {@name} -60 -120 0 0 0.2 0.2 {}
