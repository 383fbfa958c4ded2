# maprf design notes

Each design failure met while building maprf: what failed, the cause, the fix. Figures are from
schematic simulations (signoff sim at the corner named), unless a note says otherwise.

## 1. The whole macro, first cut on transistors

### 1.1 Read bitline swing too large (rf_sense)
- What failed: the bitline differential during a read was 78 mV at tt (limit 60, plan 40), in the
  mc bench.
- Cause: 1 um clamps and a 0.5 um equalizer gave too little differential conductance for the
  cell current.
- Fix: clamps to 3 um and the equalizer to 0.7 um: 36 mV at tt and 41 mV at ff_hot (mc bench).

### 1.2 Sense decision slow at ss_cold (rf_sense)
- What failed: SAC rising to |SO-SOB| > VDD/2 took 532 to 564 ps at ss_cold, up to 748 ps over
  40 mismatch samples.
- Cause: the amplifier's latch draws its supply from the bitline through the input switches; the
  bitline sags under the amplifier's own current, so at 1.08 V and -20 C (Vtn + |Vtp| near 1 V)
  its pairs barely turn on. Wider pairs made it worse (616 ps) through their capacitance.
- Fix: 3 um clamps to keep the bitline up, minimum-size balance devices to cut the charge kicked in
  when S falls.

### 1.3 RD slow after the decision (rf_sense)
- What failed: up to 440 ps from the decision to RD at ss_cold.
- Cause: a weak SR latch and RD driver, and set/reset NAND gates switching late on the slowly
  rising winning output.
- Fix: NAND gates with strong NMOS (a low switching point), a stronger latch NAND on the side that
  drives RD, and a 2.4/1.6 um RD inverter; SAC to RD went from 980 to 852 ps at ss_cold under the
  measured SAC load.

### 1.4 Read SNM below plan at fs_hot (rf_cell)
- What failed: with the pull-down at 4x each read pass device (0.6 um), rsnm was 140 mV at fs_hot
  (plan 150, limit 120).
- Cause: at fs_hot the strong NMOS read pass devices, both ports on, lift the stored 0 further.
- Fix: pull-down 0.75 um (5x): rsnm 156 mV at fs_hot.

### 1.5 mc bench fired SAC late (benches/mc.sp)
- What failed: SAC came 146 ps after the wordline instead of at the earliest of its window, 100 ps.
- Cause: a fixed PWL offset did not make up for the different loads of SAC and the wordline.
- Fix: the bench trims each port's SAC delay from a short first run (alterparam, then reset).

### 1.6 Register test deck stopped on a time step (tests/cases/ctrl.sp)
- What failed: the first version (tran 2p) stopped at tt with 'timestep too small' at a clock
  edge, on the drivers' supply branch.
- Cause: not found; an ngspice step-control failure at the clock breakpoint with method=gear and a
  2 ps maximum step; uic did not help.
- Fix: tran 5p. It ran at all five corners; its checker counted every sample of the aborted run as
  wrong, so the failure could not pass silently.

### 1.7 Written row's write wordline fell after its read wordline rose (rf_timing, rf_wldrv)
- What failed: in the periphery block test (tests/cases/periph.sp) at tt, the written row's WWL
  fell 68 ps after the same row's RWL rose; a read of the row written in the same cycle would have
  seen the write still open.
- Cause: PW closed through a 1.5 um NMOS driven by a weak inverted clock (2/4 um), and rf_wldrv's
  0.6 um NAND PMOS and 1.6 um inverter NMOS were slow: a four-stage close path lost to the
  five-stage read-open path.
- Fix: inverted clock 3/6 um, PW's clock NMOS 4 um (its other NMOS cut to 1 um), rf_wldrv NAND
  PMOS 1.2 um and inverter NMOS 2.2 um: WWL now falls 71 to 207 ps before RWL rises over the
  five corners.

### 1.8 Write wordline fall over budget at ss_cold (rf_timing, rf_wldrv)
- What failed: WWL fell 405 ps after the falling edge at ss_cold (budget 400 ps).
- Cause: the same slow close path.
- Fix: the same sizes; 366 ps at ss_cold in the block test.

### 1.9 SAC lag out of its window at the slice's load (rf_timing)
- What failed: raising the SAC driver for the slice's SAC load pushed the lag behind the far
  wordline to 265 ps at ss_cold (window 100 to 250 ps).
- Cause: the delay inverter was loaded by the larger pre-driver.
- Fix: delay inverter 0.6/1.2 um at L = 0.32 um: 136 to 217 ps over the corners at an 85 fF SAC
  load in the block test.

### 1.10 Periphery block test too slow to iterate (tests/cases/periph.sp)
- What failed: the block test took 4.5 minutes a corner.
- Cause: `.tran 2p` caps ngspice's largest step at 2 ps.
- Fix: `.tran 10p`, with real drivers only on rows 0 and 15: about 50 s.

### 1.11 Leak bench measured no reference current (benches/gen_benches.py)
- What failed: leak at ff_hot stopped: the measure of i(iref) found no vector.
- Cause: ngspice keeps no branch current for a current source.
- Fix: the current out of IBIAS is taken as iclamp plus v(IBIAS) over the 1 MOhm in parallel.

### 1.12 SAC lag out of its window at ss_cold in the slice (rf_timing)
- What failed: in the read bench on maprf_slice (2026-12-22), SAC rose 258 ps after the
  far-column RWL at 50% at ss_cold (window 100 to 250 ps, F12); 154 ps at ff_hot.
- Cause: the slice loads SACA and SACB with 16 measured SAC pins of 9.2 fF plus wire, about
  160 fF, where the block test had assumed 85 fF.
- First fix tried, and why it failed: a larger pre-driver and driver (2.5/5 and 9/20 um) made
  the lag longer, 322 ps at ss_cold: the larger pre-driver loads the long-channel delay
  inverter, which sets most of the lag. Wider delay inverters (0.9/1.8 um) gave 293 ps,
  L = 0.29 um 299 ps (each with the larger driver).
- Fix: the first driver sizes kept, the delay inverter's channel shortened from 0.32 to 0.26 um:
  lag 128 ps at ff_hot, 160 tt, 185 sf_cold, 208 fs_hot, 223 ss_cold (read bench on the slice).

### 1.13 wsel_margin_ps read 10 ns at tt (benches/gen_benches.py)
- What failed: rw at tt printed wsel_margin_ps = 10,288 ps, where the other corners gave 574 to
  828 ps.
- Cause: the measures found the k-th edge of each select line counted from time 0; at tt the
  write decoder's outputs crossed VDD/2 during the supply ramp, so every count pointed at an
  earlier edge and each margin spanned two cycles.
- Fix: each edge is the first after the cycle's rising CLK edge (td), for PW, the select lines
  and SAC alike. A short rw of 7 cycles then gave 604 ps at tt and 574 ps at ss_cold.

