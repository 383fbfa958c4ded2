* maprf periphleak: the periphery in standby behind its switches, leakage and held levels
* ==================================================================================================
* periphleak.sp
* Periphery standby leakage and held levels
* ==================================================================================================

* The shared periphery (rf_rows, rf_timing, a clock leaf and 15 control registers) sits wholly on
* the header rail of rf_phead, their VSSP pins on VSS, as in the macro; one column's periphery
* (rf_wrdrv, the two rf_sense, the data register) behind a column rf_pswitch. Each block takes VDD and VDDV through zero-volt sources of its own, so its
* leakage is the sum of the two. The macro figure adds 15 more columns.
*
* The rails are settled by the operating point: in standby VSSP and VDDV move only by leakage
* (femtoamperes at ss_cold into picofarads of decoupling, seconds), far beyond any transient. The
* operating point solves the balance of each rail's leakage in and out directly. A cold operating
* point does not converge from scratch (singular matrix at ss_cold, with gmin from 1e-15 to the
* default, rshunt or a nodeset), so the deck sweeps the temperature from 100 C down to -20 C, each
* point starting from the last, and prints every figure at both ends: _hot at 100 C and _cold at
* -20 C, at the corner's process and supply. ff_hot is read from its _hot figures and ss_cold from
* its _cold ones. gmin is lowered, as the default would add a picoampere a junction, the size of
* the currents balanced here at the cold end.
.option gmin=1e-15

.param whead_s=400u wdec_s=600u
.param wfoot_c=16u whead_c=12u wdec_c=20u wdecp_c=40u

* --- supply and standby controls ------------------------------------------------------------------
* SLEEP high, WAKE and PEN low, as rf_sleep holds them; the macro's pins low, CLK stopped low
VDD vdd 0 {vdd}
XSWS vdd vddv_s vdd 0 rf_phead whead={whead_s} wdec={wdec_s}
XSWC vdd 0 vddv_c vssp_c vdd 0 rf_pswitch wfoot={wfoot_c} whead={whead_c} wdec={wdec_c} wdecp={wdecp_c}

* --- shared periphery -----------------------------------------------------------------------------
VRD vddv_s vd_r 0
VRV vddv_s vv_r 0
XROWS q1 q2 q3 q4 q6 q7 q8 q9 q11 q12 q13 q14 pw pra prb
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vd_r vv_r 0 0 rf_rows
VTD vddv_s vd_t 0
XT ckl q0 q5 q10 0 pw pra prb saca sacb vd_t 0 0 rf_timing
* clock leaf and control registers on VDDV in reset: WE, WA, REA, RAA, REB, RAB (q0 to q14)
VGV vddv_s vv_g 0
XCK ckl 0 vv_g 0 sg13g2_buf_4
XF0  q0  qn0  ckl 0 0 vv_g 0 sg13g2_dfrbp_1
XF1  q1  qn1  ckl 0 0 vv_g 0 sg13g2_dfrbp_1
XF2  q2  qn2  ckl 0 0 vv_g 0 sg13g2_dfrbp_1
XF3  q3  qn3  ckl 0 0 vv_g 0 sg13g2_dfrbp_1
XF4  q4  qn4  ckl 0 0 vv_g 0 sg13g2_dfrbp_1
XF5  q5  qn5  ckl 0 0 vv_g 0 sg13g2_dfrbp_1
XF6  q6  qn6  ckl 0 0 vv_g 0 sg13g2_dfrbp_1
XF7  q7  qn7  ckl 0 0 vv_g 0 sg13g2_dfrbp_1
XF8  q8  qn8  ckl 0 0 vv_g 0 sg13g2_dfrbp_1
XF9  q9  qn9  ckl 0 0 vv_g 0 sg13g2_dfrbp_1
XF10 q10 qn10 ckl 0 0 vv_g 0 sg13g2_dfrbp_1
XF11 q11 qn11 ckl 0 0 vv_g 0 sg13g2_dfrbp_1
XF12 q12 qn12 ckl 0 0 vv_g 0 sg13g2_dfrbp_1
XF13 q13 qn13 ckl 0 0 vv_g 0 sg13g2_dfrbp_1
XF14 q14 qn14 ckl 0 0 vv_g 0 sg13g2_dfrbp_1

