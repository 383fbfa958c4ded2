# maprf run records

Each record below is written from a finished run and names its command, commit and date. The
figures say what they were simulated on: the extracted column (the slice with its drawn core
rf_colcore extracted, capacitance only, every other block as its schematic), the schematic, or the
model. The design review's findings and the runs that cover them are in doc/design_review.rst.

## 1. Release

The release is `RELEASE=1 bash .ci/run` on a clean clone of commit 29140c3 (2026-12-24, started
21:59 UTC, 8 cores, CI=true, an empty HOME, no standard input, a read-only copy of shared/ beside
the clone). Two other ngspice runs of one thread each shared the machine for its first 15 minutes.
It ran `signoff run signoff/maprf.toml --release --out build/ci/maprf -j 8` beside `signoff run
signoff/rf_colcore.toml --release --out build/ci/rf_colcore -j 2`, printed signoff/pending (no
open row), ran `make test` (6 passed, 0 failed) and exited 0 after 65 min 07 s. The verdicts and
checks are listed below.

| configuration | verdict | checks | time |
|---|---|---|---|
| maprf | SIGNOFF PASS | lock; spec 30 of 30 items in 3,440 s; faults 6 of 6 caught in 461 s | 65 min 01 s |
| rf_colcore | SIGNOFF PASS | lock; drc (277 s), lvs, pex; spec 2 of 2 items in 686 s; faults 1 of 1 caught in 12 s; area 576.94 um2 | 11 min 39 s |

Every row is met at every corner and none is pending, the two stretch rows too: access_typ 1.093
ns at tt and leakage 789.3 pA a bit at ff_hot (limit 850), extracted column. The model agrees with
the transistors' read access within 0.8 to 7.2% as shipped (model_shipped), and every shipped
parameter is the run's own (model_params_shipped). The model's standby delays bound RD's fall with
at least 1.31 ns to spare (standby_rd_low, ss_cold) and RD's departure with 1.19 ns
(standby_rd_hold, ff_hot). The planted faults were caught as follows.

| fault | slip | caught by |
|---|---|---|
| read_pass_as_pulldown | read pass devices as wide as the pull-down | rsnm: below 120 mV at 3 corners |
| write_row8_on_row0_select | row 8's write wordline driver on row 0's select | row_select: 2 wrong wordlines at every corner |
| sense_switch_on_sac | the sense amplifier's input switches gated by SAC instead of S | sense_decision: 3 wrong reads at every corner |
| port_b_address_from_port_a | port B's address register fed from RAA | logic_bench: 5,954 failures |
| wordline_driver_pmos_decimal | the wordline driver's PMOS 0.36 um for 3.6 um | wordline_timing: 957 ps at ss_cold (limit 750) |
| foot_clamp_left_out | the column's VSSA clamp left out of rf_foot | standby_retention_rail: below 0.5 V at every corner (0.26 V at best) |
| layout_switch_gate_open | a Metal2 stub to an input switch's gate left out | rf_colcore's lvs |

README's and the datasheet's tables were written from this run by `python3 scripts/datasheet.py
build/ci/maprf build/ci/rf_colcore`, and model/maprf_params.svh by `python3 benches/model/run.py
--table build/ci/maprf` (the same values as the table it replaced, which the run had checked; its
header now names the commit). The release before it was `RELEASE=1 bash .ci/run` on a clean clone
of commit f70c30d, SIGNOFF PASS after 59 min 35 s beside up to four other ngspice runs.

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
| 9bf6377 | `RELEASE=1 bash .ci/run`, clean clone, empty HOME, beside three other jobs | 104 min 38 s (failed) | 5,607 s | 664 s | the standby bench and leak past their 30 minutes |
| f70c30d | `RELEASE=1 bash .ci/run`, clean clone, empty HOME, beside up to four ngspice runs | 59 min 35 s | 3,013 s | 554 s | the standby bench, started after the locked rows' runs |
| 29140c3 | `RELEASE=1 bash .ci/run`, clean clone, empty HOME, beside two ngspice runs for 15 minutes (the release) | 65 min 07 s | 3,440 s | 461 s | the standby bench at a 100 ps step, started after the locked rows' runs |

