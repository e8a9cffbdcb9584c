# Supply power and the off state

The specification's row (supply_power) is at typical. The sense devices are switched off with
TEST = 0 (MS1, MS2 in the linearizer, in their emitter returns). On the convert bench at the trimmed
code (CI run named in README.md, extracted core with the other blocks schematic, the power control
in place):

| corner | VCC | code | supply current | supply power |
|---|---|---|---|---|
| tt | 3.3 V | 8 | 14.46 mA | 47.7 mW |
| slow_cold | 3.0 V | 11 | 14.00 mA | 42.0 mW |
| fast_hot | 3.6 V | 6 | 17.05 mA | 61.4 mW |

The own rows hold the current: supply_current at most 19.5 mA at every corner, supply_current_tt at
most 16.0 mA. With the reader's carrier present the supply rises as the drive pulls the active bias
and the bleed follows the load node:

| corner | RF -30 dBm (convert, CI) | RF -8 dBm (p1db's step, CI) | RF -3 dBm (doc/records/supply_drive.md) |
|---|---|---|---|
| tt | 14.46 mA | 15.92 mA | 16.82 mA (55.5 mW) |
| slow_cold | 14.00 mA | 14.84 mA | 14.65 mA (44.0 mW) |
| fast_hot | 17.05 mA | 18.86 mA | 20.25 mA (72.9 mW) |

supply_current_carrier holds the -8 dBm figure to 19.5 mA at every corner and supply_current_carrier_tt
to 16.0 mA at tt (0.08 mA to spare); -8 dBm is the largest carrier that the reader hears a tag beside.
At -3 dBm, the specified drive, fast_hot draws 20.25 mA, which the datasheet publishes as its maximum;
no row judges it. Before the sense switches the convert bench gave 58.6 mW at tt and 76.1 mW at
fast_hot (CI run of 91e80ac).

## The bleed

The supply-tracking bleed (biasgen: RBL1, the stack QBM/QBD, the mirror QBL1..20, the cascode MBL)
pulls current from RC only above a knee of about 3.35 V of VCC, then about 7 mA/V, the same at every
corner: RBL1 feeds a 2.65-Vbe stack against a PTAT offset (a Widlar source, QBW and QBP1..4 on RBW,
from a copy of the untrimmed reference) sunk at its foot, and what is left is mirrored x200 into RC.
The stack's fall with temperature and the offset's rise cancel as ratios of rppd, so the knee holds
within about 50 mV over process and temperature. Below the knee it draws next to nothing; at 3.6 V
it holds RC, and with it the quad's Vce. The earlier bleed, 4.6 mA at 3.6 V, was the lever for the
carrier's margin; doc/attempts.md gives it and the attempts that led here.

Where the current goes at fast_hot, from one operating point of the macro in the trim rig at code 6 with
zero-volt sources in each block's supply lead (a scratch copy of the top level, schematic, TEST = 0,
before the sense switches and the present bleed; biasgen's lead now carries 2 mA less):

| lead | current | what it feeds |
|---|---|---|
| core (RCM) | 8.64 mA | the core's 4.0 mA and the supply-tracking bleed's 4.6 mA at 3.6 V |
| ifbuf | 7.82 mA | two 3.5 mA follower sinks and their cascode keep-alives |
| biasgen | 4.67 mA | the sense devices' 2 mA, the VCQ source's 1.5 mA, the replica stack, mirrors and strings |
| in all | 21.1 mA | 76 mW at 3.6 V |

Why each stays:
- The bleed is what keeps the quad inside its Vce window at 3.6 V: hbt_vce_code0 is 1.449 V at ss,
  3.6 V, 85 C with it; less bleed lifts RC and the quad's overdrive peak with it.
- The follower sinks carry the load's 2 pF and 200 ohm a side at the output P1dB with margin (design
  failure of ifbuf in doc/failures.md); output_p1db at fast_hot at 3.0 V is the tightest P1dB row.
- The sense devices run at the Gm's density beside it, four of them, so that the trim holds within 5 %
  over 20 mismatch samples (trimmed_current_mismatch); one Nx=1 copy at an eighth of the core current
  missed by 8.6 %.
  With TEST = 0 they are now switched off in their emitter returns, which saves those 2 mA.
- The VCQ shunt regulator's source must cover both compensators at code 15 (1.14 mA) at every corner.

## The off state

EN = 0 or IREF absent opens both headers in biasgen: VCCB (biasgen's own lines) and VCCG (RCM, the
bleed's string, the buffers' shifts and cascode drains). Every string hangs from one of them, so no
string sits under VCC with its bottom pulled to VSS. What stays on VCC is the power control itself:
the presence node's pull-up (which carries current only while EN is high), two logic inverters held
a few mV off their rails, and the two headers' leakage. IREF keeps flowing in its own diode while
off, so a returning reference or a rising EN is seen at once.

VCC current while off, from a transient with RF -3 dBm and LO 0 dBm present (standby bench, CI run
named in README.md, extracted core with the other blocks schematic). The bench runs the states in
sequence, one run per condition: the macro converts for 60 ns, IREF leaves with EN high (judged at
520 ns), EN falls (670 ns), IREF returns with EN still low (820 ns); each state's current is the mean
over its last two IF periods, and a current still rising fails the run:

| state | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|
| EN = 0, IREF driven | 0.011 uA | 0.009 uA | 0.060 uA | standby_current |
| EN = 0, IREF absent | 0.061 uA | 0.058 uA | 0.097 uA | standby_current_iref_absent |
| EN = 1, IREF absent | 0.53 uA | 0.50 uA | 0.61 uA | standby_current_iref_absent_en |

The bench also prints each VCC lead from its own device current. At tt with EN = 0 and IREF driven,
the largest are the driver MI2P (6.3 nA) and the load header's gate pull-up MGP (6.2 nA); at fast_hot
the load header MHD leaks 21 nA. With EN = 1 and IREF absent, MI2P (0.26 uA at tt, still falling at
the state's end, so judged at an upper bound) and the presence node's pull-up MPRU (0.11 uA at tt,
0.21 uA at fast_hot) carry most of it. Every HBT's Vce while off is at most 0.48 V at 3.6 V, -40 and
85 C (standby_vce); over the transitions the largest HBT Vce is 1.49 V, at fast_hot, 3.6 V, 85 C
(vce_max_run_v; not a row, signoff/pending: iref_leaving_transient).
