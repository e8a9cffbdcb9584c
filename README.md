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
 50R diff --L-match(Q=30)--pad--RFP--|-C--+  gm_stage: Qgm 4 x Nx=1 a side, Re 40 ohm rppd to VSS (no tail)
 RFN ------------------------------- |-C--+        ^ each base fed through a 200 ohm ballast by
                                     |    linearizer: Qc Nx=5 at 0.5 mA, base node on 5 pF, 1.2k rhigh from VA;
                                     |          the trim's four sense devices on the Qc emitters -> SC,
                                     |          their emitter returns switched by TEST (lv NMOS, 1.1 ohm)
                                     |    quad: Q1..Q4 Nx=2 cross-quad, rhigh base feeds from VBQ, RL 220 ohm
                                     |          a side under RCM 150 ohm (node RC), 1.5 pF IF capacitor
 50R diff, 0 dBm ----LOP/LON---------|--> lo_in: 50 ohm rppd termination, 2 pF DC blocks --> quad bases
                               IFP/N |<-- ifbuf: Nx=8 followers under hv cascodes whose gates follow
                                     |          the follower bases (one hv PMOS shift fed from VCCG); 3.5 mA sinks
 IREF 20uA, TRIM[3:0], TEST ---------|--> biasgen: lv DAC (42 + 1/2/4/8 units), hv mirrors, replica stack
 SENSE (25k to VSS on the tester) <--|    -> VA, VSNK; VCQ shunt regulator; VBQ = 0.75 V(RC); supply-tracking
 EN (1.2 V logic, pulled down) ------|    bleed on RC; VBUF; sense mirror SC -> SENSE when TEST = 1; TEST and
                                     |    EN pull-downs. Power control: IREF's presence sensed at the pin
                                     |    (a leg cascoded by EN) -> bias header VCCB (biasgen's own lines, at
                                     |    once) and load header VCCG (RCM, bleed, buffer strings: ramped once
                                     |    VSNK and VCQ are up); off = EN low or IREF absent
 core = gm_stage + linearizer + quad (xschem/core.sch): drawn by layout/core.py
