* wake: the whole macro put to sleep by EN and woken, twice, while it converts. It starts on (the off
* state's own operating point does not converge at every corner: its HBTs sit at zero current); EN
* falls at 20 ns (1 ns edges through 1 kohm), rises at 420 ns after 400 ns off, falls at 1080 ns and
* rises at 1180 ns after 100 ns off; the run ends at 1840 ns. LO 0 dBm and RF available and present
* throughout: -30 dBm, or the reader's carrier (prf=-3), under which the output is compressed and
* follows the last millivolts of the load rail and the followers' cascode gates.
* Each wake runs 660 ns, as long as its figures need: the slowest, slow_cold under the carrier, is
* within 0.5 dB 455 ns after EN and still within its settling check's tolerance at 600 ns.
* Figures (kaumix.post wake): wake_time_ns, the later of the two times until the 100 MHz output stays
* within 0.5 dB of its settled value; the gain settled after each wake and their difference
* (toggle_gain_delta_db); VCQ's lowest during each wake once VA is up (vcq_min_v); the largest Vce
* and MOS voltages over the whole run.
* the peaks need the 10 ps step.
.include networks.inc
.include macro.inc
.include ../spice/kaumix.spice
.param en=1 ten1=20n ten2=420n ten3=1080n ten4=1180n prf=-30 plo=0
.param arf={sqrt(1e-3*pow(10,prf/10)*400)/2} alo={sqrt(1e-3*pow(10,plo/10)*400)/2}
vrfp rfe_p 0 dc 0 sin(0 {arf} 900e6)
vrfn rfe_n 0 dc 0 sin(0 {-arf} 900e6)
vlop loe_p 0 dc 0 sin(0 {alo} 1e9)
vlon loe_n 0 dc 0 sin(0 {-alo} 1e9)
* node voltages and branch currents: the models' internal nodes are not figures
.save nointernals
.control
tran 10p 1840n 0 10p
write wake.raw
.endc
