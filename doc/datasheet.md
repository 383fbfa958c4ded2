# maprf datasheet: 16 x 16 register file, one write and two read ports, IHP SG13G2

maprf is a register-file hard macro: 16 words of 16 bits, one write port and two read ports, on
IHP SG13G2 (sg13_lv devices), for 1.08 to 1.32 V and -20 to 100 C, at 200 MHz at every corner.
It writes while CLK is high and reads while CLK is low, so a read returns the word written earlier
in the same cycle, and both read ports may read any rows, the same row too. Its reads are
current-mode: PMOS clamps hold each read bitline near VDD, an always-on PMOS equalizer sits between
the two bitlines of a port, and a cross-coupled, phase-controlled sense amplifier decides from the
cell's current, so the bitlines move by tens of millivolts only.

Every figure below names the run that made it and says what it was simulated on: the **extracted
column** (the slice of the macro with its drawn core rf_colcore extracted, capacitance only, and
every other block as its hand-written schematic with junction areas and estimated wire loads), the
**schematic**, or the **model**. The tables between the "generated" markers are written by
`python3 scripts/datasheet.py RUN` from a finished whole `signoff run`, here the release run:
`RELEASE=1 bash .ci/run` on a clean clone of commit 300a9f5 (`signoff run signoff/maprf.toml
--release --out build/ci/maprf` and `signoff run signoff/rf_colcore.toml --release --out
build/ci/rf_colcore`, 2026-12-23, doc/runs.md, section Release). The rest is written by hand.

## 1. Pins

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | one supply, 1.08 to 1.32 V |
| CLK | in | 200 MHz, 50% duty; inputs are sampled at its rising edge |
| RST_N | in | asynchronous, active low: clears the input registers; while it is low no write or read is issued; it does not clear the array or RD |
| WE, WA[3:0], WD[15:0] | in | write enable, address and data, sampled at the rising edge |
| REA, RAA[3:0] | in | port A's read enable and address, sampled at the rising edge |
| REB, RAB[3:0] | in | port B's read enable and address, sampled at the rising edge |
| RDA[15:0], RDB[15:0] | out | read data: valid at most 2.2 ns after the falling CLK edge, held until that port's next read; unknown from power-up until the port's first read |
| IBIAS | in | clamp reference: the chip draws iclamp (20 uA nominal; the corners take 18 uA at ss_cold and 22 uA at ff_hot, a reference that moves with its resistor) out of this pin |

**IBIAS compliance.** The pin sits 0.34 to 0.43 V above the clamp gate line inside: 0.695 V at
tt, 0.595 V at ss_cold, 0.802 V at ff_hot, 0.599 V at sf_cold and 0.498 V at fs_hot (the read
bench's ibias_v, table "Read path" below, with the benches' cascoded kit NMOS mirror as the
chip's sink, extracted column). A sink that stays saturated down to 0.45 V serves every corner.
The clamp bias starts slowly after a fast supply ramp: wait 1 us after the supply is up before the
first read (tests/cases/biasup.sp, schematic: within 5 mV of its value after 254 ns at tt, 359 ns
at fs_hot and 552 ns at ss_cold).

**Loads.** Each RD drives a kit flip-flop's D pin and about 10 fF of wire in the benches; the
macro's inputs are the D pins of kit sg13g2_dfrbpq_1/_2 registers (rf_ctrl), and CLK drives four
kit sg13g2_buf_8 clock leaves of the registers and the timing chain's own buffer.

## 2. The cycle

```
            0            2.5 ns           5 ns
CLK      ___/~~~~~~~~~~~~~\_______________/~~~~~~
inputs   =X== held ==X=========================X== next
            |<- registers capture (rising edge)
write    ....[== write wordline open ==]..........   row WA written while CLK is high
read     ..................[= read wordline =]....   rows RAA, RAB read while CLK is low
SAC      ......................[=== SAC ===]......   sense amplifier on, latch listening
RDA/RDB  =================old=====XXX=[== new ====   valid <= 2.2 ns after the falling edge
                               |<- earliest change   (the model's rd_hold_ns)
                                     |<- access       (the model's access_ns)
```

Inputs are sampled at the rising edge by rf_ctrl's registers (the kit's sg13g2_dfrbpq_2 and _1);
the flow's timing gives each input half a cycle from the chip (input delay 2.5 ns at most) and
puts a delay cell on each for 0.2 ns of hold margin (section Logic). The written word is in the array before the falling edge, so
the reads of the same cycle return it. RD changes only after a read and holds through cycles
without a read enable and through a reset. Read access is measured from CLK falling through VDD/2
at the macro pin to RD crossing VDD/2 at its load, the worse of both ports and both data values.

