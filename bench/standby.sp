* standby: the whole macro's three off states in sequence, while RF -3 dBm and LO 0 dBm stay available and
* present. It starts on (the off state's own operating point does not converge at every corner: its HBTs
* sit at zero current), and converts for 60 ns, until its bias has followed the drive. At tc the reference leaves with EN high (state iref_absent_en: EN = 1, IREF
* absent); at tb EN falls (iref_absent: EN = 0, IREF absent); at ta the reference returns with EN still
* low (off: EN = 0, IREF driven); the run ends at te. Each state is judged once it has settled, at the
* end of its span: its current over the last two IF periods, its stress over the last 100 ns.
* Figures (kaumix.post standby --state NAME:END_NS, in order): for each state standby_NAME_ua (the
* average current from VCC) and its settling, lead_NAME_*_ua (each device with a terminal on VCC, from
* its own saved current), vce_max_NAME_v with each HBT class's Vce, lvmos_max_NAME_v, hvmos_max_NAME_v;
* and vce_max_run_v from the first transition on, the transitions included. The reference's leaving
* is seen only as its node decays in its diode (~150 ns) and the bias goes ~150 ns after the load rail, so
* the first state lasts 460 ns; the others settle within tens of ns and last 150 ns. A state's current
* may still be falling in a slow tail (the presence pull-up's, in the first state): it is then judged at
* an upper bound of its settled value, and a current that still rises fails the run.
.include networks.inc
.include macro.inc
.include ../spice/kaumix.spice
.param tc=60n tb=520n ta=670n te=820n prf=-3 plo=0
.param en=1 ten1={tb} i0=1 i1=0 tiref={tc} i2=1 tiref2={ta}
.param arf={sqrt(1e-3*pow(10,prf/10)*400)/2} alo={sqrt(1e-3*pow(10,plo/10)*400)/2}
vrfp rfe_p 0 dc 0 sin(0 {arf} 900e6)
vrfn rfe_n 0 dc 0 sin(0 {-arf} 900e6)
vlop loe_p 0 dc 0 sin(0 {alo} 1e9)
vlon loe_n 0 dc 0 sin(0 {-alo} 1e9)
* the VCC leads: the headers and the power control's logic (biasgen)
.save nointernals @n.xdut.xbias.xmhd.nsg13_hv_pmos[ids] @n.xdut.xbias.xmhb.nsg13_hv_pmos[ids]
+ @n.xdut.xbias.xmpru.nsg13_hv_pmos[ids] @n.xdut.xbias.xmi1p.nsg13_hv_pmos[ids]
+ @n.xdut.xbias.xmi2p.nsg13_hv_pmos[ids] @n.xdut.xbias.xmgp.nsg13_hv_pmos[ids]
+ @n.xdut.xbias.xmbu.nsg13_hv_pmos[ids] @n.xdut.xbias.xmgu.nsg13_hv_pmos[ids]
.control
tran 20p 820n 0 20p
write standby.raw
.endc
