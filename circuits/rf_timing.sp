* ==================================================================================================
* rf_timing.sp
* Write pulse, read pulses and sense enables
* ==================================================================================================

.subckt rf_timing CLK WE REA REB PEN PW PRA PRB SACA SACB VDD VSSP VSS

* --- clock buffer ---------------------------------------------------------------------------------
* CK1 (CLK inverted) drives CK2, the PW gate and the chain at fan-out ~4 (CLK pin 18 fF at tt):
* PW closes one stage after the CLK pin, a stage ahead of the read pulse's start
XMCK1N CK1 CLK VSSP VSS sg13_lv_nmos w=3u  l=0.13u ad=0.84p as=0.84p pd=6.56u  ps=6.56u
XMCK1P CK1 CLK VDD VDD sg13_lv_pmos w=6u  l=0.13u ad=1.68p as=1.68p pd=12.56u ps=12.56u
* CK2 (CLK buffered) drives the CLK inputs of both read NOR3 (PMOS 12 um each)
XMCK2N CK2 CK1 VSSP VSS sg13_lv_nmos w=5u  l=0.13u ad=1.4p  as=1.4p  pd=10.56u ps=10.56u
XMCK2P CK2 CK1 VDD VDD sg13_lv_pmos w=10u l=0.13u ad=2.8p  as=2.8p  pd=20.56u ps=20.56u

* --- delay chain ----------------------------------------------------------------------------------
* Long channel (L = 0.5 um, ~0.15 ns a stage at tt), because its delay moves far less over the
* corners than that of short devices: ss, 1.08 V, -20 C 1.19x tt; ff, 1.32 V, 100 C 0.96x; fs,
* 1.08 V, 100 C 1.35x. That keeps the read pulse inside the low phase at the slow corners while
* the write pulse still opens late enough after the select at the fast ones. Smallest widths, for
* power.
XMD1N D1  CK1 VSSP VSS sg13_lv_nmos w=0.3u l=0.5u  ad=0.084p as=0.084p pd=1.16u ps=1.16u
XMD1P D1  CK1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u  ad=0.168p as=0.168p pd=1.76u ps=1.76u
XMD2N D2  D1  VSSP VSS sg13_lv_nmos w=0.3u l=0.5u  ad=0.084p as=0.084p pd=1.16u ps=1.16u
XMD2P D2  D1  VDD VDD sg13_lv_pmos w=0.6u l=0.5u  ad=0.168p as=0.168p pd=1.76u ps=1.76u
XMD3N D3  D2  VSSP VSS sg13_lv_nmos w=0.3u l=0.5u  ad=0.084p as=0.084p pd=1.16u ps=1.16u
XMD3P D3  D2  VDD VDD sg13_lv_pmos w=0.6u l=0.5u  ad=0.168p as=0.168p pd=1.76u ps=1.76u
XMD4N D4  D3  VSSP VSS sg13_lv_nmos w=0.3u l=0.5u  ad=0.084p as=0.084p pd=1.16u ps=1.16u
XMD4P D4  D3  VDD VDD sg13_lv_pmos w=0.6u l=0.5u  ad=0.168p as=0.168p pd=1.76u ps=1.76u
XMD5N D5  D4  VSSP VSS sg13_lv_nmos w=0.3u l=0.5u  ad=0.084p as=0.084p pd=1.16u ps=1.16u
XMD5P D5  D4  VDD VDD sg13_lv_pmos w=0.6u l=0.5u  ad=0.168p as=0.168p pd=1.76u ps=1.76u
XMD6N D6  D5  VSSP VSS sg13_lv_nmos w=0.3u l=0.5u  ad=0.084p as=0.084p pd=1.16u ps=1.16u
XMD6P D6  D5  VDD VDD sg13_lv_pmos w=0.6u l=0.5u  ad=0.168p as=0.168p pd=1.76u ps=1.76u
XMD7N D7  D6  VSSP VSS sg13_lv_nmos w=0.3u l=0.5u  ad=0.084p as=0.084p pd=1.16u ps=1.16u
XMD7P D7  D6  VDD VDD sg13_lv_pmos w=0.6u l=0.5u  ad=0.168p as=0.168p pd=1.76u ps=1.76u
* DWB = not D5, six inversions from CK1: PW opens 1.16 ns after the rising edge at tt (1.50
* ss_cold, 1.03 ff_hot), >= 0.62 ns after the slowest select; buffer for ~20 fF
XMBWN DWB D5  VSSP VSS sg13_lv_nmos w=1u   l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XMBWP DWB D5  VDD VDD sg13_lv_pmos w=2u   l=0.13u ad=0.56p  as=0.56p  pd=4.56u ps=4.56u
* DR = not D7, eight inversions: read wordline pulse 1.27 ns at tt (1.53 ss_cold, 1.21 ff_hot,
* 1.68 fs_hot), ending >= 0.2 ns before the next edge; buffer for the DR inputs of both read NOR3
* (~55 fF)
XMBRN DR  D7  VSSP VSS sg13_lv_nmos w=2u   l=0.13u ad=0.56p  as=0.56p  pd=4.56u ps=4.56u
XMBRP DR  D7  VDD VDD sg13_lv_pmos w=4u   l=0.13u ad=1.12p  as=1.12p  pd=8.56u ps=8.56u

