# Records of the real-number model

These come from `make model-records` (run on 2026-12-25 on commit ac56f81's tree), all from the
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
| tt, 27 C | -0.91 | -0.74 | -0.17 |
| tt, -40 C | -0.65 | -0.62 | -0.03 |
| tt, 85 C | -2.19 | -1.01 | -1.18 |
| slow_cold | -1.36 | -1.94 | +0.58 |
| fast_hot | -1.64 | -1.09 | -0.55 |

The model's OP1dB is read off its own sweep in 0.25 dB steps, the transistors' off bench/p1db.sp's
2 dB steps.

Output P1dB against TRIM code (model, tt process and supply):

| code | I_core -40 C (mA) | 27 C | 85 C | OP1dB -40 C (dBm) | 27 C | 85 C |
|---|---|---|---|---|---|---|
| 0 | 3.402 | 3.400 | 3.398 | -0.05 | -0.40 | -1.63 |
| 4 | 3.708 | 3.705 | 3.702 | -0.36 | -0.66 | -1.91 |
| 8 | 4.014 | 4.010 | 4.006 | -0.65 | -0.91 | -2.19 |
| 12 | 4.320 | 4.315 | 4.310 | -0.92 | -1.15 | -2.48 |
| 15 | 4.550 | 4.544 | 4.538 | -1.12 | -1.33 | -2.71 |

How to read it:
- In the model, more core current means a lower P1dB. The collectors sit lower and reach the floor
  sooner under drive.
- Only part of that comes from block runs at each code. The current, the Gm and the rest level follow
  the code through the model's laws, fitted at all 16 codes (current, level) and at codes 8 and 15 (Gm).
  The active bias's pull and the ceiling's line were fitted at code 8 alone and are held at every
  code. The code dependence of P1dB is therefore the model's extrapolation.
- At code 15 and 85 C the model puts the P1dB at -2.71 dBm, 0.29 dB above the specification's
  -3 dBm. That is a model figure, and at tt, 85 C the model reads 1.18 dB under the transistors at
  code 8 (the table above), outside model_p1db_agreement's +-1 dB, which CI judges at the three
  corners only. So `make model-records` stops after its second run (signoff sim reports that miss);
  its last step, kaumix.records, was run by hand on the five folders. No row judges the model at
  85 C: the part ships trimmed near code 8, and the model's compression mechanism is still the open
  finding R22 (doc/review.md).
- The curve to +5 dBm is the model's. Past the 1 dB point its output falls at slow_cold and fast_hot
  (-6.6 and -7.4 dBm at +5 dBm), where its ceiling follows the collectors' falling level, and rises
  slowly at tt (+1.6 dBm at +5 dBm). The limits are given in doc/model.md.

Also in this folder, from the transistors (core extracted, the other blocks schematic), each written
by kaumix/record.py from its make target's run folders and saying so: code8.md (`make code8`, convert
and p1db at TRIM code 8) and supply_drive.md (`make supply-records`, the supply at RF -3 dBm).
