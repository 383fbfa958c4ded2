* ==================================================================================================
* rf_sense.sp
* Sense path of one read port
* ==================================================================================================

* Matched devices are separate instances, never m=, so that each takes its own mismatch draw.

.subckt rf_sense RBL RBLB SAC VBP RD SLEEP VDD VDDV VSSP VSS

* Supplies: clamps and equalizer on VDD, always on. Every other NMOS source is on VSSP, the
* periphery's switched ground, with its bulk on VSS. The RD stages sit on VDDV and VSS, their
* well on VDD with the rest of the sense path's PMOS, so that in standby RD is held low with no
* path from VDD.

* --- clamps and equalizer -------------------------------------------------------------------------
* clamp: 12x rf_bias's master W/L, deep triode near 1 kOhm (VSG ~0.9 V at tt). Wide, because the
* latch's supply is the bitline: at ss_cold (Vtn + |Vtp| ~ 1 V at 1.08 V) each 10 mV kept on the
* bitline while the amplifier draws its current speeds the decision
XMCL  RBL  VBP VDD  VDD sg13_lv_pmos w=3u   l=0.13u ad=0.84p  as=0.84p  pd=6.56u ps=6.56u
XMCLB RBLB VBP VDD  VDD sg13_lv_pmos w=3u   l=0.13u ad=0.84p  as=0.84p  pd=6.56u ps=6.56u
* equalizer, always on: 1.2 um holds the worst differential to 37.3 mV (read, extracted column,
* ff_hot, largest cell current; target 40, limit 60). Its cost at ss_cold: 1.674 ns of access and
* 816 ps of decision margin, 53% of the pulse
XMEQ  RBL  VSS RBLB VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u

* --- phase control --------------------------------------------------------------------------------
* delay inverters: long channel, so that S rises well after the latch's NANDs have closed
XID1 SACB1 SAC   VDD VDD sg13_lv_pmos w=0.3u  l=0.3u  ad=0.084p as=0.084p pd=1.16u ps=1.16u
XID2 SACB1 SAC   VSSP VSS sg13_lv_nmos w=0.15u l=0.3u  ad=0.042p as=0.042p pd=0.86u ps=0.86u
XID3 SACD  SACB1 VDD VDD sg13_lv_pmos w=0.3u  l=0.3u  ad=0.084p as=0.084p pd=1.16u ps=1.16u
XID4 SACD  SACB1 VSSP VSS sg13_lv_nmos w=0.15u l=0.3u  ad=0.042p as=0.042p pd=0.86u ps=0.86u
* S = NOR(SAC, SACD): the SAC NMOS wide, so that S falls (sensing starts) as soon as SAC rises; the
* series PMOS small for a low switching point on SAC (the rise of S, the balance, is not critical)
XSN1 S     SAC   VSSP VSS sg13_lv_nmos w=0.8u  l=0.13u ad=0.224p as=0.224p pd=2.16u ps=2.16u
XSN2 S     SACD  VSSP VSS sg13_lv_nmos w=0.3u  l=0.13u ad=0.084p as=0.084p pd=1.16u ps=1.16u
XSP1 SX    SAC   VDD VDD sg13_lv_pmos w=0.5u  l=0.13u ad=0.14p  as=0.14p  pd=1.56u ps=1.56u
XSP2 S     SACD  SX  VDD sg13_lv_pmos w=0.5u  l=0.13u ad=0.14p  as=0.14p  pd=1.56u ps=1.56u

* --- sense amplifier ------------------------------------------------------------------------------
* input switches (gate S): wide, for little series resistance to the cross-coupled sources
XMI  A   S   RBL  VDD sg13_lv_pmos w=1.5u  l=0.13u ad=0.42p  as=0.42p  pd=3.56u ps=3.56u
XMIB AB  S   RBLB VDD sg13_lv_pmos w=1.5u  l=0.13u ad=0.42p  as=0.42p  pd=3.56u ps=3.56u
* cross-coupled PMOS: 1 um, as wider pairs add more capacitance than current
XMP1 SO  SOB A    VDD sg13_lv_pmos w=1u    l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XMP2 SOB SO  AB   VDD sg13_lv_pmos w=1u    l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
* cross-coupled NMOS: set the speed and, by their threshold mismatch, the offset (1 x 0.13 um:
* 40 mismatch samples at ss_cold all correct)
XMN1 SO  SOB VSSP VSS sg13_lv_nmos w=1u    l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XMN2 SOB SO  VSSP VSS sg13_lv_nmos w=1u    l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
* balance: minimum width, as their gate-drain charge kicks SO and SOB below VSS when S falls
XMB1 SO  S   VSSP VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u
XMB2 SOB S   VSSP VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u
XMBE SO  S   SOB  VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u

* --- SR latch, listening while SAC is high --------------------------------------------------------
* set and reset NANDs: strong NMOS and weak PMOS for a low switching point, because the winning
* output climbs slowly towards the bitline voltage; SO and SOB see equal loads
XGS1 SETN SO   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XGS2 SETN SAC  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XGS3 SETN SO   GS  VSS sg13_lv_nmos w=1u   l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XGS4 GS   SAC  VSSP VSS sg13_lv_nmos w=1u   l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XGR1 RSTN SOB  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XGR2 RSTN SAC  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XGR3 RSTN SOB  GR  VSS sg13_lv_nmos w=1u   l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XGR4 GR   SAC  VSSP VSS sg13_lv_nmos w=1u   l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
* QL NAND 2x, as QL drives the RD path; QLB NAND 2x for equal latch loads
XLA1 QL   SETN VDD VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XLA2 QL   QLB  VDD VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XLA3 QL   SETN LA  VSS sg13_lv_nmos w=1u   l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XLA4 LA   QLB  VSSP VSS sg13_lv_nmos w=1u   l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XLB1 QLB  RSTN VDD VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XLB2 QLB  QL   VDD VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XLB3 QLB  RSTN LB  VSS sg13_lv_nmos w=1u   l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XLB4 LB   QL   VSSP VSS sg13_lv_nmos w=1u   l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u

* --- RD driver ------------------------------------------------------------------------------------
* QL goes through a small inverter first, because in standby QL floats up with VSSP: only that
* inverter's 0.3 um NMOS then holds the full supply on its gate (about 0.1 nA at ff_hot), where
* the RD driver's 1.6 um NMOS on QLB held 0.5 nA. RX and so the RD driver's gates sit low.
XRIP RX QL  VDDV VDD  sg13_lv_pmos w=0.6u l=0.13u ad=0.168p as=0.168p pd=1.76u ps=1.76u
XRIN RX QL  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ad=0.084p as=0.084p pd=1.16u ps=1.16u
* RD = QL into ~35 fF (flip-flop D pin, 10 fF of wire, ~20 fF of route): ~100 ps at ss_cold
XRP  RD RX  VDDV VDD  sg13_lv_pmos w=2.4u l=0.13u ad=0.672p as=0.672p pd=5.36u ps=5.36u
XRN  RD RX  VSS  VSS  sg13_lv_nmos w=1.6u l=0.13u ad=0.448p as=0.448p pd=3.76u ps=3.76u
* standby keeper: RD floats once VDDV has collapsed, and this holds it low from entry on
XRK  RD SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u
.ends rf_sense
