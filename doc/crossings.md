# Block benches at the crossings of the specification's ranges

Made by `make crossings` on 2026-12-24 (896 s wall, two runs at a time, one thread each): every block
bench under bench/blocks/ once at each crossing, tt beside them for reference, on one copy of the
netlists taken at the start (build/blocks/netlist, checksums at the end). In that copy the trim's sense
devices (four Nx=1 at Qgm's density over 80 ohm emitter resistors) sit in the linearizer on Qc's
emitters, and their collector line SC goes to biasgen's cascode; RL is 220 ohm, the IF cap 1.5 pF, the
linearizer's ballast 200 ohm, resbias's AC shunt 480 ohm. The table is build/crossings.md of that run,
as printed. One bench at one corner: `tools/blocksim bench/blocks/NAME_tb.sp CORNER`.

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

## Pass conditions

Each deck states its condition and the reason for it in its header; kaumix/blocks.py (PASS) judges it.

- gm_tb (gm_stage with the linearizer, small signal; resbias beside it): copy L draws 3.6 to 4.4 mA
  from the replica's nominal 500 uA (the trim spans -16% to +14% around code 8); Qgm, Qc and the sense
  devices at 0.3 to 1.5 V Vce; gm at the bases at least 11 mS, what 3 dB of conversion gain needs with
  the quad's 229 ohm of transimpedance (RL 220 ohm) and a matched 538 ohm input (the bar was 10 mS for
  RL 280 ohm). Stand-ins: VA and VSNK from ideal currents into kit replicas, biasgen's VCQ shunt
  regulator (QZ over QZD) fed 1.5 mA, biasgen's sense cascode on SC, VBQ 1.83 V and RC 2.46 V (the
  whole macro's .op at tt).
- gm_compress_tb (both copies, a 900 MHz power sweep through an L-match designed for gm_tb's
  515.9 - j105.6 ohm at tt: 13.2 nH a side, 1.02 pF across): both copies compress by 1 dB within the
  sweep, copy L's output 1 dB point above copy R's, and copy L's gain within +0.5 dB of its
  small-signal value below its 1 dB point (the compensator is to hold the gain flat; an expansion is
  distortion of its own, and a 1 dB point read from an expanded gain overstates the range).
- quad_tb (quad, lo_in, ifbuf; Gm, VBQ divider, bleed and VBUF stand-ins): at every RF step, 0.2 to
  2.8 mA a side, quad and follower Vce 0.3 to 1.5 V (a quad device's low end judged while it carries a
  quarter of its own average current, as signoff's figures do) and sink Vds above 0.3 V; at 0.2 mA the
  quad's transimpedance at least 0.75 of 2/pi x 2RL and the buffer's gain at least 0.85; 900 MHz and
  1 GHz 20 dB under the IF. The 2.8 mA step is new: it gives the output P1dB row's -3 dBm into the
  load (-3.1 dBm at tt), where the old top step of 1.9 mA gave -6.3 dBm once RL went to 220 ohm. Its
  stand-in carries the real pair's 2.6 mA average a side at that drive (gm_compress_tb copy L: 2.50 to
  2.64 mA over the crossings), a sine clipped at zero for a sliver of the cycle.
- biasgen_tb (biasgen with the core's own gm_stage and linearizer as its load, the Qgm collectors at
  1.0 V, RCM carrying the core current): code 0 at most 4.0 mA and code 15 at least, a code step 0.1 to
  5%; SENSE = I_core/200 within 2.5% with TEST = 1, under 0.1 uA with TEST = 0 and with TEST open
  (100 nA leaking in); TEST moves the core under 1%; the bleed rises 1 mA at least from 3.0 to 3.6 V;
  lv pairs under 1.32 V, hv under 3.6 V; the sense devices, Qc (VCQ's loads of 0.84, 1.0 and 1.14 mA at
  codes 0, 8, 15), QZ and QZD at 0.3 to 1.5 V Vce at the three codes and at 3.6 V, QZ still sinking
  0.1 mA at code 15; VA under 0.1 V with IREF absent. SC is fed by the linearizer's sense devices
  themselves: 1.67, 1.97 and 2.23 mA at codes 0, 8 and 15 at tt.

