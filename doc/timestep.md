# Time steps of the benches

CI must fit 60 minutes on 2 cores with no simulation over 900 s of CPU (the plan, "CI inside its
budget"). Two parts: a study of the level figures at each bench's present largest step and at twice it,
which coarsens the decks where the figures do not move; and the stability bench's step, set from the
highest ring that its kicks excite and checked by a unit test.

All runs are on the tree of 328127e (netlists and drawn core from `make netlists layout`), one ngspice
thread each, fixed seeds. Netlist E: the core extracted from its layout (capacitance only), lo_in,
biasgen and ifbuf schematic; S: all schematic (compare, as the specification judges it). Each bench at
its present step is `signoff sim signoff/kaumix.toml BENCH --corner C -j 1`; the run at twice the step
is the same run.sp (the same trimmed code, the same mismatch sample) with its tran line alone changed,
run by hand in a copy of the run folder, except the model bench, which runs as a whole from a copy of
the tree with its decks' steps doubled. CPU time is ngspice's user plus system time: by `/usr/bin/time`
for the hand runs, by `ps` once a second (to 1 s) for signoff's. The machine was shared: the same deck
(p1db at tt, code 8) took 335 s alone beside one other run and 393 s inside the model bench beside its
own block runs, so CPU figures carry about 20 %.

## The rule

A bench takes the coarser step only where each of its figures moves by less than a tenth of its margin,
the margin being the distance from the figure of the CI run in README.md (6e539bd) to its row's bar.
Peak and decay figures stay out: a coarser step reads Vce and MOS terminal peaks low, and gear's
numerical damping hides rings. So vce, standby, wake, startup, stability and convert (lv_mos_voltage,
hv_mos_voltage) keep their steps.

## Results

Step 1 is the present largest step, step 2 twice it. "move" is step 2 minus step 1.

### p1db (bench/p1db.sp; E): 10 ps to 20 ps, taken

p1db runs bench/p1db.sp at the trimmed code (kaumix.trimmed: 8 at tt, 11 at slow_cold, 8 at fast_hot 3.0
V, 6 at fast_hot), p1db_code8 the same deck at code 8, and the model bench's transistor run is the same
deck at code 8 again. At tt the trimmed code is 8, so p1db and p1db_code8 are one run there; p1db_code8
at slow_cold is the model bench's transistor run. fast_hot at its own 3.6 V is not part of the study; it
was run beside it, being where gain_flat_under_drive has its least margin.

| row (figure) | corner | CI | bar | margin / 10 | step 1 | step 2 | move |
|---|---|---|---|---|---|---|---|
| output_p1db (op1db_dbm) | tt | -1.21 | >= -3 | 0.179 | -1.2126 | -1.2263 | -0.0137 |
| output_p1db | slow_cold | -2.00 | >= -3 | 0.100 | -2.0008 | -2.0164 | -0.0156 |
| output_p1db_fast_low_supply | fast_hot, 3.0 V | -2.43 | >= -3 | 0.057 | -2.4346 | -2.4509 | -0.0164 |
| gain_flat_under_drive (gain_rise_db) | tt | 0 | <= 0.5 | 0.050 | 0 | 0 | 0 |
| gain_flat_under_drive | slow_cold | 0 | <= 0.5 | 0.050 | 0 | 0 | 0 |
| gain_flat_under_drive (not its row's condition) | fast_hot, 3.0 V | - | <= 0.5 | - | 0.0135 | 0.0148 | +0.0013 |
| output_p1db (beside the study) | fast_hot | -1.67 | >= -3 | 0.133 | -1.6737 | -1.7008 | -0.0271 |
| gain_flat_under_drive (beside the study) | fast_hot | 0.136 | <= 0.5 | 0.036 | 0.1357 | 0.1439 | +0.0082 |
| output_p1db_code8 (op1db_dbm) | tt | -1.21 | >= -3 | 0.179 | -1.2126 | -1.2263 | -0.0137 |
| output_p1db_code8 | slow_cold | -1.93 | >= -3 | 0.107 | -1.9275 | -1.9457 | -0.0182 |

Not rows, for reference: the small-signal gain (gain_db) moves -0.0125 dB at tt (5.8585 to 5.8460),
-0.0117 dB at slow_cold, -0.0141 dB at fast_hot 3.0 V; each step's settling (the last IF period against
the one before) stays within 0.017 dB at both steps (settle_worst_db 0.0079 / 0.0084 at tt, 0.0144 /
0.0164 at slow_cold).

CPU time, s (step 1 / step 2): tt 335 / 232, slow_cold 703 / 455, fast_hot 3.0 V 359 / 248, fast_hot 365
/ 224.

### compare (bench/compare.sp; S, tt): 10 ps to 20 ps, taken

Its rows are judged at tt only.

| row (figure) | CI | bar | margin / 10 | step 1 | step 2 | move |
|---|---|---|---|---|---|---|
| p1db_over_resistive (op1db_gain_db) | 2.76 | >= 2 | 0.076 | 2.7559 | 2.7298 | -0.0261 |
| compare_gain_match (gain_delta_db) | 0.0255 | -0.5 to 0.5 | 0.047 | 0.025498 | 0.025536 | +0.00004 |
| compare_current_match (iq_delta_pct) | 0.00244 | -1 to 1 | 0.100 | 0.0024405 | 0.0019458 | -0.0005 |

The two sides' own 1 dB points move alike (active -1.2060 to -1.2309 dBm, resistive -3.9619 to -3.9607
dBm), so the difference, the row's figure, moves less than either.

