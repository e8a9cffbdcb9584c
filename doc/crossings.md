# Block benches at the crossings of the specification's ranges

Made by `make crossings` on 2026-12-24 (10 min wall, two runs at a time, one thread each): every block
bench under bench/blocks/ once at each crossing, tt beside them for reference, on one copy of the
netlists taken at the start (checksums under the table). That copy is the working tree's schematics of
that hour, part-way through a resize of the quad load (RL 220 ohm, IF capacitor 1.5 pF), the linearizer,
resbias and biasgen: a first cut, to be run again on the final circuit. The table is build/crossings.md of
that run, as printed.

Crossings (tools/corner.sh; res stands for rppd, rhigh and cap_cmim together):

| crossing | MOS | res, cap | HBT | VCC | temp | vlogic |
|---|---|---|---|---|---|---|
| tt (reference) | tt | typ | typ | 3.3 V | 27 C | 1.2 V |
| slow_cold (the locked corner itself) | ss | wcs | wcs | 3.0 V | -40 C | 1.08 V |
| fast_hot_3v0 | ff | bcs | bcs | 3.0 V | 85 C | 1.32 V |
| pas_wcs_hbt_bcs_cold | tt | wcs | bcs | 3.0 V | -40 C | 1.2 V |
| pas_wcs_hbt_bcs_hot | tt | wcs | bcs | 3.6 V | 85 C | 1.2 V |
| pas_bcs_hbt_wcs_cold | tt | bcs | wcs | 3.0 V | -40 C | 1.2 V |
| pas_bcs_hbt_wcs_hot | tt | bcs | wcs | 3.6 V | 85 C | 1.2 V |

Each bench states its pass condition in its deck's header; kaumix/blocks.py (PASS) judges it:
- gm_tb: copy L draws 3.6 to 4.4 mA, Qgm and Qc at 0.3 to 1.5 V Vce, gm at least 10 mS.
- gm_compress_tb: both copies compress by 1 dB within the sweep, copy L's gain rises no more than
  0.5 dB before that, copy L's output 1 dB point above copy R's.
- quad_tb: at every RF step up to 1.9 mA a side, quad and follower Vce 0.3 to 1.5 V, sink Vds above
  0.3 V; at 0.2 mA, quad transimpedance at least 0.75 of 2/pi x 2RL (RL from its DC drop), buffer gain
  at least 0.85; 900 MHz and 1 GHz 20 dB under the IF.
- biasgen_tb: trim spans 4.0 mA (code 0 under, code 15 over), a code step 0.1 to 5%, SENSE ratio
  200 +-2.5% with TEST = 1 and under 0.1 uA with TEST = 0, TEST shifts the core under 1%, the bleed
  rises 1 mA at least from 3.0 to 3.6 V, lv under 1.32 V, hv under 3.6 V, replica HBTs 0.3 to 1.5 V,
  VA under 0.1 V with IREF absent.

