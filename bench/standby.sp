* standby: the whole macro put into its off state while RF -3 dBm and LO 0 dBm are available and present.
* It starts on (the off state's own operating point does not converge at every corner: its HBTs sit at
* zero current); at 20 ns EN falls (enoff = 1) and/or IREF leaves (irefoff = 1); the run ends at 620 ns.
* The off state is judged once it has settled: its current over the last two IF periods, its stress
* over the last 100 ns (a leaving IREF takes ~150 ns to be seen, its node decaying in its diode, and
* the bias then goes ~150 ns after the load rail).
* Figures (kaumix.post standby): standby_ua, the average current from VCC; lead_*_ua, each device
* with a terminal on VCC (the off state's every VCC lead, from its own saved current); vce_max_v and
* each HBT class's Vce; lvmos_max_v, hvmos_max_v.
.include networks.inc
.include macro.inc
.include ../spice/kaumix.spice
.param enoff=1 irefoff=0 toff=20n prf=-3 plo=0
.param en=1 ten1={toff+(1-enoff)} i0=1 i1={1-irefoff} tiref={toff}
.param arf={sqrt(1e-3*pow(10,prf/10)*400)/2} alo={sqrt(1e-3*pow(10,plo/10)*400)/2}
vrfp rfe_p 0 dc 0 sin(0 {arf} 900e6)
vrfn rfe_n 0 dc 0 sin(0 {-arf} 900e6)
vlop loe_p 0 dc 0 sin(0 {alo} 1e9)
vlon loe_n 0 dc 0 sin(0 {-alo} 1e9)
* the VCC leads: the headers and the power control's logic (biasgen)
.save all @n.xdut.xbias.xmhd.nsg13_hv_pmos[ids] @n.xdut.xbias.xmhb.nsg13_hv_pmos[ids]
+ @n.xdut.xbias.xmpru.nsg13_hv_pmos[ids] @n.xdut.xbias.xmi1p.nsg13_hv_pmos[ids]
+ @n.xdut.xbias.xmi2p.nsg13_hv_pmos[ids] @n.xdut.xbias.xmgp.nsg13_hv_pmos[ids]
+ @n.xdut.xbias.xmbu.nsg13_hv_pmos[ids] @n.xdut.xbias.xmgu.nsg13_hv_pmos[ids]
.control
tran 20p 620n 0 20p
write standby.raw
.endc
