* ==================================================================================================
* rf_foot.sp
* Column footer and VSSA clamp
* ==================================================================================================

.subckt rf_foot VSSA WAKE VSS
XMF VSSA WAKE VSS VSS sg13_hv_nmos w=96u l=0.45u ad=9.12p as=10.4p pd=110u ps=125u
XMC VSSA VSSA VSS VSS sg13_hv_nmos w=0.3u l=12u ad=0.114p as=0.114p pd=1.36u ps=1.36u
.ends rf_foot
