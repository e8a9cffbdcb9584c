# Review table of the project

Each finding of the design review of the plan (R1 to R12), and each case of the second review of the
plan (C1 to C4, doc/design_review.rst), with the test or run that covers it and its state now. Figures
are from the schematic, in the signoff run named in README.md unless another run is named.

| # | finding | test or run that covers it | state |
|---|---|---|---|
| R1 | gain chain counted the load twice | convert at tt, slow_cold, fast_hot (rows function_tt, conversion_gain); RL 280 ohm | met at all three corners on the schematic; extracted core not drawn yet |
| R2 | quad saturates under drive as the collectors fall with the average current | p1db prints the smallest quad Vce of each power step (row output_p1db); VBQ is a divider from the load node RC | met at all three corners on the schematic |
| R3 | Gm Vce peaks above 1.5 V at 3.6 V, 85 C | vce bench (row hbt_vce), own rows hbt_vce_code0/15 and hbt_vce_iref_absent; convert prints the Vce window of every HBT class | met at all three process corners at 3.6 V, 85 C, on the schematic |
| R4 | VA one Vbe short | convert prints icore_ma; trim scores the true core current (row trimmed_current) | met: 4.04 mA at tt, code 8 |
| R5 | SENSE read a cool replica | trim bench scores the current in the quad's loads, not the sense pin, at -40, 27 and 85 C (row trimmed_current); the sense replica runs at Qgm's density | met at every process corner and temperature on the schematic |
| R6 | nothing filtered the 1.9 GHz sum | 1 pF IF cap on the quad collectors; convert's if_over_feedthrough_db (row function); p1db at slow_cold and fast_hot | met |
| R7 | LO held as DC never reached the quad bases | noise and stability hold the quad bases through 25 ohm halves with lo_in out, at the balanced and fully switched points; noise prints the base voltages | covered; noise met at tt (estimate); stability met at all three corners |
| R8 | trim extremes overstress or saturate | own rows hbt_vce_code0 and hbt_vce_code15; untrimmed_spread reported | met at 3.6 V, 85 C; saturation at code 15, 3.0 V, -40 C not run (crossings pending) |
| R9 | compensator without ballast clamps; resistive core's gain differs | compare: gain_delta_db and iq_delta_pct (rows compare_gain_match, compare_current_match) | both conditions met at tt; the improvement row itself is unmet (pending) |
| R10 | buffer cascode and sink saturate at 3.0 V, -40 C | convert prints the buffer Vce window at slow_cold; p1db at slow_cold | met at slow_cold; the sink's Vds is not printed by a locked bench (quad_tb prints it) |
| R11 | linearizer time constant and ring-versus-tail in the stability row | rhigh 1.2 kohm x Cb 5 pF (6 ns at tt); p1db prints each step's settling; stability fits out non-oscillating tails and judges the rest at every frequency | covered; stability met at all three corners |
| R12 | P1dB sweeps too long for CI | p1db and compare simulate 780 ns in 10 ps steps; CI's time is recorded in README.md | covered |
| C1 | IREF absent overstresses an HBT | own row hbt_vce_iref_absent (vce with iref = 0 at 3.6 V, 85 C); biasgen's GD guard | fixed; met at all three process corners |
| C2 | a starved resistive reference passes the improvement row | resbias feed 600 ohm (no more than the linearizer's 1.2 kohm rhigh), AC-coupled shunt; compare | fixed in the circuit; the reference's P1dB against feed value is not recorded yet (pending) |
| C3 | a 300 MHz high-pass hides slow rings | kaumix/stability.py (no filter, tail fit) and its unit test of a 100 MHz ring at 0.08; kicks at VBQ, VA and SENSE with TEST = 1 | fixed |
| C4 | gain and P1dB judged at code 8, not at the trimmed code | convert and p1db run kaumix.trimmed: the trim search at 27 C, then the bench at that code; code 8 reported beside (rows gain_code8, output_p1db_code8) | fixed |
