# maprf review table

The project's answer to the design review of the plan (findings F1 to F12, in the design review's
sections "Ordinary operation", "Limits, errors and mode changes" and "Budgets"), to the second
review of the plan (cases 1 and 2) and to the review of the first cut (R1 to R6). For each: the
bench or run that shows it, and its result now, or the work that will show it.

Unless a line or section names another run, every figure here comes from CI's whole run of commit
2fbf68c (`.ci/run` on a clean clone, 2026-12-22/23); the sections on the model and the logic (The model, the logic
and the flow; Release) name the release run of 2026-12-23, whose figures moved by a few ps with
the model work's registers and clock (access at tt 1.032 to 1.040 ns, at ss_cold 1.900 to 1.914 ns): the slice benches (rw, read, power,
leak) simulate the **extracted** column rf_colcore (layout/rf_colcore.py, capacitance extracted
by signoff) with every other block as its **schematic** (hand-written SPICE, junction areas,
estimated wire loads on the decoder, wordline and shared nets); mc and rsnm are **schematic**, as
the specification asks; colread is the **extracted** column alone. Corners: tt (1.20 V, 27 C),
ss_cold (1.08 V, -20 C), ff_hot (1.32 V, 100 C), sf_cold (1.08 V, -20 C), fs_hot (1.08 V, 100 C).

## Findings of the design review

