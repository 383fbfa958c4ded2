# maprf datasheet: 16 x 16 register file, one write and two read ports, IHP SG13G2

maprf is a register-file hard macro: 16 words of 16 bits, one write port and two read ports, on
IHP SG13G2 (sg13_lv devices), for 1.08 to 1.32 V and -20 to 100 C, at 200 MHz at every corner.
It writes while CLK is high and reads while CLK is low, so a read returns the word written earlier
in the same cycle, and both read ports may read any rows, the same row too. Its reads are
current-mode: PMOS clamps hold each read bitline near VDD, an always-on PMOS equalizer sits between
the two bitlines of a port, and a cross-coupled, phase-controlled sense amplifier decides from the
cell's current, so the bitlines move by tens of millivolts only. A standby pin, SLP, keeps the data
at a fraction of the leakage: the array's NMOS sources rise on their own rail, VSSA, and the
periphery is cut off by thick-oxide switches under an always-on sequencer.

Every figure below names the run that made it and says what it was simulated on: the **extracted
column** (the slice of the macro with its drawn core rf_colcore extracted, capacitance only, and
every other block as its hand-written schematic with junction areas and estimated wire loads), the
**schematic**, or the **model**. The tables between the "generated" markers are written by
`python3 scripts/datasheet.py RUN` from a finished whole `signoff run`, here the release run:
`RELEASE=1 bash .ci/run` on a clean clone of commit 29140c3 (`signoff run signoff/maprf.toml
--release --out build/ci/maprf` and `signoff run signoff/rf_colcore.toml --release --out
build/ci/rf_colcore`, 2026-12-24, doc/runs.md, section Release). The rest is written by hand.

## 1. Pins

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | one supply, 1.08 to 1.32 V |
| CLK | in | 200 MHz, 50% duty; inputs are sampled at its rising edge |
| RST_N | in | asynchronous, active low: clears the input registers; while it is low no write or read is issued; it does not clear the array or RD |
| WE, WA[3:0], WD[15:0] | in | write enable, address and data, sampled at the rising edge |
| REA, RAA[3:0] | in | port A's read enable and address, sampled at the rising edge |
| REB, RAB[3:0] | in | port B's read enable and address, sampled at the rising edge |
| SLP | in | standby, active high: taken at a rising CLK edge, left asynchronously (section Standby) |
| RDA[15:0], RDB[15:0] | out | read data: valid at most 2.2 ns after the falling CLK edge, held until that port's next read; unknown from power-up until the port's first read; low in standby and unknown after a wake until the port's next read |
| IBIAS | in | clamp reference: the chip draws iclamp (20 uA nominal; the corners take 18 uA at ss_cold and 22 uA at ff_hot, a reference that moves with its resistor) out of this pin; in standby the master is off and the pin sinks nothing |

**IBIAS compliance.** The pin sits 0.34 to 0.43 V above the clamp gate line inside: 0.695 V at
tt, 0.595 V at ss_cold, 0.802 V at ff_hot, 0.599 V at sf_cold and 0.498 V at fs_hot (the read
bench's ibias_v, table "Read path" below, with the benches' cascoded kit NMOS mirror as the
chip's sink, extracted column). A sink that stays saturated down to 0.45 V serves every corner.
The clamp bias starts slowly after a fast supply ramp: wait 1 us after the supply is up before the
first read (tests/cases/biasup.sp, schematic: within 5 mV of its value after 254 ns at tt, 359 ns
at fs_hot and 552 ns at ss_cold).

**Loads.** Each RD drives a kit flip-flop's D pin and about 10 fF of wire in the benches (30 fF in
the standby bench); the macro's inputs are the D pins of kit sg13g2_dfrbpq_1/_2 registers
(rf_ctrl), and CLK drives four kit sg13g2_buf_8 clock leaves of the registers and the timing
chain's own buffer.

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

## 3. Standby