```

Leaf blocks are xschem schematics (`xschem/*.sch`, with symbols), netlisted by `make netlists`; the
top level is hand-written SPICE (`spice/kaumix.spice`). `xschem/biasgen.sch` is typed out by
`xschem/gen_biasgen_dac.py` from its device table (the regular DAC and the blocks around it); every
other schematic is hand-written. The core is drawn by one KLayout script from the kit's PCells
(`make layout`, writing build/layout/core.gds, never committed): the quad as a cross-quad with
dummies, the Gm array common-centroid with the sense devices beside it, their two switches under the
VSS bus (28 fingers of 20 um each, with latch-up ties down their sides), everything mirrored about
the axis, the return paths to one substrate tie on it. 46,346 um2 (225.2 x 205.8 um; `make layout`;
core.area_um2 in the CI run below).

![core layout](doc/core_layout.png)

## Results

From the signoff run of CI (`bash .ci/run` on a clean clone of commit e94639a with an empty HOME,
2026-12-26, on 6 of this machine's cores; figures in build/signoff/kaumix/spec/values.csv). Its last
lines were **SIGNOFF PASS core** (signoff/core.toml: DRC with no error, LVS match, extraction, the
core's own rows and its planted fault) and **SIGNOFF OPEN kaumix** (signoff/kaumix.toml: every row
below is met but the three in signoff/pending, toggle_lv_mos_voltage and toggle_hv_mos_voltage at
fast_hot and wake_time_carrier_high_supply at slow_cold, 3.6 V; all three planted faults are caught).
Only SIGNOFF PASS is signed off: kaumix is not, while the rows in
signoff/pending are open. CI's time on 2 cores was taken in a run of its own (below, and
doc/ci_cost.md).

How to read the table:
- The netlist column:
  - E: the whole circuit, with the core extracted from its layout (capacitance only) and lo_in,
    biasgen and ifbuf as schematics.
  - S: all schematic. compare and the trim are judged there, as the specification asks.
  - M: the real-number model (doc/model.md), its parameters fitted to block runs of the same cells
    as E. model_p1db_agreement is the model's output P1dB minus the transistors' (E, code 8), in
    the same bench.
- The columns are the locked corners:
  - tt: tt, 3.3 V, 27 C.
  - slow_cold: ss, 3.0 V, -40 C, passives and HBTs wcs.
  - fast_hot: ff, 3.6 V, 85 C, bcs.
- The hbt_vce rows run each process at 3.6 V, 85 C; the hbt_vce_cold rows at 3.6 V, -40 C;
  standby_vce, toggle_vce_carrier and wake_time_carrier_high_supply at 3.6 V, -40 and 85 C.
- trimmed_current and untrimmed_spread give the range over -40, 27 and 85 C.
- A range under tt in lo_if_isolation and trimmed_current_mismatch spans the 20 mismatch samples.
- convert and p1db run at the trimmed code.
- The rows after model_p1db_agreement are the project's own; those from hbt_vce_cold on are the
  whole range and the power modes (doc/power.md, doc/datasheet.md section 6); the five *_carrier rows
  judge the modes under the reader's carrier (RF -3 dBm on the wake bench, -8 dBm for the supply).

The datasheet, doc/datasheet.md, has the same figures as minimum, typical and maximum, with its plots.

| row | figure | bar | tt | slow_cold | fast_hot | netlist | state |
|---|---|---|---|---|---|---|---|
| function_tt | convert.gain_db [dB] | >= 3 | 5.87 | - | - | E | met |
| function | convert.if_over_feedthrough_db [dB] | >= 20 | 62.2 | 62.4 | 62 | E | met |
| conversion_gain | convert.gain_db [dB] | >= 3 | 5.87 | 6.13 | 5.47 | E | met |
| output_p1db | p1db.op1db_dbm [dBm] | >= -3 | -0.737 | -2.02 | -1.07 | E | met |
| p1db_over_resistive | compare.op1db_gain_db [dB] | >= 2 | 3.11 | - | - | S | met |
| compare_gain_match | compare.gain_delta_db [dB] | -0.5 to 0.5 | 0.0256 | - | - | S | met |
| compare_current_match | compare.iq_delta_pct [%] | -1 to 1 | 0.0153 | - | - | S | met |
| trimmed_current | trim.icore_error_pct [%] | -5 to 5 | -0.0219 to 0.267 | -0.403 to 1.25 | -0.33 to 0.547 | S | met |
| untrimmed_spread | trim.icore_untrimmed_error_pct [%] | reported | -0.0219 to 0.267 | -5.69 to -4.16 | 3.64 to 4.54 | S | stretch, reported |
| lo_if_isolation | lo_iso.isolation_db [dB] | >= 30 | 40.2 to 65.7 | - | - | E | met |
| noise_figure | noise.nf_ssb_est_db [dB] | <= 15 | 11.2 | - | - | E | met |
| supply_power | convert.pdc_mw [mW] | <= 66 | 47.7 | - | - | E | met |
| iip3 | iip3.iip3_dbm [dBm] | >= -5 | 5.87 | - | - | E | stretch, met |
| hbt_vce | vce.vce_max_v [V] | <= 1.5 | 1.39 | 1.46 | 1.39 | E | met |
| stability | stability.decay_db [dB] | >= 40 | 46.5 to 61.3 | 46.2 to 50.4 | 54.5 to 62.1 | E | met |
| model_p1db_agreement | model.op1db_error_db [dB] | -1 to 1 | -0.164 | 0.581 | -0.554 | M - E | met |
| hbt_vce_code0 | vce.vce_max_v [V] | <= 1.5 | 1.4 | 1.46 | 1.39 | E | met |
| hbt_vce_code15 | vce.vce_max_v [V] | <= 1.5 | 1.39 | 1.45 | 1.39 | E | met |
| hbt_vce_iref_absent | standby.vce_max_iref_absent_en_v [V] | <= 1.5 | 0.539 | 0.552 | 0.514 | E | met |
| lv_mos_voltage | convert.lvmos_max_v [V] | <= 1.32 | 1.2 | 1.08 | 1.32 | E | met |
| hv_mos_voltage | convert.hvmos_max_v [V] | <= 3.6 | 3.3 | 3 | 3.6 | E | met |
| output_p1db_fast_low_supply | p1db.op1db_dbm [dBm] | >= -3 | - | - | -1.82 | E | met |
| qc_vce_under_drive | vce.vce_min_qc_on [V] | >= 0.6 | 0.831 | 0.894 | 0.766 | E | met |
| trimmed_current_mismatch | trim.icore_error_pct [%] | -5 to 5 | -1.39 to 3.25 | - | - | S | met |
| test_pin_default | test_open.sense_open_na [nA] | <= 100 | 0.000809 | 1.1e-06 | 0.0523 | E | met |
| gain_flat_under_drive | p1db.gain_rise_db [dB] | <= 0.5 | 0.0468 | 0 | 0.286 | E | met |
| model_output_p1db | model.model_op1db_dbm [dBm] | >= -3 | -0.901 | -1.36 | -1.64 | M | met |
| model_p1db_agreement_hot | model.op1db_error_db [dB] | -1 to 1 | -0.444 (85 C) | - | - | M - E | met |
| hbt_vce_cold | vce.vce_max_v [V] | <= 1.5 | 1.4 | 1.45 | 1.39 | E | met |
| hbt_vce_cold_code0 | vce.vce_max_v [V] | <= 1.5 | 1.41 | 1.46 | 1.39 | E | met |
| hbt_vce_cold_code15 | vce.vce_max_v [V] | <= 1.5 | 1.4 | 1.45 | 1.39 | E | met |
| hbt_vce_cold_iref_absent | standby.vce_max_iref_absent_en_v [V] | <= 1.5 | 0.412 | 0.421 | 0.411 | E | met |
| standby_current | standby.standby_off_ua [uA] | <= 10 | 0.0112 | 0.00884 | 0.0601 | E | met |
| standby_current_iref_absent | standby.standby_iref_absent_ua [uA] | <= 10 | 0.0611 | 0.0583 | 0.0968 | E | met |
| standby_current_iref_absent_en | standby.standby_iref_absent_en_ua [uA] | <= 10 | 0.528 | 0.502 | 0.605 | E | met |
| standby_vce | standby.vce_max_off_v [V] | <= 1.5 | 0.428 to 0.466 | 0.428 to 0.479 | 0.424 to 0.451 | E | met |
| wake_time | wake.wake_time_ns [ns] | <= 1000 | 341 | 406 | 288 | E | met |
| wake_time_aim | wake.wake_time_ns [ns] | <= 200 | 341 | - | - | E | stretch, missed |
| toggle_gain | wake.toggle_gain_delta_db [dB] | -0.1 to 0.1 | 6.19e-05 | 0.000279 | 4.58e-05 | E | met |
| toggle_vce | wake.vce_max_v [V] | <= 1.5 | 1.29 | 1.4 | 1.31 | E | met |
| toggle_lv_mos_voltage | wake.lvmos_max_v [V] | <= 1.32 | 1.26 | 1.13 | 1.39 | E | unmet (signoff/pending) |
| toggle_hv_mos_voltage | wake.hvmos_max_v [V] | <= 3.6 | 3.32 | 3.02 | 3.62 | E | unmet (signoff/pending) |
| toggle_vce_carrier | wake.vce_max_v [V] | <= 1.5 | 1.453 to 1.455 | 1.465 to 1.498 | 1.395 to 1.422 | E | met |
| wake_time_carrier | wake.wake_time_ns [ns] | <= 1000 | 428 | 458 | 364 | E | met |
| wake_time_carrier_high_supply | wake.wake_time_ns [ns] | <= 1000 | 424 to 508 | not settled | 364 to 443 | E | no value at slow_cold (signoff/pending) |
| wake_iref_late | wake_late.wake_time_ns [ns] | <= 1000 | 395 | 455 | 346 | E | met |
| startup | startup.startup_delta_db [dB] | -0.2 to 0.2 | -0.00197 | -0.00186 | -0.00266 | E | met |
| startup_vce | startup.vce_max_v [V] | <= 1.5 | 1.29 | 1.4 | 1.31 | E | met |
| supply_current | convert.icc_ma [mA] | <= 19.5 | 14.5 | 14 | 17 | E | met |
| supply_current_tt | convert.icc_ma [mA] | <= 16 | 14.5 | - | - | E | met |
| supply_current_carrier | p1db.icc_carrier_ma [mA] | <= 19.5 | 15.9 | 14.8 | 18.9 | E | met |
| supply_current_carrier_tt | p1db.icc_carrier_ma [mA] | <= 16 | 15.9 | - | - | E | met |

Other figures: the drawn core is 46,346 um2 (core.area_um2, row at most 60,000) with 809 fF of
wiring (core.wiring_fF); its own rule check (make layout-rules) finds the farthest N+ 8.64 um from a
tie (LU.b), no wide-line spacing violation and every mirrored return-path pair equal to 0.0000 ohm.
Supply power at fast_hot (not a row) is 61.4 mW at 17.05 mA (RF -30 dBm). The reference's output
P1dB against its feed is in doc/feed_record.md (schematic), the block benches at the crossings in
doc/crossings.md, with two block-bench conditions missed and listed there. Reported outside CI
(doc/records/): at TRIM code 8, output P1dB -0.74 / -1.94 / -1.09 dBm at tt / slow_cold / fast_hot
(make code8); the supply at RF -3 dBm 16.82 / 14.65 / 20.25 mA (make supply-records; at fast_hot over
the 19.5 mA that supply_current_carrier holds at -8 dBm, where it reads 18.9 mA).

Power modes (doc/power.md, doc/datasheet.md section 6):
- Off: EN = 0 or IREF absent. IREF is sensed at the pin by a leg of its own mirror whose cascode gate
  is EN, ahead of every switch, and nothing steers or shorts the pin: it keeps flowing in its diode
  while off. A bias header (VCCB) feeds biasgen's own lines and switches at once; a load header (VCCG)
  feeds RCM, the bleed's string and the buffers' shifts and cascode drains, and ramps only once VA is
  up (MGN3's gate), so with VCC up, or rising in 1 us or slower, the quad never stands under VCC with
  no current and the core cannot stall the ramp (a much faster VCC rise drags VCCG with it). VBQ's
  divider is compensated (CVBT = CVBQ x RB2/RB1), so VBQ follows 0.75 V(RC) through the ramp, and MXQ
  pulls VCQ to VSS while off, so every wake starts as the first. The standby bench prints every VCC
  lead from its own device current and refuses a resistor on VCC.
- Under the reader's carrier (RF -3 dBm) the wake takes 428, 458 and 364 ns at tt, slow_cold and
  fast_hot at their own supply (wake_time_carrier), 424 to 508 ns at 3.6 V at tt and fast_hot, and
  every HBT stays at or under
  1.498 V at 3.6 V, -40 and 85 C (toggle_vce_carrier; the quad at slow_cold, -40 C, 2 mV under the
  bar). At slow_cold, 3.6 V the output is still moving at the end of each 660 ns wake, so
  wake_time_carrier_high_supply has no value there (signoff/pending).
- EN, last in the port order, is a static 1.2 V input to hv MOS gates, with a rhigh pull-down.
- The planted fault header_gate_pullup_on_vccg (the load header's gate pull-up MGP on VCCG, the rail
  it switches, in place of VCC, so that the header stays partly on while off) is caught by
  standby_current: 2.5 to 4.8 mA.

Notes on the model and the faults:
- The model is swept in 0.25 dB steps. Its ceiling falls on both sides of the collectors' level
  (doc/model.md). Its agreement at tt, 85 C is the own row model_p1db_agreement_hot: -0.44 dB in
  make model-records on 144182c's tree (doc/records/README.md).
- The planted fault ifbuf_sink_dropped_zero moves the model's fitted ceiling and its output P1dB falls
  to -10.1 to -12.3 dBm: model_output_p1db fails, caught.
- trim_bits_reversed (trimmed_current, -7.5 % at slow_cold, 85 C) and gm_return_detour (core) are
  caught as before.

Not done:
- The core's xschem leaves and biasgen join their nets by labels, not by wires (biasgen is typed out
  by its generator); ifbuf is drawn with wires.
- toggle_lv_mos_voltage and toggle_hv_mos_voltage at fast_hot: 1.392 V and 3.617 V against 1.32 and
  3.6 V. Both bars equal a level that the bench holds on a terminal (TRIM at 1.32 V, VCC at 3.6 V); the
  lv figure grew from 1.3292 V to 1.39 V in this step (the DAC sum node NSUM falls to -72 mV as the
  bias rail decays, under MS3's gate at TRIM3 = 1.32 V), and no fourth attempt was made. Both stand in
  signoff/pending, out of reach as written (doc/attempts.md).
- wake_time_carrier_high_supply at slow_cold, 3.6 V, -40 and 85 C: no value (above); signoff/pending.
- wake_time_aim (stretch): 341 ns at tt against the 200 ns aim; wake_time's 1 us bar is met at
  every corner.
- The transition while IREF leaves with EN high is not a row (signoff/pending: iref_leaving_transient;
  the largest HBT Vce over the transitions is 1.49 V, at fast_hot, 3.6 V, 85 C).
- CI's budget (signoff/pending: ci_budget): see below.

CI's time: `.ci/run` on a clean clone of 37ea578 on 2 cores (`taskset -c 0,1`, empty HOME) took 2 h 34
min (make sim 46 s, make check 9,201 s) against the 60-minute budget, its simulations 16,752 s of CPU,
the largest single one 756 s (under 900); that run's kaumix verdict was FAIL on the wake at slow_cold,
3.6 V, which dac9b14 put in signoff/pending without changing a simulation. The CI run of e94639a named
above took 60 min 24 s on 6 cores (make check 3,582 s), its simulations 17,193 s of CPU, the largest
786 s; the model bench's run at tt, 85 C for row model_p1db_agreement_hot is 247 s of that. Each run's
CPU time is in doc/ci_cost.md, taken as "Each run's CPU time" under Commands says, with the levers
used and those left; the 2-core budget is not met (signoff/pending: ci_budget). Other cores of the
machine ran a second CI for most of the 2-core run. d0b5ca3 changed the wake post after that run for a
wake still moving at its end; re-run on the run's 15 wake and wake_late folders it printed every row's
figure unchanged.

## Commands

Two commands, each on a fresh clone on a machine of this kind (the IHP kit under $PDK_ROOT, ngspice,
xschem, KLayout and signoff are on the machine image; the Python packages are installed by the
command). Each builds what it needs: the netlists and, for every bench that simulates the core
(all but the trim), the drawn core and its LVS netlist, from which signoff extracts it.

- `make sim`: the main job, the whole macro (every block in transistors, the core extracted from its
  layout) converting 900 MHz at -30 dBm to 100 MHz at typical (the convert bench,
  `signoff sim signoff/kaumix.toml convert --corner tt --out build/sim`), about a minute.
- `make check`: the tests: the unit tests of the measurement code (pytest), then `signoff run` whole
  on every configuration in signoff/, then the open items (signoff/pending).

CI (`.ci/run`) runs both, `make sim` and then `make check`, and fails if either fails.

Other targets:
- `make trim CORNER=slow_cold TEMP=27`: the production trim in ngspice at one corner's process and
  supply (typical by default). It binary-searches TRIM[3:0] on V(SENSE) with TEST asserted, then
  prints the code, the sense voltage at it and the true core current (kaumix/trim.py, the code that
  the trim bench runs).
- `make model-records`: the model's records, too long for CI (doc/records/): output P1dB, gain and
  core current against TRIM code at -40, 27 and 85 C, and the compression curve to +5 dBm.
- `make code8`: convert and p1db at the mid-scale TRIM code 8 at the three corners, reported beside
  the trimmed part's rows (doc/records/code8.md, written by kaumix/record.py).
- `make supply-records`: the supply at the specified drive, RF -3 dBm, at the three corners
  (doc/records/supply_drive.md); CI judges it at -30 and -8 dBm.
- Each run's CPU time: put `tools/cputime` first on PATH and name a log in KAUMIX_CPU_LOG, and every
  ngspice run appends its user and system seconds and its folder there; `python3 -m kaumix.cicost LOG`
  tables them by bench and run (doc/ci_cost.md).
- `make datasheet`: the plots and the table of doc/datasheet.md, from the sign-off run that make
  check leaves in build/signoff/kaumix, the records, and trim runs at five temperatures.

Further targets: `make netlists`, `make layout` (the drawn core), `make layout-rules` (the own LU.b,
wide-line spacing and return-path check on it, which make check runs), `make layout-png`, `make iip3`
(the stretch two-tone row at typical), `make crossings` (block benches at the crossings of the ranges,
doc/crossings.md), `make test` (pytest only). The reference's feed record: `tools/feed_record.py`
(doc/feed_record.md). One block's own bench: `tools/blocksim bench/blocks/NAME_tb.sp CORNER`.

## Tools the project needs

- **signoff** (`signoff help`): the project's sign-off. It runs the benches at the locked corners and
  judges every figure against `signoff/kaumix.limits.toml`, a copy of the locked limits. Its last line
  is the verdict, and only `SIGNOFF PASS` on that last line is signed off; `SIGNOFF OPEN` means that all
  that failed stands in `signoff/pending`.
- ngspice (one thread a run), xschem, KLayout (its Python module too), Verilator (the real-number
  model), the IHP SG13G2 kit (ihp-sg13g2 0.3.0), Python 3 with numpy, pytest and matplotlib; signoff
  runs Magic and netgen for LVS and
  extraction itself.

## Layout of the repository

| path | what |
|---|---|
| xschem/ | leaf schematics and symbols: gm_stage, linearizer, resbias (comparison article only), quad, lo_in, ifbuf, biasgen; core (hierarchical) |
| layout/core.py | the KLayout script that draws the core, its sizes typed in beside each device |
| spice/kaumix.spice | the top level, with estimated wire loads between blocks |
| model/ | the real-number SystemVerilog model, one module a file, and its compression bench kaumix_tb.sv (doc/model.md) |
| bench/ | signoff's benches (plain ngspice decks) and their shared networks (networks.inc, macro.inc, held.inc, trim_rig.sp) |
| bench/blocks/ | each block's own bench, run by tools/blocksim |
| kaumix/ | measurement code: raw-file reader, tones over whole periods, compression, Vce windows, stability decay, noise estimate, trim search, trimmed-code runner, block-bench figures, the power modes' figures (modes.py: VCC leads, wake and settling times), the own layout rule check; the model bench (model.py), its fits (fit.py) and records (records.py); the datasheet's plots and table (datasheet.py); the records outside CI (record.py) and CI's CPU table (cicost.py) |
| tools/ | cputime/ngspice (each run's CPU time, doc/ci_cost.md), blocksim (one block's bench), feed_record.py |
| tests/ | pytest tests of kaumix/ and tools/feed_record.py; tests/cases/ (small layouts the rule tests write); tests/faults/ (planted faults) |
| signoff/ | kaumix.toml (benches, own rows, the circuit fault), core.toml (the drawn core: DRC, LVS, extraction, its own rows, the layout fault), kaumix.limits.toml (locked copy), pending (open items) |
| doc/ | datasheet.md and its plots (ds_*.png), model.md, records/ (the model's records), review.md (review table), failures.md, design_review.rst, attempts.md, feed_record.md, crossings.md, power.md, timestep.md (the time-step study), ci_cost.md (CI's CPU time), core_layout.png |

## What the benches do

- convert: RF -30 dBm and LO 0 dBm available from 50 ohm differential through the off-chip L-match (Q=30
  inductor), the kit's bondpads (with an estimated pad capacitance, as the kit's bondpad model is
  empty) and the 400 ohm + 2 pF load; 60 ns, judged over the last two IF periods. It prints gain,
  feedthrough, supply power, the core current (the quad's collector currents) and the smallest and
  largest Vce of each HBT class, and the largest lv and hv MOS terminal voltages. It runs at the code
  that the production trim search finds at 27 C for that process and supply (kaumix.trimmed);
  convert_code8 is the same at code 8 and convert_carrier at RF -3 dBm (records, outside CI).
- p1db: 13 power steps of 60 ns from -24 dBm (780 ns, 20 ps steps, the run ending 1 ns later) in one
  transient, each step's output from its last IF period, its settling from the period before, its
  smallest quad Vce and its VCC current (the supply under a -8 dBm carrier is that step's); trimmed
  code, and p1db_code8 at code 8 (make code8).
- compare: the core with its linearizer against the same core with resbias, each with its own biasgen,
  lo_in, ifbuf, networks and load, in one stepped transient.
- trim: the production search (kaumix/trim.py) on V(SENSE) at 27 C whatever the corner (the log's
  analysis temperature is checked and printed), then the true core current at the row's temperature.
- lo_iso: 1 GHz power in the load with RF off, in each of 20 fixed-seed mismatch samples (10 ps steps).
- noise: an ESTIMATE of the SSB noise figure from .noise at the quad's balanced and fully switched
  points (kaumix/noise.py says how), with a lone rppd checked against 4kTR first.
- vce: RF -3 dBm, LO 0 dBm at 3.6 V, 85 C, 120 ns judged over the last two IF periods; own rows at
  -40 C and at codes 0 and 15, and the compensators' smallest Vce while they conduct at each corner's
  own supply and temperature.
- test_open: the TEST pin left open with 100 nA of leakage into it; the current out of SENSE.
- core_dc (signoff/core.toml): the drawn core's current and Gm balance at code 8.
- stability: current kicks at the RF pin, a quad base, the IF pin, VBQ, VA and SENSE (TEST = 1), at both
  held points; only non-oscillating tails (at most three real exponentials) are fitted out before the
  remainder is judged 20 ns on.
- iip3 (stretch): tones at 900 and 910 MHz, -25 dBm each.
- model: the real-number model's block runs (bench/model_rest.sp, bench/model_held.sp), its fits,
  the Verilator model swept over p1db's range in 0.25 dB steps, and the transistors' p1db at code 8
  beside it (doc/model.md).
- standby: one run per condition, with RF -3 dBm and LO 0 dBm present throughout: the macro converts
  for 60 ns, then IREF leaves with EN high (judged at 520 ns), EN falls (670 ns) and IREF returns with
  EN still low (820 ns); for each state the settled VCC current (a current still rising fails), every
  VCC lead from its own device current, and every HBT's Vce and MOS terminal voltage, and the largest
  Vce over the transitions; at the corner's own supply and at 3.6 V, -40 and 85 C.
- wake: EN through 1 kohm with 1 ns edges, off at 20 ns, on at 420 ns, off again at 1080 ns and on at
  1180 ns, the run ending at 1840 ns (10 ps steps), while converting RF -30 dBm or under the reader's
  carrier (RF -3 dBm); the time until the 100 MHz output stays within 0.5 dB of its settled value,
  the gain after each wake, VCQ's lowest value during each wake, and the largest Vce and MOS voltages
  over the run.
- wake_late: VCC ramped in 1 us with EN high, IREF arriving 10 us later (the tones on 30 ns before
  it, the step bounded at 2 ns while it waits); the time from IREF until the output has settled, in a
  run ending 650 ns after IREF.
- startup: VCC ramped from 0 in 1 us with EN, IREF and TRIM present, the run ending 200 ns after the
  ramp; the settled output against a run with VCC on from the start.