| finding | shown by | result now |
|---|---|---|
| F1 IBIAS flowed both ways | read prints clamp_ua (port B's clamp on its Q-side bitline, averaged over a read of Q = 0), ibias_v and the sink's current isink_ua, beside swing_mv; IBIAS is drawn by a kit NMOS sink (R1) | clamp_ua 57.0 tt, 30.0 ss_cold, 63.8 ff_hot, 40.2 sf_cold, 46.7 fs_hot uA: VBP mid-rail, neither near zero nor far above; sink within 0.17 to 0.89% of iclamp |
| F2 read data not held | rw scores RD as captured by each port's load flip-flop (sg13g2_dfrbp_1) at the next rising edge; rf_sense's SR latch listens only while SAC is high and balances after SAC's delayed copy falls | rw: 0 wrong reads of 92 scored at each of the five corners |
| F3 a stale latch hid a failed decision | every scored read follows a read of the opposite value (benches/gen_benches.py refuses others); a read is wrong where SO/SOB have not split past VDD/2 the right way before the read wordline falls (R6); planted fault sense_switch_on_sac | rw, read, colread and mc: 0 wrong reads; the fault: caught again in CI's run (mismatch_read failed under it) |
| F4 the slice under-loaded its shared nets | tests/cases/pincap_core.sp and pincap_periph.sp (charge over swing, tt): SAC 9.2 fF, VBP 9.7 fF, cell RWLA 0.41 fF, cell WWL 0.88 fF, WEN 1.58 fF | loads quoted in circuits/maprf_slice.sp (first cut's runs; the receivers are unchanged); `make blocks` reruns the decks; the bitlines now carry their extracted wiring (14.2 fF on port A's, 14.4 fF on port B's, 11.0 fF on the write pair) in place of the 8 fF estimate |
| F5 mismatch missed the worst read | mc: one rf_cell with both read ports on, each port with its own loaded bitlines and rf_sense, both values on both ports (schematic, as the specification asks) | 40 samples at ss_cold: 0 errors over both ports and both values; decision 504 to 648 ps after SAC; swing 27.7 to 34.9 mV |
| F6 leakage measured the bias | leak: (16 I(VDDC) + I(VDDP) + I(VDDB) - I(IBIAS)) / 256 in standby from a transient, I(IBIAS) the sink's measured current; parts apart (R2) | ff_hot: 31,200 pA a bit; iref 22.20 uA (stretch row 850 pA: missed, printed) |
| F7 the worst corner was assumed | `make sweeps`: read and rw at ss 1.08 V 100 C and ff 1.32 V -20 C on the extracted column, recorded in doc/sweeps.md (run of 2026-12-22 23:36 UTC, commit f570f7d) | ss 1.08 V 100 C: 0 wrong of 92 rw reads, access 1.716 ns, swing 31.8 mV; ff 1.32 V -20 C: 0 wrong, access 0.672 ns, swing 55.4 mV (limit 60: the largest swing met anywhere, 4.6 mV of margin). ss_cold stays the slowest corner (1.900 ns) |
| F8 the read pulse could end before the decision | read prints margin_ps, decision to the read row's wordline falling through VDD/2 (R6) | margin 717 tt, 372 ss_cold, 844 ff_hot, 568 sf_cold, 976 fs_hot ps. At ss_cold the read wordline is high for about 1.53 ns (t_rwl 517 ps to the fall 2.05 ns after the falling edge), so 24% of the pulse is left: the plan's 30% is **not met** on the extracted column (it was about 70% on the schematic, which had no SO/SOB wiring); no row holds it, and the decision is still 372 ps ahead of the cell current's end |
| F9 CI time | tests/devcount.py (make test); rw time per corner below; rw 47 cycles (second review, case 1) | 1,618 devices (limit 1,700), 16 registers; rw per corner below |
| F10 the read path ate the access budget | read prints access_ns and the stage delays t_rwl_ps, t_sac_ps, t_dec_ps (below) | access 1.032 tt, 1.900 ss_cold, 0.712 ff_hot, 1.352 sf_cold, 1.332 fs_hot ns (limit 2.2; plan 1.7 **not met** at ss_cold on the extracted column); far RWL at 50% 517 ps after the falling edge at ss_cold (budget 750) |
| F11 the write window was too short | rw prints wsel_margin_ps (PW opening less the slowest SEL edge); tests/cases/ctrl.sp prints clock to Q | wsel_margin_ps 604 tt, 574 ss_cold, 639 ff_hot, 578 sf_cold, 828 fs_hot ps (sweeps: 864 at ss 1.08 V 100 C, 460 at ff 1.32 V -20 C); clock pin to register Q 540 ps at ss_cold (first cut's ctrl deck, budget 650; unchanged registers) |
| F12 the sense amplifier could fire before the cell current | read prints sac_lag_ps (SAC at 50% less the far-column RWL at 50%, least) and sac_lag_max_ps; mc fires SAC 0.10 ns after RWL, colread 0.24 ns | 156 to 159 tt, 217 to 222 ss_cold, 124 to 126 ff_hot, 180 to 183 sf_cold, 203 to 206 fs_hot ps (window 100 to 250) |

## Second review of the plan

Case 1, the 33-cycle rw pattern could not show that a write leaves the other rows alone: held for
the plan and fixed in the first cut: rw runs 47 cycles (benches/gen_benches.py, rw_sequence), and
phase 2 rewrites the rows in the order 1, 0, 3, 2, ..., 15, 14 while port B reads rows not yet
rewritten. The planted fault write_row8_on_row0_select (row 8's write-wordline driver on row 0's
select) is now aimed at the read bench (R3): read's cycle 13 writes row 0 with 0 while port B reads
row 8, which holds 1; a wrong read makes read print errors and a negative access_ns, so the row
access fails. In CI's run: caught: read counted 3 wrong reads and printed access_ns from -10.7 to -11.9 ns at each corner, so access failed. rw's phase 2 still sees the same slip.

Case 2, the logic flow's slack does not hold the 0.65 ns on which the write pulse depends: held
for the plan; not built yet: the flow comes with the model and the logic, and its rule is written into its
pending row (signoff/pending: flow).

## Review of the first cut

| finding | bench or run | result |
|---|---|---|
| R1 IBIAS left the chip's sink no room | the benches draw iclamp out of IBIAS through benches/ibias_sink.inc, a kit NMOS cascode mirror whose diode is fed by {iclamp} (a plain mirror copied 0.94 to 1.16 of iclamp: the sg13_lv NMOS's output conductance); read prints ibias_v, isink_ua and sink_err_pct | the first cut's diode left the pin at 0.09 to 0.17 V and the sink in triode (colread on the schematic: 63 to 80 mV of swing). Fixed in circuits/rf_bias.sp: the master PMOS's gate taken through a level-shift diode PMOS from the pin, with an rhigh pulling about 1 uA from VBP. IBIAS now 0.695 tt, 0.595 ss_cold, 0.802 ff_hot, 0.599 sf_cold, 0.498 fs_hot V; the sink within 0.17 to 0.89% of iclamp at every corner (read, extracted column) |
| R2 the leakage was blamed on the wrong part | leak prints leak_cells_pa_per_bit (rf_colcore's supply less an rf_sense's, port B's standing for port A's, plus the bitline currents into the core), leak_column_pa_per_bit (the rest of VDDC), leak_shared_pa_per_bit (VDDP and VDDB less the sink's current) and leak_bias_pa_per_bit | ff_hot: cells 6,384 pA a bit, column periphery (two rf_sense, write driver, data register) 10,809, shared periphery 14,006 of which rf_bias's level shift 4,269 and VDDP (registers, timing, decoders, 48 wordline drivers) 9,737; total 31,200. The column periphery dominates, then VDDP, then the cells. The cells alone are over seven times the 850 pA stretch limit, so no resizing reaches the row; a standby mode is later work (not started) |
| R3 CI's time went into one fault | the fault on row 8's write now reruns read (about 10 minutes a corner) at the access row's corners in place of rw (about 25 minutes); rw keeps its 47 cycles | caught (F2/case 1 above); CI's whole run 77 minutes on 8 cores, not green (section CI) (aim 30) |
| R4 the read SNM bench could pass a cell that holds nothing | rsnm bounds each lobe by the curves' crossings (a crossing within one sweep step past the common range counts) and prints -1000 mV for fewer than three | the design: 3 crossings at every corner, 224.4 tt, 240.1 ss_cold, 179.5 ff_hot, 244.2 sf_cold, 156.3 fs_hot mV (limit 120). read_pass_as_pulldown: still fails rsnm (caught in CI's run), but not by losing crossings: the faulty half keeps a gain above one at its trip point and gives 3 to 5 crossings with lobes of 21 mV (ff_hot) to 175 mV (sf_cold), below 120 mV at ff_hot, fs_hot and tt (a schematic run of the patched copy, `signoff sim signoff/maprf.toml rsnm` on a copy with the patch applied); read pass devices of 3 um (20x) give the review's one-crossing case, printed -1000 mV (the first-cut bench printed 89 mV) |
| R5 swing was measured in its easiest case | read adds reads with one port alone and with the ports on different rows, of the critical cell at both values (19 cycles); swing_mv is the largest over all reads, access_ns the slowest; colread does the same on the column alone | swing 45.3 tt, 33.3 ss_cold, 49.1 ff_hot, 29.2 sf_cold, 41.9 fs_hot mV (limit 60); colread 44.5 tt, 32.1 ss_cold, 48.6 ff_hot, 28.5 sf_cold, 41.1 fs_hot mV, 0 wrong reads (`signoff run signoff/rf_colcore.toml`, 2026-12-22 23:10, extracted) |
| R6 the decision was timed against the wrong edge | margin_ps and the split check are measured at the read row's wordline falling through VDD/2, in read, rw, colread and mc | read: margins under F8; rw: 0 wrong reads of 92 scored at each of the five corners with the split taken at the wordline's fall |

## The drawn column

`signoff run signoff/rf_colcore.toml` in CI's whole run: see the CI section; run by itself on 2026-12-22 23:10 (`signoff run signoff/rf_colcore.toml`, commit fe5e9dd's tree): SIGNOFF PASS: DRC clean (11 s), LVS match, pex (213 fF of wiring), column_swing met at every corner, the layout fault caught by LVS; area 445.28 um2. Layout by layout/rf_colcore.py
(README, section Layout). The planted layout fault layout_switch_gate_open leaves out the Metal2
stub that joins the RBLB side's input switch gate (XSA.XMIB) to the phase node S: DRC stays clean
and LVS fails (108 nets in the layout against 107). signoff/maprf.toml gives rf_colcore its layout,
so rw, read, power and leak simulate the extracted column.

## The read path

From the falling CLK edge at the macro pin (VDD/2), the slowest read of the read bench (extracted
column):

| stage | tt | ss_cold |
|---|---|---|
| far-column RWL at 50% | 322 ps | 517 ps |
| SAC at 50% | 479 ps | 735 ps |
| decision (SO - SOB = VDD/2) | 869 ps | 1,673 ps |
| RD at its load at VDD/2 (access) | 1,032 ps | 1,900 ps |

On the schematic (first cut) the decision came at 700 and 1,191 ps: the extracted SO and SOB
wiring (6.3 and 6.2 fF) and the 14 fF bitlines slow it by about 170 ps at tt and 480 ps at
ss_cold.

## rw: time per corner and figures

rw as it was then (47 cycles, 92 scored reads; 34 and 66 since: section "Review of the drawn column, the model and the release"), the extracted column, in CI's whole run of commit 2fbf68c (8 cores shared by every
bench of the run):

