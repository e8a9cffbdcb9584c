* gm_tb: Kaumix gm_stage with the linearizer (copy L) and with resbias (copy R), DC and 900 MHz small signal
* Bias stand-ins as biasgen makes them (kit devices fed by ideal currents), a common-base npn13G2
* quad stand-in on each Gm collector, RF from 50 ohm differential (two 25 ohm halves, 1 V emf diff).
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
* quad stand-in bias: VBQ 1.87 V, load node RC 2.45 V
VBQ vbq 0 1.87
VRC rc 0 2.45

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
VSPL spl 0 dc 0 ac 0.5
VSNL snl 0 dc 0 ac 0.5 180
RSPL spl rfpl 25
RSNL snl rfnl 25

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
VSPR spr 0 dc 0 ac 0.5
VSNR snr 0 dc 0 ac 0.5 180
RSPR spr rfpr 25
RSNR snr rfnr 25

.control
op
let icp_l_ma = i(vmpl)*1e3
let icn_l_ma = i(vmnl)*1e3
let icp_r_ma = i(vmpr)*1e3
let icn_r_ma = i(vmnr)*1e3
let iq_l_ma = icp_l_ma + icn_l_ma
let iq_r_ma = icp_r_ma + icn_r_ma
let iq_delta_pct = 100*(iq_r_ma - iq_l_ma)/iq_l_ma
let va_v = v(va)
let vsnk_v = v(vsnk)
let bp_l_v = v(bpl)
let bn_l_v = v(bnl)
let ap_l_v = v(xlin.ap)
let an_l_v = v(xlin.an)
let eqp_l_v = v(xlin.eqp)
let iqc_l_ua = -i(vcql)*1e6/2
let vce_qgm_l_v = v(cpl) - v(xgl.ep)
let vce_qc_l_v = v(vcql) - v(xlin.eqp)
let bp_r_v = v(bpr)
let bn_r_v = v(bnr)
let vr_r_v = v(xres.vr)
let iqf_r_ua = -i(vcqr)*1e6
print icp_l_ma icn_l_ma icp_r_ma icn_r_ma iq_l_ma iq_r_ma iq_delta_pct
print va_v vsnk_v bp_l_v bn_l_v ap_l_v an_l_v eqp_l_v iqc_l_ua vce_qgm_l_v vce_qc_l_v
print bp_r_v bn_r_v vr_r_v iqf_r_ua
ac lin 1 900e6 900e6
* differential collector current (into the Gm collectors) per differential base voltage
let icd_l = i(vmpl) - i(vmnl)
let icd_r = i(vmpr) - i(vmnr)
let gm_l = icd_l/(v(bpl)-v(bnl))
let gm_r = icd_r/(v(bpr)-v(bnr))
let gm_l_ms = mag(gm_l)*1e3
let gm_r_ms = mag(gm_r)*1e3
* differential input impedance at RFP-RFN
let zin_l = (v(rfpl)-v(rfnl))/((v(spl)-v(rfpl))/25)
let zin_r = (v(rfpr)-v(rfnr))/((v(spr)-v(rfpr))/25)
let zin_l_re = real(zin_l)
let zin_l_im = imag(zin_l)
let zin_r_re = real(zin_r)
let zin_r_im = imag(zin_r)
* transconductance from the 50 ohm source's emf (1 V differential)
let gt_l_ms = mag(icd_l)*1e3
let gt_r_ms = mag(icd_r)*1e3
let gm_delta_db = 20*log10(gm_r_ms/gm_l_ms)
let gt_delta_db = 20*log10(gt_r_ms/gt_l_ms)
print gm_l_ms gm_r_ms gm_delta_db zin_l_re zin_l_im zin_r_re zin_r_im gt_l_ms gt_r_ms gt_delta_db
.endc
.end