SLP high puts the macro into standby, which keeps every word at a fraction of the awake leakage.
In standby no write or read is issued, RD is held low, and the inputs but CLK and SLP are ignored.
The array's NMOS sources sit on a rail of each column, VSSA, which a thick-oxide footer ties to VSS
while the macro is awake. In standby the footer is off, and VSSA rises until a diode clamp carries
the cells' own leakage. The cells then hold their data with about 0.5 V less across them and with
every pass device reverse biased. The shared periphery (registers, clock leaves, rf_timing,
decoders and wordline drivers) sits wholly on a header rail, VDDV, that a thick-oxide header cuts
in standby. Each column's sense amplifiers and write driver stacks sit on a footer rail, VSSP, and
their RD and enable stages on the column's own header rail. The read clamps, the write bitline
pull-ups, the footers, the clamp and the sequencer stay on VDD, so every bitline stays at VDD.

The sequencer rf_sleep takes SLP at a rising CLK edge. From that edge no pulse starts, and SLEEP
rises 3.2 to 9.9 ns later (ff at -20 C to ss_cold), after any wordline of the cycle before has
fallen, and turns the switches and footers off. VBP is parked at VDD. A keeper on SLEEP then pulls
RD low, so RD keeps the word last read for at least 3.5 ns after the entry edge and is low at most
17 ns after it (the model's T_SLEEP_MIN_NS and T_SLEEP_MAX_NS). SLP falling leaves standby at once,
with the clock stopped high or low: the switches and footers turn on first, and the registers'
clear and the pulse gate are held for 14 to 52 ns until the rails are back. Meanwhile VBP is pulled
to VSS, and the bias loop then brings it up to its value from below.

The entry times below are taken from CLK at VDD/2 at the entry edge of the standby bench's second
standby, where port B's RD is high and drives a flip-flop's D pin and 30 fF (`signoff sim
signoff/maprf.toml standby --corner C` at commit c5766ac, and `--corner ff_hot --at temp=-20` for
ff at -20 C; extracted column). RD is held to them by the rows standby_rd_hold and standby_rd_low.

| corner | SLEEP at VDD/2 ns | RD below 90% of VDD ns | RD at VDD/2 ns |
|---|---|---|---|
| tt | 5.45 | 6.62 | 9.26 |
| ss_cold | 9.93 | 12.35 | 15.69 |
| ff_hot | 3.87 | 4.69 | 7.13 |
| sf_cold | 7.20 | 8.93 | 12.31 |
| fs_hot | 7.56 | 8.91 | 11.66 |
| ff, 1.32 V, -20 C | 3.24 | 3.93 | 5.97 |

The rules for the chip are listed below.

| rule | value |
|---|---|
| SLP may change only in a cycle whose rising CLK edge sampled WE, REA and REB low | pin rule |
| first rising CLK edge with an access after SLP falls, t_wake | at least 100 ns |
| CLK in standby | stopped, low; a 200 MHz clock draws 4.2 to 5.5 uA in the sequencer's clocked nodes, and CLK held high about 4 nA at ff_hot in the collapsed periphery |
| RD in standby, and after a wake | the word last read until 3.5 ns after the entry edge, low from 17 ns after it at the latest; unknown after a wake until the port's next read |
| IBIAS in standby | the chip's reference may stay on; the pin draws nothing |

The standby bench writes a checkerboard, enters standby from a write cycle, holds it 1 us, leaves
it with CLK high, RST_N high and WE high, and reads every row on both ports t_wake after SLP fell.
It then enters standby again from a read cycle, holds it 200 ns, leaves it with CLK low and reads
back on both ports the two rows read at the entry (rows 0 and 15). SLP rises 0.2 ns or more after
the write pulse opens in the first case and after the read wordlines rise in the second, so that a
slip of the pin rule is covered too. The table below gives
its figures with those of the column's standby rail (cellleak, an operating point, since VSSA
settles in milliseconds at the cold corners) and of the bias's wake (wake).

