* ==================================================================================================
* rf_rows.sp
* Row decoders and wordline drivers of three ports
* ==================================================================================================

.subckt rf_rows WA0 WA1 WA2 WA3 RAA0 RAA1 RAA2 RAA3 RAB0 RAB1 RAB2 RAB3 PW PRA PRB
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWLA0 RWLA1 RWLA2 RWLA3 RWLA4 RWLA5 RWLA6 RWLA7 RWLA8 RWLA9 RWLA10 RWLA11 RWLA12 RWLA13 RWLA14 RWLA15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 VDD VDDV VSSP VSS

* --- decoders -------------------------------------------------------------------------------------
* Rows are in address order, so each select line stays within its row: the SEL pin (~2 fF) and
* a short wire, no estimated load beyond the pin
XDW WA0 WA1 WA2 WA3 SELW0 SELW1 SELW2 SELW3 SELW4 SELW5 SELW6 SELW7 SELW8 SELW9 SELW10
+ SELW11 SELW12 SELW13 SELW14 SELW15 VDD VSSP VSS rf_dec
XDA RAA0 RAA1 RAA2 RAA3 SELA0 SELA1 SELA2 SELA3 SELA4 SELA5 SELA6 SELA7 SELA8 SELA9 SELA10
+ SELA11 SELA12 SELA13 SELA14 SELA15 VDD VSSP VSS rf_dec
XDB RAB0 RAB1 RAB2 RAB3 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10
+ SELB11 SELB12 SELB13 SELB14 SELB15 VDD VSSP VSS rf_dec

* --- wordline drivers -----------------------------------------------------------------------------
* write port on PW
XDW0  PW  SELW0  WWL0   VDD VDDV VSSP VSS rf_wldrv
XDW1  PW  SELW1  WWL1   VDD VDDV VSSP VSS rf_wldrv
XDW2  PW  SELW2  WWL2   VDD VDDV VSSP VSS rf_wldrv
XDW3  PW  SELW3  WWL3   VDD VDDV VSSP VSS rf_wldrv
XDW4  PW  SELW4  WWL4   VDD VDDV VSSP VSS rf_wldrv
XDW5  PW  SELW5  WWL5   VDD VDDV VSSP VSS rf_wldrv
XDW6  PW  SELW6  WWL6   VDD VDDV VSSP VSS rf_wldrv
XDW7  PW  SELW7  WWL7   VDD VDDV VSSP VSS rf_wldrv
XDW8  PW  SELW8  WWL8   VDD VDDV VSSP VSS rf_wldrv
XDW9  PW  SELW9  WWL9   VDD VDDV VSSP VSS rf_wldrv
XDW10 PW  SELW10 WWL10  VDD VDDV VSSP VSS rf_wldrv
XDW11 PW  SELW11 WWL11  VDD VDDV VSSP VSS rf_wldrv
XDW12 PW  SELW12 WWL12  VDD VDDV VSSP VSS rf_wldrv
XDW13 PW  SELW13 WWL13  VDD VDDV VSSP VSS rf_wldrv
XDW14 PW  SELW14 WWL14  VDD VDDV VSSP VSS rf_wldrv
XDW15 PW  SELW15 WWL15  VDD VDDV VSSP VSS rf_wldrv
* port A on PRA
XDA0  PRA SELA0  RWLA0  VDD VDDV VSSP VSS rf_wldrv
XDA1  PRA SELA1  RWLA1  VDD VDDV VSSP VSS rf_wldrv
XDA2  PRA SELA2  RWLA2  VDD VDDV VSSP VSS rf_wldrv
XDA3  PRA SELA3  RWLA3  VDD VDDV VSSP VSS rf_wldrv
XDA4  PRA SELA4  RWLA4  VDD VDDV VSSP VSS rf_wldrv
XDA5  PRA SELA5  RWLA5  VDD VDDV VSSP VSS rf_wldrv
XDA6  PRA SELA6  RWLA6  VDD VDDV VSSP VSS rf_wldrv
XDA7  PRA SELA7  RWLA7  VDD VDDV VSSP VSS rf_wldrv
XDA8  PRA SELA8  RWLA8  VDD VDDV VSSP VSS rf_wldrv
XDA9  PRA SELA9  RWLA9  VDD VDDV VSSP VSS rf_wldrv
XDA10 PRA SELA10 RWLA10 VDD VDDV VSSP VSS rf_wldrv
XDA11 PRA SELA11 RWLA11 VDD VDDV VSSP VSS rf_wldrv
XDA12 PRA SELA12 RWLA12 VDD VDDV VSSP VSS rf_wldrv
XDA13 PRA SELA13 RWLA13 VDD VDDV VSSP VSS rf_wldrv
XDA14 PRA SELA14 RWLA14 VDD VDDV VSSP VSS rf_wldrv
XDA15 PRA SELA15 RWLA15 VDD VDDV VSSP VSS rf_wldrv
* port B on PRB
XDB0  PRB SELB0  RWLB0  VDD VDDV VSSP VSS rf_wldrv
XDB1  PRB SELB1  RWLB1  VDD VDDV VSSP VSS rf_wldrv
XDB2  PRB SELB2  RWLB2  VDD VDDV VSSP VSS rf_wldrv
XDB3  PRB SELB3  RWLB3  VDD VDDV VSSP VSS rf_wldrv
XDB4  PRB SELB4  RWLB4  VDD VDDV VSSP VSS rf_wldrv
XDB5  PRB SELB5  RWLB5  VDD VDDV VSSP VSS rf_wldrv
XDB6  PRB SELB6  RWLB6  VDD VDDV VSSP VSS rf_wldrv
XDB7  PRB SELB7  RWLB7  VDD VDDV VSSP VSS rf_wldrv
XDB8  PRB SELB8  RWLB8  VDD VDDV VSSP VSS rf_wldrv
XDB9  PRB SELB9  RWLB9  VDD VDDV VSSP VSS rf_wldrv
XDB10 PRB SELB10 RWLB10 VDD VDDV VSSP VSS rf_wldrv
XDB11 PRB SELB11 RWLB11 VDD VDDV VSSP VSS rf_wldrv
XDB12 PRB SELB12 RWLB12 VDD VDDV VSSP VSS rf_wldrv
XDB13 PRB SELB13 RWLB13 VDD VDDV VSSP VSS rf_wldrv
XDB14 PRB SELB14 RWLB14 VDD VDDV VSSP VSS rf_wldrv
XDB15 PRB SELB15 RWLB15 VDD VDDV VSSP VSS rf_wldrv

.ends rf_rows
