* quad_tb: switching quad + lo_in + ifbuf, with bench stand-ins for the rest of the macro
* Run: tools/blocksim bench/blocks/quad_tb.sp [tt|slow_cold|fast_hot] (after make netlists)
* Stand-ins (bench only, ideal sources allowed here):
*  - Gm stage: each quad emitter node pulled by a 900 MHz current, antiphase on CP/CN, of average idc
*    and fundamental irf a side (mA), plus 40 fF for the Qgm collector capacitance. Up to irf = 1.9 mA it
*    is the standing 2 mA plus a sine of irf. At 2.8 mA it is the real pair's current at that drive:
*    gm_compress_tb copy L at tt gives a 2.6 mA average a side where the fundamental is 2.8 mA, so the
*    stand-in is max(0, ia + ib sin) with ia = 2.574, ib = 2.851 mA (clipped near zero for a sliver of
*    the cycle), whose average is 2.6 mA and fundamental 2.8 mA. VIRF and VIDC carry irf and idc into
*    the raw files for the figures; VIA and VIB drive the stand-in.
*  - biasgen: VBQ from a copy of its divider hung from RC (RB1 3.6 kohm over RB2 11 kohm rppd, 5 pF:
*    0.75 V(RC), 1.83 V at tt); a bleed sink on RC rising with VCC as biasgen's (5 mA/V above 3.0 V:
*    1.5 mA at 3.3 V, 3 mA at 3.6 V); VBUF from 100 uA into the diode-connected reference
*    sg13_hv_nmos w=10u l=1u ng=1.
*  - LO: 1 GHz, 0 dBm available from 50 ohm differential (two antiphase halves of 25 ohm,
*    EMF 0.316 V peak a half: (0.632/sqrt2)^2 / (4 x 50 ohm) = 1 mW).
*  - Load: 400 ohm across IFP-IFN and 2 pF from each to VSS.
* Every tone is a harmonic of 100 MHz: the spectrum is taken by a DFT over 40..100 ns, six whole
* IF periods after settling (LO DC-block x rhigh feed = 10 ns). The conversion transimpedance is the
* 100 MHz differential output amplitude over the RF current amplitude a side: ideally
* (2/pi) x 2RL at the quad (ztrans_quad; RL from the 2 mA DC drop across it), times the buffer gain
* at the output (ztrans).
* Six transients of 100 ns (5 ps steps), RF 0.2 to 2.8 mA peak a side. It writes quad_tb.op.raw and
* quad_tb.irfNN.raw (NN: tenths of a mA); kaumix.blocks prints the figures.
* Works when, at every RF step, every quad HBT and follower stays at 0.3 to 1.5 V Vce (forward active,
* under the kit's 1.5 V rule; a quad device's low end is judged while it carries a quarter of its own
* average current at least, as signoff's figures do: one cut off at an LO edge or at a Gm trough is not
* saturated) and each sink above 0.3 V Vds. The largest step, 2.8 mA a side, gives the
* output P1dB row's -3 dBm into the load (0.63 V peak differential at about 225 ohm of transimpedance
* with RL 220 ohm), so the window is checked at the swing the row asks for. The quad's transimpedance at
* 0.2 mA is at least 0.75 of its ideal 2/pi x 2RL (the IF cap takes 0.92 of it at 100 MHz, and the
* rest is left for the quad's own re and incomplete switching at a 0 dBm LO), the buffer's gain at least
* 0.85 (a follower that loses more than 1.4 dB has a starved sink or a saturating cascode), and the
* 900 MHz and 1 GHz tones at the output 20 dB below the IF (the load's next stage is not a filter).
.include $ROOT/build/netlist/quad.spice
.include $ROOT/build/netlist/lo_in.spice
.include $ROOT/build/netlist/ifbuf.spice

Vcc vcc 0 {vdd}

* --- Gm stand-in: average idc and fundamental irf a side (mA), driven by ia and ib (see above)
Virf irf 0 0.2
Vidc idc 0 2
Via ia 0 2
Vib ib 0 0.2
Bcp cp 0 I = 1m*max(0, v(ia) + v(ib)*sin(2*3.141592653589793*900e6*time))
Bcn cn 0 I = 1m*max(0, v(ia) - v(ib)*sin(2*3.141592653589793*900e6*time))
Ccp cp 0 40f
Ccn cn 0 40f

* --- biasgen stand-ins
XRB1 rc vbq 0 rppd w=1e-6 l=13.66e-6 m=1 b=0
XRB2 vbq 0 0 rppd w=1e-6 l=42e-6 m=1 b=0
XCVBQ vbq 0 cap_cmim w=58e-6 l=58e-6 m=1
Bbleed rc 0 I = max(0, 5m*(v(vcc) - 3.0))
Iref vcc vbuf 100u
XMref vbuf vbuf 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1

* --- LO source: 50 ohm differential, 0 dBm available
Vlop lops 0 SIN(0 0.316 1G)
Rlop lops lop 25
Vlon lons 0 SIN(0 -0.316 1G)
Rlon lons lon 25

* --- the blocks
xlo lop lon lobp lobn 0 lo_in
xquad cp cn lobp lobn vbq qp qn rc vcc 0 quad
xbuf qp qn ifp ifn vbuf vcc 0 ifbuf

* --- load of the macro
Rload ifp ifn 400
Clp ifp 0 2p
Cln ifn 0 2p

.option method=gear reltol=1e-4

.control
op
write quad_tb.op.raw v(qp) v(qn) v(rc) v(cp) v(cn) v(lobp) v(vbq) v(ifp) v(ifn) v(vbuf) v(xbuf.cfp) i(vcc) @n.xbuf.xm3.nsg13_hv_nmos[ids]
* RF current steps a side, mA (tags are tenths of a mA of fundamental); stored from 39 ns, judged over
* 40 to 100 ns
save @q.xquad.xq1.qnpn13g2[ic] @q.xquad.xq2.qnpn13g2[ic] @q.xquad.xq3.qnpn13g2[ic] @q.xquad.xq4.qnpn13g2[ic] v(qp) v(qn) v(cp) v(cn) v(ifp) v(ifn) v(xbuf.cfp) v(xbuf.cfn) v(lobp) v(lobn) v(irf) v(idc) vcc#branch
foreach tag 02 10 15 17 19 28
  let amp = $tag / 10
  let dcm = 2
  let ofs = 2
  let pk = amp
  if amp > 2
    let dcm = 2.6
    let ofs = 2.574
    let pk = 2.851
  end
  alter virf dc = $&amp
  alter vidc dc = $&dcm
  alter via dc = $&ofs
  alter vib dc = $&pk
  tran 5p 100n 39n 5p
  write quad_tb.irf{$tag}.raw @q.xquad.xq1.qnpn13g2[ic] @q.xquad.xq2.qnpn13g2[ic] @q.xquad.xq3.qnpn13g2[ic] @q.xquad.xq4.qnpn13g2[ic] v(qp) v(qn) v(cp) v(cn) v(ifp) v(ifn) v(xbuf.cfp) v(xbuf.cfn) v(lobp) v(lobn) v(irf) v(idc) i(vcc)
  destroy all
end
.endc
.end