![read waveforms at tt and ss_cold](read_wave.png)

The read waveform above: scripts/plot_read_wave.py reruns the read bench at tt and ss_cold on the
extracted column (`signoff sim`, then ngspice on a copy of its deck for the waves) and draws, of
the reads with both ports on the critical cell's row, the one with the longest port-A access. It
was drawn from runs of the tree of commit d23f303 on 2026-12-23 (the redrawn sense path, SO and
SOB at 1.29 fF of wire, and the 1.2 um equalizer; the same circuits, layout and benches as the
release run): access 0.973 ns at tt and 1.676 ns at ss_cold from the waveforms, within 2.5 ps of
the bench's own measure. What it shows at ss_cold: the losing sense output climbs to about 0.4 V
before the winner takes over; the bitlines dip in common by about 80 mV when the amplifier's input
switches open, and their difference stays within 21 mV; RD crosses VDD/2 once, with no glitch.

## 3. Circuit description

Each block is a hand-written SPICE subcircuit in circuits/, one block a file, on sg13_lv devices.
Each MOS carries the junction areas of 0.28 um of contacted diffusion on each side (ad = as =
W x 0.28 um, pd = ps = 2 (W + 0.28 um)), and the cell's are shared in the layout.

### 3.1 rf_cell

rf_cell is a ten-transistor cell made of two rf_half, cross-coupled. An rf_half holds one inverter
(IN to OUT) and three NMOS pass devices on OUT: the write pass device to WBL (gate WWL) and the read
pass devices to RBLA (gate RWLA) and RBLB (gate RWLB). Q is the output of X0 and QB that of X1, so
RBLA and RBLB sit on the Q side and RBLAB and RBLBB on the QB side.

A write drives WBL to the data and WBLB to its inverse. The side driven to 0 flips the cell through
one write pass device, so Q takes the data. In a read, the side that stores 0 sinks the cell
current from its read bitline, which the clamps of rf_sense hold near VDD. Both read ports may read
the same cell at once, so the pull-down is sized against both read pass devices together.

The ports of rf_cell are listed below.

| port | direction | meaning |
|---|---|---|
| WWL | in | write wordline |
| WBL, WBLB | in | write bitlines, the data and its inverse |
| RWLA, RWLB | in | read wordlines of ports A and B |
| RBLA, RBLAB | inout | port A's read bitlines, Q side and QB side |
| RBLB, RBLBB | inout | port B's read bitlines, Q side and QB side |
| VDD, VSS | supply | |

### 3.2 rf_sense

rf_sense is the sense path of one read port in one column: two clamps, the equalizer, the sense
amplifier, an SR latch and the RD driver.

The clamps are PMOS from VDD to RBL and RBLB with their gates on VBP. Each has 12 times the W/L of
rf_bias's master, so the clamps sit in deep triode as resistors of about 1 kOhm that track the PMOS
corner. They hold the read bitlines near VDD and supply the cell current during a read and the
amplifier's current while it decides. The equalizer is a PMOS between RBL and RBLB and is always
on. With the clamps it sets the differential conductance (gc + 2 geq) that limits the bitline
swing, while the amplifier's low input impedance takes part of the differential current.