<!-- generated by scripts/datasheet.py: standby -->
Run: `build/ci/maprf`: benches standby (the slice, extracted column; VSSA at the end of the 1 us hold, still rising at the cold corners), cellleak (one column's cells and rf_foot, an operating point: the settled standby rail) and wake (rf_bias and rf_sleep).

| corner | wrong reads | reads | t_wake ns | bias alone ns | VSSA peak at entry mV | VSSA after 1 us V | VSSA settled V | VDD - VSSA V | cells pA a bit | wordlines max V | RD max V | bitlines min V | first reads' swing mV | first reads' access ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 36 | 61.85 | 61.62 | 6.558 | -0.0667 | 0.463 | 0.737 | 8.538 | 0.00044 | 0.00783 | 1.189 | 32.78 | 1.049 |
| ss_cold | 0 | 36 | 81.72 | 80.39 | 5.161 | -0.0864 | 0.48 | 0.6 | 0.449 | 0.000545 | 0.028 | 0.594 | 23.57 | 1.82 |
| ff_hot | 0 | 36 | 57.01 | 56.97 | 8.589 | 0.176 | 0.534 | 0.786 | 610.5 | 0.000503 | 0.00814 | 1.259 | 36.87 | 0.727 |
| sf_cold | 0 | 36 | 66.93 | 66.16 | 5.342 | -0.0843 | 0.506 | 0.574 | 1.61 | 0.000339 | 0.0123 | 1.078 | 20.96 | 1.334 |
| fs_hot | 0 | 36 | 67.86 | 67.43 | 7.427 | 0.0713 | 0.469 | 0.611 | 168.9 | 0.000311 | 0.0164 | 1.009 | 30.88 | 1.366 |

Retention (bench retain, 40 mismatch samples at sf_cold, schematic): 0 wrong cells, smallest |Q - QB| held 558.2 mV.
<!-- end standby -->

The standby waveform (scripts/plot_standby.py, `make plots`) is not drawn yet: its first run stopped on a node name that the script had wrong, since fixed.

## 4. Circuit description

Each block is a hand-written SPICE subcircuit in circuits/, one block a file, on sg13_lv devices.
Each MOS carries the junction areas of 0.28 um of contacted diffusion on each side (ad = as =
W x 0.28 um, pd = ps = 2 (W + 0.28 um)), and the cell's are shared in the layout.

### 4.1 rf_cell

rf_cell is a ten-transistor cell made of two rf_half, cross-coupled. An rf_half holds one inverter
(IN to OUT) and three NMOS pass devices on OUT: the write pass device to WBL (gate WWL) and the read
pass devices to RBLA (gate RWLA) and RBLB (gate RWLB). Q is the output of X0 and QB that of X1, so
RBLA and RBLB sit on the Q side and RBLAB and RBLBB on the QB side.

A write drives WBL to the data and WBLB to its inverse. The side driven to 0 flips the cell through
one write pass device, so Q takes the data. In a read, the side that stores 0 sinks the cell
current from its read bitline, which the clamps of rf_sense hold near VDD. Both read ports may read
the same cell at once, so the pull-down is sized against both read pass devices together. The
pull-downs' sources are on VSSA, their bulks on VSS, and the pull-up is 0.3 x 0.5 um, long for its
leakage in standby.

The ports of rf_cell are listed below.

| port | direction | meaning |
|---|---|---|
| WWL | in | write wordline |
| WBL, WBLB | in | write bitlines, the data and its inverse |
| RWLA, RWLB | in | read wordlines of ports A and B |
| RBLA, RBLAB | inout | port A's read bitlines, Q side and QB side |
| RBLB, RBLBB | inout | port B's read bitlines, Q side and QB side |
| VDD | supply | the pull-ups |
| VSSA | supply | the pull-downs' sources, the column's standby rail |
| VSS | supply | bulk |

### 4.2 rf_sense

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
listens only while SAC is high and holds RD until the port's next read. Two inverters on the latch
drive RD into a kit flip-flop's D pin and about 30 fF of wire. Matched devices are separate
instances, so that each takes its own mismatch draw.

The clamps and the equalizer are on VDD. The amplifier, the phase control and the latch have their
NMOS sources on VSSP, the column's footer rail, which rises towards VDD in standby, so their nodes
float high and the input switches stay off. The two RD inverters are on VDDV, the column's header
rail, and VSS, and a keeper on SLEEP holds RD low once VDDV has collapsed.

The ports of rf_sense are listed below.

| port | direction | meaning |
|---|---|---|
| RBL, RBLB | inout | the port's read bitlines, Q side and QB side |
| SAC | in | sense enable from rf_timing, high while the amplifier senses and the latch listens |
| VBP | in | clamp gate bias from rf_bias |
| RD | out | read data |
| SLEEP | in | standby, from rf_sleep: the RD keeper |
| VDD | supply | clamps, equalizer and the PMOS of the amplifier and latch |
| VDDV | supply | the column's header rail: the RD inverters |
| VSSP | supply | the column's footer rail: the NMOS of the amplifier and latch |
| VSS | supply | bulk, the RD inverters' NMOS |

### 4.3 rf_bias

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

In standby a thick-oxide PMOS parks VBP at VDD, so the 64 clamps are off with no field across their
gates (parked at VSS, their gate current was 20.7 nA at ff_hot), and thick-oxide NMOS cut the level
shift and the rhigh's foot. While SLEEP is low and RSTI_N is low (a wake, or a reset) a thick NMOS
kicks VBP to VSS, and the loop then settles from below in 56 to 80 ns after SLP falls
(tests/cases/wake.sp). The loop's phase margin and start-up are unchanged by these devices (section
Stability and start-up).

