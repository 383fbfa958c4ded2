* ==================================================================================================
* colrows.inc
* Loads and idle rows of the column benches
* ==================================================================================================

* --- loads of the other 15 columns ----------------------------------------------------------------
* pin capacitances at tt (tests/cases/pincap_core.sp, pincap_periph.sp), wire at 0.2 fF/um
* read wordline: 15 RWL pins and 65 um
.param cwlr='15*0.41f + 13f'
* write wordline: 15 WWL pins and 65 um
.param cwlw='15*0.88f + 13f'
* SAC: 15 rf_sense pins and 64 um
.param csac='15*9.2f + 13f'
* VBP: 30 more rf_sense pins (60 clamp gates) and 100 um
.param cvbp='30*9.7f + 20f'
* WEN: 15 more rf_wrdrv pins and 60 um
.param cwen='15*1.58f + 12f'

* --- rows 0 to 14 ---------------------------------------------------------------------------------
* wordlines held low by kit inverters, with their loads
.subckt colrows WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 RWLA0
+ RWLA1 RWLA2 RWLA3 RWLA4 RWLA5 RWLA6 RWLA7 RWLA8 RWLA9 RWLA10 RWLA11 RWLA12 RWLA13 RWLA14
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13
+ RWLB14 VDD VSS
XLW0 WWL0 VDD VDD VSS sg13g2_inv_2
XLW1 WWL1 VDD VDD VSS sg13g2_inv_2
XLW2 WWL2 VDD VDD VSS sg13g2_inv_2
XLW3 WWL3 VDD VDD VSS sg13g2_inv_2
XLW4 WWL4 VDD VDD VSS sg13g2_inv_2
XLW5 WWL5 VDD VDD VSS sg13g2_inv_2
XLW6 WWL6 VDD VDD VSS sg13g2_inv_2
XLW7 WWL7 VDD VDD VSS sg13g2_inv_2
XLW8 WWL8 VDD VDD VSS sg13g2_inv_2
XLW9 WWL9 VDD VDD VSS sg13g2_inv_2
XLW10 WWL10 VDD VDD VSS sg13g2_inv_2
XLW11 WWL11 VDD VDD VSS sg13g2_inv_2
XLW12 WWL12 VDD VDD VSS sg13g2_inv_2
XLW13 WWL13 VDD VDD VSS sg13g2_inv_2
XLW14 WWL14 VDD VDD VSS sg13g2_inv_2
XLA0 RWLA0 VDD VDD VSS sg13g2_inv_2
XLA1 RWLA1 VDD VDD VSS sg13g2_inv_2
XLA2 RWLA2 VDD VDD VSS sg13g2_inv_2
XLA3 RWLA3 VDD VDD VSS sg13g2_inv_2
XLA4 RWLA4 VDD VDD VSS sg13g2_inv_2
XLA5 RWLA5 VDD VDD VSS sg13g2_inv_2
XLA6 RWLA6 VDD VDD VSS sg13g2_inv_2
XLA7 RWLA7 VDD VDD VSS sg13g2_inv_2
XLA8 RWLA8 VDD VDD VSS sg13g2_inv_2
XLA9 RWLA9 VDD VDD VSS sg13g2_inv_2
XLA10 RWLA10 VDD VDD VSS sg13g2_inv_2
XLA11 RWLA11 VDD VDD VSS sg13g2_inv_2
XLA12 RWLA12 VDD VDD VSS sg13g2_inv_2
XLA13 RWLA13 VDD VDD VSS sg13g2_inv_2
XLA14 RWLA14 VDD VDD VSS sg13g2_inv_2
XLB0 RWLB0 VDD VDD VSS sg13g2_inv_2
XLB1 RWLB1 VDD VDD VSS sg13g2_inv_2
XLB2 RWLB2 VDD VDD VSS sg13g2_inv_2
XLB3 RWLB3 VDD VDD VSS sg13g2_inv_2
XLB4 RWLB4 VDD VDD VSS sg13g2_inv_2
XLB5 RWLB5 VDD VDD VSS sg13g2_inv_2
XLB6 RWLB6 VDD VDD VSS sg13g2_inv_2
XLB7 RWLB7 VDD VDD VSS sg13g2_inv_2
XLB8 RWLB8 VDD VDD VSS sg13g2_inv_2
XLB9 RWLB9 VDD VDD VSS sg13g2_inv_2
XLB10 RWLB10 VDD VDD VSS sg13g2_inv_2
XLB11 RWLB11 VDD VDD VSS sg13g2_inv_2
XLB12 RWLB12 VDD VDD VSS sg13g2_inv_2
XLB13 RWLB13 VDD VDD VSS sg13g2_inv_2
XLB14 RWLB14 VDD VDD VSS sg13g2_inv_2
XCW0 WWL0 VSS cparasitic c={cwlw}
XCW1 WWL1 VSS cparasitic c={cwlw}
XCW2 WWL2 VSS cparasitic c={cwlw}
XCW3 WWL3 VSS cparasitic c={cwlw}
XCW4 WWL4 VSS cparasitic c={cwlw}
XCW5 WWL5 VSS cparasitic c={cwlw}
XCW6 WWL6 VSS cparasitic c={cwlw}
XCW7 WWL7 VSS cparasitic c={cwlw}
XCW8 WWL8 VSS cparasitic c={cwlw}
XCW9 WWL9 VSS cparasitic c={cwlw}
XCW10 WWL10 VSS cparasitic c={cwlw}
XCW11 WWL11 VSS cparasitic c={cwlw}
XCW12 WWL12 VSS cparasitic c={cwlw}
XCW13 WWL13 VSS cparasitic c={cwlw}
XCW14 WWL14 VSS cparasitic c={cwlw}
XCA0 RWLA0 VSS cparasitic c={cwlr}
XCA1 RWLA1 VSS cparasitic c={cwlr}
XCA2 RWLA2 VSS cparasitic c={cwlr}
XCA3 RWLA3 VSS cparasitic c={cwlr}
XCA4 RWLA4 VSS cparasitic c={cwlr}
XCA5 RWLA5 VSS cparasitic c={cwlr}
XCA6 RWLA6 VSS cparasitic c={cwlr}
XCA7 RWLA7 VSS cparasitic c={cwlr}
XCA8 RWLA8 VSS cparasitic c={cwlr}
XCA9 RWLA9 VSS cparasitic c={cwlr}
XCA10 RWLA10 VSS cparasitic c={cwlr}
XCA11 RWLA11 VSS cparasitic c={cwlr}
XCA12 RWLA12 VSS cparasitic c={cwlr}
XCA13 RWLA13 VSS cparasitic c={cwlr}
XCA14 RWLA14 VSS cparasitic c={cwlr}
XCB0 RWLB0 VSS cparasitic c={cwlr}
XCB1 RWLB1 VSS cparasitic c={cwlr}
XCB2 RWLB2 VSS cparasitic c={cwlr}
XCB3 RWLB3 VSS cparasitic c={cwlr}
XCB4 RWLB4 VSS cparasitic c={cwlr}
XCB5 RWLB5 VSS cparasitic c={cwlr}
XCB6 RWLB6 VSS cparasitic c={cwlr}
XCB7 RWLB7 VSS cparasitic c={cwlr}
XCB8 RWLB8 VSS cparasitic c={cwlr}
XCB9 RWLB9 VSS cparasitic c={cwlr}
XCB10 RWLB10 VSS cparasitic c={cwlr}
XCB11 RWLB11 VSS cparasitic c={cwlr}
XCB12 RWLB12 VSS cparasitic c={cwlr}
XCB13 RWLB13 VSS cparasitic c={cwlr}
XCB14 RWLB14 VSS cparasitic c={cwlr}
.ends colrows