## 2. The drawn column and the repairs of the first cut's review

Notes from drawing rf_colcore (layout/rf_colcore.py), each found by the kit's DRC deck or by LVS
as signoff runs them (`signoff run signoff/rf_colcore.toml --only drc,lvs,pex`).

### 2.1 rf_cell failed LVS: a supply joined only through the substrate (layout)
- What failed: LVS of one cell: the two halves' VSS tracks were separate nets in the extraction.
- Cause: they met only through their substrate taps, which Magic does not count as a wire.
- Fix: full-width Metal3 VDD and VSS rails in the tie rows above row 15 and below row 0.

### 2.2 Via end caps (V1.c1, V2.c1) and Metal1 spacing in the cell (layout)
- What failed: DRC: Metal1 and Metal2 pads ended less than 0.05 um past their vias on every side;
  M1.b between the Q and QB wires in the cell's middle.
- Cause: pads drawn at the via's size plus the minimum enclosure on two sides only; the QB gate
  contact sat 0.03 um too close to Q's wire.
- Fix: each pad gets 0.05 um on one axis; the QB gate contact moved by 0.03 um; short Metal2 jogs
  get a stub under the via.

### 2.3 The equalizer's gate floated (layout, sense path)
- What failed: LVS of the sense path: the equalizer's gate was a net of its own.
- Cause: its via was placed at the clamps' gate-pad height, but the equalizer's diffusion is
  shorter, so the via missed its pad.
- Fix: the via takes the equalizer's own gate-pad position.

### 2.4 NWell enclosure at the column's sides (NW.c, NW.e)
- What failed: DRC: the outermost PMOS of the sense path's rows sit near the column's side, and
  their NWell could not enclose them by 0.31 um inside the 7.2 um pitch.
- Cause: the pitch is set by the cell; the sense rows use its whole width.
- Fix: the sense path's NWells reach 0.35 um past each side and merge with the next column's
  NWells of the same rows (two columns side by side: DRC clean). pSD.b between neighbouring PMOS
  of a logic row: one pSD drawn across the row.

### 2.5 SO and SOB loaded unequally (layout, sense path)
- What failed: the first extraction gave SO 5.4 fF of wiring and SOB 7.7 fF: an offset of the
  amplifier built into the drawing.
- Cause: the phase node S ran beside SOB only, and the single VSS strap sat on SO's side.
- Fix: channel tracks reordered (S between SO and SOB in one channel, SACA between them in the
  other), S's vertical wire moved away from SOB's, a mirrored second VSS strap: 6.30 and 6.21 fF.

Notes from the repairs R1 to R6 (schematic runs of `signoff sim signoff/maprf.toml BENCH --corner
C`, 2026-12-22, unless named otherwise).

### 2.6 The starved bias made the swing miss (rf_bias, design review R1)
- What failed: with IBIAS drawn through a kit NMOS sink instead of the ideal source, colread on
  the schematic gave 63 mV at tt, 79.6 at ss_cold and 78.2 at fs_hot (limit 60); the sink
  delivered 9.9 uA against 18 uA at ss, 1.08 V, 100 C with the pin at 0.09 V.
- Cause: rf_bias's diode-connected PMOS takes about 0.9 V of VSG and leaves the pin 0.17 V above
  VSS at fs_hot: the chip's sink falls into triode, iclamp drops, VBP rises, the clamps weaken and
  the bitlines swing more (the review's R1, as measured).
- Fix: the master PMOS's gate no longer ties to its drain; a diode PMOS level shift (2/1 um, own
  n-well) from the pin down to VBP, with an rhigh of about 0.5 MOhm from VBP to VSS carrying
  0.3 to 1.3 uA, keeps the master saturated while the pin sits 0.34 to 0.43 V above VBP: 0.50 to
  0.80 V over the corners; VBP moves from the diode's value by -30 to +8 mV. colread then gave
  30 to 51 mV over the corners (schematic).

### 2.7 A plain mirror sink could not hold 2% (benches/ibias_sink.inc)
- What failed: a plain NMOS mirror (W/L = 20, L = 2 um) copied 0.94 to 1.16 of iclamp over the
  corners.
- Cause: the kit's sg13_lv NMOS keeps a large output conductance even at L = 8 um.
- Fix: a wide-swing cascode mirror (bottom pair 5/2 um, cascodes 10/1 um, 8 kOhm setting the
  cascode gate): within 1% for the pin between 0.40 and 0.80 V; 0.17 to 0.89% from iclamp in read
  at the five corners. At four times that area it drew up to 33 uA for 20 ns at start-up: shrunk.

### 2.8 The level-shifted bias started starved (rf_bias)
- What failed: after the supply ramp, the pin sat near 0.1 V for over 100 ns.
- Cause: the MIM capacitor from VBP to VDD coupled VBP up to about 0.37 V with the supply; the
  loop pulls VBP up strongly but down only through the rhigh (about 1 uA).