CPU time: 291 / 246 s.

### The model bench (kaumix/model.py; M and E): transistor run 10 to 20 ps taken, held run kept

The model bench runs the macro's block decks (bench/model_rest.sp: operating points and one .ac, no
transient; bench/model_held.sp: .op, .ac and .dc runs, and a 405 ns transient whose step kaumix/model.py
writes, 20 ps) and the transistors' compression (bench/p1db.sp at code 8, which follows p1db's step).
Step 2 doubled both transients.

| row (figure) | corner | CI | bar | margin / 10 | step 1 | step 2 | move |
|---|---|---|---|---|---|---|---|
| model_p1db_agreement (op1db_error_db) | tt | -0.00316 | -1 to 1 | 0.0997 | -0.00316 | -0.00147 | +0.0017 |
| model_p1db_agreement | slow_cold | 0.563 | -1 to 1 | 0.0437 | 0.5634 | 0.5746 | +0.0113 |
| model_output_p1db (model_op1db_dbm) | tt | -1.22 | >= -3 | 0.178 | -1.2157 | -1.2278 | -0.0121 |
| model_output_p1db | slow_cold | -1.36 | >= -3 | 0.164 | -1.3641 | -1.3711 | -0.0070 |

The rows pass at step 2, but the held transient buys nothing from it: 115 / 115 s at tt and 115 / 137 s
at slow_cold, its step being set by the truncation error under the 900 MHz tone, not by its bound. Its
fitted parameters do move: the shift's knee VK -4.7 % at tt (0.1032 to 0.0983 V) and -3.4 % at
slow_cold, the bias loop's lag TAU_D -4.5 % and -1.5 %. The held transient keeps 20 ps; the transistor
run takes 20 ps with bench/p1db.sp. CPU time (step 1 / step 2), s: transistors 393 / 280 at tt and 425 /
347 at slow_cold; held transient as above; the rest and held decks' .op, .ac and .dc 13 + 23 and 14 + 46
(no step of theirs changed).

### lo_iso (bench/lo_iso.sp; E, tt, 20 mismatch samples): 5 ps to 10 ps, taken

The 20 samples at 5 ps reproduce the CI run: 37.27 to 64.21 dB. The worst four (samples 7, 16, 13, 15;
signoff's seeds 7, 16, 13, 15) and the best (11) were rerun at 10 ps. Each sample is judged against the
bar on its own; the worst sample's margin is 7.3 dB (CI: 37.3 dB), so a tenth is 0.73 dB, and the
others' margins are larger.

| sample | step 1 (5 ps) | step 2 (10 ps) | move | CPU step 1 / step 2, s |
|---|---|---|---|---|
| 7 | 37.2699 | 37.2815 | +0.0116 | 46 / 22.9 |
| 16 | 39.8182 | 39.8298 | +0.0116 | 42 / 26.5 |
| 13 | 41.3247 | 41.3364 | +0.0117 | 45 / 28.4 |
| 15 | 41.6390 | 41.6506 | +0.0116 | 47 / 26.3 |
| 11 | 64.2100 | 64.2211 | +0.0111 | 42 / 24.4 |

The move is the same 0.012 dB in every sample, the solver's own amplitude error at 1 GHz, which the
mismatch does not touch. CPU time for the 20 samples: 879 s at 5 ps; about 510 s at 10 ps.

### wake_late (bench/wake_late.sp; E): 1 ns to 2 ns bound, taken

Only the step's bound changes (the run's length is another matter). Row wake_iref_late (wake_time_ns,
the wake reading slides whole IF periods 1 ns apart):

