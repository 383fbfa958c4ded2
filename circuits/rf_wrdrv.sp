* rf_wrdrv: write driver of one maprf column (16 in the macro).
* Ports: D WEN WBL WBLB VDD VSS
*   D     the registered data bit of the column (kit flip-flop Q)
*   WEN   the registered write enable (a whole-cycle level, shared by the 16 columns)
*   WBL, WBLB  the write bitlines: 16 write pass drains plus ~40 um of wire, ~14 fF each
* WBL = D and WBLB = not D while WEN is high; both high otherwise. The write wordline pulse
* alone decides when a row is written; the bitlines settle before it opens.
* WBL = NAND2(EN, DB) and WBLB = NAND2(EN, DT): the low bitline is pulled through two NMOS
* in series, and the high one held by a PMOS.
* Junction areas: 0.28 um drain/source length, ad = W*0.28u, pd = 2*(W+0.28u).
.subckt rf_wrdrv D WEN WBL WBLB VDD VSS
* WEN buffer: 0.3/0.45 um then 0.8/1.2 um. WEN is shared by 16 columns (F4: its pin
* capacitance times 15 loads the slice), so its pin sees one small inverter only.
XME1N ENB WEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.084p as=0.084p pd=1.16u ps=1.16u
XME1P ENB WEN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.126p as=0.126p pd=1.46u ps=1.46u
XME2N EN ENB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.224p as=0.224p pd=2.16u ps=2.16u
XME2P EN ENB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
* D buffer: 0.3/0.45 um (D pin, light on the data register) then 0.5/0.75 um; DB and DT
* each drive one output NAND.
XMD1N DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.084p as=0.084p pd=1.16u ps=1.16u
XMD1P DB D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.126p as=0.126p pd=1.46u ps=1.46u
XMD2N DT DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.14p as=0.14p pd=1.56u ps=1.56u
XMD2P DT DB VDD VDD sg13_lv_pmos w=0.75u l=0.13u ad=0.21p as=0.21p pd=2.06u ps=2.06u
* Output NAND2s. NMOS 2.0 um each: the stack (about a 1 um device) is several times the
* cell's write pass device (~0.3 um), so the bitline stays near 0 V while the pass device
* pulls the cell's high node down, even at sf (weak NMOS), and 14 fF falls in ~0.1 ns.
* PMOS 1.0 um: holds the high bitline against the cell's low node through its pass
* device, and restores a bitline between writes (a whole half cycle).
XMWN1 WBL DB WX VSS sg13_lv_nmos w=2u l=0.13u ad=0.56p as=0.56p pd=4.56u ps=4.56u
XMWN2 WX EN VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.56p as=0.56p pd=4.56u ps=4.56u
XMWP1 WBL DB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XMWP2 WBL EN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XMBN1 WBLB DT BX VSS sg13_lv_nmos w=2u l=0.13u ad=0.56p as=0.56p pd=4.56u ps=4.56u
XMBN2 BX EN VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.56p as=0.56p pd=4.56u ps=4.56u
XMBP1 WBLB DT VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XMBP2 WBLB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
.ends rf_wrdrv