The ports of rf_bias and rf_bias_core are listed below.

| port | direction | meaning |
|---|---|---|
| IBIAS | in | clamp reference, iclamp drawn out of this pin |
| VBP | out | clamp gate bias to the 64 clamps |
| G | in | the master's gate (rf_bias_core only) |
| SLEEP | in | standby, from rf_sleep: park and cuts |
| RSTI_N | in | the registers' clear, from rf_sleep: the kick while it is low and SLEEP is not |
| VDD, VSS | supply | |

### 4.4 rf_wrdrv

rf_wrdrv drives the write bitlines of one column (16 in the macro). While WEN is high, WBL follows D
and WBLB its inverse, and otherwise both are high. The write wordline pulse alone decides when a row
is written, and the bitlines settle before it opens. Each bitline comes from a NAND2, WBL =
NAND(EN, DB) and WBLB = NAND(EN, DT), so the low bitline is pulled down through two NMOS in series
and the high one is held by a PMOS. The data buffer and the NMOS stacks are on VSSP, the bitline
pull-ups on VDD, and the enable's two inverters on VDDV with a keeper on SLEEP that holds EN low in
standby, so the pull-ups hold both write bitlines at VDD there.

The ports of rf_wrdrv are listed below.

| port | direction | meaning |
|---|---|---|
| D | in | the column's registered data bit, from a kit flip-flop's Q |
| WEN | in | the registered write enable, a whole-cycle level shared by the 16 columns |
| WBL, WBLB | out | write bitlines: 16 write pass drains and about 40 um of wire, about 14 fF each |
| SLEEP | in | standby, from rf_sleep: the EN keeper |
| VDD, VDDV, VSSP, VSS | supply | pull-ups; enable stages; data buffer and stacks; bulk and the enable's NMOS |

### 4.5 rf_dec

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
| VDD, VSSP, VSS | supply | the PMOS, the NMOS sources and the bulk; in the macro VDD is the shared header rail and VSSP is VSS |

### 4.6 rf_wldrv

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
| VDD, VDDV, VSSP, VSS | supply | the NAND's PMOS, the output PMOS and its well, the NAND's NMOS, the output NMOS; in the macro VDD and VDDV are the shared header rail and VSSP is VSS |

The size parameters and their defaults are listed below.

| parameter | default | device |
|---|---|---|
| wnn | 0.8 um | NAND2 NMOS, each of the stack |
| wpn | 1.2 um | NAND2 PMOS |
| wni | 2.2 um | output inverter NMOS |
| wpi | 3.6 um | output inverter PMOS |

### 4.7 rf_timing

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
and SAC come from one rf_timing_read. The enables enter through NAND gates with PEN, so no pulse
starts while the sequencer holds PEN low; PEN falling 0.5 ns after the rising edge blocks the write
pulse at every corner (it opens 1.05 to 1.59 ns after the edge).