| corner | errors | wsel_margin_ps | ngspice time |
|---|---|---|---|
| tt | 0 | 604 | 1,618 s |
| ss_cold | 0 | 574 | 1,527 s |
| ff_hot | 0 | 639 | 1,684 s |
| sf_cold | 0 | 578 | 1,582 s |
| fs_hot | 0 | 828 | 1,543 s |

About 26 minutes a corner on one core (the first cut: 20): the extracted column's nodes and the
bias's 40 ns settling before the first cycle. Its time-out is 60 minutes (signoff/maprf.toml): a
run beside the sweeps passed 30 minutes.

## The model, the logic and the flow

Figures of this section come from the release run (`signoff run signoff/maprf.toml --release`,
section Release below) unless a line names another run; the per-corner tables are in
doc/datasheet.md, written from that run by scripts/datasheet.py.

| part | shown by | result |
|---|---|---|
| model: model/maprf.sv, read access as the sum of its stages (model/maprf_timing.svh), parameters from block runs at the corner | the model bench (benches/model/run.py, row model_access): tests/cases/periph.sp (t_wl, t_sac, schematic), benches/model/colchar.sp (cell current, clamp and equalizer conductances, bitline capacitance, extracted column), benches/model/sensechar.sp (phase delay, input conductance, node capacitance, regeneration, latch and driver, schematic) and the wiring of SO and SOB from the extracted netlist; the model in Icarus; the read deck on transistors | met at every corner: the model 3.2% off at tt (1.007 against 1.040 ns), 3.4% at ss_cold (1.979 against 1.914), 5.0% at ff_hot (0.682 against 0.718), 4.2% at sf_cold (1.421 against 1.364), 1.5% at fs_hot (1.321 against 1.342): within the plan's 7% (limit 15) |
| the model's stages against the transistors | the model bench prints the read deck's stages for the read that sets access (tr_t_*) | the sums agree; the split does not: the model's decision is longer and its latch-and-RD stage shorter than the transistors' (doc/design-notes.md, "The model splits the read differently") |
| logic bench: rf_ctrl and the model, random writes and reads on both ports against a scoreboard, same-cycle write and read, both ports on one row, reads with the enable low, resets in traffic | benches/logic/logic_tb.sv (two seeds, 4,120 cycles each) | met: 0 failures over 11,482 reads checked |
| reset test in Icarus | benches/logic/reset_tb.sv on the RTL and on the kit-cell netlist, inputs X through reset | met: 0 unknown output bits after reset, RTL and gates |
| flow: rf_ctrl through the stock OpenROAD flow, every output at most 0.65 ns after the CLK pin at the slow corner with its real load, slow and fast corners, 5% derate, failing on anything unconstrained or any max slew, capacitance or fanout violation | flow/run_flow.sh | met: setup +0.094 ns (slow; fast +0.402), hold +0.202 ns (fast; slow +0.425), 0 routing violations, 0 max slew, capacitance or fanout violations; outputs 0.51 to 0.56 ns after the CLK pin at the slow corner (flow/run_flow.sh, also `signoff sim ... flow`, 2026-12-23) |
| the WE register (628 ps at ss_cold in the periphery test against 650) | the flow at the slow corner; tests/cases/ctrl.sp | short in the flow with the first cut's registers and clock tree (-0.14 ns). Fixed: registers chosen in synthesis (sg13g2_dfrbpq_2 on we_q and the addresses, dfrbpq_1 on the rest) and a one-level clock of four buf_8 leaves on the CLK pin, carried into the slice (circuits/maprf_slice.sp, build/rtl/rf_ctrl.sp); three recorded attempts in doc/design-notes.md. The plan's 0.2 ns of slack is not reached (analysis there) |
| circuit fault that moves a figure of the model | wordline_driver_pmos_decimal: rf_wldrv's output PMOS 0.36 um for 3.6 um | the model's periphery block run sees it (t_wl 0.572 to 0.867 ns at ss_cold, a patched copy, 2026-12-23); on transistors the reads come out wrong (read, patched copy: 7 wrong at tt, 8 at ss_cold); the fault aims at function_tt (rw at tt alone), see section Release |
| logic fault | port_b_address_from_port_a: port B's address register on RAA | caught by spec:logic_bench (section Release); in a patched copy the bench counted 5,777 failures |