The sense amplifier is a cross-coupled, phase-controlled current-mode amplifier after Kristovski
and Pogrebnoy (the five-port current-mode register file of the references, section III.A). Its
phase node S is NOR(SAC, SAC delayed by two inverters), so S falls as soon as SAC rises and rises
only after the latch, gated by SAC itself, has closed. While S is high, two NMOS hold SO and SOB at
VSS, a third shorts them, and the PMOS input switches are off. When S falls, the switches connect
RBL and RBLB to the sources of the cross-coupled PMOS pair, and the bitline currents charge SO and
SOB. The side whose bitline the cell pulls down gets less current and rises more slowly, and the
cross-coupled NMOS pair pulls it back to VSS. SO is on the RBL side, and RBL carries no cell current
when Q is 1, so SO wins and RD is 1. After the decision the loser's PMOS is off, and no static
current flows.

The latch takes set_n = NAND(SAC, SO) and reset_n = NAND(SAC, SOB) into a NAND SR latch, so it
listens only while SAC is high and holds RD until the port's next read. An inverter on the latch
drives RD into a kit flip-flop's D pin and about 30 fF of wire. Matched devices are separate
instances, so that each takes its own mismatch draw.

The ports of rf_sense are listed below.

| port | direction | meaning |
|---|---|---|
| RBL, RBLB | inout | the port's read bitlines, Q side and QB side |
| SAC | in | sense enable from rf_timing, high while the amplifier senses and the latch listens |
| VBP | in | clamp gate bias from rf_bias |
| RD | out | read data |
| VDD, VSS | supply | |

### 3.3 rf_bias

