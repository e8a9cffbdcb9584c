* ifbuf_off_tb: the IF buffers in the macro's off state
* Run: tools/blocksim bench/blocks/ifbuf_off_tb.sp [tt|slow_cold|fast_hot] [temp=T] (after make netlists)
* The off state as biasgen leaves it: the switched rail VCCG (the cascodes' drains and their gate
* pull-ups) and the sink bias VBUF at 0 V, each from 0 V through 1 kohm. ifbuf has no VCC of its own.
* The quad collectors QP/QN sit near VSS behind their own loads: 370 ohm a side (RL 220 ohm under
* RCM 150 ohm) to a 0 V node. Load: 400 ohm across IFP-IFN and 2 pF from each to VSS.
* An operating point, then 2 us of transient from it (idle current is taken from the transient: an
* operating point that fails turns into a transient of its own). It writes ifbuf_off_tb.op.raw and
* ifbuf_off_tb.tran.raw; kaumix.blocks prints the current from VCCG's source, both followers' Vce and
* the cascode gates. Works when ifbuf draws under 0.1 uA from VCCG, no follower is above 1.45 V Vce,
* and both cascode gates are under 0.3 V: the cascodes are off and the emitter followers carry no current.
.include $ROOT/build/netlist/ifbuf.spice

Vccg vccgs 0 0
Rccg vccgs vccg 1k
Vbuf vbufs 0 0
Rbuf vbufs vbuf 1k
Vrc rc 0 0
Rqp rc qp 370
Rqn rc qn 370

xbuf qp qn ifp ifn vbuf vccg 0 ifbuf

Rl ifp ifn 400
Clp ifp 0 2p
Cln ifn 0 2p

.control
op
write ifbuf_off_tb.op.raw v(qp) v(qn) v(ifp) v(ifn) v(xbuf.cfp) v(xbuf.cfn) v(xbuf.gp) v(xbuf.gn) i(vccg) i(vbuf)
tran 1n 2u
write ifbuf_off_tb.tran.raw v(qp) v(qn) v(ifp) v(ifn) v(xbuf.cfp) v(xbuf.cfn) v(xbuf.gp) v(xbuf.gn) i(vccg)
.endc
.end
