v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: the part of Kaumix that is drawn. gm_stage (Qgm pair, Re, RF DC blocks), linearizer (the RF-coupled active bias
that sets the Qgm bases) and quad (switching quad, loads RL/RCM, IF capacitor). Bias lines VA, VSNK, VCQ, VBQ and the
load node RC come from biasgen; LOBP/LOBN from lo_in; QP/QN go to ifbuf; SC, the collectors of the trim's sense devices (in the linearizer), to biasgen; TEST, from the macro's pin, switches their
emitter returns. Hierarchical: no devices of its own; the
wire loads of the nets inside are on the leaf schematics (BP/BN, CP/CN in gm_stage and quad).} -120 -300 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=RFP}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=RFN}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=LOBP}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=LOBN}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VA}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSNK}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=VCQ}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=VBQ}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=QP}
C {iopin.sym} -300 -20 0 0 {name=p10 lab=QN}
C {iopin.sym} -300 0 0 0 {name=p11 lab=RC}
C {iopin.sym} -300 20 0 0 {name=p14 lab=SC}
C {iopin.sym} -300 40 0 0 {name=p15 lab=TEST}
C {iopin.sym} -300 60 0 0 {name=p12 lab=VCC}
C {iopin.sym} -300 80 0 0 {name=p13 lab=VSS}
C {gm_stage.sym} 0 0 0 0 {name=xgm}
C {lab_pin.sym} -80 -80 0 0 {name=l1 lab=RFP}
C {lab_pin.sym} -80 -60 0 0 {name=l2 lab=RFN}
C {lab_pin.sym} -80 -40 0 0 {name=l3 lab=BP}
C {lab_pin.sym} -80 -20 0 0 {name=l4 lab=BN}
C {lab_pin.sym} -80 0 0 0 {name=l5 lab=CP}
C {lab_pin.sym} -80 20 0 0 {name=l6 lab=CN}
C {lab_pin.sym} -80 40 0 0 {name=l7 lab=VSS}
C {linearizer.sym} 400 0 0 0 {name=xlin}
C {lab_pin.sym} 320 -80 0 0 {name=l8 lab=VA}
C {lab_pin.sym} 320 -60 0 0 {name=l9 lab=VSNK}
C {lab_pin.sym} 320 -40 0 0 {name=l10 lab=VCQ}
C {lab_pin.sym} 320 -20 0 0 {name=l11 lab=BP}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=BN}
C {lab_pin.sym} 320 20 0 0 {name=l13 lab=SC}
C {lab_pin.sym} 320 40 0 0 {name=l72 lab=TEST}
C {lab_pin.sym} 320 60 0 0 {name=l71 lab=VSS}
C {quad.sym} 800 0 0 0 {name=xquad}
C {lab_pin.sym} 720 -100 0 0 {name=l14 lab=CP}
C {lab_pin.sym} 720 -80 0 0 {name=l15 lab=CN}
C {lab_pin.sym} 720 -60 0 0 {name=l16 lab=LOBP}
C {lab_pin.sym} 720 -40 0 0 {name=l17 lab=LOBN}
C {lab_pin.sym} 720 -20 0 0 {name=l18 lab=VBQ}
C {lab_pin.sym} 720 0 0 0 {name=l19 lab=QP}
C {lab_pin.sym} 720 20 0 0 {name=l20 lab=QN}
C {lab_pin.sym} 720 40 0 0 {name=l21 lab=RC}
C {lab_pin.sym} 720 60 0 0 {name=l22 lab=VCC}
C {lab_pin.sym} 720 80 0 0 {name=l23 lab=VSS}
