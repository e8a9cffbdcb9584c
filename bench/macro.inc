* One Kaumix macro (xdut) in its bench: supply, reference current, static TRIM/TEST pins, the RF and
* LO source networks (EMF halves rfe_p/rfe_n and loe_p/loe_n are the bench's own), the IF load and
* the tester's 25.0 kohm on SENSE. Parameters (the last .param wins, so a bench sets them after this):
*   code (0..15) the TRIM code; test (0/1) TEST; iref the reference current into IREF.
.param code=8 test=0 iref=20u
* TRIM bit k of the code: floor(code / 2^k) - 2 floor(code / 2^(k+1))
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
vcc vcc 0 {vdd}
iref 0 iref {iref}
* TRIM and TEST from 0 / vlogic through 1 kohm (static pins: held at their level from the start)
vt3 t3 0 {vlogic*b3}
vt2 t2 0 {vlogic*b2}
vt1 t1 0 {vlogic*b1}
vt0 t0 0 {vlogic*b0}
vtst tst 0 {vlogic*test}
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k
rtst tst test 1k
rsense sense 0 25k
xrf rfe_p rfe_n rfp rfn rfnet
xlo loe_p loe_n lop lon lonet
xif ifp ifn ifload
xdut vcc 0 rfp rfn lop lon ifp ifn iref trim3 trim2 trim1 trim0 test sense kaumix
