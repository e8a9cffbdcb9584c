v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {linearizer: RF-coupled active bias of the Gm pair, one compensator a side.
Qc's base node A is fed from VA through rhigh and held at RF by Cb; its emitter feeds the Qgm base
through an rppd ballast and carries a standing current from an hv NMOS sink on VSNK. Under large drive
Qc's emitter rectifies upward (fixed average current, exponential device), lifting the Qgm base DC and
injecting current as the pair's effective Vbe is pulled down. Sizes from the large-signal sweep in gm_compress_tb:
the standing Qc current times the ballast sets the drive where injection starts.
The trim's sense devices (QS1..QS4) conduct only with TEST high: MS1, MS2 switch their emitter returns.
MOS junction areas: the kit's sg13 MOS subcircuits compute as/ad/ps/pd from w and ng when left 0 (pre_layout=1).} -600 -800 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VA}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSNK}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VCQ}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=BP}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=BN}
C {iopin.sym} -600 -200 0 0 {name=p7 lab=SC}
C {iopin.sym} -600 -160 0 0 {name=p8 lab=TEST}
C {iopin.sym} -600 -120 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=1e-6 l=0.69e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VA}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=AP}
T {R1: rhigh 1.18 kohm feed (0.9 mV at Qc's base current); x Cb = 6.0 ns at
tt, 9.3 ns at slow_cold (1.67 kohm x 5.56 pF there): a 60 ns p1db step holds 6.5 tau} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=AP}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=VSS}
T {C1 (Cb): 58x58 um, 5.0 pF: 35 ohm at
900 MHz, holds node A against the RF} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 820 -30 0 0 {name=l5 lab=VCQ}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=AP}
C {lab_pin.sym} 820 30 0 0 {name=l7 lab=EQP}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=VSS}
T {Q1 (Qc): Nx=5 at 500 uA standing = 100 uA an emitter,
the VA replica's density; re 52 ohm; Vce = VCQ - 1.0 V: 0.8 to 1.0 V
(VCQ falls with temperature as this emitter does)} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=4e-6 l=2.82e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=EQP}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=BP}
T {R3: ballast 200 ohm: Qc starts lifting the base when the
base swing passes 500 uA x 200 ohm = 100 mV a side, so the pair
reaches the quad window at RL 220 ohm; re + ballast = 250 ohm shunt} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M1 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l11 lab=EQP}
C {lab_pin.sym} 1580 0 0 0 {name=l12 lab=VSNK}
C {lab_pin.sym} 1620 30 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l14 lab=VSS}
T {M1, M3..M6: five sinks, each identical to the VSNK reference
(w=10u l=2u ng=2, 100 uA): 500 uA standing; Vds ~0.93 V} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R2 w=1e-6 l=0.69e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l15 lab=VA}
C {lab_pin.sym} 0 430 0 0 {name=l16 lab=AN}
T {R2: as R1} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l17 lab=AN}
C {lab_pin.sym} 400 430 0 0 {name=l18 lab=VSS}
T {C2: as C1} 440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 820 370 0 0 {name=l19 lab=VCQ}
C {lab_pin.sym} 780 400 0 0 {name=l20 lab=AN}
C {lab_pin.sym} 820 430 0 0 {name=l21 lab=EQN}
C {lab_pin.sym} 820 400 0 0 {name=l22 lab=VSS}
T {Q2: as Q1} 860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R4 w=4e-6 l=2.82e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l23 lab=EQN}
C {lab_pin.sym} 1200 430 0 0 {name=l24 lab=BN}
T {R4: as R3} 1240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=M2 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l25 lab=EQN}
C {lab_pin.sym} 1580 400 0 0 {name=l26 lab=VSNK}
C {lab_pin.sym} 1620 430 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l28 lab=VSS}
T {M2, M7..M10: as M1, M3..M6} 1660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C3 model=cap_cmim w=56.6e-6 l=56.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l29 lab=VCQ}
C {lab_pin.sym} 0 830 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=C7 model=cap_cmim w=56.6e-6 l=56.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l37 lab=VCQ}
C {lab_pin.sym} 400 830 0 0 {name=l38 lab=VSS}
T {C3, C7: VCQ decoupling, two 56.6x56.6 um halves (the cmim's 8 pF
limit), 9.6 pF: 18 ohm at 900 MHz for the compensators' RF collector current} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 800 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l31 lab=VCQ}
C {lab_pin.sym} 800 830 0 0 {name=l32 lab=VSS}
T {C4: estimated wire load, VCQ (~100 um run)} 840 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l33 lab=EQP}
C {lab_pin.sym} 1200 830 0 0 {name=l34 lab=VSS}
T {C5: estimated wire load, EQP (sink drain)} 1240 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 800 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l35 lab=EQN}
C {lab_pin.sym} 1600 830 0 0 {name=l36 lab=VSS}
T {C6: estimated wire load, EQN} 1640 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M3 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l112 lab=EQP}
C {lab_pin.sym} 1980 0 0 0 {name=l113 lab=VSNK}
C {lab_pin.sym} 2020 30 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=M4 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l116 lab=EQP}
C {lab_pin.sym} 2380 0 0 0 {name=l117 lab=VSNK}
C {lab_pin.sym} 2420 30 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=M5 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l120 lab=EQP}
C {lab_pin.sym} 2780 0 0 0 {name=l121 lab=VSNK}
C {lab_pin.sym} 2820 30 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 0 0 0 {name=M6 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l124 lab=EQP}
C {lab_pin.sym} 3180 0 0 0 {name=l125 lab=VSNK}
C {lab_pin.sym} 3220 30 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 3220 0 0 0 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=M7 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l128 lab=EQN}
C {lab_pin.sym} 1980 400 0 0 {name=l129 lab=VSNK}
C {lab_pin.sym} 2020 430 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l131 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=M8 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l132 lab=EQN}
C {lab_pin.sym} 2380 400 0 0 {name=l133 lab=VSNK}
C {lab_pin.sym} 2420 430 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 2420 400 0 0 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 400 0 0 {name=M9 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l136 lab=EQN}
C {lab_pin.sym} 2780 400 0 0 {name=l137 lab=VSNK}
C {lab_pin.sym} 2820 430 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 2820 400 0 0 {name=l139 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 400 0 0 {name=M10 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 0 {name=l140 lab=EQN}
C {lab_pin.sym} 3180 400 0 0 {name=l141 lab=VSNK}
C {lab_pin.sym} 3220 430 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 3220 400 0 0 {name=l143 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 2800 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 2770 0 0 {name=l201 lab=SC}
C {lab_pin.sym} 380 2800 0 0 {name=l202 lab=EQP}
C {lab_pin.sym} 420 2830 0 0 {name=l203 lab=SEP}
C {lab_pin.sym} 420 2800 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 2800 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 2770 0 0 {name=l205 lab=SC}
C {lab_pin.sym} 580 2800 0 0 {name=l206 lab=EQP}
C {lab_pin.sym} 620 2830 0 0 {name=l207 lab=SEP}
C {lab_pin.sym} 620 2800 0 0 {name=l208 lab=VSS}
T {QS1, QS2: the trim's sense devices, drawn beside Qgm1, each Nx=1 at 0.5 mA
(Qgm's density), their bases on Qc's emitter: Qgm's base bias plus the
ballast's 0.6 mV, with a fifth of its RF; 1 mA = a quarter of the side's Gm} 660 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 3200 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 3170 0 0 {name=l209 lab=SC}
C {lab_pin.sym} 380 3200 0 0 {name=l210 lab=EQN}
C {lab_pin.sym} 420 3230 0 0 {name=l211 lab=SEN}
C {lab_pin.sym} 420 3200 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 3200 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 3170 0 0 {name=l213 lab=SC}
C {lab_pin.sym} 580 3200 0 0 {name=l214 lab=EQN}
C {lab_pin.sym} 620 3230 0 0 {name=l215 lab=SEN}
C {lab_pin.sym} 620 3200 0 0 {name=l216 lab=VSS}
T {QS3, QS4: as QS1, QS2 beside Qgm2} 660 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2800 0 0 {name=R5 w=10e-6 l=2.76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2770 0 0 {name=l217 lab=SEP}
T {R5: sense Re, 80 ohm = 2 Re less MS1's 1.07 ohm: half Re's width,
its length less 0.04 um, so the ratio holds over the rppd corners} 1240 2780 0 0 0.2 0.2 {}
N 1200 2830 1200 2850 {lab=SWP}
N 1200 2850 1200 2870 {lab=SWP}
N 1200 2850 1320 2850 {lab=SWP}
C {lab_wire.sym} 1260 2850 0 0 {name=l231 lab=SWP}
C {sg13g2_pr/cap_cpara.sym} 1320 2880 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1320 2910 0 0 {name=l241 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 2900 0 0 {name=MS1 l=0.13u w=560u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 2930 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 1200 2900 0 0 {name=l223 lab=VSS}
T {C8: estimated wire load, SWP (switch drain)} 1360 2860 0 0 0.2 0.2 {}
T {MS1: sense switch, on with TEST: 1.07 ohm tt, 1.46 ohm worst (ss, 1.08 V,
85 C), 28 fingers of 20u/0.13u; off, it holds SWP at the emitters' level,
under 1.32 V (lv rating)} 1240 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3200 0 0 {name=R6 w=10e-6 l=2.76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3170 0 0 {name=l219 lab=SEN}
T {R6: as R5} 1240 3180 0 0 0.2 0.2 {}
N 1200 3230 1200 3250 {lab=SWN}
N 1200 3250 1200 3270 {lab=SWN}
N 1200 3250 1320 3250 {lab=SWN}
C {lab_wire.sym} 1260 3250 0 0 {name=l232 lab=SWN}
C {sg13g2_pr/cap_cpara.sym} 1320 3280 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1320 3310 0 0 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 3300 0 0 {name=MS2 l=0.13u w=560u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 3330 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 1200 3300 0 0 {name=l226 lab=VSS}
T {C9: as C8, SWN} 1360 3260 0 0 0.2 0.2 {}
T {MS2: as MS1} 1240 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 2870 0 0 {name=R7 w=0.5e-6 l=10e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 2840 0 0 {name=l228 lab=TEST}
N 1100 2900 1160 2900 {lab=TG}
N 1100 2900 1100 2970 {lab=TG}
N 1100 2970 1100 3300 {lab=TG}
N 1100 3300 1160 3300 {lab=TG}
N 1040 2970 1100 2970 {lab=TG}
C {lab_wire.sym} 1130 3300 0 0 {name=l229 lab=TG}
C {sg13g2_pr/cap_cpara.sym} 1040 3000 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 3030 0 0 {name=l44 lab=VSS}
T {R7: rhigh 33 kohm gate feed: the open switches couple the sense
emitters' RF onto their 1.0 pF of gate; R7 keeps it off the TEST pin, whose
biasgen input sits a full VCC below its drain. 57 ns to close (1.7 pF).
C10: estimated wire load, TG (~90 um gate bar)} 700 2880 0 0 0.2 0.2 {}
