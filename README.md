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
with the extracted core and the critical row. The model, the logic's bench and flow and the
datasheet come later (signoff/pending lists every part not built yet).

## Block diagram

```
 CLK RST_N  WE WA[3:0] WD[15:0]  REA RAA[3:0]  REB RAB[3:0]            IBIAS (iclamp drawn out)
  |    |     |     |       |       |      |      |      |                  |
 +v----v-----v-----v-------v-------v------v------v------v--+          +----v-----+
 | rf_ctrl: 31 input registers, kit sg13g2_dfrbp_1          |          | rf_bias  |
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

IBIAS pin voltage, the compliance left to the chip's sink (read bench on the extracted column, CI's whole run): 0.695 V at tt, 0.595 ss_cold,
0.802 ff_hot, 0.599 sf_cold, 0.498 fs_hot; the sink drew iclamp within 0.17 to 0.89%. The benches' sink stays within 1% of iclamp above 0.40 V. After a fast supply ramp the bias
is slow: the clamp gates lift VBP to 0.53 to 0.63 V and it comes back within 5 mV of its
value in 254 ns at tt, 359 ns at fs_hot and 552 ns at ss_cold (tests/cases/biasup.sp, schematic,
the macro's 64 clamp gates on VBP, `signoff sim signoff/maprf.toml biasup --corner C`,
2026-12-22): wait 1 us after the supply is up before the first read.

## Layout

![rf_colcore layout](docs/rf_colcore_layout.png)

rf_colcore, drawn by layout/rf_colcore.py (`make layout`, a few seconds; writes
build/layout/rf_colcore.gds, never committed), picture by layout/plot.py (command in its header):
one column 7.20 um wide and 56.37 um tall (445 um2): the 16 cells of 7.20 x 1.60 um, mirrored in
pairs so neighbours share their contacts, a tie row above row 15 and below row 0, and port A's
sense path below (28.8 um), its clamps, input switches and both cross-coupled pairs mirror images
about the bitline pair's centre line. Bitlines and supplies run along on Metal2, the three
wordlines of each row across on Metal3, edge to edge, so 16 columns abut; the sense path's
supplies are strapped on Metal4. No PCell is used: devices are drawn from the kit's layers so that
rows share their diffusion contacts. Extracted wiring: 14.2 fF on each port A bitline, 14.4 fF on
port B's, 11.0 fF on each write bitline, 6.3 and 6.2 fF on the sense amplifier's SO and SOB
(capacitance only, parasitics = "c"). `signoff run signoff/rf_colcore.toml`: DRC clean, LVS
match, column_swing met at every corner, the layout fault caught (2026-12-22 23:10: SIGNOFF
PASS).

## Results

The slice benches (rw, read, power, leak) simulate the **extracted** core rf_colcore with every
other block as its **schematic** (hand-written SPICE with junction areas and estimated wire loads
on the decoder, wordline and shared nets), as the specification holds them; mc and rsnm are on the
**schematic**, as it asks; colread is the extracted column alone. Corners of signoff/corners.toml:
tt (1.20 V, 27 C), ss_cold (1.08 V, -20 C), ff_hot (1.32 V, 100 C), sf_cold (1.08 V, -20 C),
fs_hot (1.08 V, 100 C). Every maprf figure is from CI's whole run on a clean clone of commit 2fbf68c
(docs/review.md, section CI: `signoff run signoff/maprf.toml`); the column's own figures from
`signoff run signoff/rf_colcore.toml` (2026-12-22 23:10); the sweep corners from `make sweeps`
(docs/sweeps.md).

| row (limit) | figure | corners | bench, netlist |
|---|---|---|---|
| function_tt: write-read pattern at tt, wrong bits (0) | 0 wrong of 92 scored reads | tt | rw, 47 cycles, both read ports, extracted column |
| function_corners: the same at every corner (0; extracted column) | 0 wrong at each corner (92 reads each) | all five | rw, extracted column |
| access: falling CLK to RD at its load (<= 2.2 ns, worst corner; extracted) | 1.900 ns at ss_cold; 1.032 tt, 0.712 ff_hot, 1.352 sf_cold, 1.332 fs_hot | all five | read, extracted column |
| swing: read bitline differential (<= 60 mV; extracted) | 49.1 mV at ff_hot; 45.3 tt, 33.3 ss_cold, 29.2 sf_cold, 41.9 fs_hot (largest over single-port, split-row and same-row reads) | all five | read, extracted column |
| column_swing: the same on the column alone (<= 60 mV; extracted) | 48.6 mV at ff_hot; 44.5 tt, 32.1 ss_cold, 28.5 sf_cold, 41.1 fs_hot (`signoff run signoff/rf_colcore.toml`, 2026-12-22 23:10) | all five | colread, extracted column |
| mismatch_read: 40 samples read 0 and 1 on both ports (0 wrong) | 0 wrong reads; decision 504 to 648 ps after SAC | ss_cold, 40 samples | mc, schematic |
| rsnm: read SNM, both read ports on (>= 120 mV) | 156.3 mV at fs_hot; 179.5 ff_hot, 224.4 tt, 240.1 ss_cold, 244.2 sf_cold (3 crossings each) | all five | rsnm, schematic |
| power: all ports, random data, 200 MHz (<= 3.5 mW) | 1.866 mW (16 x 82.4 uW a column, 0.523 mW shared, the rest rf_bias) | tt | power, extracted column |
| access_typ, stretch (<= 1.6 ns at tt; extracted) | 1.032 ns | tt | read, extracted column |
| leakage, stretch (<= 850 pA a bit) | 31,200 pA a bit: missed (cells 6,384, column periphery 10,809, shared periphery 14,006 of which the bias's level shift 4,269; reference 22.20 uA apart) | ff_hot | leak, extracted column |
| drc, lvs, pex of rf_colcore (zero errors, match) | DRC clean, LVS match, pex: SIGNOFF PASS (same run) | | signoff/rf_colcore.toml |
| model_access (<= 15%) | not built (third issue) | | |
| logic bench, reset, flow slack and routing | not built (third issue) | | |

Sweep corners (docs/sweeps.md, extracted column): ss 1.08 V 100 C: 0 wrong reads, access
1.716 ns, swing 31.8 mV; ff 1.32 V -20 C: 0 wrong reads, access 0.672 ns, swing 55.4 mV.

Read-path figures of the design review (read bench, extracted column): SAC 124 to 222 ps after the
far-column wordline (window 100 to 250); decision to the wordline's fall at least 372 ps (ss_cold,
24% of the pulse: the plan's 30% is not met there); full list in docs/review.md.

## Commands

```
make          # synthesises the input registers to kit cells (build/rtl/) and draws the core
              # (build/layout/rf_colcore.gds): about 1 minute
