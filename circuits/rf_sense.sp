* maprf rf_sense: one read port of one column (IHP SG13G2, sg13_lv devices)
*
* RBL RBLB SAC VBP RD VDD VSS
*
* - Clamps: two PMOS from VDD to RBL and RBLB, gates on VBP (the mirror of rf_bias). They sit in
*   triode and hold the read bitlines near VDD; they supply the cell current during a read and the
*   sense amplifier's current while it decides.
* - Equalizer: a PMOS between RBL and RBLB, always on; with the clamps it limits the bitline
*   differential swing (differential conductance gc + 2 geq), while the sense amplifier's low input
*   impedance still takes part of the differential current.
* - Sense amplifier: cross-coupled, phase-controlled current-mode amplifier (after Kristovski and
*   Pogrebnoy, as used in the five-port current-mode register file, section III.A). Phase node S is
*   low while sensing: S = NOR(SAC, SAC delayed by two inverters), so S falls at once when SAC rises
*   and rises only after the latch (gated by SAC itself) has closed (F2). While S is high, two NMOS
*   hold SO and SOB at VSS and a third shorts them (balance) and the PMOS input switches are off (no
*   current from the bitlines). When S falls, the input switches connect RBL and RBLB to the sources
*   of the cross-coupled PMOS pair; the bitline currents charge SO and SOB; the side whose bitline
*   the cell pulls down gets less current, rises slower, and the cross-coupled NMOS pair pulls it
*   back to VSS. SO is on the RBL side: RBL carries no cell current when Q = 1, so SO wins and RD = 1.
*   After the decision the loser's PMOS is off (its gate is the winner, high): no static current.
* - Latch: set_n = NAND(SAC, SO), reset_n = NAND(SAC, SOB) into a NAND SR latch that listens only
*   while SAC is high, and holds RD until the next read of the port.
* - RD driver: an inverter on QLB for a kit flip-flop's D pin plus about 30 fF of wire.
*
* Matched devices are drawn as separate instances (one mismatch draw each), no m=.
* Junction areas: 0.28 um contacted diffusion on each side: ad = as = W*0.28u, pd = ps = 2*(W+0.28u).

.subckt rf_sense RBL RBLB SAC VBP RD VDD VSS

* --- clamps and equalizer ------------------------------------------------------------------------
* clamp: W/L 12x rf_bias's diode (VSG ~0.9 V at tt): deep triode, about 1 kOhm each. Wide so that
* the bitlines stay high while the amplifier draws its current: the latch's supply is the bitline,
* and at ss_cold (Vtn + |Vtp| ~ 1 V at 1.08 V) each 10 mV kept speeds the decision (1 um: 616 ps,
* 2 um: 456 ps, 3 um: 444 ps decision at ss_cold with the equalizer rebalanced)
XMCL  RBL  VBP VDD VDD sg13_lv_pmos w=3u l=0.13u ad=0.84p as=0.84p pd=6.56u ps=6.56u
XMCLB RBLB VBP VDD VDD sg13_lv_pmos w=3u l=0.13u ad=0.84p as=0.84p pd=6.56u ps=6.56u
* equalizer: always on (gate at VSS); 1.2 um keeps the worst bitline differential within the plan's
* 40 mV (read on the extracted column at ff_hot, largest cell current: 37.3 mV, against 49.2 mV at
* 0.7 um; limit 60), paid for by the shorter SO/SOB wiring of the redrawn sense path: read at ss_cold
* 1.674 ns access and 816 ps of decision margin, 53% of the pulse (0.7 um: 1.646 ns, 838 ps)
XMEQ  RBL  VSS RBLB VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u

* --- phase control -------------------------------------------------------------------------------
* two delay inverters, long channel, so that S rises well after the latch's NAND gates have closed
XID1 SACB1 SAC VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.084p as=0.084p pd=1.16u ps=1.16u
XID2 SACB1 SAC VSS VSS sg13_lv_nmos w=0.15u l=0.3u ad=0.042p as=0.042p pd=0.86u ps=0.86u
XID3 SACD SACB1 VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.084p as=0.084p pd=1.16u ps=1.16u
XID4 SACD SACB1 VSS VSS sg13_lv_nmos w=0.15u l=0.3u ad=0.042p as=0.042p pd=0.86u ps=0.86u
* S = NOR(SAC, SACD): NMOS on SAC wide so S falls fast when SAC rises (sensing starts), series
* PMOS small (a low switching point on SAC; the rise of S, the balance, is not timing critical)
XSN1 S SAC  VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.224p as=0.224p pd=2.16u ps=2.16u
XSN2 S SACD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.084p as=0.084p pd=1.16u ps=1.16u
XSP1 SX SAC  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XSP2 S  SACD SX  VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u

* --- sense amplifier -----------------------------------------------------------------------------
* input switches (gate S): wide, so the bitline sees the cross-coupled PMOS sources with little
* series resistance (low input impedance, current mode)
XMI   A   S RBL  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMIB  AB  S RBLB VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
* cross-coupled PMOS pair: 1 um (2 um pairs added more capacitance than current: 616 ps against
* 456 ps at ss_cold)
XMP1  SO  SOB A  VDD sg13_lv_pmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XMP2  SOB SO  AB VDD sg13_lv_pmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
* cross-coupled NMOS pair: sets the speed and, by its threshold mismatch, the offset (1 um x
* 0.13 um: 40 samples at ss_cold all correct)
XMN1  SO  SOB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XMN2  SOB SO  VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
* balance: SO and SOB held at VSS and shorted while S is high; minimum width, as their gate-drain
* charge kicks SO and SOB below VSS when S falls
XMB1  SO  S VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u
XMB2  SOB S VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u
XMBE  SO  S SOB VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u

* --- SR latch, listening while SAC is high --------------------------------------------------------
* set_n = NAND(SAC, SO); reset_n = NAND(SAC, SOB): strong NMOS, weak PMOS, a low switching point,
* because the winning output climbs slowly towards the bitline voltage; equal loads on SO and SOB
XGS1 SETN SO  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XGS2 SETN SAC VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XGS3 SETN SO  GS  VSS sg13_lv_nmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XGS4 GS   SAC VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XGR1 RSTN SOB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XGR2 RSTN SAC VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XGR3 RSTN SOB GR  VSS sg13_lv_nmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XGR4 GR   SAC VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
* QL = NAND(SETN, QLB): small; QLB = NAND(RSTN, QL): 2x, it drives the RD inverter
XLA1 QL   SETN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XLA2 QL   QLB  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XLA3 QL   SETN LA  VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XLA4 LA   QLB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XLB1 QLB  RSTN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XLB2 QLB  QL   VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XLB3 QLB  RSTN LB  VSS sg13_lv_nmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XLB4 LB   QL   VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u

* --- RD driver -----------------------------------------------------------------------------------
* RD = NOT(QLB) = QL; sized for ~35 fF (flip-flop D pin, 10 fF wire, ~20 fF route): ~100 ps at
* ss_cold (1.2/0.8 um took ~180 ps)
XRP  RD QLB VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.672p as=0.672p pd=5.36u ps=5.36u
XRN  RD QLB VSS VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.448p as=0.448p pd=3.76u ps=3.76u
.ends rf_sense
