* gm_compress_tb: Kaumix gm_stage large signal, linearizer (copy L) against resbias (copy R)
* A 900 MHz single tone of rising available power from 50 ohm differential through the same off-chip
* L-match on both copies; at each level a 60 ns transient, the fundamental of the differential Gm
* collector current over the last 9 RF periods (10 ns) and the average Qgm current there.
* Bias, sense line and quad stand-ins as in gm_tb.sp. Each level writes gm_compress_tb.pinP.raw (P in
* dBm); kaumix.blocks prints the figures.
* Works when both copies compress by 1 dB within the sweep (else no 1 dB point is read), copy L's output
* 1 dB point is above copy R's (what the linearizer is for), and copy L's gain stays within +0.5 dB of
* its small-signal value below its 1 dB point: the compensator is meant to hold the gain flat, not to
* lift it; an expansion beyond half the 1 dB that defines compression is distortion of its own (AM-AM,
* third order of the sign that adds), and a 1 dB point read from an expanded gain overstates the range.
.include $ROOT/build/netlist/gm_stage.spice
.include $ROOT/build/netlist/linearizer.spice
.include $ROOT/build/netlist/resbias.spice

VCC vcc 0 {vdd}
* VA: 500 uA down a diode-connected Qc replica (Nx=5), a Qgm replica (Nx=1) and 160 ohm rppd
IVA vcc va 500u
XQA va va m1 0 npn13G2 Nx=5
XQB m1 m1 m2 0 npn13G2 Nx=1
XRA m2 0 0 rppd w=10e-6 l=5.9e-6 m=1 b=0
* VSNK: 100 uA into the reference sink device
ISN vcc vsnk 100u
XMS vsnk vsnk 0 0 sg13_hv_nmos w=10u l=2u ng=2 m=1
* quad stand-in bias at the whole macro's typical operating point: VBQ 1.83 V, load node RC 2.46 V
VBQ vbq 0 1.83
VRC rc 0 2.46

* VCQ: biasgen's shunt regulator (QZ over QZD, RZA/RZB, 10 pF), its 1.5 mA PMOS source made ideal
.subckt vcqreg vcq vcc
IPQ vcc vcq 1.5m
XQZ vcq nzb nze 0 npn13G2 Nx=1
XRZA vcq nzb 0 rppd w=1e-6 l=11.3e-6 m=1 b=0
XRZB nzb nze 0 rppd w=1e-6 l=65e-6 m=1 b=0
XQZD nze nze 0 0 npn13G2 Nx=1
XCVCQ vcq 0 cap_cmim w=82e-6 l=82e-6 m=1
.ends
* SC: the linearizer's sense devices (copy L only) into biasgen's sense cascode (gate on VBQ), its
* drain on VCC in place of the sense mirror
.subckt scload sc vbq vd
XMCS vd vbq sc 0 sg13_hv_nmos w=100u l=0.5u ng=10 m=1
.ends

* off-chip L-match (bench only), 50 ohm differential up to the input impedance that gm_tb prints at tt
* (515.9 - j105.6 ohm differential at 900 MHz = 538 ohm || 67 fF): Q = sqrt(538/50 - 1) = 3.1; solved
* with the inductors' loss (Q=30) for 50 + j0 ohm: 13.2 nH a side (2.5 ohm series), 1.02 pF across the
* pins. The same match serves both copies (their inputs agree within 5%).
.subckt lmatch sp sn rfp rfn
L1 sp x1 13.2n
R1 x1 rfp 2.5
L2 sn x2 13.2n
R2 x2 rfn 2.5
C1 rfp rfn 1.02p
.ends

* ---- copy L: gm_stage + linearizer
XVQL vcqsl vcc vcqreg
VCQL vcqsl vcql 0
XGL rfpl rfnl bpl bnl cpl cnl 0 gm_stage
* TEST low, as in use: the sense switches open
XLIN va vsnk vcql bpl bnl scl 0 0 linearizer
XSCL scl vbq scdl scload
VSCL vcc scdl 0
VMPL epl cpl 0
VMNL enl cnl 0
XQPL qpl vbq epl 0 npn13G2 Nx=2
XQNL qnl vbq enl 0 npn13G2 Nx=2
XRPL rc qpl 0 rppd w=6e-6 l=4.82e-6 m=1 b=0
XRNL rc qnl 0 rppd w=6e-6 l=4.82e-6 m=1 b=0
XCQL qpl qnl cap_cmim w=31.6e-6 l=31.6e-6 m=1
VSPL spl 0 dc 0 sin(0 0.01 900e6)
VSNL snl 0 dc 0 sin(0 -0.01 900e6)
RSPL spl spl2 25
RSNL snl snl2 25
XML spl2 snl2 rfpl rfnl lmatch

* ---- copy R: gm_stage + resbias
XVQR vcqsr vcc vcqreg
VCQR vcqsr vcqr 0
XGR rfpr rfnr bpr bnr cpr cnr 0 gm_stage
XRES va vsnk vcqr bpr bnr 0 resbias
VMPR epr cpr 0
VMNR enr cnr 0
XQPR qpr vbq epr 0 npn13G2 Nx=2
XQNR qnr vbq enr 0 npn13G2 Nx=2
XRPR rc qpr 0 rppd w=6e-6 l=4.82e-6 m=1 b=0
XRNR rc qnr 0 rppd w=6e-6 l=4.82e-6 m=1 b=0
XCQR qpr qnr cap_cmim w=31.6e-6 l=31.6e-6 m=1
VSPR spr 0 dc 0 sin(0 0.01 900e6)
VSNR snr 0 dc 0 sin(0 -0.01 900e6)
RSPR spr spr2 25
RSNR snr snr2 25
XMR spr2 snr2 rfpr rfnr lmatch

.option method=gear reltol=1e-4
.control
* drive levels, dBm available from 50 ohm differential; the first one is the small-signal reference
set pwrs = ( -30 -20 -16 -14 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 2 )
save i(vmpl) i(vmnl) i(vmpr) i(vmnr) v(spl) v(snl)
foreach p $pwrs
  let pw = 1e-3*10^($p/10)
  let ah = sqrt(8*50*pw)/2
  alter @vspl[sin] = [ 0 $&ah 900e6 ]
  alter @vsnl[sin] = [ 0 -$&ah 900e6 ]
  alter @vspr[sin] = [ 0 $&ah 900e6 ]
  alter @vsnr[sin] = [ 0 -$&ah 900e6 ]
  tran 5p 60n 0 5p
  write gm_compress_tb.pin{$p}.raw i(vmpl) i(vmnl) i(vmpr) i(vmnr) v(spl) v(snl)
  destroy all
end
.endc
.end