rf_bias sets the clamp gate voltage VBP from the current iclamp that the chip's reference draws out
of IBIAS. The current flows through a master PMOS from VDD, so VBP = VDD - VSG(iclamp), and VBP
feeds the 64 clamp gates of the macro (16 columns, 2 ports, 2 bitlines). The master's gate is not
tied to its drain. A level-shift PMOS, diode-connected in its own n-well from IBIAS down to VBP and
in weak inversion at about 0.5 uA, holds the gate about 0.1 V less than |VTP| below the drain. The
master therefore stays saturated, with its VSD about 0.1 V above VSG - |VTP|, while the pin sits
0.34 to 0.43 V above VBP (section Pins gives the pin's voltage at each corner). An rhigh resistor
of about 0.5 MOhm from VBP to VSS carries the level shift's current. VBP sits a few tens of
millivolts off the value of a diode-connected master, from the master's channel-length modulation
at its lower VSD and the level shift's current through it.

The loop's feedback is negative, since a pin that rises lifts VBP and throttles the master. VBP is
pulled up strongly but comes down only through the resistor, so the decoupling capacitor (a kit MIM
capacitor of about 150 fF) goes from VBP to VSS and VBP starts low at power-up. The bias is set by
the external current alone, with no start-up circuit. rf_bias_core is the same circuit with the
master's gate on a pin of its own, G, where the loop is broken for AC by benches/biasloop.sp, and
rf_bias ties G to VBP.

The ports of rf_bias and rf_bias_core are listed below.

| port | direction | meaning |
|---|---|---|
| IBIAS | in | clamp reference, iclamp drawn out of this pin |
| VBP | out | clamp gate bias to the 64 clamps |
| G | in | the master's gate (rf_bias_core only) |
| VDD, VSS | supply | |

### 3.4 rf_wrdrv

rf_wrdrv drives the write bitlines of one column (16 in the macro). While WEN is high, WBL follows D
and WBLB its inverse, and otherwise both are high. The write wordline pulse alone decides when a row
is written, and the bitlines settle before it opens. Each bitline comes from a NAND2, WBL =
NAND(EN, DB) and WBLB = NAND(EN, DT), so the low bitline is pulled down through two NMOS in series
and the high one is held by a PMOS.

The ports of rf_wrdrv are listed below.

| port | direction | meaning |
|---|---|---|
| D | in | the column's registered data bit, from a kit flip-flop's Q |
| WEN | in | the registered write enable, a whole-cycle level shared by the 16 columns |
| WBL, WBLB | out | write bitlines: 16 write pass drains and about 40 um of wire, about 14 fF each |
| VDD, VSS | supply | |

### 3.5 rf_dec

rf_dec is a static NAND-NOR four-to-sixteen row decoder, one for each port. Inverters make the
address complements, NAND2 gates predecode (A1, A0) into the active-low lines L0 to L3 and (A3, A2)
into H0 to H3 (Lj is low when A1A0 = j, Hi when A3A2 = i), and SELk = NOR(L[k mod 4], H[k div 4]).
A select is at most three stages from an address pin. Each predecode line carries an estimated wire
load of 8 fF until the decoder is drawn.

The ports of rf_dec are listed below.

| port | direction | meaning |
|---|---|---|
| A0 to A3 | in | the port's registered address, A0 the LSB |
| SEL0 to SEL15 | out | SELk high for address k, each to one rf_wldrv SEL pin (about 2 fF) |
| VDD, VSS | supply | |

### 3.6 rf_wldrv

rf_wldrv drives one wordline (48 in the macro, 16 rows for each of 3 ports) with WL = P and SEL,
a NAND2 followed by one inverter. It has two stages only, because the read path from the CLK pin
to the far column's read wordline must take at most 0.75 ns at the worst corner. The sizes are
parameters, so that the integrator can rescale the driver for the measured wordline load.

The ports of rf_wldrv are listed below.

| port | direction | meaning |
|---|---|---|
| P | in | the port's pulse (PW, PRA or PRB), active high |
| SEL | in | row select from the port's rf_dec, active high, settled before P rises |
| WL | out | wordline: 16 cells' pass gates (2 a cell) and about 65 um of wire, about 22 fF in all |
| VDD, VSS | supply | |

The size parameters and their defaults are listed below.

| parameter | default | device |
|---|---|---|
| wnn | 0.8 um | NAND2 NMOS, each of the stack |
| wpn | 1.2 um | NAND2 PMOS |
| wni | 2.2 um | output inverter NMOS |
| wpi | 3.6 um | output inverter PMOS |

### 3.7 rf_timing

rf_timing makes the clock-derived pulses (one in the macro). It has a clock buffer of its own, apart
from the registers' clock. CK1 (CLK inverted) starts a chain of seven long-channel inverters, D1 to
D7, whose delay moves far less over the corners than that of short devices. Two taps of the chain,
DWB (not D5) and DR (not D7), set the start of the write pulse and the length of the read pulses.

The write pulse PW = NOR3(CK1, WEB, DWB) is WE and CLK and CLK delayed. It opens a delay after the
rising edge, once the write address has decoded, and closes on the falling edge. Each read port's
pulse PR = NOR3(CK2, DR, REXB), with CK2 the buffered CLK and REXB the inverted read enable, starts
at the falling edge, lasts the chain's delay and is cut at the next rising edge in any case. Each
port's SAC comes from a replica of rf_wldrv's NAND2 (its select tied high) on the port's pulse, a
long-channel delay inverter and a two-inverter driver. SAC rises 0.10 to 0.25 ns after the far
column's read wordline crosses 50% at every corner, and falls with the pulse. Each read port's PR
and SAC come from one rf_timing_read.

The ports of rf_timing are listed below.

| port | direction | meaning |
|---|---|---|
| CLK | in | the macro's clock pin |
| WE, REA, REB | in | registered enables, whole-cycle levels |
| PW | out | write pulse to the 16 write wordline drivers' P pins and about 40 um of wire |
| PRA, PRB | out | read pulses, each to 16 read wordline drivers' P pins and about 40 um of wire |
| SACA, SACB | out | sense enables, each to 16 rf_sense SAC pins and about 60 um of wire (about 160 fF) |
| VDD, VSS | supply | |

### 3.8 rf_rows

rf_rows is the row periphery of the three ports: three rf_dec and 48 rf_wldrv. Each port's
registered address feeds its decoder, whose select SELk goes with the port's pulse to row k's
wordline driver. Rows are in address order, and the wordlines' loads (16 columns of cells and their
wire) are the caller's. The block stands alone so that benches/rowsel.sp can check the row
selection by itself, with every address of every port raising its own wordline and no other.

