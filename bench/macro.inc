* One Kaumix macro (xdut) in its bench: supply, reference current, static TRIM/TEST pins, the RF and
* LO source networks (EMF halves rfe_p/rfe_n and loe_p/loe_n are the bench's own), the IF load and
* the tester's 25.0 kohm on SENSE. Parameters (the last .param wins, so a bench sets them after this):
*   code (0..15) the TRIM code; test (0/1) TEST; en (0/1) EN; iref the reference current into IREF.
*   Mode changes (times in s; the defaults lie past any run): EN toggles at ten1 to ten4 with a 1 ns
*   edge; VCC ramps from 0 over tramp when ramp = 1; IREF steps from iref x i0 to iref x i1 at tiref
*   and to iref x i2 at tiref2 (1 ns edges).
.param code=8 test=0 en=1 iref=20u ten1=1 ten2=2 ten3=3 ten4=4 ramp=0 tramp=1u i0=1 i1=1 tiref=1
.param i2=1 tiref2=2
* TRIM bit k of the code: floor(code / 2^k) - 2 floor(code / 2^(k+1))
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
vcc vcc 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
iref 0 iref pwl(0 {iref*i0} {tiref} {iref*i0} {tiref+1n} {iref*i1} {tiref2} {iref*i1} {tiref2+1n} {iref*i2})
* TRIM and TEST from 0 / vlogic through 1 kohm (static pins: held at their level from the start)
vt3 t3 0 {vlogic*b3}
vt2 t2 0 {vlogic*b2}
vt1 t1 0 {vlogic*b1}
vt0 t0 0 {vlogic*b0}
vtst tst 0 {vlogic*test}
ven ten 0 pwl(0 {vlogic*en} {ten1} {vlogic*en} {ten1+1n} {vlogic*(1-en)} {ten2} {vlogic*(1-en)} {ten2+1n} {vlogic*en}
+ {ten3} {vlogic*en} {ten3+1n} {vlogic*(1-en)} {ten4} {vlogic*(1-en)} {ten4+1n} {vlogic*en})
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k
rtst tst test 1k
ren ten en 1k
rsense sense 0 25k
xrf rfe_p rfe_n rfp rfn rfnet
xlo loe_p loe_n lop lon lonet
xif ifp ifn ifload
xdut vcc 0 rfp rfn lop lon ifp ifn iref trim3 trim2 trim1 trim0 test sense en kaumix
* the operating point starts from the on state (the power control's loop through VCQ has a second,
* off solution that Newton can drift to in the cold)
.nodeset v(xdut.xbias.offg)=0 v(xdut.xbias.offb)=0 v(xdut.xbias.onh)={vdd} v(xdut.xbias.prx)=0
+ v(xdut.xbias.vccb)={vdd}
