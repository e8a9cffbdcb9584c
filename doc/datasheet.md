# Kaumix datasheet

Kaumix: double-balanced downconversion mixer macro for the receive path of a UHF RFID reader, IHP SG13G2

A reference manual for the macro. `make datasheet` makes its plots and its electrical-characteristics
table from the sign-off run. Here the table's run is the CI run of 2026-12-26 (`bash .ci/run` on a
clean clone of commit e94639a, empty HOME), and each plot names its own run; that CI run's last lines
were SIGNOFF PASS core and SIGNOFF OPEN kaumix: every row is met except
those in signoff/pending, the project's own toggle_lv_mos_voltage and toggle_hv_mos_voltage at
fast_hot and wake_time_carrier_high_supply at slow_cold, 3.6 V (section 6).

## 1 What the macro is

Kaumix converts a 900 MHz RF input, as a downconverter, to a 100 MHz IF with a 1 GHz LO (high side).
It drives the reader's next stage, 400 ohm differential with 2 pF from each side to VSS, and runs
from one 3.0 to 3.6 V supply at -40 to 85 C. It is made for linearity next to the reader's own strong
carrier. The specification asks for an output 1 dB compression point of at least -3 dBm at every
corner.

The macro has four blocks:

- **core** (drawn in layout, `layout/core.py`):
  - a Gilbert cell with no tail mirror. The transconductance stage has four HBTs a side, and each
    side shares one 40 ohm emitter resistor to VSS.
  - an RF-coupled active bias (linearizer). On each side a compensating HBT, its base held by a
    cap_cmim, feeds the Gm bases through 200 ohm ballasts. It injects more bias current as the RF
    drive pulls the pair's base-emitter voltage down.
  - the switching quad, a cross-quad with 220 ohm loads a side under a 150 ohm common resistor.
- **lo_in**: the LO termination (50 ohm) and the DC blocks onto the quad bases.
- **biasgen**: the trimmed bias generator. It has a 4-bit current DAC on the external 20 uA
  reference, a replica stack, the quad's base and collector references, a supply-tracking bleed and
  the sense mirror to the SENSE pin. Its power control senses IREF at the pin and switches two
  headers from EN and IREF's presence: the bias rail VCCB and the load rail VCCG (section 6).
- **ifbuf**: emitter-follower IF buffers under hv cascodes. The cascode gates follow the follower
  bases through one hv PMOS shift fed from VCCG, and the cascode drains hang from VCCG, so the
  buffers draw only leakage while off.

Drawn core area: 46,346 um2, with 809 fF of wiring (core.area_um2 and core.wiring_fF,
signoff/core.toml, the same CI run).

![core layout](core_layout.png)

*The drawn core (build/layout/core.gds from `layout/core.py`, picture by `make layout-png`).*

## 2 Pins

The pin order of the top level `spice/kaumix.spice`:
`VCC VSS RFP RFN LOP LON IFP IFN IREF TRIM3 TRIM2 TRIM1 TRIM0 TEST SENSE EN`.

| pin | direction | level | function |
|---|---|---|---|
| VCC | supply | 3.0 to 3.6 V | the supply of every block |
| VSS | supply | 0 V | ground. The core's return paths meet at one substrate tie. |
| RFP, RFN | analog input | AC coupled on chip into the Gm bases. The DC level is set inside. | 900 MHz RF, differential, from 50 ohm through the off-chip L-match |
| LOP, LON | analog input | 0 dBm available from 50 ohm differential. Terminated on chip (lo_in: 50 ohm rppd, 2 pF DC blocks). | 1 GHz LO, differential |
| IFP, IFN | analog output | emitter-follower outputs, DC coupled into the load. Common-mode level at rest 1.35 V at tt, 0.94 V at slow_cold, 1.46 V at fast_hot (an .op of the p1db deck's circuit at code 8, extracted core, on 144182c's tree). | 100 MHz IF, differential, into 400 ohm with 2 pF a side |
| IREF | analog input (current) | 20 uA driven into the pin. Pin voltage 0.525 V at tt, 0.567 V at slow_cold, 0.485 V at fast_hot (the same .op). | the bias reference. With IREF absent (0 A) the macro is in its off state, the same as with EN = 0: both headers open (rows standby_current_iref_absent, standby_current_iref_absent_en, hbt_vce_iref_absent, hbt_vce_cold_iref_absent). The pin is sensed, never switched: a returning reference wakes the macro (row wake_iref_late). |
| TRIM3..TRIM0 | digital input, static | 0 or the 1.2 V core's logic high. They drive lv MOS gates: drive them, and keep them at or below 1.32 V. | core-current trim code, TRIM3 the MSB. Code 8 is mid-scale. The DAC's units give -16 % at code 0 and +14 % at code 15 by design. |
| TEST | digital input, static | 0 or the 1.2 V core's logic high. An internal pull-down (rhigh, about 300 kohm by design) reads an open pin as 0. | 1 routes the sense replica's current to SENSE (production trim). 0 in use. |
| SENSE | analog output (current) | into 25.0 kohm to VSS on the tester: 0.500 V at 4.0 mA of core current | I_core/200 while TEST = 1. Off while TEST = 0 or TEST is open (row test_pin_default); with TEST = 0 the sense devices themselves are switched off in the core. |
| EN | digital input, static | 0 or the 1.2 V core's logic high; gates of hv MOS only. An internal pull-down (rhigh, about 300 kohm by design) reads an open pin as 0. | 1 = on. 0 = off: the bias and load headers open, VCC draws leakage only (rows standby_current, standby_vce). Wake and start-up: rows wake_time, startup. |

