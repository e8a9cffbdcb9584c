# Supply power at fast_hot

The specification's row (supply_power) is at typical. The sense devices are now switched off with
TEST = 0 (MS1, MS2 in the linearizer, in their emitter returns): 52.0 mW at tt against 66 mW, 68.9 mW at
fast_hot (ff, 3.6 V, 85 C), from 58.6 and 76.1 mW before the switches (`signoff sim
signoff/kaumix.toml convert --corner tt` and `--corner fast_hot`, extracted core with the other blocks
schematic; the earlier figures from the CI run named in README.md and the same command on its tree).
The plan aimed at 55 mW at 3.6 V; fast_hot is not brought under 60 mW, for the reasons below.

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
