* quad_tb: switching quad + lo_in + ifbuf, with bench stand-ins for the rest of the macro
* Run: tools/blocksim bench/blocks/quad_tb.sp [tt|slow_cold|fast_hot] (after make netlists)
* Stand-ins (bench only, ideal sources allowed here):
*  - Gm stage: each quad emitter node pulled by 2 mA DC plus a 900 MHz current, antiphase on CP/CN,
*    peak irf a side (mA, set by the source VIRF), plus 40 fF for the Qgm collector capacitance.
*  - biasgen: VBQ through 1 kohm from a source that follows the load node as the plan's string does
*    (V(RC) - 0.60 V: 1.87 V at tt); a bleed sink on RC rising with VCC as the plan's (5 mA/V above
*    3.0 V: 1.5 mA at 3.3 V, 3 mA at 3.6 V); VBUF from 100 uA into the diode-connected reference
*    sg13_hv_nmos w=10u l=1u ng=1. At tt these are the fixed 1.87 V and 1.5 mA; the tracking only
*    matters at the other corners.
*  - LO: 1 GHz, 0 dBm available from 50 ohm differential (two antiphase halves of 25 ohm,
*    EMF 0.316 V peak a half: (0.632/sqrt2)^2 / (4 x 50 ohm) = 1 mW).
*  - Load: 400 ohm across IFP-IFN and 2 pF from each to VSS.
* Every tone is a harmonic of 100 MHz: the spectrum is taken by a DFT over 40..100 ns, six whole
* IF periods after settling (LO DC-block x rhigh feed = 10 ns). The conversion transimpedance is the
* 100 MHz differential output amplitude over the RF current amplitude a side: ideally
* (2/pi) x 2RL = 356.5 ohm at the quad (ztrans_quad), times the buffer gain at the output (ztrans).
* Five transients of 100 ns (5 ps steps), RF 0.2 to 1.9 mA peak: ~17 s at tt on one thread.
.include $ROOT/build/netlist/quad.spice
.include $ROOT/build/netlist/lo_in.spice
.include $ROOT/build/netlist/ifbuf.spice

Vcc vcc 0 {vdd}

* --- Gm stand-in: 2 mA DC + antiphase RF current a side; peak in mA = V(irf)
Virf irf 0 0.2
Bcp cp 0 I = 2m + 1m*v(irf)*sin(2*3.141592653589793*900e6*time)
Bcn cn 0 I = 2m - 1m*v(irf)*sin(2*3.141592653589793*900e6*time)
Ccp cp 0 40f
Ccn cn 0 40f

* --- biasgen stand-ins
Bvbq vbqs 0 V = v(rc) - 0.60
Rvbq vbqs vbq 1k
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
set wr_singlescale
op
echo "dc_qp_v = $&v(qp)"
echo "dc_qn_v = $&v(qn)"
echo "dc_rc_v = $&v(rc)"
echo "dc_cp_v = $&v(cp)"
echo "dc_cn_v = $&v(cn)"
echo "dc_lobp_v = $&v(lobp)"
echo "dc_vbq_v = $&v(vbq)"
echo "dc_ifp_v = $&v(ifp)"
echo "dc_ifn_v = $&v(ifn)"
echo "dc_vbuf_v = $&v(vbuf)"
let cfp = v(xbuf.cfp)
echo "dc_cfp_v = $&cfp"
let vcef = v(xbuf.cfp) - v(ifp)
echo "dc_follower_vce_v = $&vcef"
let vceq = v(qp) - v(cp)
echo "dc_quad_vce_v = $&vceq"
let icc = -i(vcc)*1000
echo "dc_icc_ma = $&icc"
let isink = @n.xbuf.xm3.nsg13_hv_nmos[ids]*1000
echo "dc_isink_ma = $&isink"

