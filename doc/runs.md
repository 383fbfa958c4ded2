# maprf run records

Each record below is written from a finished run and names its command, commit and date. The
figures say what they were simulated on: the extracted column (the slice with its drawn core
rf_colcore extracted, capacitance only, every other block as its schematic), the schematic, or the
model. The design review's findings and the runs that cover them are in doc/design_review.rst.

## 1. Release

The release is `RELEASE=1 bash .ci/run` on a clean clone of commit 300a9f5 (2026-12-23, started
23:29 UTC, 8 cores, CI=true, an empty HOME, no standard input, a read-only copy of shared/ beside
the clone, nothing else running on the machine). It ran `signoff run signoff/maprf.toml --release
--out build/ci/maprf -j 8` beside `signoff run signoff/rf_colcore.toml --release --out
build/ci/rf_colcore -j 2`, printed signoff/pending, ran `make test` (4 passed, 0 failed) and
exited 0 after 22 min 15 s. The verdicts and checks are listed below.

| configuration | verdict | checks | time |
|---|---|---|---|
| maprf | SIGNOFF PASS | lock; spec 18 of 18 items in 1,076 s; faults 5 of 5 caught in 252 s | 22 min 09 s |
| rf_colcore | SIGNOFF PASS | lock; drc (127 s), lvs, pex; spec 2 of 2 items in 293 s; faults 1 of 1 caught in 7 s; area 414.36 um2 | 5 min 01 s |

Every binding row is met at every corner and none is pending. The stretch row access_typ is met
(0.971 ns at tt) and the stretch row leakage is missed (31,900 pA a bit at ff_hot against 850),
extracted column. The planted faults were caught as follows.

| fault | slip | caught by |
|---|---|---|
| read_pass_as_pulldown | read pass devices as wide as the pull-down | rsnm: 21.2 mV at ff_hot (limit 120), below the limit at 3 corners |
| write_row8_on_row0_select | row 8's write wordline driver on row 0's select | row_select: 2 wrong wordlines at every corner |
| sense_switch_on_sac | the sense amplifier's input switches gated by SAC instead of S | sense_decision: 3 wrong reads at every corner |
| port_b_address_from_port_a | port B's address register fed from RAA | logic_bench: 5,777 failures |
| wordline_driver_pmos_decimal | the wordline driver's PMOS 0.36 um for 3.6 um | wordline_timing: 868 ps at ss_cold (limit 750) |
| layout_switch_gate_open | a Metal2 stub to an input switch's gate left out | rf_colcore's lvs: 108 nets in the layout against 107 |