## Release attempt of commit bd9fe97

`signoff run signoff/maprf.toml --release --out build/release/maprf` on the tree of commit bd9fe97
(2026-12-23, started 04:24 UTC, 8 cores, beside `signoff run signoff/rf_colcore.toml --out
build/release/rf_colcore -j 2`): **SIGNOFF FAIL**, for the faults check alone. lock passed; spec
13 of 13 items passed in 2,549 s (every binding row met at every corner, none pending; the
stretch row leakage missed at 31,893 pA a bit, access_typ met at 1.040 ns); faults ERROR, 3 of 5
caught in 3,603 s: port_b_address_from_port_a by logic_bench (5,777 failures),
read_pass_as_pulldown by rsnm (21.1 mV at ff_hot), sense_switch_on_sac by mismatch_read (4 wrong
in every sample); wordline_driver_pmos_decimal and write_row8_on_row0_select, each rerunning read
at five corners on the two or so cores a planted copy gets, had not finished after signoff's 60
minutes for a fault (their finished read runs had all seen the fault: 7 or 8 wrong reads at tt,
ss_cold and sf_cold, and row 8's misread at four corners). The fix: both aim at function_tt, rw at
tt alone (each copy ran its read runs about one at a time). The release run was not
repeated after it: the time went to CI's whole run of the fixed tree (section CI), which
runs the same checks without --release. rf_colcore's run: SIGNOFF PASS (DRC, LVS, pex,
column_swing at every corner, the layout fault caught).

