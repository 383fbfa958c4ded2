# maprf: a 16 x 16 register file with current-mode sensing, IHP SG13G2

maprf is a register-file hard macro for the packet-processing core of an optical-link chip:
16 words of 16 bits, one write port (W) and two read ports (A, B), on IHP SG13G2 with sg13_lv
devices, for 1.08 to 1.32 V and -20 to 100 C, at 200 MHz at every corner. A cycle writes while
CLK is high and reads while it is low, so a read returns the word written earlier in the same
cycle. Reads are current-mode: PMOS clamps hold each read bitline near VDD, an always-on PMOS
equalizer sits between the two bitlines of a port, and a cross-coupled, phase-controlled sense
amplifier (after Kristovski and Pogrebnoy, as used in the five-port current-mode register file of
the references) decides from the cell's current, so the bitlines move by tens of millivolts only.

This is the first cut: every block on transistors (hand-written SPICE), the input registers
synthesised from SystemVerilog to kit cells, and the whole macro simulated as one full column and
the critical row. Nothing is drawn yet; the model, the logic's bench and flow and the datasheet
come later (signoff/pending lists every part not built yet).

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
rf_colcore.sp (the 16 cells of a column and port A's sense path: the core to be drawn), and the
simulation top maprf_slice.sp (one full column, the last; row 15 with 15 real load cells; the
other columns as measured pin loads). The registers are rtl/rf_ctrl.sv, synthesised by `make`.

## Results

All figures are from transistor-level simulation of the **schematic** (hand-written SPICE with
junction areas and estimated wire loads; no layout is drawn yet), at the corners of
signoff/corners.toml: tt (1.20 V, 27 C), ss_cold (1.08 V, -20 C), ff_hot (1.32 V, 100 C), sf_cold
(1.08 V, -20 C), fs_hot (1.08 V, 100 C). Each figure names its run: `signoff sim
signoff/maprf.toml BENCH --corner ...` on 2026-12-22 (the README's commit); CI's whole run on a
clean clone gave the same row figures (docs/review.md, section CI).

| row (limit) | figure | corners | run |
|---|---|---|---|
| function_tt: write-read pattern at tt, wrong bits (0) | 0 wrong of 92 scored reads | tt | rw, 47 cycles, both read ports |
| function_corners: the same at every corner (0; extracted column) | 0 wrong at each corner (92 reads each) | all five | rw, schematic: the column is not drawn yet |
| access: falling CLK to RD at its load (<= 2.2 ns, worst corner; extracted) | 1.471 ns at ss_cold; 0.866 tt, 0.605 ff_hot, 1.099 sf_cold, 1.114 fs_hot | all five | read, schematic |
| swing: read bitline differential (<= 60 mV; extracted) | 43.5 mV at ff_hot; 24.6 to 39.0 elsewhere | all five | read, schematic |
| mismatch_read: 40 samples read 0 and 1 on both ports (0 wrong) | 0 wrong reads; decision 532 to 732 ps after SAC | ss_cold, 40 samples | mc, schematic |
| rsnm: read SNM, both read ports on (>= 120 mV) | 156 mV at fs_hot; 179 ff_hot, 224 tt, 240 ss_cold, 244 sf_cold | all five | rsnm, schematic |
| power: all ports, random data, 200 MHz (<= 3.5 mW) | 1.751 mW (16 x 75.5 uW a column, 0.519 mW shared, 24.6 uW bias) | tt | power, schematic |
| access_typ, stretch (<= 1.6 ns at tt; extracted) | 0.866 ns | tt | read, schematic |
| leakage, stretch (<= 850 pA a bit) | 27,044 pA a bit: missed (reference 22.48 uA apart) | ff_hot | leak, schematic |
| model_access (<= 15%) | not built (third issue) | | |
| logic bench, reset, flow slack and routing | not built (third issue) | | |

Read-path figures of the design review (read bench): SAC 128 to 223 ps after the far-column
wordline (window 100 to 250), decision to the end of SAC at least 1,023 ps; full list in
docs/review.md.

## Commands

```
make          # synthesises the input registers to kit cells (build/rtl/)
make demo     # the write-read bench at tt: prints its errors, then read access and swing
```

`make test` runs the project's own tests (tests/run_tests.py: generated benches current, the
slice's device and register count, the planted faults apply); `make blocks` runs the block decks
of tests/cases (pin capacitances, periphery timing, registers); `make benches` rewrites the
generated slice benches from benches/gen_benches.py; `make check` runs the whole CI (.ci/run).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`);
it is not part of this repository. `signoff run signoff/maprf.toml` runs every bench at its
corners and mismatch samples and holds each figure to the specification's locked rows
(signoff/maprf.limits.toml, an equal copy of the lock). Its last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its reason; this first cut stands there.

CI (.ci/run) installs what it uses, builds from source, runs `signoff run` whole on each
configuration in signoff/, prints signoff/pending, and runs `make test`.
