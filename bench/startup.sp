* startup: the whole macro as VCC ramps from 0 to the corner's supply in 1 us, with EN high and IREF
* and TRIM present from the start, LO 0 dBm and RF -30 dBm available; the run ends at 1.2 us, 200 ns after
* the ramp (the output has settled by the ramp's end at every corner: startup_settle_ns). A second
* run of the same circuit with VCC on from the start (60 ns, as convert) gives the settled output that
* the ramped run must reach.
* Figures (kaumix.post startup): startup_delta_db, the ramped run's IF power over its last two IF
* periods minus the steady run's; startup_settle_ns, the time after the ramp until the output stays
* within 0.2 dB of its settled value; the largest Vce and MOS voltages over the ramped run.
.include networks.inc
.include macro.inc
.include ../spice/kaumix.spice
.param ramp=1 tramp=1u prf=-30 plo=0
.param arf={sqrt(1e-3*pow(10,prf/10)*400)/2} alo={sqrt(1e-3*pow(10,plo/10)*400)/2}
vrfp rfe_p 0 dc 0 sin(0 {arf} 900e6)
vrfn rfe_n 0 dc 0 sin(0 {-arf} 900e6)
vlop loe_p 0 dc 0 sin(0 {alo} 1e9)
vlon loe_n 0 dc 0 sin(0 {-alo} 1e9)
* node voltages and branch currents: the models' internal nodes are not figures
.save nointernals
.control
tran 10p 1.2u 0 10p
write startup.raw
alterparam ramp=0
reset
tran 5p 60n 0 5p
write startup_ref.raw
.endc