What stands: nothing of the specification is open in signoff/pending; the release is blocked by
no row. Below the plan, not the limits, at that commit: F8's 30% at ss_cold (24%), the flow's 0.2 ns of
slack (0.094), the plan's 1.7 ns of access at ss_cold (1.914) and the stretch leakage (section
Open for the next review); the section Release below has what followed.

## Review of the drawn column, the model and the release (R7 to R11)

Figures of this section come from the release run, `RELEASE=1 bash .ci/run` on a clean clone of
commit 7d67f75 (2026-12-23, 8 cores, CI=true, an empty HOME, no standard input; it runs `signoff
run signoff/maprf.toml --release --out build/ci/maprf -j 6` beside `signoff run
signoff/rf_colcore.toml --release --out build/ci/rf_colcore -j 2`), unless a line names another
run. The slice benches run the extracted column with every other block as its schematic.

| finding | shown by | result |
|---|---|---|
| R7 the release was not signed off | the release run above: both configurations with `--release` | maprf: spec 17 of 17 items passed in 1,277 s, lock passed, rf_colcore's PASS beside it; the faults check was still running when this was written (see section Release); rf_colcore: SIGNOFF PASS (section Release) |
| R8 CI took 79 minutes | `.ci/run` whole on a clean clone, 8 cores | spec phase 21 minutes from the start of the sign-off runs (lock, build and rf_colcore before and beside it); the whole run's time is in section Release minutes (the release run above, which runs the same checks as CI and the release bars); the levers and their measured gains are in doc/design-notes.md ("CI's time: where the slice's run time went"); every row's figure before and after is in the table below. No row eased, no sample or corner dropped: rw keeps the checkerboard and its inverse on every row, both ports, both values, write-through reads, ports on one row and on different rows (34 cycles, 66 scored reads, in place of 47 and 92: the reads of old values folded into port B's reads of the inverse phase); mc keeps 40 samples |
| R9 SO and SOB's wiring ate the decision margin | layout/rf_colcore.py redrawn (the latch's input gates on the poly lines of the cross-coupled pairs), the extraction's capacitors on xsa_so and xsa_sob; read and colread at five corners; rw's margin_pct; mc | SO 1.29 fF, SOB 1.29 fF of wire (6.3 and 6.2 before); the column 7.20 x 52.45 um (445 um2 before, 378 now). The time won went to the equalizer, 0.7 to 1.2 um: swing 34.5 tt, 25.4 ss_cold, 37.3 ff_hot, 22.2 sf_cold, 32.7 fs_hot mV in read (plan 40, limit 60; 49.2 at ff_hot before), colread 34.5, 25.2, 37.2, 22.2, 32.7 mV; access at ss_cold 1.674 ns (plan 1.7, 1.914 before); decision before the read wordline's fall 53.0% at ss_cold, 63.2% sf_cold, 69.7% tt, 70.3% fs_hot, 77.9% ff_hot in read (margin_pct; rw: 53.0 to 77.8%) of the pulse (plan 30%, 24% at ss_cold before); mc 0 wrong of 40, decision 540 to 728 ps (schematic) |
| R10 the docs named sections by tracker numbers and credited runs to people | the docs read again, and `git grep` for such words | sections named by their work (design notes, review table), runs by their command and commit |
| R11 the bias is slow to recover, and standby will lean on it | biasup (row bias_startup) at five corners | 254 tt, 552 ss_cold, 101 ff_hot, 358 sf_cold, 359 fs_hot ns to within 5 mV after a fast supply ramp (row limit 1000, plan 600): met. Stays open for the standby work: a standby that lets VBP collapse would pay this on every wake; the wake path and its bench come with SLP |

