* ==================================================================================================
* maprf_slice.sp
* Simulation top with one column and the critical row
* ==================================================================================================

* Never listed in signoff: the benches .include it.

.subckt maprf_slice CLK RST_N SLP WE WA0 WA1 WA2 WA3 WD REA RAA0 RAA1 RAA2 RAA3 REB RAB0 RAB1
+ RAB2 RAB3 IBIAS RDA RDB VDDC VDDP VDDB VDDL VSS

* --- standby sequencer and switches ---------------------------------------------------------------
* Always on. The shared periphery sits wholly on its header's rail VDDVP. Every column has its own
* switch pair, VDDVC and VSSPC, on VDDC, so that the leak and power benches scale it with the column.
XSEQ CLK SLP RST_N SLEEP WAKE PEN RSTI_N VDDP VSS rf_sleep
XPSP SLEEP VDDVP VDDP VSS rf_phead
XPSC SLEEP WAKE VDDVC VSSPC VDDC VSS rf_pswitch wfoot=16u whead=12u wdec=20u wdecp=40u
* The other 15 columns' gates on WAKE and SLEEP, as real devices with their channels on one rail:
* array footers (rf_foot, 96 um) and switch footers (16 um) on WAKE; switch headers (12 um) and the
* RD and EN keepers (0.15 um, three a column) on SLEEP. The keepers' gate current is real.
XOAF VSS WAKE VSS VSS sg13_hv_nmos w=96u l=0.45u ng=16 m=15 ad=18.2p as=20.5p pd=102u ps=115u
XOSF VSS WAKE VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2 m=15 ad=4.8p as=4.8p pd=16u ps=16u
XOSH VDDP SLEEP VDDP VDDP sg13_hv_pmos w=12u l=0.4u ng=1 m=15 ad=3.6p as=3.6p pd=12u ps=12u
XOKP VSS SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u m=45 ad=0.042p as=0.042p pd=0.86u ps=0.86u
* WAKE and SLEEP along 16 columns and the row periphery (~150 um each); RSTI_N to the 15 other
* data registers' RESET_B pins and ~70 um
XCWK WAKE   VSS cparasitic c=30f
XCSL SLEEP  VSS cparasitic c=30f
XCRS RSTI_N VSS cparasitic c=50f

* --- register clock -------------------------------------------------------------------------------
* Four kit buf_8 leaves on CLK, each serving at most 8 of the macro's 31 registers (Liberty's
* fanout limit), as the stock flow places them (flow/post_cts.tcl). The timing chain has a buffer
* of its own (F10).
* two leaves for the 16 registers here, with ~70 um of wire
XCKB1 CKR CLK VDDVP VSS sg13g2_buf_8
XCKB2 CKR CLK VDDVP VSS sg13g2_buf_8
XCCK CKR VSS cparasitic c=14f
* two leaves for the 15 other data registers: 15 CLK pins of sg13g2_dfrbpq_1 (2.8 fF, Liberty)
* and 12 fF of wire
XCKB3 CKL CLK VDDVP VSS sg13g2_buf_8
XCKB4 CKL CLK VDDVP VSS sg13g2_buf_8
XCCL CKL VSS cparasitic c=54f
* ~65 um of wire from CLK to the four leaves
XCCW CLK VSS cparasitic c=13f

* --- input registers ------------------------------------------------------------------------------
* 15 control and address registers on VDDP (build/rtl/rf_ctrl.sp, from rtl/rf_ctrl.sv)
XCTL CKR RSTI_N WE WA0 WA1 WA2 WA3 REA RAA0 RAA1 RAA2 RAA3 REB RAB0 RAB1 RAB2 RAB3 WE_Q WA_Q0
+ WA_Q1 WA_Q2 WA_Q3 REA_Q RAA_Q0 RAA_Q1 RAA_Q2 RAA_Q3 REB_Q RAB_Q0 RAB_Q1 RAB_Q2 RAB_Q3 VDDVP VSS
+ rf_ctrl_ctl
* this column's data register, on VDDC
XDAT CKR RSTI_N WD WD_Q VDDVC VSS rf_ctrl_data