The ports of rf_rows are listed below.

| port | direction | meaning |
|---|---|---|
| WA0 to WA3, RAA0 to RAA3, RAB0 to RAB3 | in | registered addresses of the write port and ports A and B |
| PW, PRA, PRB | in | the ports' pulses from rf_timing |
| WWL0 to WWL15 | out | write wordlines |
| RWLA0 to RWLA15, RWLB0 to RWLB15 | out | read wordlines of ports A and B |
| VDD, VSS | supply | |

### 3.9 rf_colcore

rf_colcore is the drawn core: one read column of 16 rf_cell on shared bitlines, with port A's
rf_sense at the foot. Row 0 is nearest the sense amplifier and row 15 the farthest. Port A's
bitlines RBLA (Q side) and RBLAB (QB side) stay inside, while port B's RBLB and RBLBB leave the core
for port B's rf_sense outside it. The schematic carries no wire loads, because the benches simulate
the column as extracted from its layout (layout/rf_colcore.py).

The ports of rf_colcore are listed below.

| port | direction | meaning |
|---|---|---|
| WWL0 to WWL15 | in | write wordlines |
| RWLA0 to RWLA15, RWLB0 to RWLB15 | in | read wordlines of ports A and B |
| WBL, WBLB | in | write bitlines from rf_wrdrv |
| RBLB, RBLBB | inout | port B's read bitlines, to its rf_sense |
| SACA | in | port A's sense enable |
| VBP | in | clamp gate bias |
| RDA | out | port A's read data bit |
| VDD, VSS | supply | |

### 3.10 maprf_slice

maprf_slice is the simulation top that the benches include, not a block of the macro. It holds one
full column (the last, column 15, farthest from the wordline drivers) and the critical row (row 15,
farthest from the sense amplifiers) with everything that acts on them. These are the column's 16
registers (rf_ctrl_ctl and one bit of rf_ctrl_data, synthesised to kit cells), the register clock
leaves, rf_timing, rf_rows, rf_colcore, port B's rf_sense, the column's rf_wrdrv and rf_bias. The
other 15 columns are loads, as 15 real rf_cell with idle bitlines on row 15 and as kit cparasitic
gate and wire loads elsewhere. Each shared net carries 15 times the pin capacitance of one column's
receivers, measured by charge over swing at tt (tests/cases/pincap_core.sp and
tests/cases/pincap_periph.sp).

Its signal pins are the macro's with one data bit (WD, RDA and RDB). Its supplies are split as
listed below, so that the power bench can scale one column to sixteen.

| supply | feeds |
|---|---|
| VDDC | what repeats for each column: the core, port B's sense path, the write driver, the data register |
| VDDP | the shared parts: register clock, control and address registers, timing, decoders and wordline drivers, and so the wordlines of all 16 columns |
| VDDB | rf_bias |
| VDDL | the 15 load cells of row 15, not counted in power since the column's own cells stand for them |
| VSS | ground |

## 4. Rows of the specification

