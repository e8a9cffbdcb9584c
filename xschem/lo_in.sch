v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo_in: LO input of the Kaumix macro. 50 ohm differential rppd termination across LOP-LON (two matched
25 ohm halves, centre tap LOCM left floating: it is a virtual ground for the differential LO), and cap_cmim
DC blocks from the pads onto the quad bases LOBP/LOBN, whose DC the quad sets from VBQ.
MOS-free block: no junction areas to give (passives carry their own geometry).} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=LOP}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=LON}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=LOBP}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=LOBN}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=10e-6 l=0.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=LOP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=LOCM}
T {R1: 25 ohm rppd half of the 50 ohm termination
(~7 ohm of heads at 10 um width); 10 um wide for
the ~6 mA peak LO current, low parasitic C} 40 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=10e-6 l=0.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=LOCM}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=LON}
T {R2: as R1, matched half} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=LOP}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=LOBP}
T {C1: 36.5 x 36.5 um, 2.0 pF DC block: 80 ohm at 1 GHz
against a quad base of ~3 kohm (5 kohm rhigh feed plus
~50 fF of base): < 0.3 dB of LO lost; with the rhigh
feed the high-pass corner is ~16 MHz} 640 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l7 lab=LON}
C {lab_pin.sym} 600 230 0 0 {name=l8 lab=LOBN}
T {C2: as C1, matched} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l9 lab=LOP}
C {lab_pin.sym} 0 530 0 0 {name=l10 lab=VSS}
T {C3: estimated wire load, LOP:
pad-to-termination run} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l11 lab=LON}
C {lab_pin.sym} 400 530 0 0 {name=l12 lab=VSS}
T {C4: estimated wire load, LON: as LOP} 440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l13 lab=LOBP}
C {lab_pin.sym} 800 530 0 0 {name=l14 lab=VSS}
T {C5: estimated wire load, LOBP: run
from the DC block to the quad} 840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l15 lab=LOBN}
C {lab_pin.sym} 1200 530 0 0 {name=l16 lab=VSS}
T {C6: estimated wire load, LOBN: as LOBP} 1240 480 0 0 0.2 0.2 {}
