* ==================================================================================================
* rf_wrdrv.sp
* Write driver of one column
* ==================================================================================================

.subckt rf_wrdrv D WEN WBL WBLB SLEEP VDD VDDV VSSP VSS

* In standby the buffers and stacks float up with VSSP while EN is held low, so the pull-ups on VDD
* keep both write bitlines at VDD (the cells' write pass devices then see VGS <= -VSSA).

* --- enable buffer --------------------------------------------------------------------------------
* WEN is shared by 16 columns, so its pin sees one small inverter only (F4: 15 more pins load the
* slice's WEN)
* Both stages on VDDV and VSS, their well on VDDV. On VSSP, EN's NMOS would join VSSP to the keeper
* and so to VSS, and the whole footer domain would leak as if awake; ENB on VSSP would float up and
* hold the full supply on that NMOS's gate (0.25 nA at ff_hot). Here ENB and EN both sit low.
XME1N ENB WEN   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ad=0.084p as=0.084p pd=1.16u ps=1.16u
XME1P ENB WEN   VDDV VDDV sg13_lv_pmos w=0.45u l=0.13u ad=0.126p as=0.126p pd=1.46u ps=1.46u
XME2N EN  ENB   VSS  VSS  sg13_lv_nmos w=0.8u  l=0.13u ad=0.224p as=0.224p pd=2.16u ps=2.16u
XME2P EN  ENB   VDDV VDDV sg13_lv_pmos w=1.2u  l=0.13u ad=0.336p as=0.336p pd=2.96u ps=2.96u
* standby keeper: EN low from entry on, whatever WEN and ENB do while VSSP and VDDV move
XMEK  EN  SLEEP VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u

* --- data buffer ----------------------------------------------------------------------------------
* small first stage, light on the data register; DB and DT each drive one output NAND
XMD1N DB D  VSSP VSS sg13_lv_nmos w=0.3u  l=0.13u ad=0.084p as=0.084p pd=1.16u ps=1.16u
XMD1P DB D  VDD  VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.126p as=0.126p pd=1.46u ps=1.46u
XMD2N DT DB VSSP VSS sg13_lv_nmos w=0.5u  l=0.13u ad=0.14p  as=0.14p  pd=1.56u ps=1.56u
XMD2P DT DB VDD  VDD sg13_lv_pmos w=0.75u l=0.13u ad=0.21p  as=0.21p  pd=2.06u ps=2.06u

* --- output NANDs ---------------------------------------------------------------------------------
* NMOS 2 um each: the stack (about a 1 um device) is several times the cell's 0.3 um write pass
* device, so the low bitline stays near 0 V while the cell flips, even at sf, and its 14 fF falls
* in ~0.1 ns. PMOS 1 um: holds the high bitline against the cell's low node, and restores a
* bitline between writes (a whole half cycle). The pull-ups stay on VDD.
XMWN1 WBL  DB WX   VSS sg13_lv_nmos w=2u l=0.13u ad=0.56p as=0.56p pd=4.56u ps=4.56u
XMWN2 WX   EN VSSP VSS sg13_lv_nmos w=2u l=0.13u ad=0.56p as=0.56p pd=4.56u ps=4.56u
XMWP1 WBL  DB VDD  VDD sg13_lv_pmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XMWP2 WBL  EN VDD  VDD sg13_lv_pmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XMBN1 WBLB DT BX   VSS sg13_lv_nmos w=2u l=0.13u ad=0.56p as=0.56p pd=4.56u ps=4.56u
XMBN2 BX   EN VSSP VSS sg13_lv_nmos w=2u l=0.13u ad=0.56p as=0.56p pd=4.56u ps=4.56u
XMBP1 WBLB DT VDD  VDD sg13_lv_pmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
XMBP2 WBLB EN VDD  VDD sg13_lv_pmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u
.ends rf_wrdrv