<!-- generated by scripts/datasheet.py: rows -->
Run: `build/ci/maprf` (signoff's verdict: PASS) and `build/ci/rf_colcore` (PASS).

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
| sense_decision | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | met | schematic (rf_sense alone, one rf_cell) |
| wordline_timing | <= 750 ps | 344.5 | 572.7 | 235.7 | 419.2 | 449.4 | 177.3 ps | met | schematic (periphery block deck) |
| column_swing | <= 60 mV | 34.47 | 25.23 | 37.18 | 22.23 | 32.71 | 22.82 mV | met | extracted column alone |
<!-- end rows -->

The run's verdict is SIGNOFF PASS on both configurations: every binding row is met at every
corner, and the six planted faults are caught (doc/runs.md, section Release).

Stretch rows gate nothing. Leakage misses its stretch limit by far: the 16 cells of a column alone
leak several times the 850 pA a bit at ff_hot (design review R2), so no resizing reaches it; a
standby mode (array source bias, gated periphery) is later work.

![access over the five corners](access_corners.png)

Access over the five corners, transistors and model (scripts/plot_access.py, from the run named
in the table above).

## 5. Read path

<!-- generated by scripts/datasheet.py: read -->
Run: `build/ci/maprf`, bench read (extracted column).

| corner | access ns | swing mV | decision to wordline fall ps | of the pulse % | SAC after wordline ps | clamp current uA | IBIAS pin V | sink error % |
|---|---|---|---|---|---|---|---|---|
| tt | 0.971 | 34.47 | 884.4 | 69.65 | 158.3 | 55.22 | 0.695 | 0.381 |
| ss_cold | 1.674 | 25.43 | 816.1 | 52.99 | 220.2 | 28.07 | 0.595 | 0.171 |
| ff_hot | 0.679 | 37.26 | 940 | 77.9 | 126.6 | 59.77 | 0.802 | 0.891 |
| sf_cold | 1.238 | 22.21 | 873.1 | 63.25 | 183.1 | 38.43 | 0.599 | 0.193 |
| fs_hot | 1.261 | 32.7 | 1,179 | 70.29 | 205.5 | 45.88 | 0.498 | 0.272 |
<!-- end read -->

"Decision to wordline fall" is the time from the sense outputs splitting past VDD/2 to the read
wordline falling through VDD/2, after which the cell's current stops (design review R6); the plan
asks 30% of the read pulse there at every corner.

## 6. Function at every corner

<!-- generated by scripts/datasheet.py: function -->
Runs: `build/ci/maprf` (rw, extracted column in the slice; sense, rf_sense alone on its schematic) and `build/ci/rf_colcore` (colread, the extracted column alone).

| corner | rw wrong reads | rw reads | write select margin ps | colread swing mV | colread decision ps | sense wrong reads | sense decision ps |
|---|---|---|---|---|---|---|---|
| tt | 0 | 66 | 670.5 | 34.47 | 277.9 | 0 | 256 |
| ss_cold | 0 | 66 | 703.7 | 25.23 | 590.2 | 0 | 532 |
| ff_hot | 0 | 66 | 686.2 | 37.18 | 166 | 0 | 152 |
| sf_cold | 0 | 66 | 665.3 | 22.23 | 401.4 | 0 | 368 |
| fs_hot | 0 | 66 | 910.1 | 32.71 | 334.5 | 0 | 316 |
<!-- end function -->

## 7. Power and leakage

<!-- generated by scripts/datasheet.py: power -->
Run: `build/ci/maprf`, benches power (tt) and leak (ff_hot), extracted column.

| figure | value | unit |
|---|---|---|
| supply power, tt, 200 MHz, all ports, random data | 1.843 | mW |
|   of it: one column (VDDC), times 16 | 78.81 | uW a column |
|   of it: shared periphery and bias (VDDP, VDDB) | 0.557 | mW |
| standby leakage, ff_hot, a bit | 31,900 | pA |
|   IBIAS reference current (taken out) | 22.2 | uA |
|   the cells | 6,384 | pA a bit |
|   the column periphery (two rf_sense, rf_wrdrv, data register) | 10,668 | pA a bit |
|   the shared periphery and the bias | 14,848 | pA a bit |
|   of which rf_bias's level shift | 4,269 | pA a bit |
<!-- end power -->

Power is 16 times one column's supply plus the shared periphery and the bias (the simulated slice
holds one full column; the other 15 are their measured pin loads). Leakage is (16 I(VDDC) +
I(VDDP) + I(VDDB) - I(IBIAS)) / 256 in standby, with the reference current drawn out of IBIAS
printed apart.

## 8. Mismatch

