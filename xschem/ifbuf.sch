v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=0.5u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M3 l=1u w=350u ng=35 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=VCCG}
N 20 -200 100 -200 {lab=VSS}
C {lab_pin.sym} 100 -200 0 0 {name=l5 lab=VSS}
N 20 0 100 0 {lab=VSS}
C {lab_pin.sym} 100 0 0 0 {name=l7 lab=VSS}
N 20 200 40 200 {lab=VSS}
N 40 200 40 230 {lab=VSS}
N 40 230 20 230 {lab=VSS}
N 20 230 20 260 {lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l12 lab=VSS}
N 20 -170 20 -100 {lab=CFP}
N 20 -100 20 -30 {lab=CFP}
N 20 -100 60 -100 {lab=CFP}
N 60 -100 100 -100 {lab=CFP}
N 100 -100 300 -100 {lab=CFP}
N 300 -100 300 -70 {lab=CFP}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -40 0 0 {name=M9 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 260 -40 220 -40 {lab=VBUF}
C {lab_pin.sym} 220 -40 0 0 {name=l21 lab=VBUF}
N 300 -40 320 -40 {lab=VSS}
N 320 -40 320 -10 {lab=VSS}
N 320 -10 300 -10 {lab=VSS}
N 300 -10 300 10 {lab=VSS}
C {lab_pin.sym} 300 10 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 -70 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 -40 0 0 {name=l28 lab=VSS}
C {lab_wire.sym} 60 -100 0 0 {name=l29 lab=CFP}
N 20 30 20 100 {lab=IFP}
N 20 100 20 170 {lab=IFP}
N 20 100 100 100 {lab=IFP}
N 100 100 200 100 {lab=IFP}
C {sg13g2_pr/cap_cpara.sym} 100 130 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 100 160 0 0 {name=l35 lab=VSS}
C {iopin.sym} 200 100 0 0 {name=p3 lab=IFP}
N -20 200 -50 200 {lab=VBUF}
N -50 200 -80 200 {lab=VBUF}
C {lab_pin.sym} -80 200 0 0 {name=l39 lab=VBUF}
N -420 0 -300 0 {lab=QP}
N -300 0 -200 0 {lab=QP}
N -200 0 -20 0 {lab=QP}
C {iopin.sym} -420 0 0 1 {name=p1 lab=QP}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -100 0 0 {name=M5 l=1u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -200 -100 -200 0 {lab=QP}
C {lab_pin.sym} -160 -70 0 0 {name=l46 lab=VSS}
N -160 -100 -130 -100 {lab=GP}
N -130 -100 -130 -150 {lab=GP}
N -130 -150 -160 -150 {lab=GP}
N -160 -130 -160 -150 {lab=GP}
N -160 -150 -160 -200 {lab=GP}
C {sg13g2_pr/rhigh.sym} -160 -260 0 0 {name=R1 w=1e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -160 -230 -160 -200 {lab=GP}
C {lab_pin.sym} -160 -290 0 0 {name=l54 lab=VCCG}
N -300 -200 -160 -200 {lab=GP}
N -160 -200 -80 -200 {lab=GP}
N -80 -200 -50 -200 {lab=GP}
N -50 -200 -20 -200 {lab=GP}
C {lab_wire.sym} -50 -200 0 0 {name=l59 lab=GP}
C {sg13g2_pr/cap_cpara.sym} -80 -170 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -80 -140 0 0 {name=l61 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -300 -100 2 0 {name=C6 model=cap_cmim w=56e-6 l=56e-6 m=1 spiceprefix=X}
N -300 -70 -300 0 {lab=QP}
N -300 -130 -300 -200 {lab=GP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -200 0 1 {name=M2 l=0.5u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 1 {name=M4 l=1u w=350u ng=35 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -230 0 1 {name=l68 lab=VCCG}
N 1280 -200 1200 -200 {lab=VSS}
C {lab_pin.sym} 1200 -200 0 1 {name=l70 lab=VSS}
N 1280 0 1200 0 {lab=VSS}
C {lab_pin.sym} 1200 0 0 1 {name=l72 lab=VSS}
N 1280 200 1260 200 {lab=VSS}
N 1260 200 1260 230 {lab=VSS}
N 1260 230 1280 230 {lab=VSS}
N 1280 230 1280 260 {lab=VSS}
C {lab_pin.sym} 1280 260 0 1 {name=l77 lab=VSS}
N 1280 -170 1280 -100 {lab=CFN}
N 1280 -100 1280 -30 {lab=CFN}
N 1280 -100 1240 -100 {lab=CFN}
N 1240 -100 1200 -100 {lab=CFN}
N 1200 -100 1000 -100 {lab=CFN}
N 1000 -100 1000 -70 {lab=CFN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -40 0 1 {name=M10 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1040 -40 1080 -40 {lab=VBUF}
C {lab_pin.sym} 1080 -40 0 1 {name=l86 lab=VBUF}
N 1000 -40 980 -40 {lab=VSS}
N 980 -40 980 -10 {lab=VSS}
N 980 -10 1000 -10 {lab=VSS}
N 1000 -10 1000 10 {lab=VSS}
C {lab_pin.sym} 1000 10 0 1 {name=l91 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 -70 0 1 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -40 0 1 {name=l93 lab=VSS}
C {lab_wire.sym} 1240 -100 0 1 {name=l94 lab=CFN}
N 1280 30 1280 100 {lab=IFN}
N 1280 100 1280 170 {lab=IFN}
N 1280 100 1200 100 {lab=IFN}
N 1200 100 1100 100 {lab=IFN}
C {sg13g2_pr/cap_cpara.sym} 1200 130 0 1 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 160 0 1 {name=l100 lab=VSS}
C {iopin.sym} 1100 100 0 1 {name=p4 lab=IFN}
N 1320 200 1350 200 {lab=VBUF}
N 1350 200 1380 200 {lab=VBUF}
C {lab_pin.sym} 1380 200 0 1 {name=l104 lab=VBUF}
N 1720 0 1600 0 {lab=QN}
N 1600 0 1500 0 {lab=QN}
N 1500 0 1320 0 {lab=QN}
C {iopin.sym} 1720 0 0 0 {name=p2 lab=QN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -100 0 1 {name=M6 l=1u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1500 -100 1500 0 {lab=QN}
C {lab_pin.sym} 1460 -70 0 1 {name=l111 lab=VSS}
N 1460 -100 1430 -100 {lab=GN}
N 1430 -100 1430 -150 {lab=GN}
N 1430 -150 1460 -150 {lab=GN}
N 1460 -130 1460 -150 {lab=GN}
N 1460 -150 1460 -200 {lab=GN}
C {sg13g2_pr/rhigh.sym} 1460 -260 0 1 {name=R2 w=1e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1460 -230 1460 -200 {lab=GN}
C {lab_pin.sym} 1460 -290 0 1 {name=l119 lab=VCCG}
N 1600 -200 1460 -200 {lab=GN}
N 1460 -200 1380 -200 {lab=GN}
N 1380 -200 1350 -200 {lab=GN}
N 1350 -200 1320 -200 {lab=GN}
C {lab_wire.sym} 1350 -200 0 1 {name=l124 lab=GN}
C {sg13g2_pr/cap_cpara.sym} 1380 -170 0 1 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1380 -140 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 -100 2 1 {name=C7 model=cap_cmim w=56e-6 l=56e-6 m=1 spiceprefix=X}
N 1600 -70 1600 0 {lab=QN}
N 1600 -130 1600 -200 {lab=GN}
T {m1 cascode 200/0.5 um, 20 fingers:
vgs ~1.3 v at 3.5 ma, near vth, so the
follower vce sits 0.5 to 0.9 v dc; drain on
vccg, so no vcc stands across it while off} 40 -300 0 0 0.15 0.15 {}
T {q1 follower nx=8, 0.44 ma an emitter:
half the re_int of nx=4, gain 0.94
into 200 ohm || 2 pf} 40 20 0 0 0.15 0.15 {}
T {m3 sink 350/1 um, 35 fingers = 35 x the
vbuf reference of biasgen (10/1 um, 0.1 ma)} 40 250 0 0 0.15 0.15 {}
T {m9 keep-alive 20/1 um, 0.2 ma:
holds m1 on while q1 cuts off} 240 40 0 0 0.15 0.15 {}
T {m5 shift 3.5/1 um: the 30 to 60 ua of drive lie
above its zero-tc current, so its vsg falls in the
cold and the follower vce peak does not grow there;
body on its source} -660 -160 0 0 0.15 0.15 {}
T {r1 rhigh 22 kohm from vccg:
no current with vccg off} -140 -300 0 0 0.15 0.15 {}
T {c6 bootstrap 56x56 um, 4.7 pf: qp's swing
onto gp, ~85% against m1's gate} -560 -20 0 0 0.15 0.15 {}
T {c1, c3, c8: wire loads of ifp,
cfp and gp; c5 of the vbuf line} -560 250 0 0 0.15 0.15 {}
T {side n as side p (q2, m2, m4, m10, m6, r2, c7, c2, c4, c9)} 900 300 0 0 0.15 0.15 {}
T {ifbuf: if output buffers, two npn followers under hv cascodes over hv sinks from vbuf.
each cascode gate gp/gn follows its own base through one hv pmos source follower under an rhigh
pull-up; drains and pull-ups hang from the switched rail vccg: with vccg and vbuf at 0 v nothing conducts.
mos junction areas: the kit's sg13 mos subcircuits compute them from w and ng.} -620 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -50 230 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -50 260 0 0 {name=l141 lab=VSS}
C {iopin.sym} -420 420 0 1 {name=p5 lab=VBUF}
C {iopin.sym} -420 460 0 1 {name=p6 lab=VCCG}
C {iopin.sym} -420 500 0 1 {name=p8 lab=VSS}