The ports of rf_timing are listed below.

| port | direction | meaning |
|---|---|---|
| CLK | in | the macro's clock pin |
| WE, REA, REB | in | registered enables, whole-cycle levels |
| PEN | in | pulse enable from rf_sleep, low in standby and while the macro wakes |
| PW | out | write pulse to the 16 write wordline drivers' P pins and about 40 um of wire |
| PRA, PRB | out | read pulses, each to 16 read wordline drivers' P pins and about 40 um of wire |
| SACA, SACB | out | sense enables, each to 16 rf_sense SAC pins and about 60 um of wire (about 160 fF) |
| VDD, VSSP, VSS | supply | the PMOS, the NMOS sources and the bulk; in the macro VDD is the shared header rail and VSSP is VSS |

### 4.8 rf_rows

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
| VDD, VDDV, VSSP, VSS | supply | as rf_wldrv's; in the macro all on the shared header rail and VSS |

### 4.9 rf_colcore

rf_colcore is the drawn core: one read column of 16 rf_cell on shared bitlines, with port A's
rf_sense at the foot. Row 0 is nearest the sense amplifier and row 15 the farthest. Port A's
bitlines RBLA (Q side) and RBLAB (QB side) stay inside, while port B's RBLB and RBLBB leave the core
for port B's rf_sense outside it. The schematic carries no wire loads, because the benches simulate
the column as extracted from its layout (layout/rf_colcore.py). The cells' sources share the
column's VSSA with rf_foot, the footer and clamp at the foot.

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
| SLEEP, WAKE | in | from rf_sleep: the RD keeper; the footer |
| VDD, VDDV, VSSP, VSS | supply | as rf_sense's; VSS also the substrate ties and the footer's source |

### 4.10 rf_foot

rf_foot is a column's footer and VSSA clamp (16 in the macro, one in each rf_colcore). The footer is
a thick-oxide NMOS of 96 um from VSSA to VSS on WAKE, which holds VSSA within 10 mV of VSS with
both ports reading one row (7.9 mV at ff_hot, colread). The clamp is three diode-connected
thick-oxide NMOS of 0.3 x 5.7 um in series, whose current falls with temperature as the cells'
leakage does, so VSSA settles between 0.46 and 0.54 V at every corner.

| port | direction | meaning |
|---|---|---|
| VSSA | supply | the column's source rail |
| WAKE | in | from rf_sleep, high while awake |
| VSS | supply | |

### 4.11 rf_pswitch and rf_phead

rf_pswitch is one column's switch pair (16 in the macro): a thick-oxide NMOS footer of 16 um for
VSSP (9 mV of drop at ss_cold under the power bench's average), a thick-oxide PMOS header of 12 um
for VDDV (19 mV), and thin-oxide MOS capacitors on both rails, which lose their voltage in standby.
rf_phead is the shared periphery's header, 400 um of thick-oxide PMOS (26 mV at ss_cold in the
periphery deck) with 600 um x 2 um of MOS capacitance on VDDV. Thick oxide leaks 16 (NMOS) and
29 pA/um (PMOS) at ff_hot, against about 3.6 nA/um for sg13_lv (tests/cases/switch.sp).

| port | direction | meaning |
|---|---|---|
| SLEEP, WAKE | in | from rf_sleep (rf_phead takes SLEEP only) |
| VDDV | out | header rail |
| VSSP | out | footer rail (rf_pswitch only) |
| VDD, VSS | supply | |

### 4.12 rf_sleep

rf_sleep is the always-on sequencer, 62 thick-oxide transistors and two MIM capacitors. A master and
a slave latch take SLP at the rising CLK edge and SLP low clears both, so leaving standby needs no
clock. PEN falls one stage after the entry edge through a CLK-and-SLP stack. An entry delay (a weak
NMOS into a MIM capacitor) raises SLEEP 3.2 to 9.9 ns after the edge in the macro (section
Standby), and an exit delay holds PEN and RSTI_N 14 to 52 ns after SLP falls, past the rails'
recovery at every corner. Its own leakage at ff_hot is 2.2 nA (tests/cases/sleep.sp).

