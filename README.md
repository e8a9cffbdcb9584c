# Kaumix

Kaumix is a double-balanced downconversion mixer macro for the receive path of a UHF RFID reader on
IHP SG13G2: 900 MHz RF in, 1 GHz LO (high side), 100 MHz IF out into 400 ohm differential with 2 pF a
side, from one 3.0 to 3.6 V supply at -40 to 85 C. Its reason to exist is linearity beside the reader's
own strong carrier: an output 1 dB compression point of at least -3 dBm at every corner, from a Gilbert
cell with no tail mirror whose transconductance pair is biased by an RF-coupled active bias (a
compensating HBT per side, its base held by a cap_cmim, that injects more bias current as the RF drive
pulls the pair's base-emitter voltage down). A trimmed bias generator (4-bit current DAC on an external
20 uA reference, with a sense pin for production trim) and emitter-follower IF buffers complete it.

## Block diagram

```
            off-chip                 |                        Kaumix macro
 50R diff --L-match(Q=30)--pad--RFP--|-C--+  gm_stage: Qgm pair Nx=4, Re 40 ohm rppd to VSS (no tail)
 RFN ------------------------------- |-C--+        ^ each base fed through a 330 ohm ballast by
                                     |    linearizer: Qc Nx=5 at 0.5 mA, base node on 5 pF, 1.2k rhigh from VA
                                     |    quad: Q1..Q4 Nx=2, rhigh base feeds from VBQ, RL 280 ohm a side
                                     |          under RCM 150 ohm (node RC), 1 pF IF capacitor
 50R diff, 0 dBm ----LOP/LON---------|--> lo_in: 50 ohm rppd termination, 2 pF DC blocks --> quad bases
                               IFP/N |<-- ifbuf: Nx=8 followers under hv cascodes whose gates follow
                                     |          the follower bases; 3.5 mA hv sinks
 IREF 20uA, TRIM[3:0], TEST ---------|--> biasgen: lv DAC (42 + 1/2/4/8 units), hv mirrors, replica stack
 SENSE (25k to VSS on the tester) <--|    -> VA, VSNK, VCQ; VBQ = 0.82 V(RC); supply-tracking bleed on RC;
                                     |    IREF-absent guard; VBUF; sense replica -> SENSE when TEST = 1
 core = gm_stage + linearizer + quad (xschem/core.sch): the part that will be drawn
```

Leaf blocks are xschem schematics (`xschem/*.sch`, with symbols), netlisted by `make netlists`; the
top level is hand-written SPICE (`spice/kaumix.spice`). `xschem/biasgen.sch` is typed out by
`xschem/gen_biasgen_dac.py` from its device table (the regular DAC and the blocks around it); every
other schematic is hand-written.

## Results

From the signoff run of CI (`bash .ci/run` on a clean clone with an empty HOME, 2026-12-24;
`signoff run signoff/kaumix.toml`, figures in build/signoff/kaumix/spec/values.csv), whose last line
was **SIGNOFF OPEN**: not signed off; every failing item stands in signoff/pending. Every figure comes
from the schematics (the core is not drawn yet, so rows that the specification judges on the extracted
core are judged here on the schematic); none comes from a model. Columns are the locked corners (tt:
tt, 3.3 V, 27 C; slow_cold: ss, 3.0 V, -40 C, passives and HBTs wcs; fast_hot: ff, 3.6 V, 85 C, bcs),
except that the hbt_vce rows run each process corner at 3.6 V, 85 C, and trimmed_current and
untrimmed_spread give the range over -40, 27 and 85 C. A range under tt in lo_if_isolation spans the 20
mismatch samples. convert and p1db run at the trimmed code (6 at fast_hot, 8 at tt, 10 at slow_cold);
the *_code8 rows are the same benches at code 8. Own rows (not locked) are the last seven.

| row | figure | bar | tt | slow_cold | fast_hot | state |
|---|---|---|---|---|---|---|
| function_tt | convert.gain_db [dB] | >= 3 | 7.93 | - | - | met |
| function | convert.if_over_feedthrough_db [dB] | >= 20 | 88.6 | 78.2 | 107 | met |
| conversion_gain | convert.gain_db [dB] | >= 3 | 7.93 | 8.23 | 7.49 | met |
| output_p1db | p1db.op1db_dbm [dBm] | >= -3 | -1.8 | -1.63 | -2.44 | met |
| p1db_over_resistive | compare.op1db_gain_db [dB] | >= 2 | 0.417 | - | - | missed (pending) |
| compare_gain_match | compare.gain_delta_db [dB] | >= -0.5, <= 0.5 | -0.0279 | - | - | met |
| compare_current_match | compare.iq_delta_pct [%] | >= -1, <= 1 | -0.297 | - | - | met |
| trimmed_current | trim.icore_error_pct [%] | >= -5, <= 5 | 0.558 to 0.728 | -1.72 to 0.00217 | 0.172 to 1.02 | met |
| untrimmed_spread | trim.icore_untrimmed_error_pct [%] | reported | 0.558 to 0.728 | -5.25 to -3.61 | 4.15 to 5.03 | stretch, met |
| lo_if_isolation | lo_iso.isolation_db [dB] | >= 30 | 33.3 to 74 | - | - | met |
| noise_figure | noise.nf_ssb_est_db [dB] | <= 15 | 10.7 | - | - | met |
| supply_power | convert.pdc_mw [mW] | <= 66 | 52.7 | - | - | met |
| iip3 | iip3.iip3_dbm [dBm] | >= -5 | 2.4 | - | - | stretch, met |
| hbt_vce | vce.vce_max_v [V] | <= 1.5 | 1.38 | 1.47 | 1.46 | met |
| stability | stability.decay_db [dB] | >= 40 | 54.3 | 55.1 | 60.1 | met |
| model_p1db_agreement | model.op1db_error_db [dB] | >= -1, <= 1 | - | - | - | not measured (pending) |
| gain_code8 | convert_code8.gain_db [dB] | >= 3 | 7.93 | 8.2 | 7.55 | stretch, met |
| output_p1db_code8 | p1db_code8.op1db_dbm [dBm] | >= -3 | -1.8 | -1.65 | -2.49 | stretch, met |
| hbt_vce_code0 | vce.vce_max_v [V] | <= 1.5 | 1.38 | 1.48 | 1.46 | met |
| hbt_vce_code15 | vce.vce_max_v [V] | <= 1.5 | 1.38 | 1.46 | 1.46 | met |
| hbt_vce_iref_absent | vce.vce_max_v [V] | <= 1.5 | 1.4 | 1.41 | 1.41 | met |
| lv_mos_voltage | convert.lvmos_max_v [V] | <= 1.32 | 1.2 | 1.08 | 1.32 | met |
| hv_mos_voltage | convert.hvmos_max_v [V] | <= 3.6 | 3.3 | 3.04 | 3.6 | met |

