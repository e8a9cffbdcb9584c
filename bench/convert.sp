* convert: the whole Kaumix macro converting 900 MHz (-30 dBm available) to 100 MHz with LO 0 dBm
* available, both from 50 ohm differential through the bench's networks; TRIM code 8 (mid-scale).
* Figures (kaumix.post convert, over the last two IF periods of a 60 ns run): gain_db,
* if_over_feedthrough_db, pdc_mw, icore_ma (the quad's collector currents: the current in the
* loads), vce_min/max of each HBT class, vce_max_v, lvmos_max_v, hvmos_max_v.
.include networks.inc
.include macro.inc
.include ../spice/kaumix.spice
.param prf=-30 plo=0
* EMF of each antiphase half for the available power: sqrt(P x 4 x 50 ohm x 2) / 2
.param arf={sqrt(1e-3*pow(10,prf/10)*400)/2} alo={sqrt(1e-3*pow(10,plo/10)*400)/2}
vrfp rfe_p 0 dc 0 sin(0 {arf} 900e6)
vrfn rfe_n 0 dc 0 sin(0 {-arf} 900e6)
vlop loe_p 0 dc 0 sin(0 {alo} 1e9)
vlon loe_n 0 dc 0 sin(0 {-alo} 1e9)
* the core is extracted flat: its devices keep their leaf as a prefix (xquad/xq1: xquad_xq1)
.save nointernals @q.xdut.xcore.xquad_xq1.qnpn13g2[ic] @q.xdut.xcore.xquad_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xquad_xq3.qnpn13g2[ic] @q.xdut.xcore.xquad_xq4.qnpn13g2[ic]
.control
tran 5p 60n 0 5p
write convert.raw
.endc
