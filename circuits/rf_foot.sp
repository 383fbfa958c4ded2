* ==================================================================================================
* rf_foot.sp
* Column footer and VSSA clamp
* ==================================================================================================

* Awake the footer ties VSSA to VSS. In standby it is off and VSSA rises until the clamp, with the
* footer's own off current, carries the 16 cells' leakage into VSSA.

.subckt rf_foot VSSA WAKE VSS

* --- footer ---------------------------------------------------------------------------------------
* Thick oxide, because a thin-oxide footer wide enough for the read current leaks more at ff_hot
* than the 16 cells it serves, and VSSA would then never rise. 96 um holds VSSA within 10 mV of VSS
* with both ports reading one row at ff_hot (211 uA); off, it leaks 1.7 nA there. Drawn as
* 16 fingers of 6 um.
XMF  VSSA WAKE VSS  VSS sg13_hv_nmos w=96u l=0.45u ad=18.2p as=20.5p pd=102u ps=115u

* --- clamp ----------------------------------------------------------------------------------------
* Diode-connected thick-oxide NMOS, three 5.7 um devices in series on W = 0.3 um. Its subthreshold
* current falls with temperature about as fast as the cells' leakage, unlike a gate-grounded device,
* so VSSA stays within its window from ff_hot to the cold corners
XMC1 VSSA VSSA MID1 VSS sg13_hv_nmos w=0.3u l=5.7u ad=0.114p as=0.114p pd=1.36u ps=1.36u
XMC2 MID1 VSSA MID2 VSS sg13_hv_nmos w=0.3u l=5.7u ad=0.114p as=0.114p pd=1.36u ps=1.36u
XMC3 MID2 VSSA VSS  VSS sg13_hv_nmos w=0.3u l=5.7u ad=0.114p as=0.114p pd=1.36u ps=1.36u
.ends rf_foot