- Fix: the MIM capacitor goes from VBP to VSS, so VBP starts low: within 3 mV of its value 50 ns
  after the ramp at fs_hot. The slice benches start their first cycle at 40 ns (mc's scored run at
  50 ns, colread's at 45 ns). Open for the next review: on the chip the 64 clamp gates couple VBP
  towards VDD at power-up; with the rhigh the only pull-down, VBP may then need a few hundred ns
  after a fast supply ramp. No bench shows that case yet (the slice models those gates as
  capacitance to VSS).

### 2.9 rsnm lost a stable crossing (benches/rsnm.sp, R4)
- What failed: bounding each lobe by the crossings, the bench first found two crossings at some
  corners.
- Cause: the stable crossing at the end of the curves' common range lay just past the last sweep
  point.
- Fix: a crossing within one sweep step beyond either end counts. With fewer than three
  crossings the bench prints -1000 mV.

### 2.10 Leakage parts: the write bitline counted the wrong way (benches/gen_benches.py, R2)
- What failed: the cells' part came out too small.
- Cause: the write bitline driven low carries cell current out of the core, which is already in
  the core's supply current; subtracting it counted it twice.
- Fix: only the write bitline flowing into the core is added.

### 2.11 colread read an unsettled bias and a coarse SAC trim (benches/colread.sp)
- What failed: early reads gave 39.8 mV at fs_hot against 42.5 mV once settled; the SAC trim on a
  20 ps step landed at 222 ps instead of 240.
- Cause: VBP still rising tens of ns after the supply ramp; the trim's edges found on the step's
  grid.
- Fix: cycles start at 45 ns; the trim interpolates the edges (240 +/- 1 ps).

### 2.12 colread failed on the extracted column (benches/colread.sp)
- What failed: "unknown subckt rf_sense" for port B's sense path.
- Cause: the extraction is flat; signoff supplies rf_sense only through the core's schematic.
- Fix: the deck includes circuits/rf_sense.sp itself (in schematic runs signoff's copy stands).

### 2.13 The slice benches found no operating point on the extracted column (benches/gen_benches.py)
- What failed: read, rw and the sweeps stopped at every corner with "singular matrix: check node
  xs.xcore.xsa.so" and "Transient op failed" once signoff/maprf.toml gave rf_colcore its layout.
- Cause: the extraction is flat and names the sense amplifier's outputs xsa_so and xsa_sob;
  signoff renames a probe written as in the schematic only for a cell that the deck instantiates
  itself (colread's v(xcore.xsa.so) became v(xcore.xsa_so)), not for the core nested in
  maprf_slice. The measures' par() expressions then made a new, floating node xs.xcore.xsa.so.
- Fix: the generated benches probe port A's SO and SOB by their extracted names
  (xs.xcore.xsa_so, xs.xcore.xsa_sob); a --schematic run of read or rw no longer finds them.

## 3. The model, the logic's bench, reset test and flow, the datasheet

### 3.1 The model's node capacitance read from a moving window (benches/model/sensechar.sp)
- Failed: the first sense characterisation took the amplifier's current and SO's rate of rise 40
  to 60 ps after S fell. At ff_hot S falls fastest and SO was already past the cross-coupled
  NMOS pair's threshold there, so the "capacitance" came out 16 fF (6 to 9 fF elsewhere) and the
  model read 9.3% fast at ff_hot (block runs of 2026-12-23 against the read figures of CI's run
  of 2fbf68c).
- Cause: a fixed time after S is a different point of the waveform at each corner.
- Fix: both are taken while the mean of SO and SOB climbs from 0.1 V to 0.3 V, below the NMOS
  threshold, where the bitline currents alone charge the nodes: 6.2 to 8.2 fF at every corner,
  and the model within 0.8 to 5.1% of those read figures.

### 3.2 The model's input conductance taken in common mode (benches/model/sensechar.sp)
- Failed: the first cut took the amplifier's input conductance from its mean current at two
  bitline levels: 0.019 mS at tt, while the difference of the two sides' currents gave 0.48 mS
  for 20 mV of differential.
- Cause: in common mode the cross-coupled PMOS pair's sources both move and its current barely
  changes; the decision is set by the difference, which is what the current division at the
  bitline nodes needs.
- Fix: g_in is the differential current per volt of differential, and the division is
  dv_in = i_cell / (g_c + 2 g_eq + g_in) (model/maprf_timing.svh).

### 3.3 The model splits the read differently from the transistors (model/maprf_timing.svh)
- Seen: at tt the model's decision (S falling to the split past VDD/2) is longer and its latch
  and RD stage (160 ps) shorter than the read deck's (253 ps from the split to RD), while the sums
  agree within 2.5%.
- Cause: the drawn column adds 6.3 fF to SO and SOB; the model puts all of it in the decision's
  time constant, while on the extracted column the slower winner also reaches the latch's
  switching point later after the split.
- Kept: the model bench prints both sets of stages (tr_t_* beside the model's) so the difference
  stays visible; the row holds the sum.

### 3.4 The bench could not hand its corner to the model (benches/logic/logic_tb.sv)
- Failed: Icarus 13 would not bind the bench's own parameter to the model's `string CORNER`
  ("Unable to bind variable"); it takes a literal only.
- Fix: the bench takes the corner as a macro, LOGIC_CORNER, and passes it as a literal.

### 3.5 The logic fault crashed its build instead of failing the bench (tests/faults)
- Failed: the fault port_b_address_from_port_a with build = "make rtl" stopped in the build:
  Yosys merges the two identical address registers, and scripts/json2spice.py then stops on
  "ports raa_q0 and rab_q0 of rf_ctrl_ctl are one net". signoff counts a crash as no catch.
- Fix: the fault's build remakes only the gate-level netlist (make build/rtl/rf_ctrl.v) that the
  reset test runs; the bench catches it (5,777 failures in a patched copy).

### 3.6 An unknown read enable passed unseen (benches/logic/logic_tb.sv)
- Failed: a model copy that treated an X read enable as 0 passed the first X cases, because RD
  was already X from the read before.
- Fix: each X read follows a read of a known word.

### 3.7 The flow's first run missed by 0.34 ns (flow/)
- Failed: setup -0.34 ns at the slow corner: the default clock buffers (buf_2) made a 0.39 ns
  tree, and the default port buffering put a buf_8 in series on every output, which repair then
  doubled.
- Fix: clock buffers limited to sg13g2_buf_16 and port buffering off: -0.14 ns.

### 3.8 The power grid failed at 50% utilisation (flow/config.mk)
- Failed: PDN-0185, the TopMetal2 stripes need about 54 um of core width.
- Fix: 35% utilisation.

### 3.9 The 5% derate dropped in the flow's later stages (flow/)
- Failed: each stage rewrites its SDC without the derate, so global-route repair and the final
  report timed without it (we_q 0.754 ns without, 0.792 ns with).
- Fix: the post-CTS step and the script re-read the committed SDC.

### 3.10 The read bench voided its run when RD never moved (benches/gen_benches.py)
- Failed: with the planted fault wordline_driver_pmos_decimal (the wordline driver's PMOS at
  0.36 um), the read bench at ss_cold (a patched copy) counted 8 wrong reads, but RD never
  switched, the access measures (CLK falling to RD crossing VDD/2) found no crossing, and signoff
  gave the row access no value instead of a failing one.
- Cause: a trig/targ measure on RD fails when RD does not cross, and the access figure rests on
  it.
- Fix: each scored read's target is RD seen through a window, a B source on a node of its own
  that loads nothing: the old value before the falling edge, RD until the next rising edge, then
  the new value. A read whose RD never moves now gives a crossing at the next rising edge (about
  2.5 ns, beyond the row) or at the falling edge, and with any wrong read the figure is printed
  negative as before; a read that works is measured as before.

### 3.11 rf_ctrl's outputs 0.73 to 0.79 ns after CLK against 0.65 (flow/, scripts/synth_ctrl.tcl)
- Failed: with the stock clock tree the flow's setup slack was -0.14 ns at the slow corner
  (flow/run_flow.sh, 5% derate): a root buf_16 and a leaf buf_16 (Liberty's fanout limit of 8
  for 31 registers) took 0.28 ns, and dfrbp registers 0.45 to 0.51 ns into the real loads.
- Attempts (routed, 5% derate, setup slow / fast): (1) one-level tree of four buf_16 leaves from
  the CLK pin and dfrbp_2 for we_q and the addresses: +0.009 / +0.362 ns; (2) the Q-only
  dfrbpq_2 for we_q and the addresses, dfrbpq_1 for the rest: +0.106 / +0.404 ns; (3) as 2 with
  buf_8 leaves: +0.094 / +0.402 ns, kept (with the pin driven by a buf_8, as the benches drive
  it, buf_8 leaves are as fast, and they load the pin 40% less).
- Cause: two clock levels, and registers whose QN inverter loads the output stage.
- Fix: flow/post_cts.tcl replaces the tree by four buf_8 leaves on the CLK pin, each at most 8
  registers; synthesis picks the registers (dfrbpq_2 on we_q, wa_q, raa_q, rab_q; dfrbpq_1 on
  the rest) and the flow places that netlist with every flip-flop on its don't-use list; the
  slice carries both (circuits/maprf_slice.sp: four buf_8 leaves; build/rtl/rf_ctrl.sp). The
  plan's 0.2 ns of slack is not reached: a leaf costs 0.12 to 0.13 ns and the fastest kit
  register 0.41 ns into we_q's 56 fF, about 0.11 ns of slack at best.

### 3.12 The flow chose its own registers (flow/config.mk)
- Failed: the first flow ran its own synthesis, and the floorplan's timing repair, which ignores
  the don't-use list, upsized 7 registers to dfrbp_2: the flow's netlist was not the slice's.
- Fix: the flow places build/rtl/rf_ctrl.v, that repair is skipped, and the script fails when a
  routed register differs from the netlist.

### 3.13 OpenROAD crashed on a violation count (flow/sta.tcl)
- Failed: sta::max_fanout_violation_count stopped OpenROAD 26Q2 with signal 11.
- Fix: the script counts the violations from report_check_types' output.

### 3.14 Two faults on the read bench ran past signoff's hour (signoff/maprf.toml)
- Failed: in the release run of 2026-12-23, wordline_driver_pmos_decimal (aimed at access) and
  write_row8_on_row0_select each reran read at five corners; beside three other faults, signoff
  gave each planted copy about two cores, and neither finished within its 60 minutes for a fault:
  faults ERROR, 3 of 5 caught (their read runs at four corners had finished: 7 or 8 wrong reads
  at tt, ss_cold and sf_cold for the first, the row 8 misread for the second).
- Cause: ten read runs of 10 to 14 minutes on the share of cores a fault gets.
- Fix: wordline_driver_pmos_decimal aims at function_tt (rw at tt alone, one run), so
  write_row8_on_row0_select's five read runs keep their cores.
- Then: write_row8_on_row0_select aims at function_tt too. With five faults planted at once each
  copy ran about one read at a time (its read runs finished 10 to 14 minutes apart), so five read
  runs cannot fit signoff's hour; its first aim, rw at tt (design review R3), is one run of about
  27 minutes.

### 3.15 The shipped model read up to 16% faster than the transistors (model/maprf_params.svh, benches/model/)
- What failed: the model as shipped, compiled as the datasheet says, read 14.9% fast at tt, 9.8%
  at ss_cold, 16.3% at ff_hot, 11.6% at sf_cold and 15.4% at fs_hot against the read deck's access
  on the extracted column (model bench at commit 4c12100, `signoff sim signoff/maprf.toml model
  --corner C`, rows model_shipped and model_params_shipped). The bench's own fresh table agreed
  within 4.9 to 13.3%.
- Cause: the bench compared only a model built on its fresh parameters, so the shipped table, copied
  from an earlier local run, was never checked (9 to 11 of its 14 parameters differed). Both
  tables also took t_out from sensechar.sp, rf_sense alone on ideal rails with RD rising only: 180 ps
  at tt against 325 ps on the slice. In the macro the RD stages sit on the column's 12 um header,
  whose rail droops 59 to 70 mV while both ports turn RD over, the latch's NMOS on the footer rail,
  and RD falling is 60 to 100 ps slower than RD rising.
- Fix: t_out is the slowest of four reads of benches/model/outchar.sp, the extracted column behind
  its own rf_pswitch with port B's rf_sense on the same rails, RD rising and falling on both ports
  into a flip-flop and 10 fF (315 ps at tt, 540 at ss_cold). The bench also runs the shipped model,
  and model/maprf_params.svh was rewritten from its runs at commit 80b761d. The shipped model now
  agrees within 0.8 to 7.2% (7.2% at ss_cold, where the equation's decision is 0.12 ns slower than
  the transistors').

## 4. The clamp bias loop's stability

### 4.1 The loop bench measured nothing for its row (benches/biasloop.sp)
- What failed: the first biasloop deck held only rf_bias_core, broken at G, and `signoff sim
  signoff/maprf.toml biasloop --corner tt` printed row bias_stability as not measured: the row
  is about rf_bias, and the bench did not hold it.
- Cause: the loop can only be broken in rf_bias_core (rf_bias ties G to VBP inside), and the row
  judges the block as the macro uses it.
- Fix: the deck holds rf_bias too, closed, with the same sink, clamps and wire, and measures the
  loop gain on it a second way: Zol/Zcl - 1 from VBP's impedance with G at AC ground (Zol, the
  broken copy) and closed (Zcl). The two agree within 0.4 degrees at every corner, which also
  shows that the break at G loads nothing that matters (the master's gate, about 1 fF, against
  0.52 pF on VBP); the deck fails its figure if they part by over 2 degrees.
- Result, schematic, five corners: phase margin 93.2 (ss_cold) to 98.2 degrees (ff_hot), unity
  gain at 9.5 to 13.1 MHz, loop gain 14.7 to 19.2 dB, no -180 degree crossing up to 10 GHz. The
  VBP node (0.52 pF against XMS's 9 uS) is the one pole below the crossing; the IBIAS node's pole
  (~175 MHz) sits beside the zero of XMS's own gate capacitance (~130 MHz). rf_bias unchanged.

## 5. The sense path redrawn, the wider equalizer

Port A's sense path in layout/rf_colcore.py (draw_sense) is drawn again so that SO and SOB carry
little wire: SO's drains are one Metal1 strap on lane -1 and its gates one poly line on lane 2 from
the cross-coupled PMOS through the NMOS pair to the set NAND (SOB the mirror image); the balance
devices sit at the NMOS pair's foot and the SAC delay and the NOR for S moved to the RD driver's
row. Wiring summed on xsa_so and xsa_sob in the extracted rf_colcore (`signoff run
signoff/rf_colcore.toml`, netlists/rf_colcore.spice): 6.305 and 6.211 fF before, 1.288 and
1.285 fF after. The column is 52.45 um tall (56.37 before), 7.20 um wide. The equalizer XMEQ is
1.2 um (0.7 before), in circuits/rf_sense.sp and in the drawing.

### 5.1 The balance stems bypassed their gate (layout/rf_colcore.py)
- Failed: the first redraw's LVS found SO joined to VSS on the left and SOB to VSS on the right,
  and the SO and SOB nets of the schematic unmatched.
- Cause: XMB1 and XMB2 are drawn as 0.15 um stems down from the SO and SOB columns under one
  horizontal S gate; a sign slip put each stem on the column's outer side, partly beyond the gate's
  end, so diffusion ran from the column round the gate to the VSS contact.
- Fix: the stems sit on the columns' inner side, wholly under the gate (0.18 um of end cap).

### 5.2 The right half's VSS was left floating (layout/rf_colcore.py)
- Failed: LVS then found a net of three NMOS sources (XMN2, XMB2, XGS4) apart from VSS.
- Cause: the new VSS wire at the NMOS pair's foot is split by the balance gates' S contact on the
  centre line; only its left half had a via stack to the VSS strap (lane -6).
- Fix: a second stack on lane 6, the mirror image, so both halves reach the Metal4 VSS strap.

### 5.3 The read deck stopped in ngspice while the equalizer was sized (benches/read.sp)
- Failed: `signoff sim signoff/maprf.toml read` at every corner: "More than 99 function calls to
  par()", no figure; the generated deck of 12:41 on 2026-12-23 added per-read margin percentages
  (the kdc/kwr/kwf/kpc measures), which took the deck past ngspice's 99 par() calls in one file.
- Cause: the bench, not the design; the generated benches are not edited here.
- Fix: the equalizer was sized on signoff's generated runs (run.sp and cells.spice, with the
  extracted column) run by ngspice with only those new measures left out. Once the generator kept
  within the limit (one par() call), read was rerun through `signoff sim` at five corners: access,
  swing, margin and errors came out the same to the last digit.

### 5.4 The equalizer sized on the extracted column
- 0.7 um on the redrawn column: read at ff_hot swing 49.2 mV (plan 40), at ss_cold access
  1.646 ns and margin 838 ps; colread at ff_hot 48.3 mV, tt 44.4, fs_hot 41.0. The shorter SO/SOB
  wiring alone took access at ss_cold from 1.914 to 1.646 ns and the margin from 372 to 838 ps.
- 1.2 um: read at ff_hot 37.9 mV (-23%), at ss_cold 1.676 ns (+30 ps), margin 803 ps (first
  cut from the 0.7 um extraction with only the device widened, then drawn and extracted: below).
- Result, 1.2 um drawn and extracted: read by `signoff sim signoff/maprf.toml read --corner C`
  (margin_pct is the deck's own, the decision's lead on the read wordline's fall against that
  pulse's width, about 1.2 to 1.7 ns), colread by `signoff run signoff/rf_colcore.toml`:

| corner | read access ns | read swing mV | read margin ps | margin % of pulse | colread swing mV |
|---|---|---|---|---|---|
| tt | 0.971 | 34.5 | 884 | 69.7 | 34.5 |
| ss_cold | 1.674 | 25.4 | 816 | 53.0 | 25.2 |
| ff_hot | 0.679 | 37.3 | 940 | 77.9 | 37.2 |
| sf_cold | 1.238 | 22.2 | 873 | 63.2 | 22.2 |
| fs_hot | 1.261 | 32.7 | 1179 | 70.3 | 32.7 |

- Mismatch, `signoff sim signoff/maprf.toml mc --corner ss_cold --samples 40` (schematic): 40
  samples, 0 wrong reads, decision 540 to 728 ps (504 to 648 ps with the 0.7 um equalizer), swing
  21.8 to 27.3 mV. Read SNM (`rsnm`, schematic): 156.4 mV at fs_hot, 179.5 mV at ff_hot.
- `signoff run signoff/rf_colcore.toml`: DRC, LVS and extraction pass, column_swing met at five
  corners (worst 37.2 mV, ff_hot), the layout fault layout_switch_gate_open caught (LVS fails with
  XMIB's gate on a net of its own); SIGNOFF PASS.

## 6. The budgets and CI's time (R8)

### 6.1 ngspice stopped on the decision margins of rw
- What failed: with the decision margin as a share of the wordline pulse added to every scored read
  (margin_pct in rw and read), `signoff sim signoff/maprf.toml rw --corner tt` stopped at once:
  "More than 99 function calls to par()".
- Cause: each scored read's measures took two par() expressions (the split at the wordline's fall
  and the decision time); rw's 66 scored reads need 132, and ngspice takes at most 99 in a deck.
- Fix: the benches compute SO - SOB, its magnitude and the bitlines' difference once per port in
  B sources on nodes of their own (loading nothing), and the measures read those nodes
  (benches/gen_benches.py, the frame's measuring nodes).

### 6.2 CI's time: where the slice's run time went
- What failed: CI's whole run took 79 minutes (aim 30): rw about 26 minutes a corner, read 10 to 14,
  the model bench rerunning the whole read deck, two faults rerunning rw at tt.
- Cause, measured on the first 80 ns of rw at tt on one core (the run folder's deck, options varied
  alone): 288 s as it was (gear, reltol 1e-4, sparse solver); 240 s at ngspice's default tolerance;
  212 s with KLU as well; 113 s with the solver's largest step 50 ps (its default is the 10 ps
  output step of `.tran 10p`, so every quiet stretch of each cycle was walked in 10 ps steps); 98 s
  with the clock started one cycle before cycle 0 as well (nothing moves while the bias settles).
- Fix: `method=gear klu` in signoff/maprf.toml, `.tran 10p T 0 50p` and the clock's late start in
  the generated slice benches, rw's pattern in 34 cycles in place of 47 (the same checkerboard and
  inverse, every row on both ports at both values, write-through reads kept; phase 2's reads of old
  values and the third phase folded into port B's reads), the model bench's transistor side on the
  read deck's access case alone (benches/model/access.sp, 7 cycles), and the two faults that reran
  rw aimed at short decks: the wordline driver's dropped decimal at wordline_timing (tests/cases/
  periph.sp, under a minute a corner), row 8's write driver on row 0's select at row_select (the
  row periphery drawn out of the slice as rf_rows, and its own bench rowsel, about 30 s a corner).
  rw at tt then took 377 s and read at tt 218 s beside each other (`signoff sim signoff/maprf.toml rw
  --corner tt`, read likewise, at commit 62baac8's tree), with access 0.971 ns and 0 wrong reads.
- Mismatch, `signoff sim signoff/maprf.toml mc --corner ss_cold --samples 40` (schematic): 40
  samples, 0 wrong reads, decision 540 to 728 ps (504 to 648 ps with the 0.7 um equalizer), swing
  21.8 to 27.3 mV. Read SNM (`rsnm`, schematic): 156.4 mV at fs_hot, 179.5 mV at ff_hot.
- `signoff run signoff/rf_colcore.toml`: DRC, LVS and extraction pass, column_swing met at five
  corners (worst 37.2 mV, ff_hot), the layout fault layout_switch_gate_open caught (LVS fails with
  XMIB's gate on a net of its own); SIGNOFF PASS.

## 7. CI inside its aim, the review's repairs (R12 to R18)

### 7.1 The sense fault reran 40 mismatch samples (signoff/maprf.toml)
- What failed: the faults check took 1,572 s of the release run of commit 7d67f75 and 1,819 s of
  a clean-clone rerun of commit 6f00524, about 25 minutes of it for sense_switch_on_sac.
- Cause: the fault was aimed at mismatch_read, so signoff reran mc's 40 samples in the planted
  copy, one at a time on the one core that copy gets.
- Fix: a read bench of rf_sense alone (benches/sense.sp): one rf_cell written through its write
  path, the column's extracted bitline wiring (14.1 fF a bitline) and 15 neighbours' off pass
  devices, VBP from rf_bias with the benches' sink, SAC 0.10 ns after the wordline, reads of 0, 1
  and 0 each after the opposite value. Its row sense_decision (sense.errors, max 0) catches the
  fault with 3 wrong reads at every corner; the bench takes 26 to 33 s a corner on one core
  (`signoff sim signoff/maprf.toml sense --corner C`, commit dafa8c1's deck). mismatch_read keeps
  its 40 samples.

### 7.2 mc judged the split at SAC's fall (benches/mc.sp)
- What failed: mc counted a read right when SO and SOB split before SAC fell, which comes one
  buffer delay after the read wordline falls; read, rw, colread and sense judge the split before
  the wordline falls (review R6).
- Cause: the R6 repair reached the generated slice benches and colread, not the hand-written mc.
- Fix: mc finds the wordline's fall through VDD/2 and judges the split before it, and prints
  margin_pct, the least share of the pulse left after the decision.
  `signoff sim signoff/maprf.toml mc --corner ss_cold` (commit ecb5a2e's deck, schematic): 40
  samples, 0 wrong reads, decision 540 to 728 ps, margin 45.2 to 57.3% of the pulse (plan 30%).

### 7.3 The tables were written from an unfinished run (scripts/datasheet.py)
- What failed: README's rows table read "signoff's verdict: no report.json", and the text under it
  named the verdict of an older attempt.
- Cause: the script was run while the release run was in its faults check, and it wrote a table
  whatever the verdict file held.
- Fix: the script stops with an error when report.json is missing, unreadable or holds no verdict
  (`make test`, test_datasheet_needs_verdict).

### 7.4 make demo passed a run that measured nothing (Makefile)
- What failed: in a fresh clone `make demo` printed "not measured: there is no file
  build/layout/rf_colcore.gds" for both runs and exited 0.
- Cause: the target built the registers but not the layout, and the recipe piped signoff through
  grep, whose status hid signoff's.
- Fix: the target builds the layout too, keeps each run's log under build/demo, and fails when
  signoff sim exits non-zero or prints "not measured".

### 7.5 The slice's wordline wire assumed a 4 um column (circuits/maprf_slice.sp)
- What failed: nothing yet; the style pass found the estimate stale. The wordline, SAC and WEN
  wire loads of the other 15 columns assume a 4 um column pitch and 0.2 fF/um, older than the
  drawn column's 7.20 um pitch.
- Cause: the loads were estimated for the first cut, before the column was drawn.
- Effect, measured on a throwaway copy with the loads at the drawn pitch (WWL 26 to 35 fF, RWLA
  and RWLB 19 to 28 fF, row 15's wire 13 to 22 fF, SAC 151 to 161 fF, WEN 36 to 47 fF):
  `signoff sim signoff/maprf.toml read --corner ss_cold` on the copy (tree of commit ecb5a2e with
  those loads, extracted column) gave access 1.677 ns against 1.674 ns with the committed loads
  (the spec-only run of commit 3a4ca87), the far read wordline at 50% 552 ps against 536 ps after
  the falling edge, SAC's lag 207 ps against 220 ps, swing 25.1 against 25.4 mV, and 53.5% of the
  pulse left after the decision against 53.0%. The stale estimate moves no row by more than
  3 ps.
- Fix: none in this step. The periphery's drawing replaces these estimates with floorplan
  figures and extraction (the plan's step 3), and the slice then runs on those.

## 8. Standby with retention

The standby mode puts the array's NMOS sources on a raised rail VSSA and cuts the periphery off by
thick-oxide switches, under an always-on sequencer (rf_sleep). The figures of this section come from
the block decks named with each, on schematics, at the tree of the commit that introduced them.

### 8.1 A thin-oxide column footer could not hold VSSA (rf_foot)
- What failed: a gate-grounded sg13_lv_nmos footer of 4 um left VSSA at 0.65 V at ss_cold and
  0.93 V at sf_cold, where the cell's nodes stood 0.1 V apart; one wide enough for the read current
  (about 9 um for 10 mV at 211 uA, both ports on one row at ff_hot) leaks about 15 nA at ff_hot,
  more than the 16 cells put into VSSA (about 9 nA), so VSSA would never rise.
- Cause: a thin-oxide footer's off current does not follow the cells' leakage over temperature.
- Fix: a thick-oxide footer (sg13_hv_nmos 96 um, 1.7 nA off at ff_hot) and a clamp of three
  diode-connected sg13_hv_nmos of 0.3 x 5.7 um in series, whose current falls with temperature as
  the cells' does. `signoff sim signoff/maprf.toml cellleak --corner C` (an operating point with the
  checkerboard set by .nodeset, every cell's state printed and checked): VSSA 0.463 V at tt, 0.480
  at ss_cold, 0.534 at ff_hot, 0.506 at sf_cold, 0.469 at fs_hot; VDD - VSSA at least 0.574 V.

### 8.2 A narrower pull-up broke the read SNM (rf_cell)
- What failed: the pull-up at 0.15 x 0.5 um gave a read SNM of 99.6 mV at ff_hot and 115.6 mV at
  fs_hot against the row's 120 mV.
- Cause: the longer pull-up weakens the node that holds 1 against both read pass devices.
- Fix: 0.3 x 0.5 um, with the clamp lengthened from two devices to three, which lifts VSSA at ff_hot
  from 0.508 to 0.534 V and keeps the cells at 611 pA a bit. `rsnm` gives 128.3 mV at ff_hot and
  136.3 mV at fs_hot (limit 120, plan 150, missed). 0.45 x 0.5 um gave 146 and 148 mV at 711 pA a
  bit.

### 8.3 Thin-oxide gates leaked in the sequencer (rf_sleep)
- What failed: the first sequencer drew 1.15 nA at tt in standby.
- Cause: gate current of thin-oxide devices that are on in standby, about 3 nA/um2 at ff_hot.
- Fix: every device of rf_sleep is sg13_hv. Its own leakage at ff_hot is 2.23 nA (`sleep`).

### 8.4 The pulse gate was too slow through the latch (rf_sleep)
- What failed: PEN fell 1.07 ns after the entry edge at tt, after the write pulse could open.
- Cause: thick-oxide devices are slow, and PEN waited for the latch's output. A CLK-and-M stack
  on PEN loaded the master latch so much that it no longer set within the low phase at ss_cold.
- Fix: a CLK-and-SLP stack pulls PEN low one stage after the edge; the latch holds it low after.

### 8.5 The exit delay spread wider than the rails (rf_sleep)
- What failed: PEN and the registers' clear came back before the rails at ff_hot.
- Cause: a thick PMOS current spreads 4.4 times over the corners, against the rails' 2.5 times.
- Fix: a thick NMOS current charges the delay's capacitor, 30% larger for margin at ff, 1.32 V,
  -20 C.

### 8.6 The periphery leaked at its domain boundaries (rf_wldrv, rf_sense, rf_wrdrv, maprf_slice)
- What failed: with the hand-written periphery on a switched ground (VSSP) and its output stages
  on a switched supply (VDDV), the periphery of the macro drew 94.7 nA at ff_hot in standby
  (`periphleak`, an operating point), against 38 nA for every always-on part together.
- Cause: nodes that float up with VSSP hold the full supply across the gates of the NMOS they drive
  on VSS: 0.68 nA a wordline driver, 0.5 nA an RD driver. On the slice, the wordlines also rose to
  0.33 V at ff_hot as VSSP lifted the decoders' selects and the pulse lines while VDDV decayed.
- Fix: the shared periphery (registers, clock leaves, rf_timing, decoders, wordline drivers) sits
  wholly on one header rail (rf_phead, 400 um of sg13_hv_pmos), so every node of it falls to VSS;
  the footer rail VSSP is kept for the column's sense amplifiers and write driver stacks, whose
  inputs then arrive low; the RD driver takes its gate from a small inverter on VDDV.
  `signoff sim signoff/maprf.toml periph --corner ss_cold` with the header in the path: the far read
  wordline at 616.6 ps (572.7 before standby, limit 750), VDDV 26 mV below VDD on average.

### 8.7 The parked clamp bias drew the clamps' gate current (rf_bias)
- What failed: VBP parked at VSS held 1.32 V across the 64 clamp gates: 20.7 nA at ff_hot (`wake`).
- Cause: thin-oxide gate current, with the clamps' channels at VDD.
- Fix: VBP parked at VDD, where the clamps carry no field, with the level shift's resistor cut at
  its foot. The loop pulls VBP up hard but down only through that resistor, so a kick (NOR of SLEEP
  and the registers' clear) pulls VBP to VSS while the sequencer holds the clear after the rails are
  back, and the loop then settles from below: 56 to 80 ns after SLP falls (`wake`, five corners).
  Gated by PEN alone, the kick missed power-up: SLEEP glitched high in the supply ramp, parked VBP,
  and read at ss_cold saw VBP at 0.5 V decaying through the resistor (453 mV of swing). On the
  registers' clear, a reset at power-up kicks VBP as a wake does.

### 8.8 KLU stopped every slice bench at IBIAS (signoff/maprf.toml)
- What failed: rw, read, leak and standby stopped with "timestep too small" at IBIAS within 10 ns of
  the supply ramp (rw at tt at 9.3 ns), once rf_bias had its standby devices.
- Cause: the KLU solver; the same run.sp without `klu` ran through (40 ns of leak at ff_hot in 22 s
  against a stop at 2.8 ns).
- Fix: `method=gear` alone. rw at tt took 399 s on one core (about 360 s with KLU before).

### 8.9 The standby benches walked their holds in 50 ps steps (benches/gen_benches.py)
- What failed: the standby bench at tt ran over 18 minutes on one core, most of it in its two holds
  of 1 us at the slice benches' largest step of 50 ps. With 2 ns it stopped with "timestep too
  small" at IBIAS as the bias loop came out of a wake, and with 500 ps at the power-up kick at
  ss_cold (15.9 ns); 200 ps ran through (60 ns of the ss_cold deck by hand, then the whole bench).
  The leak bench's figure after 4 us and 20 us of standby still moved with the column's footer
  rail (VSSP at 1.06 V after 20 us, 1.28 V in the operating point of periphleak), which its
  decoupling charges by leakage alone: 1,241 and 1,054 pA a bit.
- Cause: the largest step, and a rail that settles in tens of microseconds at ff_hot.
- Fix: the standby bench at a largest step of 200 ps (606 s at tt with 500 ps, about twice that
  now); the leak bench holds standby for 100 us at 10 ns, 444 s at ff_hot for 20 us before.
- A deck with .meas cards and its transient in a control block ran the transient twice in batch
  mode (the second time with every measure failed); the control block now ends with quit.

### 8.10 The sequencer's bench voided its run on a missing crossing (tests/cases/sleep.sp)
- What failed: `signoff sim signoff/maprf.toml sleep --corner ss_cold` printed "not measured".
- Cause: PEN was already low at the entry edge there, so the crossing measure found nothing, and
  signoff voids a run with a failed measure.
- Fix: PEN's last time above VDD/2 is read from the waveform.

### 8.11 The stretch row of standby leakage, three attempts
The leak bench (`signoff sim signoff/maprf.toml leak --corner ff_hot`, extracted column in the
slice) was run on each arrangement:

| attempt | arrangement | leakage pA a bit | cells | column periphery | shared |
|---|---|---|---|---|---|
| 1 | periphery on a footer rail with header-fed output stages, VBP parked at VSS, 4 us of standby | 1,784 | 572 | 727 | 484 |
| 2 | shared periphery wholly on its header rail, VBP parked at VDD, other clamps' gates real, 4 us | 1,241 | 485 | 643 | 113 |
| 3 | as 2, 100 us of standby (rails settled) | 789.3 | 601.8 | 131.8 | 55.7 |

Attempt 3 meets the row (850). In attempts 1 and 2 the footer rails were still charging, so part
of their column figure is that charge, not leakage; attempt 1's shared figure also held the
footer-side domain boundaries of section 8.6.

### 8.12 The awake cost
- What failed: the plan's awake cost (access moved at most 3%, the switch's drop at most 20 mV).
  `signoff sim signoff/maprf.toml read --corner ss_cold` gave access 1.935 ns against 1.674 ns
  before standby (+15.6%; limit 2.2, plan 1.7): the far read wordline at 579 ps (536), SAC at 820
  (758), the decision at 1,378 (1,253), RD 557 ps after it (421).
- Cause, from reruns of that run.sp with one thing changed: the column's rails ideal gave 1.832 ns
  (the RD path's added inverter about 76 ps, the shared header about 60 ps on the wordline and SAC);
  the column header at 24 um with 80 um of decoupling and the shared header at 600 um with 800 um
  gave 1.882 ns for about 11 nA more at ff_hot (45 pA a bit); the column footer's decoupling cut
  from 40 to 8 um added 40 ps.
- Kept: the sizes as they are, since the leakage row has 61 pA a bit of margin and access 265 ps.
  The plan's 1.7 ns is missed at ss_cold and stays open (design review table).

### 8.13 The standby and leak benches ran out of time in CI (benches/gen_benches.py)
- What failed: `RELEASE=1 bash .ci/run` on a clean clone of commit 9bf6377 (2026-12-24, with
  three other jobs of one or two simulations each on the machine) ended SIGNOFF FAIL after 104 min
  38 s. The standby bench at all five corners and leak at ff_hot had not finished after their 30
  minutes, so standby_function, standby_wake, standby_wordlines and the leakage row were not
  measured.
- Cause: the standby bench took 1,247 s at tt (`signoff sim signoff/maprf.toml standby --corner
  tt`, one other simulation beside it), and leak 727 s at ff_hot; both about doubled on the loaded
  machine. The standby rows stood last in signoff/maprf.toml, and signoff starts runs in the order
  of the rows, so the five standby runs began after 56 minutes.
- Fix: the second standby, entered from a read, holds 200 ns in place of 1 us and reads back the
  two rows read at its entry (rows 0 and 15, on both ports), as its hazard is at the entry edge;
  the first standby still holds 1 us and reads every row back on both ports. The bench took 876 s
  at tt on the same machine, with the same figures (0 wrong reads, t_wake 61.7 ns, highest wordline
  0.4 mV). Its rows now stand first among the project's rows.

### 8.14 The model's standby delays came from the sequencer alone (model/maprf_timing.svh)
- What failed: the model made RD unknown 2.5 ns and low 7.4 ns after the standby entry edge at
  every corner. On the slice (extracted column), with RD driving a flip-flop's D pin and 30 fF,
  the RD that was high at the entry fell through VDD/2 9.26 ns after the edge at tt and 15.69 ns at
  ss_cold, so the model showed RD low up to 8.3 ns before the macro did. The row standby_rd_low
  (`signoff sim signoff/maprf.toml standby --corner C`, commit c5766ac) gave -1.86 ns at tt,
  -8.29 at ss_cold, -4.91 at sf_cold, -4.26 at fs_hot and 0.27 at ff_hot.
- Cause: both constants, and the datasheet's 2.0 to 7.6 ns, were SLEEP's rise in
  tests/cases/sleep.sp, rf_sleep alone. Its SLEEP lacked the 16 column headers, and its WAKE had
  lighter footers than the macro's. In the macro SLEEP rises 3.2 to 9.9 ns after the edge, and RD's
  keeper on SLEEP takes 2.7 to 5.8 ns more to bring RD through VDD/2. No row compared the model's
  standby timing with the transistors.
- Fix: T_SLEEP_MIN_NS = 3.5 ns and T_SLEEP_MAX_NS = 17.0 ns. They bound RD leaving its word
  (through 90% of VDD, 3.93 ns at ff, 1.32 V, -20 C) and RD's fall through VDD/2 (15.69 ns at
  ss_cold). The standby bench reads both from the model for its rows standby_rd_low and
  standby_rd_hold, and the logic bench takes RD's expected value in standby from them. With them
  (commit 62b9619) the least margins are 1.31 ns for standby_rd_low at ss_cold and 1.19 ns for
  standby_rd_hold at ff_hot, and 0.43 ns for standby_rd_hold at ff at -20 C, outside CI.
- The 30 fF on RD stopped the standby bench at its largest step of 200 ps, with "timestep too
  small" at ibias at tt (1,311.4 ns, as SLEEP parked VBP and the master cut off) and at sf_cold
  (1,537.6 ns, in the second wake). The same deck without the bench's new measuring sources
  stopped at the same time, and at 100 ps it ran through. The bench now takes 100 ps, 1,157 to
  1,388 s a corner with two to four runs at once (ss_cold 1,200 s against 1,056 s at 200 ps).

## 9. Earlier sizes of the blocks

The device comments of the circuits kept the sizes tried before the present ones, with their
figures. They stand here, each with the run or corner as the comment gave it. The present sizes
and their reasons stay beside the devices.

### 9.1 rf_cell
- Pull-down: at 4x each read pass device (0.6 um) the read static noise margin was 140 mV at
  fs_hot. At 5x (0.75 um) it is 156 mV there, against a 150 mV target.

### 9.2 rf_sense
- Clamps: the decision at ss_cold, with the equalizer rebalanced, took 616 ps at 1 um, 456 ps at
  2 um and 444 ps at 3 um, the width kept.
- Cross-coupled PMOS pair: 2 um pairs added more capacitance than current, 616 ps against 456 ps
  for 1 um at ss_cold. The clamps' comment gave the same two figures for 1 and 2 um clamps, and the
  note "Sense decision slow at ss_cold" above gives 616 ps for the wider pairs, so one of the two
  comments may carry the other's figures.
- Equalizer: at 0.7 um the worst bitline differential was 49.2 mV (read on the extracted column at
  ff_hot, largest cell current), and read at ss_cold gave 1.646 ns of access and 838 ps of decision
  margin. At 1.2 um the differential is 37.3 mV and read at ss_cold gives 1.674 ns and 816 ps (53%
  of the pulse). The shorter SO and SOB wiring of the redrawn sense path paid for that cost.
- RD driver: 1.2/0.8 um took about 180 ps at ss_cold into its load of about 35 fF, and 2.4/1.6 um
  take about 100 ps.

### 9.3 rf_bias
- Level shift: 4/0.5 um gave 45 mV less shift and a faster start, but VBP 15 mV higher at ff_hot,
  weaker clamps and more swing there. 2/1 um is kept.
- Decoupling: in the first cut the MIM capacitor went from VBP to VDD. The supply ramp coupled VBP
  to about 0.37 V, above its value, the master starved, and the pin sat near 0.1 V for over 100 ns.
  From VBP to VSS, VBP is within 15 mV of its value 30 ns after the ramp and within 3 mV after
  50 ns at fs_hot, the slowest corner.

### 9.4 rf_wldrv
- NAND2 PMOS (wpn): 0.6 um, with 1.6 um of output inverter NMOS, left the written row's WWL falling
  68 ps after its RWL rose at tt. 1.2 um and 2.2 um are kept.

### 9.5 rf_timing
- Clock buffer CK1: with 2/4 um the written row's WWL fell after its RWL rose. 3/6 um is kept.
- SAC delay inverter: L = 0.32 um gave a SAC lag of 258 ps at ss_cold in the slice (read bench, SAC
  load about 160 fF). L = 0.26 um gives 223 ps there.
- SAC pre-driver and driver: 2.5/5 and 9/20 um made the lag longer, 322 ps at ss_cold, as the
  pre-driver slowed the delay inverter more than the driver sped SAC. 1.5/3 and 5/12 um are kept.

### 9.6 maprf_slice
- Register clock: the first cut drove all 31 registers from one buf_8, a fanout the flow may not
  build. Four buf_8 leaves of at most 8 registers each replace it.