make layout   # the core's layout alone: a few seconds
make demo     # the write-read bench at tt, then the read bench: about 35 minutes on one core
```

`make test` runs the project's own tests (tests/run_tests.py: generated benches current, the
slice's device and register count, the planted faults apply; under a minute); `make blocks` runs
the block decks of tests/cases (pin capacitances, periphery timing, registers; a few minutes);
`make benches` rewrites the generated slice benches from benches/gen_benches.py (seconds); `make
sweeps` runs read and rw at the two sweep corners and writes docs/sweeps.md (about 30 minutes on
four cores, not in CI); `make check` runs the whole CI (.ci/run; 77 minutes on 8 cores in its last run, which was not green: docs/review.md, section CI on 8 cores).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`);
it is not part of this repository. `signoff run signoff/maprf.toml` runs every bench at its
corners and mismatch samples and holds each figure to the specification's locked rows
(signoff/maprf.limits.toml, an equal copy of the lock). Its last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its reason; maprf stands there until the model, the logic's bench and
flow and the datasheet are built. `signoff run signoff/rf_colcore.toml` judges the drawn column
(kind analog: DRC in the kit's KLayout deck, LVS by Magic and Netgen, extraction, the row
column_swing and the layout fault; signoff/rf_colcore.limits.toml is an equal copy of its lock).

CI (.ci/run) installs what it uses, checks that KLayout, Magic, Netgen, Yosys and ngspice are
there, builds from source (`make all`: the registers and the layout), runs `signoff run` whole on
each configuration in signoff/, prints signoff/pending, and runs `make test`.
