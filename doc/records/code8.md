# The whole macro at TRIM code 8 (record)

Written by `make code8`: `signoff sim signoff/kaumix.toml convert_code8 p1db_code8 --corner tt,slow_cold,fast_hot` on commit ac56f81 (kaumix/record.py), from the core extracted from its layout, lo_in, biasgen and ifbuf schematic (E).
Parts ship trimmed, so CI judges convert and p1db at the code that the production trim finds; this record gives the same decks at the mid-scale code 8 beside them. The bars are those of the trimmed part's rows, printed for comparison: nothing here gates CI.

| figure | bench | tt | slow_cold | fast_hot | unit | bar |
|---|---|---|---|---|---|---|
| conversion gain, RF -30 dBm | convert_code8.gain_db | 5.874 | 6.106 | 5.501 | dB | >= 3 |
| supply current, RF -30 dBm | convert_code8.icc_ma | 14.46 | 13.77 | 17.22 | mA | <= 19.5 |
| output P1dB | p1db_code8.op1db_dbm | -0.7366 | -1.944 | -1.087 | dBm | >= -3 |
| small-signal gain of the p1db sweep | p1db_code8.gain_db | 5.853 | 6.086 | 5.481 | dB | >= 3 |
