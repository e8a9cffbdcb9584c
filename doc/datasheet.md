# Kaumix datasheet (draft)

Kaumix: double-balanced downconversion mixer macro for the receive path of a UHF RFID reader, IHP SG13G2

This draft is a reference manual for the macro. `make datasheet` makes its plots and its
electrical-characteristics table from the sign-off run. A `TBD` stands where a figure will come from
the next full run.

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

Drawn core area: TBD um2 (core.area_um2, signoff/core.toml, from the final run).

![core layout](core_layout.png)

*The drawn core (build/layout/core.gds from `layout/core.py`, picture by `make layout-png`).*

## 2 Pins

The pin order of the top level `spice/kaumix.spice`:
`VCC VSS RFP RFN LOP LON IFP IFN IREF TRIM3 TRIM2 TRIM1 TRIM0 TEST SENSE`.

| pin | direction | level | function |
|---|---|---|---|
| VCC | supply | 3.0 to 3.6 V | the supply of every block |
| VSS | supply | 0 V | ground. The core's return paths meet at one substrate tie. |
| RFP, RFN | analog input | AC coupled on chip into the Gm bases. The DC level is set inside. | 900 MHz RF, differential, from 50 ohm through the off-chip L-match |
| LOP, LON | analog input | 0 dBm available from 50 ohm differential. Terminated on chip (lo_in: 50 ohm rppd, 2 pF DC blocks). | 1 GHz LO, differential |
| IFP, IFN | analog output | emitter-follower outputs, DC coupled into the load. Common-mode level: TBD. | 100 MHz IF, differential, into 400 ohm with 2 pF a side |
| IREF | analog input (current) | 20 uA driven into the pin. Pin voltage: TBD. | the bias reference. With IREF absent (0 A) the macro is off with no overstress (row hbt_vce_iref_absent). |
| TRIM3..TRIM0 | digital input, static | 0 or the 1.2 V core's logic high. They drive lv MOS gates: drive them, and keep them at or below 1.32 V. | core-current trim code, TRIM3 the MSB. Code 8 is mid-scale. The DAC's units give -16 % at code 0 and +14 % at code 15 by design. |
| TEST | digital input, static | 0 or the 1.2 V core's logic high. An internal pull-down (rhigh, about 300 kohm by design) reads an open pin as 0. | 1 routes the sense replica's current to SENSE (production trim). 0 in use. |
| SENSE | analog output (current) | into 25.0 kohm to VSS on the tester: 0.500 V at 4.0 mA of core current | I_core/200 while TEST = 1. Off while TEST = 0 or TEST is open (row test_pin_default). |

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

<!-- table: python3 -m kaumix.datasheet --table -->

`python3 -m kaumix.datasheet --table` types out the table that goes here. It reads the values.csv
that the CI run's `signoff run signoff/kaumix.toml` writes (build/signoff/kaumix/spec/values.csv). CI
run: TBD.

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

Codes found at 27 C: tt TBD, slow_cold TBD, fast_hot TBD (from the trim-temperature runs of
`make datasheet`).

## 6 Typical performance characteristics

`python3 -m kaumix.datasheet --runs build/signoff/kaumix --extra build/datasheet --out doc` makes
these plots (`make datasheet`). Each plot checks the figures that it draws against the ones that its
run printed. Each plot's title names its bench, corner and netlist, and its foot line names the run
folder.

![compression](ds_compression.png)

*Output power in the 400 ohm load and conversion gain against available RF input power, at tt,
slow_cold and fast_hot. Each corner runs at its trimmed code, and circles mark each corner's output
1 dB point. p1db bench (13 steps of 2 dB from -24 dBm, LO 0 dBm), extracted core with lo_in, ifbuf
and biasgen as schematics. Run: the CI sign-off run of TBD, build/signoff/kaumix/spec/p1db/{tt,
slow_cold,fast_hot}.*

![active against resistive bias](ds_compare.png)

*Output power against available input power for two versions of the core at tt, both at code 8: the
core with its active bias (linearizer), and the same core with a plain resistive bias (resbias).
Circles mark both 1 dB points. Each side's step powers come from compare.raw over the last IF period
of each step, and are checked against the compare post's 1 dB points. compare bench, schematic. Run:
the CI sign-off run of TBD, build/signoff/kaumix/spec/compare/tt.*

![trim code](ds_trim_code.png)

*Output P1dB and core current against TRIM code 0 to 15 at -40, 27 and 85 C. Real-number model,
from doc/records/model_code_temp.csv, which the model's record target writes. Run: TBD.*

![trimmed current against temperature](ds_trim_temp.png)

*Core current of the trimmed part against temperature, at tt, slow_cold and fast_hot. The code is
searched at 27 C and held, and the lines mark 4.0 mA and +-5 %. trim bench, schematic leaves:
`signoff sim signoff/kaumix.toml trim --corner C --at temp=-40,-10,27,55,85 --samples 0 --out
build/datasheet/trim_C` (`make datasheet`). Run: TBD.*

![IF spectrum](ds_if_spectrum.png)

*The IF output spectrum: differential, dBm in 400 ohm, at every multiple of 100 MHz from 100 MHz to
3 GHz (DC left out), over the last two 10 ns IF periods of the 60 ns run. RF 900 MHz at -30 dBm, LO
1 GHz at 0 dBm, tt, trimmed code. convert bench, extracted core with lo_in, ifbuf and biasgen as
schematics. Run: the CI sign-off run of TBD, build/signoff/kaumix/spec/convert/tt.*
