# The real-number model

`model/` holds a real-number SystemVerilog model of Kaumix, one module a file, run under Verilator
(`verilator --binary`). RF and LO come in as the differential EMFs of their 50 ohm sources, and the IF
goes out as the voltage across the 400 ohm load. One clock tick is one time step, DT = 10 ps.

| module | what it models | equations |
|---|---|---|
| kaumix_bias.sv | trimmed bias generator | I_core = I8 (1 + STEP (TRIM - 8)); V_cm0 = VCM8 - RCM (I_core - I8) |
| kaumix_gm.sv | degenerated Gm pair, input network included | g_m = K / (VT / (I_core / 2) + RE); i_rf = g_m v_rf |
| kaumix_shift.sv | RF-coupled active bias under drive | TAU_D d(ms)/dt = v_rf^2 - ms; a = sqrt(2 ms); dv = DVMAX tanh(VK (I0(a / AK) - 1) / DVMAX) |
| kaumix_quad.sv | switching quad and its collector node | s = tanh(KLO v_lo / (2 VT)); TAU_C dv_c/dt = R i_rf s - v_c |
| kaumix_out.sv | IF buffers into the load, with their clipping | V_cm = V_cm0 - dv; vsat = min(VA, KS (V_cm - VFL), KH (VH - V_cm)); u = ABUF v_c; v_if = u / (1 + abs(u / vsat)^(2P))^(1/(2P)) |
| kaumix.sv | the macro: the five above, wired | |
| kaumix_tb.sv | compression bench, the model's counterpart of bench/p1db.sp | steps of available RF power; 100 MHz power over each step's last IF period |

The compression curve is a memoryless AM-AM law, the Rapp law, applied at the output. The active bias
is what makes its ceiling move. As the drive rises, the compensators rectify the RF and raise the core
current, which pulls the quad collectors' level down through RL and RCM. The ceiling is a tent in that
level, under the buffers' class-A limit VA:
- above its top (KH, VH), a rising collector's follower saturates: its collector (CFP, CFN) follows
  the quad collector through a PMOS and an NMOS follower, and stops rising when the node between them
  (GP, GN, pulled up from VCCG by R1, R2) reaches VCCG. At the level at rest the followers already sit
  close to it (at tt, 85 C the followers' collector-emitter voltage is 0.41 V at rest, and a collector
  raised 0.47 V leaves it 0.08 V: an .op of bench/model_held.sp with +-3 mA injected, a trial run not
  committed).
- below its top (KS, VFL), the floor: the buffers' sinks and then the quad bottom out.
So the first pull of the active bias raises the ceiling, and a stronger one brings it down.
I0 is the modified Bessel function, which is the mean current of a junction driven by a sine.

## Where the parameters come from
`kaumix/model.py` is signoff's command bench `model` (cells core, lo_in, ifbuf, biasgen). It runs the
core extracted from its layout, and its other cells as schematics. At each corner it runs these block
simulations in its own run folder and fits them with `kaumix/fit.py`:

- rest (`bench/model_rest.sp`): the whole macro at rest.
  - An .op at every TRIM code. The quad collector currents give I8 and STEP (least squares over the
    16 codes), and the collectors' level gives VCM8 and RCM.
  - An .ac at 1 GHz from the LO EMF to the quad bases gives KLO.