save v(qp) v(qn) v(cp) v(cn) v(ifp) v(ifn) v(xbuf.cfp) v(xbuf.cfn) v(lobp) v(lobn) v(rc) vcc#branch
set best_v = 0
set best_i = 0
* RF current peaks a side, mA (tags are tenths of a mA)
foreach tag 02 10 15 17 19
  let amp = $tag / 10
  alter virf dc = $&amp
  tran 5p 100n 40n 5p
  let amp = $tag / 10
  let q1 = v(qp) - v(cp)
  let q2 = v(qn) - v(cp)
  let q3 = v(qp) - v(cn)
  let q4 = v(qn) - v(cn)
  let qmin = min(min(vecmin(q1), vecmin(q2)), min(vecmin(q3), vecmin(q4)))
  let qmax = max(max(vecmax(q1), vecmax(q2)), max(vecmax(q3), vecmax(q4)))
  let f1 = v(xbuf.cfp) - v(ifp)
  let f2 = v(xbuf.cfn) - v(ifn)
  let fmin = min(vecmin(f1), vecmin(f2))
  let fmax = max(vecmax(f1), vecmax(f2))
  let smin = min(vecmin(v(ifp)), vecmin(v(ifn)))
  let iccavg = -mean(vcc#branch)*1000
  echo "irf_ma_$tag = $&amp"
  echo "quad_vce_min_v_$tag = $&qmin"
  echo "quad_vce_max_v_$tag = $&qmax"
  echo "follower_vce_min_v_$tag = $&fmin"
  echo "follower_vce_max_v_$tag = $&fmax"
  echo "sink_vds_min_v_$tag = $&smin"
  echo "icc_avg_ma_$tag = $&iccavg"
  set qmin_s = "$&qmin"
  linearize v(ifp) v(ifn) v(lobp) v(lobn) v(qp) v(qn)
  let amp = $tag / 10
  let vd = v(ifp) - v(ifn)
  let vlo = v(lobp) - v(lobn)
  let vq = v(qp) - v(qn)
  let w0 = 2*pi*100e6
  let a1 = 2*sqrt(mean(vd*cos(w0*time))^2 + mean(vd*sin(w0*time))^2)
  let a9 = 2*sqrt(mean(vd*cos(9*w0*time))^2 + mean(vd*sin(9*w0*time))^2)
  let a10 = 2*sqrt(mean(vd*cos(10*w0*time))^2 + mean(vd*sin(10*w0*time))^2)
  let a19 = 2*sqrt(mean(vd*cos(19*w0*time))^2 + mean(vd*sin(19*w0*time))^2)
  let alo = 2*sqrt(mean(vlo*cos(10*w0*time))^2 + mean(vlo*sin(10*w0*time))^2)
  let aq = 2*sqrt(mean(vq*cos(w0*time))^2 + mean(vq*sin(w0*time))^2)
  let aq19 = 2*sqrt(mean(vq*cos(19*w0*time))^2 + mean(vq*sin(19*w0*time))^2)
  let vif_mv = a1*1000
  let zq = aq/(amp*1e-3)
  let gbuf = a1/aq
  let rq19 = 20*log10(aq19/aq)
  let zt = a1/(amp*1e-3)
  let pif = 10*log10(a1^2/2/400/1e-3)
  let r9 = 20*log10(a9/a1)
  let r10 = 20*log10(a10/a1)
  let r19 = 20*log10(a19/a1)
  let lob = alo*1000
  echo "vif_mv_$tag = $&vif_mv"
  echo "pif_dbm_$tag = $&pif"
  echo "ztrans_ohm_$tag = $&zt"
  echo "ztrans_quad_ohm_$tag = $&zq"
  echo "buffer_gain_$tag = $&gbuf"
  echo "sum1g9_quad_dbc_$tag = $&rq19"
  echo "rf900_dbc_$tag = $&r9"
  echo "lo1g_dbc_$tag = $&r10"
  echo "sum1g9_dbc_$tag = $&r19"
  echo "lo_base_diff_mv_$tag = $&lob"
  if $qmin_s >= 0.3
    if vif_mv > $best_v
      set best_v = "$&vif_mv"
      set best_i = "$&amp"
    end
  end
end
echo "vif_max_quad_ok_mv = $best_v"
echo "irf_at_vif_max_ma = $best_i"
.endc
.end
