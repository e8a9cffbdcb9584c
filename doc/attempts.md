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