| corner | CI | bar | margin / 10 | step 1 | step 2 | move |
|---|---|---|---|---|---|---|
| tt | 422 | <= 1000 | 57.8 | 422 | 422 | 0 |
| slow_cold | 485 | <= 1000 | 51.5 | 485 | 485 | 0 |

The settled gain (wake_gain_db, not a row) moves +0.0022 dB at tt and -0.0007 dB at slow_cold. CPU time:
266 / 254 s at tt, 334 / 313 s at slow_cold: the 1 ns bound holds only over the 10 us of waiting, and
the tones' truncation error sets the step once they are on.

### iip3 (bench/iip3.sp; E, tt, stretch): 10 ps to 20 ps, taken

| row (figure) | CI | bar | margin / 10 | step 1 | step 2 | move |
|---|---|---|---|---|---|---|
| iip3 (iip3_dbm) | 5.95 | >= -5 | 1.095 | 5.9474 | 5.8715 | -0.0759 |

The IM3 tones at -82.0 and -81.0 dBm move by -0.26 and +0.14 dB, the wanted tones by -0.013 and -0.016
dB. CPU time: 73 / 32 s.

### What CI gains

CPU time at the new steps against the present ones, from the runs above, where CI runs them:

| bench | runs in CI | step 1, s | step 2, s | less, s |
|---|---|---|---|---|
| p1db | tt, slow_cold, fast_hot, fast_hot at 3.0 V | 1,762 | 1,159 | 603 |
| p1db_code8 | tt, slow_cold (fast_hot not run here) | 335 + 425 | 232 + 347 | 181 |
| model (transistor run) | tt, slow_cold (fast_hot not run here) | 393 + 425 | 280 + 347 | 191 |
| compare | tt | 291 | 246 | 45 |
| lo_iso | 20 samples at tt | 879 | about 510 | about 370 |
| iip3 | tt | 73 | 32 | 41 |
| wake_late | tt, slow_cold (fast_hot not run here) | 600 | 567 | 33 |

About 1,460 s of CPU less over the runs measured (about 12 minutes on 2 cores), and more at the fast_hot
runs of p1db_code8, the model bench and wake_late, which were not run here. The longest run of these,
p1db at slow_cold, falls from 703 to 455 s.

## The stability bench's step

bench/stability.sp kicks six nodes and reads each kick's response at the kicked node and at the IF
output (kaumix/stability.py: 20 ns after the kick, against a 40 dB bar). Gear's numerical damping of a
ring grows as its frequency to the fourth power times the step cubed: over 20 ns the second-order gear
formula takes from an undamped ring

| ring | 10 ps | 15 ps | 20 ps |
|---|---|---|---|
| 0.94 GHz | 0.05 dB | 0.17 dB | 0.41 dB |
| 1.1 GHz | 0.10 dB | 0.33 dB | 0.76 dB |
| 1.4 GHz | 0.26 dB | 0.84 dB | 1.93 dB |
| 2.0 GHz | 1.04 dB | 3.36 dB | 7.49 dB |
| 5.0 GHz | 34 dB | - | 170 dB |

so the step must be set from the highest ring that the kicks can excite.

### The rings that the kicks excite

