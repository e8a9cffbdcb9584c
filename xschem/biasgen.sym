v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110.0 80 -110.0 {}
L 4 -80 110.0 80 110.0 {}
L 4 -80 -110.0 -80 110.0 {}
L 4 80 -110.0 80 110.0 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=IREF dir=inout}
B 5 -82.5 -72.5 -77.5 -67.5 {name=TRIM3 dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=TRIM2 dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=TRIM1 dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=TRIM0 dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=TEST dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=SENSE dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=EN dir=inout}
B 5 77.5 -92.5 82.5 -87.5 {name=RC dir=inout}
B 5 77.5 -72.5 82.5 -67.5 {name=VA dir=inout}
B 5 77.5 -52.5 82.5 -47.5 {name=VSNK dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=VCQ dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=VBQ dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=VBUF dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=SC dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=VCCG dir=inout}
B 5 77.5 67.5 82.5 72.5 {name=VCC dir=inout}
B 5 77.5 87.5 82.5 92.5 {name=VSS dir=inout}
T {IREF} -75 -96.0 0 0 0.12 0.12 {}
T {TRIM3} -75 -76.0 0 0 0.12 0.12 {}
T {TRIM2} -75 -56.0 0 0 0.12 0.12 {}
T {TRIM1} -75 -36.0 0 0 0.12 0.12 {}
T {TRIM0} -75 -16.0 0 0 0.12 0.12 {}
T {TEST} -75 4.0 0 0 0.12 0.12 {}
T {SENSE} -75 24.0 0 0 0.12 0.12 {}
T {EN} -75 44.0 0 0 0.12 0.12 {}
T {RC} 75 -96.0 0 1 0.12 0.12 {}
T {VA} 75 -76.0 0 1 0.12 0.12 {}
T {VSNK} 75 -56.0 0 1 0.12 0.12 {}
T {VCQ} 75 -36.0 0 1 0.12 0.12 {}
T {VBQ} 75 -16.0 0 1 0.12 0.12 {}
T {VBUF} 75 4.0 0 1 0.12 0.12 {}
T {SC} 75 24.0 0 1 0.12 0.12 {}
T {VCCG} 75 44.0 0 1 0.12 0.12 {}
T {VCC} 75 64.0 0 1 0.12 0.12 {}
T {VSS} 75 84.0 0 1 0.12 0.12 {}
T {@symname} -30 80.0 0 0 0.2 0.2 {}
T {@name} -60 -130.0 0 0 0.2 0.2 {}