Not met: p1db_over_resistive (+0.42 dB against +2 dB; doc/attempts.md) and model_p1db_agreement (no
model yet). Supply power at fast_hot (not a row) is 69.6 mW against the plan's 55 mW target at 3.6 V.

## Commands

Two commands, each on a fresh machine of this kind (the IHP kit under $PDK_ROOT, ngspice, xschem and
signoff are on the machine image; the Python packages are installed by the command):

- `make sim`: the main job, the whole macro (every block in transistors) converting 900 MHz at
  -30 dBm to 100 MHz at typical (the convert bench, `signoff sim signoff/kaumix.toml convert --corner tt`).
- `make check`: the tests: the unit tests of the measurement code (pytest), then `signoff run` whole
  on every configuration in signoff/, then the open items (signoff/pending). CI (`.ci/run`) runs it.

Other targets: `make netlists`, `make iip3` (the stretch two-tone row at typical), `make test` (pytest
only). One block's own bench: `tools/blocksim bench/blocks/NAME_tb.sp [tt|slow_cold|fast_hot]`.

CI's time: `make check` took 274 s (about 5 min wall for `.ci/run`) on this machine's 8 cores on
2026-12-24, against an aim of 30 minutes; signoff's spec check alone took 295 s.

## Tools the project needs

- **signoff** (`signoff help`): the project's sign-off. It runs the benches at the locked corners and
  judges every figure against `signoff/kaumix.limits.toml`, a copy of the locked limits. Its last line
  is the verdict, and only `SIGNOFF PASS` on that last line is signed off; `SIGNOFF OPEN` means that all
  that failed stands in `signoff/pending`.
- ngspice (one thread a run), xschem, the IHP SG13G2 kit (ihp-sg13g2 0.3.0), Python 3 with numpy and
  pytest.

## Layout of the repository

| path | what |
|---|---|
| xschem/ | leaf schematics and symbols: gm_stage, linearizer, resbias (comparison article only), quad, lo_in, ifbuf, biasgen; core (hierarchical) |
| spice/kaumix.spice | the top level, with estimated wire loads between blocks |
| bench/ | signoff's benches (plain ngspice decks) and their shared networks (networks.inc, macro.inc, held.inc, trim_rig.sp) |
| bench/blocks/ | each block's own bench, run by tools/blocksim |
| kaumix/ | measurement code: raw-file reader, tones over whole periods, compression, Vce windows, stability decay, noise estimate, trim search, trimmed-code runner |
| tests/ | pytest tests of kaumix/ |
| signoff/ | kaumix.toml (benches, own rows), kaumix.limits.toml (locked copy), pending (open items) |
| doc/ | review.md (review table), failures.md, design_review.rst (second review), attempts.md |

## What the benches do

- convert: RF -30 dBm and LO 0 dBm available from 50 ohm differential through the off-chip L-match (Q=30
  inductor), the kit's bondpads (with an estimated pad capacitance, as the kit's bondpad model is
  empty) and the 400 ohm + 2 pF load; 60 ns, judged over the last two IF periods. It prints gain,
  feedthrough, supply power, the core current (the quad's collector currents) and the smallest and
  largest Vce of each HBT class, and the largest lv and hv MOS terminal voltages. It runs at the code
  that the production trim search finds at 27 C for that process and supply (kaumix.trimmed);
  convert_code8 is the same at code 8.
- p1db: 13 power steps of 60 ns from -24 dBm (780 ns, 10 ps steps) in one transient, each step's output
  from its last IF period, its settling from the period before, and its smallest quad Vce; trimmed
  code, and p1db_code8 at code 8.
- compare: the core with its linearizer against the same core with resbias, each with its own biasgen,
  lo_in, ifbuf, networks and load, in one stepped transient.
- trim: the production search (kaumix/trim.py) on V(SENSE) at 27 C whatever the corner (the log's
  analysis temperature is checked and printed), then the true core current at the row's temperature.
- lo_iso: 1 GHz power in the load with RF off, in each of 20 fixed-seed mismatch samples.
- noise: an ESTIMATE of the SSB noise figure from .noise at the quad's balanced and fully switched
  points (kaumix/noise.py says how), with a lone rppd checked against 4kTR first.
- vce: RF -3 dBm, LO 0 dBm at 3.6 V, 85 C; own rows at codes 0 and 15 and with IREF absent.
- stability: current kicks at the RF pin, a quad base, the IF pin, VBQ, VA and SENSE (TEST = 1), at both
  held points; only non-oscillating tails are fitted out before the remainder is judged 20 ns on.
- iip3 (stretch): tones at 900 and 910 MHz, -25 dBm each.
