* p1db: output 1 dB compression of the whole Kaumix macro, RF power stepped in one transient.
* 13 steps from -24 dBm available, 2 dB apart, 60 ns each (780 ns in all, steps <= 20 ps): each step
* ramps its amplitude over 1 ns, then settles; the last IF period of each step is measured, and the
* period before it gives the step's settling. LO 0 dBm, TRIM code 8.
* Figures (kaumix.post p1db): op1db_dbm, ip1db_dbm, gain_db (lowest step), and for each step its
* output power, settling, smallest quad Vce and supply current; with --carrier-dbm, icc_carrier_ma.
.include networks.inc
.include macro.inc
.include ../spice/kaumix.spice
.param plo=0 pstart=-24 pstep=2 tstep=60n tramp=1n
.param alo={sqrt(1e-3*pow(10,plo/10)*400)/2}
* available power of the step in progress, in dBm, ramped over tramp at each step's start
brfp rfe_p 0 v={sqrt(1e-3*pow(10, (pstart + pstep*max(0, floor(time/tstep) - 1 + min(1, (time - floor(time/tstep)*tstep)/tramp)))/10)*400)/2*sin(2*3.14159265358979*900e6*time)}
erfn rfe_n 0 rfe_p 0 -1
vlop loe_p 0 dc 0 sin(0 {alo} 1e9)
vlon loe_n 0 dc 0 sin(0 {-alo} 1e9)
.save v(ifp) v(ifn) v(xdut.qp) v(xdut.qn) v(xdut.xcore.cp) v(xdut.xcore.cn) v(rfe_p) i(vcc)
.control
* the run ends 1 ns past the last step: ending on its edge (780 ns) aborted at fast_hot, code 6
tran 20p 781n 0 20p
write p1db.raw
.endc
