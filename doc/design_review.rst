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

Fix: the reference's output P1dB is recorded against its feed value, 0 to 1200 ohm, each point with
its gain and current matched (doc/feed_record.md, ``tools/feed_record.py`` at tt, schematic). The
best matched reference is the 300 ohm feed (-3.96 dBm; 0 ohm shorts the input through VR's 20 pF and
cannot be matched), and resbias is built with it: a 300 ohm rhigh feed, a 1.94 kohm AC-coupled rppd
shunt and 100 ohm under its sink. Over 300 to 1200 ohm the reference moves by 0.08 dB only.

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

Second round of the review: the first circuit and step 2
========================================================

Findings R13 to R20 of the review held after the first circuit (the review's own table names each
failing case). What was built for each, and the run that shows it; runs are ``signoff run
signoff/kaumix.toml`` (figures in README.md) unless another is named.

.. list-table::
   :header-rows: 1

   * - #
     - what was built
     - run that shows it
   * - R13
     - RL 220 ohm, ballast 200 ohm, VBQ = 0.75 V(RC), 1.5 pF IF cap, L-match designed for the macro's input
     - compare (p1db_over_resistive); p1db prints the smallest quad Vce of each step
   * - R14
     - the reference's AC shunt matched again (480 ohm); its output P1dB recorded against its feed value
     - compare; doc/feed_record.md (tools/feed_record.py)
   * - R15
     - VBQ placed by runs at 0.74, 0.75 and 0.76 V(RC) (doc/attempts.md)
     - hbt_vce and the own rows at codes 0 and 15 and IREF absent, every process at 3.6 V, 85 C
   * - R16
     - fast and hot at the low supply kept as an own row
     - output_p1db_fast_low_supply (p1db at fast_hot with VCC 3.0 V)
   * - R17
     - code 0 kept as an own row; it holds with VBQ at 0.75 V(RC)
     - hbt_vce_code0
   * - R18
     - Gm emitter, Re, VSS and quad emitter paths drawn as mirror images to one tie on the axis
     - kaumix.layout_rules on the drawn core, run by make check (path differences)
   * - R19
     - four sense devices at the Gm's density, on the compensators' emitters, and each Gm side as four
       Nx=1 devices; the one replica missed by 8.6 %
     - trimmed_current_mismatch (trim in 20 fixed-seed mismatch samples at tt)
   * - R20
     - node A's time constant from the slow_cold operating point
     - p1db's per-step settling at slow_cold

Third review: the whole range and the power modes
=================================================

Findings R21 to R30 of the third round, with what covers each here. Figures name their runs; the rows'
figures from the CI run are in README.md.

R21. Vce in the cold
--------------------
The followers' cascode gates tracked their bases through two hv PMOS Vsg, which grow in the cold:
1.52 V at tt and 1.57 V at ff (bcs), 3.6 V, -40 C. The shift is now one hv PMOS (ifbuf M5/M6, 3.5u/1u, with 4.7 pF bootstraps),
fed from VCCG. Own rows ``hbt_vce_cold`` with ``_code0``, ``_code15`` and ``_iref_absent``; the
IREF-absent rows moved to the standby bench, since the off state has no operating point of its own at
every corner.

