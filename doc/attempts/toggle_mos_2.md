# toggle_lv_mos_voltage and toggle_hv_mos_voltage at fast_hot: attempt 2 of 3

Record of one attempt on the two rows (bars 1.32 V and 3.6 V), on the wake bench
(`signoff sim signoff/kaumix.toml wake --corner fast_hot`, extracted core, the other blocks schematic):
EN 1, 0, 1, 0, 1 while converting at 3.6 V, 85 C, TRIM and TEST driven at vlogic = 1.32 V through 1 kohm.
The reading of all three attempts is in doc/attempts.md, "toggle_lv_mos_voltage and
toggle_hv_mos_voltage at fast_hot".

Built: the buffers' cascode drains moved onto the switched rail VCCG (b2dda66; doc/failures.md, "ifbuf:
the buffers' cascodes stood under VCC while off").

Figures: lv 1.3292 V, the same place as attempt 1; hv 3.6169 V at biasgen MPRC drain-bulk (PRX kicked
17 mV over VCC by EN's 1 ns edge through MPRC's gate-drain capacitance while the 1u/8u pull-up holds PRX).
Elsewhere on the same run: VCCG at -13 mV at 476 ns (the load header's Miller cap as OFFG starts to fall),
OFFG at 3.605 V at 425 ns.

Kept: yes, for the buffers' off state; it is the circuit as built.
