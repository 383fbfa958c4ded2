* maprf_slice: the simulation top of maprf (never listed in signoff: benches .include it).
*
* One full column (the last, column 15, farthest from the wordline drivers) and the critical
* row (row 15, farthest from the sense amplifiers), with everything that acts on them: the 16
* registers of that column (rf_ctrl_ctl and one bit of rf_ctrl_data, synthesised to kit cells),
* the register clock buffer, rf_timing, rf_rows (three rf_dec, 48 rf_wldrv), the core rf_colcore (16 cells
* and port A's rf_sense), port B's rf_sense, the column's rf_wrdrv and rf_bias.
* The other 15 columns are loads: on row 15 as 15 real rf_cell with idle bitlines (VDDL), on the
* other rows as kit cparasitic gate and wire loads; the shared nets carry 15 times the pin
* capacitance of one column's receivers (F4), measured by the decks named below.
*
* Supplies: VDDC feeds what repeats for each column (core, port B's sense path, write driver, the
* data register), VDDP the shared parts (registers' clock buffer, control and address registers,
* timing chain, decoders, wordline drivers and so the wordlines of all 16 columns), VDDB rf_bias,
* VDDL the 15 load cells of row 15 (not counted in power: the column's own cells stand for them).
*
* Pin capacitances used for the loads of the 15 other columns (charge over swing, tt):
*   rf_sense SAC 9.2 fF, rf_sense VBP 9.7 fF (two clamp gates), rf_cell RWLA 0.41 fF,
*   rf_cell WWL 0.88 fF (tests/cases/pincap_core.sp); rf_wrdrv WEN 1.58 fF
*   (tests/cases/pincap_periph.sp); sg13g2_dfrbpq_1 CLK 2.8 fF (the flow's Liberty; its
*   15 other data registers and their wire on two of the four clock leaves: 54 fF).
* Wire: 0.2 fF/um (metal 2/3 estimate); column pitch about 4 um, row pitch about 2.5 um.

.subckt maprf_slice CLK RST_N WE WA0 WA1 WA2 WA3 WD REA RAA0 RAA1 RAA2 RAA3 REB RAB0 RAB1 RAB2
+ RAB3 IBIAS RDA RDB VDDC VDDP VDDB VDDL VSS

* --- input registers --------------------------------------------------------------------------
* the registers' own clock (F10: the timing chain has another buffer): one level of four kit buf_8
* leaves, inputs on CLK, each serving at most 8 of the macro's 31 registers (Liberty's fanout
* limit of 8), as the stock flow places them (flow/post_cts.tcl). Two leaves clock the 16
* registers here (with ~70 um of wire, 14 fF); the other two clock the 15 other data registers,
* a load of 15 CLK pins of sg13g2_dfrbpq_1 (2.8 fF) and 12 fF of wire; CLK carries ~65 um of wire
* to the four leaves. One buf_8 for all 31 (the first cut) was a fanout the flow may not build.
XCKB1 CKR CLK VDDP VSS sg13g2_buf_8
XCKB2 CKR CLK VDDP VSS sg13g2_buf_8
XCCK CKR VSS cparasitic c=14f
XCKB3 CKL CLK VDDP VSS sg13g2_buf_8
XCKB4 CKL CLK VDDP VSS sg13g2_buf_8
XCCL CKL VSS cparasitic c=54f
XCCW CLK VSS cparasitic c=13f
* rf_ctrl_ctl (generated from rtl/rf_ctrl.sv into build/rtl/rf_ctrl.sp): 15 registers on VDDP
XCTL CKR RST_N WE WA0 WA1 WA2 WA3 REA RAA0 RAA1 RAA2 RAA3 REB RAB0 RAB1 RAB2 RAB3 WE_Q WA_Q0
+ WA_Q1 WA_Q2 WA_Q3 REA_Q RAA_Q0 RAA_Q1 RAA_Q2 RAA_Q3 REB_Q RAB_Q0 RAB_Q1 RAB_Q2 RAB_Q3 VDDP VSS
+ rf_ctrl_ctl
* rf_ctrl_data with one bit: this column's data register, on VDDC
XDAT CKR RST_N WD WD_Q VDDC VSS rf_ctrl_data

* --- timing chain ------------------------------------------------------------------------------
XTIM CLK WE_Q REA_Q REB_Q PW PRA PRB SACA SACB VDDP VSS rf_timing
* pulse lines along 16 rows (~40 um) and SAC lines across 16 columns (~64 um) with 15 more
* rf_sense SAC pins (F4)
XCPW PW VSS cparasitic c=8f
XCPA PRA VSS cparasitic c=8f
XCPB PRB VSS cparasitic c=8f
* SACA, SACB: 15 x 9.2 fF + 64 um x 0.2 fF/um = 151 fF
XCSA SACA VSS cparasitic c=151f
XCSB SACB VSS cparasitic c=151f

* --- the row periphery: three decoders and 48 wordline drivers (circuits/rf_rows.sp) -------------
XROWS WA_Q0 WA_Q1 WA_Q2 WA_Q3 RAA_Q0 RAA_Q1 RAA_Q2 RAA_Q3 RAB_Q0 RAB_Q1 RAB_Q2 RAB_Q3 PW PRA PRB
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWLA0 RWLA1 RWLA2 RWLA3 RWLA4 RWLA5 RWLA6 RWLA7 RWLA8 RWLA9 RWLA10 RWLA11 RWLA12 RWLA13 RWLA14 RWLA15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 VDDP VSS rf_rows

* --- the column ---------------------------------------------------------------------------------
* 0 V sources in series (no circuit: they let the leak bench take its parts from currents, design
* review R2, since the extracted rf_colcore's inner devices can't be read by name): VMCORE the
* core's supply, VMSB port B's rf_sense's supply, VMRBLB and VMRBLBB port B's bitlines from its
* rf_sense into the core, VMWBL and VMWBLB the write bitlines from rf_wrdrv into the core
VMCORE VDDC VDDCORE 0
VMSB VDDC VDDSB 0
VMRBLB RBLB RBLBC 0
VMRBLBB RBLBB RBLBBC 0
VMWBL WBL WBLC 0
VMWBLB WBLB WBLBC 0
XCORE WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWLA0 RWLA1 RWLA2 RWLA3 RWLA4 RWLA5 RWLA6 RWLA7 RWLA8 RWLA9 RWLA10 RWLA11 RWLA12 RWLA13 RWLA14
+ RWLA15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13
+ RWLB14 RWLB15 WBLC WBLBC RBLBC RBLBBC SACA VBP RDA VDDCORE VSS rf_colcore
XSB RBLB RBLBB SACB VBP RDB VDDSB VSS rf_sense
XWD WD_Q WE_Q WBL WBLB VDDC VSS rf_wrdrv
* WEN (the registered WE) runs across 16 columns with 15 more write-driver inputs (F4)
* 15 x 1.58 fF + 60 um of wire = 36 fF
XCWE WE_Q VSS cparasitic c=36f

* --- clamp bias ---------------------------------------------------------------------------------
XBIAS IBIAS VBP VDDB VSS rf_bias
* VBP runs to 64 clamp gates: 60 more than the two rf_sense here (F4), plus ~100 um of wire
* 30 rf_sense x 9.7 fF + 100 um x 0.2 fF/um = 311 fF
XCVB VBP VSS cparasitic c=311f

* --- the other 15 columns as wordline loads -----------------------------------------------------
* rows 0 to 14: each wordline carries 15 more cells' pass gates (pin capacitance times 15)
* and ~65 um of wire across 16 columns: WWL 15 x 0.88 fF + 13 fF = 26 fF, RWLA/RWLB
* 15 x 0.41 fF + 13 fF = 19 fF
XCLWWL0 WWL0 VSS cparasitic c=26f
XCLWWL1 WWL1 VSS cparasitic c=26f
XCLWWL2 WWL2 VSS cparasitic c=26f
XCLWWL3 WWL3 VSS cparasitic c=26f
XCLWWL4 WWL4 VSS cparasitic c=26f
XCLWWL5 WWL5 VSS cparasitic c=26f
XCLWWL6 WWL6 VSS cparasitic c=26f
XCLWWL7 WWL7 VSS cparasitic c=26f
XCLWWL8 WWL8 VSS cparasitic c=26f
XCLWWL9 WWL9 VSS cparasitic c=26f
XCLWWL10 WWL10 VSS cparasitic c=26f
XCLWWL11 WWL11 VSS cparasitic c=26f
XCLWWL12 WWL12 VSS cparasitic c=26f
XCLWWL13 WWL13 VSS cparasitic c=26f
XCLWWL14 WWL14 VSS cparasitic c=26f
XCLRWLA0 RWLA0 VSS cparasitic c=19f
XCLRWLA1 RWLA1 VSS cparasitic c=19f
XCLRWLA2 RWLA2 VSS cparasitic c=19f
XCLRWLA3 RWLA3 VSS cparasitic c=19f
XCLRWLA4 RWLA4 VSS cparasitic c=19f
XCLRWLA5 RWLA5 VSS cparasitic c=19f
XCLRWLA6 RWLA6 VSS cparasitic c=19f
XCLRWLA7 RWLA7 VSS cparasitic c=19f
XCLRWLA8 RWLA8 VSS cparasitic c=19f
XCLRWLA9 RWLA9 VSS cparasitic c=19f
XCLRWLA10 RWLA10 VSS cparasitic c=19f
XCLRWLA11 RWLA11 VSS cparasitic c=19f
XCLRWLA12 RWLA12 VSS cparasitic c=19f
XCLRWLA13 RWLA13 VSS cparasitic c=19f
XCLRWLA14 RWLA14 VSS cparasitic c=19f
XCLRWLB0 RWLB0 VSS cparasitic c=19f
XCLRWLB1 RWLB1 VSS cparasitic c=19f
XCLRWLB2 RWLB2 VSS cparasitic c=19f
XCLRWLB3 RWLB3 VSS cparasitic c=19f
XCLRWLB4 RWLB4 VSS cparasitic c=19f
XCLRWLB5 RWLB5 VSS cparasitic c=19f
XCLRWLB6 RWLB6 VSS cparasitic c=19f
XCLRWLB7 RWLB7 VSS cparasitic c=19f
XCLRWLB8 RWLB8 VSS cparasitic c=19f
XCLRWLB9 RWLB9 VSS cparasitic c=19f
XCLRWLB10 RWLB10 VSS cparasitic c=19f
XCLRWLB11 RWLB11 VSS cparasitic c=19f
XCLRWLB12 RWLB12 VSS cparasitic c=19f
XCLRWLB13 RWLB13 VSS cparasitic c=19f
XCLRWLB14 RWLB14 VSS cparasitic c=19f
* row 15: the 15 other columns as real cells with idle bitlines on VDDL, plus the wire
XCLWWL15 WWL15 VSS cparasitic c=13f
XCLRWLA15 RWLA15 VSS cparasitic c=13f
XCLRWLB15 RWLB15 VSS cparasitic c=13f
XL0 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS rf_cell
XL1 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS rf_cell
XL2 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS rf_cell
XL3 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS rf_cell
XL4 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS rf_cell
XL5 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS rf_cell
XL6 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS rf_cell
XL7 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS rf_cell
XL8 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS rf_cell
XL9 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS rf_cell
XL10 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS rf_cell
XL11 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS rf_cell
XL12 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS rf_cell
XL13 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS rf_cell
XL14 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS rf_cell
.ends maprf_slice