| port | direction | meaning |
|---|---|---|
| CLK, SLP, RST_N | in | the macro's pins |
| SLEEP, WAKE | out | high in standby, and its complement: the switches, footers, park and keepers |
| PEN | out | pulse enable to rf_timing |
| RSTI_N | out | the input registers' clear: low with RST_N, in standby and until the rails are back |
| VDD, VSS | supply | always on |

### 4.13 maprf_slice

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
| VDDC | what repeats for each column: the core, port B's sense path, the write driver, the data register and the column's switches (rf_pswitch) |
| VDDP | the shared parts: rf_sleep and the shared header (rf_phead), behind which sit the register clock, control and address registers, timing, decoders and wordline drivers, and so the wordlines of all 16 columns |
| VDDB | rf_bias and the gates of the other 60 clamps |
| VDDL | the 15 load cells of row 15, not counted in power since the column's own cells stand for them |
| VSS | ground |

## 5. Rows of the specification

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

The run's verdict is SIGNOFF PASS on both configurations: every binding row is met at every
corner, and the six planted faults are caught (doc/runs.md, section Release).

Stretch rows gate nothing.

![access over the five corners](access_corners.png)

Access over the five corners, transistors and model (scripts/plot_access.py, from the run named
in the table above).

## 6. Read path

<!-- generated by scripts/datasheet.py: read -->
Run: `build/ci/maprf`, bench read (extracted column).

| corner | access ns | swing mV | decision to wordline fall ps | of the pulse % | SAC after wordline ps | clamp current uA | IBIAS pin V | sink error % |
|---|---|---|---|---|---|---|---|---|
| tt | 1.093 | 33.38 | 880.1 | 68.2 | 165.3 | 52.14 | 0.699 | 0.37 |
| ss_cold | 1.935 | 24.45 | 819.7 | 50.56 | 235.6 | 22.14 | 0.595 | 0.174 |
| ff_hot | 0.753 | 36.29 | 946.1 | 76.83 | 130.9 | 57.71 | 0.81 | 0.883 |
| sf_cold | 1.422 | 21.35 | 865.1 | 60.64 | 192.1 | 36.58 | 0.602 | 0.183 |
| fs_hot | 1.42 | 31.43 | 1,184 | 68.82 | 216.5 | 40.65 | 0.501 | 0.265 |
<!-- end read -->

"Decision to wordline fall" is the time from the sense outputs splitting past VDD/2 to the read
wordline falling through VDD/2, after which the cell's current stops (design review R6); the plan
asks 30% of the read pulse there at every corner.

## 7. Function at every corner

<!-- generated by scripts/datasheet.py: function -->
Runs: `build/ci/maprf` (rw, extracted column in the slice; sense, rf_sense alone on its schematic) and `build/ci/rf_colcore` (colread, the extracted column alone).

| corner | rw wrong reads | rw reads | write select margin ps | colread swing mV | colread decision ps | sense wrong reads | sense decision ps |
|---|---|---|---|---|---|---|---|
| tt | 0 | 66 | 683.3 | 34.14 | 285.3 | 0 | 256 |
| ss_cold | 0 | 66 | 713.8 | 24.93 | 600.9 | 0 | 536 |
| ff_hot | 0 | 66 | 693.7 | 36.93 | 169.3 | 0 | 152 |
| sf_cold | 0 | 66 | 667.1 | 21.99 | 405.3 | 0 | 372 |
| fs_hot | 0 | 66 | 923.7 | 32.3 | 352.9 | 0 | 316 |
<!-- end function -->

## 8. Power and leakage

<!-- generated by scripts/datasheet.py: power -->
Run: `build/ci/maprf`, benches power (tt) and leak (ff_hot, after 100 us of standby), extracted column.

