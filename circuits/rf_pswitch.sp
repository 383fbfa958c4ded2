* ==================================================================================================
* rf_pswitch.sp
* Periphery power switch, footer and header
* ==================================================================================================

* One column's periphery, 16 in the macro: the footer under the sense amplifiers' and the write
* driver's NMOS (22.8 uA at ss_cold, the power bench's average: 9 mV), the header over the RD and
* EN stages and the data register (10 uA: 19 mV).
.subckt rf_pswitch SLEEP WAKE VDDV VSSP VDD VSS wfoot=16u whead=12u wdec=20u wdecp=40u

* --- footer ---------------------------------------------------------------------------------------
* Thick oxide, because an lv footer of the same drop leaks about 15 times more (36 nA for the
* shared periphery at ff_hot). 10 um fingers; the junctions are those of shared stripes.
XMF VSSP WAKE VSS VSS sg13_hv_nmos w={wfoot} l=0.45u ng={max(1,floor(wfoot/10u+0.5))}
+ ad={wfoot*0.3u} as={wfoot*0.3u} pd={wfoot} ps={wfoot}

* --- header ---------------------------------------------------------------------------------------
* thick oxide; its well stays on VDD while VDDV collapses
XMH VDDV SLEEP VDD VDD sg13_hv_pmos w={whead} l=0.4u ng={max(1,floor(whead/10u+0.5))}
+ ad={whead*0.3u} as={whead*0.3u} pd={whead} ps={whead}

* --- decoupling -----------------------------------------------------------------------------------
* lv NMOS capacitors, ten times the density of cap_cmim, with 2 um channels for a low series
* resistance. They carry the edges' charge that the narrow switches cannot (VDDV droops 38 mV and
* VSSP bounces 46 mV at ss_cold in the periphery deck). Both lose their voltage in standby, VDDV's
* as VDDV collapses and VSSP's as VSSP rises towards VDD, so their gate leakage costs nothing there.
XMC  VSS  VDDV VSS  VSS sg13_lv_nmos w={wdec} l=2u ng={max(1,floor(wdec/5u+0.5))}
+ ad={wdec*0.3u} as={wdec*0.3u} pd={wdec} ps={wdec}
XMCP VSSP VDD  VSSP VSS sg13_lv_nmos w={wdecp} l=2u ng={max(1,floor(wdecp/5u+0.5))}
+ ad={wdecp*0.3u} as={wdecp*0.3u} pd={wdecp} ps={wdecp}
.ends rf_pswitch
