# maprf: a 16 x 16 register file with current-mode sensing, IHP SG13G2

maprf is a register-file hard macro for the packet-processing core of an optical-link chip:
16 words of 16 bits, one write port (W) and two read ports (A, B), on IHP SG13G2 with sg13_lv
devices, for 1.08 to 1.32 V and -20 to 100 C, at 200 MHz at every corner. A cycle writes while
CLK is high and reads while it is low, so a read returns the word written earlier in the same
cycle. Reads are current-mode: PMOS clamps hold each read bitline near VDD, an always-on PMOS
equalizer sits between the two bitlines of a port, and a cross-coupled, phase-controlled sense
amplifier (after Kristovski and Pogrebnoy, as used in the five-port current-mode register file of
the references) decides from the cell's current, so the bitlines move by tens of millivolts only.

Every block is on transistors (hand-written SPICE); the input registers are synthesised from
SystemVerilog to kit cells; the core, one read column (16 cells and port A's sense path), is drawn
by a script, clean in DRC and LVS, and extracted; the whole macro is simulated as one full column
with the extracted core and the critical row. A timed SystemVerilog model (model/maprf.sv) takes
its parameters from block runs at each corner and is checked against the transistors; the input
registers have a self-checking bench around the model, a reset test in Icarus and a run through
the kit's stock OpenROAD flow. doc/datasheet.md is the integrator's datasheet.

## Block diagram

```
 CLK RST_N  WE WA[3:0] WD[15:0]  REA RAA[3:0]  REB RAB[3:0]            IBIAS (iclamp drawn out)
  |    |     |     |       |       |      |      |      |                  |
 +v----v-----v-----v-------v-------v------v------v------v--+          +----v-----+
 | rf_ctrl: 31 input registers, kit sg13g2_dfrbpq_1/_2      |          | rf_bias  |
 +--+--------+------------+-----------+---------------------+          | diode    |
    | WE,REA,REB  WA        RAA         RAB     WD[i]                   | PMOS, VBP|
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

Blocks, one a file, in circuits/ (ports and reasons in each file's comments): rf_cell.sp
(rf_half, rf_cell), rf_sense.sp, rf_bias.sp, rf_wrdrv.sp, rf_dec.sp, rf_wldrv.sp, rf_timing.sp,
rf_colcore.sp (the 16 cells of a column and port A's sense path: the drawn core), and the
simulation top maprf_slice.sp (one full column, the last; row 15 with 15 real load cells; the
other columns as measured pin loads). The registers are rtl/rf_ctrl.sv, synthesised by `make`.
The core's layout is drawn by layout/rf_colcore.py (`make layout`).

## Pins

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | one supply, 1.08 to 1.32 V |
| CLK | in | 200 MHz, 50% duty; inputs are sampled at its rising edge; writes while high, reads while low |
| RST_N | in | asynchronous reset of the input registers; while low no write or read is issued |
| WE, WA[3:0], WD[15:0] | in | write enable, address, data |
| REA, RAA[3:0] / REB, RAB[3:0] | in | read enable and address, ports A and B |
| RDA[15:0], RDB[15:0] | out | read data: valid at most 2.2 ns after the falling CLK edge, held until the next read of that port |
| IBIAS | in | clamp reference: the chip's reference draws iclamp (20 uA, 18 at ss_cold, 22 at ff_hot) out of this pin (an NMOS sink on the chip; a cascoded kit NMOS mirror in the benches) |

IBIAS pin voltage, the compliance left to the chip's sink (read bench on the extracted column, the release run of commit 7d67f75,
2026-12-23, doc/review.md): 0.695 V at tt, 0.595 ss_cold, 0.802 ff_hot, 0.599 sf_cold, 0.498 fs_hot; the sink drew iclamp within 0.17 to 0.89%. The benches' sink stays within 1% of iclamp above 0.40 V. After a fast supply ramp the bias
is slow (its loop is stable: phase margin 93 to 98 degrees, unity gain at 9.5 to 13 MHz,
benches/biasloop.sp, row bias_stability): the clamp gates lift VBP to 0.53 to 0.63 V and it comes back within 5 mV of its
value in 254 ns at tt, 359 ns at fs_hot and 552 ns at ss_cold (tests/cases/biasup.sp, schematic,
the macro's 64 clamp gates on VBP, `signoff sim signoff/maprf.toml biasup --corner C`,
2026-12-22): wait 1 us after the supply is up before the first read.

## Layout

![rf_colcore layout](doc/rf_colcore_layout.png)

rf_colcore, drawn by layout/rf_colcore.py (`make layout`, a few seconds; writes
build/layout/rf_colcore.gds, never committed), picture by layout/plot.py (command in its header):
one column 7.20 um wide and 52.45 um tall (378 um2; 445 before the sense path's redraw): the 16
cells of 7.20 x 1.60 um, mirrored in pairs so neighbours share their contacts, a tie row above row
15 and below row 0, and port A's sense path below (24.85 um), its clamps, input switches and both
cross-coupled pairs mirror images about the bitline pair's centre line. The sense amplifier's
outputs SO and SOB are drawn short and alike: each is one Metal1 strap over its drains and one
poly line through the gates it drives, straight down from the cross-coupled pairs to the set or
reset NAND, with no SO or SOB wire on Metal2 or Metal3. Bitlines and supplies run along on Metal2,
the three wordlines of each row across on Metal3, edge to edge, so 16 columns abut; the sense
path's supplies are strapped on Metal4. No PCell is used: devices are drawn from the kit's layers
so that rows share their diffusion contacts. Extracted wiring: 14.1 fF on each port A bitline,
14.4 fF on port B's, 11.0 fF on each write bitline, 1.29 fF on each of SO and SOB (6.3 and 6.2 fF
before the redraw; capacitance only, parasitics = "c"). `signoff run signoff/rf_colcore.toml`: DRC
clean, LVS match, column_swing met at every corner, the layout fault caught (section Results names
the run).

## Results

The slice benches (rw, read, power, leak) simulate the **extracted** core rf_colcore with every
other block as its **schematic** (hand-written SPICE with junction areas and estimated wire loads
on the decoder, wordline and shared nets), as the specification holds them; mc and rsnm are on the
**schematic**, as it asks; colread is the extracted column alone; model_access compares the
**model** with the read deck on the extracted column. Corners of signoff/corners.toml: tt (1.20 V,
27 C), ss_cold (1.08 V, -20 C), ff_hot (1.32 V, 100 C), sf_cold (1.08 V, -20 C), fs_hot (1.08 V,
100 C). The table is written by scripts/datasheet.py from the whole run it names (here the release
run, `RELEASE=1 bash .ci/run` on a clean clone of commit 7d67f75, 2026-12-23, its build/ci/:
doc/review.md, section Release); the
datasheet (doc/datasheet.md) has the same run's read path, model stages, power and leakage parts,
mismatch spread and logic figures.

<!-- generated by scripts/datasheet.py: rows -->
Run: `build/ci/maprf` (signoff's verdict: no report.json) and `build/ci/rf_colcore` (PASS).

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | least margin |  | simulated on |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | <= 0 | 0 |  |  |  |  | 0 | met | extracted column |
| function_corners | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | met | extracted column |
| access | <= 2.2 ns | 0.971 | 1.674 | 0.679 | 1.238 | 1.261 | 0.526 ns | met | extracted column |
| swing | <= 60 mV | 34.47 | 25.43 | 37.26 | 22.21 | 32.7 | 22.74 mV | met | extracted column |
| mismatch_read (40 samples, worst) | <= 0 |  | 0 |  |  |  | 0 | met | schematic |
| rsnm | >= 120 mV | 224.4 | 240.1 | 179.5 | 244.2 | 156.4 | 36.37 mV | met | schematic |
| power | <= 3.5 mW | 1.843 |  |  |  |  | 1.657 mW | met | extracted column |
| access_typ | <= 1.6 ns | 0.971 |  |  |  |  | 0.629 ns | met (stretch) | extracted column |
| leakage | <= 850 pA |  |  | 31,900 |  |  | -31,050 pA | missed (stretch) | extracted column |
| model_access | <= 15 % | 4.246 | 4.276 | 7.189 | 1.541 | 4.507 | 7.811 % | met | model against the extracted column |
| logic_bench | <= 0 | 0 |  |  |  |  | 0 | met | RTL and model (Icarus) |
| logic_reset | <= 0 | 0 |  |  |  |  | 0 | met | RTL and kit-cell netlist (Icarus) |
| flow_setup | >= 0 ns | 0.0943 |  |  |  |  | 0.0943 ns | met | routed rf_ctrl (OpenROAD, OpenSTA) |
| flow_hold | >= 0 ns | 0.202 |  |  |  |  | 0.202 ns | met | routed rf_ctrl (OpenROAD, OpenSTA) |
| flow_routing | <= 0 | 0 |  |  |  |  | 0 | met | routed rf_ctrl (OpenROAD) |
| bias_startup | <= 1000 ns | 254.3 | 551.7 | 101 | 357.5 | 358.7 | 448.3 ns | met | schematic (rf_bias, 64 clamp gates) |
| bias_stability | >= 45 deg | 94.59 | 93.19 | 98.24 | 93.62 | 94.06 | 48.19 deg | met | schematic (rf_bias, 64 clamp gates) |
| row_select | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | met | schematic (rf_rows alone) |
| wordline_timing | <= 750 ps | 344.5 | 572.7 | 235.7 | 419.2 | 449.4 | 177.3 ps | met | schematic (periphery block deck) |
| column_swing | <= 60 mV | 34.47 | 25.23 | 37.18 | 22.23 | 32.71 | 22.82 mV | met | extracted column alone |
<!-- end rows -->

The run's verdict FAIL is its faults check alone: every row above passed or, for the stretch
row leakage, was printed; two planted faults ran past signoff's hour for a fault and were
re-aimed (doc/review.md, section Release).

Sweep corners (doc/sweeps.md, `make sweeps` at commit f570f7d, extracted column): ss 1.08 V 100 C:
0 wrong reads, access 1.716 ns, swing 31.8 mV; ff 1.32 V -20 C: 0 wrong reads, access 0.672 ns,
swing 55.4 mV.

## Commands

```
make          # synthesises the input registers to kit cells (build/rtl/) and draws the core
              # (build/layout/rf_colcore.gds): about 1 minute
make layout   # the core's layout alone: a few seconds
make demo     # the write-read bench at tt, then the read bench: about 10 minutes on one core
```

`make test` runs the project's own tests (tests/run_tests.py: generated benches current, the
slice's device and register count, the planted faults apply; under a minute); `make blocks` runs
the block decks of tests/cases (pin capacitances, periphery timing, registers; a few minutes);
`make benches` rewrites the generated slice benches from benches/gen_benches.py (seconds); `make
sweeps` runs read and rw at the two sweep corners and writes doc/sweeps.md (about 30 minutes on
four cores, not in CI); `make flow` takes rf_ctrl through the stock OpenROAD flow and prints its
slack and routing violations (flow/run_flow.sh, about a minute on two cores); `make plots` draws
the datasheet's plots (scripts/plot_*.py, matplotlib in a venv under build/; about 30 minutes
for the read waveforms); `bash benches/logic/run.sh` runs the logic's bench and reset test
(seconds); `signoff sim signoff/maprf.toml model --corner C` runs the model bench at one corner
(about 5 minutes: its block runs, the model in Icarus and the read deck's access case on
transistors);
`python3 scripts/datasheet.py RUN` rewrites the datasheet's and this file's tables from a whole
signoff run; `make check` runs the whole CI (.ci/run; its time is in doc/review.md, section CI);
`RELEASE=1 bash .ci/run` cuts a release: the same CI with `signoff run --release` on each
configuration (doc/review.md, section Release).

The model is used in a chip's simulation as `iverilog -g2012 -I model model/maprf.sv
rtl/rf_ctrl.sv ...`, the corner chosen by maprf's parameter CORNER (doc/datasheet.md, section
The model).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`);
it is not part of this repository. `signoff run signoff/maprf.toml` runs every bench at its
corners and mismatch samples and holds each figure to the specification's locked rows
(signoff/maprf.limits.toml, an equal copy of the lock). Its last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its reason. `signoff run signoff/rf_colcore.toml` judges the drawn column
(kind analog: DRC in the kit's KLayout deck, LVS by Magic and Netgen, extraction, the row
column_swing and the layout fault; signoff/rf_colcore.limits.toml is an equal copy of its lock).

CI (.ci/run) installs what it uses, checks that KLayout, Magic, Netgen, Yosys, ngspice, Icarus,
OpenROAD and OpenROAD-flow-scripts are there, builds from source (`make all`: the registers and the layout), runs `signoff run` whole on
each configuration in signoff/ side by side (rf_colcore on 2 cores, maprf on the rest), prints
signoff/pending, and runs `make test`.
