v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad: switching quad of the Kaumix core with its loads. Q1..Q4 npn13G2 Nx=2, bases fed from VBQ through rhigh,
rppd loads RL per side under a common rppd RCM from VCC, IF capacitor across the collectors.
Layout intent (common centroid, 2 x 2 cross-quad, dummies around): top row Q1 Q2 (emitters CP), bottom row Q3 Q4
(emitters CN); the LOBP devices Q1/Q4 and the LOBN devices Q2/Q3 sit on the diagonals, so each LO phase, each
emitter pair and each collector pair has its centroid at the array centre. The schematic keeps that placement.
MOS-free block: no junction areas to give (HBTs and passives carry their own geometry).} -600 -800 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=CP}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=CN}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=LOBP}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=LOBN}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VBQ}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=QP}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=QN}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=RC}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=VCC}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=QP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=LOBP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=CP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {Q1: Nx=2, 2 mA peak when switched on = 1 mA an emitter,
near peak fT; RF peaks (~4 mA) stay under 2 x 3.5 mA} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=QN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=LOBN}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=CP}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {Q2: as Q1 (pair with Q1 on CP)} 450 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=QP}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=LOBN}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=CN}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
T {Q3: as Q1 (pair with Q4 on CN)} 50 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=QN}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=LOBP}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=CN}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=VSS}
T {Q4: as Q1} 450 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=R1 w=1e-6 l=3.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=VBQ}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=LOBP}
T {R1: ~5 kohm rhigh base feed: ~10 mV drop at the ~2 uA
base current, 3 kohm+ shunt on the LO at the base;
with the 2 pF DC block of lo_in, corner ~16 MHz} 840 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=R2 w=1e-6 l=3.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l19 lab=VBQ}
C {lab_pin.sym} 800 230 0 0 {name=l20 lab=LOBN}
T {R2: as R1} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R3 w=6e-6 l=4.82e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l21 lab=RC}
C {lab_pin.sym} 1400 30 0 0 {name=l22 lab=QP}
T {R3 (RL): 220 ohm rppd, 0.44 V at 2 mA: low enough that a stiffly
biased Gm compresses on current ~2.5 dB below the quad window, which the
active bias reaches (-3 dBm out: 2.4 mA of RF current a side);
6 um wide for 2 mA standing, ~4 mA peaks} 1440 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=R4 w=6e-6 l=4.82e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l23 lab=RC}
C {lab_pin.sym} 1400 230 0 0 {name=l24 lab=QN}
T {R4 (RL): as R3, matched pair} 1440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R5 w=20e-6 l=11.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l25 lab=VCC}
C {lab_pin.sym} 2000 30 0 0 {name=l26 lab=RC}
T {R5 (RCM): 150 ohm rppd, common load: carries the 4 mA core
plus the 0 to 3 mA bleed (so the load drop grows with VCC);
20 um wide for ~9 mA under drive} 2040 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=C1 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l27 lab=QP}
C {lab_pin.sym} 2000 230 0 0 {name=l28 lab=QN}
T {C1 (IF cap): 31.6 x 31.6 um, 1.5 pF across QP-QN: with 2 x RL
the differential pole is ~240 MHz: -0.7 dB at 100 MHz, the 1 GHz LO
leak 3.5 dB under a 1 pF cap's (isolation margin), the 1.9 GHz sum
~20 dB under the IF, so the followers never slew on it} 2040 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l29 lab=QP}
C {lab_pin.sym} 0 530 0 0 {name=l30 lab=VSS}
T {C2: estimated wire load, QP: collectors, RL,
IF cap and the run to the buffer base} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l31 lab=QN}
C {lab_pin.sym} 400 530 0 0 {name=l32 lab=VSS}
T {C3: estimated wire load, QN: as QP} 440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l33 lab=CP}
C {lab_pin.sym} 800 530 0 0 {name=l34 lab=VSS}
T {C4: estimated wire load, CP: quad side
of the run (gm_stage holds the rest)} 840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l35 lab=CN}
C {lab_pin.sym} 1200 530 0 0 {name=l36 lab=VSS}
T {C5: estimated wire load, CN: as CP} 1240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 500 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 470 0 0 {name=l37 lab=RC}
C {lab_pin.sym} 1600 530 0 0 {name=l38 lab=VSS}
T {C6: estimated wire load, RC: load tap,
bleed and VBQ string sense lines} 1640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 500 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 470 0 0 {name=l39 lab=LOBP}
C {lab_pin.sym} 2000 530 0 0 {name=l40 lab=VSS}
T {C7: estimated wire load, LOBP: base
wiring across the quad array} 2040 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 500 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 470 0 0 {name=l41 lab=LOBN}
C {lab_pin.sym} 2400 530 0 0 {name=l42 lab=VSS}
T {C8: estimated wire load, LOBN: as LOBP} 2440 480 0 0 0.2 0.2 {}
