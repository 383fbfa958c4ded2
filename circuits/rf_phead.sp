* ==================================================================================================
* rf_phead.sp
* Header switch of the shared periphery
* ==================================================================================================

* The shared periphery (registers, clock leaves, rf_timing, decoders, wordline drivers) sits wholly
* on VDDV and VSS, so every node of it falls to VSS in standby and no gate of it holds the supply.

.subckt rf_phead SLEEP VDDV VDD VSS whead=400u wdec=600u

* --- header ---------------------------------------------------------------------------------------
* Thick oxide, for 46 pA/um off at ff_hot against ~7 nA/um of sg13_lv. 400 um carries the shared
* periphery's 417 uA at ss_cold (power bench's average) with about 24 mV of drop; its well stays on
* VDD while VDDV collapses.
XMH VDDV SLEEP VDD VDD sg13_hv_pmos w={whead} l=0.4u ng={max(1,floor(whead/10u+0.5))}
+ ad={whead*0.3u} as={whead*0.3u} pd={whead} ps={whead}

* --- decoupling -----------------------------------------------------------------------------------
* lv NMOS capacitor (about 10 fF/um2) with 2 um channels for a low series resistance. It carries
* the edges' charge the header cannot, and loses its voltage in standby with VDDV, so its gate
* leakage costs nothing there.
XMC VSS VDDV VSS VSS sg13_lv_nmos w={wdec} l=2u ng={max(1,floor(wdec/5u+0.5))}
+ ad={wdec*0.3u} as={wdec*0.3u} pd={wdec} ps={wdec}
.ends rf_phead