## Table

| block | crossing | figures | reading |
|---|---|---|---|
| gm_stage + linearizer (gm_tb) | tt | iq_l_ma 3.961, gm_l_ms 15.92, vce_qgm_l_v 0.8763, vce_qc_l_v 0.9116, vce_qs_l_v 0.615, sense_ratio_l 2.009, zin_l_re 515.9, zin_l_im -105.6 | works |
| gm_stage + linearizer (gm_tb) | slow_cold | iq_l_ma 3.938, gm_l_ms 15.24, vce_qgm_l_v 0.8054, vce_qc_l_v 0.9804, vce_qs_l_v 0.5502, sense_ratio_l 2.008, zin_l_re 529.7, zin_l_im -103.8 | works |
| gm_stage + linearizer (gm_tb) | fast_hot_3v0 | iq_l_ma 4.004, gm_l_ms 16.64, vce_qgm_l_v 0.9428, vce_qc_l_v 0.8465, vce_qs_l_v 0.668, sense_ratio_l 2.017, zin_l_re 501.7, zin_l_im -108.7 | works |
| gm_stage + linearizer (gm_tb) | pas_wcs_hbt_bcs_cold | iq_l_ma 3.993, gm_l_ms 16.35, vce_qgm_l_v 0.8314, vce_qc_l_v 0.9566, vce_qs_l_v 0.6098, sense_ratio_l 2.014, zin_l_re 526, zin_l_im -99.38 | works |
| gm_stage + linearizer (gm_tb) | pas_wcs_hbt_bcs_hot | iq_l_ma 4.015, gm_l_ms 14.84, vce_qgm_l_v 0.9268, vce_qc_l_v 0.8322, vce_qs_l_v 0.6008, sense_ratio_l 2.012, zin_l_re 573.3, zin_l_im -110.2 | works |
| gm_stage + linearizer (gm_tb) | pas_bcs_hbt_wcs_cold | iq_l_ma 3.924, gm_l_ms 17.11, vce_qgm_l_v 0.8208, vce_qc_l_v 0.9942, vce_qs_l_v 0.6271, sense_ratio_l 2.007, zin_l_re 459.5, zin_l_im -103.6 | works |
| gm_stage + linearizer (gm_tb) | pas_bcs_hbt_wcs_hot | iq_l_ma 3.887, gm_l_ms 15.55, vce_qgm_l_v 0.9152, vce_qc_l_v 0.8766, vce_qs_l_v 0.6216, sense_ratio_l 1.997, zin_l_re 499.8, zin_l_im -112.6 | works |
| gm_stage + linearizer, large signal (gm_compress_tb) | tt | ip1_lin_dbm -0.6838, i1db_lin_ma 12.67, op1db_gain_db 7.098, gmax_lin_db 1.687 | stops working: gmax_lin_db = 1.687, bar <= 0.5 (no early injection: gain within +0.5 dB below compression) |
| gm_stage + linearizer, large signal (gm_compress_tb) | slow_cold | ip1_lin_dbm -1.953, i1db_lin_ma 10.62, op1db_gain_db 5.837, gmax_lin_db 1.118 | stops working: gmax_lin_db = 1.118, bar <= 0.5 (no early injection: gain within +0.5 dB below compression) |
| gm_stage + linearizer, large signal (gm_compress_tb) | fast_hot_3v0 | ip1_lin_dbm 0.5697, i1db_lin_ma 15.1, op1db_gain_db 8.114, gmax_lin_db 2.248 | stops working: gmax_lin_db = 2.248, bar <= 0.5 (no early injection: gain within +0.5 dB below compression) |
| gm_stage + linearizer, large signal (gm_compress_tb) | pas_wcs_hbt_bcs_cold | ip1_lin_dbm -1.045, i1db_lin_ma 12.6, op1db_gain_db 7.02, gmax_lin_db 1.558 | stops working: gmax_lin_db = 1.558, bar <= 0.5 (no early injection: gain within +0.5 dB below compression) |
| gm_stage + linearizer, large signal (gm_compress_tb) | pas_wcs_hbt_bcs_hot | ip1_lin_dbm 0.03246, i1db_lin_ma 13.47, op1db_gain_db 7.331, gmax_lin_db 1.621 | stops working: gmax_lin_db = 1.621, bar <= 0.5 (no early injection: gain within +0.5 dB below compression) |
| gm_stage + linearizer, large signal (gm_compress_tb) | pas_bcs_hbt_wcs_cold | ip1_lin_dbm -1.591, i1db_lin_ma 11.59, op1db_gain_db 6.528, gmax_lin_db 1.7 | stops working: gmax_lin_db = 1.7, bar <= 0.5 (no early injection: gain within +0.5 dB below compression) |
| gm_stage + linearizer, large signal (gm_compress_tb) | pas_bcs_hbt_wcs_hot | ip1_lin_dbm -0.576, i1db_lin_ma 12.34, op1db_gain_db 7.129, gmax_lin_db 1.689 | stops working: gmax_lin_db = 1.689, bar <= 0.5 (no early injection: gain within +0.5 dB below compression) |
| quad + lo_in + ifbuf (quad_tb) | tt | rl_dc_ohm 220.3, quad_gain_ratio_02 0.8667, ztrans_ohm_02 228.7, pif_dbm_28 -3.119, quad_vce_min_v 0.4888, quad_vce_min_all_v 0.2161, quad_vce_max_v 1.331, follower_vce_min_v 0.6195, sink_vds_min_v 0.5159 | works |
| quad + lo_in + ifbuf (quad_tb) | slow_cold | rl_dc_ohm 239.7, quad_gain_ratio_02 0.8442, ztrans_ohm_02 242.8, pif_dbm_28 -2.663, quad_vce_min_v 0.4591, quad_vce_min_all_v 0.1983, quad_vce_max_v 1.346, follower_vce_min_v 0.5827, sink_vds_min_v 0.2498 | stops working: sink_vds_min_v = 0.2498, bar >= 0.3 (buffer sinks keep their Vds) |
| quad + lo_in + ifbuf (quad_tb) | fast_hot_3v0 | rl_dc_ohm 200.9, quad_gain_ratio_02 0.8813, ztrans_ohm_02 211.5, pif_dbm_28 -3.775, quad_vce_min_v 0.4784, quad_vce_min_all_v 0.194, quad_vce_max_v 1.272, follower_vce_min_v 0.3544, sink_vds_min_v 0.642 | works |
| quad + lo_in + ifbuf (quad_tb) | pas_wcs_hbt_bcs_cold | rl_dc_ohm 239.6, quad_gain_ratio_02 0.8591, ztrans_ohm_02 249.6, pif_dbm_28 -2.311, quad_vce_min_v 0.3807, quad_vce_min_all_v 0.1403, quad_vce_max_v 1.3, follower_vce_min_v 0.6232, sink_vds_min_v 0.2546 | stops working: sink_vds_min_v = 0.2546, bar >= 0.3 (buffer sinks keep their Vds) |
| quad + lo_in + ifbuf (quad_tb) | pas_wcs_hbt_bcs_hot | rl_dc_ohm 243.1, quad_gain_ratio_02 0.837, ztrans_ohm_02 243, pif_dbm_28 -2.582, quad_vce_min_v 0.3207, quad_vce_min_all_v 0.03437, quad_vce_max_v 1.224, follower_vce_min_v 0.6523, sink_vds_min_v 0.4457 | works |
| quad + lo_in + ifbuf (quad_tb) | pas_bcs_hbt_wcs_cold | rl_dc_ohm 198.4, quad_gain_ratio_02 0.8902, ztrans_ohm_02 212, pif_dbm_28 -3.831, quad_vce_min_v 0.6381, quad_vce_min_all_v 0.3767, quad_vce_max_v 1.415, follower_vce_min_v 0.4602, sink_vds_min_v 0.5331 | works |
| quad + lo_in + ifbuf (quad_tb) | pas_bcs_hbt_wcs_hot | rl_dc_ohm 201.2, quad_gain_ratio_02 0.8563, ztrans_ohm_02 204.2, pif_dbm_28 -4.222, quad_vce_min_v 0.626, quad_vce_min_all_v 0.3369, quad_vce_max_v 1.387, follower_vce_min_v 0.5752, sink_vds_min_v 0.8182 | works |
| biasgen (biasgen_tb) | tt | icore_ma_c0 3.376, icore_ma_c8 3.999, icore_ma_c15 4.54, code_step_pct 1.941, sense_ratio 201.3, vsc_c8 0.6632, vcq_c0 1.863, vcq_c8 1.836, vcq_c15 1.807, vce_qz_max 1.006, vce_qzd_max 0.8569, iqz_ma_c15 0.3165, lv_max_v 1.2, va_off 1.567e-05 | works |
| biasgen (biasgen_tb) | slow_cold | icore_ma_c0 3.274, icore_ma_c8 3.874, icore_ma_c15 4.395, code_step_pct 1.929, sense_ratio 202.3, vsc_c8 0.5338, vcq_c0 1.999, vcq_c8 1.973, vcq_c15 1.947, vce_qz_max 1.08, vce_qzd_max 0.9196, iqz_ma_c15 0.3072, lv_max_v 1.08, va_off 1.017e-07 | works |
| biasgen (biasgen_tb) | fast_hot_3v0 | icore_ma_c0 3.452, icore_ma_c8 4.092, icore_ma_c15 4.647, code_step_pct 1.946, sense_ratio 202.6, vsc_c8 0.5702, vcq_c0 1.732, vcq_c8 1.705, vcq_c15 1.675, vce_qz_max 0.9352, vce_qzd_max 0.7973, iqz_ma_c15 0.3239, lv_max_v 1.32, va_off 0.000639 | works |
| biasgen (biasgen_tb) | pas_wcs_hbt_bcs_cold | icore_ma_c0 3.329, icore_ma_c8 3.944, icore_ma_c15 4.477, code_step_pct 1.94, sense_ratio 202.7, vsc_c8 0.5851, vcq_c0 1.952, vcq_c8 1.932, vcq_c15 1.91, vce_qz_max 1.054, vce_qzd_max 0.8979, iqz_ma_c15 0.3124, lv_max_v 1.2, va_off 4.314e-07 | works |
| biasgen (biasgen_tb) | pas_wcs_hbt_bcs_hot | icore_ma_c0 3.386, icore_ma_c8 4.01, icore_ma_c15 4.551, code_step_pct 1.937, sense_ratio 200.4, vsc_c8 0.7692, vcq_c0 1.733, vcq_c8 1.705, vcq_c15 1.676, vce_qz_max 0.9357, vce_qzd_max 0.7971, iqz_ma_c15 0.3331, lv_max_v 1.2, va_off 0.0001915 | works |
| biasgen (biasgen_tb) | pas_bcs_hbt_wcs_cold | icore_ma_c0 3.385, icore_ma_c8 4.011, icore_ma_c15 4.555, code_step_pct 1.944, sense_ratio 202.5, vsc_c8 0.5558, vcq_c0 2.001, vcq_c8 1.974, vcq_c15 1.947, vce_qz_max 1.08, vce_qzd_max 0.9204, iqz_ma_c15 0.3005, lv_max_v 1.2, va_off 5.467e-07 | works |
| biasgen (biasgen_tb) | pas_bcs_hbt_wcs_hot | icore_ma_c0 3.391, icore_ma_c8 4.012, icore_ma_c15 4.551, code_step_pct 1.928, sense_ratio 199.9, vsc_c8 0.6647, vcq_c0 1.794, vcq_c8 1.759, vcq_c15 1.723, vce_qz_max 0.9697, vce_qzd_max 0.8239, iqz_ma_c15 0.3158, lv_max_v 1.2, va_off 0.0002011 | works |

