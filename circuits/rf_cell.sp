* ==================================================================================================
* rf_cell.sp
* Ten-transistor register-file cell
* ==================================================================================================

* --- half cell ------------------------------------------------------------------------------------
.subckt rf_half IN OUT WWL WBL RWLA RBLA RWLB RBLB VDD VSSA VSS
* pull-up: 0.5 um long for its off current in standby, and 0.3 um wide for the read SNM with both
* ports on (0.15 um gave 100 mV at ff_hot); one write pass device still overpowers it at sf_cold
XMP  OUT IN   VDD  VDD sg13_lv_pmos w=0.3u  l=0.5u  ad=0.09p  as=0.09p  pd=1.2u  ps=1.2u
* pull-down: 5x each read pass device, as both read ports pull on it at once (2.5x the pair).
* Source on the array's raised rail VSSA, bulk on VSS, so that standby also back-biases it
XMN  OUT IN   VSSA VSS sg13_lv_nmos w=0.75u l=0.13u ad=0.21p  as=0.21p  pd=2.06u ps=2.06u
* write pass: 2x a read pass device, flips the cell from a 1.08 V driver within ~0.5 ns at
* sf_cold; WWL is low in the read half of the cycle, so it costs no read margin
XMW  OUT WWL  WBL  VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.084p as=0.084p pd=1.16u ps=1.16u
* read pass, port A: minimum width, sets the cell current (~25-40 uA) and the read disturb
XMRA OUT RWLA RBLA VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u
* read pass, port B: as port A, since both ports may read the same cell at once
XMRB OUT RWLB RBLB VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u
.ends rf_half

* --- cell -----------------------------------------------------------------------------------------
* Q is the output of X0, QB that of X1
.subckt rf_cell WWL WBL WBLB RWLA RBLA RBLAB RWLB RBLB RBLBB VDD VSSA VSS
X0 QB Q  WWL WBL  RWLA RBLA  RWLB RBLB  VDD VSSA VSS rf_half
X1 Q  QB WWL WBLB RWLA RBLAB RWLB RBLBB VDD VSSA VSS rf_half
.ends rf_cell
