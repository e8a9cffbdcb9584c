# Design failures met, with cause and fix

Each entry names the run that showed it. "Block bench" runs are `tools/blocksim bench/blocks/NAME.sp`;
the others are `signoff sim signoff/kaumix.toml BENCH --corner C`. All figures are from schematics.

## linearizer: the plan's compensator was a peak detector
- Seen: gm_compress_tb at tt, Qc Nx=1 at 100 uA with a 100 ohm ballast (the plan's start values): gain
  expanded by 1.2 dB at -20 dBm and 3.9 dB at -12 dBm, core current 2.5 x its standing value.
- Cause: Qc cuts off once the base swing passes 100 uA x 100 ohm = 10 mV, so its emitter rectifies the
  RF like a peak detector and injects far too early.
- Fix: Qc Nx=5 at 500 uA a side (five repeated sink devices on VSNK; the replica's 100 uA an emitter is
  kept, so VA is unchanged) with a 330 ohm ballast: injection starts near 165 mV a side, where the pair
  compresses on its own, and re_Qc + ballast stays near 380 ohm. Gain then stays within -0.5/+0.3 dB up
  to the Gm stage's compression point (gm_compress_tb, tt).

## resbias: reference core current 8% low
- Seen: gm_tb at tt, first resbias.
- Cause: an emitter resistor on the replica follower, the drop across a long feed, and the follower
  carrying both Qgm base currents lowered the Qgm base bias.
- Fix: no emitter resistor, the feed cut to 600 ohm (no more than the linearizer's 1.2 kohm rhigh), and
  147 ohm of rppd under the reference sink so the follower runs at Qc's density: +0.05% at tt.

## ifbuf: follower Vce 2.6 V at 3.6 V, 85 C with RF -3 dBm
- Seen: vce at fast_hot (3.6 V, 85 C), cascode gates tied to VCC: buffer Vce 2.61 V; the quad saturated
  (Vce 0.007 V) and the follower emitters sat on their sinks at 0.1 V.
- Cause: under heavy drive the average core current rises and the quad collectors fall by ~0.6 V in
  common mode plus the swing, while the follower collector stayed one hv Vgs below VCC.
- Fix: each cascode gate follows its own follower's base: an hv PMOS source follower from QP and an hv
  PMOS diode lift it ~1.4 V above QP under an rhigh pull-up (clamped near VCC at 3.0 to 3.3 V), a
  2.4 pF bootstrap cap_cmim from QP carries fast moves, and a 0.2 mA keep-alive sink keeps the cascode
  conducting when the follower cuts off. Buffer Vce 2.61 -> 2.03 (shift) -> 1.62 (0.6 pF bootstrap)
  -> 1.54 (2.4 pF) -> 1.45 V (keep-alive). The same change moved output P1dB at tt from -2.5 to -1.4 dBm
  (p1db, tt, code 8): the followers had been saturating.

## ifbuf: follower Vce 1.57 V at 3.6 V, -40 C
- Seen: vce at 3.6 V, -40 C, RF -3 dBm (`--at temp=-40 --at vdd=3.6`, extracted core): follower
  1.520 V at tt, 1.574 V at fast_hot's process and passives, 1.469 V at slow_cold's; at 85 C 1.351 and
  1.428 V.
- Cause: the peak comes at the quad collector's trough, where the follower is cut off and its emitter
  rests on the sink, so Vce = V(GP) - Vgs(M1) - V(IFP). From 85 to -40 C at fast_hot the shift's two
  20/0.5 um hv PMOS, in weak inversion, gained 0.06 V of Vsg (GP - QP at the peak 1.647 -> 1.704 V),
  the sink's floor fell 0.075 V and QP's trough rose 0.05 V.
- Fix: one hv PMOS source follower of 3.5/1 um in place of the follower and diode. The 30 to 60 uA
  that R1 passes under drive lie above its zero-temperature-coefficient current, so its Vsg falls in
  the cold (a 4/1 um device: +0.8 mV/K at 60 uA, against -0.7 mV/K for a 20/0.5 um one at 40 uA), and
  rhigh gives it more current when hot. With 4/1 um and the 2.4 pF bootstrap the 3.6 V peaks were met
  (1.393 V at -40 C, 1.415 V at 85 C, fast_hot), but the lone follower conducts harder in the
  collector's trough and pulls GP's average down: quad_tb at fast_hot_3v0 left the follower at 0.295 V
  (0.354 V before, bar 0.3 V). The bootstrap went to 4.7 pF (C6, C7 56x56 um), which carries more of
  the swing onto GP both ways: 0.313 V there. Follower peak at 3.6 V, codes 0, 8 and 15: 1.383 to
  1.391 V (-40 C) and 1.393 to 1.408 V (85 C) at fast_hot, 1.233 to 1.253 and 1.212 to 1.241 V at tt,
  1.112 to 1.148 and 1.053 to 1.097 V at slow_cold (vce with `--at temp=-40` and `--at temp=85`,
  `--at vdd=3.6`, core extracted). Output P1dB moved by 0.02 dB at most (p1db).
- Tried first: an rppd drop in place of the diode, carrying R1's current. Its rppd/rhigh ratio falls in
  the cold, so the peak was flat in temperature, but the ratio's process spread acts the wrong way:
  1.41 V at fast_hot and 1.13 V at slow_cold, with the follower's smallest Vce at 3.0 V, -40 C down to
  0.54 V there (the vce deck on edited copies of ifbuf). With an rppd pull-up in place of R1 the 4/1 um
  follower was under-compensated: 1.396 V cold against 1.329 V hot at fast_hot.

## ifbuf: buffer gain 0.92
- Seen: quad_tb at tt, follower Nx=4.
- Cause: emitter and internal resistance (~16 ohm) driving 200 ohm || 2 pF.
- Fix: Nx=8 followers: 0.94.

## quad Vce 1.52 V at ss, 3.6 V, 85 C, RF -3 dBm
- Seen: vce at slow_cold process, 3.6 V, 85 C (row hbt_vce): quad 1.518 V; at code 0, 1.528 V.
- Cause: VBQ = 0.77 x V(RC) left the quad emitters low while an overdriven collector rises to RC.
- Fix: VBQ = 0.82 x V(RC) (RB1 2.9 -> 2.4 kohm): 1.475 V. It costs output P1dB: fast_hot went from
  -1.88 to -2.50 dBm (p1db at code 8).

## biasgen with IREF absent
- VA floated to ~1.0 V through the 5x PMOS output's leakage into the replica diodes (biasgen_tb, 3.6 V):
  a GD-switched pull-down on VA.
- VBQ at 0.77 x RC would have left the Gm Vce near 1.6 V (biasgen_tb): a GD-switched shunt under VBQ.
  After VBQ moved to 0.82 x RC, vce with iref = 0 at slow_cold gave Gm 1.545 V: the shunt was
  strengthened (13 -> 8 kohm), 1.41 V.
- The sense replica's collector floated to VBQ - Vth: QS Vce 1.511 V at fast_hot, 3.6 V, 85 C, iref = 0
  (vce): a GD-switched pull-down on the sense collector, 1.41 V (all HBTs).
- A bleed whose offset came only from IREF would have sunk over 13 mA with IREF absent: the bleed is
  switched off by GD and a separate bounded guard (300 ohm source) holds RC down.

## biasgen: VCQ too low
- Seen: biasgen_tb at tt: VCQ 1.68 V.
- Cause: the follower's gate reference ran out of headroom (hv Vgs ~1.3 V with body effect).
- Fix: follower and replica 4x wider, reference resistor 39 kohm: 1.85 V at tt (0.2 mA load).

## quad bench stand-ins that did not track
- Seen: quad_tb at slow_cold with a fixed 1.87 V VBQ and 1.5 mA bleed: quad Vce 0.06 V.
- Cause: the bench's VBQ did not follow RC, as biasgen's does.
- Fix: the bench's VBQ follows V(RC) - 0.60 V and its bleed rises 5 mA/V above 3.0 V.

## stability measure: later kicks inside the fit
- Seen: stability at tt: decay 23.4 dB at the IF kick, 32 dB at VBQ, where both responses were plain
  first-order tails.
- Cause: the tail fit ran to the end of the record and took in the kicks that followed.
- Fix: the fit stops 20 ns past the judged window (kaumix/stability.py), with a unit test: 62.9 dB.

## biasgen: VCQ out of headroom at 3.0 V, -40 C
- Seen: convert at slow_cold: Qc Vce 0.50 V; an operating point of biasgen alone with 1.1 mA on VCQ gave
  VCQ 1.70 V at tt and 1.49 V at slow_cold, the follower's gate pinned 0.2 V under VCC.
- Cause: the hv NMOS follower needs ~1.3 V of Vgs with its body effect at 1.8 V of source, so its gate
  wants 3.1 V, above a 3.0 V supply.
- Fix: a shunt regulator: an hv PMOS source of 1.5 mA from the untrimmed master feeds VCQ, and a Vbe
  multiplier (1.18 Vbe) over a diode sinks what the compensators leave. VCQ is 1.82 V at tt, 1.95 V at
  slow_cold and 1.69 V at fast_hot with 1 mA drawn, falling with temperature as Qc's emitter does.

## biasgen: IREF absent, quad Vce 1.86 to 1.92 V after VBQ moved to 0.75 V(RC)
- Seen: vce with iref = 0 at 3.6 V, 85 C (tt, ss and ff processes), on a copy with RB1 at 3.4 kohm.
- Cause: the guard's shunt under VBQ (8 kohm) was sized for the old divider; with the larger RB1 it took
  VBQ to 0.57 V(RC), and the quad took most of the stack.
- Fix: the guard's shunt RBX to 20 kohm, for VBQ = 0.66 V(RC) again with IREF absent.

## biasgen: TEST left open
- Seen: test_open at tt, without a pull-down, 100 nA of leakage into the open pin: TEST rose to the
  supply and SENSE sourced 20 uA.
- Cause: TEST drives only hv NMOS gates.
- Fix: a 300 kohm rhigh pull-down inside biasgen (4 uA at 1.2 V): SENSE under 0.1 nA with the pin open.

## trim: one sense replica against two mismatched core halves
- Seen: trim in 20 fixed-seed mismatch samples at tt (row trimmed_current_mismatch), with the single
  sense replica of the first circuit (one Qc-like follower and one Nx=1 device in biasgen): -8.6 to +8.5 %.
- Cause: the kit draws one 10 % area mismatch per HBT instance whatever its size, so the replica's two
  devices, the two compensators and the two Gm devices each move the reading by about 2.5 %.
- Fix: four sense devices at the Gm's density (two a side, drawn beside the Gm devices, their bases on the
  compensators' emitters, so the compensators' own mismatch is common to core and sense) and each Gm side
  as four Nx=1 devices: -2.2 to +3.0 % on the schematic. With one sense device a side on the Gm bases it
  was -5.0 to +8.0 %; with the Gm split as well, -3.2 to +5.8 %.

## linearizer: sense devices on the Gm bases lifted the quad's overdrive peak
- Seen: vce at ss, 3.6 V, 85 C, code 0, RF -3 dBm: quad 1.503 V with the sense devices' bases on BP and
  BN, 1.451 V without them (copies of the tree).
- Cause: their base current at the RF peaks loaded the Gm bases, so the core current rose less under drive
  and the collectors sat higher.
- Fix: their bases on the compensators' emitters (a fifth of the RF, 0.6 mV of ballast drop): 1.449 V.

## biasgen: RF on the sense mirror
- Seen: convert at fast_hot with the sense devices on the Gm bases: an hv NMOS at 3.60001 V (TEST
  level shifter, its drain pulled to VCC through 300 kohm), past the own row's 3.6 V.
- Cause: the sense devices' RF current reached the PMOS sense mirror, whose output node couples into the
  level shifter's high-impedance node.
- Fix: the sense devices' bases on the compensators' emitters (above): 3.6 V on the schematic. On the
  extracted core the same node read 3.60001 V again (signoff run of the spec, fast_hot), so a 0.6 pF
  cap_cmim now holds that node on VCC: 3.6 V (CI run).

## core layout: first cut's slips (drawn core, signoff run signoff/core.toml)
- The hv NMOS sinks' thick-oxide regions were drawn too close (TGO.e): one region a row.
- An RC label stayed where RL used to end once RL was shortened, on no metal, and LVS failed on that port:
  labels now follow the geometry, and the script stops when a label lands on no metal.
- One- and two-cut via stacks put 10 and 25 ohm in the Gm emitter paths and 8 and 13 ohm in the quad's
  (kaumix.layout_rules): rows of vias along the contacts, 1.3 to 10 ohm, each side equal.

## compare: timestep too small at the stop instant
- Seen: tools/feed_record.py, a 1200 ohm feed: ngspice aborted at 780 ns, the deck's stop time.
- Cause: the last step's ramp and the stop instant met; not seen on the built circuit.
- Fix: the record's runs stop 1 ns after the last measured window; the bench is unchanged.

## crossings: the Gm stage's gain rises before it compresses
- Seen: make crossings, gm_compress_tb (gm_stage with the linearizer, quad stand-ins): the gain rises 1.1 to
  2.3 dB above small signal before its 1 dB point, against the bench's 0.5 dB.
- Cause: the 200 ohm ballast injects from ~100 mV of base swing, earlier than the pair compresses alone.
- Not mended in the block: in the whole circuit the quad's soft compression takes the rise (p1db steps:
  gain within +0.1 dB of small signal until the 1 dB point). Kept as the own row gain_flat_under_drive on
  the whole circuit; the block bench's miss is listed in doc/crossings.md.

