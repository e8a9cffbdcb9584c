* gm_compress_tb: Kaumix gm_stage large signal, linearizer (copy L) against resbias (copy R)
* A 900 MHz single tone of rising available power from 50 ohm differential through the same off-chip
* L-match on both copies; at each level a 60 ns transient, the fundamental of the differential Gm
* collector current over the last 9 RF periods (10 ns) and the average Qgm current there.
* Bias and quad stand-ins as in gm_tb.sp.
.include $ROOT/build/netlist/gm_stage.spice
.include $ROOT/build/netlist/linearizer.spice
.include $ROOT/build/netlist/resbias.spice

VCC vcc 0 {vdd}
IVA vcc va 500u
XQA va va m1 0 npn13G2 Nx=5
XQB m1 m1 m2 0 npn13G2 Nx=1
XRA m2 0 0 rppd w=10e-6 l=5.9e-6 m=1 b=0
ISN vcc vsnk 100u
XMS vsnk vsnk 0 0 sg13_hv_nmos w=10u l=2u ng=2 m=1
VBQ vbq 0 1.87
VRC rc 0 2.45

* off-chip L-match, 50 ohm differential up to the ~810 ohm parallel input resistance:
* 17.3 nH a side (Q=30: 3.26 ohm series), 0.80 pF across the pads
.subckt lmatch sp sn rfp rfn
L1 sp x1 17.3n
R1 x1 rfp 3.26
L2 sn x2 17.3n
R2 x2 rfn 3.26
C1 rfp rfn 0.80p
.ends

* ---- copy L: gm_stage + linearizer
VCQL vcqsl 0 1.9
RCQL vcqsl vcql 50
XGL rfpl rfnl bpl bnl cpl cnl 0 gm_stage
XLIN va vsnk vcql bpl bnl 0 linearizer
VMPL epl cpl 0
VMNL enl cnl 0
XQPL qpl vbq epl 0 npn13G2 Nx=2
XQNL qnl vbq enl 0 npn13G2 Nx=2
XRPL rc qpl 0 rppd w=4e-6 l=4.05e-6 m=1 b=0
XRNL rc qnl 0 rppd w=4e-6 l=4.05e-6 m=1 b=0
XCQL qpl qnl cap_cmim w=26e-6 l=26e-6 m=1
VSPL spl 0 dc 0 sin(0 0.01 900e6)
VSNL snl 0 dc 0 sin(0 -0.01 900e6)
RSPL spl spl2 25
RSNL snl snl2 25
XML spl2 snl2 rfpl rfnl lmatch

* ---- copy R: gm_stage + resbias
VCQR vcqsr 0 1.9
RCQR vcqsr vcqr 50
XGR rfpr rfnr bpr bnr cpr cnr 0 gm_stage
XRES va vsnk vcqr bpr bnr 0 resbias
VMPR epr cpr 0
VMNR enr cnr 0
XQPR qpr vbq epr 0 npn13G2 Nx=2
XQNR qnr vbq enr 0 npn13G2 Nx=2
XRPR rc qpr 0 rppd w=4e-6 l=4.05e-6 m=1 b=0
XRNR rc qnr 0 rppd w=4e-6 l=4.05e-6 m=1 b=0
XCQR qpr qnr cap_cmim w=26e-6 l=26e-6 m=1
VSPR spr 0 dc 0 sin(0 0.01 900e6)
VSNR snr 0 dc 0 sin(0 -0.01 900e6)
RSPR spr spr2 25
RSNR snr snr2 25
XMR spr2 snr2 rfpr rfnr lmatch

.option method=gear reltol=1e-4
.control
set pwrs = ( -30 -20 -16 -14 -12 -10 -8 -6 -4 -2 0 2 )
let np = 12
let pin = vector(np)
let il = vector(np)
let ir = vector(np)
let avl = vector(np)
let avr = vector(np)
let k = 0
foreach p $pwrs
  let pw = 1e-3*10^($p/10)
  let ah = sqrt(8*50*pw)/2
  alter @vspl[sin] = [ 0 $&ah 900e6 ]
  alter @vsnl[sin] = [ 0 -$&ah 900e6 ]
  alter @vspr[sin] = [ 0 $&ah 900e6 ]
  alter @vsnr[sin] = [ 0 -$&ah 900e6 ]
  tran 5p 60n 0 5p
  let idl = i(vmpl) - i(vmnl)
  let idr = i(vmpr) - i(vmnr)
  let cw = cos(2*pi*900e6*time)
  let sw = sin(2*pi*900e6*time)
  let lc = idl*cw
  let ls = idl*sw
  let rcv = idr*cw
  let rsv = idr*sw
  let sl = i(vmpl) + i(vmnl)
  let sr = i(vmpr) + i(vmnr)
  meas tran alc integ lc from=50n to=60n
  meas tran als integ ls from=50n to=60n
  meas tran arc integ rcv from=50n to=60n
  meas tran ars integ rsv from=50n to=60n
  meas tran aql avg sl from=50n to=60n
  meas tran aqr avg sr from=50n to=60n
  let pin[k] = $p
  let il[k] = 2*sqrt(alc^2+als^2)/10n
  let ir[k] = 2*sqrt(arc^2+ars^2)/10n
  let avl[k] = aql
  let avr[k] = aqr
  let i1l = il[k]*1e3
  let i1r = ir[k]*1e3
  let iql = aql*1e3
  let iqr = aqr*1e3
  echo "step $p dBm: I1 lin $&i1l mA res $&i1r mA, Iavg lin $&iql mA res $&iqr mA"
  let k = k + 1
  destroy
end
.endc
.end