## 3 Operating conditions

| condition | value |
|---|---|
| supply VCC | 3.0 to 3.6 V |
| temperature | -40 to 85 C |
| reference IREF | 20 uA into IREF |
| TRIM3..0, TEST | static CMOS levels from the reader's 1.2 V digital core (the corners take 1.08, 1.2 and 1.32 V as logic high) |
| RF source | 50 ohm differential, through the off-chip L-match (series inductor with Q = 30 a side, shunt capacitor at each pin; the benches use 13.8 nH a side and 1.84 pF a pin) and the pads |
| LO source | 0 dBm available, 50 ohm differential, 1 GHz |
| IF load | 400 ohm differential, with 2 pF from each side to VSS |
| TRIM code | the code that the production trim finds for the part (section 5) |
| VCC rise from 0 | 1 us or slower (the ramp of row startup). Much faster rises fail: the load rail follows VCC before the core current flows, and the quad passes 1.5 V collector-emitter. |

The sign-off corners:

| corner | process | VCC | temperature | passives, HBTs | TRIM/TEST logic high |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical | 1.2 V |
| slow_cold | ss | 3.0 V | -40 C | wcs | 1.08 V |
| fast_hot | ff | 3.6 V | 85 C | bcs | 1.32 V |

## 4 Electrical characteristics

