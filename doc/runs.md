# maprf run records

Each record below is written from a finished run and names its command, commit and date. The
figures say what they were simulated on: the extracted column (the slice with its drawn core
rf_colcore extracted, capacitance only, every other block as its schematic), the schematic, or the
model. The design review's findings and the runs that cover them are in doc/design_review.rst.

## 1. Release

RELEASE_SECTION

## 2. CI's time

CI runs `.ci/run` on a clean clone: it builds from source, runs `signoff run` whole on each
configuration in signoff/ side by side, prints signoff/pending and runs `make test`. Its aim is 30
minutes on 8 cores. The table below lists the whole runs recorded so far, the oldest first.

| commit | run | whole | maprf's spec check | maprf's faults check | what set the time |
|---|---|---|---|---|---|
| ec8589b | `.ci/run`, clean clone, empty HOME | 79 min | 2,943 s | 1,728 s | rw 27 min a corner on the extracted column; two faults on rw |
| 7d67f75 | `RELEASE=1 bash .ci/run`, clean clone | 47 min | 1,277 s | 1,572 s | the sense fault rerunning mc's 40 samples on one core |
| 6f00524 | `.ci/run`, clean clone, empty HOME (recorded by the review of the budgets and the release) | 54 min | | 1,819 s | as above |
CI_ROWS

CI_TEXT

## 3. Every row before and after

ROWS_SECTION

## 4. Read path

READ_SECTION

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
