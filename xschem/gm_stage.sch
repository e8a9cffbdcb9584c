v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_stage: transconductance pair of the Kaumix core. npn13G2 pair with rppd emitter degeneration to VSS,
no tail device; RF DC blocks from the pads onto the bases BP/BN, which the linearizer biases. Each side is
four Nx=1 devices (the trim's sense devices, in the linearizer, are drawn beside them).
MOS-free block. Junction areas: none here (HBTs and passives carry their own geometry).} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=RFP}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=RFN}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=BP}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=BN}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=CP}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=CN}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=RFP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=BP}
T {C1: 60x60 um, 5.4 pF: 33 ohm at 900 MHz,
< 10% of the ~360 ohm base shunt} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C2 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l3 lab=RFN}
C {lab_pin.sym} 0 430 0 0 {name=l4 lab=BN}
T {C2: as C1} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=CP}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=BP}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=EP}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {Q1, Q3, Q5, Q7 (Qgm1): four Nx=1 at 0.5 mA = 2 mA; four draws of
the kit's per-device mismatch, as one Nx=4 device's area would match;
RF peaks stay under 3.5 mA an emitter (ICmax)} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l100 lab=CP}
C {lab_pin.sym} 580 0 0 0 {name=l101 lab=BP}
C {lab_pin.sym} 620 30 0 0 {name=l102 lab=EP}
C {lab_pin.sym} 620 0 0 0 {name=l103 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l104 lab=CP}
C {lab_pin.sym} 780 0 0 0 {name=l105 lab=BP}
C {lab_pin.sym} 820 30 0 0 {name=l106 lab=EP}
C {lab_pin.sym} 820 0 0 0 {name=l107 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l108 lab=CP}
C {lab_pin.sym} 980 0 0 0 {name=l109 lab=BP}
C {lab_pin.sym} 1020 30 0 0 {name=l110 lab=EP}
C {lab_pin.sym} 1020 0 0 0 {name=l111 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 370 0 0 {name=l9 lab=CN}
C {lab_pin.sym} 380 400 0 0 {name=l10 lab=BN}
C {lab_pin.sym} 420 430 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 420 400 0 0 {name=l12 lab=VSS}
T {Q2, Q4, Q6, Q8 (Qgm2): as Q1} 460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 370 0 0 {name=l112 lab=CN}
C {lab_pin.sym} 580 400 0 0 {name=l113 lab=BN}
C {lab_pin.sym} 620 430 0 0 {name=l114 lab=EN}
C {lab_pin.sym} 620 400 0 0 {name=l115 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 370 0 0 {name=l116 lab=CN}
C {lab_pin.sym} 780 400 0 0 {name=l117 lab=BN}
C {lab_pin.sym} 820 430 0 0 {name=l118 lab=EN}
C {lab_pin.sym} 820 400 0 0 {name=l119 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 370 0 0 {name=l120 lab=CN}
C {lab_pin.sym} 980 400 0 0 {name=l121 lab=BN}
C {lab_pin.sym} 1020 430 0 0 {name=l122 lab=EN}
C {lab_pin.sym} 1020 400 0 0 {name=l123 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=20e-6 l=2.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=EP}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=VSS}
T {R1 (Re): 40 ohm, 80 mV at 2 mA; sets Gm with re + re_int;
20 um wide for the 2 mA standing and ~7 mA peaks} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R2 w=20e-6 l=2.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 800 430 0 0 {name=l16 lab=VSS}
T {R2: as R1} 840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l17 lab=BP}
C {lab_pin.sym} 1400 30 0 0 {name=l18 lab=VSS}
T {C3: estimated wire load, BP: DC-block bottom plate
side, ballast/feed taps, ~100 um of wire} 1440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l19 lab=BN}
C {lab_pin.sym} 1400 430 0 0 {name=l20 lab=VSS}
T {C4: estimated wire load, BN: as BP} 1440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l21 lab=CP}
C {lab_pin.sym} 2000 30 0 0 {name=l22 lab=VSS}
T {C5: estimated wire load, CP: run to the
quad emitters (~80 um)} 2040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 400 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l23 lab=CN}
C {lab_pin.sym} 2000 430 0 0 {name=l24 lab=VSS}
T {C6: estimated wire load, CN: as CP} 2040 380 0 0 0.2 0.2 {}
