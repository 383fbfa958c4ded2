* ==================================================================================================
* rf_dec.sp
* Four-to-sixteen row decoder of one port
* ==================================================================================================

.subckt rf_dec A0 A1 A2 A3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VDD VSSP VSS

* --- address inverters ----------------------------------------------------------------------------
* small, so that the address pin sees one inverter and two NAND inputs; each drives two NAND
* inputs (~9 fF)
XMI0N A0B A0 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p  as=0.14p  pd=1.56u ps=1.56u
XMI0P A0B A0 VDD  VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.224p as=0.224p pd=2.16u ps=2.16u
XMI1N A1B A1 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p  as=0.14p  pd=1.56u ps=1.56u
XMI1P A1B A1 VDD  VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.224p as=0.224p pd=2.16u ps=2.16u
XMI2N A2B A2 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p  as=0.14p  pd=1.56u ps=1.56u
XMI2P A2B A2 VDD  VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.224p as=0.224p pd=2.16u ps=2.16u
XMI3N A3B A3 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p  as=0.14p  pd=1.56u ps=1.56u
XMI3P A3B A3 VDD  VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.224p as=0.224p pd=2.16u ps=2.16u

* --- predecode NAND2 ------------------------------------------------------------------------------
* Each line carries four NOR inputs (~4 x 4 fF) and 8 fF of wire: the selecting (falling) edge
* goes through the NMOS stack at fan-out ~4, the deselecting edge through one PMOS.
* The 8 fF is an estimate (~40 um along the 16 rows at ~0.2 fF/um) until the decoder is drawn.
* L0 low for A1A0 = 00
XML0N1 L0  A0B L0X VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
XML0N2 L0X A1B VSSP VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
XML0P1 L0  A0B VDD  VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XML0P2 L0  A1B VDD  VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XCL0 L0 VSS cparasitic c=8f
* L1 low for A1A0 = 01
XML1N1 L1  A0  L1X VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
XML1N2 L1X A1B VSSP VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
XML1P1 L1  A0  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XML1P2 L1  A1B VDD  VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XCL1 L1 VSS cparasitic c=8f
* L2 low for A1A0 = 10
XML2N1 L2  A0B L2X VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
XML2N2 L2X A1  VSSP VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
XML2P1 L2  A0B VDD  VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XML2P2 L2  A1  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XCL2 L2 VSS cparasitic c=8f
* L3 low for A1A0 = 11
XML3N1 L3  A0 L3X VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
XML3N2 L3X A1 VSSP VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
XML3P1 L3  A0 VDD  VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XML3P2 L3  A1 VDD  VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XCL3 L3 VSS cparasitic c=8f
* H0 low for A3A2 = 00
XMH0N1 H0  A2B H0X VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
XMH0N2 H0X A3B VSSP VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
XMH0P1 H0  A2B VDD  VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XMH0P2 H0  A3B VDD  VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XCH0 H0 VSS cparasitic c=8f
* H1 low for A3A2 = 01
XMH1N1 H1  A2  H1X VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
XMH1N2 H1X A3B VSSP VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
XMH1P1 H1  A2  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XMH1P2 H1  A3B VDD  VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XCH1 H1 VSS cparasitic c=8f
* H2 low for A3A2 = 10
XMH2N1 H2  A2B H2X VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
XMH2N2 H2X A3  VSSP VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
XMH2P1 H2  A2B VDD  VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XMH2P2 H2  A3  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XCH2 H2 VSS cparasitic c=8f
* H3 low for A3A2 = 11
XMH3N1 H3  A2 H3X VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
XMH3N2 H3X A3 VSSP VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
XMH3P1 H3  A2 VDD  VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XMH3P2 H3  A3 VDD  VDD sg13_lv_pmos w=1u   l=0.13u ad=0.28p  as=0.28p  pd=2.56u ps=2.56u
XCH3 H3 VSS cparasitic c=8f

* --- row NOR2 -------------------------------------------------------------------------------------
* PMOS stack 1.5 um each (the selecting edge rises through both), NMOS 0.5 um; SELk drives one
* rf_wldrv SEL pin and a few um of wire
XMR0N1  SEL0  L0 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR0N2  SEL0  H0 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR0P1  R0X   H0 VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR0P2  SEL0  L0 R0X  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR1N1  SEL1  L1 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR1N2  SEL1  H0 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR1P1  R1X   H0 VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR1P2  SEL1  L1 R1X  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR2N1  SEL2  L2 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR2N2  SEL2  H0 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR2P1  R2X   H0 VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR2P2  SEL2  L2 R2X  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR3N1  SEL3  L3 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR3N2  SEL3  H0 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR3P1  R3X   H0 VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR3P2  SEL3  L3 R3X  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR4N1  SEL4  L0 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR4N2  SEL4  H1 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR4P1  R4X   H1 VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR4P2  SEL4  L0 R4X  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR5N1  SEL5  L1 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR5N2  SEL5  H1 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR5P1  R5X   H1 VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR5P2  SEL5  L1 R5X  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR6N1  SEL6  L2 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR6N2  SEL6  H1 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR6P1  R6X   H1 VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR6P2  SEL6  L2 R6X  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR7N1  SEL7  L3 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR7N2  SEL7  H1 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR7P1  R7X   H1 VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR7P2  SEL7  L3 R7X  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR8N1  SEL8  L0 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR8N2  SEL8  H2 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR8P1  R8X   H2 VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR8P2  SEL8  L0 R8X  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR9N1  SEL9  L1 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR9N2  SEL9  H2 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR9P1  R9X   H2 VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR9P2  SEL9  L1 R9X  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR10N1 SEL10 L2 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR10N2 SEL10 H2 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR10P1 R10X  H2 VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR10P2 SEL10 L2 R10X VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR11N1 SEL11 L3 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR11N2 SEL11 H2 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR11P1 R11X  H2 VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR11P2 SEL11 L3 R11X VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR12N1 SEL12 L0 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR12N2 SEL12 H3 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR12P1 R12X  H3 VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR12P2 SEL12 L0 R12X VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR13N1 SEL13 L1 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR13N2 SEL13 H3 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR13P1 R13X  H3 VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR13P2 SEL13 L1 R13X VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR14N1 SEL14 L2 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR14N2 SEL14 H3 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR14P1 R14X  H3 VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR14P2 SEL14 L2 R14X VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR15N1 SEL15 L3 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR15N2 SEL15 H3 VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMR15P1 R15X  H3 VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
XMR15P2 SEL15 L3 R15X VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.42p as=0.42p pd=3.56u ps=3.56u
.ends rf_dec
