# Supply power and the off state

The specification's row (supply_power) is at typical. The sense devices are switched off with
TEST = 0 (MS1, MS2 in the linearizer, in their emitter returns). On the convert bench at the trimmed
code (CI run named in README.md, extracted core with the other blocks schematic, the power control
in place):

| corner | VCC | code | supply current | supply power |
|---|---|---|---|---|
| tt | 3.3 V | 8 | 15.65 mA | 51.6 mW |
| slow_cold | 3.0 V | 11 | 14.03 mA | 42.1 mW |
| fast_hot | 3.6 V | 6 | 18.97 mA | 68.3 mW |

The own rows hold the current: supply_current at most 19.5 mA at every corner, supply_current_tt at
most 16.0 mA. Before the sense switches the same bench gave 58.6 mW at tt and 76.1 mW at fast_hot
(CI run of 91e80ac). The plan aimed at 55 mW at 3.6 V; fast_hot is not brought under 60 mW, for the
reasons below.

Where the current goes at fast_hot, from one operating point of the macro in the trim rig at code 6 with
zero-volt sources in each block's supply lead (a scratch copy of the top level, schematic, TEST = 0,
before the sense switches; biasgen's lead now carries 2 mA less):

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
named in README.md, extracted core with the other blocks schematic):

| state | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|
| EN = 0, IREF driven | 0.011 uA | 0.009 uA | 0.061 uA | standby_current |
| EN = 0, IREF absent | 0.012 uA | 0.008 uA | 0.063 uA | standby_current_iref_absent |
| EN = 1, IREF absent | 0.24 uA | 0.14 uA | 0.42 uA | standby_current_iref_absent_en |

The bench also prints each VCC lead from its own device current. At tt with EN = 0, the largest are
the load header's gate pull-up MGP (7.1 nA) and the driver MI2P (5.5 nA); at fast_hot the load
header MHD leaks 21 nA. With EN = 1 and IREF absent the presence node's pull-up MPRU carries nearly
all of it (0.23 uA at tt, 0.36 uA at fast_hot). Every HBT's Vce while off is at most 0.63 V at 3.6 V,
-40 and 85 C (standby_vce).
