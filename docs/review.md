# maprf review table

The project's answer to the design review of the plan (findings F1 to F12, in the design
review's sections "Ordinary operation", "Limits, errors and mode changes" and "Budgets") and to
the second review of the plan (cases 1 and 2). For each: the bench or run that shows it, and its
result now, or the issue that will show it.

Every figure here comes from transistor-level simulation of the **schematic** (hand-written
SPICE, junction areas, estimated wire loads; nothing is drawn yet), run with `signoff sim
signoff/maprf.toml BENCH --corner ...` on 2026-12-22 on the commit that adds this table, unless a
line names another run. Corners: tt (1.20 V, 27 C), ss_cold (1.08 V, -20 C), ff_hot (1.32 V,
100 C), sf_cold (1.08 V, -20 C), fs_hot (1.08 V, 100 C).

## Findings of the design review

| finding | shown by | result now |
|---|---|---|
| F1 IBIAS flowed both ways | read prints clamp_ua (port B's clamp on its Q-side bitline, averaged over a read of Q = 0) beside swing_mv | clamp_ua 56.4 tt, 29.9 ss_cold, 63.4 ff_hot, 40.0 sf_cold, 46.5 fs_hot uA: the clamp carries the cell current with VBP mid-rail (not near zero, not far above); swing 24.6 to 43.5 mV. rf_bias is a diode PMOS from VDD that the bench's {iclamp} source (1 MOhm in parallel) draws out of IBIAS |
| F2 read data not held | rw scores RD as captured by each port's load flip-flop (sg13g2_dfrbp_1) at the next rising edge, sampled 1 ns after it; rf_sense's SR latch listens only while SAC is high and its amplifier balances only after SAC's delayed copy falls | rw: 0 wrong reads of 92 scored at each of the five corners |
| F3 a stale latch hid a failed decision | benches/gen_benches.py refuses a scored read not preceded by a read of the opposite value on that port; a read is also wrong where SO/SOB have not split past VDD/2 the right way when SAC falls; mc likewise; planted fault sense_switch_on_sac (input switches on SAC: the amplifier never decides) | rw and read: 0 errors; the fault made mc count 4 wrong reads out of 4 at ss_cold (2 samples, a copy of the project); signoff plants it again in every run |
| F4 the slice under-loaded its shared nets | tests/cases/pincap_core.sp and pincap_periph.sp (charge over swing, tt): SAC 9.2 fF, VBP 9.7 fF, cell RWLA 0.41 fF, cell WWL 0.88 fF, WEN 1.58 fF; maprf_slice loads SACA/SACB with 151 fF (15 pins and 64 um of wire), VBP 311 fF (30 rf_sense), WEN 36 fF, rows 0 to 14's wordlines with 15 pins and 13 fF of wire, the registers' clock with 62 fF | figures quoted in circuits/maprf_slice.sp; `make blocks` reruns the decks |
| F5 mismatch missed the worst read | mc: one rf_cell with both read ports on, each port with its own loaded bitlines and rf_sense, both values on both ports | 40 samples at ss_cold: 0 errors, decision 532 to 732 ps after SAC, swing 25 to 31 mV |
| F6 leakage measured the bias | leak: (16 I(VDDC) + I(VDDP) + I(VDDB) - I(IBIAS)) / 256 in standby after the checkerboard is written and the clock stopped low, from a transient; iref_ua apart | ff_hot: 27,044 pA a bit (stretch row 850 pA: missed, printed); iref 22.48 uA. VDDP (48 wordline drivers, 3 decoders, timing, 15 registers) 2.50 uA, VDDC 0.277 uA a column. The review expected about 2 nA a bit; the wordline drivers' wide PMOS dominate |
| F7 the worst corner was assumed | `make sweeps` (read and rw at ss 1.08 V 100 C and ff 1.32 V -20 C) | not built yet (signoff/pending: sweeps). Read on the five corners: slowest access at ss_cold (1.47 ns), then fs_hot (1.11) and sf_cold (1.10) |
| F8 the read pulse could end before the decision | read prints margin_ps (decision to SAC falling) | margin 1023 tt, 1054 ss_cold, 1056 ff_hot, 1034 sf_cold, 1372 fs_hot ps, against SAC pulses of 1.18 to 1.64 ns in the rf_timing block test (tests/cases/periph.sp, at 85 fF of SAC load): about 70% of the pulse or more left |
| F9 CI time | tests/devcount.py (make test): maprf_slice devices; rw time per corner below; rw 47 cycles (see case 1) | 1,617 devices (limit 1,700), 16 registers; rw per corner below |
| F10 the read path ate the access budget | read prints access_ns, and the stage delays (below) | access 0.866 tt, 1.471 ss_cold, 0.605 ff_hot, 1.099 sf_cold, 1.114 fs_hot ns (limit 2.2, plan 1.7); far RWL at 50% 510 ps after the falling edge at ss_cold (budget 750) |
| F11 the write window was too short | rw prints wsel_margin_ps (PW opening less the slowest SEL edge, new row's rising and old row's falling); tests/cases/ctrl.sp prints clock to Q | wsel_margin_ps (CI's rw, whole) 604 tt, 574 ss_cold, 639 ff_hot, 578 sf_cold, 828 fs_hot; clock pin to register Q 540 ps at ss_cold (budget 650; ctrl deck, 16 registers and 15 more clock pins) |
| F12 the sense amplifier could fire before the cell current | read prints sac_lag_ps (SAC at 50% less the far-column RWL at 50%); mc fires SAC 0.10 ns after RWL | 160 tt, 223 ss_cold, 128 ff_hot, 185 sf_cold, 208 fs_hot ps (window 100 to 250); mc: 96 to 104 ps |

## Second review of the plan (issue 4)

Case 1, the 33-cycle rw pattern could not show that a write leaves the other rows alone: it
held for the plan. Fixed in the bench: rw now runs 47 cycles (benches/gen_benches.py,
rw_sequence): a warm-up cycle; 16 cycles writing the checkerboard, each row read on both ports in
its write cycle; 16 cycles writing the inverse in the order 1, 0, 3, 2, ..., 15, 14, port A reading
the row just written while port B reads a row not yet rewritten (its old value, written 16 to 30
cycles before), so that a write landing on another row is seen for every address bit; 14 cycles
of reads only, where both ports read the inverse. The case stays as a planted fault in
signoff/maprf.toml, write_row8_on_row0_select (row 8's write-wordline driver on row 0's select):
in a copy of the project at tt, rw counted 1 wrong read (port B, row 8's old value after row 0
was rewritten), function_tt missed; signoff plants it again in every run. The plan's 33-cycle
budget (F9) is exceeded: rw time per corner is below.

Case 2, the logic flow's slack does not hold the 0.65 ns on which the write pulse depends: it
held for the plan (no output constraint was set). Not built yet: the flow comes in the third
issue, and its rule is written into its pending row (signoff/pending: flow): every rf_ctrl
output constrained to at most 0.65 ns from the CLK pin at the slow corner, with the 5% derate
and real output loads, and the flow failing on any unconstrained output. Today the slice's
registers are 16 kit flip-flops on one sg13g2_buf_8 clock buffer (540 ps at ss_cold), and PW
opens at least 574 ps after the slowest SEL.

## The read path at tt

From the falling CLK edge at the macro pin (VDD/2), the slowest read of the read bench at tt:

| stage | time after the falling edge |
|---|---|
| far-column RWL at 50% | 317 ps |
| SAC at 50% | 478 ps |
| decision (SO - SOB = VDD/2) | 700 ps |
| RD at its load at VDD/2 (access) | 866 ps |

At ss_cold: 510, 733, 1191 and 1471 ps.

## rw: time per corner and figures

rw, 47 cycles (247 ns of transient), 92 scored reads, on the schematic, in CI's whole run on a
clean clone (2026-12-22, 8 cores shared by every bench of the run):

| corner | errors | wsel_margin_ps | ngspice time |
|---|---|---|---|
| tt | 0 | 604 | 1,182 s |
| ss_cold | 0 | 574 | 1,189 s |
| ff_hot | 0 | 639 | 1,234 s |
| sf_cold | 0 | 578 | 1,147 s |
| fs_hot | 0 | 828 | 1,138 s |

About 20 minutes a corner on one core, at F9's 20 minutes, for 47 cycles where the plan
counted 33.

## Device count

maprf_slice: 1,617 sg13_lv devices (tests/devcount.py): rf_ctrl_ctl 510, rf_dec 312 (3),
rf_wldrv 288 (48), rf_colcore 198, the 15 load cells of row 15 150, rf_timing 66, rf_sense (port
B) 38, rf_ctrl_data 34, rf_wrdrv 16, the registers' clock buffer 4, rf_bias 1.

## CI

`.ci/run` on a clean clone of commit 9f49847, with CI=true, an empty HOME and no standard input
(2026-12-22, 8 cores): green, 36 minutes. `signoff run signoff/maprf.toml`: SIGNOFF OPEN; spec
7 of 13 items passed in 1,128 s, the 6 open all listed (model, logic and flow rows with no bench
yet); lock passed; faults 3 of 3 caught in 1,077 s (read_pass_as_pulldown on rsnm,
sense_switch_on_sac on mismatch_read, write_row8_on_row0_select on function_tt); make test 3
passed, 0 failed. Figures of that run: function_tt 0, function_corners 0, access 1.471 ns, swing
43.5 mV, mismatch_read 0, rsnm 156.3 mV, power 1.751 mW, access_typ 0.866 ns, leakage 27,044 pA a
bit (stretch, missed). An earlier whole run on commit 5d6e2ed, before rf_timing's two read-port
copies became one subcircuit, gave the same figures in 39 minutes. The 45-minute plan holds;
the 30-minute aim does not: the fault on function_tt reruns rw at tt after the spec check.