* --- timing chain ---------------------------------------------------------------------------------
* on the header's rail alone: its VSSP pin on VSS
XTIM CLK WE_Q REA_Q REB_Q PEN PW PRA PRB SACA SACB VDDVP VSS VSS rf_timing
* pulse lines along 16 rows (~40 um of wire)
XCPW PW   VSS cparasitic c=8f
XCPA PRA  VSS cparasitic c=8f
XCPB PRB  VSS cparasitic c=8f
* SAC lines across 16 columns: 15 more SAC pins of 9.2 fF (tests/cases/pincap_core.sp) and 64 um
* of wire, 151 fF (F4)
XCSA SACA VSS cparasitic c=151f
XCSB SACB VSS cparasitic c=151f

* --- row periphery --------------------------------------------------------------------------------
XROWS WA_Q0 WA_Q1 WA_Q2 WA_Q3 RAA_Q0 RAA_Q1 RAA_Q2 RAA_Q3 RAB_Q0 RAB_Q1 RAB_Q2 RAB_Q3 PW PRA PRB
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWLA0 RWLA1 RWLA2 RWLA3 RWLA4 RWLA5 RWLA6 RWLA7 RWLA8 RWLA9 RWLA10 RWLA11 RWLA12 RWLA13 RWLA14 RWLA15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 VDDVP VDDVP VSS
+ VSS rf_rows

* --- column ---------------------------------------------------------------------------------------
* 0 V sources in the core's and port B's supplies, port B's bitlines and the write bitlines. They
* let the leak bench take its parts from currents (design review R2), because the extracted
* rf_colcore's inner devices cannot be read by name.
VMCORE  VDDC  VDDCORE 0
VMSB    VDDC  VDDSB   0
VMRBLB  RBLB  RBLBC   0
VMRBLBB RBLBB RBLBBC  0
VMWBL   WBL   WBLC    0
VMWBLB  WBLB  WBLBC   0
XCORE WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWLA0 RWLA1 RWLA2 RWLA3 RWLA4 RWLA5 RWLA6 RWLA7 RWLA8 RWLA9 RWLA10 RWLA11 RWLA12 RWLA13 RWLA14
+ RWLA15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13
+ RWLB14 RWLB15 WBLC WBLBC RBLBC RBLBBC SACA VBP RDA SLEEP WAKE VDDCORE VDDVC VSSPC VSS rf_colcore
XSB RBLB RBLBB SACB VBP RDB SLEEP VDDSB VDDVC VSSPC VSS rf_sense
XWD WD_Q WE_Q WBL WBLB SLEEP VDDC VDDVC VSSPC VSS rf_wrdrv
* WEN across 16 columns: 15 more write driver pins of 1.58 fF (tests/cases/pincap_periph.sp) and
* 60 um of wire, 36 fF (F4)
XCWE WE_Q VSS cparasitic c=36f

* --- clamp bias -----------------------------------------------------------------------------------
XBIAS IBIAS VBP SLEEP RSTI_N VDDB VSS rf_bias
* VBP to 64 clamp gates, 60 more than here: real clamps, so that their gate current counts once (on
* VDDB), their channels at VDD as the idle bitlines hold them, and ~100 um of wire (20 fF)
XOCL VDDB VBP VDDB VDDB sg13_lv_pmos w=3u l=0.13u m=60 ad=0.84p as=0.84p pd=6.56u ps=6.56u
XCVB VBP VSS cparasitic c=20f