## crossings: follower sinks at 3.0 V, -40 C
- Seen: make crossings, quad_tb at slow_cold and passives wcs with HBTs bcs, cold: sink Vds 0.25 V at the
  2.8 mA step (-2.7 and -2.3 dBm out), against the bench's 0.3 V.
- Cause: the follower emitters sit at 0.95 V there and swing 0.7 V down at that drive.
- Not mended: the whole circuit's output P1dB at slow_cold includes it (-1.9 dBm, row -3 dBm); listed in
  doc/crossings.md.

## model: the output's ceiling read from the wrong part of its curve
The first fit of the model's clipping (the model bench, `signoff sim signoff/kaumix.toml model`)
took each collector level's ceiling from a full Rapp fit of the held DC curve. That fit is dominated
by the buffers' class-A limit, 1.3 V at every level, so the fitted line rose as the level fell and
the model's P1dB overshot the transistors' by 0.75 dB at tt. Fix: each level's ceiling is read where
its curve has compressed 1 dB, and the ceiling is min(VA, a line in the level) (doc/model.md, fit 2).

## model: the planted ifbuf fault crashed the fit instead of moving it
With one follower's sink at a tenth of its size, the held DC curves clip at 0.2 V on one side and
start from an offset. The fit then read its small-signal slope from an already compressed part,
found "no clipping", and stopped with an error. A crash is no catch. Fix: the slope comes from the
.ac of the same run, and each curve is taken about its value at zero current. The fault then moves
the fitted ceiling VA from 1.39 V to 0.24 V at tt (model bench, tt, on a patched copy).