README's and the datasheet's tables were written from this run by `python3 scripts/datasheet.py
build/ci/maprf`. An earlier release run of commit 9c42798 (the same sources but for how .ci/run
prints each configuration's time) also ended SIGNOFF PASS on both configurations, with the same
figures, in 21 min 57 s.

## 2. CI's time

CI runs `.ci/run` on a clean clone: it builds from source, runs `signoff run` whole on each
configuration in signoff/ side by side, prints signoff/pending and runs `make test`. Its aim is 30
minutes on 8 cores. The table below lists the whole runs recorded so far, the oldest first.

| commit | run | whole | maprf's spec check | maprf's faults check | what set the time |
|---|---|---|---|---|---|
| ec8589b | `.ci/run`, clean clone, empty HOME | 79 min | 2,943 s | 1,728 s | rw 27 min a corner on the extracted column; two faults on rw |
| 7d67f75 | `RELEASE=1 bash .ci/run`, clean clone | 47 min | 1,277 s | 1,572 s | the sense fault rerunning mc's 40 samples on one core |
| 6f00524 | `.ci/run`, clean clone, empty HOME (recorded by the review of the budgets and the release) | 54 min | | 1,819 s | as above |
| 9c42798 | `RELEASE=1 bash .ci/run`, clean clone, empty HOME | 21 min 57 s | 1,038 s | 274 s | rw at one corner, then the faults |
| 300a9f5 | `RELEASE=1 bash .ci/run`, clean clone, empty HOME (the release) | 22 min 15 s | 1,076 s | 252 s | as above |

Two changes brought CI inside its aim without easing a row, dropping a sample or a corner, or
shortening a pattern. The sense fault now reruns a deck of rf_sense alone (about 26 s a corner)
in place of mc's 40 samples, so the faults check fell from 1,572 s to 252 s. maprf's sign-off
takes every core beside the drawn column's two, in place of six.

The spec check is now close to its packing bound. In the release run its runs took about 8,450
core-seconds (from the run folders' file times): rw 2,660 s over its five corners, mc 2,040 s over
40 samples, read 1,590 s, the model bench 1,130 s, and the rest under 260 s each. Over 8 cores
that is 1,056 s, against the check's 1,076 s. The longest single run is rw at one corner, about
600 s, so a shorter CI needs less work in rw, mc or read, not a better order.

## 3. Every row before and after

Before is the release run of commit 7d67f75 (README's table at commit 6f00524), after is the
release above. The table is written by `python3 scripts/compare_rows.py 6f00524` from the two
README tables, and "not run" marks a row that the earlier run did not have. Every figure is the
same, because the circuits, the layout and the benches' non-comment content did not change; the
row sense_decision is new.

| row | limit | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after | sf_cold before | sf_cold after | fs_hot before | fs_hot after |
|---|---|---|---|---|---|---|---|---|---|---|---|
| function_tt | <= 0 | 0 | 0 |  |  |  |  |  |  |  |  |
| function_corners | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| access | <= 2.2 ns | 0.971 | 0.971 | 1.674 | 1.674 | 0.679 | 0.679 | 1.238 | 1.238 | 1.261 | 1.261 |
| swing | <= 60 mV | 34.47 | 34.47 | 25.43 | 25.43 | 37.26 | 37.26 | 22.21 | 22.21 | 32.7 | 32.7 |
| mismatch_read (40 samples, worst) | <= 0 |  |  | 0 | 0 |  |  |  |  |  |  |
| rsnm | >= 120 mV | 224.4 | 224.4 | 240.1 | 240.1 | 179.5 | 179.5 | 244.2 | 244.2 | 156.4 | 156.4 |
| power | <= 3.5 mW | 1.843 | 1.843 |  |  |  |  |  |  |  |  |
| access_typ | <= 1.6 ns | 0.971 | 0.971 |  |  |  |  |  |  |  |  |
| leakage | <= 850 pA |  |  |  |  | 31,900 | 31,900 |  |  |  |  |
| model_access | <= 15 % | 4.246 | 4.246 | 4.276 | 4.276 | 7.189 | 7.189 | 1.541 | 1.541 | 4.507 | 4.507 |
| logic_bench | <= 0 | 0 | 0 |  |  |  |  |  |  |  |  |
| logic_reset | <= 0 | 0 | 0 |  |  |  |  |  |  |  |  |
| flow_setup | >= 0 ns | 0.0943 | 0.0943 |  |  |  |  |  |  |  |  |
| flow_hold | >= 0 ns | 0.202 | 0.202 |  |  |  |  |  |  |  |  |
| flow_routing | <= 0 | 0 | 0 |  |  |  |  |  |  |  |  |
| bias_startup | <= 1000 ns | 254.3 | 254.3 | 551.7 | 551.7 | 101 | 101 | 357.5 | 357.5 | 358.7 | 358.7 |
| bias_stability | >= 45 deg | 94.59 | 94.59 | 93.19 | 93.19 | 98.24 | 98.24 | 93.62 | 93.62 | 94.06 | 94.06 |
| row_select | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sense_decision | <= 0 | not run | 0 | not run | 0 | not run | 0 | not run | 0 | not run | 0 |
| wordline_timing | <= 750 ps | 344.5 | 344.5 | 572.7 | 572.7 | 235.7 | 235.7 | 419.2 | 419.2 | 449.4 | 449.4 |
| column_swing | <= 60 mV | 34.47 | 34.47 | 25.23 | 25.23 | 37.18 | 37.18 | 22.23 | 22.23 | 32.71 | 32.71 |

## 4. Read path

The read path's stages come from the release run's read bench (extracted column). Each is the
slowest over the bench's reads, in ps from the falling CLK edge at the macro pin through VDD/2:
the far-column read wordline at 50%, SAC at 50%, the decision (SO - SOB past VDD/2) and RD at its
load through VDD/2 (access).

| corner | far RWL at 50% | SAC at 50% | decision | access |
|---|---|---|---|---|
| tt | 332 | 493 | 718 | 971 |
| ss_cold | 536 | 758 | 1,253 | 1,674 |
| ff_hot | 236 | 363 | 502 | 679 |
| sf_cold | 408 | 593 | 913 | 1,238 |
| fs_hot | 433 | 641 | 933 | 1,261 |

The far wordline is within the plan's 750 ps and access within its 1.7 ns at every corner.

## 5. Style pass

The style pass (design review R15) rewrote comments and banners only. The read bench at tt was run
before and after it on the same machine and compared figure by figure:

- before: `signoff run signoff/maprf.toml --only spec --out /tmp/base/maprf -j 8` on the tree of
  commit 3a4ca87 (2026-12-23), its read run at tt;
- after: `signoff sim signoff/maprf.toml read --corner tt` on the tree of commit ddcbd2c
  (2026-12-23).

All 540 figures that the deck prints (`name = value` lines of run.log) are equal to the last digit,
among them access_ns 0.971237, swing_mv 34.4652, margin_ps 884.384, margin_pct 69.6542 and
sac_lag_ps 158.346 (extracted column). Beside it, every SPICE deck and circuit was compared token
by token with its comments stripped (equal), the layout script's GDS with KLayout's layout diff
(equal on every layer), `make rtl`'s netlists byte by byte (equal), and `bash
benches/logic/run.sh` and `make flow` by their printed figures (equal).

## 6. Crossings

The specification's project rules ask for each block's shortest bench at the crossings of its
ranges: slow at 100 C, fast at -20 C, and fast and hot at 1.08 V. They were run for the two blocks
that the sense path's redraw touched, on the tree of commit ecb5a2e (2026-12-23), each as `signoff
sim CONFIG BENCH --corner C --at X`. Every run passed. The sense bench ran on the schematic and
colread on the extracted column.

| bench | corner and crossing | wrong reads | swing | decision |
|---|---|---|---|---|
| sense (signoff/maprf.toml) | ss_cold, temp=100 | 0 | 25.3 mV | 448 ps |
| sense | ff_hot, temp=-20 | 0 | 41.5 mV | 156 ps |
| sense | ff_hot, vdd=1.08 | 0 | 28.0 mV | 228 ps |
| colread (signoff/rf_colcore.toml) | ss_cold, temp=100 | 0 | 24.7 mV | 490 ps |
| colread | ff_hot, temp=-20 | 0 | 40.7 mV | 166 ps |
| colread | ff_hot, vdd=1.08 | 0 | 27.5 mV | 241 ps |

`make sweeps` runs read and rw on the slice at ss, 1.08 V, 100 C and ff, 1.32 V, -20 C. Its record,
doc/sweeps.md, was rewritten by the run of commit 4ca3114 (2026-12-23, extracted column): 0 wrong
reads at both points, access 1.605 and 0.636 ns, swing 24.7 and 41.1 mV. The largest bitline swing
met anywhere is 41.1 mV at ff, 1.32 V, -20 C, within the 60 mV limit and 1.1 mV above the plan's
40 mV.

## 7. First command on a fresh clone

`make demo` is the first command the README gives. It was run in a fresh clone of commit ecb5a2e
(`git clone`, then `HOME=<an empty folder> make demo`, 2026-12-23, 8 cores, beside one other
simulation for its first minutes). It built the registers and the drawn column, ran rw at tt
(function_tt and function_corners met) and read at tt (access 0.971 ns, swing 34.47 mV, extracted
column), and exited 0 after 600 s. Its failure path was checked in a second clone with a stand-in
signoff on PATH: one that prints a "not measured" row makes the target fail whether it exits 0 or
1, and one that prints a met row lets it pass. The commit after it adds a missed row to what fails
the target.

## 8. Device count

`make test` counts the slice's devices (tests/devcount.py, schematic count): 1,598 sg13_lv devices
and 16 registers, against a plan of at most 1,700. The extracted core has 202 devices, since its
3 um clamps and its RD driver are drawn as two fingers each.