| block | crossing | figures | reading |
|---|---|---|---|
| gm_stage + linearizer (gm_tb) | tt | iq_l_ma 3.991, gm_l_ms 15.93, vce_qgm_l_v 0.9137, vce_qc_l_v 0.9262, zin_l_re 516.4, zin_l_im -105.2 | works |
| gm_stage + linearizer (gm_tb) | slow_cold | iq_l_ma 3.958, gm_l_ms 15.24, vce_qgm_l_v 0.843, vce_qc_l_v 0.8554, zin_l_re 529.9, zin_l_im -103.5 | works |
| gm_stage + linearizer (gm_tb) | fast_hot_3v0 | iq_l_ma 4.046, gm_l_ms 16.68, vce_qgm_l_v 0.9799, vce_qc_l_v 0.9933, zin_l_re 502.2, zin_l_im -108.2 | works |
| gm_stage + linearizer (gm_tb) | pas_wcs_hbt_bcs_cold | iq_l_ma 4.017, gm_l_ms 16.35, vce_qgm_l_v 0.8689, vce_qc_l_v 0.8739, zin_l_re 526, zin_l_im -99.11 | works |
| gm_stage + linearizer (gm_tb) | pas_wcs_hbt_bcs_hot | iq_l_ma 4.051, gm_l_ms 14.86, vce_qgm_l_v 0.9637, vce_qc_l_v 0.9781, zin_l_re 573.8, zin_l_im -109.7 | works |
| gm_stage + linearizer (gm_tb) | pas_bcs_hbt_wcs_cold | iq_l_ma 3.946, gm_l_ms 17.11, vce_qgm_l_v 0.8586, vce_qc_l_v 0.8702, zin_l_re 459.7, zin_l_im -103.2 | works |
| gm_stage + linearizer (gm_tb) | pas_bcs_hbt_wcs_hot | iq_l_ma 3.925, gm_l_ms 15.58, vce_qgm_l_v 0.9524, vce_qc_l_v 0.9708, zin_l_re 501, zin_l_im -112.1 | works |
| gm_stage + linearizer, large signal (gm_compress_tb) | tt | ip1_lin_dbm -0.8028, i1db_lin_ma 12.27, op1db_gain_db 6.774, gmax_lin_db 2.27 | stops working: gmax_lin_db = 2.27, bar <= 0.5 (no early injection: gain within +0.5 dB below compression) |
| gm_stage + linearizer, large signal (gm_compress_tb) | slow_cold | ip1_lin_dbm -1.958, i1db_lin_ma 10.44, op1db_gain_db 5.656, gmax_lin_db 1.707 | stops working: gmax_lin_db = 1.707, bar <= 0.5 (no early injection: gain within +0.5 dB below compression) |
| gm_stage + linearizer, large signal (gm_compress_tb) | fast_hot_3v0 | ip1_lin_dbm 0.3137, i1db_lin_ma 14.37, op1db_gain_db 7.612, gmax_lin_db 2.945 | stops working: gmax_lin_db = 2.945, bar <= 0.5 (no early injection: gain within +0.5 dB below compression) |
| gm_stage + linearizer, large signal (gm_compress_tb) | pas_wcs_hbt_bcs_cold | ip1_lin_dbm -1.539, i1db_lin_ma 11.69, op1db_gain_db 6.325, gmax_lin_db 2.18 | stops working: gmax_lin_db = 2.18, bar <= 0.5 (no early injection: gain within +0.5 dB below compression) |
| gm_stage + linearizer, large signal (gm_compress_tb) | pas_wcs_hbt_bcs_hot | ip1_lin_dbm -0.2566, i1db_lin_ma 12.94, op1db_gain_db 6.914, gmax_lin_db 2.209 | stops working: gmax_lin_db = 2.209, bar <= 0.5 (no early injection: gain within +0.5 dB below compression) |
| gm_stage + linearizer, large signal (gm_compress_tb) | pas_bcs_hbt_wcs_cold | ip1_lin_dbm -1.5, i1db_lin_ma 11.35, op1db_gain_db 6.306, gmax_lin_db 2.339 | stops working: gmax_lin_db = 2.339, bar <= 0.5 (no early injection: gain within +0.5 dB below compression) |
| gm_stage + linearizer, large signal (gm_compress_tb) | pas_bcs_hbt_wcs_hot | ip1_lin_dbm -0.5616, i1db_lin_ma 12.12, op1db_gain_db 6.929, gmax_lin_db 2.267 | stops working: gmax_lin_db = 2.267, bar <= 0.5 (no early injection: gain within +0.5 dB below compression) |
| quad + lo_in + ifbuf (quad_tb) | tt | rl_dc_ohm 220.3, quad_gain_ratio_02 0.8666, ztrans_ohm_02 228.7, pif_dbm_19 -6.302, quad_vce_min_v 0.5575, quad_vce_max_v 1.313, follower_vce_min_v 0.6009, sink_vds_min_v 0.9593 | works |
| quad + lo_in + ifbuf (quad_tb) | slow_cold | rl_dc_ohm 239.7, quad_gain_ratio_02 0.8442, ztrans_ohm_02 242.8, pif_dbm_19 -5.785, quad_vce_min_v 0.5829, quad_vce_max_v 1.36, follower_vce_min_v 0.5581, sink_vds_min_v 0.7149 | works |
| quad + lo_in + ifbuf (quad_tb) | fast_hot_3v0 | rl_dc_ohm 200.9, quad_gain_ratio_02 0.8813, ztrans_ohm_02 211.5, pif_dbm_19 -6.977, quad_vce_min_v 0.5369, quad_vce_max_v 1.263, follower_vce_min_v 0.333, sink_vds_min_v 1.051 | works |
| quad + lo_in + ifbuf (quad_tb) | pas_wcs_hbt_bcs_cold | rl_dc_ohm 239.6, quad_gain_ratio_02 0.8591, ztrans_ohm_02 249.7, pif_dbm_19 -5.531, quad_vce_min_v 0.5483, quad_vce_max_v 1.321, follower_vce_min_v 0.6, sink_vds_min_v 0.7272 | works |
| quad + lo_in + ifbuf (quad_tb) | pas_wcs_hbt_bcs_hot | rl_dc_ohm 243.1, quad_gain_ratio_02 0.837, ztrans_ohm_02 243, pif_dbm_19 -5.773, quad_vce_min_v 0.4242, quad_vce_max_v 1.218, follower_vce_min_v 0.6402, sink_vds_min_v 0.9225 | works |
| quad + lo_in + ifbuf (quad_tb) | pas_bcs_hbt_wcs_cold | rl_dc_ohm 198.4, quad_gain_ratio_02 0.8902, ztrans_ohm_02 212.1, pif_dbm_19 -6.965, quad_vce_min_v 0.6899, quad_vce_max_v 1.401, follower_vce_min_v 0.4344, sink_vds_min_v 0.9389 | works |
| quad + lo_in + ifbuf (quad_tb) | pas_bcs_hbt_wcs_hot | rl_dc_ohm 201.3, quad_gain_ratio_02 0.8563, ztrans_ohm_02 204.2, pif_dbm_19 -7.302, quad_vce_min_v 0.5907, quad_vce_max_v 1.315, follower_vce_min_v 0.5566, sink_vds_min_v 1.223 | works |
| biasgen (biasgen_tb) | tt | icore_ma_c0 3.399, icore_ma_c8 4.03, icore_ma_c15 4.579, code_step_pct 1.952, sense_ratio 201.2, lv_max_v 1.2, va_off 1.567e-05 | works |
| biasgen (biasgen_tb) | slow_cold | icore_ma_c0 3.307, icore_ma_c8 3.916, icore_ma_c15 4.445, code_step_pct 1.938, sense_ratio 202.6, lv_max_v 1.08, va_off 1.025e-07 | works |
| biasgen (biasgen_tb) | fast_hot_3v0 | icore_ma_c0 3.461, icore_ma_c8 4.106, icore_ma_c15 4.666, code_step_pct 1.956, sense_ratio 202.3, lv_max_v 1.32, va_off 0.000639 | works |
| biasgen (biasgen_tb) | pas_wcs_hbt_bcs_cold | icore_ma_c0 3.35, icore_ma_c8 3.969, icore_ma_c15 4.508, code_step_pct 1.945, sense_ratio 203.2, lv_max_v 1.2, va_off 4.322e-07 | works |
| biasgen (biasgen_tb) | pas_wcs_hbt_bcs_hot | icore_ma_c0 3.435, icore_ma_c8 4.072, icore_ma_c15 4.626, code_step_pct 1.951, sense_ratio 200.2, lv_max_v 1.2, va_off 0.0001915 | works |
| biasgen (biasgen_tb) | pas_bcs_hbt_wcs_cold | icore_ma_c0 3.375, icore_ma_c8 4.001, icore_ma_c15 4.545, code_step_pct 1.95, sense_ratio 202.6, lv_max_v 1.2, va_off 5.475e-07 | works |
| biasgen (biasgen_tb) | pas_bcs_hbt_wcs_hot | icore_ma_c0 3.409, icore_ma_c8 4.041, icore_ma_c15 4.591, code_step_pct 1.95, sense_ratio 198.5, lv_max_v 1.2, va_off 0.0002011 | works |

