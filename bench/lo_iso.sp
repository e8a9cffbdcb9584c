* lo_iso: LO-to-IF isolation of the whole macro in one mismatch sample (signoff draws the seed):
* LO 0 dBm available, RF source present but off, TRIM code 8; the 1 GHz power in the 400 ohm
* load over the last two IF periods of a 60 ns run.
* Figures (kaumix.post lo_iso): isolation_db = LO available power - 1 GHz power in the load.
.include networks.inc
.include macro.inc
.include ../spice/kaumix.spice
.param plo=0
.param alo={sqrt(1e-3*pow(10,plo/10)*400)/2}
vrfp rfe_p 0 dc 0
vrfn rfe_n 0 dc 0
vlop loe_p 0 dc 0 sin(0 {alo} 1e9)
vlon loe_n 0 dc 0 sin(0 {-alo} 1e9)
.save v(ifp) v(ifn)
.control
tran 10p 60n 0 10p
write lo_iso.raw
.endc