| figure | value | unit |
|---|---|---|
| supply power, tt, 200 MHz, all ports, random data | 1.857 | mW |
|   of it: one column (VDDC), times 16 | 79.71 | uW a column |
|   of it: shared periphery and bias (VDDP, VDDB) | 0.557 | mW |
| standby leakage, ff_hot, a bit | 789.3 | pA |
|   IBIAS reference current (taken out) | 0.000762 | uA |
|   the cells | 601.8 | pA a bit |
|   the column periphery (two rf_sense, rf_wrdrv, data register, the column's switches) | 131.8 | pA a bit |
|   the shared periphery, its header, the sequencer and the bias | 55.7 | pA a bit |
|   of which rf_bias and the 60 other clamps' gates | 0.692 | pA a bit |
| VSSA at the end of the standby | 0.531 | V |
|   VSSA's drift then | 3.51e-08 | mV/us |
| shared header rail VDDV | 0.00191 | V |
| column header rail VDDV | 0.00314 | V |
| column footer rail VSSP | 1.281 | V |
| VBP, parked | 1.32 | V |
| lowest read or write bitline | 1.319 | V |
| highest wordline | 0.0268 | V |
| highest RD | 0.01 | V |
<!-- end power -->

Power is 16 times one column's supply plus the shared periphery and the bias (the simulated slice
holds one full column; the other 15 are their measured pin loads). Leakage is (16 I(VDDC) +
I(VDDP) + I(VDDB) - I(IBIAS)) / 256 after 100 us of standby with the clock stopped low, with the
reference current drawn out of IBIAS printed apart. The leak bench's figure at ff_hot is the
standby row's; the column's rail settles in milliseconds at the cold corners, where the cells alone
leak 0.45 to 8.5 pA a bit (section Standby, cellleak).

## 9. Mismatch

<!-- generated by scripts/datasheet.py: mismatch -->
Run: `build/ci/maprf`, bench mc, ss_cold (ss, 1.08 V, -20 C), 40 mismatch samples with fixed seeds, schematic: 0 wrong reads; decision (SAC at 50% to the split past VDD/2) 532 to 768 ps, mean 624 ps, sigma 55 ps; bitline swing 20.5 to 30.8 mV; least share of the wordline pulse left after the decision 42.3%.
<!-- end mismatch -->

![read butterfly](read_butterfly.png)

The read butterfly (scripts/plot_butterfly.py: the rsnm bench's two halves of a cell with both read
ports on, schematic, at tt and fs_hot, the worst corner) with the largest square of each lobe.

## 10. Sweep corners

At 1.08 V the devices sit near their zero-temperature-coefficient point, so the slow corner is
also run hot, and at 1.32 V cold is faster, so the fast corner is also run cold. doc/sweeps.md
holds both points (`make sweeps` at commit 4ca3114, 2026-12-23, extracted column). At ss, 1.08 V
and 100 C the slice reads with 0 wrong reads, 1.605 ns of access and 24.7 mV of swing. At ff,
1.32 V and -20 C it reads with 0 wrong reads, 0.636 ns of access and 41.1 mV of swing.

The worst bitline swing of the macro is therefore 41.1 mV, at ff, 1.32 V and -20 C, where the
cell current is largest and the clamps are strongest. It is within the 60 mV limit and 1.1 mV
above the design plan's 40 mV. The drawn column alone gives 40.7 mV there (colread, commit
ecb5a2e, doc/runs.md, section Crossings).

## 11. Stability and start-up

The clamp bias loop's stability and its start-up after the supply are the rows bias_stability and
bias_startup of section 5.

## 12. The model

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
amplifier; model/maprf_timing.svh says which). t_out, the split to RD at its load, is the slowest
of four reads on the extracted column behind its own switch pair, RD rising and falling on both
ports (benches/model/outchar.sp). model/maprf_params.svh holds one entry of parameters a corner,
copied by `python3 benches/model/run.py --table RUN...` from the model bench's block runs;
compile with `iverilog -g2012 -I model model/maprf.sv rtl/rf_ctrl.sv` and choose the corner with
the parameter CORNER ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot").

The model bench runs the model twice, on its own block runs and as shipped. The rows model_access
and model_shipped hold each to the transistors' read access within 15%, and model_params_shipped
fails where a shipped parameter differs from the bench's block run by more than 0.1%.