- held (`bench/model_held.sp`): the blocks wired as in spice/kaumix.spice. The quad bases are held by
  the bench, behind 25 ohm, at the quad's bias plus and minus the LO's mean over the half cycle in
  which a device conducts (2/pi of its peak). One device of each pair is then on, and the Gm's
  900 MHz current reaches the collectors unmixed.
  - An .ac at 900 MHz from the RF EMF at codes 8 and 15 gives the transconductance (K and RE, with
    the collector node's impedance at 900 MHz).
  - An .ac of a differential current injected at QP/QN, at 1 kHz and 100 MHz, gives R and TAU_C (the
    node's pole) and ABUF.
  - A .dc of that current from -6 to +6 mA, at 0 to 3.5 mA of extra common-mode current drawn from the
    collectors, gives the IF output's transfer curve at eight collector levels. Its smoothness P is
    fitted on the curve at the collectors' own level. At each level, the output where the curve has
    fallen 1 dB below the small-signal line (the worse polarity) gives that level's vsat, and those
    give the ceiling. A level whose curve is compressed from zero is past the floor: it and the
    levels below it are left out, and counted (held_levels_used). VA is the largest vsat. The floor's
    line (KS, VFL) is fitted to the levels below the largest vsat's where vsat is under 0.9 VA, or to
    the two lowest where fewer fall that far; the headroom's line (KH, VH) likewise to the levels above
    it (with a single level above, through it and the top). With no level above the top's, KH = 0 and
    no ceiling stands above the level.
  - A transient of stepped RF power (-18 to -6 dBm in 1.5 dB steps of 45 ns) gives the collectors'
    level under drive. VK and AK are fitted on the steps in which the Gm's 900 MHz output stays within
    1 dB of linear. DVMAX is the largest fall seen, and TAU_D is the time the level takes to cover
    1 - 1/e of one step.

The Verilator model is then built with these parameters (`-G`) and swept over the transistors' range,
-24 to 0 dBm, in 0.25 dB steps of 60 ns; the transistors' bench takes 2 dB steps. The model's knee is
sharper than the transistors' curve, and 2 dB steps read its 1 dB point up to 0.74 dB low
(doc/failures.md). The transistors' own compression, bench/p1db.sp at code 8 on the same cells, runs
beside it in the same folder. The bench prints model_op1db_dbm, op1db_dbm and op1db_error_db (row
model_p1db_agreement, +-1 dB), and every fitted parameter as param_NAME. It exits non-zero when a
simulation, a fit or the model fails.

## Agreement
Figures from `make model-records` on the tree of commit 144182c (2026-12-26), all at TRIM code 8:
each model bench run fits the model and runs the transistors beside it (core extracted, lo_in, ifbuf
and biasgen schematic). The model is swept in 0.25 dB steps, the transistors in 2 dB steps. The rows
model_p1db_agreement (the three corners) and model_p1db_agreement_hot (tt, 85 C) hold the error to
+-1 dB; the CI run judges them on the same benches.

| where | model gain (dB) | transistors' gain (dB) | model OP1dB (dBm) | transistors' OP1dB (dBm) | error (dB) |
|---|---|---|---|---|---|
| tt, 27 C | 6.06 | 5.85 | -0.90 | -0.74 | -0.16 |
| tt, -40 C | 6.45 | 6.23 | -0.51 | -0.62 | +0.11 |
| tt, 85 C | 5.62 | 5.48 | -1.45 | -1.01 | -0.44 |
| slow_cold | 6.34 | 6.09 | -1.36 | -1.94 | +0.58 |
| slow_cold's settings at 85 C | 5.48 | 5.33 | -1.88 | -2.32 | +0.44 |
| fast_hot | 5.58 | 5.48 | -1.64 | -1.09 | -0.55 |

slow_cold's settings at 85 C ran because `signoff sim` runs the hot row's temperature at every corner
that it is given; no row judges that case.

Limits of the model:
- Past its 1 dB point the model's output falls by 1 to 6 dB within 2 dB more drive and then stays
  flat (-2.0 to -7.4 dBm at +5 dBm), as the floor's side of its ceiling follows the collectors'
  falling level. The transistors' output stays flat there: in the mixer the quad saturates only at
  the LO's peaks, which holds the level up.
- So the curve to +5 dBm (doc/records/model_compression.csv) is not to be read beyond the 1 dB point.
- The Gm stage is linear in the model. In the held run, its 900 MHz output stays within 1 dB of
  linear up to the steps where the collectors bottom out (held_linear_steps).

## Fits tried (the bench at the three corners, `signoff sim signoff/kaumix.toml model --corner tt,slow_cold,fast_hot`)
1. The quad held at the LO's peak; each level's vsat and P from a full Rapp fit of the DC curve, vsat
   a line in the level. The model overshot at tt by +0.75 dB (tt only). The full fit is dominated by
   the buffers' class-A limit (1.3 V at every level), so the fitted line rose as the level fell.
2. As 1, with each level's vsat taken from where its curve has compressed 1 dB, and the ceiling
   min(VA, line). Errors +0.31 dB at tt and -1.14 dB at fast_hot; slow_cold failed its fit (a level
   past the floor).
3. As 2, with the quad held at the LO's half-cycle mean, the held transient in 1.5 dB steps up to
   -6 dBm, and levels past the floor left out. Errors -0.36 dB (tt), +0.13 dB (slow_cold), -0.99 dB
   (fast_hot), read at 2 dB steps: met, with 0.01 dB to spare at fast_hot.
4. As 3, with the small-signal slope of the DC curves taken from the .ac (so that a ceiling as low
   as the planted ifbuf fault's can be read), and the ceiling's line through the two lowest levels
   where fewer than two fall below 0.9 VA. Read at 2 dB steps (CI run of 91e80ac): the same errors
   as fit 3, to 0.01 dB; on the power control's circuit, -1.015 dB at fast_hot (model bench on
   b2dda66). Under the planted fault ifbuf_sink_dropped_zero, the same bench fits VA = 0.23 to
   0.28 V in place of 1.3 to 1.4 V (CI run's fault copy).
5. As 4, with the ceiling's floor moving with the quad bases: in the macro they hang from VBQ (0.75
   of RC), so they follow the collectors' level; their slope against it over the 16 codes of the
   rest deck is 0.45 to 0.47, and the floor VFL moved by that share of the level's fall. Errors
   +3.73 dB (tt), +3.39 dB (slow_cold), +2.91 dB (fast_hot): the ceiling then stays at the buffers'
   VA past the transistors' 1 dB point, so base tracking alone does not hold the mixer's window up.
   Not kept (the bench at the three corners on a copy of the model, on b2dda66's tree).
6. As 4, with the ceiling a tent: the floor's line fitted to the levels below the largest ceiling,
   the headroom's line (KH, VH) to those above it. Kept: the figures of the table above.

With fit 6 the largest error is +0.58 dB at slow_cold, where the model compresses later than the
transistors. A run of the output stage alone, with the LO running and an IF current forced into the
collectors (a trial deck, not committed, tt), showed where that error lies. That output stage
delivers 1.24 V of IF at a collector level of 1.25 V, where the mixer stops at 0.8 V. So the mixer's
limit there is the quad saturating while it carries the Gm's current, and a current forced at the
collectors bypasses that. Measuring it would need a current injected at the quad's emitters, which
are internal nets of the extracted core. It is not done.

## Records (make model-records)
`make model-records` runs the model bench at the three corners, and at tt at -40 and 85 C (each run
also gives the transistors' own figure beside the model's). kaumix.records then runs the model again
on the parameters that each run fitted. It writes doc/records/model_code_temp.csv (output P1dB, gain
and core current against TRIM code at -40, 27 and 85 C) and doc/records/model_compression.csv (the
curve to +5 dBm at code 8 at each corner and temperature). doc/records/README.md gives the run.
