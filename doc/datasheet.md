# Kaumix datasheet

Kaumix: double-balanced downconversion mixer macro for the receive path of a UHF RFID reader, IHP SG13G2

A reference manual for the macro. `make datasheet` makes its plots and its electrical-characteristics
table from the sign-off run. Here that run is the CI run of 2026-12-24 (`bash .ci/run` on a clean clone of commit 91e80ac, empty HOME), whose last lines were SIGNOFF PASS core and
SIGNOFF PASS kaumix.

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
  reference, a replica stack, the quad's base and collector references, a supply-tracking bleed, a
  guard for an absent IREF and the sense mirror to the SENSE pin.
- **ifbuf**: emitter-follower IF buffers under hv cascodes.

Drawn core area: 41,167 um2 (core.area_um2, signoff/core.toml, the same CI run).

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
| IFP, IFN | analog output | emitter-follower outputs, DC coupled into the load. Common-mode level 1.18 V at tt (an .op of the p1db deck's circuit at code 8, extracted core, cells of the same CI run). | 100 MHz IF, differential, into 400 ohm with 2 pF a side |
| IREF | analog input (current) | 20 uA driven into the pin. Pin voltage 0.525 V at tt (the same .op). | the bias reference. With IREF absent (0 A) the macro is in its off state, the same as with EN = 0: both headers open (rows standby_current_iref_absent, standby_current_iref_absent_en, hbt_vce_iref_absent, hbt_vce_cold_iref_absent). The pin is sensed, never switched: a returning reference wakes the macro (row wake_iref_late). |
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
| Whole circuit converts at every corner: 100 MHz power in the load above the larger of the 900 MHz and 1 GHz powers there | function | 61.6 | 61.9 | 62.1 | dB | - | convert | E | >= 20 |
| Power conversion gain, 900 MHz available input power (-30 dBm) to 100 MHz power in the 400 ohm load, extracted core | conversion_gain | 5.46 | 5.87 | 6.13 | dB | - | convert | E | >= 3 |
| Output 1 dB compression point, 100 MHz power in the 400 ohm load, extracted core | output_p1db | -1.84 | -1.14 | -1.14 | dBm | - | p1db | E | >= -3 |
| Output P1dB of the core with its active bias minus that of the same core with a plain resistive bias, schematic | p1db_over_resistive | 2.83 | 2.83 | 2.83 | dB | tt only | compare | S | >= 2 |
| Small-signal gain of the active-bias core minus that of the resistive-bias core | compare_gain_match | 0.0207 | 0.0207 | 0.0207 | dB | tt only | compare | S | -0.5 to 0.5 |
| Quiescent core current of the active-bias core against that of the resistive-bias core | compare_current_match | -0.0645 | -0.0645 | -0.0645 | % | tt only | compare | S | -1 to 1 |
| Core current against 4.0 mA, code found on the sense pin at this process and supply at 27 C, held here | trimmed_current | -0.82 | -0.323 to -0.142 | 1.54 | % | temp=-40/27/85 | trim | S | -5 to 5 |
| Core current against 4.0 mA at the mid-scale code 8, before trim (reported) | untrimmed_spread | -5.36 | -0.323 to -0.142 | 3.75 | % | temp=-40/27/85 | trim | S | reported (stretch) |
| LO available power against 1 GHz power in the 400 ohm load, every one of 20 mismatch samples, extracted core | lo_if_isolation | 39.6 | 39.6 to 78.7 | 78.7 | dB | tt only; 20 mismatch samples | lo_iso | E | >= 30 |
| SSB noise figure, an estimate from .noise at the quad's balanced and fully switched bias points | noise_figure | 11.2 | 11.2 | 11.2 | dB | tt only | noise | E | <= 15 |
| Supply power with LO on, from a transient, transistors | supply_power | 58.6 | 58.6 | 58.6 | mW | tt only | convert | E | <= 66 |
| Two-tone input third-order intercept point (stretch) | iip3 | 5.92 | 5.92 | 5.92 | dBm | tt only | iip3 | E | >= -5 (stretch) |
| Largest collector-emitter voltage of any HBT, buffers and bias included, LO 0 dBm and RF -3 dBm, after start-up | hbt_vce | 1.35 | 1.35 | 1.44 | V | temp=85; vdd=3.6 | vce | E | <= 1.5 |
| After current kicks at the RF, LO and IF pins, LO held at the balanced and fully switched points, every ring falls 40 dB within 20 ns | stability | 42.3 | 44.6 to 47 | 49.3 | dB | - | stability | E | >= 40 |
| Output P1dB of the real-number model, its parameters from this corner's block simulations, minus the transistors' | model_p1db_agreement | -0.987 | -0.364 | 0.111 | dB | - | model | M | -1 to 1 |
| Conversion gain at the mid-scale code 8 (reported beside the trimmed part's) | gain_code8 | 5.5 | 5.87 | 6.11 | dB | - | convert_code8 | E | >= 3 (stretch) |
| Output P1dB at the mid-scale code 8 (reported beside the trimmed part's) | output_p1db_code8 | -1.76 | -1.14 | -1.14 | dBm | - | p1db_code8 | E | >= -3 (stretch) |
| As hbt_vce, at TRIM code 0 (the reader's reset value, -16%) | hbt_vce_code0 | 1.36 | 1.36 | 1.45 | V | code=0; temp=85; vdd=3.6 | vce | E | <= 1.5 |
| As hbt_vce, at TRIM code 15 (+14%) | hbt_vce_code15 | 1.35 | 1.35 | 1.44 | V | code=15; temp=85; vdd=3.6 | vce | E | <= 1.5 |
| As hbt_vce with IREF absent (0 A), as the port table allows: the macro off, no overstress | hbt_vce_iref_absent | 1.38 | 1.4 | 1.42 | V | iref=0; temp=85; vdd=3.6 | vce | E | <= 1.5 |
| Largest voltage between any two terminals of any sg13_lv MOS over the convert run | lv_mos_voltage | 1.08 | 1.2 | 1.32 | V | - | convert | E | <= 1.32 |
| Largest voltage between any two terminals of any sg13_hv MOS over the convert run | hv_mos_voltage | 3.03 | 3.3 | 3.6 | V | - | convert | E | <= 3.6 |
| As output_p1db, at fast_hot's process, passives and temperature with VCC at 3.0 V | output_p1db_fast_low_supply | -2.3 | - | -2.3 | dBm | fast_hot only; vdd=3 | p1db | E | >= -3 |
| Smallest compensator Vce while it conducts (25% of its average current or more), RF -3 dBm and LO 0 dBm, at the corner's own supply and temperature: a saturating compensator stops injecting | qc_vce_under_drive | 0.75 | 0.821 | 0.893 | V | - | vce | E | >= 0.6 |
| Trimmed core current against 4.0 mA in each of 20 fixed-seed mismatch samples: the code found on the one sense replica, the current of both halves | trimmed_current_mismatch | -2.23 | -2.23 to 2.97 | 2.97 | % | tt only; 20 mismatch samples | trim | S | -5 to 5 |
| Current out of SENSE into 25.0 kohm with the TEST pin left open: the pull-down inside biasgen keeps the sense replica off | test_pin_default | 1.66e-06 | 0.000885 | 0.0545 | nA | - | test_open | E | <= 100 |
| Largest rise of the whole circuit's gain above its small-signal value below the output 1 dB point (the active bias must not expand the gain) | gain_flat_under_drive | 0 | 0 | 0.119 | dB | - | p1db | E | <= 0.5 |
| Output P1dB of the real-number model at TRIM code 8, its parameters from this corner's block simulations: the model that the records use holds the specification's limit | model_output_p1db | -2.66 | -1.5 | -1.5 | dBm | - | model | M | >= -3 |

The table is typed out by `python3 -m kaumix.datasheet --table` from the values.csv that
`signoff run signoff/kaumix.toml` wrote in the CI run of 2026-12-24 (`bash .ci/run` on a clean clone of commit 91e80ac, empty HOME).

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

Codes found at 27 C: tt 8, slow_cold 11, fast_hot 6 (the trim-temperature runs of `make datasheet`,
schematic leaves, 2026-12-24).

## 6 Typical performance characteristics

`python3 -m kaumix.datasheet --runs build/signoff/kaumix --extra build/datasheet --out doc` makes
these plots (`make datasheet`). Each plot checks the figures that it draws against the ones that its
run printed. Each plot's title names its bench, corner and netlist, and its foot line names the run
folder.

![compression](ds_compression.png)

*Output power in the 400 ohm load and conversion gain against available RF input power, at tt,
slow_cold and fast_hot. Each corner runs at its trimmed code, and circles mark each corner's output
1 dB point. p1db bench (13 steps of 2 dB from -24 dBm, LO 0 dBm), extracted core with lo_in, ifbuf
and biasgen as schematics. Run: the CI run of 2026-12-24 (`bash .ci/run` on a clean clone of commit 91e80ac, empty HOME), build/signoff/kaumix/spec/p1db/{tt,
slow_cold,fast_hot}.*

![active against resistive bias](ds_compare.png)

*Output power against available input power for two versions of the core at tt, both at code 8: the
core with its active bias (linearizer), and the same core with a plain resistive bias (resbias).
Circles mark both 1 dB points. Each side's step powers come from compare.raw over the last IF period
of each step, and are checked against the compare post's 1 dB points. compare bench, schematic. Run:
the CI run of 2026-12-24 (`bash .ci/run` on a clean clone of commit 91e80ac, empty HOME),
build/signoff/kaumix/spec/compare/tt.*

![trim code](ds_trim_code.png)

*Output P1dB and core current against TRIM code 0 to 15 at -40, 27 and 85 C. Real-number model,
from doc/records/model_code_temp.csv, which `make model-records` wrote on 2026-12-24 (its parameters
fitted to block runs of the extracted core at tt, -40, 27 and 85 C; doc/records/README.md).*

![trimmed current against temperature](ds_trim_temp.png)

*Core current of the trimmed part against temperature, at tt, slow_cold and fast_hot. The code is
searched at 27 C and held, and the lines mark 4.0 mA and +-5 %. trim bench, schematic leaves:
`signoff sim signoff/kaumix.toml trim --corner C --at temp=-40,-10,27,55,85 --samples 0 --out
build/datasheet/trim_C` (`make datasheet`). Run: make datasheet on 2026-12-24.*

![IF spectrum](ds_if_spectrum.png)

*The IF output spectrum: differential, dBm in 400 ohm, at every multiple of 100 MHz from 100 MHz to
3 GHz (DC left out), over the last two 10 ns IF periods of the 60 ns run. RF 900 MHz at -30 dBm, LO
1 GHz at 0 dBm, tt, trimmed code. convert bench, extracted core with lo_in, ifbuf and biasgen as
schematics. Run: the CI run of 2026-12-24 (`bash .ci/run` on a clean clone of commit 91e80ac, empty HOME), build/signoff/kaumix/spec/convert/tt.*

## 7 Model

`model/` holds a real-number SystemVerilog model of the macro, run under Verilator. It takes RF and LO
in and puts the IF into the 400 ohm load. It models the conversion gain, a Rapp compression law whose
ceiling follows the active bias's pull on the collectors, and the core current against TRIM code.
Its parameters come from block runs at each corner; doc/model.md gives its equations and fits.

In the CI run, the model's output P1dB minus the transistors' (extracted core, code 8) is:

| corner | tt | slow_cold | fast_hot |
|---|---|---|---|
| error (dB) | -0.36 | +0.11 | -0.99 |

The row's limit is +-1 dB, so fast_hot is met with 0.01 dB to spare. Past the 1 dB point the model's
output falls where the transistors' stays flat, so the model is pessimistic beyond compression.
