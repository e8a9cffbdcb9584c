# Records of the real-number model

These come from `make model-records` (run on 2026-12-25 on commit 6e539bd's tree), all from the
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
| tt, 27 C | -1.22 | -1.21 | -0.00 |
| tt, -40 C | -0.94 | -1.29 | +0.35 |
| tt, 85 C | -1.78 | -1.40 | -0.39 |
| slow_cold | -1.36 | -1.93 | +0.56 |
| fast_hot | -2.01 | -1.73 | -0.28 |

The model's OP1dB is read off its own sweep in 0.25 dB steps, the transistors' off bench/p1db.sp's
2 dB steps.

Output P1dB against TRIM code (model, tt process and supply):

| code | I_core -40 C (mA) | 27 C | 85 C | OP1dB -40 C (dBm) | 27 C | 85 C |
|---|---|---|---|---|---|---|
| 0 | 3.383 | 3.381 | 3.381 | -0.13 | -0.27 | -0.72 |
| 4 | 3.687 | 3.684 | 3.683 | -0.57 | -0.79 | -1.29 |
| 8 | 3.991 | 3.988 | 3.986 | -0.94 | -1.22 | -1.78 |
| 12 | 4.296 | 4.291 | 4.288 | -1.27 | -1.62 | -2.26 |
| 15 | 4.524 | 4.519 | 4.515 | -1.54 | -1.94 | -2.63 |

How to read it:
- In the model, more core current means a lower P1dB. The collectors sit lower and reach the floor
  sooner under drive.
- Only part of that comes from block runs at each code. The current, the Gm and the rest level follow
  the code through the model's laws, fitted at all 16 codes (current, level) and at codes 8 and 15 (Gm).
  The active bias's pull and the ceiling's line were fitted at code 8 alone and are held at every
  code. The code dependence of P1dB is therefore the model's extrapolation.
- At code 15 and 85 C the model puts the P1dB at -2.63 dBm, 0.37 dB above the specification's
  -3 dBm. That is a model figure. It was not checked on the transistors here, and no row judges it:
  the part ships trimmed near code 8.
- The curve to +5 dBm is the model's. Past the 1 dB point the model's output falls (-5.2 dBm at
  +5 dBm at tt), where the transistors' output stays flat near -1.2 dBm (p1db bench at tt, up to
  0 dBm). The limits are given in doc/model.md.
