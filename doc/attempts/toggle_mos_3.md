# toggle_lv_mos_voltage and toggle_hv_mos_voltage at fast_hot: attempt 3 of 3

Record of one attempt on the two rows (bars 1.32 V and 3.6 V), on the wake bench
(`signoff sim signoff/kaumix.toml wake --corner fast_hot`, extracted core, the other blocks schematic):
EN 1, 0, 1, 0, 1 while converting at 3.6 V, 85 C, TRIM and TEST driven at vlogic = 1.32 V through 1 kohm.
The reading of all three attempts is in doc/attempts.md, "toggle_lv_mos_voltage and
toggle_hv_mos_voltage at fast_hot".

Built: as attempt 2, on a copy of the tree, with the presence node's cap CPR 18u x 18u (from 6u x 6u) and
the load rail's off-state pull MXL 50u/0.5u (from 10u).

Figures: lv 1.3292 V, the same place; hv 3.6031 V at biasgen MGN3 drain-bulk (OFFG 3 mV over VCC at
464 ns, as ONH's edge reaches it through MGP); PRX 3.6016 V, VCCG -2.7 mV. Wake 313 ns against 274 ns
(MXL fights the header while OFFG ramps).

Kept: no, for its slower wake.
