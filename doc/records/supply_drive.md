# The supply at the specified drive, RF -3 dBm (record)

Written by `make supply-records`: `signoff sim signoff/kaumix.toml convert_carrier --corner tt,slow_cold,fast_hot` on commit ac56f81 (kaumix/record.py), from the core extracted from its layout, lo_in, biasgen and ifbuf schematic (E).
The convert deck at the trimmed code with the reader's carrier at RF -3 dBm available, EN = 1, TEST = 0: the datasheet's supply figures at that drive. CI holds the supply at -30 dBm (convert) and at -8 dBm (p1db's step at that power) to the bars printed here; at -3 dBm it is reported only.

| figure | bench | tt | slow_cold | fast_hot | unit | bar |
|---|---|---|---|---|---|---|
| supply current, RF -3 dBm | convert_carrier.icc_ma | 16.82 | 14.65 | 20.25 | mA | <= 19.5 (at -8 dBm) |
| supply power, RF -3 dBm | convert_carrier.pdc_mw | 55.49 | 43.95 | 72.91 | mW | - |
