# Review table of the project

Each finding of the design review of the plan (R1 to R12), each case of the second review of the plan
(C1 to C4), each finding of the review of the first circuit (R13 to R20, doc/design_review.rst) and
of the third round (R21 to R30, the whole range and the power modes) and of the fourth (R31 to R38,
the power modes as landed, CI's budget and the quadrature pair), with the test or run that covers it
and its state now. Figures are from the CI signoff run named in README.md
(the core extracted, capacitance only; the other blocks schematic) unless another run is named.

| # | finding | test or run that covers it | state |
|---|---|---|---|
| R1 | gain chain counted the load twice | convert at tt, slow_cold, fast_hot (rows function_tt, conversion_gain); RL 220 ohm | met at all three corners on the extracted core |
| R2 | quad saturates under drive as the collectors fall with the average current | p1db prints the smallest quad Vce of each power step (row output_p1db); VBQ is a divider from the load node RC | met at all three corners on the extracted core |
| R3 | Gm Vce peaks above 1.5 V at 3.6 V, 85 C | vce bench (row hbt_vce), own rows hbt_vce_code0/15 and hbt_vce_iref_absent; convert prints the Vce window of every HBT class | met at all three process corners at 3.6 V, 85 C, on the schematic |
| R4 | VA one Vbe short | convert prints icore_ma; trim scores the true core current (row trimmed_current) | met: 4.04 mA at tt, code 8 |
| R5 | SENSE read a cool replica | trim bench scores the current in the quad's loads, not the sense pin, at -40, 27 and 85 C (row trimmed_current); the sense replica runs at Qgm's density | met at every process corner and temperature on the schematic |
| R6 | nothing filtered the 1.9 GHz sum | 1.5 pF IF cap on the quad collectors; convert's if_over_feedthrough_db (row function); p1db at slow_cold and fast_hot | met |
| R7 | LO held as DC never reached the quad bases | noise and stability hold the quad bases through 25 ohm halves with lo_in out, at the balanced and fully switched points; noise prints the base voltages | covered; noise met at tt (estimate); stability met at all three corners |
| R8 | trim extremes overstress or saturate | own rows hbt_vce_code0 and hbt_vce_code15; untrimmed_spread reported; biasgen_tb at codes 0 and 15 at every crossing (doc/crossings.md) | met at 3.6 V, 85 C; at code 15, 3.0 V, -40 C the smallest sense-device Vce is 0.37 V (biasgen_tb, crossings) |
| R9 | compensator without ballast clamps; resistive core's gain differs | compare: gain_delta_db and iq_delta_pct (rows compare_gain_match, compare_current_match) | both conditions met at tt, and the improvement row |
| R10 | buffer cascode and sink saturate at 3.0 V, -40 C | convert prints the buffer Vce window at slow_cold; p1db at slow_cold; quad_tb prints the sink's Vds | output_p1db met at slow_cold; quad_tb's sink Vds is 0.25 V at its 2.8 mA step at 3.0 V, -40 C, against the bench's 0.3 V and the plan's 0.4 V (listed, doc/crossings.md) |
| R11 | linearizer time constant and ring-versus-tail in the stability row | rhigh 1.18 kohm x Cb 5.06 pF (6.0 ns at tt, 9.3 ns at slow_cold); p1db prints each step's settling; stability fits out up to three non-oscillating tails and judges the rest at every frequency | covered; stability met at all three corners |
| R12 | P1dB sweeps too long for CI | p1db and compare simulate 780 ns in 20 ps steps since the time-step study (doc/timestep.md); each run's CPU time from the CI run in doc/ci_cost.md | covered; CI's 2-core budget is R31 |
| C1 | IREF absent overstresses an HBT | own row hbt_vce_iref_absent (vce with iref = 0 at 3.6 V, 85 C); biasgen's GD guard | fixed; met at all three process corners |
| C2 | a starved resistive reference passes the improvement row | tools/feed_record.py (doc/feed_record.md): the reference at 300, 569, 600 and 1200 ohm, each matched, and at 0 ohm, which cannot be (VR's 20 pF shorts the input); compare | fixed: resbias built with the best matched feed (300 ohm); the row met against it |
| C3 | a 300 MHz high-pass hides slow rings | kaumix/stability.py (no filter, tail fit) and its unit test of a 100 MHz ring at 0.08; kicks at VBQ, VA and SENSE with TEST = 1 | fixed |
| C4 | gain and P1dB judged at code 8, not at the trimmed code | convert and p1db run kaumix.trimmed: the trim search at 27 C, then the bench at that code; code 8 reported beside (rows gain_code8, output_p1db_code8) | fixed |
| R13 | both cores compress on the quad window | compare (row p1db_over_resistive); p1db's smallest quad Vce per step; doc/attempts.md | met at tt on the schematic: +2.83 dB |
| R14 | the stiff reference never compresses in its Gm at RL 280 ohm | RL 220 ohm; compare; doc/feed_record.md (reference OP1dB against its feed) | met: the reference compresses on its Gm, the active core on the quad window |
| R15 | lowering VBQ lifts the quad's overdrive peak | VBQ 0.75 V(RC), placed by runs (doc/attempts.md); rows hbt_vce, hbt_vce_code0/15, hbt_vce_iref_absent | met at every process at 3.6 V, 85 C on the extracted core |
| R16 | hot and low supply is the quad window's worst place | own row output_p1db_fast_low_supply (fast_hot at 3.0 V) | met on the extracted core |
| R17 | code 0 lifts the quad's overdrive peak | own row hbt_vce_code0 at every process | met on the extracted core |
| R18 | capacitance-only extraction cannot see return-path resistance | paths drawn as mirror images to one tie; kaumix.layout_rules in make check (each pair's difference, at most 0.5 ohm); the planted fault gm_return_detour (core.toml) | met: every difference 0.0000 ohm; the fault is caught |
| R19 | one sense replica against two mismatched core halves | own row trimmed_current_mismatch (20 fixed-seed samples at tt, schematic, as the specification judges the trim) | fixed: four sense devices on the compensators' emitters, the Gm split into Nx=1 devices; met |
| R20 | node A's time constant grows 1.46 times at slow_cold | its operating point at slow_cold: 1.67 kohm x 5.56 pF = 9.3 ns, 6.5 in a 60 ns step; p1db's per-step settling | met |
| own | the drawn core's LU.b and wide-line spacing | kaumix.layout_rules in make check, tests/test_layout_rules.py | met: farthest N+ 6.3 um from a tie, no spacing violation; with the sense switches 11.3 um, at a switch's corner (make layout-rules) |
| own | the drawn core's current and Gm balance | core.toml rows core_current, gm_balance (bench/core_dc.sp) | met at every corner |
| own | the real-number model agrees with the transistors | model bench (kaumix/model.py, doc/model.md): block runs, fits, Verilator model, and the transistors' p1db at code 8 in one folder (row model_p1db_agreement, +-1 dB, every corner) | met: -0.36, +0.11 and -0.99 dB at tt, slow_cold and fast_hot (CI run, M against E) |
| own | the model's own output P1dB holds the limit, and a circuit slip moves it | own row model_output_p1db; planted fault ifbuf_sink_dropped_zero (one sink at a tenth of its width) | met: -1.50 to -2.66 dBm; the fault takes it to -10.3 to -12.4 dBm and is caught (CI run) |
| own | the plots' foot lines named a folder of one machine and ran past the picture's right edge | tests/test_datasheet.py: a foot from a path inside the project comes out relative, one outside is refused, a long foot wraps inside the saved figure, above the axes | fixed in kaumix/datasheet.py; doc/ds_*.png keep their old foot lines until they are remade from a CI run |
| own | make sim stopped on a fresh clone (no build/netlist/core_lvs.spice) | .ci/run runs make sim on its clean clone, then make check; make sim on a fresh clone with an empty HOME | fixed: convert at tt on the extracted core, 5.87 dB |
| own | the sense devices drew 2 mA in use (architecture, "Sense path off in use") | MS1/MS2 (lv NMOS, 1.07 ohm tt, 1.46 ohm at ss, 85 C) in their emitter returns on TEST, R5/R6 shortened by 1.04 ohm; convert at tt and fast_hot (rows supply_power, conversion_gain, lv_mos_voltage, hv_mos_voltage); trim at every corner (trimmed_current, trimmed_current_mismatch); vce at fast_hot (the open switches' sense devices under RF -3 dBm); test_open; core.toml (LVS, return paths sense_re and sense_switch_source) | met: 52.0 mW at tt (58.6 before), gain 5.872 dB, lv 1.2 V, hv 3.3 V; fast_hot 68.9 mW, lv 1.32 V, hv 3.6 V; trimmed -0.32 to 1.54 %, mismatch -2.50 to 3.59 % (schematic); switch drain at most 0.57 V under drive (extracted core) |
| R21 | Vce judged only at 85 C; the followers reached 1.52 V (tt) and 1.57 V (ff) at 3.6 V, -40 C | vce at 3.6 V, -40 C at every corner's process with codes 0 and 15 (own rows hbt_vce_cold, hbt_vce_cold_code0, hbt_vce_cold_code15); IREF absent on the standby bench (hbt_vce_cold_iref_absent, hbt_vce_iref_absent); the followers' shift now one hv PMOS | met: every HBT at most 1.48 V at 3.6 V, -40 C (hbt_vce_cold 1.41 / 1.47 / 1.38 V at tt / slow_cold / fast_hot; code 0 up to 1.48 V, the quad at slow_cold), against the 1.45 V aim missed at slow_cold; IREF absent 0.54 to 0.63 V |
| R22 | the model compresses by the wrong mechanism | own row model_p1db_agreement_hot (tt, 85 C); the ceiling a tent in the collectors' level (doc/model.md) | met: -0.44 dB at tt, 85 C; corners -0.16 / +0.58 / -0.55 dB (make model-records, 144182c) |
| R23 | IREF absent was not off (30.9 mW at fast_hot) | one off state for EN = 0 and IREF absent: bias header VCCB and load header VCCG in biasgen; standby bench rows standby_current, standby_current_iref_absent, standby_current_iref_absent_en, standby_vce; planted fault header_gate_pullup_on_vccg | met: VCC current while off 0.011 uA at tt, at most 0.063 uA (EN = 0, IREF driven or absent) and 0.42 uA (EN = 1, IREF absent) at any corner; the planted fault is caught by standby_current (2.6 to 4.9 mA) |
| R24 | trim-only current in use; supply published at tt alone | the sense devices switched by TEST in the core; own rows supply_current (every corner) and supply_current_tt (convert.icc_ma) | met: 15.65 mA (51.6 mW) at tt, 18.97 mA at fast_hot, 14.03 mA at slow_cold (doc/power.md) |
| R25 | the weak tag beside the carrier | belongs to the next step (desense bench) | open |
| R26 | the IREF guard could hold the macro off for good | IREF sensed at the pin by a presence leg whose cascode gate is EN, ahead of every switch; nothing steers or shorts the pin; wake_late (IREF 10 us after a 1 us VCC ramp with EN high, row wake_iref_late); startup (VCC ramp with IREF present, row startup) | met: wake_iref_late 422 / 485 / 368 ns at tt / slow_cold / fast_hot; startup within 0.003 dB at every corner. Open: the transition while IREF leaves with EN high (signoff/pending, iref_leaving_transient) |
| R27 | live VCC strings pulled at the bottom | every string hangs from VCCB or VCCG (the buffers' cascode drains too); the standby bench prints every VCC lead from its own current (kaumix/modes.py, tests/test_modes.py) and refuses a resistor on VCC | met: the standby bench's leads sum to the VCC current within 0.03 uA; the largest while off are the load header's gate pull-up (7 nA at tt) and its leakage (21 nA at fast_hot) |
| R28 | the desense budget and the tag's spacing | belongs to the next step | open |
| R29 | wake spent recharging what the off state discharged | IREF keeps flowing in its diode while off (its node held); wake bench, rows wake_time (1 us) and the stretch wake_time_aim (200 ns at tt) | wake_time met: 345 / 414 / 289 ns at tt / slow_cold / fast_hot against 1 us; the 200 ns aim at tt missed (stretch). The toggle rows toggle_lv_mos_voltage and toggle_hv_mos_voltage are unmet at fast_hot by 9 and 17 mV (signoff/pending, doc/attempts.md) |
| R30 | supply-current aims below the saving | own rows supply_current (19.5 mA every corner) and supply_current_tt (16.0 mA) | met: supply_current at most 18.97 mA (fast_hot), supply_current_tt 15.65 mA |
| R31 | CI cannot fit its budget | runs only as long as their figures need (standby 9 runs in sequence, start-up and wake_late shortened, wake 1840 ns); the time-step study (doc/timestep.md); code-8 rows in make code8; the supply under the carrier from p1db's step; each run's CPU time in doc/ci_cost.md from the CI run | open: 2 h 34 min on 2 cores against 60 (16,752 s of CPU, half of it the wake bench; no run over 900 s); signoff/pending ci_budget; the levers left in doc/ci_cost.md |
| R32 | the pair's off state | belongs to the quadrature pair (rows iq_standby_current, iq_standby_vce) | open: the pair is not built |
| R33 | a time-step study that cannot see rings or reads peaks low | the study covers level figures only (doc/timestep.md); stability keeps 10 ps, set by its 1.4 GHz ring; tests/test_stability.py runs a tank of known Q at that frequency through the bench's settings and decay measurement | covered: the tank's decay within 1 dB of its analytic value (pytest) |
| R34 | I/Q phase in mismatch at low LO drive | belongs to the quadrature pair (row iq_phase_error_mismatch) | open: the pair is not built |
| R35 | the pair's gain recovery | belongs to the quadrature pair (rows iq_gain, iq_output_p1db, iq_noise_figure) | open: the pair is not built |
| R36 | a wake under the carrier takes the quad over 1.5 V | VBQ's divider compensated (CVBT = CVBQ x RB2/RB1); wake bench at RF -3 dBm, 3.6 V, -40 and 85 C, every process (own row toggle_vce_carrier) | met: every HBT at most 1.498 V under the carrier at 3.6 V, -40 and 85 C, every process (the quad at slow_cold, -40 C; 1.539 V in the review's run) |
| R37 | the load rail's ramp stalls on VCQ under the carrier | the ramp gated by VA (MGN3); VCQ pulled to VSS with VA while off (MXQ); own rows wake_time_carrier (each corner's own supply) and wake_time_carrier_high_supply (3.6 V, -40 and 85 C); the wake bench prints VCQ's lowest value during each wake | met at each corner's own supply (428 / 458 / 364 ns, VCQ at least 0.70 V, against ~830 ns and 0.95 V in the review's run) and at 3.6 V at tt and fast_hot (424 to 508 ns); open at slow_cold, 3.6 V: the output still moves at the end of the 660 ns wake (signoff/pending) |
| R38 | the supply judged only at small signal | own rows supply_current_carrier (19.5 mA, every corner) and supply_current_carrier_tt (16.0 mA) at a -8 dBm carrier (p1db's step); the bleed's knee at ~3.35 V; the datasheet's supply at -30, -8 and -3 dBm (doc/records/supply_drive.md) | met: -8 dBm 15.92 mA at tt (16.0), 18.86 mA at fast_hot (19.5); -3 dBm reported, 20.25 mA at fast_hot |
| own | supply rise time unstated; IF common mode outdated | datasheet section 3: VCC rise 1 us or slower (startup's ramp); .op of p1db's circuit, code 8, three corners | fixed: IF common mode 1.35 / 0.94 / 1.46 V |
