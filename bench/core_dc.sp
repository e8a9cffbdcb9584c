* core_dc: one operating point of the core biased by biasgen (schematic), TRIM code 8, TEST = 0.
* RF and LO sources off: the rf pins are terminated at dc behind the core's dc blocks, and the quad
* bases sit on VBQ through the core's own feeds. Probes use the extracted core's device names.
* Figures: icore_ma = the four quad collector currents; gm_balance_pct = 100 (Ip - In) / ((Ip + In) / 2),
* where each gm side's current is the emitter current of the two quad devices on its collector node.
.include ../build/netlist/core.spice
.include ../build/netlist/biasgen.spice
.param code=8
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
vcc vcc 0 {vdd}
iref 0 iref 20u
vt3 trim3 0 {vlogic*b3}
vt2 trim2 0 {vlogic*b2}
vt1 trim1 0 {vlogic*b1}
vt0 trim0 0 {vlogic*b0}
vtst test 0 0
ven en 0 {vlogic}
rsense sense 0 25k
rrfp rfp 0 50
rrfn rfn 0 50
xcore rfp rfn lobp lobn va vsnk vcq vbq qp qn rc sc test vccg 0 core
xbias iref trim3 trim2 trim1 trim0 test sense en rc va vsnk vcq vbq vbuf sc vccg vcc 0 biasgen
* the operating point starts from the on state (the power control's loop through VCQ has a second,
* off solution that Newton can drift to in the cold)
.nodeset v(xbias.offg)=0 v(xbias.offb)=0 v(xbias.onh)={vdd} v(xbias.prx)=0
+ v(xbias.vccb)={vdd}
.control
op
let icp = @q.xcore.xquad_xq1.qnpn13g2[ic] + @q.xcore.xquad_xq1.qnpn13g2[ib] + @q.xcore.xquad_xq2.qnpn13g2[ic] + @q.xcore.xquad_xq2.qnpn13g2[ib]
let icn = @q.xcore.xquad_xq3.qnpn13g2[ic] + @q.xcore.xquad_xq3.qnpn13g2[ib] + @q.xcore.xquad_xq4.qnpn13g2[ic] + @q.xcore.xquad_xq4.qnpn13g2[ib]
let icq = @q.xcore.xquad_xq1.qnpn13g2[ic] + @q.xcore.xquad_xq2.qnpn13g2[ic] + @q.xcore.xquad_xq3.qnpn13g2[ic] + @q.xcore.xquad_xq4.qnpn13g2[ic]
let icore_ma = icq * 1e3
let gm_balance_pct = 200 * (icp - icn) / (icp + icn)
print icore_ma gm_balance_pct
.endc
.end
