* model_held: the macro's blocks wired as in spice/kaumix.spice, but the quad bases held static by the
* bench (LOBP at vlb + alob/2, LOBN at vlb - alob/2, each behind the 25 ohm that the LO termination
* gives), for the real-number model. kaumix/model.py sets vlb and alob from the rest run (the on
* device's base at its mean over the half cycle that it conducts), the stepped tone's pstart, pstep and
* tstep, and writes the control lines. With one quad device of each pair held on, the 900 MHz
* current of the gm stage reaches the quad collectors unmixed: .ac gives the transconductance and
* the collector node's impedance (iinj, differential, QP to QN); .dc of iinj at several extra
* common-mode currents (icmp, icmn, drawn from QP and QN) gives the output's clipping against the
* collectors' level; a transient of stepped RF power (as in p1db) gives that level under drive, where
* the active bias raises the core current.
.include networks.inc
* 1 Tohm from every node to VSS, as in model_rest.sp: without it the dc sweeps at slow_cold end in NaN
.options rshunt=1e12
.param code=8 test=0 iref=20u vlb=1.8 alob=0.3 pstart=-18 pstep=1.5 tstep=45n tramp=1n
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
* rf emf: 1 v differential ac in series with node rfs, which kaumix/model.py ties to ground (ac and dc
* runs) or drives with the stepped tone of p1db (available power from pstart, pstep apart; transient)
vrfp rfe_p rfs dc 0 ac 0.5
erfn rfe_n 0 rfe_p 0 -1
xrf rfe_p rfe_n rfp rfn rfnet
vlbp lbp 0 {vlb+alob/2}
vlbn lbn 0 {vlb-alob/2}
rlbp lbp lobp 25
rlbn lbn lobn 25
iinj qp qn dc 0 ac 0
icmp qp 0 dc 0
icmn qn 0 dc 0
xif ifp ifn ifload
xcore rfp rfn lobp lobn va vsnk vcq vbq qp qn rc sc test vccg 0 core
xbias iref trim3 trim2 trim1 trim0 test sense en rc va vsnk vcq vbq vbuf sc vccg vcc 0 biasgen
xbuf qp qn ifp ifn vbuf vccg 0 ifbuf
* the operating point starts from the on state (the power control's loop through VCQ has a second,
* off solution that Newton can drift to in the cold)
.nodeset v(xbias.offg)=0 v(xbias.offb)=0 v(xbias.onh)={vdd} v(xbias.prx)=0
+ v(xbias.vccb)={vdd}
* the top level's wire-load estimates on the nets between blocks
xw1 qp 0 cparasitic C=20f
xw2 qn 0 cparasitic C=20f
xw3 lobp 0 cparasitic C=15f
xw4 lobn 0 cparasitic C=15f
xw5 rc 0 cparasitic C=30f
xw6 va 0 cparasitic C=20f
xw7 vbq 0 cparasitic C=20f
xw8 vcq 0 cparasitic C=20f
xw9 vsnk 0 cparasitic C=20f
xw10 vbuf 0 cparasitic C=30f
xw11 sc 0 cparasitic C=20f