<!-- generated by scripts/datasheet.py: mismatch -->
Run: `build/ci/maprf`, bench mc, ss_cold (ss, 1.08 V, -20 C), 40 mismatch samples with fixed seeds, schematic: 0 wrong reads; decision (SAC at 50% to the split past VDD/2) 540 to 728 ps, mean 612 ps, sigma 53 ps; bitline swing 21.8 to 27.3 mV; least share of the wordline pulse left after the decision 45.2%.
<!-- end mismatch -->

![read butterfly](read_butterfly.png)

The read butterfly (scripts/plot_butterfly.py: the rsnm bench's two halves of a cell with both read
ports on, schematic, at tt and fs_hot, the worst corner) with the largest square of each lobe.

## 9. Sweep corners

At 1.08 V the devices sit near their zero-temperature-coefficient point, so the slow corner is
also run hot, and at 1.32 V cold is faster, so the fast corner is also run cold. doc/sweeps.md
holds both points (`make sweeps` at commit 4ca3114, 2026-12-23, extracted column). At ss, 1.08 V
and 100 C the slice reads with 0 wrong reads, 1.605 ns of access and 24.7 mV of swing. At ff,
1.32 V and -20 C it reads with 0 wrong reads, 0.636 ns of access and 41.1 mV of swing.

The worst bitline swing of the macro is therefore 41.1 mV, at ff, 1.32 V and -20 C, where the
cell current is largest and the clamps are strongest. It is within the 60 mV limit and 1.1 mV
above the design plan's 40 mV. The drawn column alone gives 40.7 mV there (colread, commit
ecb5a2e, doc/runs.md, section Crossings).

## 10. Stability and start-up

The macro has no feedback amplifier and no self-biased block: the clamps' bias is set by the
external IBIAS current alone, and rf_bias has no start-up circuit. So no stability or start-up row
applies. rf_bias does close a local two-transistor loop (its master's gate is taken through a
level-shift PMOS from the pin, design review R1); it is not an amplifier, and its settling after a
fast supply ramp is shown by tests/cases/biasup.sp (section Pins), not by a row.

## 11. The model

model/maprf.sv is a timed SystemVerilog model of the macro for the chip's own simulations. It
holds the real input registers (rtl/rf_ctrl.sv), the 16 x 16 array written in the high phase, the
two read ports reading in the low phase, RD held until the port's next read, and X on RD for a
read with an unknown enable or address (a write with an unknown enable or address makes the whole
array X). Its read access is the sum of its stages, written as equations in
model/maprf_timing.svh:

    t_access = t_wl + max(t_sac, 0) + t_s + t_dec + t_out
    dv_in    = i_cell / (g_c + 2 g_eq + g_in),   di = g_in dv_in
    t_dec    = tau ln(1 + c v_sw / (tau di)),   c = c_so + c_so_w,  tau = c / g_m,  v_sw = VDD / 2

with each parameter from block runs at the corner (the periphery, the extracted column, the sense
amplifier; model/maprf_timing.svh says which). model/maprf_params.svh holds one entry of parameters
a corner, copied by `python3 benches/model/run.py --table RUN...` from the model bench's block runs;
compile with `iverilog -g2012 -I model model/maprf.sv rtl/rf_ctrl.sv` and choose the corner with
the parameter CORNER ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot").

<!-- generated by scripts/datasheet.py: model -->
Run: `build/ci/maprf`, bench model (the model in Icarus; the transistors: the read deck on the extracted column).