| parameter | row | min | typ (tt) | max | unit | conditions | bench | netlist | limit |
|---|---|---|---|---|---|---|---|---|---|
| Whole circuit converts at typical: power gain, 900 MHz available (-30 dBm) to 100 MHz in 400 ohm | function_tt | 5.87 | 5.87 | 5.87 | dB | tt only | convert | E | >= 3 |
| Whole circuit converts at every corner: 100 MHz power in the load above the larger of the 900 MHz and 1 GHz powers there | function | 62 | 62.2 | 62.4 | dB | - | convert | E | >= 20 |
| Power conversion gain, 900 MHz available input power (-30 dBm) to 100 MHz power in the 400 ohm load, extracted core | conversion_gain | 5.47 | 5.87 | 6.13 | dB | - | convert | E | >= 3 |
| Output 1 dB compression point, 100 MHz power in the 400 ohm load, extracted core | output_p1db | -2.02 | -0.737 | -0.737 | dBm | - | p1db | E | >= -3 |
| Output P1dB of the core with its active bias minus that of the same core with a plain resistive bias, schematic | p1db_over_resistive | 3.11 | 3.11 | 3.11 | dB | tt only | compare | S | >= 2 |
| Small-signal gain of the active-bias core minus that of the resistive-bias core | compare_gain_match | 0.0256 | 0.0256 | 0.0256 | dB | tt only | compare | S | -0.5 to 0.5 |
| Quiescent core current of the active-bias core against that of the resistive-bias core | compare_current_match | 0.0153 | 0.0153 | 0.0153 | % | tt only | compare | S | -1 to 1 |
| Core current against 4.0 mA, code found on the sense pin at this process and supply at 27 C, held here | trimmed_current | -0.403 | -0.0219 to 0.267 | 1.25 | % | temp=-40/27/85 | trim | S | -5 to 5 |
| Core current against 4.0 mA at the mid-scale code 8, before trim (reported) | untrimmed_spread | -5.69 | -0.0219 to 0.267 | 4.54 | % | temp=-40/27/85 | trim | S | reported (stretch) |
| LO available power against 1 GHz power in the 400 ohm load, every one of 20 mismatch samples, extracted core | lo_if_isolation | 40.2 | 40.2 to 65.7 | 65.7 | dB | tt only; 20 mismatch samples | lo_iso | E | >= 30 |
| SSB noise figure, an estimate from .noise at the quad's balanced and fully switched bias points | noise_figure | 11.2 | 11.2 | 11.2 | dB | tt only | noise | E | <= 15 |
| Supply power with LO on, from a transient, transistors | supply_power | 47.7 | 47.7 | 47.7 | mW | tt only | convert | E | <= 66 |
| Two-tone input third-order intercept point (stretch) | iip3 | 5.87 | 5.87 | 5.87 | dBm | tt only | iip3 | E | >= -5 (stretch) |
| Largest collector-emitter voltage of any HBT, buffers and bias included, LO 0 dBm and RF -3 dBm, after start-up | hbt_vce | 1.39 | 1.39 | 1.46 | V | temp=85; vdd=3.6 | vce | E | <= 1.5 |
| After current kicks at the RF, LO and IF pins, LO held at the balanced and fully switched points, every ring falls 40 dB within 20 ns | stability | 46.2 | 46.5 to 61.3 | 62.1 | dB | - | stability | E | >= 40 |
| Output P1dB of the real-number model, its parameters from this corner's block simulations, minus the transistors' | model_p1db_agreement | -0.554 | -0.164 | 0.581 | dB | - | model | M | -1 to 1 |
| As hbt_vce, at TRIM code 0 (the reader's reset value, -16%) | hbt_vce_code0 | 1.39 | 1.4 | 1.46 | V | code=0; temp=85; vdd=3.6 | vce | E | <= 1.5 |
| As hbt_vce, at TRIM code 15 (+14%) | hbt_vce_code15 | 1.39 | 1.39 | 1.45 | V | code=15; temp=85; vdd=3.6 | vce | E | <= 1.5 |
| Largest HBT Vce with IREF absent and EN high (the reference leaves at 20 ns while on), RF -3 dBm and LO 0 dBm present, at 3.6 V, 85 C: the macro off, no overstress (the standby bench's first state, judged settled) | hbt_vce_iref_absent | 0.514 | 0.539 | 0.552 | V | temp=85; vdd=3.6 | standby | E | <= 1.5 |
| Largest voltage between any two terminals of any sg13_lv MOS over the convert run | lv_mos_voltage | 1.08 | 1.2 | 1.32 | V | - | convert | E | <= 1.32 |
| Largest voltage between any two terminals of any sg13_hv MOS over the convert run | hv_mos_voltage | 3 | 3.3 | 3.6 | V | - | convert | E | <= 3.6 |
| As output_p1db, at fast_hot's process, passives and temperature with VCC at 3.0 V | output_p1db_fast_low_supply | -1.82 | - | -1.82 | dBm | fast_hot only; vdd=3 | p1db | E | >= -3 |
| Smallest compensator Vce while it conducts (25% of its average current or more), RF -3 dBm and LO 0 dBm, at the corner's own supply and temperature: a saturating compensator stops injecting | qc_vce_under_drive | 0.766 | 0.831 | 0.894 | V | - | vce | E | >= 0.6 |
| Trimmed core current against 4.0 mA in each of 20 fixed-seed mismatch samples: the code found on the one sense replica, the current of both halves | trimmed_current_mismatch | -1.39 | -1.39 to 3.25 | 3.25 | % | tt only; 20 mismatch samples | trim | S | -5 to 5 |
| Current out of SENSE into 25.0 kohm with the TEST pin left open: the pull-down inside biasgen keeps the sense replica off | test_pin_default | 1.1e-06 | 0.000809 | 0.0523 | nA | - | test_open | E | <= 100 |
| Largest rise of the whole circuit's gain above its small-signal value below the output 1 dB point (the active bias must not expand the gain) | gain_flat_under_drive | 0 | 0.0468 | 0.286 | dB | - | p1db | E | <= 0.5 |
| Output P1dB of the real-number model at TRIM code 8, its parameters from this corner's block simulations: the model that the records use holds the specification's limit | model_output_p1db | -1.64 | -0.901 | -0.901 | dBm | - | model | M | >= -3 |
| As model_p1db_agreement, at typical transistors and 85 C | model_p1db_agreement_hot | -0.444 | -0.444 | -0.444 | dB | tt only; temp=85 | model | M | -1 to 1 |
| As hbt_vce at 3.6 V and -40 C, where the HBTs' breakdown is lowest, each corner's process and passives | hbt_vce_cold | 1.39 | 1.4 | 1.45 | V | temp=-40; vdd=3.6 | vce | E | <= 1.5 |
| As hbt_vce_cold at TRIM code 0 | hbt_vce_cold_code0 | 1.39 | 1.41 | 1.46 | V | code=0; temp=-40; vdd=3.6 | vce | E | <= 1.5 |
| As hbt_vce_cold at TRIM code 15 | hbt_vce_cold_code15 | 1.39 | 1.4 | 1.45 | V | code=15; temp=-40; vdd=3.6 | vce | E | <= 1.5 |
| As hbt_vce_iref_absent at -40 C | hbt_vce_cold_iref_absent | 0.411 | 0.412 | 0.421 | V | temp=-40; vdd=3.6 | standby | E | <= 1.5 |
| Average VCC current with EN = 0 and IREF driven, RF -3 dBm and LO 0 dBm present, from a transient (the standby bench's last state) | standby_current | 0.00884 | 0.0112 | 0.0601 | uA | - | standby | E | <= 10 |
| As standby_current with EN = 0 and IREF absent | standby_current_iref_absent | 0.0583 | 0.0611 | 0.0968 | uA | - | standby | E | <= 10 |
| As standby_current with EN = 1 and IREF absent: the same off state | standby_current_iref_absent_en | 0.502 | 0.528 | 0.605 | uA | - | standby | E | <= 10 |
| Largest HBT Vce while off (EN = 0), RF -3 dBm and LO 0 dBm present, at 3.6 V, -40 and 85 C | standby_vce | 0.424 | 0.428 to 0.466 | 0.479 | V | temp=-40/85; vdd=3.6 | standby | E | <= 1.5 |
| EN from 0 to 1 through 1 kohm with a 1 ns edge, LO 0 dBm and RF -30 dBm present: the time until the 100 MHz output stays within 0.5 dB of its settled value (the later of two wakes, after 400 ns and after 100 ns off) | wake_time | 288 | 341 | 406 | ns | - | wake | E | <= 1000 |
| As wake_time, against the 200 ns aim at typical | wake_time_aim | 341 | 341 | 341 | ns | tt only | wake | E | <= 200 (stretch) |
| EN toggled 1, 0, 1, 0, 1 while converting: the gain settled after the last wake minus that after the one before | toggle_gain | 4.58e-05 | 6.19e-05 | 0.000279 | dB | - | wake | E | -0.1 to 0.1 |
| Largest HBT Vce over the whole EN toggling run (wakes and sleep included) | toggle_vce | 1.29 | 1.29 | 1.4 | V | - | wake | E | <= 1.5 |
| Largest lv MOS terminal-pair voltage over the whole EN toggling run | toggle_lv_mos_voltage | 1.13 | 1.26 | 1.39 | V | - | wake | E | <= 1.32 |
| Largest hv MOS terminal-pair voltage over the whole EN toggling run | toggle_hv_mos_voltage | 3.02 | 3.32 | 3.62 | V | - | wake | E | <= 3.6 |
| As toggle_vce with the reader's carrier present (RF -3 dBm), at 3.6 V, -40 and 85 C, each corner's process and passives | toggle_vce_carrier | 1.4 | 1.45 to 1.46 | 1.5 | V | prf=-3; temp=-40/85; vdd=3.6 | wake | E | <= 1.5 |
| As wake_time with the reader's carrier present (RF -3 dBm), at the corner's own supply and temperature | wake_time_carrier | 364 | 428 | 458 | ns | prf=-3 | wake | E | <= 1000 |
| As wake_time_carrier at 3.6 V, -40 and 85 C (the runs of toggle_vce_carrier) | wake_time_carrier_high_supply | not measured | - | - | ns | - | wake | E | <= 1000 |
| IREF arriving 10 us after VCC (1 us ramp) and EN: the time after it arrives until the 100 MHz output stays within 0.5 dB of its settled value | wake_iref_late | 346 | 395 | 455 | ns | - | wake_late | E | <= 1000 |
| VCC from 0 to the corner's supply in 1 us with EN, IREF and TRIM present: the settled IF output (RF -30 dBm) minus that of the same macro with VCC on from the start | startup | -0.00266 | -0.00197 | -0.00186 | dB | - | startup | E | -0.2 to 0.2 |
| Largest HBT Vce over the start-up run | startup_vce | 1.29 | 1.29 | 1.4 | V | - | startup | E | <= 1.5 |
| VCC current with EN = 1 and TEST = 0, converting at the trimmed code (convert, from the transient) | supply_current | 14 | 14.5 | 17 | mA | - | convert | E | <= 19.5 |
| As supply_current at typical | supply_current_tt | 14.5 | 14.5 | 14.5 | mA | tt only | convert | E | <= 16 |
| VCC current with the reader's carrier at RF -8 dBm available (the p1db bench's -8 dBm step), EN = 1, TEST = 0, at the trimmed code: the average core current rises under drive | supply_current_carrier | 14.8 | 15.9 | 18.9 | mA | - | p1db | E | <= 19.5 |
| As supply_current_carrier at typical | supply_current_carrier_tt | 15.9 | 15.9 | 15.9 | mA | tt only | p1db | E | <= 16 |

The table is typed out by `python3 -m kaumix.datasheet --table` from the values.csv that `signoff run
signoff/kaumix.toml` wrote in the CI run of 2026-12-26 (`bash .ci/run` on a clean clone of commit
e94639a, empty HOME). wake_time_carrier_high_supply has no value at slow_cold, 3.6 V (section 6), so
signoff wrote no value for the row: at tt and fast_hot its runs gave 424 to 508 ns and 364 to 443 ns
(the wake bench's post logs of the same run). toggle_vce_carrier's maximum is 1.498 V (the quad,
slow_cold, -40 C).

How to read the table:

- Each row is one row of the sign-off configuration: the specification's rows from
  signoff/kaumix.limits.toml, then the project's own rows from signoff/kaumix.toml.
- **min** and **max** are the smallest and the largest value over every corner, swept condition and
  mismatch sample that the run judged.
- **typ** is the value at tt. Where tt holds several values (temperatures, mismatch samples), it is
  their range.
- **conditions** lists the following, where they apply: the corners of a row judged at fewer than
  all three, the swept settings (temp, vdd, code, iref) and the number of mismatch samples.
- **netlist**:
  - E: the whole macro with the core extracted from its layout (capacitance only), and lo_in,
    biasgen and ifbuf as schematics.
  - S: all schematic.
  - M: the real-number model.

  The script checks E and S against each bench's run folders.
- **limit** is the row's bar. "(stretch)" marks a bar that gates nothing, and "reported" marks a
  figure with no bar.
- convert and p1db run at the code that the production trim finds at 27 C for the process and supply
  of the corner. convert_code8 and p1db_code8 run at code 8.

## 5 Production trim

The trim sets the core current to 4.0 mA on each part with TRIM3..0:

1. Hold the part at 27 C. Supply VCC, drive 20 uA into IREF, and put 25.0 kohm from SENSE to VSS.
2. Assert TEST = 1. SENSE then sources I_core/200, so 4.0 mA reads 0.500 V.
3. Binary search, from TRIM3 down. Set the bit and keep it if V(SENSE) stays at or below 0.500 V.
   Then compare the code found with the next one up, and keep the one that reads nearer to
   0.500 V.
4. Store the code in the reader. In use, the reader holds it on TRIM3..0 with TEST = 0.

`make trim CORNER=tt TEMP=27` runs the same search in simulation (kaumix/trim.py) at one corner's
process and supply, with no mismatch sample. It prints the code, the sense voltage at it, and the
true core current at TEMP, meaning the current in the quad's loads.

The sign-off judges the current of the trimmed part at -40, 27 and 85 C (row trimmed_current). It
also judges 20 fixed-seed mismatch samples at tt (row trimmed_current_mismatch). Both run on the
schematic.

Codes found at 27 C: tt 8, slow_cold 11, fast_hot 6 (make datasheet's trim-temperature commands,
schematic, on dac9b14's tree). With the extracted core, the benches that trim first (convert and
p1db) find 8, 11 and 6 as well (7 at fast_hot's process at 3.0 V).

## 6 Power modes

| state | EN | IREF | what runs | VCC current |
|---|---|---|---|---|
| on, RF -30 dBm | 1 | 20 uA | every block | 14.46 mA at tt; 14.00 to 17.05 mA over the corners (rows supply_current_tt, supply_current) |
| on, carrier -8 dBm | 1 | 20 uA | every block | 15.92 mA at tt; 14.84 to 18.86 mA (supply_current_carrier_tt, supply_current_carrier) |
| on, carrier -3 dBm (the specified drive) | 1 | 20 uA | every block | 16.82 mA at tt; 14.65 to 20.25 mA (reported, doc/records/supply_drive.md) |
| off | 0 | driven or absent | the power control only; both headers open | 0.011 uA at tt, at most 0.097 uA at any corner (standby_current, standby_current_iref_absent) |
| off, waiting for IREF | 1 | absent | the power control and the presence node's pull-up | 0.53 uA at tt, at most 0.61 uA (standby_current_iref_absent_en) |

Supply current, min / typ / max over the three corners at the trimmed code:

| RF available | min | typ (tt) | max | source |
|---|---|---|---|---|
| -30 dBm | 14.00 mA (slow_cold) | 14.46 mA | 17.05 mA (fast_hot) | convert, CI run |
| -8 dBm | 14.84 mA (slow_cold) | 15.92 mA | 18.86 mA (fast_hot) | p1db's -8 dBm step, CI run |
| -3 dBm | 14.65 mA (slow_cold) | 16.82 mA | 20.25 mA (fast_hot) | make supply-records on ac56f81's tree (the same circuit) |

- **Off state.** EN = 0 and an absent IREF give the same state. biasgen senses IREF at the pin, by
  a leg of its own mirror whose cascode gate is EN; nothing switches, steers or shorts the pin, and
  IREF keeps flowing in its diode while off. The bias header opens VCCB (biasgen's lines) and the load
  header opens VCCG (RCM, the bleed, the buffers), and the rails and bias lines are pulled to VSS,
  VCQ too. Every HBT's Vce stays at or below 0.48 V at 3.6 V, -40 and 85 C (standby_vce). The RF and
  LO may stay on; the benches judge the off state with RF -3 dBm present.
- **Wake.** EN from 0 to 1 (through 1 kohm, 1 ns edge) with LO 0 dBm present: at RF -30 dBm the
  100 MHz output stays within 0.5 dB of its settled value after 341 ns at tt, 406 ns at slow_cold and
  288 ns at fast_hot (wake_time, at most 1 us; the 200 ns aim at tt is missed); under the reader's
  carrier (RF -3 dBm) after 428, 458 and 364 ns at each corner's own supply (wake_time_carrier), and
  424 to 508 ns at 3.6 V, -40 and 85 C at tt and fast_hot (wake_time_carrier_high_supply). At
  slow_cold, 3.6 V under the carrier the output is still moving 660 ns after EN (it rises past its
  final level and falls 0.3 dB by 600 ns at -40 C), so that row has no value there (signoff/pending).
  VCCB comes up at once; VCCG ramps once VA is up, and VBQ follows 0.75 V(RC) through the ramp, so
  with VCC up, or rising in 1 us or slower, the quad never stands under VCC with no current: under the
  carrier every HBT stays at or under 1.498 V at 3.6 V, -40 and 85 C (toggle_vce_carrier), and VCQ's
  lowest during a wake is 0.70 V.
- **IREF late.** With VCC and EN up and IREF arriving 10 us later, the output settles 395 ns after
  IREF at tt (wake_iref_late; 455 ns at slow_cold, 346 ns at fast_hot). A returning reference is
  seen at the pin, ahead of every switch, so the off state cannot hold it out.
- **Start-up.** VCC from 0 to its corner value in 1 us with EN high and IREF and TRIM present: the
  settled output is within 0.003 dB of a run with VCC on from the start (startup, +-0.2 dB). VCC
  must rise in 1 us or slower (section 3): on a much faster rise the load rail follows VCC before
  the core current flows, and the quad passes 1.5 V collector-emitter.
- **Toggling.** EN 1, 0, 1, 0, 1 while converting gives the same gain within 0.001 dB (toggle_gain)
  and HBT Vce at most 1.40 V at RF -30 dBm (toggle_vce). The largest MOS terminal voltages over that
  run are 1.26 V (lv) and 3.32 V (hv) at tt; at fast_hot, 1.39 V and 3.617 V cross the bars of 1.32
  and 3.60 V (rows toggle_lv_mos_voltage and toggle_hv_mos_voltage, unmet, in signoff/pending;
  doc/attempts.md). The lv figure is the DAC's sum node falling to -72 mV as the bias rail decays,
  under a switch whose gate TRIM holds at 1.32 V.

The wake, IREF-late, start-up and toggle figures come from the wake, wake_late and startup benches,
and the currents from the standby, convert and p1db benches, of the CI run named at the top (extracted
core, the other blocks schematic).

## 7 Typical performance characteristics

`python3 -m kaumix.datasheet --runs build/signoff/kaumix --extra build/datasheet --out doc` makes
these plots (`make datasheet`). Each plot checks the figures that it draws against the ones that its
run printed. Each plot's title names its bench, corner and netlist, and its foot line names the run
folder.

![compression](ds_compression.png)

*Output power in the 400 ohm load and conversion gain against available RF input power, at tt,
slow_cold and fast_hot. Each corner runs at its trimmed code, and circles mark each corner's output
1 dB point. p1db bench (13 steps of 2 dB from -24 dBm, LO 0 dBm), extracted core with lo_in, ifbuf
and biasgen as schematics. Run: the CI run of 2026-12-25 (`bash .ci/run` on a clean clone of commit 6e539bd, empty HOME), build/signoff/kaumix/spec/p1db/{tt,
slow_cold,fast_hot}.*

![active against resistive bias](ds_compare.png)

*Output power against available input power for two versions of the core at tt, both at code 8: the
core with its active bias (linearizer), and the same core with a plain resistive bias (resbias).
Circles mark both 1 dB points. Each side's step powers come from compare.raw over the last IF period
of each step, and are checked against the compare post's 1 dB points. compare bench, schematic. Run:
the CI run of 2026-12-25 (`bash .ci/run` on a clean clone of commit 6e539bd, empty HOME),
build/signoff/kaumix/spec/compare/tt.*

![trim code](ds_trim_code.png)

*Output P1dB and core current against TRIM code 0 to 15 at -40, 27 and 85 C. Real-number model,
from doc/records/model_code_temp.csv, which `make model-records` wrote on 2026-12-26 (its parameters
fitted to block runs of the extracted core at tt, -40, 27 and 85 C; doc/records/README.md).*

![trimmed current against temperature](ds_trim_temp.png)

*Core current of the trimmed part against temperature, at tt, slow_cold and fast_hot. The code is
searched at 27 C and held, and the lines mark 4.0 mA and +-5 %. trim bench, schematic leaves:
`signoff sim signoff/kaumix.toml trim --corner C --at temp=-40,-10,27,55,85 --samples 0 --out
build/datasheet/trim_C` (`make datasheet`). Run: make datasheet's trim commands, 2026-12-25.*

![IF spectrum](ds_if_spectrum.png)

*The IF output spectrum: differential, dBm in 400 ohm, at every multiple of 100 MHz from 100 MHz to
3 GHz (DC left out), over the last two 10 ns IF periods of the 60 ns run. RF 900 MHz at -30 dBm, LO
1 GHz at 0 dBm, tt, trimmed code. convert bench, extracted core with lo_in, ifbuf and biasgen as
schematics. Run: the CI run of 2026-12-25 (`bash .ci/run` on a clean clone of commit 6e539bd, empty HOME), build/signoff/kaumix/spec/convert/tt.*

## 8 Model

`model/` holds a real-number SystemVerilog model of the macro, run under Verilator. It takes RF and LO
in and puts the IF into the 400 ohm load. It models the conversion gain, a Rapp compression law whose
ceiling peaks at one level of the quad collectors and falls on either side of it (the followers'
headroom above, the sinks' floor below) as the active bias pulls that level down, and the core current
against TRIM code. Its parameters come from block runs at each corner; doc/model.md gives its
equations and fits.

The model's output P1dB minus the transistors' (extracted core, code 8), from `make model-records`
on the tree of commit 144182c (2026-12-26, doc/records/README.md):

| where | tt | slow_cold | fast_hot | tt, -40 C | tt, 85 C |
|---|---|---|---|---|---|
| error (dB) | -0.16 | +0.58 | -0.55 | +0.11 | -0.44 |

The limit is +-1 dB (rows model_p1db_agreement at the corners and model_p1db_agreement_hot at tt,
85 C). The model is swept in 0.25 dB steps: its knee is sharper than the transistors' curve. Past the
1 dB point the model's output falls where the transistors' stays flat, so the model is pessimistic
beyond compression.