R23, R26, R27. One off state, a guard that cannot hold it, no live strings
-------------------------------------------------------------------------
The guard that held RC through RCM is gone. IREF is sensed at the pin by a 25-unit leg of the IREF
mirror whose cascode gate is EN itself (so EN = 0 opens the leg and the lv device stays under EN - Vth),
against a pull-up that draws only while on. PRX low means on. It drives a bias header (VCCB: biasgen's
mirrors, strings and level shift) at once, and a load header (VCCG: RCM, the bleed's string, the
buffers' gate feeds) whose gate falls through a Miller cap, pulled by a copy of the sinks' bias gated
by VCQ. The buffers' cascode drains hang from VCCG too, so no string of the IF path stands under VCC
while off. Nothing steers IREF: its node stays at its Vgs while off. Rows ``standby_current``,
``standby_current_iref_absent``, ``standby_current_iref_absent_en``, ``standby_vce``,
``wake_iref_late`` and ``startup``; fault ``header_gate_pullup_on_vccg``.

R24, R30. The sense path off in use; supply current at every corner
--------------------------------------------------------------------
Two lv NMOS switches (1.07 ohm at tt) on TEST in the sense devices' emitter returns, inside the drawn
core. Rows ``supply_current`` (19.5 mA, every corner) and ``supply_current_tt`` (16.0 mA).

R29. Wake
---------
IREF keeps flowing in its diode while off. The wake is now set by the order the load rail waits for
(bias, then a ~12 V/us ramp that VBQ can follow): rows ``wake_time`` (1 us) and the stretch row
``wake_time_aim`` (200 ns at tt).

R22
---
The model's ceiling falls on both sides of the collectors' level: row ``model_p1db_agreement_hot``
(tt, 85 C), -0.44 dB.

R25, R28
--------
Open: they belong to the next step (the desense bench).

Fourth review: the power modes as landed, the CI budget and the quadrature pair
================================================================================

Findings R31 to R38 of the fourth round, with what covers each here. R32, R34 and R35 are about the
quadrature pair, which is not built yet: they stay open. Figures name their runs; the rows' figures
from the CI run are in README.md.

R31. CI's budget
----------------
Each run now lasts as long as its figures need: the standby bench's three off states in sequence in
one run per condition (9 runs in place of 21), start-up ending 200 ns after its ramp, wake_late
650 ns after IREF with a 2 ns bound while it waits, the wake 1840 ns. A time-step study of the level
figures (doc/timestep.md) took p1db, compare and iip3 to 20 ps and lo_iso to 10 ps; peaks and decays
kept their steps. The code-8 stretch rows left CI for ``make code8`` (doc/records/code8.md), and the
supply under the carrier is read off p1db's -8 dBm step, with no run of its own. Each run's CPU time
is in doc/ci_cost.md from the CI run named in README.md: 2 h 34 min on 2 cores (37ea578; 16,752 s of CPU, none over 900 s), 60 min 24 s on 6 (e94639a). The 60 minutes on 2 cores are not
met; signoff/pending holds ``ci_budget`` with the figure, and doc/ci_cost.md the levers left.

R33. A time-step study must not see through rings or read peaks low
-------------------------------------------------------------------
The study covers level figures only; vce, standby, wake, startup and the stress lines of convert
keep their steps. The stability bench keeps 10 ps, set by the highest ring it must see (1.4 GHz,
kaumix/stability.py), and tests/test_stability.py runs a tank of known Q at that frequency through
the bench's settings and decay measurement, within 1 dB of its analytic decay.

R36, R37. The wake under the carrier
------------------------------------
VBQ's divider is compensated (CVBT 7.7 pF across RB1 on CVBQ 2.5 pF), so VBQ follows 0.75 V(RC)
through the load rail's ramp; the ramp is gated by VA (MGN3's gate), a node that the core cannot
load; MXQ pulls VCQ to VSS with VA while off, so every wake starts as the first. The wake bench runs
the reader's carrier (RF -3 dBm) in rows ``toggle_vce_carrier`` (3.6 V, -40 and 85 C, every
process), ``wake_time_carrier`` (each corner's own supply) and ``wake_time_carrier_high_supply``,
and prints VCQ's lowest value during each wake: wake_time_carrier 428 / 458 / 364 ns at tt / slow_cold / fast_hot; at 3.6 V, -40 and 85 C 424 to 508 ns at tt and fast_hot, while at slow_cold, 3.6 V the output still moves at the end of each 660 ns wake and wake_time_carrier_high_supply has no value there (signoff/pending); toggle_vce_carrier at most 1.498 V (the quad, slow_cold, -40 C), VCQ's lowest 0.70 V (fast_hot).

R38. The supply with the carrier present
----------------------------------------
Rows ``supply_current_carrier`` (19.5 mA, every corner) and ``supply_current_carrier_tt`` (16.0 mA)
judge the supply at a -8 dBm carrier, from p1db's step at that power; ``supply_current`` and
``supply_current_tt`` keep judging it at -30 dBm. The bleed now sits on a supply knee of about
3.35 V (doc/power.md), which gave the margin at fast_hot. The datasheet gives the supply at -30 dBm
(CI), -8 dBm (CI) and -3 dBm (doc/records/supply_drive.md): at -30 dBm 14.46 / 14.00 / 17.05 mA, at -8 dBm 15.92 / 14.84 / 18.86 mA, at -3 dBm 16.82 / 14.65 / 20.25 mA at tt / slow_cold / fast_hot.

R32, R34, R35
-------------
Open: they belong to the quadrature pair (kaumix_iq), not built yet.
