# Records of the real-number model

These come from `make model-records` (run on 2026-12-26 on commit 144182c's tree), all from the
model. Its parameters were fitted by the model bench to block runs of the extracted core (lo_in,
ifbuf and biasgen as schematics), at each corner and temperature:

    signoff sim signoff/kaumix.toml model --corner tt,slow_cold,fast_hot -j 2 --out build/records/corners
    signoff sim signoff/kaumix.toml model --corner tt --at temp=-40,85 -j 2 --out build/records/temps
    python3 -m kaumix.records --out doc/records --runs build/records/corners/spec/model/tt ... (five run folders)

The model was then run again on each parameter set. Both CSV files say that they are generated.
- model_code_temp.csv: core current, gain and output P1dB against TRIM code at -40, 27 and 85 C (tt).
- model_compression.csv: the compression curve at code 8, from -24 to +5 dBm of available input in
  1 dB steps, at each corner and temperature.

Each model bench run also ran the transistors' own compression at code 8 beside the model:

| where | model OP1dB (dBm) | transistors' OP1dB (dBm), extracted core | model minus transistors (dB) |
|---|---|---|---|
| tt, 27 C | -0.90 | -0.74 | -0.16 |
| tt, -40 C | -0.51 | -0.62 | +0.11 |
| tt, 85 C | -1.45 | -1.01 | -0.44 |
| slow_cold | -1.36 | -1.94 | +0.58 |
| fast_hot | -1.64 | -1.09 | -0.55 |

The model's OP1dB is read off its own sweep in 0.25 dB steps, the transistors' off bench/p1db.sp's
2 dB steps. The first command also runs slow_cold's and fast_hot's settings at 85 C, the row
model_p1db_agreement_hot's temperature (slow_cold at 85 C: +0.44 dB; fast_hot is already at 85 C);
kaumix.records reads the five folders above.

Output P1dB against TRIM code (model, tt process and supply):

| code | I_core -40 C (mA) | 27 C | 85 C | OP1dB -40 C (dBm) | 27 C | 85 C |
|---|---|---|---|---|---|---|
| 0 | 3.402 | 3.400 | 3.398 | 0.59 | 0.25 | -0.24 |
| 4 | 3.708 | 3.705 | 3.702 | -0.07 | -0.42 | -0.92 |
| 8 | 4.014 | 4.010 | 4.006 | -0.51 | -0.90 | -1.45 |
| 12 | 4.320 | 4.315 | 4.310 | -0.89 | -1.33 | -1.94 |
| 15 | 4.550 | 4.544 | 4.538 | -1.16 | -1.64 | -2.29 |

How to read it:
- In the model, more core current means a lower P1dB. The collectors sit lower and reach the floor
  sooner under drive.
- Only part of that comes from block runs at each code. The current, the Gm and the rest level follow
  the code through the model's laws, fitted at all 16 codes (current, level) and at codes 8 and 15 (Gm).
  The active bias's pull and the ceiling's line were fitted at code 8 alone and are held at every
  code. The code dependence of P1dB is therefore the model's extrapolation.
- At code 15 and 85 C the model puts the P1dB at -2.29 dBm, 0.71 dB above the specification's
  -3 dBm. That is a model figure; at tt, 85 C and code 8 the model reads 0.44 dB under the
  transistors (the table above), a case that row model_p1db_agreement_hot judges in CI.
- The curve to +5 dBm is the model's. Past the 1 dB point its output falls by 1 to 6 dB within 2 dB
  more drive and then stays flat (-2.0 dBm at tt, -6.6 at slow_cold and -7.4 at fast_hot at +5 dBm),
  where the floor's side of its ceiling follows the collectors' falling level. The limits are given
  in doc/model.md.

Also in this folder, from the transistors (core extracted, the other blocks schematic), each written
by kaumix/record.py from its make target's run folders and saying so: code8.md (`make code8`, convert
and p1db at TRIM code 8) and supply_drive.md (`make supply-records`, the supply at RF -3 dBm).