<!-- generated by scripts/datasheet.py: model -->
Run: `build/ci/maprf`, bench model (the model in Icarus; the transistors: the read deck on the extracted column).

| corner | model access ns | transistor access ns | error % | shipped model ns | shipped error % | wordline ns (model / transistors) | SAC lag ns | SAC to decision ns | decision to RD ns | model swing at SAC mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.104 | 1.093 | 1.031 | 1.104 | 1.031 | 0.358 / 0.35 | 0.166 / 0.169 | 0.265 / 0.249 | 0.315 / 0.325 | 31.04 |
| ss_cold | 2.074 | 1.935 | 7.195 | 2.074 | 7.195 | 0.617 / 0.577 | 0.237 / 0.243 | 0.681 / 0.559 | 0.54 / 0.557 | 21.57 |
| ff_hot | 0.743 | 0.753 | 1.337 | 0.743 | 1.337 | 0.242 / 0.245 | 0.131 / 0.133 | 0.154 / 0.154 | 0.215 / 0.221 | 35.11 |
| sf_cold | 1.485 | 1.422 | 4.459 | 1.485 | 4.459 | 0.441 / 0.434 | 0.193 / 0.198 | 0.442 / 0.364 | 0.41 / 0.426 | 19.8 |
| fs_hot | 1.432 | 1.42 | 0.813 | 1.432 | 0.813 | 0.473 / 0.46 | 0.217 / 0.221 | 0.335 / 0.32 | 0.407 / 0.419 | 29.85 |

Parameters from the block runs:

| corner | i_cell uA | g_c mS | g_eq mS | c_bl fF | g_in mS | di uA | c_so fF | c_so_w fF | tau_r ns | t_s ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 58.28 | 0.969 | 0.587 | 107.2 | 0.328 | 7.735 | 8.166 | 1.286 | 0.0753 | 0.07 |
| ss_cold | 32.98 | 0.834 | 0.456 | 139.7 | 0.335 | 5.315 | 6.16 | 1.286 | 0.702 | 0.14 |
| ff_hot | 81.09 | 1.17 | 0.764 | 80.92 | 0.408 | 10.66 | 10.29 | 1.286 | 0.034 | 0.04 |
| sf_cold | 37.88 | 1.041 | 0.612 | 113.2 | 0.377 | 5.411 | 6.251 | 1.286 | 0.2 | 0.1 |
| fs_hot | 45.56 | 0.909 | 0.448 | 108.2 | 0.267 | 5.869 | 7.115 | 1.286 | 0.117 | 0.075 |
<!-- end model -->

The model has no power, no analog failure mode (read disturb, write or sense margin, mismatch)
and no timing check on the pins; the chip's static timing checks the inputs against rf_ctrl's
registers.

## 13. Logic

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

## 14. Layout

![rf_colcore layout](rf_colcore_layout.png)

rf_colcore, the read column drawn by layout/rf_colcore.py, holds the 16 cells of 7.20 x 1.60 um,
a tie row, the foot with the column's footer (16 fingers of 6 um) and VSSA clamp, and port A's sense
path. VSSA runs on its own tracks, apart from the substrate ties on VSS. It is DRC clean and LVS
matched (`signoff run signoff/rf_colcore.toml`, the run named in the rows table). Its area is given
two ways, because they count different things:

| figure | size | area | what it counts |
|---|---|---|---|
| pitch area | 7.20 x 73.03 um | 525.8 um2 | the column as placed at its 7.20 um pitch, 16 columns abutted; 32.9 um2 a bit for the cells, the foot and port A's sense path (23.6 before the foot) |
| bounding box | 7.90 x 73.03 um | 576.94 um2 | every shape of the GDS, as signoff reports it; the NWell reaches 0.35 um past each side and is shared by abutted columns |

Two columns at the 7.20 um pitch, side by side and mirrored, pass the kit's DRC decks (run at
the review of the budgets and the release; an 8.5 um pitch flags NW.b). Whether abutted edges
join nets that must stay apart is shown only by LVS of the assembled array, which comes with the
drawn periphery.
