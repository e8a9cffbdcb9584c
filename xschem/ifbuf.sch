v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ifbuf: IF output buffers of the Kaumix macro. Two npn13G2 emitter followers (bases QP/QN, emitters IFP/IFN)
whose collectors sit under sg13_hv NMOS cascodes. Each cascode gate (GP, GN) follows its own follower's base:
two hv PMOS (a source follower from QP and a diode) lift it ~1.4 V above QP, under an rhigh pull-up that
clamps it near VCC at 3.0 to 3.3 V. So the follower collector sits one hv Vgs (~1.3 V) below the gate and
follows the base when the quad collectors fall under heavy drive (the average core current rises): the
follower Vce sits near 0.8 V DC and peaks at 1.45 V instead of 2.6 V at 3.6 V, 85 C, RF -3 dBm (vce bench, ff). sg13_hv NMOS sinks of 3.5 mA on each output, gate VBUF (35 x the biasgen reference
w=10u l=1u ng=1 at 100 uA). Load: 400 ohm differential plus 2 pF a side.
MOS junction areas: left 0 here; the kit's sg13 MOS subcircuits compute as/ad/ps/pd from w and ng (pre_layout=1).} -600 -900 0 0 0.3 0.3 {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=QP}
C {iopin.sym} -600 -460 0 0 {name=p2 lab=QN}
C {iopin.sym} -600 -420 0 0 {name=p3 lab=IFP}
C {iopin.sym} -600 -380 0 0 {name=p4 lab=IFN}
C {iopin.sym} -600 -340 0 0 {name=p5 lab=VBUF}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VCC}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=0.5u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VCC}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=CFP}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
T {M1 (cascode), gate GP: 200/0.5 um, 20 fingers; wide so its Vgs at 3.5 mA is
~1.3 V with body effect, near Vth, where process and temperature
pull against each other (1.25 to 1.31 V over the corners):
follower Vce ~0.7 to 1.0 V DC over 3.0 to 3.6 V. Vgb <= VCC <= 3.6 V} 50 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=M2 l=0.5u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l5 lab=VCC}
C {lab_pin.sym} 780 -200 0 0 {name=l6 lab=GN}
C {lab_pin.sym} 820 -170 0 0 {name=l7 lab=CFN}
C {lab_pin.sym} 820 -200 0 0 {name=l8 lab=VSS}
T {M2: as M1} 850 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=CFP}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=QP}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=IFP}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
T {Q1 (follower): Nx=8, 3.5 mA standing = 0.44 mA an emitter;
Nx=8 halves re_int against Nx=4: gain 0.94 instead of 0.92
into 200 ohm || 2 pF at 100 MHz; peaks ~5.5 mA (1.65 mA into
200 ohm, 0.4 mA into 2 pF) far under 8 x 3.5 mA; base
current ~5 uA, a 1.5 mV drop in RL} 50 30 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 820 70 0 0 {name=l13 lab=CFN}
C {lab_pin.sym} 780 100 0 0 {name=l14 lab=QN}
C {lab_pin.sym} 820 130 0 0 {name=l15 lab=IFN}
C {lab_pin.sym} 820 100 0 0 {name=l16 lab=VSS}
T {Q2: as Q1} 850 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M3 l=1u w=350u ng=35 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=IFP}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=VBUF}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=VSS}
T {M3 (sink): 350/1 um, 35 fingers = 35 x the VBUF reference
(10/1 um at 100 uA): 3.5 mA; Vds ~1.05 V DC matches the
diode reference; Vdsat ~0.2 V, so the -0.33 V output peak
leaves > 0.4 V across it} 50 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=M4 l=1u w=350u ng=35 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l21 lab=IFN}
C {lab_pin.sym} 780 400 0 0 {name=l22 lab=VBUF}
C {lab_pin.sym} 820 430 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l24 lab=VSS}
T {M4: as M3} 850 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l25 lab=IFP}
C {lab_pin.sym} 0 730 0 0 {name=l26 lab=VSS}
T {C1: estimated wire load, IFP:
emitter, sink and the run to the pad} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 700 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l27 lab=IFN}
C {lab_pin.sym} 400 730 0 0 {name=l28 lab=VSS}
T {C2: estimated wire load, IFN: as IFP} 440 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 700 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l29 lab=CFP}
C {lab_pin.sym} 800 730 0 0 {name=l30 lab=VSS}
T {C3: estimated wire load, CFP (short)} 840 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 700 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l31 lab=CFN}
C {lab_pin.sym} 1200 730 0 0 {name=l32 lab=VSS}
T {C4: estimated wire load, CFN (short)} 1240 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 700 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 670 0 0 {name=l33 lab=VBUF}
C {lab_pin.sym} 1600 730 0 0 {name=l34 lab=VSS}
T {C5: estimated wire load, VBUF: gate line
from biasgen to both sinks} 1640 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -600 0 0 {name=M5 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 0 {name=l35 lab=XP}
C {lab_pin.sym} 1580 -600 0 0 {name=l36 lab=QP}
C {lab_pin.sym} 1620 -570 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1620 -600 0 0 {name=l38 lab=XP}
T {M5 (gate level shift, source follower from QP): 20/0.5 um, wide
so it runs near weak inversion at 1 to 40 uA: the shift tracks QP
with a slope of ~0.9; body on its source (own n-well)} 1650 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -800 0 0 {name=M6 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 0 {name=l39 lab=GP}
C {lab_pin.sym} 1580 -800 0 0 {name=l40 lab=XP}
C {lab_pin.sym} 1620 -770 0 0 {name=l41 lab=XP}
C {lab_pin.sym} 1620 -800 0 0 {name=l42 lab=GP}
T {M6 (diode, as M5): a second ~0.7 V of shift, GP = QP + ~1.4 V} 1650 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 -1000 0 0 {name=R1 w=1e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -1030 0 0 {name=l43 lab=VCC}
C {lab_pin.sym} 1600 -970 0 0 {name=l44 lab=GP}
T {R1 (pull-up, rhigh ~20 kohm): 10 to 40 uA through M6/M5; GP rises
to VCC when QP + 1.4 V is above it (3.0 to 3.3 V), so there the
cascode is as with its gate on VCC} 1640 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -600 0 0 {name=M7 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -630 0 0 {name=l45 lab=XN}
C {lab_pin.sym} 2180 -600 0 0 {name=l46 lab=QN}
C {lab_pin.sym} 2220 -570 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2220 -600 0 0 {name=l48 lab=XN}
T {M7: as M5, from QN} 2250 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -800 0 0 {name=M8 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -830 0 0 {name=l49 lab=GN}
C {lab_pin.sym} 2180 -800 0 0 {name=l50 lab=XN}
C {lab_pin.sym} 2220 -770 0 0 {name=l51 lab=XN}
C {lab_pin.sym} 2220 -800 0 0 {name=l52 lab=GN}
T {M8: as M6} 2250 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 -1000 0 0 {name=R2 w=1e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -1030 0 0 {name=l53 lab=VCC}
C {lab_pin.sym} 2200 -970 0 0 {name=l54 lab=GN}
T {R2: as R1} 2240 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -1200 0 0 {name=C6 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -1230 0 0 {name=l55 lab=QP}
C {lab_pin.sym} 1600 -1170 0 0 {name=l56 lab=GP}
T {C6 (bootstrap, cap_cmim 40x40 um, ~2.4 pF): carries the fast part of QP's
swing onto GP, which the rhigh pull-up alone lifts only with ~10 ns; with
M1's gate capacitance (~0.7 pF) GP follows ~75% of a fast step at once
(0.6 pF left the follower at 1.62 V, 2.4 pF at 1.54 V before M9)} 1640 -1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -1200 0 0 {name=C7 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -1230 0 0 {name=l57 lab=QN}
C {lab_pin.sym} 2200 -1170 0 0 {name=l58 lab=GN}
T {C7: as C6, QN to GN} 2240 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -600 0 0 {name=M9 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 0 {name=l59 lab=CFP}
C {lab_pin.sym} 2780 -600 0 0 {name=l60 lab=VBUF}
C {lab_pin.sym} 2820 -570 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 2820 -600 0 0 {name=l62 lab=VSS}
T {M9 (keep-alive, 20/1 um = 2 x the VBUF reference: 0.2 mA): keeps M1
conducting when heavy drive cuts Q1 off (its emitter stuck on the sink),
so M1's Vgs stays above threshold and CFP cannot float up to GP - Vth:
Q1's Vce peak at 3.6 V, 85 C, RF -3 dBm falls ~0.1 V} 2850 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -600 0 0 {name=M10 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -630 0 0 {name=l63 lab=CFN}
C {lab_pin.sym} 3380 -600 0 0 {name=l64 lab=VBUF}
C {lab_pin.sym} 3420 -570 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 3420 -600 0 0 {name=l66 lab=VSS}
T {M10: as M9, on CFN} 3450 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 700 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 670 0 0 {name=l67 lab=GP}
C {lab_pin.sym} 2000 730 0 0 {name=l68 lab=VSS}
T {C8: estimated wire load, GP (cascode gate run)} 2040 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 700 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 670 0 0 {name=l69 lab=GN}
C {lab_pin.sym} 2400 730 0 0 {name=l70 lab=VSS}
T {C9: estimated wire load, GN} 2440 680 0 0 0.2 0.2 {}
