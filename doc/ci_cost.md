# CI's cost: CPU time of each run

CI (`.ci/run`) is to finish within 60 minutes on 2 cores and 30 minutes on 8, with no single simulation
over 900 s of CPU (the plan, "CI inside its budget"). CPU time, not wall time, is what is kept: runs side
by side share a machine's cache and memory, and its other users, so wall times of one run beside another
say little.

## How it was taken

Each simulation's CPU time comes from ngspice itself, run under `/usr/bin/time` by the wrapper
`tools/cputime/ngspice`, which appends the user and system seconds, the wall seconds and the run's folder
to the file named in `$KAUMIX_CPU_LOG` and passes ngspice's exit code on. With its folder first on PATH,
every ngspice that signoff or a command bench starts goes through it; nothing else changes.
`python3 -m kaumix.cicost LOG` (kaumix/cicost.py, tests/test_cicost.py) sums the simulations of each run
folder (spec/BENCH/POINT; a command bench such as the trim search starts several; a planted fault's copy
is a bench of its own, 'BENCH (fault NAME)') and names the largest single simulation. The CI run below was

    git clone . /tmp/ci && cd /tmp/ci && \
      PATH=$PWD/tools/cputime:$PATH HOME= KAUMIX_CPU_LOG=$PWD/cpu.log taskset -c 0,1 bash .ci/run
    python3 -m kaumix.cicost cpu.log

The run: commit 37ea578, 2026-12-25, on cores 0 and 1 of this 8-core machine. For most of it two other
signoff runs of the same circuits and benches (the CI runs of 37ea578 and dac9b14 on the other six cores)
shared the machine's cache and memory, so its CPU figures may read somewhat high. dac9b14 differs from
37ea578 in the wake post (a wake still moving at its end) and signoff/pending only, not in any simulation.

## What was done to the cost

CPU seconds of one run, one thread. "before" is the review's CI run of 00d520e (CPU per run sampled
from ps on a 2-core run) unless another run is named.

| change | where | effect |
|---|---|---|
| the standby bench's three off states in sequence, one run per condition, each judged settled at its span's end | bench/standby.sp | 21 runs of 147 to 278 s became 9 runs; now 9 runs of 175 to 223 s, 1803 s in all |
| the wake ends once its figures have settled: each wake 660 ns, the run 1840 ns in place of 2120 | bench/wake.sp | 13 % less a run |
| start-up ends 200 ns after its 1 us ramp; wake_late 650 ns after IREF, its step bounded at 2 ns while it waits and the tones on 30 ns before IREF | bench/startup.sp, bench/wake_late.sp | start-up 331 to 353 s a run, wake_late 95 to 108 s |
| a time-step study of the level figures at tt and slow_cold (doc/timestep.md): p1db, compare and iip3 from 10 to 20 ps, lo_iso from 5 to 10 ps | those decks | p1db 335 to 232 s at tt, 703 to 455 s at slow_cold (doc/timestep.md) |
| the code-8 stretch rows out of CI, into `make code8` (doc/records/code8.md) | signoff/kaumix.toml | six runs fewer (convert_code8 and p1db_code8 at three corners) |
| the supply under the carrier read off p1db's -8 dBm step | kaumix/post.py | no run of its own |
| rshunt = 1e12 in every simulation | [spice] options | the operating point at ss, -40 C by gmin stepping in place of a ~50 s fallback |
| the sense switches drawn in 28 fingers of 20 um in place of 56 of 10 um: the extracted netlist holds a device a finger | layout/core.py | 28 fewer MOS in every macro run (137 remain, 76 of them in the core) |
| benches that save every node save no model-internal node (`.save nointernals`) | wake, standby, startup, wake_late, vce, convert | a wake raw file 2.0 GB to 0.5 GB (1265 vectors to 304); CI's disk had filled |

Tried and dropped: KLU in place of Sparse saved about 7 % a run, but the operating point then found
no solution at some codes and corners (doc/failures.md).
Added: the vce bench runs 120 ns in place of 60, as its peak needs (doc/failures.md).

## The cost now

