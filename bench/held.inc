* The macro without lo_in, its quad bases held at DC through 25 ohm halves (the noise and stability
* benches): core, biasgen and ifbuf as in the top level, the RF network and the IF load. The bench
* sets vholdp/vholdn in .control from the operating point's VBQ (balanced: both at VBQ; fully
* switched: VBQ +- 0.15 V, 300 mV differential).
.param code=8 test=0 iref=20u
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
vcc vcc 0 {vdd}
iref 0 iref {iref}
vt3 t3 0 {vlogic*b3}
vt2 t2 0 {vlogic*b2}
vt1 t1 0 {vlogic*b1}
vt0 t0 0 {vlogic*b0}
vtst tst 0 {vlogic*test}
ven ten 0 {vlogic}
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k
rtst tst test 1k
ren ten en 1k
rsense sense 0 25k
xrf rfe_p rfe_n rfp rfn rfnet
xif ifp ifn ifload
xcore rfp rfn lobp lobn va vsnk vcq vbq qp qn rc sc test vccg 0 core
xbias iref trim3 trim2 trim1 trim0 test sense en rc va vsnk vcq vbq vbuf sc vccg vcc 0 biasgen
xbuf qp qn ifp ifn vbuf vccg 0 ifbuf
* the operating point starts from the on state (the power control's loop through VCQ has a second,
* off solution that Newton can drift to in the cold)
.nodeset v(xbias.offg)=0 v(xbias.offb)=0 v(xbias.onh)={vdd} v(xbias.prx)=0
+ v(xbias.vccb)={vdd}
vholdp hp 0 dc 1.8
vholdn hn 0 dc 1.8
rholdp hp lobp 25
rholdn hn lobn 25