## make sim: no LVS netlist on a fresh clone
- Seen: `make sim` on a fresh clone stopped with "there is no file build/netlist/core_lvs.spice".
- Cause: convert simulates the core extracted from its layout, and signoff reads the core's LVS
  netlist for it; only make check built the layout and that netlist, and CI ran make check alone.
- Fix: sim and iip3 build the layout and the LVS netlist (the trim runs the core's leaves and needs
  neither); .ci/run runs make sim, then make check.

## linearizer: the sense switches' gates put RF on the TEST pin
- Seen: convert at fast_hot, extracted core, with the sense switches' gates straight on TEST: an hv NMOS
  at 3.60004 V (biasgen's TEST input MT1, drain-gate), past the own row's 3.6 V. TEST swung -44 to
  +40 uV about 0 V.
- Cause: the open switches' 1.0 pF of gate couples the sense emitters' RF (0.3 mV on their drains) onto
  TEST, which the tester holds only through 1 kohm; MT1's drain sits on VCC.
- Fix: a 33 kohm rhigh gate feed (R7) between TEST and the gates: TEST within -1.0 to +3.1 uV, hv
  3.6 V (convert, fast_hot, extracted core).

## biasgen: a header that snaps VCCG on puts VCC across a quad with no current
- Seen: wake bench at tt, the first cut with one header for all of biasgen, the core's load and the
  buffers' strings: quad Vce 3.19 V and followers 1.9 V a few ns after EN rose, an hv gate at 4.8 V
  (schematic leaves, extracted core).
- Cause: VCCG rose in ~1 ns; RC followed it while VA, VCQ and VBQ were still near VSS, so the quad and
  Gm carried no current under nearly all of VCC, and the buffers' bootstrap caps kicked their cascode
  gates above VCC.
- Fix: two rails. VCCB (biasgen's own bias lines) switches at once; VCCG (RCM, bleed, buffer strings)
  ramps through a Miller cap on its header's gate, whose pull-down is a copy of the sinks' bias gated
  by VCQ, so the ramp starts only once the core current can flow. Quad 1.53 V at tt remained with a
  20 V/us ramp (VBQ lags RC through its 5 pF and the quad base feeds); the ramp was halved.

## biasgen: the off state's operating point does not converge at every corner
- Seen: standby and wake started from EN = 0 (and vce with IREF absent): "Transient op failed,
  timestep too small" at slow_cold, at fast_hot -40 C and at 85 C on several corners; .option rshunt
  did not help.
- Cause: every HBT at zero current (the kit's self-heating network), with rails held only by
  leakage.
- Fix: the benches start on and enter the off state in the transient (EN falls or IREF leaves at
  20 ns), and judge it once settled; the IREF-absent Vce rows moved to the standby bench.

## biasgen: the load rail kicked below VSS, then the bias went before the load
- Seen: fast_hot wake: VCCG at -0.12 V as the header's gate began to fall (its drain-source 3.72 V);
  standby with IREF leaving at tt: quad Vce 2.35 V while the macro turned off.
- Cause: the Miller cap couples the gate's first fall into a VCCG held only by 15 kohm; going off,
  VA and VCQ fell with VCCB while RC still stood on VCCG.
- Fix: MXL (gate OFFG) pulls VCCG down as soon as the load header opens, and COB on OFFB delays the
  bias header by ~100 ns. A leaving IREF is still seen only as its node decays in its diode (~150 ns);
  that transition stays listed in signoff/pending with its figure.

## biasgen: the presence node lagged a VCC ramp
- Seen: wake_late at tt: during the 1 us VCC ramp with IREF absent the bias header turned on for
  ~500 ns (VCCB 1.65 V).
- Cause: PRX starts at 0 V with VCC and its pull-up is a few uA.
- Fix: CPR (54 fF) from PRX to VCC: PRX rides the ramp.

## stability: the decay figure moved with nanovolts of a settling tail
- Seen: the CI run of the power-mode change read stability 38.25 dB at tt (the VA kick seen at the IF,
  quad fully switched), against 44.6 dB for the same bench on the core-switch change alone; the two
  responses differ by 3 nV or less from 20 ns after the kick (stability_sw.raw of both runs).
- Cause: the tail fit took its taus from a fixed grid 1.47 apart; a first-order tail between two grid
  points leaves a remainder of a few % of itself, and where it peaks in the judged window decides the
  figure.
- Fix: each fitted tau is refined within one grid step either side (kaumix/stability.py, with a test of
  three tails between grid points). On the same raw files: 47.0 to 47.8 dB at tt, 49.5 to 53.3 at
  slow_cold, 43.4 to 46.2 at fast_hot. A ring still fails as before (tests/test_stability.py).

## ifbuf: the buffers' cascodes stood under VCC while off
- Seen: wake bench at fast_hot (68959d9, extracted core, schematic leaves): the IFN cascode M2 at
  3.622 V drain to source, its source CFN at -22 mV in the off state.
- Cause: the cascodes' drains sat on VCC while the rest of the string was off; the IF outputs float
  in the off state (the load is 400 ohm across them, with 2 pF to VSS) and drift a few tens of mV
  below VSS with the LO present.
- Fix: the cascodes' drains on the switched rail VCCG with their gate pull-ups: off, no buffer
  device sees VCC, and ifbuf has no VCC pin. Wake bench at fast_hot afterwards: the worst hv pair
  is elsewhere (doc/attempts.md); the IF gain at wake moved by -0.0015 dB.

## wake: the settled gain taken while the output still climbed
- Seen: CI run of 68959d9: toggle_gain 0.327 dB at slow_cold (5.75 dB after the first wake, 6.08 dB
  after the second); the IF output there only appears ~300 ns after EN rises and still climbed when
  the 400 ns on-window ended. wake_late at slow_cold likewise still climbed at its end (5.99 dB at
  10.5 us against ~6.1 dB).
- Cause: the wake benches left 400 and 500 ns after a wake, and the settling check asked only that
  the last five windows (1 ns apart) agree.
- Fix: settle_time asks that every window of the last 50 ns agree within a fifth of the band
  (kaumix/modes.py, with a test of an output that creeps under a flat last 5 ns); the wake bench
  leaves 800 ns after each wake (EN 420, 1220, 1320 ns; the run 2120 ns) and wake_late runs to 11 us.

## model: the rest deck's operating point failed at one code
- Seen: CI run of 68959d9: model_p1db_agreement and model_output_p1db had no value at slow_cold: the
  model bench's rest deck (an .op at each TRIM code) ended in NaN at code 7 and at every code after it.
- Cause: Newton's iterations from the power control's node set diverge at that one bias point; a
  failed .op leaves NaN for the next.
- Fix: `.options rshunt=1e12` in bench/model_rest.sp (1 Tohm from each node to VSS). The currents and
  collector levels of the codes that had converged agree to six digits with it.

## model: the agreement read off a sharp knee at 2 dB steps
- Seen: model bench at fast_hot (b2dda66, extracted core, schematic leaves): model_p1db_agreement
  -1.015 dB against -1; -0.987 dB on 91e80ac, the same bench. A wider load header (4000 um) moved it
  by -0.001 dB, so the header's drop was not the cause.
- Cause: the model's compression is a knee: on the model's own run at fast_hot, its gain is within
  0.01 dB of linear at -8 dBm and 2.85 dB down at -6 dBm. Read at the transistors' 2 dB steps, the 1 dB
  point is interpolated across that knee: -2.74 dBm, where 1, 0.5 and 0.25 dB steps give -2.15,
  -2.02 and -2.00 dBm (tt: -1.69 at 2 dB, -1.20 at 0.25 dB).
- Fix: the model's sweep runs the transistors' range in 0.25 dB steps (kaumix/model.py, MODEL_STEPS;
  a model run is a second); the transistors keep bench/p1db.sp's 2 dB steps, their curve being smooth.
  The model's knee itself is unchanged: doc/model.md, "Limits of the model".

## model: the held deck's dc sweeps ended in NaN at slow_cold
- Seen: model bench at slow_cold (b2dda66): the held deck's .dc of the injected current at 0.25 to
  1 mA of common-mode current found no operating point (gmin and source stepping failed, a NaN in
  the HBTs' self-heating); four of the eight curves were missing and the bench stopped.
- Cause: the same as the rest deck's NaN above, in the held deck, which had no rshunt.
- Fix: `.options rshunt=1e12` in bench/model_held.sp as well.

## p1db: the run aborted on its last time point at fast_hot
- Seen: CI run of 514f5d2, p1db at fast_hot, trimmed code 6: "Timestep too small; time = 7.8e-07"
  at an HBT of the core, after the whole run had been written; the bench failed, and with it
  output_p1db and gain_flat_under_drive. The same deck at code 8 (p1db_code8) and the other corners
  passed.
- Cause: the stop time fell on a step edge that the bench never uses (the RF source's expression
  starts a fourteenth step's ramp at 780 ns), and the last time point there did not converge; the
  solver's trouble was not traced further.
- Fix: the transient runs to 781 ns (bench/p1db.sp); the post reads the same windows, each ending at
  a step's end. p1db at fast_hot then gives -1.67 dBm (`signoff sim signoff/kaumix.toml p1db
  --corner fast_hot`, extracted core, the other blocks schematic).

## standby: an off state judged on a current still falling
- Seen: the standby bench of 00d520e judged the state EN = 1, IREF absent over 600 to 620 ns, 580 ns after
  the reference left. Run as the sequenced bench's first state (tt, 3.6 V, -40 C, extracted core, the
  other blocks schematic), the VCC current there still fell about 5 % every 20 ns (0.2029 to
  0.1923 uA over the last two IF periods); nothing in the bench checked it.
- Cause: the presence node's pull-up MPRU runs down a slow subthreshold tail as PRX approaches VCC;
  the figure read was a point on that tail.
- Fix: each state's current is compared with the IF periods before it (kaumix.post standby,
  settled_current): a current still rising by more than 5 % or 2 nA fails the run, a falling one is
  read as an upper bound of where it settles, and its drift is printed (standby_NAME_drift_ua).

## biasgen: supply current over its bars under the reader's carrier
- Seen: convert_carrier (RF -8 dBm, trimmed code): 17.01 mA at tt against 16.0, 20.67 mA at fast_hot
  against 19.5; at -3 dBm 21.03 mA at fast_hot. At -30 dBm the same circuit met both rows.
- Cause: the core current rises 1.6 to 2.0 mA under the carrier, on top of a supply-tracking bleed
  whose knee was IREF x RBL1 above an hv NMOS Vgs: it moved with the rppd corner and the threshold,
  giving fast_hot 4.3 mA at 3.6 V (where the quad had 0.2 V to spare) and tt 1.3 mA at 3.3 V, where
  no row needs it.
- Fix: a bleed whose knee is set by a 2.65 Vbe stack against a ptat offset (both ratios of rppd),
  off up to ~3.35 V at every corner (doc/attempts.md): 15.92 mA at tt and 18.86 mA at fast_hot at
  -8 dBm.

## biasgen: the bleed's cascode carried RC's 1.8 GHz into its Vbe multiplier
- Seen: what-if of the new bleed, convert at tt, -8 dBm: the multiplier QBM's Vce reached 1.41 V
  in the measured periods against 1.29 V on average; 0.11 V of 1.8 GHz on its collector.
- Cause: the cascode MBL's gate sat on the multiplier's base, a high-impedance node, and MBL's
  gate-drain capacitance coupled RC's twice-RF ripple into it; QBM amplified it onto its collector.
- Fix: MBL's gate on the string node NS, with 1 pF (CBL) to VSS there; QBM's Vce 1.29 V at tt.

## biasgen: no operating point at slow_cold with the new bleed
- Seen: p1db, p1db_code8 and convert at slow_cold (3.0 V, -40 C): "Transient op failed, timestep
  too small" at the initial time point, every node NaN.
- Cause: below the knee the mirror QBL carries nothing and MBL is in weak inversion, so the node
  between them (NC) was held by leakage alone; at -40 C the solver lost it.
- Fix: RNC (rhigh, ~270 kohm) from NC to VSS: a few uA through MBL define NC. The same runs then
  converge (p1db at slow_cold -2.00 dBm).

## stability: a pure ring read below its envelope's fall
- Seen: a parallel tank ringing at 1.0 to 1.5 GHz whose envelope falls 40 dB in 20 ns, read by
  kaumix.stability.decay_db on its exact response (closed form, 1 ps): 38.3 dB at 1 GHz, 39.5 dB at
  1.4 GHz, 39.5 dB at 1.5 GHz (up to 3.2 dB low for a 50 dB fall). A unit test that held the bench's
  step to the envelope's value would have failed at any step.
- Cause: the tail fit's constant takes up the mean of the ring's first, largest cycles and stands in
  the judged window; the peak and the window's crest fall at different phases of the ring.
- Fix: none in the measurement, which errs on the safe side (a ring reads less damped than it is).
  tests/test_stability.py judges the step against the same measurement of the tank's exact response
  (doc/timestep.md) and asks that response to read between 3 dB under and 0.5 dB over its envelope.

## biasgen: the load rail's ramp stalled on VCQ under the carrier
- Seen: wake bench at ss, res, cap and HBT wcs, 3.6 V, -40 C, RF -3 dBm (328127e, extracted core,
  other blocks schematic): VA, VSNK and VCQ were up 60 ns after EN rose with VCCG still at 0; VCQ then
  fell from 1.94 to 0.95 V and stayed there ~500 ns, VCCG crept from 0.12 to 1.53 V over 400 ns and
  passed 3.0 V only 800 ns after EN, as EN fell again; the second wake had not settled at the run's
  end and the post refused it.
- Cause: with VCCG low the carrier drives the Gm into saturation; its base current comes from the
  compensators, which saturate and drag VCQ down, and the ramp's pull-down MGN3 had its gate on VCQ:
  the ramp waited on a line that only the ramp could free.
- Fix: MGN3's gate on VA (the replica stack), which the core cannot load. VCQ still dips to 0.95 V
  while the Gm is saturated (the wake bench prints it, vcq_min_v), but the ramp runs through it:
  VCCG passes 3.0 V ~470 ns after EN, the wake 493 ns at the same conditions.

## biasgen: VBQ lagged the load rail's ramp and the quad passed 1.5 V
- Seen: the same run: quad Q1 and Q4 at 1.539 V about 800 ns after EN, VBQ 0.12 V and the quad bases
  0.20 V under 0.75 V(RC) while VCCG rose at ~9 V/us.
- Cause: VBQ's divider (RB1, RB2) had only CVBQ (5 pF) to VSS, a ~15 ns low-pass behind a ramp of RC,
  and the quad's base feeds (rhigh into the LO coupling caps) add ~12 ns of their own at slow_cold.
- Fix: CVBT = CVBQ x RB2/RB1 across RB1 (7.7 pF, CVBQ 2.5 pF): VBQ follows RC at every frequency
  and the bases ~12 ns behind it; in the same wake the quad peaks at 1.469 V, 11 mV over its
  settled value. Tried first, on the same wake and on the carrier arriving at a macro that is on
  (vce bench, ss, 3.6 V, -40 C): 30 pF on 2 pF, a lead that covers the base feeds too, kept the wake
  under its settled value but took the carrier's onset to 1.514 V (RC dips for ~10 ns as the core
  current surges, VBQ follows the dip and the bases lag its recovery; 1.481 V uncompensated);
  15.5 pF on 5 pF met both (1.462 and 1.461 V) but gave currents into VBQ a 62 ns time constant, so
  the 60 ns vce bench read its quad 17 mV under the settled value. The 2.5 and 7.7 pF pair keeps the
  ratio at ~30 ns (onset 1.458 V).

## biasgen: a short sleep left VCQ up, and the carrier took the compensators to 1.80 V
- Seen: wake bench under the carrier at tt, 3.6 V, -40 C (E, db4f38b): compensators at 1.80 V 24 ns
  after EN rose again following 100 ns off (the row toggle_vce_carrier); 1.37 V as the macro went off.
- Cause: nothing pulled VCQ down while off, so it kept ~1 V through a short sleep and charged back at
  ~65 V/us while VA rose from VSS at ~40 V/us; the compensators sat off under ~1.9 V while the
  carrier, on their emitters through the ballasts, swung those below VSS. After 400 ns off VCQ had
  decayed and the first wake was safe (0.9 V).
- Fix: MXQ pulls VCQ to VSS with VA (gate OFFB), so every wake starts as the first: the compensators
  at most 0.98 V through that sleep and wake (short deck of the same conditions).

## biasgen: a faster load-rail ramp takes the quad over 1.5 V
- Seen: what-if with MGN2 twice as wide (the ramp ~19 V/us), ss, 3.6 V, -40 C, RF -3 dBm: the wake
  270 ns instead of 493, the quad 1.545 V while VCCG rose.
- Cause: the quad's bases follow VBQ through their rhigh feeds ~12 ns behind whatever drives it, so
  the ramp's slope sets how far the quad's emitters lag its collectors.
- Fix: the ramp kept at ~10 V/us (CMR's comment names the hazard). A mirror of the header's gate
  drive that speeds only the gate's fall after the ramp gained 25 to 50 ns of settling and cost the
  quad 4 mV, and was left out.

## wake: under the carrier the wake settles on the followers' cascode gates
- Seen: wake bench under the carrier at slow_cold (E): the output is within 0.5 dB 455 ns after EN,
  then climbs another 0.13 dB over ~150 ns; at -30 dBm it is within 0.02 dB of its end 45 ns after
  it enters the band. The settling check with the 50 ns hold alone passed a run ending 550 ns after EN
  that read the settled gain 0.04 dB low.
- Cause: compressed by the carrier, the output follows the followers' headroom, and their cascode
  gates (ifbuf R1/C6, ~0.1 us at slow_cold) rise after VCCG has.
- Fix: the settling check also carries the last 50 ns' trend on for 200 ns (past that time
  constant), and each wake runs 660 ns (the slowest passes from 605 ns); the bench is 1840 ns long
  instead of 2120.

## benches: under KLU the operating point found no solution at some codes and corners
- Seen: convert and p1db at slow_cold, trimmed code 11 (E, a06858d): dynamic and true gmin stepping,
  source stepping and the transient operating point all failed (singular matrices at RT2's internal
  node, then "timestep too small"); codes 8, 10 and 12 converged. Seeding more of biasgen's nodes moved
  the failures to other runs (wake, standby and vce at slow_cold, stability at tt, lo_iso samples): in
  a sweep of every bench's first 0.1 ns, 3 to 9 of 123 runs failed, different ones with each seed.
- Cause: the transient decks had been moved to KLU for its ~7 % less time a run. KLU's factorisation
  meets near-singular matrices on the way to the operating point (gmin stepping from a cold start)
  that Sparse, ngspice's default, pivots through; the figures of runs that converged were the same.
- Fix: KLU dropped from every deck; under Sparse every failing case converges by direct Newton, and
  the sweep of every bench at the three corners finds every operating point.

## vce: 60 ns read the quad's peak 10 mV low
- Seen: the vce bench at slow_cold, 3.6 V, -40 C (E, ac56f81), run at its 60 ns and at twice that:
  the largest Vce (the quad) 1.4445 V against 1.4550 V at code 0, 1.4425 against 1.4524 V at code 8;
  at 180 and 240 ns 1.4561 and 1.4562 V (code 0). The buffers' largest Vce still rose 57 mV from 60 to
  120 ns (1.108 to 1.165 V) and 23 mV more by 240 ns.
- Cause: the bias networks follow the current that the drive draws over tens of ns (the followers'
  cascode gates, ~0.1 us at slow_cold), so the level under which the peaks ride was still moving.
- Fix: the bench runs 120 ns (the quad within 1.1 mV of its 240 ns figure); the rows hbt_vce,
  hbt_vce_cold and their code and IREF variants judge that run.

## model: the ceiling's line drawn across both sides of its top
- Seen: model bench at tt, 85 C (make model-records, ac56f81): model OP1dB -2.19 dBm against the
  transistors' -1.01 dBm, -1.18 dB against +-1 dB.
- Cause: the held deck's ceilings rise, then fall, as the collectors' level falls. At rest a rising
  collector's follower saturates (its collector CFP stops when GP reaches VCCG); lower, the floor.
  One line through every level under 0.9 VA took points from both sides (0.84 V/V at tt, 85 C, 3.70
  on the floor's side alone), so the ceiling sat under its top as soon as the level moved.
- Fix: the ceiling is a tent, each side's line fitted to its own levels (doc/model.md, fit 6):
  -0.44 dB at tt, 85 C.