## Reading

Stops (listed findings; the circuit is not changed here):

1. gm_compress_tb stops at every crossing and at tt: copy L's gain rises before it compresses, by
   1.69 dB at tt (peak at -5 dBm available), 1.12 dB at slow_cold, 2.25 dB at fast_hot_3v0, 1.56 and
   1.62 dB at pas_wcs_hbt_bcs cold and hot, 1.70 and 1.69 dB at pas_bcs_hbt_wcs cold and hot, against
   +0.5 dB. At tt the rise is +0.09 dB at -11 dBm and passes +0.5 dB near -8.5 dBm, where the pair's
   average current has risen by about a third. The output 1 dB point still stands 5.8 to 8.1 dB above
   resbias's (12.7 mA against 5.6 mA of fundamental at tt). The L-match now follows the input that
   gm_tb prints, so the drive levels are the true ones: the expansion is the circuit's. The condition
   was last met with the 330 ohm ballast (doc/failures.md); the ballast is 200 ohm now (doc/attempts.md,
   second round).
2. quad_tb stops at slow_cold and pas_wcs_hbt_bcs_cold, both at 3.0 V, -40 C with rppd at wcs: the
   buffer sinks' Vds falls to 0.250 V and 0.255 V at the 2.8 mA step (output -2.66 and -2.31 dBm),
   against 0.3 V. The follower emitters sit at 0.94 and 0.96 V DC there (1.17 V at tt), fall further as
   the Gm's average rises through RL and RCM, and swing 0.33 V a side. At the 1.9 mA step the same sinks
   keep 0.69 and 0.70 V: the stop comes with the step at the P1dB row's swing.

