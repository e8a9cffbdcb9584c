v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biasgen: Kaumix bias generator. Written by xschem/gen_biasgen_dac.py from its device table; edit the script, not this file.} -400 -700 0 0 0.4 0.4 {}
T {MOS junction areas: the kit's sg13 MOS subcircuits compute as/ad/ps/pd from w and ng when they are left 0 (pre_layout=1).} -400 -650 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=IREF}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=TRIM3}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=TRIM2}
C {iopin.sym} -400 -380 0 0 {name=p4 lab=TRIM1}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=TRIM0}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=TEST}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=SENSE}
C {iopin.sym} -400 -220 0 0 {name=p8 lab=EN}
C {iopin.sym} -400 -180 0 0 {name=p9 lab=RC}
C {iopin.sym} -400 -140 0 0 {name=p10 lab=VA}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=VSNK}
C {iopin.sym} -400 -60 0 0 {name=p12 lab=VCQ}
C {iopin.sym} -400 -20 0 0 {name=p13 lab=VBQ}
C {iopin.sym} -400 20 0 0 {name=p14 lab=VBUF}
C {iopin.sym} -400 60 0 0 {name=p15 lab=SC}
C {iopin.sym} -400 100 0 0 {name=p16 lab=VCCG}
C {iopin.sym} -400 140 0 0 {name=p17 lab=VCC}
C {iopin.sym} -400 180 0 0 {name=p18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MREF l=4.0u w=5.0u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=VSS}
T {MREF: IREF diode: 10 units, 2 uA a finger; pin ~0.56 V at 20 uA} 260 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MD42 l=4.0u w=21.0u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l5 lab=NSUM}
C {lab_pin.sym} 1080 200 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 1120 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 1120 200 0 0 {name=l8 lab=VSS}
T {MD42: DAC fixed part: 42 units = 84 uA (0.84 I_nom, code 0)} 1160 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MD1 l=4.0u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l9 lab=NL0}
C {lab_pin.sym} 1980 200 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 2020 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l12 lab=VSS}
T {MD1: DAC leg bit 0: 1 unit(s) = 2 uA, +2% of I_nom} 2060 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 200 0 0 {name=MS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 170 0 0 {name=l13 lab=NSUM}
C {lab_pin.sym} 2880 200 0 0 {name=l14 lab=TRIM0}
C {lab_pin.sym} 2920 230 0 0 {name=l15 lab=NL0}
C {lab_pin.sym} 2920 200 0 0 {name=l16 lab=VSS}
T {MS0: TRIM0 switch: drop < 5 mV at 2 uA; gate <= 1.32 V from vlogic} 2960 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MD2 l=4.0u w=1.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l17 lab=NL1}
C {lab_pin.sym} 180 500 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 220 530 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l20 lab=VSS}
T {MD2: DAC leg bit 1: 2 unit(s) = 4 uA, +4% of I_nom} 260 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 0 {name=l21 lab=NSUM}
C {lab_pin.sym} 1080 500 0 0 {name=l22 lab=TRIM1}
C {lab_pin.sym} 1120 530 0 0 {name=l23 lab=NL1}
C {lab_pin.sym} 1120 500 0 0 {name=l24 lab=VSS}
T {MS1: TRIM1 switch: drop < 5 mV at 4 uA; gate <= 1.32 V from vlogic} 1160 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MD4 l=4.0u w=2.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l25 lab=NL2}
C {lab_pin.sym} 1980 500 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 2020 530 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 2020 500 0 0 {name=l28 lab=VSS}
T {MD4: DAC leg bit 2: 4 unit(s) = 8 uA, +8% of I_nom} 2060 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 500 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 470 0 0 {name=l29 lab=NSUM}
C {lab_pin.sym} 2880 500 0 0 {name=l30 lab=TRIM2}
C {lab_pin.sym} 2920 530 0 0 {name=l31 lab=NL2}
C {lab_pin.sym} 2920 500 0 0 {name=l32 lab=VSS}
T {MS2: TRIM2 switch: drop < 5 mV at 8 uA; gate <= 1.32 V from vlogic} 2960 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MD8 l=4.0u w=4.0u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l33 lab=NL3}
C {lab_pin.sym} 180 800 0 0 {name=l34 lab=IREF}
C {lab_pin.sym} 220 830 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l36 lab=VSS}
T {MD8: DAC leg bit 3: 8 unit(s) = 16 uA, +16% of I_nom} 260 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l37 lab=NSUM}
C {lab_pin.sym} 1080 800 0 0 {name=l38 lab=TRIM3}
C {lab_pin.sym} 1120 830 0 0 {name=l39 lab=NL3}
C {lab_pin.sym} 1120 800 0 0 {name=l40 lab=VSS}
T {MS3: TRIM3 switch: drop < 5 mV at 16 uA; gate <= 1.32 V from vlogic} 1160 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=MCT l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l41 lab=PT}
C {lab_pin.sym} 1980 800 0 0 {name=l42 lab=VCASN}
C {lab_pin.sym} 2020 830 0 0 {name=l43 lab=NSUM}
C {lab_pin.sym} 2020 800 0 0 {name=l44 lab=VSS}
T {MCT: hv cascode of the DAC: holds NSUM ~0.6 V so no lv pair sees VCC} 2060 720 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2900 800 0 0 {name=RCAS w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 770 0 0 {name=l45 lab=VCCB}
C {lab_pin.sym} 2900 830 0 0 {name=l46 lab=VCASN}
T {RCAS: ~180 kohm rhigh: ~10 uA into the cascode bias stack} 2960 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1100 0 0 {name=MCB1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l47 lab=VCASN}
C {lab_pin.sym} 180 1100 0 0 {name=l48 lab=VCASN}
C {lab_pin.sym} 220 1130 0 0 {name=l49 lab=NCB}
C {lab_pin.sym} 220 1100 0 0 {name=l50 lab=VSS}
T {MCB1: cascode bias: Vgs of an hv NMOS at the cascodes' density} 260 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=MCB2 l=4.0u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 0 {name=l51 lab=NCB}
C {lab_pin.sym} 1080 1100 0 0 {name=l52 lab=NCB}
C {lab_pin.sym} 1120 1130 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1120 1100 0 0 {name=l54 lab=VSS}
T {MCB2: lv diode: 5 units at 2 uA, sets NSUM/NU near one lv Vgs (~0.56 V)} 1160 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1100 0 0 {name=MPT l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1130 0 0 {name=l55 lab=PT}
C {lab_pin.sym} 1980 1100 0 0 {name=l56 lab=PT}
C {lab_pin.sym} 2020 1070 0 0 {name=l57 lab=VCCB}
C {lab_pin.sym} 2020 1100 0 0 {name=l58 lab=VCCB}
T {MPT: trimmed master: 4 fingers of 10u/2u at 25 uA (100 uA at code 8)} 2060 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 1100 0 0 {name=MPA l=2u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1130 0 0 {name=l59 lab=VA}
C {lab_pin.sym} 2880 1100 0 0 {name=l60 lab=PT}
C {lab_pin.sym} 2920 1070 0 0 {name=l61 lab=VCCB}
C {lab_pin.sym} 2920 1100 0 0 {name=l62 lab=VCCB}
T {MPA: replica stack feed: 20 fingers = 5 x master = 500 uA at code 8} 2960 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1400 0 0 {name=MPS l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l63 lab=VSNK}
C {lab_pin.sym} 180 1400 0 0 {name=l64 lab=PT}
C {lab_pin.sym} 220 1370 0 0 {name=l65 lab=VCCB}
C {lab_pin.sym} 220 1400 0 0 {name=l66 lab=VCCB}
T {MPS: VSNK reference feed: 4 fingers = 100 uA at code 8} 260 1320 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1100 1400 0 0 {name=QCR model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1120 1370 0 0 {name=l67 lab=VA}
C {lab_pin.sym} 1080 1400 0 0 {name=l68 lab=VA}
C {lab_pin.sym} 1120 1430 0 0 {name=l69 lab=NQ1}
C {lab_pin.sym} 1120 1400 0 0 {name=l70 lab=VSS}
T {QCR: Qc replica: Nx=5 at 500 uA = 100 uA an emitter, as Qc} 1160 1320 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2000 1400 0 0 {name=QGR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1370 0 0 {name=l71 lab=NQ1}
C {lab_pin.sym} 1980 1400 0 0 {name=l72 lab=NQ1}
C {lab_pin.sym} 2020 1430 0 0 {name=l73 lab=NQ2}
C {lab_pin.sym} 2020 1400 0 0 {name=l74 lab=VSS}
T {QGR: Qgm replica: Nx=1 at 500 uA = Qgm's 0.5 mA an emitter} 2060 1320 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2900 1400 0 0 {name=RE1 w=10e-6 l=1.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 1370 0 0 {name=l75 lab=NQ2}
C {lab_pin.sym} 2900 1430 0 0 {name=l76 lab=NQ3}
T {RE1: Re replica 1/4: 40 ohm, the gm_stage Re device} 2960 1320 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 1700 0 0 {name=RE2 w=10e-6 l=1.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1670 0 0 {name=l77 lab=NQ3}
C {lab_pin.sym} 200 1730 0 0 {name=l78 lab=NQ4}
T {RE2: Re replica 2/4: 4 x 40 = 160 ohm} 260 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 1700 0 0 {name=RE3 w=10e-6 l=1.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1670 0 0 {name=l79 lab=NQ4}
C {lab_pin.sym} 1100 1730 0 0 {name=l80 lab=NQ5}
T {RE3: Re replica 3/4: 80 mV at 0.5 mA, as Re at 2 mA} 1160 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1700 0 0 {name=RE4 w=10e-6 l=1.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1670 0 0 {name=l81 lab=NQ5}
C {lab_pin.sym} 2000 1730 0 0 {name=l82 lab=VSS}
T {RE4: Re replica 4/4} 2060 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2900 1700 0 0 {name=CVA model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 1670 0 0 {name=l83 lab=VA}
C {lab_pin.sym} 2900 1730 0 0 {name=l84 lab=VSS}
T {CVA: 2 pF: VA kickback filter (source ~260 ohm)} 2960 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2000 0 0 {name=MNS l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l85 lab=VSNK}
C {lab_pin.sym} 180 2000 0 0 {name=l86 lab=VSNK}
C {lab_pin.sym} 220 2030 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 220 2000 0 0 {name=l88 lab=VSS}
T {MNS: VSNK reference: the linearizer's sink device, 100 uA at code 8} 260 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 2000 0 0 {name=CVS model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1970 0 0 {name=l89 lab=VSNK}
C {lab_pin.sym} 1100 2030 0 0 {name=l90 lab=VSS}
T {CVS: 2 pF: keeps RF off the sink gate line} 1160 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=MDU l=4.0u w=25.0u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l91 lab=NU}
C {lab_pin.sym} 1980 2000 0 0 {name=l92 lab=IREF}
C {lab_pin.sym} 2020 2030 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 2020 2000 0 0 {name=l94 lab=VSS}
T {MDU: untrimmed leg: 50 units = 100 uA} 2060 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 2000 0 0 {name=MCU l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1970 0 0 {name=l95 lab=PU}
C {lab_pin.sym} 2880 2000 0 0 {name=l96 lab=VCASN}
C {lab_pin.sym} 2920 2030 0 0 {name=l97 lab=NU}
C {lab_pin.sym} 2920 2000 0 0 {name=l98 lab=VSS}
T {MCU: hv cascode of the untrimmed leg: lv drain ~0.6 V} 2960 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2300 0 0 {name=MPU l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2330 0 0 {name=l99 lab=PU}
C {lab_pin.sym} 180 2300 0 0 {name=l100 lab=PU}
C {lab_pin.sym} 220 2270 0 0 {name=l101 lab=VCCB}
C {lab_pin.sym} 220 2300 0 0 {name=l102 lab=VCCB}
T {MPU: untrimmed master: 4 fingers of 10u/2u, 100 uA} 260 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2300 0 0 {name=MPB l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2330 0 0 {name=l103 lab=VBUF}
C {lab_pin.sym} 1080 2300 0 0 {name=l104 lab=PU}
C {lab_pin.sym} 1120 2270 0 0 {name=l105 lab=VCCB}
C {lab_pin.sym} 1120 2300 0 0 {name=l106 lab=VCCB}
T {MPB: VBUF feed: 100 uA (1:1)} 1160 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2300 0 0 {name=MNB l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2270 0 0 {name=l107 lab=VBUF}
C {lab_pin.sym} 1980 2300 0 0 {name=l108 lab=VBUF}
C {lab_pin.sym} 2020 2330 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 2020 2300 0 0 {name=l110 lab=VSS}
T {MNB: VBUF reference: 1/35 of an ifbuf sink (350u/1u ng=35)} 2060 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2900 2300 0 0 {name=CVB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 2270 0 0 {name=l111 lab=VBUF}
C {lab_pin.sym} 2900 2330 0 0 {name=l112 lab=VSS}
T {CVB: 2 pF: VBUF line filter} 2960 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2600 0 0 {name=MPQ l=2u w=600u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2630 0 0 {name=l113 lab=VCQ}
C {lab_pin.sym} 180 2600 0 0 {name=l114 lab=PU}
C {lab_pin.sym} 220 2570 0 0 {name=l115 lab=VCCB}
C {lab_pin.sym} 220 2600 0 0 {name=l116 lab=VCCB}
T {MPQ: VCQ source: 60 fingers = 1.5 mA, above both Qc at code 15 (1.14 mA); Vsd >= 0.9 V at 3.0 V} 260 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1100 2600 0 0 {name=QZ model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 2570 0 0 {name=l117 lab=VCQ}
C {lab_pin.sym} 1080 2600 0 0 {name=l118 lab=NZB}
C {lab_pin.sym} 1120 2630 0 0 {name=l119 lab=NZE}
C {lab_pin.sym} 1120 2600 0 0 {name=l120 lab=VSS}
T {QZ: shunt: sinks the rest, 0.1 to 0.5 mA; Vce = VCQ - Vbe ~1.0 V} 1160 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 2600 0 0 {name=RZA w=1e-6 l=11.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2570 0 0 {name=l121 lab=VCQ}
C {lab_pin.sym} 2000 2630 0 0 {name=l122 lab=NZB}
T {RZA: ~3 kohm: VCQ - NZE = Vbe (1 + RZA/RZB) = 1.18 Vbe} 2060 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2900 2600 0 0 {name=RZB w=1e-6 l=65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 2570 0 0 {name=l123 lab=NZB}
C {lab_pin.sym} 2900 2630 0 0 {name=l124 lab=NZE}
T {RZB: ~17 kohm: 50 uA divider at Vbe ~0.85 V} 2960 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 2900 0 0 {name=QZD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 2870 0 0 {name=l125 lab=NZE}
C {lab_pin.sym} 180 2900 0 0 {name=l126 lab=NZE}
C {lab_pin.sym} 220 2930 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 220 2900 0 0 {name=l128 lab=VSS}
T {QZD: diode under QZ: lifts its emitter one Vbe, so QZ Vce < 1.2 V} 260 2820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 2900 0 0 {name=CVCQ model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 2870 0 0 {name=l129 lab=VCQ}
C {lab_pin.sym} 1100 2930 0 0 {name=l130 lab=VSS}
T {CVCQ: 10 pF: VCQ decoupling (Qc collectors), the shunt loop's only pole} 1160 2820 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 2900 0 0 {name=RB1 w=1e-6 l=13.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2870 0 0 {name=l131 lab=RC}
C {lab_pin.sym} 2000 2930 0 0 {name=l132 lab=VBQ}
T {RB1: ~3.6 kohm: 0.62 V below RC at ~170 uA; quad Vce <= 1.45 V at 3.6 V, 85 C, ss, code 0, RF -3 dBm} 2060 2820 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2900 2900 0 0 {name=RB2 w=1e-6 l=42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 2870 0 0 {name=l133 lab=VBQ}
C {lab_pin.sym} 2900 2930 0 0 {name=l134 lab=VSS}
T {RB2: ~11 kohm: VBQ = 0.75 RC} 2960 2820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 3200 0 0 {name=CVBQ model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 3170 0 0 {name=l135 lab=VBQ}
C {lab_pin.sym} 200 3230 0 0 {name=l136 lab=VSS}
T {CVBQ: 2.5 pF: VBQ decoupling (LO common mode); with CVBT sets the divider's time constant, ~30 ns} 260 3120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 3200 0 0 {name=CVBT model=cap_cmim w=71.6e-6 l=71.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 3170 0 0 {name=l137 lab=VBQ}
C {lab_pin.sym} 1100 3230 0 0 {name=l138 lab=RC}
T {CVBT: 7.7 pF = CVBQ x RB2/RB1: VBQ = 0.75 RC at every frequency (without it VBQ lagged the ramp by 0.12 V); bottom plate on RC} 1160 3120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 3200 0 0 {name=RBL1 w=1e-6 l=57.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 3170 0 0 {name=l139 lab=VCCG}
C {lab_pin.sym} 2000 3230 0 0 {name=l140 lab=NS}
T {RBL1: ~15 kohm: the bleed's slope (x200); ~90 uA of offset at the knee} 2060 3120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2900 3200 0 0 {name=CBL model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 3170 0 0 {name=l141 lab=NS}
C {lab_pin.sym} 2900 3230 0 0 {name=l142 lab=VSS}
T {CBL: 1 pF: keeps RC's 1.8 GHz (through MBL's gate) off the stack} 2960 3120 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 3500 0 0 {name=QBM model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 3470 0 0 {name=l143 lab=NS}
C {lab_pin.sym} 180 3500 0 0 {name=l144 lab=NBM}
C {lab_pin.sym} 220 3530 0 0 {name=l145 lab=NX}
C {lab_pin.sym} 220 3500 0 0 {name=l146 lab=VSS}
T {QBM: vbe multiplier, 1.65 Vbe: Vce <= 1.40 V at -40 C} 260 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 3500 0 0 {name=RBA w=1e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 3470 0 0 {name=l147 lab=NS}
C {lab_pin.sym} 1100 3530 0 0 {name=l148 lab=NBM}
T {RBA: ~26 kohm} 1160 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 3500 0 0 {name=RBB w=1e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 3470 0 0 {name=l149 lab=NBM}
C {lab_pin.sym} 2000 3530 0 0 {name=l150 lab=NX}
T {RBB: ~40 kohm: ~20 uA across QBM's Vbe} 2060 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2900 3500 0 0 {name=QBD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2920 3470 0 0 {name=l151 lab=NX}
C {lab_pin.sym} 2880 3500 0 0 {name=l152 lab=NX}
C {lab_pin.sym} 2920 3530 0 0 {name=l153 lab=NBD}
C {lab_pin.sym} 2920 3500 0 0 {name=l154 lab=VSS}
T {QBD: mirror input: 1 emitter at up to ~15 uA, as each of QBL's} 2960 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 3800 0 0 {name=RBD w=0.5e-6 l=3.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 3770 0 0 {name=l155 lab=NBD}
C {lab_pin.sym} 200 3830 0 0 {name=l156 lab=VSS}
T {RBD: ~2.1 kohm: 200 x RBS} 260 3720 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1100 3800 0 0 {name=QBL1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1120 3770 0 0 {name=l157 lab=NC}
C {lab_pin.sym} 1080 3800 0 0 {name=l158 lab=NX}
C {lab_pin.sym} 1120 3830 0 0 {name=l159 lab=NBS}
C {lab_pin.sym} 1120 3800 0 0 {name=l160 lab=VSS}
T {QBL1: mirror output: 20 x Nx=10, 200 emitters} 1160 3720 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2000 3800 0 0 {name=QBL2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 3770 0 0 {name=l161 lab=NC}
C {lab_pin.sym} 1980 3800 0 0 {name=l162 lab=NX}
C {lab_pin.sym} 2020 3830 0 0 {name=l163 lab=NBS}
C {lab_pin.sym} 2020 3800 0 0 {name=l164 lab=VSS}
T {QBL2: mirror output} 2060 3720 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2900 3800 0 0 {name=QBL3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2920 3770 0 0 {name=l165 lab=NC}
C {lab_pin.sym} 2880 3800 0 0 {name=l166 lab=NX}
C {lab_pin.sym} 2920 3830 0 0 {name=l167 lab=NBS}
C {lab_pin.sym} 2920 3800 0 0 {name=l168 lab=VSS}
T {QBL3: mirror output} 2960 3720 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 4100 0 0 {name=QBL4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 4070 0 0 {name=l169 lab=NC}
C {lab_pin.sym} 180 4100 0 0 {name=l170 lab=NX}
C {lab_pin.sym} 220 4130 0 0 {name=l171 lab=NBS}
C {lab_pin.sym} 220 4100 0 0 {name=l172 lab=VSS}
T {QBL4: mirror output} 260 4020 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1100 4100 0 0 {name=QBL5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1120 4070 0 0 {name=l173 lab=NC}
C {lab_pin.sym} 1080 4100 0 0 {name=l174 lab=NX}
C {lab_pin.sym} 1120 4130 0 0 {name=l175 lab=NBS}
C {lab_pin.sym} 1120 4100 0 0 {name=l176 lab=VSS}
T {QBL5: mirror output} 1160 4020 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2000 4100 0 0 {name=QBL6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 4070 0 0 {name=l177 lab=NC}
C {lab_pin.sym} 1980 4100 0 0 {name=l178 lab=NX}
C {lab_pin.sym} 2020 4130 0 0 {name=l179 lab=NBS}
C {lab_pin.sym} 2020 4100 0 0 {name=l180 lab=VSS}
T {QBL6: mirror output} 2060 4020 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2900 4100 0 0 {name=QBL7 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2920 4070 0 0 {name=l181 lab=NC}
C {lab_pin.sym} 2880 4100 0 0 {name=l182 lab=NX}
C {lab_pin.sym} 2920 4130 0 0 {name=l183 lab=NBS}
C {lab_pin.sym} 2920 4100 0 0 {name=l184 lab=VSS}
T {QBL7: mirror output} 2960 4020 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 4400 0 0 {name=QBL8 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 4370 0 0 {name=l185 lab=NC}
C {lab_pin.sym} 180 4400 0 0 {name=l186 lab=NX}
C {lab_pin.sym} 220 4430 0 0 {name=l187 lab=NBS}
C {lab_pin.sym} 220 4400 0 0 {name=l188 lab=VSS}
T {QBL8: mirror output} 260 4320 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1100 4400 0 0 {name=QBL9 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1120 4370 0 0 {name=l189 lab=NC}
C {lab_pin.sym} 1080 4400 0 0 {name=l190 lab=NX}
C {lab_pin.sym} 1120 4430 0 0 {name=l191 lab=NBS}
C {lab_pin.sym} 1120 4400 0 0 {name=l192 lab=VSS}
T {QBL9: mirror output} 1160 4320 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2000 4400 0 0 {name=QBL10 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 4370 0 0 {name=l193 lab=NC}
C {lab_pin.sym} 1980 4400 0 0 {name=l194 lab=NX}
C {lab_pin.sym} 2020 4430 0 0 {name=l195 lab=NBS}
C {lab_pin.sym} 2020 4400 0 0 {name=l196 lab=VSS}
T {QBL10: mirror output} 2060 4320 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2900 4400 0 0 {name=QBL11 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2920 4370 0 0 {name=l197 lab=NC}
C {lab_pin.sym} 2880 4400 0 0 {name=l198 lab=NX}
C {lab_pin.sym} 2920 4430 0 0 {name=l199 lab=NBS}
C {lab_pin.sym} 2920 4400 0 0 {name=l200 lab=VSS}
T {QBL11: mirror output} 2960 4320 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 4700 0 0 {name=QBL12 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 4670 0 0 {name=l201 lab=NC}
C {lab_pin.sym} 180 4700 0 0 {name=l202 lab=NX}
C {lab_pin.sym} 220 4730 0 0 {name=l203 lab=NBS}
C {lab_pin.sym} 220 4700 0 0 {name=l204 lab=VSS}
T {QBL12: mirror output} 260 4620 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1100 4700 0 0 {name=QBL13 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1120 4670 0 0 {name=l205 lab=NC}
C {lab_pin.sym} 1080 4700 0 0 {name=l206 lab=NX}
C {lab_pin.sym} 1120 4730 0 0 {name=l207 lab=NBS}
C {lab_pin.sym} 1120 4700 0 0 {name=l208 lab=VSS}
T {QBL13: mirror output} 1160 4620 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2000 4700 0 0 {name=QBL14 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 4670 0 0 {name=l209 lab=NC}
C {lab_pin.sym} 1980 4700 0 0 {name=l210 lab=NX}
C {lab_pin.sym} 2020 4730 0 0 {name=l211 lab=NBS}
C {lab_pin.sym} 2020 4700 0 0 {name=l212 lab=VSS}
T {QBL14: mirror output} 2060 4620 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2900 4700 0 0 {name=QBL15 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2920 4670 0 0 {name=l213 lab=NC}
C {lab_pin.sym} 2880 4700 0 0 {name=l214 lab=NX}
C {lab_pin.sym} 2920 4730 0 0 {name=l215 lab=NBS}
C {lab_pin.sym} 2920 4700 0 0 {name=l216 lab=VSS}
T {QBL15: mirror output} 2960 4620 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 5000 0 0 {name=QBL16 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 4970 0 0 {name=l217 lab=NC}
C {lab_pin.sym} 180 5000 0 0 {name=l218 lab=NX}
C {lab_pin.sym} 220 5030 0 0 {name=l219 lab=NBS}
C {lab_pin.sym} 220 5000 0 0 {name=l220 lab=VSS}
T {QBL16: mirror output} 260 4920 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1100 5000 0 0 {name=QBL17 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1120 4970 0 0 {name=l221 lab=NC}
C {lab_pin.sym} 1080 5000 0 0 {name=l222 lab=NX}
C {lab_pin.sym} 1120 5030 0 0 {name=l223 lab=NBS}
C {lab_pin.sym} 1120 5000 0 0 {name=l224 lab=VSS}
T {QBL17: mirror output} 1160 4920 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2000 5000 0 0 {name=QBL18 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 4970 0 0 {name=l225 lab=NC}
C {lab_pin.sym} 1980 5000 0 0 {name=l226 lab=NX}
C {lab_pin.sym} 2020 5030 0 0 {name=l227 lab=NBS}
C {lab_pin.sym} 2020 5000 0 0 {name=l228 lab=VSS}
T {QBL18: mirror output} 2060 4920 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2900 5000 0 0 {name=QBL19 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2920 4970 0 0 {name=l229 lab=NC}
C {lab_pin.sym} 2880 5000 0 0 {name=l230 lab=NX}
C {lab_pin.sym} 2920 5030 0 0 {name=l231 lab=NBS}
C {lab_pin.sym} 2920 5000 0 0 {name=l232 lab=VSS}
T {QBL19: mirror output} 2960 4920 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 5300 0 0 {name=QBL20 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 5270 0 0 {name=l233 lab=NC}
C {lab_pin.sym} 180 5300 0 0 {name=l234 lab=NX}
C {lab_pin.sym} 220 5330 0 0 {name=l235 lab=NBS}
C {lab_pin.sym} 220 5300 0 0 {name=l236 lab=VSS}
T {QBL20: mirror output} 260 5220 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 5300 0 0 {name=RBS w=40e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 5270 0 0 {name=l237 lab=NBS}
C {lab_pin.sym} 1100 5330 0 0 {name=l238 lab=VSS}
T {RBS: ~11 ohm: 22 mV at 2 mA} 1160 5220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 5300 0 0 {name=MBL l=0.5u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 5270 0 0 {name=l239 lab=RC}
C {lab_pin.sym} 1980 5300 0 0 {name=l240 lab=NS}
C {lab_pin.sym} 2020 5330 0 0 {name=l241 lab=NC}
C {lab_pin.sym} 2020 5300 0 0 {name=l242 lab=VSS}
T {MBL: cascode: holds QBL's collectors ~1 V under RC, 0 to 3 mA} 2060 5220 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2900 5300 0 0 {name=RNC w=0.5e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 5270 0 0 {name=l243 lab=NC}
C {lab_pin.sym} 2900 5330 0 0 {name=l244 lab=VSS}
T {RNC: ~270 kohm: a few uA through MBL, so NC is defined while the mirror is off (else no operating point at -40 C)} 2960 5220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 5600 0 0 {name=MBW l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 5630 0 0 {name=l245 lab=NW}
C {lab_pin.sym} 180 5600 0 0 {name=l246 lab=PU}
C {lab_pin.sym} 220 5570 0 0 {name=l247 lab=VCCB}
C {lab_pin.sym} 220 5600 0 0 {name=l248 lab=VCCB}
T {MBW: 1 finger of the untrimmed master: 25 uA} 260 5520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1100 5600 0 0 {name=QBW model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 5570 0 0 {name=l249 lab=NW}
C {lab_pin.sym} 1080 5600 0 0 {name=l250 lab=NW}
C {lab_pin.sym} 1120 5630 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 1120 5600 0 0 {name=l252 lab=VSS}
T {QBW: widlar reference diode} 1160 5520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2000 5600 0 0 {name=QBP1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2020 5570 0 0 {name=l253 lab=NX}
C {lab_pin.sym} 1980 5600 0 0 {name=l254 lab=NW}
C {lab_pin.sym} 2020 5630 0 0 {name=l255 lab=NWE}
C {lab_pin.sym} 2020 5600 0 0 {name=l256 lab=VSS}
T {QBP1: widlar output: 4 x Nx=8, ~90 uA at 27 C (77 to 104 uA, -40 to 85 C)} 2060 5520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2900 5600 0 0 {name=QBP2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2920 5570 0 0 {name=l257 lab=NX}
C {lab_pin.sym} 2880 5600 0 0 {name=l258 lab=NW}
C {lab_pin.sym} 2920 5630 0 0 {name=l259 lab=NWE}
C {lab_pin.sym} 2920 5600 0 0 {name=l260 lab=VSS}
T {QBP2: widlar output} 2960 5520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 5900 0 0 {name=QBP3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 220 5870 0 0 {name=l261 lab=NX}
C {lab_pin.sym} 180 5900 0 0 {name=l262 lab=NW}
C {lab_pin.sym} 220 5930 0 0 {name=l263 lab=NWE}
C {lab_pin.sym} 220 5900 0 0 {name=l264 lab=VSS}
T {QBP3: widlar output} 260 5820 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1100 5900 0 0 {name=QBP4 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1120 5870 0 0 {name=l265 lab=NX}
C {lab_pin.sym} 1080 5900 0 0 {name=l266 lab=NW}
C {lab_pin.sym} 1120 5930 0 0 {name=l267 lab=NWE}
C {lab_pin.sym} 1120 5900 0 0 {name=l268 lab=VSS}
T {QBP4: widlar output} 1160 5820 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 5900 0 0 {name=RBW w=2e-6 l=4.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 5870 0 0 {name=l269 lab=NWE}
C {lab_pin.sym} 2000 5930 0 0 {name=l270 lab=VSS}
T {RBW: ~600 ohm: dVbe ~58 mV over it at 27 C} 2060 5820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2900 5900 0 0 {name=CW15 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2900 5870 0 0 {name=l271 lab=NX}
C {lab_pin.sym} 2900 5930 0 0 {name=l272 lab=VSS}
T {CW15: estimated wire load: the mirror's 21 bases} 2960 5820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 6200 0 0 {name=CW16 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 200 6170 0 0 {name=l273 lab=NC}
C {lab_pin.sym} 200 6230 0 0 {name=l274 lab=VSS}
T {CW16: estimated wire load} 260 6120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 6200 0 0 {name=MCS l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 6170 0 0 {name=l275 lab=NPS}
C {lab_pin.sym} 1080 6200 0 0 {name=l276 lab=VBQ}
C {lab_pin.sym} 1120 6230 0 0 {name=l277 lab=SC}
C {lab_pin.sym} 1120 6200 0 0 {name=l278 lab=VSS}
T {MCS: cascode: SC ~1.0 V = VBQ - Vgs, like the Qgm collectors, at 2 mA} 1160 6120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 6200 0 0 {name=MPSD l=2u w=1000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 6230 0 0 {name=l279 lab=NPS}
C {lab_pin.sym} 1980 6200 0 0 {name=l280 lab=NPS}
C {lab_pin.sym} 2020 6170 0 0 {name=l281 lab=VCCB}
C {lab_pin.sym} 2020 6200 0 0 {name=l282 lab=VCCB}
T {MPSD: sense mirror input: 100 fingers of 10u/2u, 20 uA each: the sense devices' 2 mA} 2060 6120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 6200 0 0 {name=MPSO l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 6230 0 0 {name=l283 lab=NSM}
C {lab_pin.sym} 2880 6200 0 0 {name=l284 lab=NPS}
C {lab_pin.sym} 2920 6170 0 0 {name=l285 lab=VCCB}
C {lab_pin.sym} 2920 6200 0 0 {name=l286 lab=VCCB}
T {MPSO: sense mirror output: 1 finger = (I_core/2)/100, 20 uA} 2960 6120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 6500 0 0 {name=MPW1 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 6530 0 0 {name=l287 lab=SENSE}
C {lab_pin.sym} 180 6500 0 0 {name=l288 lab=TN}
C {lab_pin.sym} 220 6470 0 0 {name=l289 lab=NSM}
C {lab_pin.sym} 220 6500 0 0 {name=l290 lab=VCCB}
T {MPW1: TEST=1: routes the 20 uA to SENSE} 260 6420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 6500 0 0 {name=MPW2 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 6530 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} 1080 6500 0 0 {name=l292 lab=TP}
C {lab_pin.sym} 1120 6470 0 0 {name=l293 lab=NSM}
C {lab_pin.sym} 1120 6500 0 0 {name=l294 lab=VCCB}
T {MPW2: TEST=0: dumps the 20 uA to VSS; SENSE off} 1160 6420 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2000 6500 0 0 {name=RTD w=0.5e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 6470 0 0 {name=l295 lab=TEST}
C {lab_pin.sym} 2000 6530 0 0 {name=l296 lab=VSS}
T {RTD: ~300 kohm pull-down: TEST left open reads 0 (sense off); 4 uA at 1.2 V} 2060 6420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 6500 0 0 {name=MT1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 6470 0 0 {name=l297 lab=TN}
C {lab_pin.sym} 2880 6500 0 0 {name=l298 lab=TEST}
C {lab_pin.sym} 2920 6530 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 2920 6500 0 0 {name=l300 lab=VSS}
T {MT1: TEST input: 1.08 V gate beats the 12 uA pull-up at ss, -40 C} 2960 6420 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 6800 0 0 {name=RT1 w=0.5e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 6770 0 0 {name=l301 lab=VCCB}
C {lab_pin.sym} 200 6830 0 0 {name=l302 lab=TN}
T {RT1: ~300 kohm pull-up} 260 6720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 6800 0 0 {name=CTN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 6770 0 0 {name=l303 lab=TN}
C {lab_pin.sym} 1100 6830 0 0 {name=l304 lab=VCCB}
T {CTN: 0.6 pF: holds TN on VCCB against what the sense mirror couples in} 1160 6720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 6800 0 0 {name=MT2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 6770 0 0 {name=l305 lab=TP}
C {lab_pin.sym} 1980 6800 0 0 {name=l306 lab=TN}
C {lab_pin.sym} 2020 6830 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 2020 6800 0 0 {name=l308 lab=VSS}
T {MT2: second inverter: TP = not TN} 2060 6720 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2900 6800 0 0 {name=RT2 w=0.5e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 6770 0 0 {name=l309 lab=VCCB}
C {lab_pin.sym} 2900 6830 0 0 {name=l310 lab=TP}
T {RT2: ~300 kohm pull-up} 2960 6720 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 7100 0 0 {name=REN w=0.5e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 7070 0 0 {name=l311 lab=EN}
C {lab_pin.sym} 200 7130 0 0 {name=l312 lab=VSS}
T {REN: ~300 kohm pull-down: EN left open reads 0 (off); 4 uA at 1.2 V} 260 7020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 7100 0 0 {name=MPR l=4.0u w=12.5u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 7070 0 0 {name=l313 lab=NPR}
C {lab_pin.sym} 1080 7100 0 0 {name=l314 lab=IREF}
C {lab_pin.sym} 1120 7130 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} 1120 7100 0 0 {name=l316 lab=VSS}
T {MPR: presence leg: 25 units mirrored from the IREF diode, up to 50 uA; nothing without IREF} 1160 7020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 7100 0 0 {name=MPRC l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 7070 0 0 {name=l317 lab=PRX}
C {lab_pin.sym} 1980 7100 0 0 {name=l318 lab=EN}
C {lab_pin.sym} 2020 7130 0 0 {name=l319 lab=NPR}
C {lab_pin.sym} 2020 7100 0 0 {name=l320 lab=VSS}
T {MPRC: presence cascode, gate on EN: EN = 0 opens the leg; NPR <= EN - Vth keeps MPR under 1.32 V} 2060 7020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 7100 0 0 {name=MPRU l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 7130 0 0 {name=l321 lab=PRX}
C {lab_pin.sym} 2880 7100 0 0 {name=l322 lab=VSS}
C {lab_pin.sym} 2920 7070 0 0 {name=l323 lab=VCC}
C {lab_pin.sym} 2920 7100 0 0 {name=l324 lab=VCC}
T {MPRU: pull-up, 5 to 15 uA (on only): PRX = VCC (off) unless EN and IREF both pull it down; nothing when off.
        strong enough that a leaving reference turns the macro off in ~30 ns, before the bias has gone} 2960 7020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 7400 0 0 {name=CPR model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 7370 0 0 {name=l325 lab=PRX}
C {lab_pin.sym} 200 7430 0 0 {name=l326 lab=VCC}
T {CPR: 54 fF: PRX rides a VCC ramp up, so the macro stays off while the pull-up is slow} 260 7320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 7400 0 0 {name=MI1N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 7370 0 0 {name=l327 lab=ONH}
C {lab_pin.sym} 1080 7400 0 0 {name=l328 lab=PRX}
C {lab_pin.sym} 1120 7430 0 0 {name=l329 lab=VSS}
C {lab_pin.sym} 1120 7400 0 0 {name=l330 lab=VSS}
T {MI1N: inverter: ONH = not PRX} 1160 7320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 7400 0 0 {name=MI1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 7430 0 0 {name=l331 lab=ONH}
C {lab_pin.sym} 1980 7400 0 0 {name=l332 lab=PRX}
C {lab_pin.sym} 2020 7370 0 0 {name=l333 lab=VCC}
C {lab_pin.sym} 2020 7400 0 0 {name=l334 lab=VCC}
T {MI1P: inverter pull-up} 2060 7320 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2900 7400 0 0 {name=RNH w=0.5e-6 l=55e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 7370 0 0 {name=l335 lab=ONH}
C {lab_pin.sym} 2900 7430 0 0 {name=l336 lab=VSS}
T {RNH: ~165 kohm: 20 uA through MI1P holds ONH ~50 mV under VCC} 2960 7320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 7700 0 0 {name=MI2N l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 7670 0 0 {name=l337 lab=OFFB}
C {lab_pin.sym} 180 7700 0 0 {name=l338 lab=ONH}
C {lab_pin.sym} 220 7730 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 220 7700 0 0 {name=l340 lab=VSS}
T {MI2N: driver: OFFB = not ONH} 260 7620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 7700 0 0 {name=MI2P l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 7730 0 0 {name=l341 lab=OFFB}
C {lab_pin.sym} 1080 7700 0 0 {name=l342 lab=ONH}
C {lab_pin.sym} 1120 7670 0 0 {name=l343 lab=VCC}
C {lab_pin.sym} 1120 7700 0 0 {name=l344 lab=VCC}
T {MI2P: driver pull-up, weak: with COB the bias goes off ~100 ns after the load rail} 1160 7620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 7700 0 0 {name=MBU l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 7730 0 0 {name=l345 lab=OFFB}
C {lab_pin.sym} 1980 7700 0 0 {name=l346 lab=VSS}
C {lab_pin.sym} 2020 7670 0 0 {name=l347 lab=VCC}
C {lab_pin.sym} 2020 7700 0 0 {name=l348 lab=VCC}
T {MBU: 20 to 40 uA through MI2N holds OFFB ~15 mV over VSS} 2060 7620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2900 7700 0 0 {name=COB model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 7670 0 0 {name=l349 lab=OFFB}
C {lab_pin.sym} 2900 7730 0 0 {name=l350 lab=VSS}
T {COB: 3 pF: going off, the core current must outlive VCCG, or RC stands over a quad with no current} 2960 7620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 8000 0 0 {name=MHB l=0.45u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 8030 0 0 {name=l351 lab=VCCB}
C {lab_pin.sym} 180 8000 0 0 {name=l352 lab=OFFB}
C {lab_pin.sym} 220 7970 0 0 {name=l353 lab=VCC}
C {lab_pin.sym} 220 8000 0 0 {name=l354 lab=VCC}
T {MHB: bias header: 2.4 mA (4.4 mA with TEST = 1) at ~12 ohm, under 60 mV at its worst corner} 260 7920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 8000 0 0 {name=CVCB1 model=cap_cmim w=66.7e-6 l=66.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 7970 0 0 {name=l355 lab=VCCB}
C {lab_pin.sym} 1100 8030 0 0 {name=l356 lab=VSS}
T {CVCB1: 6.7 pF of 20: VCCB's fall ~25 ns; the lv DAC nodes 50 mV under VSS at most} 1160 7920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 8000 0 0 {name=CVCB2 model=cap_cmim w=66.7e-6 l=66.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 7970 0 0 {name=l357 lab=VCCB}
C {lab_pin.sym} 2000 8030 0 0 {name=l358 lab=VSS}
T {CVCB2: 6.7 pF of 20} 2060 7920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2900 8000 0 0 {name=CVCB3 model=cap_cmim w=66.7e-6 l=66.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 7970 0 0 {name=l359 lab=VCCB}
C {lab_pin.sym} 2900 8030 0 0 {name=l360 lab=VSS}
T {CVCB3: 6.7 pF of 20} 2960 7920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 8300 0 0 {name=MGP l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 8330 0 0 {name=l361 lab=OFFG}
C {lab_pin.sym} 180 8300 0 0 {name=l362 lab=ONH}
C {lab_pin.sym} 220 8270 0 0 {name=l363 lab=VCC}
C {lab_pin.sym} 220 8300 0 0 {name=l364 lab=VCC}
T {MGP: off: load header gate to VCC} 260 8220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 8300 0 0 {name=MGU l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 8330 0 0 {name=l365 lab=OFFG}
C {lab_pin.sym} 1080 8300 0 0 {name=l366 lab=VSS}
C {lab_pin.sym} 1120 8270 0 0 {name=l367 lab=VCC}
C {lab_pin.sym} 1120 8300 0 0 {name=l368 lab=VCC}
T {MGU: 10 to 20 uA through MGN3/MGN2 holds OFFG tens of mV over VSS against VCCG's ripple through CMR} 1160 8220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 8300 0 0 {name=MGN3 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 8270 0 0 {name=l369 lab=OFFG}
C {lab_pin.sym} 1980 8300 0 0 {name=l370 lab=VA}
C {lab_pin.sym} 2020 8330 0 0 {name=l371 lab=NGQ}
C {lab_pin.sym} 2020 8300 0 0 {name=l372 lab=VSS}
T {MGN3: gate on VA, which the core cannot load: MGN2 leaves saturation, and the ramp waits, until VA ~1.2 V} 2060 8220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 8300 0 0 {name=MGN2 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 8270 0 0 {name=l373 lab=NGQ}
C {lab_pin.sym} 2880 8300 0 0 {name=l374 lab=VSNK}
C {lab_pin.sym} 2920 8330 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 2920 8300 0 0 {name=l376 lab=VSS}
T {MGN2: pull-down from VSNK: a copy of MNS, 100 uA at code 8; nothing until the bias is up} 2960 8220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 8600 0 0 {name=MHD l=0.45u w=2000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 8630 0 0 {name=l377 lab=VCCG}
C {lab_pin.sym} 180 8600 0 0 {name=l378 lab=OFFG}
C {lab_pin.sym} 220 8570 0 0 {name=l379 lab=VCC}
C {lab_pin.sym} 220 8600 0 0 {name=l380 lab=VCC}
T {MHD: load header: VCCG from VCC, 39 mV at slow_cold, 42 mV there and 46 mV at ss, 3.6 V, -40 C under the carrier (runs); ~20 nA leak when off} 260 8520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 8600 0 0 {name=CMR model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 8570 0 0 {name=l381 lab=VCCG}
C {lab_pin.sym} 1100 8630 0 0 {name=l382 lab=OFFG}
T {CMR: ~7.4 pF miller cap: VCCG rises ~10 V/us at 100 uA; the quad bases follow VBQ ~12 ns behind, and at
        twice the slope the quad reaches 1.54 V (ss, 3.6 V, -40 C, RF -3 dBm)} 1160 8520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 8600 0 0 {name=MXB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 8570 0 0 {name=l383 lab=VCCB}
C {lab_pin.sym} 1980 8600 0 0 {name=l384 lab=OFFB}
C {lab_pin.sym} 2020 8630 0 0 {name=l385 lab=VSS}
C {lab_pin.sym} 2020 8600 0 0 {name=l386 lab=VSS}
T {MXB: off: the bias rail to VSS (it floats with its header open)} 2060 8520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 8600 0 0 {name=MXL l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 8570 0 0 {name=l387 lab=VCCG}
C {lab_pin.sym} 2880 8600 0 0 {name=l388 lab=OFFG}
C {lab_pin.sym} 2920 8630 0 0 {name=l389 lab=VSS}
C {lab_pin.sym} 2920 8600 0 0 {name=l390 lab=VSS}
T {MXL: off: the load rail to VSS at once, before the bias goes; on its gate's ramp it only slows VCCG} 2960 8520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 8900 0 0 {name=MXA l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 8870 0 0 {name=l391 lab=VA}
C {lab_pin.sym} 180 8900 0 0 {name=l392 lab=OFFB}
C {lab_pin.sym} 220 8930 0 0 {name=l393 lab=VSS}
C {lab_pin.sym} 220 8900 0 0 {name=l394 lab=VSS}
T {MXA: off: VA to VSS (compensators off)} 260 8820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 8900 0 0 {name=MXQ l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 8870 0 0 {name=l395 lab=VCQ}
C {lab_pin.sym} 1080 8900 0 0 {name=l396 lab=OFFB}
C {lab_pin.sym} 1120 8930 0 0 {name=l397 lab=VSS}
C {lab_pin.sym} 1120 8900 0 0 {name=l398 lab=VSS}
T {MXQ: off: VCQ to VSS with VA, beating MPQ's 1.5 mA: a wake must not find the compensators' collectors up before
        their bases, or the carrier swings their emitters below VSS (Qc 1.80 V at tt, 3.6 V, -40 C after 100 ns off)} 1160 8820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 8900 0 0 {name=MXV l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 8870 0 0 {name=l399 lab=VSNK}
C {lab_pin.sym} 1980 8900 0 0 {name=l400 lab=OFFB}
C {lab_pin.sym} 2020 8930 0 0 {name=l401 lab=VSS}
C {lab_pin.sym} 2020 8900 0 0 {name=l402 lab=VSS}
T {MXV: off: VSNK to VSS (sinks off)} 2060 8820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 8900 0 0 {name=MXC l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 8870 0 0 {name=l403 lab=SC}
C {lab_pin.sym} 2880 8900 0 0 {name=l404 lab=OFFB}
C {lab_pin.sym} 2920 8930 0 0 {name=l405 lab=VSS}
C {lab_pin.sym} 2920 8900 0 0 {name=l406 lab=VSS}
T {MXC: off: sense collectors to VSS} 2960 8820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 9200 0 0 {name=MXG l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 9170 0 0 {name=l407 lab=NX}
C {lab_pin.sym} 180 9200 0 0 {name=l408 lab=OFFB}
C {lab_pin.sym} 220 9230 0 0 {name=l409 lab=VSS}
C {lab_pin.sym} 220 9200 0 0 {name=l410 lab=VSS}
T {MXG: off: bleed gate to VSS} 260 9120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 9200 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 9170 0 0 {name=l411 lab=VA}
C {lab_pin.sym} 1100 9230 0 0 {name=l412 lab=VSS}
T {CW1: estimated wire load} 1160 9120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 9200 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2000 9170 0 0 {name=l413 lab=VSNK}
C {lab_pin.sym} 2000 9230 0 0 {name=l414 lab=VSS}
T {CW2: estimated wire load} 2060 9120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2900 9200 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2900 9170 0 0 {name=l415 lab=VCQ}
C {lab_pin.sym} 2900 9230 0 0 {name=l416 lab=VSS}
T {CW3: estimated wire load} 2960 9120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 9500 0 0 {name=CW4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 200 9470 0 0 {name=l417 lab=VBQ}
C {lab_pin.sym} 200 9530 0 0 {name=l418 lab=VSS}
T {CW4: estimated wire load} 260 9420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 9500 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1100 9470 0 0 {name=l419 lab=VBUF}
C {lab_pin.sym} 1100 9530 0 0 {name=l420 lab=VSS}
T {CW5: estimated wire load} 1160 9420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 9500 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2000 9470 0 0 {name=l421 lab=RC}
C {lab_pin.sym} 2000 9530 0 0 {name=l422 lab=VSS}
T {CW6: estimated wire load} 2060 9420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2900 9500 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2900 9470 0 0 {name=l423 lab=SENSE}
C {lab_pin.sym} 2900 9530 0 0 {name=l424 lab=VSS}
T {CW7: estimated wire load} 2960 9420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 9800 0 0 {name=CW10 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 200 9770 0 0 {name=l425 lab=SC}
C {lab_pin.sym} 200 9830 0 0 {name=l426 lab=VSS}
T {CW10: estimated wire load} 260 9720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 9800 0 0 {name=CW8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 9770 0 0 {name=l427 lab=PT}
C {lab_pin.sym} 1100 9830 0 0 {name=l428 lab=VSS}
T {CW8: estimated wire load} 1160 9720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 9800 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 9770 0 0 {name=l429 lab=NSUM}
C {lab_pin.sym} 2000 9830 0 0 {name=l430 lab=VSS}
T {CW9: estimated wire load} 2060 9720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2900 9800 0 0 {name=CW11 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 2900 9770 0 0 {name=l431 lab=VCCG}
C {lab_pin.sym} 2900 9830 0 0 {name=l432 lab=VSS}
T {CW11: estimated wire load} 2960 9720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 10100 0 0 {name=CW12 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 200 10070 0 0 {name=l433 lab=OFFG}
C {lab_pin.sym} 200 10130 0 0 {name=l434 lab=VSS}
T {CW12: estimated wire load} 260 10020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 10100 0 0 {name=CW13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 10070 0 0 {name=l435 lab=PRX}
C {lab_pin.sym} 1100 10130 0 0 {name=l436 lab=VSS}
T {CW13: estimated wire load} 1160 10020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 10100 0 0 {name=CW14 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2000 10070 0 0 {name=l437 lab=VCCB}
C {lab_pin.sym} 2000 10130 0 0 {name=l438 lab=VSS}
T {CW14: estimated wire load} 2060 10020 0 0 0.15 0.15 {}
