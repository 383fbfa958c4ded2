# maprf design notes

Each design failure met while building maprf: what failed, the cause, the fix. Figures are from
schematic simulations (signoff sim at the corner named), unless a note says otherwise.

## Issue 2: the whole macro, first cut on transistors

### Read bitline swing too large (rf_sense)
- What failed: the bitline differential during a read was 78 mV at tt (limit 60, plan 40), in the
  mc bench.
- Cause: 1 um clamps and a 0.5 um equalizer gave too little differential conductance for the
  cell current.
- Fix: clamps to 3 um and the equalizer to 0.7 um: 36 mV at tt and 41 mV at ff_hot (mc bench).

### Sense decision slow at ss_cold (rf_sense)
- What failed: SAC rising to |SO-SOB| > VDD/2 took 532 to 564 ps at ss_cold, up to 748 ps over
  40 mismatch samples.
- Cause: the amplifier's latch draws its supply from the bitline through the input switches; the
  bitline sags under the amplifier's own current, so at 1.08 V and -20 C (Vtn + |Vtp| near 1 V)
  its pairs barely turn on. Wider pairs made it worse (616 ps) through their capacitance.
- Fix: 3 um clamps to keep the bitline up, minimum-size balance devices to cut the charge kicked in
  when S falls.

### RD slow after the decision (rf_sense)
- What failed: up to 440 ps from the decision to RD at ss_cold.
- Cause: a weak SR latch and RD driver, and set/reset NAND gates switching late on the slowly
  rising winning output.
- Fix: NAND gates with strong NMOS (a low switching point), a stronger latch NAND on the side that
  drives RD, and a 2.4/1.6 um RD inverter; SAC to RD went from 980 to 852 ps at ss_cold under the
  measured SAC load.

### Read SNM below plan at fs_hot (rf_cell)
- What failed: with the pull-down at 4x each read pass device (0.6 um), rsnm was 140 mV at fs_hot
  (plan 150, limit 120).
- Cause: at fs_hot the strong NMOS read pass devices, both ports on, lift the stored 0 further.
- Fix: pull-down 0.75 um (5x): rsnm 156 mV at fs_hot.

### mc bench fired SAC late (benches/mc.sp)
- What failed: SAC came 146 ps after the wordline instead of at the earliest of its window, 100 ps.
- Cause: a fixed PWL offset did not make up for the different loads of SAC and the wordline.
- Fix: the bench trims each port's SAC delay from a short first run (alterparam, then reset).

### Register test deck stopped on a time step (tests/cases/ctrl.sp)
- What failed: the first version (tran 2p) stopped at tt with 'timestep too small' at a clock
  edge, on the drivers' supply branch.
- Cause: not found; an ngspice step-control failure at the clock breakpoint with method=gear and a
  2 ps maximum step; uic did not help.
- Fix: tran 5p. It ran at all five corners; its checker counted every sample of the aborted run as
  wrong, so the failure could not pass silently.

### Written row's write wordline fell after its read wordline rose (rf_timing, rf_wldrv)
- What failed: in the periphery block test (tests/cases/periph.sp) at tt, the written row's WWL
  fell 68 ps after the same row's RWL rose; a read of the row written in the same cycle would have
  seen the write still open.
- Cause: PW closed through a 1.5 um NMOS driven by a weak inverted clock (2/4 um), and rf_wldrv's
  0.6 um NAND PMOS and 1.6 um inverter NMOS were slow: a four-stage close path lost to the
  five-stage read-open path.
- Fix: inverted clock 3/6 um, PW's clock NMOS 4 um (its other NMOS cut to 1 um), rf_wldrv NAND
  PMOS 1.2 um and inverter NMOS 2.2 um: WWL now falls 71 to 207 ps before RWL rises over the
  five corners.

### Write wordline fall over budget at ss_cold (rf_timing, rf_wldrv)
- What failed: WWL fell 405 ps after the falling edge at ss_cold (budget 400 ps).
- Cause: the same slow close path.
- Fix: the same sizes; 366 ps at ss_cold in the block test.

### SAC lag out of its window at the slice's load (rf_timing)
- What failed: raising the SAC driver for the slice's SAC load pushed the lag behind the far
  wordline to 265 ps at ss_cold (window 100 to 250 ps).
- Cause: the delay inverter was loaded by the larger pre-driver.
- Fix: delay inverter 0.6/1.2 um at L = 0.32 um: 136 to 217 ps over the corners at an 85 fF SAC
  load in the block test.

### Periphery block test too slow to iterate (tests/cases/periph.sp)
- What failed: the block test took 4.5 minutes a corner.
- Cause: `.tran 2p` caps ngspice's largest step at 2 ps.
- Fix: `.tran 10p`, with real drivers only on rows 0 and 15: about 50 s.

### Leak bench measured no reference current (benches/gen_benches.py)
- What failed: leak at ff_hot stopped: the measure of i(iref) found no vector.
- Cause: ngspice keeps no branch current for a current source.
- Fix: the current out of IBIAS is taken as iclamp plus v(IBIAS) over the 1 MOhm in parallel.

### SAC lag out of its window at ss_cold in the slice (rf_timing)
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

### wsel_margin_ps read 10 ns at tt (benches/gen_benches.py)
- What failed: rw at tt printed wsel_margin_ps = 10,288 ps, where the other corners gave 574 to
  828 ps.
- Cause: the measures found the k-th edge of each select line counted from time 0; at tt the
  write decoder's outputs crossed VDD/2 during the supply ramp, so every count pointed at an
  earlier edge and each margin spanned two cycles.
- Fix: each edge is the first after the cycle's rising CLK edge (td), for PW, the select lines
  and SAC alike. A short rw of 7 cycles then gave 604 ps at tt and 574 ps at ss_cold.