Two changes brought CI inside its aim without easing a row, dropping a sample or a corner, or
shortening a pattern. The sense fault now reruns a deck of rf_sense alone (about 26 s a corner)
in place of mc's 40 samples, so the faults check fell from 1,572 s to 252 s. maprf's sign-off
takes every core beside the drawn column's two, in place of six.

The spec check is now close to its packing bound. In the release run its runs took about 8,450
core-seconds (from the run folders' file times): rw 2,660 s over its five corners, mc 2,040 s over
40 samples, read 1,590 s, the model bench 1,130 s, and the rest under 260 s each. Over 8 cores
that is 1,056 s, against the check's 1,076 s. The longest single run is rw at one corner, about
600 s, so a shorter CI needs less work in rw, mc or read, not a better order.

The standby mode added its benches, and CI is over its aim again. In the release of commit
f70c30d the spec check's runs took about 20,350 core-seconds on a machine that also carried up to
four other simulations: the standby bench 5,320 s over its five corners (1,171 s the longest), rw
4,950 s, mc 4,140 s, read 2,910 s, leak 900 s, and the rest under 650 s each. The locked rows'
runs start first, so the five standby runs began 30 minutes in. The time on a quiet machine is
the next record's.

In the release of commit 29140c3 the standby bench drives each RD into 30 fF and needs a 100 ps
largest step (doc/design-notes.md, section 8.14). Its five runs began 27 to 33 minutes in and took
23 to 25 minutes each beside the other runs, so the spec check took 3,440 s and CI 65 minutes. The
model bench's added block run (outchar) costs 1.5 to 3 minutes a corner.

## 3. Every row before and after

Before is the release of commit f70c30d (README's table at commit c15d095), after is the release
above. The table is written by `python3 scripts/compare_rows.py c15d095` from the two README
tables, and "not run" marks a row that the earlier run did not have. The model's t_out now comes
from the extracted column on its own rails, so model_access fell from 4.9 to 13.3% to 0.8 to 7.2%
(doc/design-notes.md, section 3.15). The standby bench's RD load of 30 fF moved standby_wake by
under 0.2 ns. The other rows are unchanged.

| row | limit | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after | sf_cold before | sf_cold after | fs_hot before | fs_hot after |
|---|---|---|---|---|---|---|---|---|---|---|---|
| function_tt | <= 0 | 0 | 0 |  |  |  |  |  |  |  |  |
| function_corners | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| access | <= 2.2 ns | 1.093 | 1.093 | 1.935 | 1.935 | 0.753 | 0.753 | 1.422 | 1.422 | 1.42 | 1.42 |
| swing | <= 60 mV | 33.38 | 33.38 | 24.45 | 24.45 | 36.29 | 36.29 | 21.35 | 21.35 | 31.43 | 31.43 |
| mismatch_read (40 samples, worst) | <= 0 |  |  | 0 | 0 |  |  |  |  |  |  |
| rsnm | >= 120 mV | 203.6 | 203.6 | 244.1 | 244.1 | 128.3 | 128.3 | 232.6 | 232.6 | 136.3 | 136.3 |
| power | <= 3.5 mW | 1.857 | 1.857 |  |  |  |  |  |  |  |  |
| access_typ | <= 1.6 ns | 1.093 | 1.093 |  |  |  |  |  |  |  |  |
| leakage | <= 850 pA |  |  |  |  | 789.3 | 789.3 |  |  |  |  |
| model_access | <= 15 % | 11.32 | 1.031 | 4.951 | 7.195 | 13.29 | 1.337 | 7.781 | 4.459 | 11.65 | 0.813 |
| logic_bench | <= 0 | 0 | 0 |  |  |  |  |  |  |  |  |
| logic_reset | <= 0 | 0 | 0 |  |  |  |  |  |  |  |  |
| flow_setup | >= 0 ns | 0.0943 | 0.0943 |  |  |  |  |  |  |  |  |
| flow_hold | >= 0 ns | 0.202 | 0.202 |  |  |  |  |  |  |  |  |
| flow_routing | <= 0 | 0 | 0 |  |  |  |  |  |  |  |  |
| bias_startup | <= 1000 ns | 259.9 | 259.9 | 561.1 | 561.1 | 109.3 | 109.3 | 362.7 | 362.7 | 368.2 | 368.2 |
| bias_stability | >= 45 deg | 94.74 | 94.74 | 93.21 | 93.21 | 98.91 | 98.91 | 93.73 | 93.73 | 94.15 | 94.15 |
| standby_function | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| standby_wake | <= 1000 ns | 61.72 | 61.85 | 81.58 | 81.72 | 56.99 | 57.01 | 66.8 | 66.93 | 67.8 | 67.86 |
| standby_wordlines | <= 0.1 V | 0.000435 | 0.00044 | 0.000547 | 0.000545 | 0.000484 | 0.000503 | 0.000342 | 0.000339 | 0.00029 | 0.000311 |
| standby_rd_low | >= 0 ns | not run | 7.736 | not run | 1.311 | not run | 9.868 | not run | 4.687 | not run | 5.342 |
| standby_rd_hold | >= 0 ns | not run | 3.12 | not run | 8.846 | not run | 1.192 | not run | 5.434 | not run | 5.414 |
| retention (40 samples, worst) | <= 0 |  |  |  |  |  |  | 0 | 0 |  |  |
| standby_retention_rail | >= 0.5 V | 0.737 | 0.737 | 0.6 | 0.6 | 0.786 | 0.786 | 0.574 | 0.574 | 0.611 | 0.611 |
| standby_cells | <= 650 pA |  |  |  |  | 610.5 | 610.5 |  |  |  |  |
| row_select | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sense_decision | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| wordline_timing | <= 750 ps | 358 | 358 | 616.6 | 616.6 | 242.2 | 242.2 | 440.7 | 440.7 | 472.8 | 472.8 |
| standby_sequence | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bias_wake | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| model_shipped | <= 15 % | not run | 1.031 | not run | 7.195 | not run | 1.337 | not run | 4.459 | not run | 0.813 |
| model_params_shipped | <= 0 | not run | 0 | not run | 0 | not run | 0 | not run | 0 | not run | 0 |
| column_swing | <= 60 mV | 34.14 | 34.14 | 24.93 | 24.93 | 36.93 | 36.93 | 21.99 | 21.99 | 32.3 | 32.3 |

## 4. Read path

The read path's stages below come from the release of commit 300a9f5's read bench (extracted
column). Each is the slowest over the bench's reads, in ps from the falling CLK edge at the macro
pin through VDD/2: the far-column read wordline at 50%, SAC at 50%, the decision (SO - SOB past
VDD/2) and RD at its load through VDD/2 (access).

| corner | far RWL at 50% | SAC at 50% | decision | access |
|---|---|---|---|---|
| tt | 332 | 493 | 718 | 971 |
| ss_cold | 536 | 758 | 1,253 | 1,674 |
| ff_hot | 236 | 363 | 502 | 679 |
| sf_cold | 408 | 593 | 913 | 1,238 |
| fs_hot | 433 | 641 | 933 | 1,261 |

With the standby mode, at ss_cold the far wordline is at 579 ps, SAC at 820, the decision at 1,378
and access at 1,935 ps (`signoff sim signoff/maprf.toml read --corner ss_cold`, commit ab0b7d3,
doc/design-notes.md, section 8.12): within the cycle's 750 ps for the wordline and the 2.2 ns
limit, and past the plan's 1.7 ns for access. The release's read figures at each corner are in
the datasheet, section Read path.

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

`make test` counts the slice's devices (tests/devcount.py, schematic count): 1,698 devices, the
standby mode's thick-oxide switches among them, and 16 registers, against a plan of at most
1,700.
