* test_open: the TEST pin left open (no driver, no tester): the weak pull-down inside biasgen must
* hold it low, so the sense replica stays off SENSE. One operating point of the whole macro with
* TRIM code 8; the current that SENSE sources into the tester's 25.0 kohm, and TEST's level.
* Figures: sense_open_na (nA), test_open_v.
.include networks.inc
.include ../spice/kaumix.spice
.param code=8
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
vcc vcc 0 {vdd}
iref 0 iref 20u
vt3 t3 0 {vlogic*b3}
vt2 t2 0 {vlogic*b2}
vt1 t1 0 {vlogic*b1}
vt0 t0 0 {vlogic*b0}
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k
rsense sense 0 25k
ven ten 0 {vlogic}
ren ten en 1k
vrfp rfe_p 0 dc 0
vrfn rfe_n 0 dc 0
vlop loe_p 0 dc 0
vlon loe_n 0 dc 0
xrf rfe_p rfe_n rfp rfn rfnet
xlo loe_p loe_n lop lon lonet
xif ifp ifn ifload
* test: the pin's own node, driven by nothing; an open pin still picks up leakage (pad, board):
* 100 nA from VCC, which lifts an undriven gate to VCC unless something holds it low
ileak vcc test 100n
xdut vcc 0 rfp rfn lop lon ifp ifn iref trim3 trim2 trim1 trim0 test sense en kaumix
* the operating point starts from the on state (the power control's loop through VCQ has a second,
* off solution that Newton can drift to in the cold)
.nodeset v(xdut.xbias.offg)=0 v(xdut.xbias.offb)=0 v(xdut.xbias.onh)={vdd} v(xdut.xbias.prx)=0
+ v(xdut.xbias.vccb)={vdd}
.control
op
let sense_open_na = v(sense) / 25e3 * 1e9
let test_open_v = v(test)
print sense_open_na test_open_v
.endc
