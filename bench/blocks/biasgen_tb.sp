* biasgen block bench: DC outputs at trim codes 0, 8, 15; sense and TEST; bleed over VCC; IREF absent
* run: tools/blocksim bench/blocks/biasgen_tb.sp tt   (corner header, vdd and vlogic come from blocksim)
* Each operating point writes biasgen_tb.POINT.raw (every node and source current); kaumix.blocks prints
* the figures. Works when:
* - the core current at code 0 is at most 4.0 mA and at code 15 at least that (the trim reaches its
*   target from either side), and a code step is 0.1 to 5% of the code-8 current (half a step stays
*   within the trimmed row's 5%);
* - SENSE carries I_core/200 within 2.5% with TEST = 1 (the production trim reads it: half the trimmed
*   row's 5% is left for the code step and the tester), under 0.1 uA with TEST = 0 and with TEST left
*   open (the pull-down), and TEST moves the core current by under 1%;
* - the bleed rises by 1 mA at least from 3.0 to 3.6 V (it holds the quad's Vce as the supply rises);
* - no lv terminal pair exceeds 1.32 V nor hv 3.6 V (the kit's ratings);
* - every HBT that biasgen biases here stays at 0.3 to 1.5 V Vce: the sense devices on SC and the Qc on
*   VCQ at codes 0, 8 and 15 (VCQ's loads of 0.84, 1.0 and 1.14 mA) and at 3.6 V, and the shunt's QZ and
*   QZD, whose QZ still sinks 0.1 mA at least at code 15 (the low end of its design range: a shunt
*   that carries nothing no longer holds VCQ);
* - VA falls under 0.1 V with IREF absent (the off state: the header opens VCCG).
.include $ROOT/build/netlist/biasgen.spice
.include $ROOT/build/netlist/gm_stage.spice
.include $ROOT/build/netlist/linearizer.spice
.option method=gear reltol=1e-4

* supply; the block's own supply current is read on Vib
Vvcc vcc 0 {vdd}
Vib vcc vccb 0

* IREF: the bench's 20 uA reference, pushed into the pin
Iiref 0 iref 20u

* TRIM3..0 and TEST: 0 or vlogic through 1 kohm; bit values b3..b0, bt are 0/1 (altered below). TEST is
* high but at the test0 and testopen points: the sense switches in the linearizer follow it
Vlg vlg 0 {vlogic}
Vb3 b3 0 1
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vbt bt 0 1
Bt3 t3s 0 V = v(vlg)*v(b3)
Bt2 t2s 0 V = v(vlg)*v(b2)
Bt1 t1s 0 V = v(vlg)*v(b1)
Bt0 t0s 0 V = v(vlg)*v(b0)
Btt tts 0 V = v(vlg)*v(bt)
R3 t3s trim3 1k
R2 t2s trim2 1k
R1 t1s trim1 1k
R0 t0s trim0 1k
Rtt tts test 1k
* leakage into TEST when the pin is left open (100 nA, as bench/test_open.sp assumes); 0 otherwise
Itl 0 test 0

* SENSE into the tester's 25.0 kohm
Rsense sense 0 25k

* the core stand-in is the core's own gm_stage and linearizer: the Qgm collectors held at the quad
* emitters' 1.0 V by Vcp (its current is the core current), the RF pins at VSS through the source's
* 25 ohm halves (the off-chip L-match passes DC). The linearizer's four sense devices, at Qgm's
* density, draw I_core/2 (2 mA at code 8, scaling with the code) from SC, read on Vsc, while TEST is high.
XG rfp rfn bp bn cp cp 0 gm_stage
XL va vsnk vcql bp bn scg test 0 linearizer
Rrfp rfp 0 25
Rrfn rfn 0 25
Vcp cp 0 1.0
Vsc sc scg 0
* VCQ's load is the two Qc collectors (1.0 mA at code 8), read on Vcq
Vcq vcq vcql 0

* RC: RCM 150 ohm rppd (the quad's R5) from VCCG carrying the core current (Fcore copies Vcp's);
* the block's RC current on Vrc
XRCM vccg rcn 0 rppd w=20e-6 l=11.3e-6 m=1 b=0
Fcore rcn 0 vcp -1
Vrc rcn rc 0
* a copy of RB1 (rppd 1u x 13.66u) to read the VBQ divider current out of the RC current
XRcal cal1 0 0 rppd w=1e-6 l=13.66e-6 m=1 b=0
Vcal cal1 0 1

* VBQ: the quad's base currents
Ivbq vbq 0 10u
* VBUF: two ifbuf sinks from the outputs at 1.05 V
Vif ifo 0 1.05
XMba ifo vbuf 0 0 sg13_hv_nmos w=350u l=1u ng=35 m=1
XMbb ifo vbuf 0 0 sg13_hv_nmos w=350u l=1u ng=35 m=1

* EN high; the header's rail VCCG feeds RCM as in the macro
Ven en 0 {vlogic}
X1 iref trim3 trim2 trim1 trim0 test sense en rc va vsnk vcq vbq vbuf sc vccg vccb 0 biasgen
.nodeset v(x1.offg)=0 v(x1.offb)=0 v(x1.onh)={vdd} v(x1.prx)=0 v(x1.vccb)={vdd}

.control
save all @q.x1.xqz.qnpn13g2[ic]
* bit settings: code 0, 8, 15 at the corner's vdd (TEST = 1, as the trim runs them)
alter vb3 dc=0
alter vb2 dc=0
alter vb1 dc=0
alter vb0 dc=0
op
write biasgen_tb.code0.raw
alter vb3 dc=1
op
write biasgen_tb.code8.raw
alter vb2 dc=1
alter vb1 dc=1
alter vb0 dc=1
op
write biasgen_tb.code15.raw

* sense and TEST at code 8
alter vb2 dc=0
alter vb1 dc=0
alter vb0 dc=0
alter vbt dc=1
op
write biasgen_tb.test1.raw
alter vbt dc=0
op
write biasgen_tb.test0.raw
* TEST left open with 100 nA leaking in: only biasgen's pull-down holds it
alter rtt 1e12
alter itl dc=100n
op
write biasgen_tb.testopen.raw
alter rtt 1k
alter itl dc=0
alter vbt dc=1

* the bleed over the supply, code 8
alter vvcc dc=3.0
op
write biasgen_tb.vcc30.raw
alter vvcc dc=3.3
op
write biasgen_tb.vcc33.raw
alter vvcc dc=3.6
op
write biasgen_tb.vcc36.raw

* lv and hv stress at 3.6 V, code 15, TRIM at the corner's vlogic
alter vb2 dc=1
alter vb1 dc=1
alter vb0 dc=1
op
write biasgen_tb.stress.raw

* IREF absent at 3.6 V, code 0 (reset value)
alter vb3 dc=0
alter vb2 dc=0
alter vb1 dc=0
alter vb0 dc=0
alter iiref dc=0
op
write biasgen_tb.off.raw
.endc
.end