The clamp bias's loop (locked rows bias_startup and bias_stability): benches/biasloop.sp breaks the
loop for AC at the master's gate (rf_bias_core's pin G: 1 GH from VBP, the test voltage through
1 F, the DC point kept) with the macro's 64 clamp gates on VBP and the benches' cascoded sink on
IBIAS, and checks the figure a second way on the closed rf_bias (VBP's impedance open and closed).
Phase margin 94.6 tt, 93.2 ss_cold, 98.2 ff_hot, 93.6 sf_cold, 94.1 fs_hot degrees (row limit 45, plan 60), unity gain at 9.5 to 13.1 MHz, loop gain 14.7 to
19.2 dB, no -180 degree crossing up to 10 GHz (schematic). rf_bias needed no change.

Two rows of the project's own (not locked) came with the faults' new aims: row_select
(benches/rowsel.sp on rf_rows alone, every address of every port: 0 at every corner wrong wordlines) and
wordline_timing (tests/cases/periph.sp's rwl_far_ps, the plan's 750 ps budget: 344 tt, 573 ss_cold, 236 ff_hot, 419 sf_cold, 449 fs_hot ps).

### Every row before and after

Before: the release attempt of commit bd9fe97 (section Release attempt of commit bd9fe97; README's
table at commit 5c0e86a). After: the release run above. Written by `python3 scripts/compare_rows.py
5c0e86a` from the two README tables; "not run" is a row the earlier run did not have.

| row | limit | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after | sf_cold before | sf_cold after | fs_hot before | fs_hot after |
|---|---|---|---|---|---|---|---|---|---|---|---|
| function_tt | <= 0 | 0 | 0 |  |  |  |  |  |  |  |  |
| function_corners | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| access | <= 2.2 ns | 1.04 | 0.971 | 1.914 | 1.674 | 0.718 | 0.679 | 1.364 | 1.238 | 1.341 | 1.261 |
| swing | <= 60 mV | 45.23 | 34.47 | 33.36 | 25.43 | 49.16 | 37.26 | 29.15 | 22.21 | 41.88 | 32.7 |
| mismatch_read (40 samples, worst) | <= 0 |  |  | 0 | 0 |  |  |  |  |  |  |
| rsnm | >= 120 mV | 224.4 | 224.4 | 240.1 | 240.1 | 179.5 | 179.5 | 244.2 | 244.2 | 156.3 | 156.4 |
| power | <= 3.5 mW | 1.894 | 1.843 |  |  |  |  |  |  |  |  |
| access_typ | <= 1.6 ns | 1.04 | 0.971 |  |  |  |  |  |  |  |  |
| leakage | <= 850 pA |  |  |  |  | 31,893 | 31,900 |  |  |  |  |
| model_access | <= 15 % | 3.189 | 4.246 | 3.405 | 4.276 | 4.954 | 7.189 | 4.157 | 1.541 | 1.528 | 4.507 |
| logic_bench | <= 0 | 0 | 0 |  |  |  |  |  |  |  |  |
| logic_reset | <= 0 | 0 | 0 |  |  |  |  |  |  |  |  |
| flow_setup | >= 0 ns | 0.0943 | 0.0943 |  |  |  |  |  |  |  |  |
| flow_hold | >= 0 ns | 0.202 | 0.202 |  |  |  |  |  |  |  |  |
| flow_routing | <= 0 | 0 | 0 |  |  |  |  |  |  |  |  |
| bias_startup | <= 1000 ns | not run | 254.3 | not run | 551.7 | not run | 101 | not run | 357.5 | not run | 358.7 |
| bias_stability | >= 45 deg | not run | 94.59 | not run | 93.19 | not run | 98.24 | not run | 93.62 | not run | 94.06 |
| row_select | <= 0 | not run | 0 | not run | 0 | not run | 0 | not run | 0 | not run | 0 |
| wordline_timing | <= 750 ps | not run | 344.5 | not run | 572.7 | not run | 235.7 | not run | 419.2 | not run | 449.4 |
| column_swing | <= 60 mV | 44.52 | 34.47 | 32.05 | 25.23 | 48.57 | 37.18 | 28.54 | 22.23 | 41.08 | 32.71 |

## Release

`RELEASE=1 bash .ci/run` on a clean clone of commit 7d67f75 (2026-12-23, started 15:55 UTC):
`signoff run signoff/maprf.toml --release --out build/ci/maprf -j 6`: **spec 17 of 17 items passed in 1,277 s, lock passed, rf_colcore's PASS beside it; the faults check was still running when this was written (see section Release)**;
`signoff run signoff/rf_colcore.toml --release --out build/ci/rf_colcore -j 2`: **SIGNOFF PASS**.
The spec check passed 17 of 17 items in 1,277 s (every binding row at every corner, none
pending; leakage, stretch, missed at 31,900 pA a bit; access_typ, stretch, met at 0.971 ns).
Faults, read from the planted copies' run folders while the check ran: write_row8_on_row0_select
gave rowsel.errors = 2 at every corner (row_select fails); wordline_driver_pmos_decimal gave
rwl_far_ps = 868 ps at ss_cold (row wordline_timing, limit 750, fails there); read_pass_as_pulldown
gave rsnm down to 21.2 mV (row rsnm fails); port_b_address_from_port_a ran logic; sense_switch_on_sac
was rerunning mc's 40 samples one at a time (about 30 s each, its copy on one core), 20 done at
16:29 UTC. The verdict line and the whole run's time were not in when this was committed: the
closing lines of that run came in at 16:43 UTC: `.ci/run` exit 0, CI took 47 minutes; `signoff run
signoff/maprf.toml --release`: **SIGNOFF PASS** (lock, spec 17 of 17 in 1,277 s, faults 5 of 5
caught in 1,572 s); `signoff run signoff/rf_colcore.toml --release`: **SIGNOFF PASS**; make test
3 passed, 0 failed. R8's 30 minutes is missed: the
faults check spent about 25 minutes on sense_switch_on_sac's 40 samples run one at a time.
README's and doc/datasheet.md's tables are written from this run by `python3 scripts/datasheet.py
build/ci/maprf` (run in that clone); doc/read_wave.png is drawn by `build/venv/bin/python
scripts/plot_read_wave.py tt ss_cold` on the tree of commit d23f303, whose circuits, layout and
benches are this commit's (access 972.9 ps at tt and 1,675.7 ps at ss_cold from the waveforms,
971.2 and 1,673.2 ps by the bench's own measure).

## Device count

maprf_slice: 1,598 sg13_lv devices (tests/devcount.py, schematic count; the extracted core has
202, its 3 um clamps and RD driver drawn as two fingers each): rf_ctrl_ctl 480 (13 sg13g2_dfrbpq_2,
2 sg13g2_dfrbpq_1), rf_dec 312 (3), rf_wldrv 288 (48), rf_colcore 198, the 15 load cells of row 15
150, rf_timing 66, rf_sense (port B) 38, rf_ctrl_data 32, the registers' four clock leaves 16,
rf_wrdrv 16, rf_bias 2, the bench's sink apart (1,618 before the registers became the
Q-only flip-flops and the one clock buffer four leaves).