* --- enable gates ---------------------------------------------------------------------------------
* WEB = NAND(WE, PEN), and likewise REAB and REBB: PEN low holds every pulse shut from the edge at
* which the sequencer takes SLP. PEN sits next to VSSP, as it moves only at entry and exit. Smallest
* load on the registers' Q outputs; the 0.6 um stack pulls down as a 0.3 um inverter would.
XMWEBN1 WEB  WE   WEX  VSS sg13_lv_nmos w=0.6u  l=0.13u ad=0.168p as=0.168p pd=1.76u ps=1.76u
XMWEBN2 WEX  PEN  VSSP VSS sg13_lv_nmos w=0.6u  l=0.13u ad=0.168p as=0.168p pd=1.76u ps=1.76u
XMWEBP1 WEB  WE   VDD  VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.126p as=0.126p pd=1.46u ps=1.46u
XMWEBP2 WEB  PEN  VDD  VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.126p as=0.126p pd=1.46u ps=1.46u
XMRABN1 REAB REA  RAX  VSS sg13_lv_nmos w=0.6u  l=0.13u ad=0.168p as=0.168p pd=1.76u ps=1.76u
XMRABN2 RAX  PEN  VSSP VSS sg13_lv_nmos w=0.6u  l=0.13u ad=0.168p as=0.168p pd=1.76u ps=1.76u
XMRABP1 REAB REA  VDD  VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.126p as=0.126p pd=1.46u ps=1.46u
XMRABP2 REAB PEN  VDD  VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.126p as=0.126p pd=1.46u ps=1.46u
XMRBBN1 REBB REB  RBX  VSS sg13_lv_nmos w=0.6u  l=0.13u ad=0.168p as=0.168p pd=1.76u ps=1.76u
XMRBBN2 RBX  PEN  VSSP VSS sg13_lv_nmos w=0.6u  l=0.13u ad=0.168p as=0.168p pd=1.76u ps=1.76u
XMRBBP1 REBB REB  VDD  VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.126p as=0.126p pd=1.46u ps=1.46u
XMRBBP2 REBB PEN  VDD  VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.126p as=0.126p pd=1.46u ps=1.46u

* --- write pulse ----------------------------------------------------------------------------------
* PW = NOR3(CK1, WEB, DWB) into ~72 fF (16 P pins of 4 fF, 8 fF of wire). The CK1 NMOS closes PW
* one stage after the CLK pin, so the written row's WWL falls before any RWL rises. The series
* PMOS open it ~1.2 ns after the rising edge, not time-critical (DWB nearest the output: it moves
* last). The WEB and DWB NMOS end no pulse in a hurry (WE moves only while DWB holds PW low), so
* they are small to keep PW light.
XMPWN1 PW  CK1 VSSP VSS sg13_lv_nmos w=4u l=0.13u ad=1.12p as=1.12p pd=8.56u  ps=8.56u
XMPWN2 PW  WEB VSSP VSS sg13_lv_nmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u  ps=2.56u
XMPWN3 PW  DWB VSSP VSS sg13_lv_nmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u  ps=2.56u
XMPWP1 PW1 CK1 VDD VDD sg13_lv_pmos w=9u l=0.13u ad=2.52p as=2.52p pd=18.56u ps=18.56u
XMPWP2 PW2 WEB PW1 VDD sg13_lv_pmos w=9u l=0.13u ad=2.52p as=2.52p pd=18.56u ps=18.56u
XMPWP3 PW  DWB PW2 VDD sg13_lv_pmos w=9u l=0.13u ad=2.52p as=2.52p pd=18.56u ps=18.56u

