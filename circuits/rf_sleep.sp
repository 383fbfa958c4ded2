* ==================================================================================================
* rf_sleep.sp
* Always-on standby sequencer
* ==================================================================================================

.subckt rf_sleep CLK SLP RST_N SLEEP WAKE PEN RSTI_N VDD VSS

* Every device is thick oxide (sg13_hv), because this block leaks into the always-on budget: at
* ff_hot an off sg13_hv device leaks 16 (NMOS) to 28 (PMOS) pA/um and its gate draws nothing,
* where a thin-oxide NMOS that is on draws ~3 nA/um2 through its gate. SLP low clears both
* latches at once, so leaving standby needs no clock.

* --- clock inverter -------------------------------------------------------------------------------
XC1  CLKB   CLK   VSS VSS sg13_hv_nmos w=0.6u  l=0.45u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XC2  CLKB   CLK   VDD VDD sg13_hv_pmos w=1u    l=0.4u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* --- master latch, set while CLK is low and SLP high ----------------------------------------------
* SMB = NAND(SLP, CLKB)
XM1  SMB    SLP   VDD VDD sg13_hv_pmos w=0.3u  l=0.4u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XM2  SMB    CLKB  VDD VDD sg13_hv_pmos w=0.3u  l=0.4u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XM3  SMB    SLP   SM1 VSS sg13_hv_nmos w=1u    l=0.45u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM4  SM1    CLKB  VSS VSS sg13_hv_nmos w=1u    l=0.45u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* M = NAND(SMB, MB), MB = NAND(SLP, M). M must be set and held within the low phase at ss_cold,
* where a thick PMOS gives ~7 uA/um, hence its width.
XM5  M      SMB   VDD VDD sg13_hv_pmos w=2u    l=0.4u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XM6  M      MB    VDD VDD sg13_hv_pmos w=0.3u  l=0.4u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XM7  M      SMB   M1  VSS sg13_hv_nmos w=0.6u  l=0.45u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XM8  M1     MB    VSS VSS sg13_hv_nmos w=0.6u  l=0.45u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XM9  MB     SLP   VDD VDD sg13_hv_pmos w=0.3u  l=0.4u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XM10 MB     M     VDD VDD sg13_hv_pmos w=0.3u  l=0.4u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XM11 MB     SLP   M2  VSS sg13_hv_nmos w=1u    l=0.45u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM12 M2     M     VSS VSS sg13_hv_nmos w=1u    l=0.45u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* --- slave latch, set at the rising CLK edge ------------------------------------------------------
* SSB = NAND(M, CLK)
XS1  SSB    M     VDD VDD sg13_hv_pmos w=0.3u  l=0.4u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XS2  SSB    CLK   VDD VDD sg13_hv_pmos w=0.3u  l=0.4u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XS3  SSB    CLK   S1  VSS sg13_hv_nmos w=1u    l=0.45u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XS4  S1     M     VSS VSS sg13_hv_nmos w=1u    l=0.45u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* Q = NAND(SSB, QB), QB = NAND(SLP, Q)
XS5  Q      SSB   VDD VDD sg13_hv_pmos w=4u    l=0.4u  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XS6  Q      QB    VDD VDD sg13_hv_pmos w=0.3u  l=0.4u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XS7  Q      SSB   S2  VSS sg13_hv_nmos w=0.6u  l=0.45u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XS8  S2     QB    VSS VSS sg13_hv_nmos w=0.6u  l=0.45u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XS9  QB     SLP   VDD VDD sg13_hv_pmos w=0.6u  l=0.4u  ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XS10 QB     Q     VDD VDD sg13_hv_pmos w=0.3u  l=0.4u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XS11 QB     SLP   S3  VSS sg13_hv_nmos w=1u    l=0.45u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XS12 S3     Q     VSS VSS sg13_hv_nmos w=1u    l=0.45u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* --- pulse enable ---------------------------------------------------------------------------------
* PEN = NOT(CLK.SLP + Q + EXL). The CLK-SLP stack pulls PEN down at the entry edge itself, one
* stage from the pins, because the write pulse opens ~1.03 ns after the edge at ff_hot and thick
* devices are too slow to set Q first. The stack also pulls PEN low in the high phase in which
* SLP rises, a cycle that by the pin rule has no pulse. Q then holds PEN low, and EXL after exit.
XP1  PEN    CLK   P0  VSS sg13_hv_nmos w=5u    l=0.45u ad=1.7p   as=1.7p   pd=10.68u ps=10.68u
XP2  P0     SLP   VSS VSS sg13_hv_nmos w=5u    l=0.45u ad=1.7p   as=1.7p   pd=10.68u ps=10.68u
XP3  PEN    Q     VSS VSS sg13_hv_nmos w=1u    l=0.45u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XP4  PEN    EXL   VSS VSS sg13_hv_nmos w=0.6u  l=0.45u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XP5  P1     CLK   VDD VDD sg13_hv_pmos w=3u    l=0.4u  ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XP6  P1     SLP   VDD VDD sg13_hv_pmos w=3u    l=0.4u  ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XP7  P2     Q     P1  VDD sg13_hv_pmos w=3u    l=0.4u  ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XP8  PEN    EXL   P2  VDD sg13_hv_pmos w=3u    l=0.4u  ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u