An .ac look at the stability deck's own circuit (held.inc, the quad bases held through 25 ohm, TEST = 1,
core extracted), at each corner and at both holds: a 1 A AC current into each kicked node (RF pin, LO
hold node LOBP, IF pin, VBQ, VA, SENSE) and into the inner nodes of the loops named in the plan (the
compensator's base node A, the Gm base, the quad collectors QP, RC, VCQ, VBUF, the follower's cascode
node CFP, the Gm collector CP), 10 MHz to 50 GHz, 100 points a decade. Each driving-point impedance and
each transfer to the IF output was fitted by vector fitting (the fewest poles that meet the data within
1 %; the SENSE-to-IF transfer, a coupling of at most 15 uV/A with notches, within 5 %), and its complex
pole pairs read as rings: frequency, Q, and weight (the peak of the pair's own term against the
response's largest value). Pairs of weight 2 % or more and Q above 0.55:

| ring | seen from the kicks at | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| the RF pin's L-match (13.8 nH a side against the pins' 1.84 pF, the pad and the input) | RF pin; to IF through the Gm | 0.94 GHz, Q 1.59 | 0.94 GHz, Q 1.61 | 0.94 GHz, Q 1.56 |
| the IF followers (Nx=8 into 2 pF and 400 ohm, fed from RL and the 1.5 pF IF cap) | IF pin; from RF, LO hold, VA, SENSE to IF | 1.03 GHz, Q 0.93 | 0.93 GHz, Q 0.85 | 1.10 GHz, Q 0.98 |
| the LO hold with the quad bases, switched hold | LO hold node to IF | 0.99 GHz, Q 1.43 | 1.00 GHz, Q 1.49 | 1.00 GHz, Q 1.46 |
| the VBQ line to the quad bases, balanced hold | VBQ to IF (weight 3 %) | 1.29 GHz, Q 1.51 | below 1 GHz | 1.40 GHz, Q 1.37 |

Nothing else rings: the compensators' node A, VA, VBQ, VCQ, VBUF and SENSE have real poles only at their
own nodes; the cascode node CFP has a pair at 12 to 13 GHz with Q 0.55 to 0.58 (it falls by about 90 dB
in one period of its own); the pairs that the fit puts above 50 GHz model the sweep's end, and those at
3 to 15 GHz in the SENSE-to-IF transfer fit its notches, with no peak in the response there. The kicked
responses of the bench's own runs at the three corners (10 ps, both holds) agree: less their fitted
tails, where the 8 ns after a kick hold a line above 0.5 GHz, it lies at 0.84 to 0.94 GHz (the RF and LO
hold kicks, and most of what reaches the IF output); the other responses' spectra fall from low
frequency; and at most 0.41 % of the energy above 0.1 GHz lies above 2 GHz (the VBQ kick at fast_hot).
At 10 ps gear takes 1.7 dB a nanosecond from a 5 GHz ring, so the first 2 ns after a kick would show
one.

None of these rings is near the bar: the slowest to die, the L-match's, falls by some 320 dB in 20 ns.
The bench is there for the ring that a change would bring; the highest that the macro's loops make is
1.4 GHz, at fast_hot.

### The step

1.4 GHz sets it (kaumix/stability.py, RING_HZ). At 10 ps gear takes 0.26 dB from a ring there over 20
ns; at 20 ps 1.93 dB. The bench keeps 10 ps.

tests/test_stability.py (test_bench_step_reads_the_highest_ring_within_1_db) checks it through the
bench's own settings: it reads bench/stability.sp's tran line (both runs alike) and its first kick (1 mA
for 100 ps, 50 ps edges) and signoff/kaumix.toml's simulator options (method=gear reltol=1e-4), runs a
parallel RLC at RING_HZ (1 pF, on a 2 V level like the bench's nodes, its Q 19.1 for a 40 dB fall of the
envelope in 20 ns) in ngspice, checks that the judged window ran at the bench's largest step, and reads
its decay with kaumix.stability.decay_db. The analytic decay is the same measurement of the tank's exact
response to the same kick (a closed form, at 1 ps): 39.54 dB. The test asks for the run within 1 dB of
it, and for the exact response to read between 37 and 40.5 dB (the measurement reads a pure ring below
its envelope's 40 dB, on the safe side: the constant of its tail fit takes up the mean of the ring's
first cycles and stands in the judged window). ngspice missing fails the test. It takes about 2 s.

| the tank at 1.4 GHz, 40 dB in 20 ns | bench step 10 ps | 15 ps | 20 ps |
|---|---|---|---|
| decay_db of the run | 39.66 | 39.95 | 40.62 |
| against the exact response's 39.54 | +0.12 | +0.42 | +1.08 (fails) |

The stability runs at 10 ps (one ngspice run of both holds, 2 x 370 ns; E), CPU time: tt 188 s,
slow_cold 195 s, fast_hot 198 s. decay_db: 44.74 to 49.12 dB at tt, 53.87 to 55.56 dB at slow_cold,
44.81 to 45.83 dB at fast_hot, as in CI (the smallest is the VA kick seen at the IF output, a bias
line's settling, not a ring).
