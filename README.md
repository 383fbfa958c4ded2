# maprf: a 16 x 16 register file with current-mode sensing, IHP SG13G2

maprf is a register-file hard macro for the packet-processing core of an optical-link chip:
16 words of 16 bits, one write port (W) and two read ports (A, B), on IHP SG13G2 with sg13_lv
devices, for 1.08 to 1.32 V and -20 to 100 C, at 200 MHz at every corner. A cycle writes while
CLK is high and reads while it is low, so a read returns the word written earlier in the same
cycle. Reads are current-mode. PMOS clamps hold each read bitline near VDD, an always-on PMOS
equalizer sits between the two bitlines of a port, and a cross-coupled, phase-controlled sense
amplifier (after Kristovski and Pogrebnoy, as used in the five-port current-mode register file of
the references) decides from the cell's current, so the bitlines move by tens of millivolts only.
A standby pin, SLP, keeps the data at a fraction of the leakage: the array's NMOS sources rise on a
rail of their own (VSSA), thick-oxide switches cut the periphery off, and an always-on sequencer
orders entry and exit.

Every block is on transistors, as hand-written SPICE. The input registers are synthesised from
SystemVerilog to kit cells. The core, one read column of 16 cells with port A's sense path, is
drawn by a script, clean in DRC and LVS, and extracted. The macro is simulated as one full column
with the extracted core and the critical row. A timed SystemVerilog model (model/maprf.sv) takes
its parameters from block runs at each corner and is checked against the transistors. The input
registers have a self-checking bench around the model, a reset test in Icarus and a run through
the kit's stock OpenROAD flow. doc/datasheet.md is the integrator's datasheet.

## 1. Block diagram

```
 CLK RST_N  WE WA[3:0] WD[15:0]  REA RAA[3:0]  REB RAB[3:0]            IBIAS (iclamp drawn out)
  |    |     |     |       |       |      |      |      |                  |
 +v----v-----v-----v-------v-------v------v------v------v--+          +----v-----+
 | rf_ctrl: 31 input registers, kit sg13g2_dfrbpq_1/_2      |          | rf_bias  |
 +--+--------+------------+-----------+---------------------+          | level-   |
    | WE,REA,REB  WA        RAA         RAB     WD[i]                   | shifted  |
 +--v-------+ +--v----+   +--v----+   +--v----+   |                    +----+-----+
 | rf_timing| | rf_dec| W | rf_dec| A | rf_dec| B |                         | VBP
 | PW PRA   | +--+----+   +--+----+   +--+----+   |                         |
 | PRB SACA | 16 x rf_wldrv 16 x rf_wldrv 16 x rf_wldrv                     |
 | SACB     |    | WWL0..15   | RWLA0..15  | RWLB0..15                      |
 +--+-------+ +--v------------v------------v------------------------------+  |
    |         | 16 rows x 16 columns of rf_cell (10T: cross-coupled        |  |
    |         | inverters, write pass pair, port A pair, port B pair)      |  |
    |         +--+-------------------------+-------------------------+----+  |
    |            | WBL/WBLB (rf_wrdrv x16)  | RBLA/RBLAB per column   | RBLB/RBLBB
    | SACA,SACB  |                 +--------v--------+       +--------v--------+
    +------------------------------> rf_sense x16 (A)|       | rf_sense x16 (B)|<-- VBP
                                   | clamps, equal., |       |                 |
                                   | SA, SR latch    |       |                 |
                                   +--------+--------+       +--------+--------+
                                            RDA[15:0]                 RDB[15:0]
```