| bench | run | simulations | CPU s | largest simulation, CPU s | failed |
| compare | tt | 1 | 209 | 209 |  |
| convert | fast_hot | 5 | 53 | 49 |  |
| convert | slow_cold | 5 | 40 | 35 |  |
| convert | tt | 10 | 79 | 37 |  |
| core_dc | fast_hot | 1 | 1 | 1 |  |
| core_dc | slow_cold | 1 | 1 | 1 |  |
| core_dc | tt | 1 | 1 | 1 |  |
| iip3 | tt | 1 | 25 | 25 |  |
| lo_iso | tt_sample_1 | 1 | 17 | 17 |  |
| lo_iso | tt_sample_10 | 1 | 16 | 16 |  |
| lo_iso | tt_sample_11 | 1 | 16 | 16 |  |
| lo_iso | tt_sample_12 | 1 | 17 | 17 |  |
| lo_iso | tt_sample_13 | 1 | 17 | 17 |  |
| lo_iso | tt_sample_14 | 1 | 16 | 16 |  |
| lo_iso | tt_sample_15 | 1 | 17 | 17 |  |
| lo_iso | tt_sample_16 | 1 | 17 | 17 |  |
| lo_iso | tt_sample_17 | 1 | 18 | 18 |  |
| lo_iso | tt_sample_18 | 1 | 18 | 18 |  |
| lo_iso | tt_sample_19 | 1 | 17 | 17 |  |
| lo_iso | tt_sample_2 | 1 | 16 | 16 |  |
| lo_iso | tt_sample_20 | 1 | 17 | 17 |  |
| lo_iso | tt_sample_3 | 1 | 16 | 16 |  |
| lo_iso | tt_sample_4 | 1 | 16 | 16 |  |
| lo_iso | tt_sample_5 | 1 | 17 | 17 |  |
| lo_iso | tt_sample_6 | 1 | 16 | 16 |  |
| lo_iso | tt_sample_7 | 1 | 16 | 16 |  |
| lo_iso | tt_sample_8 | 1 | 16 | 16 |  |
| lo_iso | tt_sample_9 | 1 | 16 | 16 |  |
| model | fast_hot | 4 | 276 | 176 |  |
| model | slow_cold | 4 | 310 | 195 |  |
| model | tt | 4 | 267 | 164 |  |
| model (fault ifbuf_sink_dropped_zero) | fast_hot | 4 | 253 | 158 |  |
| model (fault ifbuf_sink_dropped_zero) | slow_cold | 4 | 307 | 194 |  |
| model (fault ifbuf_sink_dropped_zero) | tt | 4 | 250 | 155 |  |
| noise | tt | 1 | 4 | 4 |  |
| p1db | fast_hot | 5 | 164 | 161 |  |
| p1db | fast_hot_vdd_3.0 | 5 | 164 | 161 |  |
| p1db | slow_cold | 5 | 183 | 180 |  |
| p1db | tt | 5 | 164 | 161 |  |
| stability | fast_hot | 1 | 141 | 141 |  |
| stability | slow_cold | 1 | 138 | 138 |  |
| stability | tt | 1 | 133 | 133 |  |
| standby | fast_hot | 1 | 215 | 215 |  |
| standby | fast_hot_temp_-40_vdd_3.6 | 1 | 208 | 208 |  |
| standby | fast_hot_temp_85_vdd_3.6 | 1 | 223 | 223 |  |
| standby | slow_cold | 1 | 187 | 187 |  |
| standby | slow_cold_temp_-40_vdd_3.6 | 1 | 190 | 190 |  |
| standby | slow_cold_temp_85_vdd_3.6 | 1 | 182 | 182 |  |
| standby | tt | 1 | 175 | 175 |  |
| standby | tt_temp_-40_vdd_3.6 | 1 | 201 | 201 |  |
| standby | tt_temp_85_vdd_3.6 | 1 | 222 | 222 |  |
| standby (fault header_gate_pullup_on_vccg) | fast_hot | 1 | 249 | 249 |  |
| standby (fault header_gate_pullup_on_vccg) | slow_cold | 1 | 239 | 239 |  |
| standby (fault header_gate_pullup_on_vccg) | tt | 1 | 227 | 227 |  |
| startup | fast_hot | 1 | 331 | 331 |  |
| startup | slow_cold | 1 | 353 | 353 |  |
| startup | tt | 1 | 341 | 341 |  |
| test_open | fast_hot | 1 | 1 | 1 |  |
| test_open | slow_cold | 1 | 1 | 1 |  |
| test_open | tt | 1 | 1 | 1 |  |
| trim | fast_hot_temp_-40 | 7 | 4 | 1 |  |
| trim | fast_hot_temp_27 | 7 | 4 | 1 |  |
| trim | fast_hot_temp_85 | 7 | 4 | 1 |  |
| trim | slow_cold_temp_-40 | 7 | 3 | 1 |  |
| trim | slow_cold_temp_27 | 7 | 3 | 1 |  |
| trim | slow_cold_temp_85 | 7 | 4 | 1 |  |
| trim | tt_sample_1 | 7 | 4 | 1 |  |
| trim | tt_sample_10 | 7 | 4 | 1 |  |
| trim | tt_sample_11 | 7 | 4 | 1 |  |
| trim | tt_sample_12 | 7 | 4 | 1 |  |
| trim | tt_sample_13 | 7 | 5 | 1 |  |
| trim | tt_sample_14 | 7 | 4 | 1 |  |
| trim | tt_sample_15 | 7 | 5 | 1 |  |
| trim | tt_sample_16 | 7 | 4 | 1 |  |
| trim | tt_sample_17 | 7 | 4 | 1 |  |
| trim | tt_sample_18 | 7 | 4 | 1 |  |
| trim | tt_sample_19 | 7 | 4 | 1 |  |
| trim | tt_sample_2 | 7 | 4 | 1 |  |
| trim | tt_sample_20 | 7 | 4 | 1 |  |
| trim | tt_sample_3 | 7 | 4 | 1 |  |
| trim | tt_sample_4 | 7 | 4 | 1 |  |
| trim | tt_sample_5 | 7 | 4 | 1 |  |
| trim | tt_sample_6 | 7 | 4 | 1 |  |
| trim | tt_sample_7 | 7 | 5 | 1 |  |
| trim | tt_sample_8 | 7 | 4 | 1 |  |
| trim | tt_sample_9 | 7 | 4 | 1 |  |
| trim | tt_temp_-40 | 7 | 4 | 1 |  |
| trim | tt_temp_27 | 7 | 3 | 0 |  |
| trim | tt_temp_85 | 7 | 4 | 1 |  |
| trim (fault trim_bits_reversed) | fast_hot_temp_-40 | 7 | 4 | 1 |  |
| trim (fault trim_bits_reversed) | fast_hot_temp_27 | 7 | 4 | 1 |  |
| trim (fault trim_bits_reversed) | fast_hot_temp_85 | 7 | 4 | 1 |  |
| trim (fault trim_bits_reversed) | slow_cold_temp_-40 | 7 | 3 | 1 |  |
| trim (fault trim_bits_reversed) | slow_cold_temp_27 | 7 | 4 | 1 |  |
| trim (fault trim_bits_reversed) | slow_cold_temp_85 | 7 | 4 | 1 |  |
| trim (fault trim_bits_reversed) | tt_temp_-40 | 7 | 4 | 1 |  |
| trim (fault trim_bits_reversed) | tt_temp_27 | 7 | 4 | 1 |  |
| trim (fault trim_bits_reversed) | tt_temp_85 | 7 | 4 | 1 |  |
| vce | fast_hot | 1 | 84 | 84 |  |
| vce | fast_hot_code_0_temp_-40_vdd_3.6 | 1 | 81 | 81 |  |
| vce | fast_hot_code_0_temp_85_vdd_3.6 | 1 | 83 | 83 |  |
| vce | fast_hot_code_15_temp_-40_vdd_3.6 | 1 | 81 | 81 |  |
| vce | fast_hot_code_15_temp_85_vdd_3.6 | 1 | 81 | 81 |  |
| vce | fast_hot_temp_-40_vdd_3.6 | 1 | 76 | 76 |  |
| vce | fast_hot_temp_85_vdd_3.6 | 1 | 80 | 80 |  |
| vce | slow_cold | 1 | 80 | 80 |  |
| vce | slow_cold_code_0_temp_-40_vdd_3.6 | 1 | 73 | 73 |  |
| vce | slow_cold_code_0_temp_85_vdd_3.6 | 1 | 80 | 80 |  |
| vce | slow_cold_code_15_temp_-40_vdd_3.6 | 1 | 79 | 79 |  |
| vce | slow_cold_code_15_temp_85_vdd_3.6 | 1 | 74 | 74 |  |
| vce | slow_cold_temp_-40_vdd_3.6 | 1 | 74 | 74 |  |
| vce | slow_cold_temp_85_vdd_3.6 | 1 | 76 | 76 |  |
| vce | tt | 1 | 78 | 78 |  |
| vce | tt_code_0_temp_-40_vdd_3.6 | 1 | 74 | 74 |  |
| vce | tt_code_0_temp_85_vdd_3.6 | 1 | 86 | 86 |  |
| vce | tt_code_15_temp_-40_vdd_3.6 | 1 | 80 | 80 |  |
| vce | tt_code_15_temp_85_vdd_3.6 | 1 | 85 | 85 |  |
| vce | tt_temp_-40_vdd_3.6 | 1 | 75 | 75 |  |
| vce | tt_temp_85_vdd_3.6 | 1 | 87 | 87 |  |
| wake | fast_hot | 1 | 548 | 548 |  |
| wake | fast_hot_prf_-3 | 1 | 613 | 613 |  |
| wake | fast_hot_prf_-3_temp_-40_vdd_3.6 | 1 | 756 | 756 |  |
| wake | fast_hot_prf_-3_temp_85_vdd_3.6 | 1 | 624 | 624 |  |
| wake | slow_cold | 1 | 544 | 544 |  |
| wake | slow_cold_prf_-3 | 1 | 679 | 679 |  |
| wake | slow_cold_prf_-3_temp_-40_vdd_3.6 | 1 | 692 | 692 |  |
| wake | slow_cold_prf_-3_temp_85_vdd_3.6 | 1 | 593 | 593 |  |
| wake | tt | 1 | 510 | 510 |  |
| wake | tt_prf_-3 | 1 | 593 | 593 |  |
| wake | tt_prf_-3_temp_-40_vdd_3.6 | 1 | 744 | 744 |  |
| wake | tt_prf_-3_temp_85_vdd_3.6 | 1 | 693 | 693 |  |
| wake_late | fast_hot | 1 | 95 | 95 |  |
| wake_late | slow_cold | 1 | 108 | 108 |  |
| wake_late | tt | 1 | 100 | 100 |  |
| bench | CPU s |
| wake | 7589 |
| standby | 1803 |
| vce | 1668 |
| startup | 1026 |
| model | 853 |
| model (fault ifbuf_sink_dropped_zero) | 811 |
| standby (fault header_gate_pullup_on_vccg) | 714 |
| p1db | 675 |
| stability | 412 |
| lo_iso | 334 |
| wake_late | 302 |
| compare | 209 |
| convert | 172 |
| trim | 115 |
| trim (fault trim_bits_reversed) | 34 |
| iip3 | 25 |
| noise | 4 |
| test_open | 3 |
| core_dc | 2 |
| - | 0 |
| all | 16752 |

