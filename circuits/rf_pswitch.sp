* ==================================================================================================
* rf_pswitch.sp
* Periphery power switch, footer and header
* ==================================================================================================

.subckt rf_pswitch SLEEP WAKE VDDV VSSP VDD VSS wfoot=200u whead=100u wdec=100u wdecp=100u

* --- footer ---------------------------------------------------------------------------------------
* Thick oxide, because an lv switch of the same drop leaks about 200 times more. 10 um fingers;
* the junctions are those of shared source and drain stripes 0.6 um long.
XMF VSSP WAKE VSS VSS sg13_hv_nmos w={wfoot} l=0.45u ng={max(1, floor(wfoot/10u + 0.5))}
+ ad={wfoot*0.3u} as={wfoot*0.3u} pd={wfoot} ps={wfoot}

* --- header ---------------------------------------------------------------------------------------
* thick oxide; its well stays on VDD while VDDV collapses
XMH VDDV SLEEP VDD VDD sg13_hv_pmos w={whead} l=0.4u ng={max(1, floor(whead/10u + 0.5))}
+ ad={whead*0.3u} as={whead*0.3u} pd={whead} ps={whead}

* --- decoupling -----------------------------------------------------------------------------------
* lv NMOS capacitor (about 10 fF/um2), ten times the density of cap_cmim. Its gate leakage costs
* nothing in standby, where VDDV has collapsed. 2 um channels keep its series resistance low.
XMC VSS VDDV VSS VSS sg13_lv_nmos w={wdec} l=2u ng={max(1, floor(wdec/5u + 0.5))}
+ ad={wdec*0.3u} as={wdec*0.3u} pd={wdec} ps={wdec}
* VSSP's decoupling from VDD: gate on VDD, channel on VSSP. VSSP rises towards VDD in standby,
* so this capacitor too loses its voltage there.
XMCP VSSP VDD VSSP VSS sg13_lv_nmos w={wdecp} l=2u ng={max(1, floor(wdecp/5u + 0.5))}
+ ad={wdecp*0.3u} as={wdecp*0.3u} pd={wdecp} ps={wdecp}
.ends rf_pswitch
