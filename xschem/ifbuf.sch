v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ifbuf: IF output buffers of the Kaumix macro. Two npn13G2 emitter followers (bases QP/QN, emitters IFP/IFN)
whose collectors sit under sg13_hv NMOS cascodes with gates tied straight to VCC (no DC gate current, so the
gate is VCC exactly; the collector sits one hv Vgs, ~1.3 V with body effect, below VCC and keeps the follower
Vce near 0.9 V DC). sg13_hv NMOS sinks of 3.5 mA on each output, gate VBUF (35 x the biasgen reference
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
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VCC}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=CFP}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
T {M1 (cascode): 200/0.5 um, 20 fingers; wide so its Vgs at 3.5 mA is
~1.3 V with body effect, near Vth, where process and temperature
pull against each other (1.25 to 1.31 V over the corners):
follower Vce ~0.9 V DC at 3.3 V. Vds = Vgs; Vgb = VCC <= 3.6 V} 50 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=M2 l=0.5u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l5 lab=VCC}
C {lab_pin.sym} 780 -200 0 0 {name=l6 lab=VCC}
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