## Open for the next review

- (Done since, section "Review of the drawn column, the model and the release": F8's 30% of the
  pulse and access within 1.7 ns at ss_cold, after the sense path's redraw; swing within 40 mV at
  the five corners with the 1.2 um equalizer; the bias loop's stability row and bench.) The sweep
  corners (doc/sweeps.md, 55.4 mV at ff 1.32 V -20 C) were not rerun on the redrawn column.
- mc's SAC trim lands 4 ps early at two corners (first cut); mismatch runs on the schematic only,
  as the specification asks, while the extracted decision is slower.
- The flow's setup slack is +0.094 ns at the slow corner against the plan's 0.2 ns (limit 0): one
  clock leaf (0.12 to 0.13 ns) and the fastest kit register into we_q's 56 fF (0.41 ns) leave about
  0.11 ns at best; more needs a lighter we_q (a WEN repeater per half of the columns) or a budget
  moved from the write select. The fast corner's hold slack, +0.20 ns, rests on the 31 delay cells
  the flow put on the inputs; the transistor slice has none of them (its inputs come from the
  bench's buffers half a cycle from any capture).
- tests/cases/ctrl.sp loads each register output with 10 fF, not the real 27 to 52 fF that the
  flow's SDC gives: with the real loads the first cut's registers took 734 ps at ss_cold (a copy of
  the deck, 2026-12-23), the present ones 487 ps with the four leaves. The deck keeps its loads;
  the flow holds the budget.
- The model splits the read differently from the transistors (its decision longer, its latch and
  RD stage shorter, the sums within the row); a model for hold-time use at RD would need the split
  right.
- signoff writes "schematic" in spec/values.csv's netlist column and "met on the schematic" in
  `signoff sim` for rows run on the extracted column (maprf's slice benches, whose rf_colcore is
  the Magic extraction, netlists/rf_colcore.spice): the project's docs say what each row ran on
  (scripts/datasheet.py's table, column "simulated on") instead of that column. Nothing fails on
  it, so it has no pending row.

## CI's run of commit ec8589b

`.ci/run` on a clean clone of commit ec8589b, with CI=true, an empty HOME and no standard input
(2026-12-23, 8 cores, alone on the machine): 79 minutes, exit 0 (green). `signoff run signoff/maprf.toml`: SIGNOFF PASS maprf: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals; lock passed; spec 13 of 13 items passed in 2,943 s; faults pass in 1728 s (port_b_address_from_port_a pass: caught by spec:logic_bench: 5777 (at most 0) at tt; read_pass_as_pulldown pass: caught by spec:rsnm: 21.1313 mV (at least 120) at ff_hot; 5 values from 21.131 to 174.76, ; write_row8_on_row0_select pass: caught by spec:function_tt: 1 (at most 0) at tt; wordline_driver_pmos_decimal pass: caught by spec:function_tt: 17 (at most 0) at tt; sense_switch_on_sac pass: caught by spec:mismatch_read: 4 (at most 0) at ss_cold sample 1; 40 values from 4 to 4, 40). `signoff run signoff/rf_colcore.toml`: SIGNOFF PASS rf_colcore: 6 passed; not applicable: lef, rebuilt, goals. make test: 3 passed, 0 failed.

The 30-minute aim is far off: rw takes about 27 minutes a corner, the model bench reruns the read
deck at every corner (13 to 15 minutes each), and the faults rerun rw at tt (two of them) and
mc's 40 samples after the specification's runs, each planted copy on about one core.

SIGNOFF PASS for maprf means every check passed: the release's bars were not run on this tree
(the release run above was not repeated).

The first whole run of the model and logic work (commit f3e2a4c, started 06:15) was stopped after a few minutes:
the release run had just shown that write_row8_on_row0_select's five read runs cannot fit
signoff's hour beside four other faults, and commit ec8589b re-aims it.
