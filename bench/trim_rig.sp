* trim rig: the whole macro on the tester for the production trim (kaumix/trim.py includes it after
* the corner's header, the cells, spice/kaumix.spice and bench/networks.inc, and sets the TRIM
* levels trim3..trim0 in volts). EN = 1; TEST = 1 routes I_core/200 out of SENSE into the tester's
* 25.0 kohm; RF and LO sources are present and off; one operating point a code.
.param trim3=0 trim2=0 trim1=0 trim0=0
vcc vcc 0 {vdd}
iref 0 iref 20u
vt3 t3 0 {trim3}
vt2 t2 0 {trim2}
vt1 t1 0 {trim1}
vt0 t0 0 {trim0}
vtst tst 0 {vlogic}
ven ten 0 {vlogic}
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k
rtst tst test 1k
ren ten en 1k
rsense sense 0 25k
vrfp rfe_p 0 dc 0
vrfn rfe_n 0 dc 0
vlop loe_p 0 dc 0
vlon loe_n 0 dc 0
xrf rfe_p rfe_n rfp rfn rfnet
xlo loe_p loe_n lop lon lonet
xif ifp ifn ifload
xdut vcc 0 rfp rfn lop lon ifp ifn iref trim3 trim2 trim1 trim0 test sense en kaumix
* the operating point starts from the on state (the power control's loop through VCQ has a second,
* off solution that Newton can drift to in the cold)
.nodeset v(xdut.xbias.offg)=0 v(xdut.xbias.offb)=0 v(xdut.xbias.onh)={vdd} v(xdut.xbias.prx)=0
+ v(xdut.xbias.vccb)={vdd}