Each block is one file in circuits/: rf_cell.sp (rf_half, rf_cell), rf_sense.sp, rf_bias.sp
(rf_bias_core, rf_bias), rf_wrdrv.sp, rf_dec.sp, rf_wldrv.sp, rf_rows.sp (the three decoders and
48 wordline drivers), rf_timing.sp, rf_foot.sp (a column's footer and VSSA clamp), rf_pswitch.sp
(a column's switch pair), rf_phead.sp (the shared periphery's header), rf_sleep.sp (the standby
sequencer), rf_colcore.sp (the drawn core) and the simulation top
maprf_slice.sp (one full column, the last, and row 15 with 15 real load cells; the other columns
as measured pin loads). The reason for each device's size stands beside it, and the ports and
operation of each block are in the datasheet, section Circuit description. The registers are
rtl/rf_ctrl.sv, synthesised by `make`; the core's layout is drawn by layout/rf_colcore.py.

## 2. Pins

The macro's pins are listed below; the datasheet, section Pins, gives their timing and loads.

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | one supply, 1.08 to 1.32 V |
| CLK | in | 200 MHz, 50% duty; inputs are sampled at its rising edge; writes while high, reads while low |
| RST_N | in | asynchronous reset of the input registers; while low no write or read is issued |
| WE, WA[3:0], WD[15:0] | in | write enable, address, data |
| REA, RAA[3:0] / REB, RAB[3:0] | in | read enable and address, ports A and B |
| SLP | in | standby: taken at a rising CLK edge, left at once when it falls; it may change only in a cycle whose rising edge sampled WE, REA and REB low, CLK must stop low while it is high, and the first access must come at least t_wake = 100 ns after it falls |
| RDA[15:0], RDB[15:0] | out | read data, valid at most 2.2 ns after the falling CLK edge, held until the next read of that port; low in standby, unknown after a wake until the port's next read |
| IBIAS | in | clamp reference: the chip's reference draws iclamp (20 uA, 18 at ss_cold, 22 at ff_hot) out of this pin through an NMOS sink |

The IBIAS pin sits at 0.695 V at tt, 0.595 V at ss_cold, 0.802 V at ff_hot, 0.599 V at sf_cold
and 0.498 V at fs_hot, which is the compliance left to the chip's sink; the benches' cascoded kit
NMOS sink drew iclamp within 0.17 to 0.89% there (read bench, extracted column, the release run of
section Results). The clamp bias loop is stable, with a phase margin of 93 to 98 degrees and unity
gain at 9.5 to 13 MHz (benches/biasloop.sp, row bias_stability, the same run). After a fast supply ramp the
clamp gates lift VBP to 0.53 to 0.75 V, and it comes back within 5 mV of its value in 254 ns at
tt, 359 ns at fs_hot and 552 ns at ss_cold (tests/cases/biasup.sp, row bias_startup, the same run,
schematic with the macro's 64 clamp gates on VBP). The chip must therefore wait 1 us after the supply is up
before the first read.

## 3. Layout

![rf_colcore layout](doc/rf_colcore_layout.png)

rf_colcore is drawn by layout/rf_colcore.py (`make layout`, a few seconds), which writes
build/layout/rf_colcore.gds (never committed); layout/plot.py draws the picture. The column holds
the 16 cells of 7.20 x 1.60 um, mirrored in pairs so that neighbours share their contacts, a tie
row above row 15 and below row 0, the foot with the column's thick-oxide footer (16 fingers of
6 um) and VSSA clamp, and port A's sense path below. VSSA runs on tracks of its own, apart from the
substrate ties on VSS. The sense path's
clamps, input switches and both cross-coupled pairs are mirror images about the bitline pair's
centre line. The sense amplifier's outputs SO and SOB are drawn short and alike: each is one
Metal1 strap over its drains and one poly line through the gates it drives, with no SO or SOB
wire on Metal2 or Metal3. Bitlines and supplies run along the column on Metal2 and the three
wordlines of each row across it on Metal3, edge to edge, so 16 columns abut. The sense path's
supplies are strapped on Metal4. No PCell is used, so that rows can share their diffusion
contacts.

The column's area is given two ways. At its 7.20 um pitch it takes 7.20 x 73.03 um, 525.8 um2,
the area a column adds when 16 are abutted (32.9 um2 a bit for the cells, the foot and port A's
sense path; 23.6 before the standby foot). Its bounding box, as signoff reports it, is 7.90 x
73.03 um, 576.94 um2, because the NWell reaches 0.35 um past each side, where abutted columns
share it.

The extraction (capacitance only, signoff's netlists/rf_colcore.spice of the release run) gives
14.1 fF of wiring on each port A bitline, 14.4 fF on port B's, 11.0 fF on each write bitline and
1.29 fF on each of SO and SOB, summed over the capacitors on each net.

## 4. Results

The slice benches (rw, read, power, leak) simulate the **extracted** core rf_colcore with every
other block as its **schematic** (hand-written SPICE with junction areas and estimated wire loads
on the decoder, wordline and shared nets). mc, rsnm and sense run on the **schematic**, as the
specification asks; colread is the extracted column alone; model_access compares the **model**
on the model bench's own block runs, and model_shipped the model as shipped, with the read deck on
the extracted column. The corners are those of signoff/corners.toml: tt
(1.20 V, 27 C), ss_cold (1.08 V, -20 C), ff_hot (1.32 V, 100 C), sf_cold (1.08 V, -20 C) and
fs_hot (1.08 V, 100 C). The table is written by scripts/datasheet.py from the whole run it names,
and the datasheet has the same run's read path, model stages, power and leakage parts, mismatch
spread and logic figures.

<!-- generated by scripts/datasheet.py: rows -->
Run: `build/ci/maprf` (signoff's verdict: PASS) and `build/ci/rf_colcore` (PASS).

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | least margin |  | simulated on |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | <= 0 | 0 |  |  |  |  | 0 | met | extracted column |
| function_corners | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | met | extracted column |
| access | <= 2.2 ns | 1.093 | 1.935 | 0.753 | 1.422 | 1.42 | 0.265 ns | met | extracted column |
| swing | <= 60 mV | 33.38 | 24.45 | 36.29 | 21.35 | 31.43 | 23.71 mV | met | extracted column |
| mismatch_read (40 samples, worst) | <= 0 |  | 0 |  |  |  | 0 | met | schematic |
| rsnm | >= 120 mV | 203.6 | 244.1 | 128.3 | 232.6 | 136.3 | 8.317 mV | met | schematic |
| power | <= 3.5 mW | 1.857 |  |  |  |  | 1.643 mW | met | extracted column |
| access_typ | <= 1.6 ns | 1.093 |  |  |  |  | 0.507 ns | met (stretch) | extracted column |
| leakage | <= 850 pA |  |  | 789.3 |  |  | 60.71 pA | met (stretch) | extracted column |
| model_access | <= 15 % | 1.031 | 7.195 | 1.337 | 4.459 | 0.813 | 7.805 % | met | model against the extracted column |
| logic_bench | <= 0 | 0 |  |  |  |  | 0 | met | RTL and model (Icarus) |
| logic_reset | <= 0 | 0 |  |  |  |  | 0 | met | RTL and kit-cell netlist (Icarus) |
| flow_setup | >= 0 ns | 0.0943 |  |  |  |  | 0.0943 ns | met | routed rf_ctrl (OpenROAD, OpenSTA) |
| flow_hold | >= 0 ns | 0.202 |  |  |  |  | 0.202 ns | met | routed rf_ctrl (OpenROAD, OpenSTA) |
| flow_routing | <= 0 | 0 |  |  |  |  | 0 | met | routed rf_ctrl (OpenROAD) |
| bias_startup | <= 1000 ns | 259.9 | 561.1 | 109.3 | 362.7 | 368.2 | 438.9 ns | met | schematic (rf_bias, 64 clamp gates) |
| bias_stability | >= 45 deg | 94.74 | 93.21 | 98.91 | 93.73 | 94.15 | 48.21 deg | met | schematic (rf_bias, 64 clamp gates) |
| standby_function | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | met | extracted column |
| standby_wake | <= 1000 ns | 61.85 | 81.72 | 57.01 | 66.93 | 67.86 | 918.3 ns | met | extracted column |
| standby_wordlines | <= 0.1 V | 0.00044 | 0.000545 | 0.000503 | 0.000339 | 0.000311 | 0.0995 V | met | extracted column |
| standby_rd_low | >= 0 ns | 7.736 | 1.311 | 9.868 | 4.687 | 5.342 | 1.311 ns | met | extracted column |
| standby_rd_hold | >= 0 ns | 3.12 | 8.846 | 1.192 | 5.434 | 5.414 | 1.192 ns | met | extracted column |
| retention (40 samples, worst) | <= 0 |  |  |  | 0 |  | 0 | met | schematic (one rf_cell, VSSA as a rail) |
| standby_retention_rail | >= 0.5 V | 0.737 | 0.6 | 0.786 | 0.574 | 0.611 | 0.0739 V | met | schematic (one column's cells and rf_foot) |
| standby_cells | <= 650 pA |  |  | 610.5 |  |  | 39.46 pA | met | schematic (one column's cells and rf_foot) |
| row_select | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | met | schematic (rf_rows alone) |
| sense_decision | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | met | schematic (rf_sense alone, one rf_cell) |
| wordline_timing | <= 750 ps | 358 | 616.6 | 242.2 | 440.7 | 472.8 | 133.4 ps | met | schematic (periphery block deck) |
| standby_sequence | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | met | schematic (rf_sleep alone) |
| bias_wake | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | met | schematic (rf_bias, rf_sleep, 64 clamp gates) |
| model_shipped | <= 15 % | 1.031 | 7.195 | 1.337 | 4.459 | 0.813 | 7.805 % | met | shipped model against the extracted column |
| model_params_shipped | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | met | shipped model's table against the model bench's block runs |
| column_swing | <= 60 mV | 34.14 | 24.93 | 36.93 | 21.99 | 32.3 | 23.07 mV | met | extracted column alone |
<!-- end rows -->

The run named above is the release, `RELEASE=1 bash .ci/run` on a clean clone of commit 29140c3
(2026-12-24), and its verdict is SIGNOFF PASS on both configurations (doc/runs.md, section
Release). Every row is met at every corner, the two stretch rows too: access_typ at 1.093 ns and
leakage at 789.3 pA a bit in standby at ff_hot. The standby mode costs access 11 to 16% at every
corner (1.935 ns at ss_cold, where the plan asked 1.7) and read SNM at the hot corners (128.3 mV
at ff_hot), both within their limits (doc/runs.md, section Every row before and after).
row_select, sense_decision, wordline_timing, model_shipped, model_params_shipped and the standby
rows other than leakage are rows of the project's own, on short block benches, the model bench or
the slice.

The crossings of the specification's ranges were run on the two blocks that the sense path's
redraw touched, and `make sweeps` reran read and rw on the slice at ss, 1.08 V, 100 C and ff,
1.32 V, -20 C (doc/runs.md, section Crossings; doc/sweeps.md). Every read there was right. The
worst bitline swing of the macro is 41.1 mV, at ff, 1.32 V, -20 C (commit 4ca3114, extracted
column), within the 60 mV limit.

## 5. Commands

The everyday commands are these:

```
make          # synthesises the input registers to kit cells (build/rtl/) and draws the core
              # (build/layout/rf_colcore.gds): a few seconds
make demo     # builds both, then the write-read bench and the read bench at tt: 10 minutes
make test     # the project's own tests: a few seconds
make check    # the whole CI (.ci/run): about 65 minutes on 8 cores (doc/runs.md, section 2)
```

`make demo` prints each bench's rows and keeps its logs in build/demo; it fails when a run fails,
misses a row or measures nothing. Its 10 minutes were measured on a fresh clone (doc/runs.md,
section First command on a fresh clone). `make test` runs tests/run_tests.py: the generated benches are current, the
slice holds at most 1,700 devices and 16 registers, every planted fault's patch applies, and the
datasheet script refuses an unfinished run. `make blocks` runs the block decks of tests/cases (pin
capacitances, periphery timing, registers; a few minutes). `make benches` rewrites the generated
slice benches from benches/gen_benches.py. `make sweeps` runs read and rw at the two sweep corners
and writes doc/sweeps.md (about 12 minutes on four cores, not in CI). `make flow` takes rf_ctrl
through the stock OpenROAD flow and prints its slack and routing violations (about a minute on two
cores). `make plots` draws the datasheet's plots (matplotlib in a venv under build/; about 30
minutes for the read waveforms). `bash benches/logic/run.sh` runs the logic's bench and reset test
in seconds. `signoff sim signoff/maprf.toml model --corner C` runs the model bench at one corner
in a few minutes, and `python3 benches/model/run.py --table RUN...` then rewrites
model/maprf_params.svh from its runs at the five corners. `python3 scripts/datasheet.py RUN` rewrites the datasheet's and this file's
tables from a finished whole run. `RELEASE=1 bash .ci/run` cuts a release: the same CI with
`signoff run --release` on each configuration (doc/runs.md, section Release).

The model is used in a chip's simulation as `iverilog -g2012 -I model model/maprf.sv
rtl/rf_ctrl.sv ...`, the corner chosen by maprf's parameter CORNER (doc/datasheet.md, section
The model).

## 6. Sign-off and CI

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`); it
is not part of this repository. `signoff run signoff/maprf.toml` runs every bench at its corners
and mismatch samples and holds each figure to the specification's locked rows
(signoff/maprf.limits.toml, an equal copy of the lock). Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its reason. `signoff run signoff/rf_colcore.toml` judges the drawn column:
DRC in the kit's KLayout deck, LVS by Magic and Netgen, extraction, the row column_swing and the
layout fault (signoff/rf_colcore.limits.toml is an equal copy of its lock).

CI (.ci/run) installs what it uses and stops with the tool's name when KLayout, Magic, Netgen,
Yosys, ngspice, Icarus, OpenROAD or OpenROAD-flow-scripts is missing. It builds from source (`make
all`), runs `signoff run` whole on each configuration in signoff/ at once (maprf on every core,
rf_colcore on two more), prints signoff/pending and runs `make test`. At its end it prints each
configuration's time and its spec and faults lines. The design review's findings and the runs
that show them are in doc/design_review.rst, and the run records in doc/runs.md.