## Reading

- gm_compress_tb stops at every crossing and at tt itself: copy L's gain rises before it compresses,
  by 2.27 dB at tt (peak at -5 dBm available), 1.71 dB at slow_cold, 2.95 dB at fast_hot_3v0 and
  2.18 to 2.34 dB at the passives-against-HBT crossings, against 0.5 dB. Its output 1 dB point still
  stands 5.7 to 7.6 dB over resbias's. On the circuit before this resize the same bench read 0.27 dB
  at tt (works) and 0.96 dB at fast_hot_3v0 (stops): the early injection that doc/failures.md records
  for the linearizer is back, most at fast and hot. The bench's off-chip L-match is still the one for
  the input impedance of before (762 - j151 ohm); gm_tb now reads 516 - j105 ohm at tt, so the
  drive levels of the sweep are off by the mismatch (a linear network: the gain rise is the circuit's).
- gm_tb works at every crossing: 3.93 to 4.05 mA, gm 14.9 to 17.1 mS, Vce 0.84 to 0.99 V (its VBQ and
  RC are fixed stand-ins, so the Vce figures move with the Gm emitter only).
- quad_tb works at every crossing. The smallest margins: follower Vce 0.333 V at fast_hot_3v0 (bar
  0.3 V) and quad Vce 1.401 V at pas_bcs_hbt_wcs_cold (bar 1.5 V). The output at 1.9 mA a side is
  -5.5 to -7.3 dBm with RL near 200 to 240 ohm.
- biasgen_tb works at every crossing: the trim spans 4.0 mA everywhere (3.31 to 3.46 mA at code 0,
  4.45 to 4.67 mA at code 15), code step 1.94 to 1.96%, sense ratio 198.5 to 203.2.
- Not run here: the whole macro at the crossings (signoff's convert, p1db and vce benches run only at
  the locked corners), so no specification row is judged at a crossing; the block benches' stand-ins
  (VBQ and RC in gm_tb and gm_compress_tb, VBQ and bleed in quad_tb) follow the plan, not biasgen.