417 simulations in 138 runs, 16752 s of CPU in all; the largest single simulation took 756 s (wake fast_hot_prf_-3_temp_-40_vdd_3.6), against 900 s.

## Against the budget

`.ci/run` took 154 minutes (9248 s) on 2 cores (make sim 46 s, make check 9201 s), against 60; its
simulations took 16752 s of CPU, which 2 cores cannot run in under 140 minutes. Its last lines:
SIGNOFF PASS core: 5 passed; not applicable: lock, lef, rebuilt, goals; SIGNOFF FAIL kaumix (not
signed off): 1 passed; failed: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt,
goals. Its kaumix verdict was FAIL only for wake_time_carrier_high_supply (and, in that commit's post,
toggle_vce_carrier) at slow_cold, 3.6 V, where the wake is still moving at the run's end; dac9b14 made
the post judge that run's stress and put the row in signoff/pending, with no simulation changed. The
CI run of dac9b14 on 6 cores (taskset -c 2-7) was green (SIGNOFF PASS core, SIGNOFF OPEN kaumix) in
59 min 47 s, its simulations 16,505 s of CPU, 1.5 % under the 2-core run's; the 30 minutes on 8 cores
were not tried. The CI run of e94639a on the same 6 cores was green in 60 min 24 s (make check
3,582 s), its simulations 17,193 s of CPU, the largest 786 s; it adds the model bench at tt, 85 C
(247 s, row model_p1db_agreement_hot), and its wake runs took 7,927 s. The largest single simulation,
756 s (the wake at fast_hot, 3.6 V, -40 C, under the carrier, in the 2-core run), is under 900 s.

