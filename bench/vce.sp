* vce: the largest collector-emitter voltage of every HBT of the whole macro (core, replicas, sense
* replica, buffers), LO 0 dBm and RF -3 dBm available, after start-up: a 120 ns run judged over its
* last two IF periods (the bias networks follow the drive's current rise over tens of ns: at 60 ns the
* quad's peak read 10 mV low at slow_cold, 3.6 V, -40 C; at 120 ns it is within 1.1 mV of 240 ns's).
* The locked row runs it at 3.6 V, 85 C; the project's own rows add TRIM codes 0 and 15 and -40 C
* (IREF absent is the off state: the standby bench).
* Figures (kaumix.post vce): vce_max_v, vce_min/max of each HBT class, and vce_min_qc_on, the
* compensators' smallest Vce while they conduct (a saturating compensator stops injecting).
.include networks.inc
.include macro.inc
.include ../spice/kaumix.spice
.param prf=-3 plo=0
.param arf={sqrt(1e-3*pow(10,prf/10)*400)/2} alo={sqrt(1e-3*pow(10,plo/10)*400)/2}
vrfp rfe_p 0 dc 0 sin(0 {arf} 900e6)
vrfn rfe_n 0 dc 0 sin(0 {-arf} 900e6)
vlop loe_p 0 dc 0 sin(0 {alo} 1e9)
vlon loe_n 0 dc 0 sin(0 {-alo} 1e9)
* the core is extracted flat: its devices keep their leaf as a prefix (xlin/xq1: xlin_xq1)
.save nointernals @q.xdut.xcore.xlin_xq1.qnpn13g2[ic] @q.xdut.xcore.xlin_xq2.qnpn13g2[ic]
.control
tran 5p 120n 0 5p
write vce.raw
.endc
