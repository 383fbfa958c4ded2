* maprf pin capacitance of the core's receivers (F4), schematic
*
* Charge over swing: each pin is driven by a 50 ps ramp from its own source and the charge that the
* source delivers, integrated from just before the ramp to well after it, is divided by the swing.
* - SAC of one rf_sense (0 -> VDD), read bitlines at VDD, VBP at a mid bias: it includes the Miller
*   charge of the phase node S and of the latch's gates as they switch.
* - VBP of one rf_sense (the two clamp gates), a 0.3 V step at the operating point (VDD - 0.9 V to
*   VDD - 0.6 V), bitlines at VDD (clamps in triode).
* - RWLA of one rf_cell (the two port-A read pass gates, 0 -> VDD), read bitlines at VDD, cell
*   holding 1 (written through its write pass devices first).
* - WWL of one rf_cell (its two write pass gates, 0 -> VDD) with the write bitlines driving the
*   value the cell holds (a rewrite of the same data).
* Prints sac_pin_ff, vbp_pin_ff, rwl_pin_ff, wwl_pin_ff. A pin that took no charge prints 0 and the
* slice would be under-loaded: the receivers here are gates, so each figure must come out positive.

* vdd comes from the corner (signoff supplies it)
VDD vdd 0 PWL(0 0 0.3n {vdd})

* --- rf_sense: SAC and VBP --------------------------------------------------------------------------
VRB  rbl  0 PWL(0 0 0.3n {vdd})
VRBB rblb 0 PWL(0 0 0.3n {vdd})
VSAC sac 0 PWL(0 0 2n 0 2.05n {vdd})
VVBP vbp 0 PWL(0 0 0.3n {vdd-0.9} 4n {vdd-0.9} 4.05n {vdd-0.6})
XSA rbl rblb sac vbp rd vdd 0 rf_sense
XCRD rd 0 cparasitic c=30f

* --- rf_cell: RWLA and WWL -----------------------------------------------------------------------------
* write 1 between 0.6 and 1.4 ns through WWL, then hold WBL = 1, WBLB = 0 (the same data)
VWBL  wbl  0 PWL(0 0 0.3n {vdd})
VWBLB wblb 0 0
VWWL  wwl  0 PWL(0 0 0.6n 0 0.65n {vdd} 1.4n {vdd} 1.45n 0 8n 0 8.05n {vdd})
VRWL  rwla 0 PWL(0 0 6n 0 6.05n {vdd})
VRA  rbla  0 PWL(0 0 0.3n {vdd})
VRAB rblab 0 PWL(0 0 0.3n {vdd})
VRBP rblp  0 PWL(0 0 0.3n {vdd})
VRBPB rblpb 0 PWL(0 0 0.3n {vdd})
* rf_cell: WWL WBL WBLB RWLA RBLA RBLAB RWLB RBLB RBLBB VDD VSS
XC wwl wbl wblb rwla rbla rblab 0 rblp rblpb vdd 0 rf_cell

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
