Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification, checked here against the circuits. Each entry
says what was run. Figures are from schematics; runs are ``signoff sim signoff/kaumix.toml BENCH
--corner C`` unless another command is named.

C1. IREF absent overstresses an HBT
-----------------------------------
Held. With no reference current the core carries nothing, so only the bleed pulls the load node down
and two HBTs in series (quad over Gm) share about 3 V at 3.6 V. ``tools/blocksim
bench/blocks/biasgen_tb.sp`` with IREF = 0 showed that a VBQ divider alone leaves the Gm near 1.6 V;
the vce bench with ``iref = 0`` then found the sense replica at 1.51 V (fast_hot, 3.6 V, 85 C).

Fix: a guard node GD in biasgen, held low while IREF flows, turns off the bleed, pulls RC down through a
bounded hv NMOS, grounds VA, keeps the Qc sinks on, shunts VBQ to about 0.66 RC and pulls the sense
collector down. Kept as the project's row ``hbt_vce_iref_absent`` (every process corner at 3.6 V, 85 C).

C2. A starved resistive reference can pass the improvement row
-------------------------------------------------------------
Held as a gap in the plan, which left the reference's feed resistor free. Not simulated with a starved
feed: here a large feed would also break the quiescent-current match, since the reference's replica
does not make up the drop across it.

Fix by construction: the reference (resbias) feeds each Qgm base through 600 ohm of rhigh, no more than
the linearizer's 1.2 kohm, from a replica node held by 20 pF, and matches the input resistance with an
AC-coupled rppd shunt. The reference's output P1dB against its feed value is not recorded yet
(signoff/pending).

C3. A high-passed stability measure hides slow rings
-----------------------------------------------------
Held: a 300 MHz second-order high-pass takes about 19 dB off a 100 MHz ring, so a ring still at 0.08 of
the peak after 20 ns would print above 40 dB.

Fix: the stability bench filters nothing. kaumix/stability.py fits only a constant and at most two real
exponentials (bias settling) from 1 ns after each kick, and judges what is left at every frequency.
tests/test_stability.py holds that case: a fast peak of 1 with a 100 MHz ring of 0.08 reads under
25 dB. The bench also kicks VBQ, VA and the sense output with TEST = 1.

C4. Gain and compression are judged at code 8, not at the code that ships
--------------------------------------------------------------------------
Held: the trim bench finds code 6 at fast_hot and code 10 at slow_cold (code 8 at tt); at code 8 the
core current is 4.1 to 5.0% high at fast_hot and 3.6 to 5.2% low at slow_cold.

Fix: convert and p1db run through kaumix.trimmed, which runs the production search at 27 C on that
process and supply and then the bench at the corner's temperature with the code found. The same decks
at code 8 are reported beside them (the project's stretch rows gain_code8 and output_p1db_code8).
