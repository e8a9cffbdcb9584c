* wake_late: the reference arrives last. VCC ramps from 0 to the corner's supply in 1 us with EN high
* and TRIM set; IREF (20 uA, 1 ns edge) arrives 10 us after VCC and EN. LO 0 dBm and RF -30 dBm are
* available from 9.97 us (before IREF the macro is off and converts nothing); the run ends at 10.65 us,
* 650 ns after IREF (the slow_cold wake takes ~500 ns, and its gain must then stand still).
* The IREF presence leg must see the reference at the pin and wake the macro: no part of the off
* state may hold the reference off, nor the reference hold the off state.
* Figures (kaumix.post wake --toggle-ns 10000): wake_time_ns, the time after IREF arrives until the
* 100 MHz output stays within 0.5 dB of its settled value; wake_gain_db; the stress over the run.
* the step is bounded at 2 ns so that the 10 us of waiting costs little; once the tones are on the
* truncation-error control sets it (the settled gain agrees with convert's at 10 ps steps).
.include networks.inc
.include macro.inc
.include ../spice/kaumix.spice
.param ramp=1 tramp=1u i0=0 i1=1 tiref=10u prf=-30 plo=0 ttone=9.97u
.param arf={sqrt(1e-3*pow(10,prf/10)*400)/2} alo={sqrt(1e-3*pow(10,plo/10)*400)/2}
vrfp rfe_p 0 dc 0 sin(0 {arf} 900e6 {ttone})
vrfn rfe_n 0 dc 0 sin(0 {-arf} 900e6 {ttone})
vlop loe_p 0 dc 0 sin(0 {alo} 1e9 {ttone})
vlon loe_n 0 dc 0 sin(0 {-alo} 1e9 {ttone})
* node voltages and branch currents: the models' internal nodes are not figures
.save nointernals
.control
tran 10p 10.65u 0 2n
write wake_late.raw
.endc
