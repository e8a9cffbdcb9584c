v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resbias: plain resistive bias of the Gm pair, the comparison article for the active bias (never in the
product netlist). A replica follower makes VR at the Qgm base voltage, stiffly decoupled; each base is fed
from VR through rhigh (no larger than the linearizer's feed) and shunted at RF by rppd + cap_cmim, so the
input resistance, the gain and the quiescent current match the linearizer's while the base DC stays fixed.
MOS junction areas: the kit's sg13 MOS subcircuits compute as/ad/ps/pd from w and ng when left 0 (pre_layout=1).} -600 -800 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VA}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSNK}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VCQ}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=BP}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=BN}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=1e-6 l=0.69e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VA}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=AR}
T {R1: rhigh 1.2 kohm, as the linearizer's feed,
so the follower's base drop matches Qc's} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=VCQ}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=AR}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=VR}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=VSS}
T {Q1: replica follower, Nx=1 as Qc: VR sits at
Qc's emitter voltage; carries the sink and both Qgm base currents} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M1 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=VR}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=VSNK}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=SD}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=VSS}
T {M1: sink, the VSNK reference device (w=10u l=2u ng=2);
with R7 it carries ~92 uA, so the follower (plus 6 uA of
Qgm base current) runs at Qc's density (~100 uA an emitter)} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1 model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 lab=VR}
C {lab_pin.sym} 1600 30 0 0 {name=l14 lab=VSS}
T {C1: 115x115 um, 20 pF: VR stiff at RF
(9 ohm at 900 MHz), so the base DC is fixed} 1640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R3 w=4e-6 l=0.75e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l15 lab=VR}
C {lab_pin.sym} 0 430 0 0 {name=l16 lab=BP}
T {R3: rhigh feed 300 ohm, 4 um wide: of the feeds recorded from 0 to 1.2 kohm
(doc/feed_record.md) the one whose matched reference compresses last} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R5 w=2e-6 l=14.73e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l17 lab=BP}
C {lab_pin.sym} 400 430 0 0 {name=l18 lab=SP}
T {R5: rppd 1.94 kohm AC shunt: with the 300 ohm feed it matches the
linearizer's 250 ohm input shunt (gain within 0.1 dB)} 440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=C2 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l19 lab=SP}
C {lab_pin.sym} 800 430 0 0 {name=l20 lab=VSS}
T {C2: 50x50 um, 3.8 pF (47 ohm at 900 MHz):
sets the shunt's reactance to the linearizer's} 840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R4 w=4e-6 l=0.75e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l21 lab=VR}
C {lab_pin.sym} 0 830 0 0 {name=l22 lab=BN}
T {R4: as R3} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=R6 w=2e-6 l=14.73e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l23 lab=BN}
C {lab_pin.sym} 400 830 0 0 {name=l24 lab=SN}
T {R6: as R5} 440 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=C3 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l25 lab=SN}
C {lab_pin.sym} 800 830 0 0 {name=l26 lab=VSS}
T {C3: as C2} 840 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C4 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l27 lab=VCQ}
C {lab_pin.sym} 1200 830 0 0 {name=l28 lab=VSS}
T {C4: VCQ decoupling, 2.4 pF (only the follower's DC)} 1240 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 800 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l29 lab=VR}
C {lab_pin.sym} 1600 830 0 0 {name=l30 lab=VSS}
T {C5: estimated wire load, VR (runs to both sides)} 1640 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R7 w=4e-6 l=1.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l31 lab=SD}
C {lab_pin.sym} 1200 430 0 0 {name=l32 lab=VSS}
T {R7: 100 ohm source degeneration of M1: the follower also
carries both Qgm base currents; this sets it back to Qc's
current density so the core current matches within 1%} 1240 380 0 0 0.2 0.2 {}