* --- read ports -----------------------------------------------------------------------------------
* PRA and SACA, PRB and SACB
XRA CK2 DR REAB PRA SACA VDD VSSP VSS rf_timing_read
XRB CK2 DR REBB PRB SACB VDD VSSP VSS rf_timing_read

.ends rf_timing

* --- one read port's pulse and sense enable -------------------------------------------------------
.subckt rf_timing_read CK2 DR REXB PR SAC VDD VSSP VSS

* --- read pulse -----------------------------------------------------------------------------------
* PR = NOR3(CK2, DR, REXB) into ~76 fF (16 P pins of 4 fF, the SAC replica NAND, 40 um of wire).
* The rising edge is read-critical: three 12 um PMOS in series, CK2 nearest the output (it moves
* last). The 2 um NMOS end the pulse on DR or on CK2.
XMPRN1 PR  CK2  VSSP VSS sg13_lv_nmos w=2u  l=0.13u ad=0.56p as=0.56p pd=4.56u  ps=4.56u
XMPRN2 PR  DR   VSSP VSS sg13_lv_nmos w=2u  l=0.13u ad=0.56p as=0.56p pd=4.56u  ps=4.56u
XMPRN3 PR  REXB VSSP VSS sg13_lv_nmos w=2u  l=0.13u ad=0.56p as=0.56p pd=4.56u  ps=4.56u
XMPRP1 PR1 REXB VDD VDD sg13_lv_pmos w=12u l=0.13u ad=3.36p as=3.36p pd=24.56u ps=24.56u
XMPRP2 PR2 DR   PR1 VDD sg13_lv_pmos w=12u l=0.13u ad=3.36p as=3.36p pd=24.56u ps=24.56u
XMPRP3 PR  CK2  PR2 VDD sg13_lv_pmos w=12u l=0.13u ad=3.36p as=3.36p pd=24.56u ps=24.56u

* --- sense enable ---------------------------------------------------------------------------------
* replica of rf_wldrv's NAND2, select tied high: PR sees one more P pin, and the NAND's edge
* tracks the wordline drivers'
XMSN1 S1  PR  S0  VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.224p as=0.224p pd=2.16u  ps=2.16u
XMSN2 S0  VDD VSSP VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.224p as=0.224p pd=2.16u  ps=2.16u
XMSP1 S1  PR  VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u  ps=2.96u
XMSP2 S1  VDD VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u  ps=2.96u
* delay inverter: most of the SAC lag, from a longer channel whose delay moves less over the
* corners than the wordline path. Lag in the slice (read bench, SAC load ~160 fF): 128 ps at
* ff_hot, 160 tt, 185 sf_cold, 208 fs_hot, 223 ss_cold. Its width sets the load on the NAND.
XMSN3 S2  S1  VSSP VSS sg13_lv_nmos w=0.6u l=0.26u ad=0.168p as=0.168p pd=1.76u  ps=1.76u
XMSP3 S2  S1  VDD VDD sg13_lv_pmos w=1.2u l=0.26u ad=0.336p as=0.336p pd=2.96u  ps=2.96u
* pre-driver and driver into ~160 fF (16 SAC pins of 9.2 fF, 64 um of wire); small enough not to
* load the delay inverter, which sets the lag
XMSN4 S3  S2  VSSP VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.42p  as=0.42p  pd=3.56u  ps=3.56u
XMSP4 S3  S2  VDD VDD sg13_lv_pmos w=3u   l=0.13u ad=0.84p  as=0.84p  pd=6.56u  ps=6.56u
XMSN5 SAC S3  VSSP VSS sg13_lv_nmos w=5u   l=0.13u ad=1.4p   as=1.4p   pd=10.56u ps=10.56u
XMSP5 SAC S3  VDD VDD sg13_lv_pmos w=12u  l=0.13u ad=3.36p  as=3.36p  pd=24.56u ps=24.56u
.ends rf_timing_read
