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
