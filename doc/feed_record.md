# The resistive reference's output P1dB against its feed resistor

Review case C2 (doc/design_review.rst): the improvement row p1db_over_resistive must not pass on a
starved reference. Here the reference (resbias) is run with its rhigh feed from VR to each Qgm base at
0, 300, 600 and 1200 ohm (up to the linearizer's 1.18 kohm rhigh) and as built (569 ohm), each with its
gain matched by its AC shunt (R5, R6) and its quiescent core current by its sink degeneration R7, and the
row is judged against the best matched reference.

- Command: `tools/feed_record.py --corner tt --feeds 0,300,600,1200 --jobs 2 --rounds 4` after
  `make netlists` (runs in build/feed_record/tt/, about 20 minutes on two threads).
- Date: 2026-12-24. Corner tt (tt, 3.3 V, 27 C), TRIM code 8 on both sides, as in bench/compare.sp.
- Figures: schematic. Netlists (md5, first 10 digits): gm_stage c6ba99f2e5, linearizer 0651931b84,
  quad 0b76685c7e, lo_in d1fa546a65, biasgen 75b49322fb, ifbuf fdce863208, resbias a413ff48fd.

Each run is the compare deck as signoff lays it out (corner header, `[spice]` options, networks.inc,
cells.spice), with its figures from the compare bench's own post command (`kaumix.post compare`). The
one difference: the transient stops 1 ns after the last measured window (781 ns), because with a
1200 ohm feed ngspice once aborted at the stop instant itself (timestep too small at 780 ns). The built
point run both ways gave the same figures to six digits. Feeds under 0.5 um of rhigh at 2 um width
(300 ohm) are drawn 4 um wide. The tuning aims at 0.1 dB and 0.3 %, for at most four runs a point.

| feed (ohm) | shunt (ohm) | R7 (ohm) | runs | reference OP1dB (dBm) | active OP1dB (dBm) | active minus reference (dB) | gain delta (dB) | Iq delta (%) | matched |
|---|---|---|---|---|---|---|---|---|---|
| 569 (built) | 478 | 147.1 | 1 | -3.99 | -1.13 | +2.86 | +0.015 | +0.11 | yes |
| 0 | 478 | 147.1 | 1 | - | -1.13 | - | - | - | no: reference gain -242 dB against 5.90 dB (see below) |
| 300 | 1938 | 99.7 | 2 | -3.96 | -1.13 | +2.83 | +0.023 | -0.06 | yes |
| 600 | 458 | 147.1 | 1 | -3.99 | -1.13 | +2.86 | +0.014 | +0.17 | yes |
| 1200 | 332 | 293.6 | 2 | -4.04 | -1.13 | +2.91 | -0.007 | +0.27 | yes |

Every run:

| feed (ohm) | run | shunt (ohm) | R7 (ohm) | gain delta (dB) | Iq delta (%) | reference OP1dB (dBm) |
|---|---|---|---|---|---|---|
| 569 (built) | r0 | 478 | 147.1 | +0.015 | +0.11 | -3.99 |
| 0 | r0 | 478 | 147.1 | - | - | - |
| 300 | r0 | 1938 | 147.1 | +0.017 | -0.47 | -3.93 |
| 300 | r1 | 1938 | 99.7 | +0.023 | -0.06 | -3.96 |
| 600 | r0 | 458 | 147.1 | +0.014 | +0.17 | -3.99 |
| 1200 | r0 | 332 | 147.1 | +0.012 | +1.47 | -4.11 |
| 1200 | r1 | 332 | 293.6 | -0.007 | +0.27 | -4.04 |

## Best reference and the row

Best matched reference: the 300 ohm feed, OP1dB -3.96 dBm (-3.960 against -3.988 dBm as built, 0.03 dB
higher, with Iq -0.06 % against +0.11 % and gain +0.023 against +0.015 dB). Against it the active core
(-1.13 dBm) is +2.83 dB ahead: the row's 2 dB is met, by 0.83 dB. The reference's OP1dB falls by 0.08 dB
from 300 to 1200 ohm; about 0.02 dB of that is the leftover current mismatch (1200 ohm: -4.11 dBm at
+1.47 %, -4.04 dBm at +0.27 %, about 0.06 dB a percent). The built feed does not starve the reference.

## 0 ohm

With no feed, BP and BN both sit on VR: the two bases are one node, so the differential RF from the
gm_stage's coupling capacitors cancels there, and the 20 pF on VR (9 ohm at 900 MHz) shorts what common
mode is left. No differential RF reaches the pair: the reference's conversion gain at the lowest step is
-242 dB (numerical zero) against 5.90 dB for the active core, and kaumix.post compare finds no P1dB
("the two lowest steps differ by -7.35 dB"). No shunt can bring it back: at RF the feed alone already
loads each base below the 260 ohm that the match needs (569 ohm || 478 ohm as built), and at 0 ohm it
loads it with the short itself. The point is recorded as not matchable and is left out of the best.