Wall time of a 2-core run is about the CPU time over two: the budget needs the simulations under about
7,000 s of CPU, less than half of what they take now. signoff/pending holds it as ci_budget.

## What is left

- The extracted core holds a device a finger: 76 of the macro's 137 MOS, where the schematic has 12.
  Where most of a run's time goes (perf on a 30 ns wake at slow_cold, then under KLU): PSP's evaluation and the pow and log it
  calls, about 55 %. In a copy of the extracted netlist of convert at slow_cold, code 11 (a what-if under KLU,
  not a netlist that signoff simulates), merging the core's parallel fingers cut a 10 ns transient from
  10.05 to 6.73 s (-33 %); merging them in pairs, to 8.66 s (-14 %). In the drawing, fewer, longer
  fingers give the latter: the sense switches in 14 fingers of 40 um (their source strips then about
  0.7 ohm a side, 0.85 % of the sense resistor, which the capacitance-only extraction cannot see) and
  the sinks as single fingers.
- The wake bench is the largest part: 7,589 s, 45 % of the CPU, 12 runs at 10 ps (its Vce peaks need the
  step).
- At fast_hot the corner's own supply and temperature are 3.6 V and 85 C, so the wake bench's own-supply
  carrier run, the standby bench's own run and the vce bench's own run each repeat a 3.6 V, 85 C run
  of another row: 912 s that signoff runs twice.
- Each planted fault reruns its row's whole bench at every corner: ifbuf_sink_dropped_zero the model
  bench, header_gate_pullup_on_vccg the standby bench (1559 s).
