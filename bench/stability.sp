* stability: current kicks (1 mA for 100 ps, 50 ps edges) into the RF pin, a quad base (the LO
* path), the IF pin, VBQ, VA and the sense output with TEST = 1, 60 ns apart, the quad bases held at
* DC through 25 ohm halves, at the balanced and at the fully switched point (two runs). No filter:
* kaumix.post stability fits and removes only non-oscillating exponential tails (bias settling) and
* judges what is left at every frequency, 20 ns after each kick, at the kicked node and at the IF
* output (kaumix/stability.py). Figure: decay_db, the smallest of all.
.include networks.inc
.include held.inc
.include ../spice/kaumix.spice
.param test=1
vrfp rfe_p 0 dc 0
vrfn rfe_n 0 dc 0
ik1 0 rfp pulse(0 1m 10n 50p 50p 100p 1)
ik2 0 lobp pulse(0 1m 70n 50p 50p 100p 1)
ik3 0 ifp pulse(0 1m 130n 50p 50p 100p 1)
ik4 0 vbq pulse(0 1m 190n 50p 50p 100p 1)
ik5 0 va pulse(0 1m 250n 50p 50p 100p 1)
ik6 0 sense pulse(0 1m 310n 50p 50p 100p 1)
.save v(rfp) v(lobp) v(ifp) v(ifn) v(vbq) v(va) v(sense)
* 10 ps steps: gear damps the highest ring that the kicks excite (1.4 GHz, kaumix/stability.py RING_HZ)
* by 0.26 dB in 20 ns, 1.9 dB at 20 ps (doc/timestep.md); tests/test_stability.py runs a tank there
.control
op
let vq = v(vbq)
alter vholdp dc = vq
alter vholdn dc = vq
tran 10p 370n 0 10p
write stability_bal.raw
setplot op1
alter vholdp dc = vq + 0.15
alter vholdn dc = vq - 0.15
tran 10p 370n 0 10p
write stability_sw.raw
.endc
