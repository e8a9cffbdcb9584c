* wake: the whole macro put to sleep by EN and woken, twice, while it converts. It starts on (the off
* state's own operating point does not converge at every corner: its HBTs sit at zero current); EN
* falls at 20 ns (1 ns edges through 1 kohm), rises at 420 ns after 400 ns off, falls at 1220 ns and
* rises at 1320 ns; LO 0 dBm and RF -30 dBm available and present throughout; the run ends at 2120 ns
* (800 ns after each wake: the slow_cold wake takes ~450 ns, and its gain must stand still after it).
* Figures (kaumix.post wake): wake_time_ns, the later of the two times until the 100 MHz output stays
* within 0.5 dB of its settled value; the gain settled after each wake and their difference
* (toggle_gain_delta_db); the largest Vce and MOS voltages over the whole run.
.include networks.inc
.include macro.inc
.include ../spice/kaumix.spice
.param en=1 ten1=20n ten2=420n ten3=1220n ten4=1320n prf=-30 plo=0
.param arf={sqrt(1e-3*pow(10,prf/10)*400)/2} alo={sqrt(1e-3*pow(10,plo/10)*400)/2}
vrfp rfe_p 0 dc 0 sin(0 {arf} 900e6)
vrfn rfe_n 0 dc 0 sin(0 {-arf} 900e6)
vlop loe_p 0 dc 0 sin(0 {alo} 1e9)
vlon loe_n 0 dc 0 sin(0 {-alo} 1e9)
.control
tran 10p 2120n 0 10p
write wake.raw
.endc
