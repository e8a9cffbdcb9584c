* iip3 (stretch): two-tone third-order intercept of the whole macro: tones at 900 and 910 MHz,
* each -25 dBm available (IF 100 and 90 MHz, IM3 at 110 and 80 MHz), LO 0 dBm, TRIM code 8.
* One 100 ns period of the 10 MHz grid is measured after 60 ns of settling.
* Figures (kaumix.post iip3): iip3_dbm = Pin + (Pout - PIM3) / 2, with the larger IM3 tone.
.include networks.inc
.include macro.inc
.include ../spice/kaumix.spice
.param prf=-25 plo=0
.param arf={sqrt(1e-3*pow(10,prf/10)*400)/2} alo={sqrt(1e-3*pow(10,plo/10)*400)/2}
* each half's EMF is the sum of the two tones (two sources in series)
vrfp rfe_p rfm_p dc 0 sin(0 {arf} 900e6)
vrfp2 rfm_p 0 dc 0 sin(0 {arf} 910e6)
vrfn rfe_n rfm_n dc 0 sin(0 {-arf} 900e6)
vrfn2 rfm_n 0 dc 0 sin(0 {-arf} 910e6)
vlop loe_p 0 dc 0 sin(0 {alo} 1e9)
vlon loe_n 0 dc 0 sin(0 {-alo} 1e9)
.save v(ifp) v(ifn)
.control
tran 20p 160n 0 20p
write iip3.raw
.endc
