# Records of the real-number model

These come from `make model-records` (run on 2026-12-24), all from the model. Its parameters were
fitted by the model bench to block runs of the extracted core (lo_in, ifbuf and biasgen as
schematics), at each corner and temperature:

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
| tt, 27 C | -1.50 | -1.14 | -0.36 |
| tt, -40 C | -1.38 | -1.19 | -0.18 |
| tt, 85 C | -2.12 | -1.38 | -0.74 |
| slow_cold | -1.65 | -1.76 | +0.11 |
| fast_hot | -2.66 | -1.67 | -0.99 |

Output P1dB against TRIM code (model, tt process and supply):

| code | I_core -40 C (mA) | 27 C | 85 C | OP1dB -40 C (dBm) | 27 C | 85 C |
|---|---|---|---|---|---|---|
| 0 | 3.385 | 3.382 | 3.381 | 0.06 | -0.25 | -0.72 |
| 4 | 3.690 | 3.686 | 3.684 | -0.40 | -0.73 | -1.24 |
| 8 | 3.994 | 3.990 | 3.987 | -1.38 | -1.50 | -2.12 |
| 12 | 4.299 | 4.294 | 4.290 | -1.96 | -2.25 | -2.83 |
| 15 | 4.527 | 4.521 | 4.517 | -2.13 | -2.47 | -3.05 |

How to read it:
- In the model, more core current means a lower P1dB. The collectors sit lower and reach the floor
  sooner under drive.
- Only part of that comes from block runs at each code. The current, the Gm and the rest level follow
  the code through the model's laws, fitted at all 16 codes (current, level) and at codes 8 and 15 (Gm).
  The active bias's pull and the ceiling's line were fitted at code 8 alone and are held at every
  code. The code dependence of P1dB is therefore the model's extrapolation.
- At code 15 and 85 C the model puts the P1dB at -3.05 dBm, just under the specification's -3 dBm.
  That is a model figure. It was not checked on the transistors here, and no row judges it: the part
  ships trimmed near code 8.
- The curve to +5 dBm is the model's. Past the 1 dB point the model's output falls (-4.4 dBm at +5 dBm
  at tt), where the transistors' output stays flat near -1 dBm (p1db bench, up to 0 dBm). The limits
  are given in doc/model.md.
