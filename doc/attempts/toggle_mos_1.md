# toggle_lv_mos_voltage and toggle_hv_mos_voltage at fast_hot: attempt 1 of 3

Record of one attempt on the two rows (bars 1.32 V and 3.6 V), on the wake bench
(`signoff sim signoff/kaumix.toml wake --corner fast_hot`, extracted core, the other blocks schematic):
EN 1, 0, 1, 0, 1 while converting at 3.6 V, 85 C, TRIM and TEST driven at vlogic = 1.32 V through 1 kohm.
The reading of all three attempts is in doc/attempts.md, "toggle_lv_mos_voltage and
toggle_hv_mos_voltage at fast_hot".

Built: the tree of 68959d9 (the buffers' cascode drains on VCC).

Figures: lv 1.3292 V at biasgen MS3 drain-gate (the DAC sum node NSUM at -9 mV at 207 ns, while the
bias rail VCCB decays; TRIM3 at 1.3200 V); hv 3.6220 V at ifbuf M2 drain-source (CFN at -22 mV in the
off state, the cascode's drain on VCC). TRIM3 itself reached 1.3226 V at 427 ns, as the DAC switch's
channel rose with NSUM on the wake.

Kept: no; the hv crossing moved with the next attempt.
