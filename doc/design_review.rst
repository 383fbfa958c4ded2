==============================
maprf design review findings
==============================

1. Scope
========

The plan and each landed step were reviewed by readers who had no part in them, working concrete
cases through the design. The table below keeps one row for each finding: the failing case, its
severity, the fix (or the reason for none) and the test or run that covers it. F1 to F12 come from
the review of the plan, cases 1 and 2 from its second round, R1 to R6 from the review of the first
cut, R7 to R11 from the review of the drawn column and the model, S1 to S5 from the review of the
standby and layout plan, R12 to R18 from the review of the budgets and the release, S6 to S13
from the review of the standby mode as built, and S14 and S15 from checks of the model against
the macro.

Severity is high where the case breaks a read, a write or a binding row, medium where a row or the
project's own checks could pass on a wrong design or CI could not land, and low where only the
reading of the project suffers. The release run is ``RELEASE=1 bash .ci/run`` on a clean clone;
its commit, its time and every figure are in the run records (doc/runs.md), which this table does
not repeat.

2. Findings
===========

The status column says whether the fix is built and shown (closed) or waits for later work (open).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 22 5

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - IBIAS flowed both ways: the bench sourced iclamp while rf_bias sank it, so VBP sat at a rail
       and every read was wrong or had no swing.
     - high
     - The chip draws iclamp out of IBIAS; benches draw it through a kit NMOS mirror.
     - read prints clamp_ua, ibias_v and isink_ua at every corner (release run).
     - closed
   * - F2
     - Read data was not held: the amplifier balances at the pulse end and RD collapsed before its
       load flip-flop sampled it.
     - high
     - An SR latch in rf_sense that listens only while SAC is high; RD held until the next read.
     - rw scores RD as captured by a kit flip-flop at the next rising edge (rows function_tt and
       function_corners).
     - closed
   * - F3
     - A stale latch hid a failed decision when the same value was read twice.
     - high
     - Every scored read follows a read of the opposite value; a read is wrong unless SO and SOB
       split past VDD/2 before the wordline falls.
     - rw, read, mc and sense; the planted fault sense_switch_on_sac, caught by row
       sense_decision.
     - closed
   * - F4
     - One simulated column put 1/16 of the real load on SAC, VBP and WEN.
     - medium
     - The shared nets carry 15 columns' measured pin capacitance as kit cparasitic.
     - tests/cases/pincap_core.sp and pincap_periph.sp (``make blocks``); loads quoted in
       circuits/maprf_slice.sp.
     - closed
   * - F5
     - A one-port mismatch bench never saw both read ports pulling on one cell.
     - high
     - mc reads one cell on both ports at once, each with its own bitlines and rf_sense.
     - mismatch_read, 40 samples at ss_cold.
     - closed
   * - F6
     - The leakage figure measured the clamp reference, a hundred times the stretch row.
     - medium
     - Leakage taken from the supplies less I(IBIAS), after a known pattern, from a transient,
       printed by part.
     - leak at ff_hot (stretch row leakage, missed, printed).
     - closed
   * - F7
     - The worst corner was assumed: at 1.08 V the devices sit near their zero-temperature point.
     - medium
     - ``make sweeps`` runs read and rw at ss, 1.08 V, 100 C and at ff, 1.32 V, -20 C.
     - doc/sweeps.md, rerun on the redrawn column (R13).
     - closed
   * - F8
     - At the slow corners the read pulse could end before the decision.
     - high
     - read prints the margin from decision to the wordline's fall; the plan keeps 30% of the
       pulse.
     - read and rw print margin_ps and margin_pct at every corner.
     - closed
   * - F9
     - The first slice (about 2,400 devices, 40 cycles) ran past CI's aim.
     - medium
     - The slice keeps at most 1,700 devices and 16 registers; rw keeps a short pattern.
     - tests/devcount.py (``make test``); CI's time in the run records.
     - closed
   * - F10
     - Clock buffer, gates, decoder and wordline ate most of the 2.2 ns access.
     - high
     - rf_timing has its own clock buffer and folds the enable into a NOR3; far RWL within
       0.75 ns.
     - access at every corner; wordline_timing (tests/cases/periph.sp).
     - closed
   * - F11
     - The write window was too short at sf_cold and could open before the row select settled.
     - high
     - Register outputs within 0.65 ns, selects within 1.15 ns, PW opening 0.15 ns after the
       slowest select.
     - rw prints wsel_margin_ps at every corner; the flow's slack (flow_setup, flow_hold).
     - closed
   * - F12
     - The sense amplifier could fire before the cell current at the far column.
     - high
     - SAC rises 0.10 to 0.25 ns after the far-column RWL, from drivers matched to the wordline
       path; mc fires at the earliest.
     - read prints sac_lag_ps at every corner.
     - closed
   * - Case 1
     - A 33-cycle rw could not show that a write leaves the other rows alone.
     - medium
     - rw's port B reads rows written in earlier cycles, and row 8's old value right after row 0
       (its partner in A3) is written; the row periphery has its own bench.
     - rw (function rows); rowsel (row row_select) catches the planted fault
       write_row8_on_row0_select.
     - closed
   * - Case 2
     - The logic's slack did not hold the 0.65 ns from clock to register output.
     - medium
     - rf_ctrl goes through the stock OpenROAD flow with its real loads; every output checked
       against 0.65 ns at the slow corner.
     - flow (rows flow_setup, flow_hold, flow_routing).
     - closed
   * - R1
     - rf_bias's diode left the chip's sink 0.17 V at fs_hot, in triode.
     - high
     - A level-shifted PMOS master; the benches' sink is a cascoded kit NMOS mirror.
     - read prints ibias_v and the sink's error at every corner.
     - closed
   * - R2
     - The leakage was blamed on the wordline drivers; the cells alone are seven times the row.
     - low
     - leak prints cells, column periphery and shared periphery apart; a standby mode is needed.
     - leak at ff_hot.
     - closed
   * - R3
     - One fault reran rw and took most of CI's time.
     - medium
     - The fault aimed at a short bench that sees a write landing on the wrong row.
     - Superseded by R12; CI's time in the run records.
     - closed
   * - R4
     - The read SNM bench could pass a cell that holds nothing (one crossing).
     - high
     - Each lobe bounded by the three crossings, else a negative figure.
     - rsnm at every corner; the fault read_pass_as_pulldown.
     - closed
   * - R5
     - Swing was measured only with both ports on one row, its easiest case.
     - high
     - read adds single-port reads and reads with the ports on different rows.
     - read and colread at every corner (rows swing, column_swing).
     - closed
   * - R6
     - The decision was timed against SAC's fall, not the wordline's.
     - high
     - Margin and split measured where the read wordline falls through VDD/2.
     - read, rw, colread, mc and sense at every corner.
     - closed
   * - R7
     - The release was not signed off: the tables named a FAIL run.
     - medium
     - ``signoff run --release`` on each configuration, tables rewritten from that run.
     - The release run (R17).
     - closed
   * - R8
     - CI took 79 minutes against its aim of 30.
     - medium
     - Solver options, shorter decks and faults aimed at short benches, no row eased.
     - Superseded by R12; CI's time in the run records.
     - closed
   * - R9
     - The drawn sense path's SO and SOB wiring (6.3 fF) ate the decision margin.
     - high
     - Sense path redrawn to 1.29 fF a side; the time won spent on a 1.2 um equalizer.
     - read and colread at every corner; the extracted netlist's capacitors.
     - closed
   * - R10
     - Project files spoke of the tracker and credited runs to people.
     - low
     - Sections named by their work, runs by their command and commit.
     - Reading the documents.
     - closed
   * - R11
     - The bias takes 254 to 552 ns to recover after a supply ramp, and standby will lean on it.
     - medium
     - Standby keeps VBP or gives the bias a wake path within the wake budget.
     - VBP parked at VDD in standby and kicked to VSS while the registers' clear is held after
       the rails come back; the loop then settles from below in 56 to 80 ns (tests/cases/wake.sp,
       row bias_wake). The standby bench reads every row right at t_wake = 100 ns (rows
       standby_function, standby_wake).
     - closed
   * - R12
     - The sense fault reran mc's 40 samples one at a time, about 25 minutes of CI's time.
     - medium
     - sense_switch_on_sac aimed at benches/sense.sp (rf_sense alone, a real cell's current, five
       corners, under a minute each) and its row sense_decision.
     - The faults check of CI's run and of the release run.
     - closed
   * - R13
     - The crossings were not rerun after the sense path's redraw; 41.1 mV at ff, 1.32 V, -20 C.
     - medium
     - ``make sweeps`` rerun and recorded; the worst swing point in the datasheet; sense and
       colread at the crossings.
     - doc/sweeps.md; the crossing runs in the run records.
     - closed
   * - R14
     - The review table was mixed with run records written while runs were going.
     - low
     - This table; the run records in one document written from finished runs; documents in
       doc/.
     - Reading doc/.
     - closed
   * - R15
     - Files opened with summaries, carried no banner and kept the history of earlier sizes.
     - low
     - A style pass: one banner a file, label comments, sizing history moved to the design notes.
     - The read bench at tt before and after, the same to the digit (run records).
     - closed
   * - R16
     - Two areas were given for one drawing (414.36 and 378 um2).
     - low
     - Both stated, each with what it counts.
     - README and the datasheet, section Layout.
     - closed
   * - R17
     - README's table named no verdict and the text below it an old one.
     - medium
     - scripts/datasheet.py stops on a run with no report.json or no verdict; tables rewritten
       from the finished release run.
     - ``make test`` (test_datasheet_needs_verdict); the release run.
     - closed
   * - R18
     - ``make demo`` in a fresh clone simulated nothing and exited 0.
     - medium
     - The target builds the drawn column and fails when a run fails or measures nothing.
     - ``make demo`` in a fresh clone (run records).
     - closed
   * - S1
     - No sg13_lv switch serves the periphery within the leakage budget.
     - high
     - Thick-oxide switches sized by tests/cases/switch.sp (16 and 29 pA/um off at ff_hot against
       3.6 nA/um for sg13_lv): 400 um of sg13_hv_pmos over the shared periphery, 16 and 12 um
       over each column's; the shared periphery wholly on its header, so no node of it holds the
       supply on a gate in standby.
     - switch.sp; leak's parts (row leakage met, design notes, section 8.11); access and power on
       the slice.
     - closed
   * - S2
     - With the periphery cut the bitlines fall and each cell leaks 2,751 pA.
     - high
     - Bitlines held at VDD in standby (write pull-ups on with EN kept low, read bitlines on the
       clamps' off current with nothing pulling down); VSSA 0.46 to 0.54 V by a thick footer and
       a diode clamp (cellleak, rows standby_retention_rail and standby_cells).
     - leak prints the bitlines and VSSA; retain, 40 samples at sf_cold (row retention).
     - closed
   * - S3
     - SLP switched footer, pulses and registers at once: VSSA past 0.7 V, stale writes on exit.
     - high
     - rf_sleep: SLP taken at a rising edge, PEN low one stage after it, the switches off 2.5 to
       7.6 ns later; exit at SLP's fall with the rails first and PEN and the clear held 14 to
       52 ns; the pin rule.
     - The standby bench at five corners, SLP 0.2 ns or more after PW opens (every row read back
       after a 1 us hold) and after the read wordlines rise (the rows read then read back after
       200 ns), exits with CLK high (WE high) and low (rows standby_function,
       standby_wordlines); sleep (row standby_sequence).
     - closed
   * - S4
     - A 100 ns wake ignored the bias's recovery.
     - medium
     - The kick of R11; t_wake = 100 ns in the datasheet and the model.
     - The standby bench's first reads at t_wake and its VBP settling (row standby_wake).
     - closed
   * - S5
     - The whole extracted macro cannot run its write-read in CI.
     - medium
     - Function rows stay on the slice with its leaves extracted; the macro's DRC, LVS and LEF in
       CI; its extracted write-read a make target.
     - CI's time after the periphery is drawn.
     - open until the macro is drawn
   * - S6
     - The standby bench stopped with "timestep too small" at IBIAS about each wake (tt, ss_cold,
       ff_hot), so its three rows had no value.
     - high
     - Largest step 200 ps (2 ns and 500 ps stopped it); one transient a run (quit after the
       control block).
     - The standby bench at five corners in CI's run (rows standby_function, standby_wake,
       standby_wordlines).
     - closed
   * - S7
     - leak averaged while the column's footer rail still rose (1.06 V after 20 us, 1.295 V
       settled): 1,033 pA a bit, on either side of 850 once settled.
     - medium
     - 100 us of standby at a 10 ns step; the footer rail's drift printed beside VSSA's.
     - leak at ff_hot: VSSP 1.281 V, VSSA 0.531 V, 789 pA a bit (design notes, section 8.11).
     - closed
   * - S8
     - The standby bench's VSSA only reaches 0.18 V in its 1 us hold at ff_hot (0.53 V settled),
       so the wake is not simulated from the settled array; its windows skipped the entry and the
       wake.
     - medium
     - The wordline and bitline windows now run from 1 ns after the entry edge to the first edge
       after the wake. The settled rail is shown by cellleak and retain (VSSA as a rail at
       0.52 V); a wake from it on the slice is not run.
     - The standby bench; cellleak; retain.
     - open: the wake from a settled VSSA
   * - S9
     - standby_wake could not fail: an unsettled VBP at the first edge printed 200 ns.
     - medium
     - It prints 2,000 ns, which the row fails.
     - Reading benches/gen_benches.py; the standby bench.
     - closed
   * - S10
     - A clock running in standby draws 4.2 to 5.5 uA in the sequencer, 25 times the budget, and
       the datasheet allowed it.
     - medium
     - The datasheet asks for CLK stopped low in standby. Gating CLK inside rf_sleep once it has
       taken SLP is not built.
     - tests/cases/sleep.sp with averages of its supply (review run).
     - open: the clock gate
   * - S11
     - periphleak simulated a superseded periphery (a shared footer, VBP at VSS).
     - low
     - Rebuilt on rf_phead with VBP parked at VDD.
     - periphleak at ff_hot: 45.3 nA for the macro's periphery.
     - closed
   * - S12
     - CI would reach its 30 minutes with no margin or pass it (an estimate of 30.4 minutes).
     - medium
     - The standby bench ran past signoff's 30 minutes in a loaded CI run; its second standby now
       holds 200 ns and reads back the rows read at its entry (876 s at tt against 1,247), and
       its rows stand first among the project's. CI is still over its aim.
     - CI's time in the run records: the release of 29140c3 took 65 min 07 s, its standby bench
       now at a 100 ps step.
     - open: CI over 30 minutes
   * - S13
     - The datasheet gave SLEEP 2.5 to 7.6 ns after the entry edge; 1.97 ns at ff, 1.32 V, -20 C.
     - low
     - The range over the crossings, 2.0 to 7.6 ns.
     - sleep at ff_hot, temp -20.
     - closed
   * - S14
     - The model showed RD low 7.4 ns after the standby entry edge; the macro's RD crossed VDD/2
       up to 15.7 ns after it (ss_cold).
     - medium
     - T_SLEEP_MIN_NS 3.5, T_SLEEP_MAX_NS 17.0 ns.
     - Rows standby_rd_low and standby_rd_hold, five corners.
     - closed
   * - S15
     - Shipped model 16.3% fast at ff_hot, 15.4% at fs_hot: table never run, t_out from rf_sense
       on ideal rails, RD rising only.
     - medium
     - t_out from the extracted column, both directions; shipped table checked.
     - Model bench; rows model_shipped, model_params_shipped.
     - closed