* --- one column's periphery -----------------------------------------------------------------------
* VBP parked at VDD by rf_bias's standby device, the clamps off with no field across their gates
VWD vdd    vd_w 0
VWV vddv_c vv_w 0
XWD qd q0 wbl wblb vdd vd_w vv_w vssp_c 0 rf_wrdrv
XCB1 wbl  0 cparasitic c=14f
XCB2 wblb 0 cparasitic c=14f
VSD vdd    vd_s 0
VSV vddv_c vv_s 0
XSA rbla rblab saca vdd rda vdd vd_s vv_s vssp_c 0 rf_sense
XSB rblb rblbb sacb vdd rdb vdd vd_s vv_s vssp_c 0 rf_sense
XCRA rda 0 cparasitic c=30f
XCRB rdb 0 cparasitic c=30f
VDV vddv_c vv_d 0
XFD qd qdn ckl 0 0 vv_d 0 sg13g2_dfrbp_1

.csparam vsup={vdd}

.control
dc temp 100 -20 -5
let last = length(v(vddv_s)) - 1

foreach e 0 1
  let k = 0
  set end = hot
  if $e eq 1
    let k = last
    set end = cold
  end

* --- leakage by block (pA) ------------------------------------------------------------------------
* VDD pin and VDDV pin together; the zero-volt sources read the current into the block
  let rows_pa = (i(vrd)[k] + i(vrv)[k]) * 1e12
  let timing_pa = i(vtd)[k] * 1e12
  let regs_pa = i(vgv)[k] * 1e12
  let wrdrv_pa = (i(vwd)[k] + i(vwv)[k]) * 1e12
  let sense_pa = (i(vsd)[k] + i(vsv)[k]) * 1e12 / 2
  let dreg_pa = i(vdv)[k] * 1e12
  let shared_pa = rows_pa + timing_pa + regs_pa
  let column_pa = wrdrv_pa + 2 * sense_pa + dreg_pa
* the deck's supply current, the switches' rest (what the blocks' pins leave out), and the macro's
* periphery with 15 more columns (nA)
  let deck_pa = -i(vdd)[k] * 1e12
  let switch_rest_pa = deck_pa - shared_pa - column_pa
  let macro_periph_na = (deck_pa + 15 * column_pa) * 1e-3

* --- rails and held levels (mV) -------------------------------------------------------------------
  let vddv_shared_mv = v(vddv_s)[k] * 1e3
  let vssp_column_mv = v(vssp_c)[k] * 1e3
  let vddv_column_mv = v(vddv_c)[k] * 1e3
  let wl_max_mv = 0
  foreach n wwl0 wwl8 wwl15 rwla0 rwla8 rwla15 rwlb0 rwlb8 rwlb15
    if v($n)[k] * 1e3 gt wl_max_mv
      let wl_max_mv = v($n)[k] * 1e3
    end
  end
  let rd_max_mv = v(rda)[k] * 1e3
  if v(rdb)[k] * 1e3 gt rd_max_mv
    let rd_max_mv = v(rdb)[k] * 1e3
  end
  let en_mv = v(xwd.en)[k] * 1e3
  let wbl_below_vdd_mv = (vsup - v(wbl)[k]) * 1e3
  if (vsup - v(wblb)[k]) * 1e3 gt wbl_below_vdd_mv
    let wbl_below_vdd_mv = (vsup - v(wblb)[k]) * 1e3
  end
  let rbl_below_vdd_mv = (vsup - v(rbla)[k]) * 1e3
  if (vsup - v(rblab)[k]) * 1e3 gt rbl_below_vdd_mv
    let rbl_below_vdd_mv = (vsup - v(rblab)[k]) * 1e3
  end
* the wordline drivers' NAND output, the gate of their output NMOS
  let nb_mv = v(xrows.xdw0.nb)[k] * 1e3

  echo "rows_pa_$end = $&rows_pa"
  echo "timing_pa_$end = $&timing_pa"
  echo "regs_pa_$end = $&regs_pa"
  echo "wrdrv_pa_$end = $&wrdrv_pa"
  echo "sense_pa_$end = $&sense_pa"
  echo "dreg_pa_$end = $&dreg_pa"
  echo "shared_pa_$end = $&shared_pa"
  echo "column_pa_$end = $&column_pa"
  echo "deck_pa_$end = $&deck_pa"
  echo "switch_rest_pa_$end = $&switch_rest_pa"
  echo "macro_periph_na_$end = $&macro_periph_na"
  echo "vddv_shared_mv_$end = $&vddv_shared_mv"
  echo "vssp_column_mv_$end = $&vssp_column_mv"
  echo "vddv_column_mv_$end = $&vddv_column_mv"
  echo "wl_max_mv_$end = $&wl_max_mv"
  echo "rd_max_mv_$end = $&rd_max_mv"
  echo "en_mv_$end = $&en_mv"
  echo "wbl_below_vdd_mv_$end = $&wbl_below_vdd_mv"
  echo "rbl_below_vdd_mv_$end = $&rbl_below_vdd_mv"
  echo "nb_mv_$end = $&nb_mv"
end
.endc
.end
