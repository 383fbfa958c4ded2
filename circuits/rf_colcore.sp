* ==================================================================================================
* rf_colcore.sp
* Drawn core, one column and its sense path
* ==================================================================================================

.subckt rf_colcore WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 
+ RWLA0 RWLA1 RWLA2 RWLA3 RWLA4 RWLA5 RWLA6 RWLA7 RWLA8 RWLA9 RWLA10 RWLA11 RWLA12 RWLA13 RWLA14 RWLA15 
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WBL WBLB RBLB RBLBB SACA VBP RDA SLEEP WAKE VDD VDDV VSSP VSS

* No wire loads here: the benches simulate this block as extracted from its layout
* (layout/rf_colcore.py), which gives the bitline and wordline wiring.

* --- cells, row 0 nearest the sense path ----------------------------------------------------------
XR0  WWL0  WBL WBLB RWLA0  RBLA RBLAB RWLB0  RBLB RBLBB VDD VSSA VSS rf_cell
XR1  WWL1  WBL WBLB RWLA1  RBLA RBLAB RWLB1  RBLB RBLBB VDD VSSA VSS rf_cell
XR2  WWL2  WBL WBLB RWLA2  RBLA RBLAB RWLB2  RBLB RBLBB VDD VSSA VSS rf_cell
XR3  WWL3  WBL WBLB RWLA3  RBLA RBLAB RWLB3  RBLB RBLBB VDD VSSA VSS rf_cell
XR4  WWL4  WBL WBLB RWLA4  RBLA RBLAB RWLB4  RBLB RBLBB VDD VSSA VSS rf_cell
XR5  WWL5  WBL WBLB RWLA5  RBLA RBLAB RWLB5  RBLB RBLBB VDD VSSA VSS rf_cell
XR6  WWL6  WBL WBLB RWLA6  RBLA RBLAB RWLB6  RBLB RBLBB VDD VSSA VSS rf_cell
XR7  WWL7  WBL WBLB RWLA7  RBLA RBLAB RWLB7  RBLB RBLBB VDD VSSA VSS rf_cell
XR8  WWL8  WBL WBLB RWLA8  RBLA RBLAB RWLB8  RBLB RBLBB VDD VSSA VSS rf_cell
XR9  WWL9  WBL WBLB RWLA9  RBLA RBLAB RWLB9  RBLB RBLBB VDD VSSA VSS rf_cell
XR10 WWL10 WBL WBLB RWLA10 RBLA RBLAB RWLB10 RBLB RBLBB VDD VSSA VSS rf_cell
XR11 WWL11 WBL WBLB RWLA11 RBLA RBLAB RWLB11 RBLB RBLBB VDD VSSA VSS rf_cell
XR12 WWL12 WBL WBLB RWLA12 RBLA RBLAB RWLB12 RBLB RBLBB VDD VSSA VSS rf_cell
XR13 WWL13 WBL WBLB RWLA13 RBLA RBLAB RWLB13 RBLB RBLBB VDD VSSA VSS rf_cell
XR14 WWL14 WBL WBLB RWLA14 RBLA RBLAB RWLB14 RBLB RBLBB VDD VSSA VSS rf_cell
XR15 WWL15 WBL WBLB RWLA15 RBLA RBLAB RWLB15 RBLB RBLBB VDD VSSA VSS rf_cell

* --- footer and VSSA clamp ------------------------------------------------------------------------
XFT VSSA WAKE VSS rf_foot

* --- port A's sense path --------------------------------------------------------------------------
XSA RBLA RBLAB SACA VBP RDA SLEEP VDD VDDV VSSP VSS rf_sense
.ends rf_colcore