* --- register clear -------------------------------------------------------------------------------
* RB = NAND(RST_N, PEN)
XR1  RB     RST_N VDD VDD sg13_hv_pmos w=8u    l=0.4u  ad=2.72p  as=2.72p  pd=16.68u ps=16.68u
XR2  RB     PEN   VDD VDD sg13_hv_pmos w=0.6u  l=0.4u  ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XR3  RB     RST_N R1  VSS sg13_hv_nmos w=4u    l=0.45u ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XR4  R1     PEN   VSS VSS sg13_hv_nmos w=4u    l=0.45u ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
* RSTI_N into 31 RESET_B pins (~210 fF with wire). The PMOS is off in standby and sets the
* leakage (~0.56 nA at ff_hot); at 20 um RSTI_N follows RST_N's release in 0.76 (ff_hot) to
* 1.9 ns (ss_cold).
XR5  RSTI_N RB    VSS VSS sg13_hv_nmos w=10u   l=0.45u ad=3.4p   as=3.4p   pd=20.68u ps=20.68u
XR6  RSTI_N RB    VDD VDD sg13_hv_pmos w=20u   l=0.4u  ad=6.8p   as=6.8p   pd=40.68u ps=40.68u

* --- entry delay ----------------------------------------------------------------------------------
* EN discharges through a weak NMOS once Q rises, so that SLEEP rises after the last read wordline
* has fallen (3.2 to 9.9 ns after the entry edge in the macro); EN charges at once when Q falls
XE1  EN     Q     VSS VSS sg13_hv_nmos w=0.45u l=0.45u ad=0.153p as=0.153p pd=1.58u  ps=1.58u
XE2  EN     Q     VDD VDD sg13_hv_pmos w=0.6u  l=0.4u  ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XCE  EN     VSS   cap_cmim w=3u l=3u
XE3  END    EN    VSS VSS sg13_hv_nmos w=0.6u  l=0.45u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XE4  END    EN    VDD VDD sg13_hv_pmos w=2u    l=0.4u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* --- exit delay -----------------------------------------------------------------------------------
* EX discharges through a weak NMOS once QB rises with SLP's fall, so that PEN and RSTI_N stay
* low until the rails are back; a thick NMOS sets it, since its spread over the corners is near
* the rails' (2.7 against 2.5 from ff_hot to ss_cold). EX charges at once when QB falls.
XX1  EX     QB    VDD VDD sg13_hv_pmos w=0.6u  l=0.4u  ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XX2  EX     QB    VSS VSS sg13_hv_nmos w=0.3u  l=2u    ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XCX  EX     VSS   cap_cmim w=7u l=7u
XX3  EXB    EX    VSS VSS sg13_hv_nmos w=0.3u  l=0.45u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XX4  EXB    EX    VDD VDD sg13_hv_pmos w=0.6u  l=0.4u  ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XX5  EXL    EXB   VSS VSS sg13_hv_nmos w=0.6u  l=0.45u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XX6  EXL    EXB   VDD VDD sg13_hv_pmos w=0.6u  l=0.4u  ad=0.204p as=0.204p pd=1.88u  ps=1.88u

* --- switch drivers -------------------------------------------------------------------------------
* SLB = NAND3(SLP, Q, END), low in standby; SLP's own PMOS ends it at once on exit
XD1  SLB    SLP   VDD VDD sg13_hv_pmos w=4u    l=0.4u  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XD2  SLB    Q     VDD VDD sg13_hv_pmos w=1u    l=0.4u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XD3  SLB    END   VDD VDD sg13_hv_pmos w=1u    l=0.4u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XD4  SLB    END   D1  VSS sg13_hv_nmos w=4u    l=0.45u ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XD5  D1     Q     D2  VSS sg13_hv_nmos w=4u    l=0.45u ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XD6  D2     SLP   VSS VSS sg13_hv_nmos w=4u    l=0.45u ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
* SLEEP into the headers' gates, the VBP park and the keepers (~1.5 pF). Its NMOS is off in
* standby: 16 um brings SLEEP down ~1.1 to 3.6 ns after SLP falls for ~0.25 nA at ff_hot.
XD7  SLEEP  SLB   VSS VSS sg13_hv_nmos w=16u   l=0.45u ad=5.44p  as=5.44p  pd=32.68u ps=32.68u
XD8  SLEEP  SLB   VDD VDD sg13_hv_pmos w=24u   l=0.4u  ad=8.16p  as=8.16p  pd=48.68u ps=48.68u
* WAKE = not SLEEP, through its own pre-driver SLX, into the footers' gates (~2 pF). Its PMOS,
* off in standby, is the largest leak here (~0.45 nA at ff_hot); 16 um brings WAKE up 1.9 to
* 7.4 ns after SLP falls.
XD9  SLX    SLB   VSS VSS sg13_hv_nmos w=4u    l=0.45u ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XD10 SLX    SLB   VDD VDD sg13_hv_pmos w=3u    l=0.4u  ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XD11 WAKE   SLX   VSS VSS sg13_hv_nmos w=10u   l=0.45u ad=3.4p   as=3.4p   pd=20.68u ps=20.68u
XD12 WAKE   SLX   VDD VDD sg13_hv_pmos w=16u   l=0.4u  ad=5.44p  as=5.44p  pd=32.68u ps=32.68u

.ends rf_sleep