Margins that hold:

- gm_tb works at every crossing: 3.89 to 4.02 mA, gm 14.8 to 17.1 mS (bar 11 mS), Vce of Qgm 0.81 to
  0.94 V, Qc 0.83 to 0.99 V, sense devices 0.55 to 0.67 V; the pair carries 1.997 to 2.017 times the
  sense devices' current. Input 460 to 573 ohm real, -99 to -113 ohm imaginary (differential).
- quad_tb: the quad's conducting Vce low end is 0.321 V at pas_wcs_hbt_bcs_hot and 0.381 V at
  pas_wcs_hbt_bcs_cold (2.8 mA step), its high end 1.415 V at pas_bcs_hbt_wcs_cold; the follower's low
  end 0.354 V at fast_hot_3v0. At every crossing a quad device cut off at a Gm trough sits lower (down to
  0.034 V at pas_wcs_hbt_bcs_hot) while it carries under a quarter of its average current: not judged,
  printed as quad_vce_min_all_v.
- biasgen_tb works at every crossing: code 0 3.27 to 3.45 mA, code 15 4.40 to 4.65 mA, a code step
  1.93 to 1.95%, sense ratio 199.9 to 202.7, SENSE under 0.03 nA with TEST = 0 or open. VCQ 1.68 to
  2.00 V over the three loads and the crossings; QZ Vce 0.90 to 1.08 V, QZD 0.77 to 0.92 V, QZ sinking
  0.30 to 0.33 mA at code 15; Qc Vce 0.79 to 1.04 V. The sense devices' Vce is the smallest margin:
  0.368 V at slow_cold, code 15. SC sits one hv Vgs under VBQ: 0.66 V at code 8 at tt, 0.53 V at
  slow_cold, not near 1.0 V.

Not run here: the whole macro at the crossings (signoff's convert, p1db and vce benches run only at the
locked corners), so no specification row is judged at a crossing. The block benches' stand-ins (VBQ,
RC and the 1.5 mA VCQ source in gm_tb and gm_compress_tb; the Gm current, bleed and VBUF in quad_tb)
follow biasgen's design at typical, not biasgen itself at each crossing.

netlists (md5):
75b49322fb4a7917f70d4d9179110427  biasgen.spice
6226a3af3db2b5d718c656f0c725e08a  core.spice
5a1de1725d8b2869e34e57b73b129515  core_lvs.spice
c6ba99f2e5413c4343db8a3fb1d361bf  gm_stage.spice
fdce863208b50e711f7542f46d4734f9  ifbuf.spice
0651931b846808758b6cf7819c103ad2  linearizer.spice
d1fa546a65a376100bf49f23595dc614  lo_in.spice
0b76685c7e063834de229751168b2a77  quad.spice
a413ff48fd2c88210fbae82dbbe6b726  resbias.spice