* --- other 15 columns as wordline loads -----------------------------------------------------------
* rf_cell pins, charge over swing at tt (tests/cases/pincap_core.sp): WWL 0.88 fF, RWLA 0.41 fF.
* Wire is 0.2 fF/um (metal 2 and 3) on a 4 um column pitch and a 2.5 um row pitch, estimates
* older than the drawn column (7.20 um wide, rows of 1.60 um).
* rows 0 to 14: WWL 15 x 0.88 fF + 13 fF = 26 fF, RWLA and RWLB 15 x 0.41 fF + 13 fF = 19 fF
XCLWWL0   WWL0   VSS cparasitic c=26f
XCLWWL1   WWL1   VSS cparasitic c=26f
XCLWWL2   WWL2   VSS cparasitic c=26f
XCLWWL3   WWL3   VSS cparasitic c=26f
XCLWWL4   WWL4   VSS cparasitic c=26f
XCLWWL5   WWL5   VSS cparasitic c=26f
XCLWWL6   WWL6   VSS cparasitic c=26f
XCLWWL7   WWL7   VSS cparasitic c=26f
XCLWWL8   WWL8   VSS cparasitic c=26f
XCLWWL9   WWL9   VSS cparasitic c=26f
XCLWWL10  WWL10  VSS cparasitic c=26f
XCLWWL11  WWL11  VSS cparasitic c=26f
XCLWWL12  WWL12  VSS cparasitic c=26f
XCLWWL13  WWL13  VSS cparasitic c=26f
XCLWWL14  WWL14  VSS cparasitic c=26f
XCLRWLA0  RWLA0  VSS cparasitic c=19f
XCLRWLA1  RWLA1  VSS cparasitic c=19f
XCLRWLA2  RWLA2  VSS cparasitic c=19f
XCLRWLA3  RWLA3  VSS cparasitic c=19f
XCLRWLA4  RWLA4  VSS cparasitic c=19f
XCLRWLA5  RWLA5  VSS cparasitic c=19f
XCLRWLA6  RWLA6  VSS cparasitic c=19f
XCLRWLA7  RWLA7  VSS cparasitic c=19f
XCLRWLA8  RWLA8  VSS cparasitic c=19f
XCLRWLA9  RWLA9  VSS cparasitic c=19f
XCLRWLA10 RWLA10 VSS cparasitic c=19f
XCLRWLA11 RWLA11 VSS cparasitic c=19f
XCLRWLA12 RWLA12 VSS cparasitic c=19f
XCLRWLA13 RWLA13 VSS cparasitic c=19f
XCLRWLA14 RWLA14 VSS cparasitic c=19f
XCLRWLB0  RWLB0  VSS cparasitic c=19f
XCLRWLB1  RWLB1  VSS cparasitic c=19f
XCLRWLB2  RWLB2  VSS cparasitic c=19f
XCLRWLB3  RWLB3  VSS cparasitic c=19f
XCLRWLB4  RWLB4  VSS cparasitic c=19f
XCLRWLB5  RWLB5  VSS cparasitic c=19f
XCLRWLB6  RWLB6  VSS cparasitic c=19f
XCLRWLB7  RWLB7  VSS cparasitic c=19f
XCLRWLB8  RWLB8  VSS cparasitic c=19f
XCLRWLB9  RWLB9  VSS cparasitic c=19f
XCLRWLB10 RWLB10 VSS cparasitic c=19f
XCLRWLB11 RWLB11 VSS cparasitic c=19f
XCLRWLB12 RWLB12 VSS cparasitic c=19f
XCLRWLB13 RWLB13 VSS cparasitic c=19f
XCLRWLB14 RWLB14 VSS cparasitic c=19f
* row 15: the wire, and 15 real cells with idle bitlines on VDDL (not counted in power, as the
* column's own cells stand for them)
XCLWWL15  WWL15  VSS cparasitic c=13f
XCLRWLA15 RWLA15 VSS cparasitic c=13f
XCLRWLB15 RWLB15 VSS cparasitic c=13f
XL0  WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS VSS rf_cell
XL1  WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS VSS rf_cell
XL2  WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS VSS rf_cell
XL3  WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS VSS rf_cell
XL4  WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS VSS rf_cell
XL5  WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS VSS rf_cell
XL6  WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS VSS rf_cell
XL7  WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS VSS rf_cell
XL8  WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS VSS rf_cell
XL9  WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS VSS rf_cell
XL10 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS VSS rf_cell
XL11 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS VSS rf_cell
XL12 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS VSS rf_cell
XL13 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS VSS rf_cell
XL14 WWL15 VDDL VDDL RWLA15 VDDL VDDL RWLB15 VDDL VDDL VDDL VSS VSS rf_cell
.ends maprf_slice
