# Attempts on rows still unmet

## p1db_over_resistive (compare at tt, bar +2 dB)
Each line: what was built, the compare run (`signoff sim signoff/kaumix.toml compare --corner tt`,
schematic, code 8), active and resistive output P1dB, and the difference.

1. Plan sizes with the linearizer of doc/failures.md (Qc 500 uA, 330 ohm), RL 280 ohm, VBQ = 0.77 V(RC),
   cascode gates on VCC: -2.51 / -2.71 dBm, +0.20 dB. Gain 8.09 / 8.12 dB, Iq -0.31%.
2. ifbuf cascode gates tracking the follower bases, VBQ = 0.82 V(RC) (as built): -1.82 / -2.24 dBm,
   +0.41 dB. Gain 7.95 / 7.97 dB, Iq -0.30%.
3. As 2 with RL 220 ohm (a copy of the tree): -2.62 / -3.53 dBm, +0.91 dB; gain 6.29 dB.
4. As 2 with RL 200 ohm (a copy of the tree): -3.26 / -4.23 dBm, +0.96 dB; gain 5.56 dB.

Reading: lowering RL moves the resistive core's current limit below the voltage window, as the plan
meant, but the active core then compresses earlier too (-3.3 dBm at RL 200 ohm), so something other
than the load window and the Gm current limits it in the mixer: the Gm-only bench (gm_compress_tb) put
the active Gm's 1 dB point 6.8 dB above the resistive one's. Suspects not yet run: incomplete switching
of the quad at the Gm's current peaks with a 0 dBm LO (re of the quad against the LO swing), and the
average current rise (+126% at the active Gm's compression) dropping the collectors through RCM. Not
claimed out of reach.

Second round (each a copy of the tree whose netlists were edited, no ideal source; the same compare run):

5. RL 220 ohm, ballast 200 ohm, VBQ = 0.76 V(RC), the reference's AC shunt 600 ohm: -1.32 / -3.59 dBm,
   +2.27 dB; gain 5.05 / 5.43 dB (-0.39 dB), Iq +0.04%. The active core still stops on the quad window,
   the reference on its Gm current.
6. As 5 with the ballast at 180 ohm: -1.30 / -3.59 dBm, +2.29 dB, but gain -0.64 dB apart: stronger
   injection buys nothing once the quad window binds.
7. As 5 with RL 230 ohm: -1.18 / -3.26 dBm, +2.08 dB: a larger RL lifts the reference more.
8. As 5 with VBQ = 0.74 V(RC): -1.23 / -3.61 dBm, +2.38 dB.
9. As 5 with the L-match designed for the macro's input (13.8 nH, 1.84 pF), the IF cap at 1.5 pF and the
   reference's shunt at 480 ohm: -1.22 / -3.95 dBm, +2.73 dB; gain 5.91 / 5.89 dB (+0.02 dB), Iq +0.19%.
   Matching the gains exactly takes the reference's output P1dB down with its gain.
10. As 9 with the IF cap at 2.0 pF: -1.49 / -4.34 dBm, +2.85 dB; gain 5.42 dB.
11. As 9 with VBQ = 0.74 V(RC): -1.07 / -3.97 dBm, +2.90 dB. Quad Vce at code 0, ss, 3.6 V, 85 C,
    RF -3 dBm: 1.466 V, against 1.444 V at 0.76 V(RC).

Built: 9 with VBQ = 0.75 V(RC) (between 9 and 11, for the hbt_vce margin), with the VCQ shunt regulator
(doc/failures.md). Its figures are in README.md.

## toggle_lv_mos_voltage and toggle_hv_mos_voltage at fast_hot (bars 1.32 V and 3.6 V)
The wake bench (`signoff sim signoff/kaumix.toml wake --corner fast_hot`, extracted core, the other
blocks schematic): EN 1, 0, 1, 0, 1 while converting, at 3.6 V, 85 C, with TRIM and TEST driven at
vlogic = 1.32 V through 1 kohm. Each line: what was built, the largest lv and hv MOS terminal pair
over the run, and where (the post's own line naming the device).

1. As in 68959d9: 1.3292 V at biasgen MS3 drain-gate (the DAC sum node NSUM at -9 mV at 207 ns,
   while the bias rail VCCB decays; TRIM3 at 1.3200 V) and 3.6220 V at ifbuf M2 drain-source (CFN at
   -22 mV in the off state, the cascode's drain on VCC). TRIM3 itself reached 1.3226 V at 427 ns, as
   the DAC switch's channel rose with NSUM on the wake.
2. The cascodes' drains on VCCG (doc/failures.md; kept): 1.3292 V, the same place; 3.6169 V at
   biasgen MPRC drain-bulk (PRX kicked 17 mV over VCC by EN's 1 ns edge through MPRC's gate-drain
   capacitance while the 1u/8u pull-up holds PRX). Elsewhere on the same run: VCCG at -13 mV at
   476 ns (the load header's Miller cap as OFFG starts to fall), OFFG at 3.605 V at 425 ns.
3. As 2, on a copy of the tree, with the presence node's cap CPR 18u x 18u (from 6u x 6u) and the
   load rail's off-state pull MXL 50u/0.5u (from 10u): 1.3292 V, the same place; 3.6031 V at biasgen
   MGN3 drain-bulk (OFFG 3 mV over VCC at 464 ns, as ONH's edge reaches it through MGP); PRX 3.6016 V,
   VCCG -2.7 mV. Wake 313 ns against 274 ns (MXL fights the header while OFFG ramps), so not kept.

Reading: at fast_hot both bars equal a level that the bench itself holds on a terminal: TRIM and TEST
sit at vlogic = 1.32 V on lv gates whose bulk is VSS, and VCC at 3.6 V is one terminal of every
header and logic device whose other terminal is at VSS while off. The locked rows lv_mos_voltage and
hv_mos_voltage are met there at exactly 1.32 and 3.60 V with no margin. Any transition then couples
some charge onto a node that a MOS holds at a rail, and the pair crosses the bar by that much: each
mend above only moves the largest crossing to the next node (22, 17, 3 mV over VCC). The lv crossing
is bounded below by the TRIM pin's own rise as the DAC switch's channel follows NSUM on the wake
(2.6 mV through the bench's 1 kohm), whatever NSUM does while off. Out of reach at fast_hot as the
bars are written; the rows stay printed as unmet with their best figures (1.3292 V, 3.6169 V as kept;
3.6031 V on attempt 3).
Each attempt's record is a file of its own, doc/attempts/toggle_mos_1.md to _3.md, which both rows name
as out_of_reach in signoff/kaumix.toml, so that they stay printed as unmet and may stand at a release.


## supply_current_carrier and supply_current_carrier_tt (convert at RF -8 dBm, bars 19.5 and 16.0 mA)
The convert deck at the trimmed code with RF -8 dBm available (bench convert_carrier; `signoff sim
signoff/kaumix.toml convert_carrier --corner C`, extracted core, the other blocks schematic). What-if
lines are copies of a run folder with biasgen's bleed lines replaced (build/, never committed). The
rows that bind the bleed from the other side are the vce rows at 3.6 V and RF -3 dBm (quad Vce at
code 0 at ss, 85 C and -40 C).

0. As in 328127e (bleed I = 200 x ((VCCG - V(NX)) / 17 kohm - 135 uA), its offset a copy of IREF):
   17.01 mA at tt (code 8), 20.67 mA at fast_hot (code 6); at -3 dBm 17.31 and 21.03 mA. The bleed
   at 3.6 V is 1.2 mA at ss, -40 C, 2.6 mA at tt, -40 C and 4.3 mA at fast_hot, and 1.28 mA at tt,
   3.3 V: its knee is IREF x RBL1, so it moves with the rppd corner (+-10 %, +-0.23 V of VCC) and the
   hv NMOS threshold, and the corner that needs the least (fast_hot: quad 1.28 V at -3 dBm) gets the
   most. At tt, 3.3 V, -8 dBm even no bleed at all leaves 15.91 mA: the row needs the bleed at 3.3 V
   gone, not trimmed.
1. The string referenced to RC (RBL1 from RC, 11.1 kohm, so that tt at -30 dBm keeps 1.26 mA), a
   bleed that backs off as the core current rises: 16.43 mA at tt (bleed 0.59 mA), 18.88 mA at
   fast_hot; quad 1.519 V at ss, 3.6 V, -40 C, code 0, RF -3 dBm (bleed 0.07 mA). Not kept: the vce
   rows rely on RC falling under the drive, which is what the back-off undoes, and the loop gain that
   tt needs (all of 1.26 mA gone by -8 dBm) takes the bleed off at -3 dBm too.
2. A knee set by the circuit's own references, the same at every corner: the string from VCCG into
   a stack of two HBT Vbe (the mirror input an HBT, x200 into 20 x Nx=10 under an hv cascode), a ptat
   Widlar offset (dVbe / 560 ohm) on a copy of the untrimmed reference: 15.91 mA at tt (bleed 4 uA),
   17.60 mA at fast_hot; quad 1.465 V at ss, -40 C, code 0, but 1.491 V at ss, 85 C, code 0 (bleed
   45 uA). Not kept: the knee rose 2.4 mV/K (the Widlar's rise outweighs two Vbe), so the hot ss
   corner lost its bleed.
3. As 2 with the upper Vbe a 1.65 x Vbe multiplier (a 2.65 Vbe stack, whose fall cancels the Widlar's
   rise: the knee moves +0.5 mV/K and +-50 mV with process), RBL1 15 kohm: 15.92 mA at tt, 18.76 mA
   at fast_hot. The cascode's gate on the multiplier's base carried RC's 1.8 GHz into the
   multiplier (doc/failures.md); with its gate on the string node and 1 pF there: quad 1.471 V at
   ss, -40 C and 1.467 V at ss, 85 C, both at code 0. With a leak on the cascode's source
   (doc/failures.md, no operating point at slow_cold): kept. Bleed at 3.6 V (biasgen alone, dc
   sweep, 4 mA on RC): 1.72 mA at ss, -40 C, 0.75 mA at ss, 85 C, 2.50 mA at tt, -40 C, 2.35 mA at
   ff, 85 C; 0.04 mA at tt, 3.3 V; none at 3.0 V. Signoff runs of the kept circuit:
   - convert_carrier at -8 dBm: 15.92 mA at tt (code 8), 14.84 mA at slow_cold (code 11), 18.86 mA
     at fast_hot (code 6); at -3 dBm 16.82, 14.68 and 20.25 mA.
   - convert at -30 dBm: 14.46, 14.00 and 17.05 mA; gain 5.87, 6.13 and 5.47 dB.
   - vce at 3.6 V, code 0: quad 1.468 V at ss, 85 C, 1.467 V at ss, -40 C, 1.427 V at tt, -40 C;
     every vce row at fast_hot 1.392 V or less; qc_vce_under_drive 0.765 V at fast_hot.
   - p1db: -2.00 dBm at slow_cold, -1.83 dBm at fast_hot at 3.0 V (from -2.43), -1.09 dBm at
     fast_hot (from -1.67; its gain rise below the 1 dB point 0.25 dB, from 0.14).

Reading: with RCM fixed, the RCM current at 3.6 V and -3 dBm sets RC and so the quad's overdrive
peak (0.03 to 0.04 V a mA at ss), so what the rows at -8 dBm can lose is what the hot and cold corners
at 3.6 V do not need. That is a question of where the bleed's knee sits at each corner, not of its
response to the drive.
