* gm_tb: Kaumix gm_stage with the linearizer (copy L) and with resbias (copy R), DC and 900 MHz small signal
* Bias stand-ins as biasgen makes them (kit devices fed by ideal currents), a common-base npn13G2
* quad stand-in on each Gm collector, RF from 50 ohm differential (two 25 ohm halves, 1 V emf diff).
* It writes gm_tb.op.raw (.op) and gm_tb.ac.raw (.ac at 900 MHz); kaumix.blocks prints the figures.
* Works when:
* - copy L draws 3.6 to 4.4 mA from the replica's nominal 500 uA (code 8): the trim spans -16% to +14%
*   around code 8, so a block 10% off still leaves 4% at least for the process and the reference;
* - Qgm, Qc and the sense devices sit at 0.3 to 1.5 V Vce (forward active, under the kit's 1.5 V rule);
* - copy L's transconductance at its bases is at least 11 mS: 3 dB of conversion gain from 50 ohm into
*   the 400 ohm load needs gm = 2 sqrt(2 x 10^0.3) / (Zt sqrt(Rin/200)) = 10.6 mS with the quad's
*   Zt = 229 ohm (quad_tb at tt, RL 220 ohm) and a matched Rin of 538 ohm, and 11 mS with the L-match's
*   loss (Q = 30).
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

* ---- copy L: gm_stage + linearizer
XVQL vcqsl vcc vcqreg
VCQL vcqsl vcql 0
XGL rfpl rfnl bpl bnl cpl cnl 0 gm_stage
XLIN va vsnk vcql bpl bnl scl tstl 0 linearizer
* TEST high: the sense switches close, so that the sense line is read
VTSTL tstl 0 {vlogic}
XSCL scl vbq scdl scload
VSCL vcc scdl 0
VMPL epl cpl 0
VMNL enl cnl 0
XQPL qpl vbq epl 0 npn13G2 Nx=2
XQNL qnl vbq enl 0 npn13G2 Nx=2
XRPL rc qpl 0 rppd w=6e-6 l=4.82e-6 m=1 b=0
XRNL rc qnl 0 rppd w=6e-6 l=4.82e-6 m=1 b=0
XCQL qpl qnl cap_cmim w=31.6e-6 l=31.6e-6 m=1
VSPL spl 0 dc 0 ac 0.5
VSNL snl 0 dc 0 ac 0.5 180
RSPL spl rfpl 25
RSNL snl rfnl 25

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
VSPR spr 0 dc 0 ac 0.5
VSNR snr 0 dc 0 ac 0.5 180
RSPR spr rfpr 25
RSNR snr rfnr 25

.option method=gear reltol=1e-4
.control
op
write gm_tb.op.raw i(vmpl) i(vmnl) i(vmpr) i(vmnr) v(va) v(vsnk) v(bpl) v(bnl) v(xlin.ap) v(xlin.an) v(xlin.eqp) i(vcql) v(cpl) v(xgl.ep) v(vcql) v(bpr) v(bnr) v(xres.vr) i(vcqr) i(vscl) v(scl) v(xlin.sep) v(vbq)
ac lin 1 900e6 900e6
write gm_tb.ac.raw i(vmpl) i(vmnl) i(vmpr) i(vmnr) v(bpl) v(bnl) v(bpr) v(bnr) v(rfpl) v(rfnl) v(rfpr) v(rfnr) v(spl) v(snl) v(spr) v(snr)
.endc
.end
