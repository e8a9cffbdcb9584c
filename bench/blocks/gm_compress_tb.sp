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

* off-chip L-match (bench only), 50 ohm differential up to the input impedance that gm_tb prints
* (762 - j151 ohm differential at 900 MHz = 792 ohm || 44 fF): 17.0 nH a side (Q=30: 3.2 ohm
* series), 0.82 pF across the pads. The same match serves both copies (their inputs agree).
.subckt lmatch sp sn rfp rfn
L1 sp x1 17.0n
R1 x1 rfp 3.2
L2 sn x2 17.0n
R2 x2 rfn 3.2
C1 rfp rfn 0.82p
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
* drive levels, dBm available from 50 ohm differential; the first one is the small-signal reference
set pwrs = ( -30 -20 -16 -14 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 2 )
let np = 18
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
  let sl = i(vmpl) + i(vmnl)
  let sr = i(vmpr) + i(vmnr)
* uniform 5 ps grid; the last 2000 points are the last 10 ns = 9 whole RF periods
  linearize idl idr sl sr
  let n1 = length(time) - 1
  let n0 = n1 - 1999
  let tw = time[n0,n1]
  let cw = cos(2*pi*900e6*tw)
  let sw = sin(2*pi*900e6*tw)
  let alc = mean(idl[n0,n1]*cw)
  let als = mean(idl[n0,n1]*sw)
  let arc = mean(idr[n0,n1]*cw)
  let ars = mean(idr[n0,n1]*sw)
  let aql = mean(sl[n0,n1])
  let aqr = mean(sr[n0,n1])
  let pin[k] = $p
  let il[k] = 2*sqrt(alc^2+als^2)
  let ir[k] = 2*sqrt(arc^2+ars^2)
  let avl[k] = aql
  let avr[k] = aqr
  let i1l = il[k]*1e3
  let i1r = ir[k]*1e3
  let iql = aql*1e3
  let iqr = aqr*1e3
  let cl = 20*log10(il[k]/il[0]) - (pin[k]-pin[0])
  let cr = 20*log10(ir[k]/ir[0]) - (pin[k]-pin[0])
  echo "step $p dBm: I1 lin $&i1l mA ($&cl dB) res $&i1r mA ($&cr dB), Iavg lin $&iql mA res $&iqr mA"
  let k = k + 1
  destroy all
end
* gain relative to the first step; 1 dB compression by linear interpolation between steps
let gl = 20*log10(il/il[0]) - (pin-pin[0])
let gr = 20*log10(ir/ir[0]) - (pin-pin[0])
let ss_gain_delta_db = 20*log10(ir[0]/il[0])
let ip1_lin_dbm = 99
let ip1_res_dbm = 99
let i1db_lin_dbma = 0
let i1db_res_dbma = 0
let iavg_lin_p1_ma = 0
let iavg_res_p1_ma = 0
let gmax_lin_db = 0
let gmax_res_db = 0
let k = 1
let donel = 0
let doner = 0
while k < np
  if donel = 0
    if gl[k] > gmax_lin_db
      let gmax_lin_db = gl[k]
    end
    if gl[k] <= -1
      let f = (-1 - gl[k-1])/(gl[k] - gl[k-1])
      let ip1_lin_dbm = pin[k-1] + f*(pin[k] - pin[k-1])
      let i1db_lin_dbma = 20*log10(1e3*il[k-1]) + f*(20*log10(il[k]/il[k-1]))
      let iavg_lin_p1_ma = 1e3*(avl[k-1] + f*(avl[k] - avl[k-1]))
      let donel = 1
    end
  end
  if doner = 0
    if gr[k] > gmax_res_db
      let gmax_res_db = gr[k]
    end
    if gr[k] <= -1
      let f = (-1 - gr[k-1])/(gr[k] - gr[k-1])
      let ip1_res_dbm = pin[k-1] + f*(pin[k] - pin[k-1])
      let i1db_res_dbma = 20*log10(1e3*ir[k-1]) + f*(20*log10(ir[k]/ir[k-1]))
      let iavg_res_p1_ma = 1e3*(avr[k-1] + f*(avr[k] - avr[k-1]))
      let doner = 1
    end
  end
  let k = k + 1
end
if donel = 0
  echo "ERROR: the linearizer copy never compressed by 1 dB within the sweep"
end
if doner = 0
  echo "ERROR: the resbias copy never compressed by 1 dB within the sweep"
end
let i1db_lin_ma = 10^(i1db_lin_dbma/20)
let i1db_res_ma = 10^(i1db_res_dbma/20)
* output-referred 1 dB compression gain of the active bias over the resistive one
let op1db_gain_db = i1db_lin_dbma - i1db_res_dbma
let iq_lin_ma = 1e3*avl[0]
let iq_res_ma = 1e3*avr[0]
let irise_lin_p1_pct = 100*(iavg_lin_p1_ma/iq_lin_ma - 1)
let irise_res_p1_pct = 100*(iavg_res_p1_ma/iq_res_ma - 1)
print ss_gain_delta_db ip1_lin_dbm ip1_res_dbm i1db_lin_ma i1db_res_ma op1db_gain_db
print iq_lin_ma iq_res_ma iavg_lin_p1_ma iavg_res_p1_ma irise_lin_p1_pct irise_res_p1_pct gmax_lin_db gmax_res_db
.endc
.end
