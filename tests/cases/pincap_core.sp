* maprf pincap_core: pin capacitance of the core's receivers (schematic)
* ==================================================================================================
* pincap_core.sp
* Pin capacitance of the core's receivers
* ==================================================================================================

* Each pin is driven by a 50 ps ramp from a source of its own; the charge that source delivers, from
* just before the ramp to well after it, over the swing is the pin's capacitance (F4).

* supply from the corner
VDD vdd 0 PWL(0 0 0.3n {vdd})

* --- rf_sense: SAC and VBP ------------------------------------------------------------------------
* SAC 0 to VDD at 2 ns with the read bitlines at VDD and VBP at a mid bias; the figure includes the
* Miller charge of the phase node S and of the latch's gates as they switch.
* VBP (the two clamp gates) steps 0.3 V at 4 ns, from VDD - 0.9 V to VDD - 0.6 V, with the clamps
* in triode.
VRB  rbl  0 PWL(0 0 0.3n {vdd})
VRBB rblb 0 PWL(0 0 0.3n {vdd})
VSAC sac  0 PWL(0 0 2n 0 2.05n {vdd})
VVBP vbp  0 PWL(0 0 0.3n {vdd-0.9} 4n {vdd-0.9} 4.05n {vdd-0.6})
* awake on ideal rails: SLEEP low, VDDV on vdd, VSSP on 0
XSA rbl rblb sac vbp rd 0 vdd vdd 0 0 rf_sense
XCRD rd 0 cparasitic c=30f

* --- rf_cell: RWLA and WWL ------------------------------------------------------------------------
* The cell is written to 1 between 0.6 and 1.4 ns, then WBL = 1 and WBLB = 0 hold that value.
* RWLA (the two port A read pass gates) rises at 6 ns with the read bitlines at VDD; WWL (the two
* write pass gates) at 8 ns, a rewrite of the same data.
VWBL  wbl   0 PWL(0 0 0.3n {vdd})
VWBLB wblb  0 0
VWWL  wwl   0 PWL(0 0 0.6n 0 0.65n {vdd} 1.4n {vdd} 1.45n 0 8n 0 8.05n {vdd})
VRWL  rwla  0 PWL(0 0 6n 0 6.05n {vdd})
VRA   rbla  0 PWL(0 0 0.3n {vdd})
VRAB  rblab 0 PWL(0 0 0.3n {vdd})
VRBP  rblp  0 PWL(0 0 0.3n {vdd})
VRBPB rblpb 0 PWL(0 0 0.3n {vdd})
* rf_cell: WWL WBL WBLB RWLA RBLA RBLAB RWLB RBLB RBLBB VDD VSSA VSS (VSSA at VSS, awake)
XC wwl wbl wblb rwla rbla rblab 0 rblp rblpb vdd 0 0 rf_cell

* --- charge over swing ----------------------------------------------------------------------------
* The receivers are gates, so every figure must come out positive. A pin that took no charge
* prints 0, and the slice would then be under-loaded.
.tran 1p 9n
.meas tran qsac integ i(VSAC) from=1.95n to=3n
.meas tran qvbp integ i(VVBP) from=3.95n to=5n
.meas tran qrwl integ i(VRWL) from=5.95n to=7n
.meas tran qwwl integ i(VWWL) from=7.95n to=9n
.meas tran sac_pin_ff param='-qsac/vdd*1e15'
.meas tran vbp_pin_ff param='-qvbp/0.3*1e15'
.meas tran rwl_pin_ff param='-qrwl/vdd*1e15'
.meas tran wwl_pin_ff param='-qwwl/vdd*1e15'
.end