| corner | model access ns | transistor access ns | error % | wordline ns (model / transistors) | SAC lag ns | SAC to decision ns | decision to RD ns | model swing at SAC mV |
|---|---|---|---|---|---|---|---|---|
| tt | 0.93 | 0.971 | 4.246 | 0.344 / 0.331 | 0.156 / 0.162 | 0.27 / 0.223 | 0.16 / 0.255 | 31.08 |
| ss_cold | 1.746 | 1.674 | 4.276 | 0.573 / 0.534 | 0.216 / 0.221 | 0.683 / 0.476 | 0.275 / 0.443 | 21.44 |
| ff_hot | 0.63 | 0.679 | 7.189 | 0.236 / 0.235 | 0.126 / 0.127 | 0.153 / 0.14 | 0.115 / 0.177 | 35.33 |
| sf_cold | 1.257 | 1.238 | 1.541 | 0.419 / 0.406 | 0.181 / 0.188 | 0.447 / 0.316 | 0.21 / 0.329 | 19.88 |
| fs_hot | 1.201 | 1.258 | 4.507 | 0.449 / 0.43 | 0.202 / 0.211 | 0.344 / 0.28 | 0.205 / 0.337 | 29.95 |

Parameters from the block runs:

| corner | i_cell uA | g_c mS | g_eq mS | c_bl fF | g_in mS | di uA | c_so fF | c_so_w fF | tau_r ns | t_s ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 59.11 | 0.967 | 0.586 | 107 | 0.332 | 7.936 | 8.157 | 1.286 | 0.0794 | 0.07 |
| ss_cold | 33.55 | 0.832 | 0.456 | 139.5 | 0.338 | 5.449 | 6.156 | 1.286 | 0.769 | 0.14 |
| ff_hot | 82.19 | 1.167 | 0.763 | 80.79 | 0.411 | 10.89 | 10.28 | 1.286 | 0.0341 | 0.04 |
| sf_cold | 38.5 | 1.039 | 0.611 | 113.1 | 0.381 | 5.554 | 6.245 | 1.286 | 0.214 | 0.1 |
| fs_hot | 46.39 | 0.908 | 0.447 | 108.1 | 0.269 | 6.034 | 7.107 | 1.286 | 0.127 | 0.075 |
<!-- end model -->

The model has no power, no analog failure mode (read disturb, write or sense margin, mismatch)
and no timing check on the pins; the chip's static timing checks the inputs against rf_ctrl's
registers.

## 12. Logic

<!-- generated by scripts/datasheet.py: logic -->
Run: `build/ci/maprf`, benches logic and flow.

| figure | value |
|---|---|
| logic bench failures | 0 |
| outputs unknown after reset | 0 |
| setup slack, worst of slow and fast, 5% derate (ns) | 0.0943 |
| hold slack, worst of slow and fast, 5% derate (ns) | 0.202 |
| routing violations | 0 |
<!-- end logic -->

The logic's bench (benches/logic/) drives the model with rf_ctrl inside: seeded random writes and
reads on both ports against a scoreboard, reads of the row written in the same cycle, both ports
on one row; the reset test runs in Icarus on the RTL and on the kit-cell netlist. The flow
(flow/run_flow.sh) takes rf_ctrl through the kit's stock OpenROAD flow and times it at the slow
and the fast corner with a 5% derate, every output constrained to 0.65 ns after CLK with its real
load.

## 13. Layout

![rf_colcore layout](rf_colcore_layout.png)

rf_colcore, the read column drawn by layout/rf_colcore.py, holds the 16 cells of 7.20 x 1.60 um
and port A's sense path at its foot. It is DRC clean and LVS matched (`signoff run
signoff/rf_colcore.toml`, the run named in the rows table). Its area is given two ways, because
they count different things:

| figure | size | area | what it counts |
|---|---|---|---|
| pitch area | 7.20 x 52.45 um | 377.6 um2 | the column as placed at its 7.20 um pitch, 16 columns abutted; 23.6 um2 a bit for the cells and port A's sense path |
| bounding box | 7.90 x 52.45 um | 414.36 um2 | every shape of the GDS, as signoff reports it; the NWell reaches 0.35 um past each side and is shared by abutted columns |

Two columns at the 7.20 um pitch, side by side and mirrored, pass the kit's DRC decks (run at
the review of the budgets and the release; an 8.5 um pitch flags NW.b). Whether abutted edges
join nets that must stay apart is shown only by LVS of the assembled array, which comes with the
drawn periphery.
