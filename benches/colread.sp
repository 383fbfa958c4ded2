* maprf colread: read bitline swing of the drawn column rf_colcore alone (row column_swing)
*
* rf_colcore (16 rf_cell and port A's rf_sense) with what sits around it in the macro: port B's
* rf_sense on RBLB/RBLBB, the column's rf_wrdrv on WBL/WBLB, rf_bias on VBP with IBIAS drawn by the
* chip-like NMOS mirror of benches/ibias_sink.inc (design review R1). Every input comes from a kit
* buffer fed by a PWL source with 50 ps edges; row 15's wordlines and SACA/SACB carry the loads of
* the 15 other columns (pin capacitances of tests/cases/pincap_core.sp, as in maprf_slice.sp);
* the other 15 rows' wordlines are held low by kit inverters and carry their loads too.
*
* Sequence, one 5 ns cycle each (write in the first half, read in the second), row 15:
*   cycle 0  write 1, read 1, ports A and B  (not scored: the latches start unknown)
*   cycle 1  write 0, read 0, port A alone   (scored, A)
*   cycle 2  write 1, read 1, port A alone   (scored, A)
*   cycle 3  write 0, read 0, ports A and B  (scored, A and B)
*   cycle 4  write 1, read 1, ports A and B  (scored, A and B)
* so each scored read follows a read of the opposite value on its port (F3). Port A alone gives
* the larger cell current on port A, both ports on the cell the case of the slice (R5): both run,
* and swing_mv is the larger; each case's swing is printed apart (a_alone_swing_mv,
* both_ports_swing_mv).
* SACA and SACB rise lag after their wordline at 50%, trimmed by a short first run (alterparam,
* then reset), and fall with the read pulse. lag is 0.24 ns, the late end of the F12 window (0.10
* to 0.25 ns; the trim interpolates edges between time points, within a few ps): the amplifier's
* input switches connect the low sources of its cross-coupled pair to the bitlines, a charge kick
* that adds to the differential the cell current has built by then, so a late SAC is the worst
* case for swing. With the settled bias the window's ends give the same swing at tt (45.99 mV at
* 0.10 ns, 45.96 mV at 0.24 ns, schematic); with a starved clamp bias the kick reached 63 mV.
* mc fires SAC at the earliest, the worst case for the decision.
* A read is wrong where SO/SOB have not split past VDD/2 the right way before the read wordline
* falls through VDD/2 (R6), or where RD, as captured by its load flip-flop at the next rising
* edge, differs from the value written (F2). A read with no decision at all (a missing wordline
* or SAC edge, or SO/SOB never split either way in the cycle) makes swing_mv 999, a failing figure.
* Prints swing_mv (largest |RBLA - RBLAB| from RWLA15 rising to the later of RWLA15 and SACA
* falling, over the four scored reads of port A), errors (over all six scored reads), and for
* information decision_ps (SAC at 50% to |SO - SOB| = VDD/2, worst), margin_ps (decision to the
* wordline falling at 50%, least), sac_lag_ps (largest), rd_ps (SAC to RDA at 50%, worst),
* ibias_v and ibias_min_v (the IBIAS pin), isink_ua and sink_err_pct (the sink against iclamp).
* Probes inside the core: RBLA, RBLAB, XSA.SO, XSA.SOB only (labelled in the layout).

* vdd, iclamp and the temperature come from the corner (signoff supplies them)
* t0: the first cycle's start, 45 ns after the supply ramp: rf_bias's VBP settles slowly from low
* (fs_hot, the slowest: 0.055 V at 9 ns, 0.150 V at 45 ns, 0.153 V at 70 ns; a read on an
* unsettled VBP sees stronger clamps and less swing: 39.8 mV with t0 = 1 ns against 42.5 mV);
* tc: the cycle; trd: read wordline driver input after the falling edge; tpw: the read pulse
* (1.5 ns, the typical pulse, as in mc); te: PWL edges; lag: SAC after the wordline, both at 50%
* (`signoff sim ... --at lag=0.10n` runs the earliest of the window)
.param t0=45n tc=5n trd=0.35n tpw=1.5n te=50p lag=0.24n
* SAC drivers' input offsets after the wordline drivers' (trimmed by the first run)
.param tsaca=0.10n tsacb=0.10n
* loads of the 15 other columns (F4; pin capacitances at tt from tests/cases/pincap_core.sp:
* rwl 0.41 fF, wwl 0.88 fF, sac 9.2 fF, vbp 9.7 fF; 0.2 fF/um of wire), as in maprf_slice.sp
* a read wordline: 15 cells' RWL pins and ~65 um of wire
.param cwlr='15*0.41f + 13f'
* a write wordline: 15 cells' WWL pins and ~65 um of wire
.param cwlw='15*0.88f + 13f'
* SAC: 15 rf_sense SAC pins and ~64 um of wire (151 fF in the slice)
.param csac='15*9.2f + 13f'
* VBP: 30 more rf_sense VBP pins (60 clamp gates) and ~100 um of wire (311 fF in the slice)
.param cvbp='30*9.7f + 20f'
* WEN: 15 more rf_wrdrv WEN pins (1.58 fF, tests/cases/pincap_periph.sp) and 60 um of wire
.param cwen='15*1.58f + 12f'

.include $ROOT/benches/ibias_sink.inc
* rf_bias and rf_wrdrv are not cells of signoff/rf_colcore.toml, and port B's rf_sense comes with
* rf_colcore's schematic only (the extracted column is flat): the deck includes their schematics
.include $ROOT/circuits/rf_bias.sp
.include $ROOT/circuits/rf_wrdrv.sp
.include $ROOT/circuits/rf_sense.sp

VDD vdd 0 PWL(0 0 0.3n {vdd})
* the bias reference's own supply (the chip's reference, outside the IP)
VREF vref 0 PWL(0 0 0.3n {vdd})

* --- the column under test ------------------------------------------------------------------------
* rf_colcore: WWL0..15 RWLA0..15 RWLB0..15 WBL WBLB RBLB RBLBB SACA VBP RDA VDD VSS
XCORE wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14
+ rwla15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13
+ rwlb14 rwlb15 wbl wblb rblb rblbb saca vbp rda vdd 0 rf_colcore
* port B's sense path on the core's port-B bitlines (rf_sense: RBL RBLB SAC VBP RD VDD VSS)
XSB rblb rblbb sacb vbp rdb vdd 0 rf_sense
* the column's write driver (rf_wrdrv: D WEN WBL WBLB VDD VSS)
XWD d wen wbl wblb vdd 0 rf_wrdrv
* clamp bias: rf_bias, IBIAS drawn by the kit NMOS mirror fed with {iclamp} (R1)
XBIAS ibias vbp vdd 0 rf_bias
* VISNK measures the sink's current (printed with the pin's voltage: R1's compliance)
VISNK ibias ibias_s 0
XSINK ibias_s vref 0 ibias_sink
XCVBP vbp 0 cparasitic c={cvbp}

* --- RD loads: a kit flip-flop's D pin and 10 fF of wire each -------------------------------------
XFA qa qan clkf rda rstn vdd 0 sg13g2_dfrbp_1
XFB qb qbn clkf rdb rstn vdd 0 sg13g2_dfrbp_1
XCRA rda 0 cparasitic c=10f
XCRB rdb 0 cparasitic c=10f

* --- the other 15 rows: wordlines held low by kit inverters (input at VDD), with their loads --------
XLW0 wwl0 vdd vdd 0 sg13g2_inv_2
XLW1 wwl1 vdd vdd 0 sg13g2_inv_2
XLW2 wwl2 vdd vdd 0 sg13g2_inv_2
XLW3 wwl3 vdd vdd 0 sg13g2_inv_2
XLW4 wwl4 vdd vdd 0 sg13g2_inv_2
XLW5 wwl5 vdd vdd 0 sg13g2_inv_2
XLW6 wwl6 vdd vdd 0 sg13g2_inv_2
XLW7 wwl7 vdd vdd 0 sg13g2_inv_2
XLW8 wwl8 vdd vdd 0 sg13g2_inv_2
XLW9 wwl9 vdd vdd 0 sg13g2_inv_2
XLW10 wwl10 vdd vdd 0 sg13g2_inv_2
XLW11 wwl11 vdd vdd 0 sg13g2_inv_2
XLW12 wwl12 vdd vdd 0 sg13g2_inv_2
XLW13 wwl13 vdd vdd 0 sg13g2_inv_2
XLW14 wwl14 vdd vdd 0 sg13g2_inv_2
XLA0 rwla0 vdd vdd 0 sg13g2_inv_2
XLA1 rwla1 vdd vdd 0 sg13g2_inv_2
XLA2 rwla2 vdd vdd 0 sg13g2_inv_2
XLA3 rwla3 vdd vdd 0 sg13g2_inv_2
XLA4 rwla4 vdd vdd 0 sg13g2_inv_2
XLA5 rwla5 vdd vdd 0 sg13g2_inv_2
XLA6 rwla6 vdd vdd 0 sg13g2_inv_2
XLA7 rwla7 vdd vdd 0 sg13g2_inv_2
XLA8 rwla8 vdd vdd 0 sg13g2_inv_2
XLA9 rwla9 vdd vdd 0 sg13g2_inv_2
XLA10 rwla10 vdd vdd 0 sg13g2_inv_2
XLA11 rwla11 vdd vdd 0 sg13g2_inv_2
XLA12 rwla12 vdd vdd 0 sg13g2_inv_2
XLA13 rwla13 vdd vdd 0 sg13g2_inv_2
XLA14 rwla14 vdd vdd 0 sg13g2_inv_2
XLB0 rwlb0 vdd vdd 0 sg13g2_inv_2
XLB1 rwlb1 vdd vdd 0 sg13g2_inv_2
XLB2 rwlb2 vdd vdd 0 sg13g2_inv_2
XLB3 rwlb3 vdd vdd 0 sg13g2_inv_2
XLB4 rwlb4 vdd vdd 0 sg13g2_inv_2
XLB5 rwlb5 vdd vdd 0 sg13g2_inv_2
XLB6 rwlb6 vdd vdd 0 sg13g2_inv_2
XLB7 rwlb7 vdd vdd 0 sg13g2_inv_2
XLB8 rwlb8 vdd vdd 0 sg13g2_inv_2
XLB9 rwlb9 vdd vdd 0 sg13g2_inv_2
XLB10 rwlb10 vdd vdd 0 sg13g2_inv_2
XLB11 rwlb11 vdd vdd 0 sg13g2_inv_2
XLB12 rwlb12 vdd vdd 0 sg13g2_inv_2
XLB13 rwlb13 vdd vdd 0 sg13g2_inv_2
XLB14 rwlb14 vdd vdd 0 sg13g2_inv_2
XCW0 wwl0 0 cparasitic c={cwlw}
XCW1 wwl1 0 cparasitic c={cwlw}
XCW2 wwl2 0 cparasitic c={cwlw}
XCW3 wwl3 0 cparasitic c={cwlw}
XCW4 wwl4 0 cparasitic c={cwlw}
XCW5 wwl5 0 cparasitic c={cwlw}
XCW6 wwl6 0 cparasitic c={cwlw}
XCW7 wwl7 0 cparasitic c={cwlw}
XCW8 wwl8 0 cparasitic c={cwlw}
XCW9 wwl9 0 cparasitic c={cwlw}
XCW10 wwl10 0 cparasitic c={cwlw}
XCW11 wwl11 0 cparasitic c={cwlw}
XCW12 wwl12 0 cparasitic c={cwlw}
XCW13 wwl13 0 cparasitic c={cwlw}
XCW14 wwl14 0 cparasitic c={cwlw}
XCA0 rwla0 0 cparasitic c={cwlr}
XCA1 rwla1 0 cparasitic c={cwlr}
XCA2 rwla2 0 cparasitic c={cwlr}
XCA3 rwla3 0 cparasitic c={cwlr}
XCA4 rwla4 0 cparasitic c={cwlr}
XCA5 rwla5 0 cparasitic c={cwlr}
XCA6 rwla6 0 cparasitic c={cwlr}
XCA7 rwla7 0 cparasitic c={cwlr}
XCA8 rwla8 0 cparasitic c={cwlr}
XCA9 rwla9 0 cparasitic c={cwlr}
XCA10 rwla10 0 cparasitic c={cwlr}
XCA11 rwla11 0 cparasitic c={cwlr}
XCA12 rwla12 0 cparasitic c={cwlr}
XCA13 rwla13 0 cparasitic c={cwlr}
XCA14 rwla14 0 cparasitic c={cwlr}
XCB0 rwlb0 0 cparasitic c={cwlr}
XCB1 rwlb1 0 cparasitic c={cwlr}
XCB2 rwlb2 0 cparasitic c={cwlr}
XCB3 rwlb3 0 cparasitic c={cwlr}
XCB4 rwlb4 0 cparasitic c={cwlr}
XCB5 rwlb5 0 cparasitic c={cwlr}
XCB6 rwlb6 0 cparasitic c={cwlr}
XCB7 rwlb7 0 cparasitic c={cwlr}
XCB8 rwlb8 0 cparasitic c={cwlr}
XCB9 rwlb9 0 cparasitic c={cwlr}
XCB10 rwlb10 0 cparasitic c={cwlr}
XCB11 rwlb11 0 cparasitic c={cwlr}
XCB12 rwlb12 0 cparasitic c={cwlr}
XCB13 rwlb13 0 cparasitic c={cwlr}
XCB14 rwlb14 0 cparasitic c={cwlr}

* --- drivers of row 15, write data and SAC: PWL (50 ps edges) through kit buffers ---------------
* write enable: a whole-cycle level (the registered WE), high from the first cycle on
VWEN wen_in 0 PWL(0 0 {t0+0.3n} 0 {t0+0.3n+te} {vdd})
XBWEN wen wen_in vdd 0 sg13g2_buf_2
XCWEN wen 0 cparasitic c={cwen}
* write data (the registered WD), 0.3 ns into each cycle: 1, 0, 1, 0, 1
VD d_in 0 PWL(0 0 {t0+0.3n} 0 {t0+0.3n+te} {vdd}
+ {t0+tc+0.3n} {vdd} {t0+tc+0.3n+te} 0  {t0+2*tc+0.3n} 0 {t0+2*tc+0.3n+te} {vdd}
+ {t0+3*tc+0.3n} {vdd} {t0+3*tc+0.3n+te} 0  {t0+4*tc+0.3n} 0 {t0+4*tc+0.3n+te} {vdd})
XBD d d_in vdd 0 sg13g2_buf_2
* row 15's write wordline: 1.3 ns to 2.5 ns of each cycle (opens after the select, closes on the
* falling edge, as PW does)
VWW ww_in 0 PWL(0 0
+ {t0+1.3n} 0 {t0+1.3n+te} {vdd} {t0+2.5n} {vdd} {t0+2.5n+te} 0
+ {t0+tc+1.3n} 0 {t0+tc+1.3n+te} {vdd} {t0+tc+2.5n} {vdd} {t0+tc+2.5n+te} 0
+ {t0+2*tc+1.3n} 0 {t0+2*tc+1.3n+te} {vdd} {t0+2*tc+2.5n} {vdd} {t0+2*tc+2.5n+te} 0
+ {t0+3*tc+1.3n} 0 {t0+3*tc+1.3n+te} {vdd} {t0+3*tc+2.5n} {vdd} {t0+3*tc+2.5n+te} 0
+ {t0+4*tc+1.3n} 0 {t0+4*tc+1.3n+te} {vdd} {t0+4*tc+2.5n} {vdd} {t0+4*tc+2.5n+te} 0)
XBWW wwl15 ww_in vdd 0 sg13g2_buf_2
XCWW wwl15 0 cparasitic c={cwlw}
* read pulses: the wordline drivers' inputs rise trd after each falling edge and last tpw
.param r0='t0+2.5n+trd' r1='t0+tc+2.5n+trd' r2='t0+2*tc+2.5n+trd' r3='t0+3*tc+2.5n+trd'
.param r4='t0+4*tc+2.5n+trd'
* port A reads in every cycle
VRA rwa_in 0 PWL(0 0 {r0} 0 {r0+te} {vdd} {r0+tpw} {vdd} {r0+tpw+te} 0
+ {r1} 0 {r1+te} {vdd} {r1+tpw} {vdd} {r1+tpw+te} 0  {r2} 0 {r2+te} {vdd} {r2+tpw} {vdd} {r2+tpw+te} 0
+ {r3} 0 {r3+te} {vdd} {r3+tpw} {vdd} {r3+tpw+te} 0  {r4} 0 {r4+te} {vdd} {r4+tpw} {vdd} {r4+tpw+te} 0)
XBRA rwla15 rwa_in vdd 0 sg13g2_buf_2
XCRWA rwla15 0 cparasitic c={cwlr}
* port B reads the same row in cycles 0, 3 and 4 (both ports on the cell), not in cycles 1 and 2
VRB rwb_in 0 PWL(0 0 {r0} 0 {r0+te} {vdd} {r0+tpw} {vdd} {r0+tpw+te} 0
+ {r3} 0 {r3+te} {vdd} {r3+tpw} {vdd} {r3+tpw+te} 0  {r4} 0 {r4+te} {vdd} {r4+tpw} {vdd} {r4+tpw+te} 0)
XBRB rwlb15 rwb_in vdd 0 sg13g2_buf_2
XCRWB rwlb15 0 cparasitic c={cwlr}
* SAC: a kit buf_4 per port (it serves 16 rf_sense and the wire), input tsaca (tsacb) after the
* wordline driver's input, falling with the pulse; SACB only where port B reads
VSCA sca_in 0 PWL(0 0
+ {r0+tsaca} 0 {r0+tsaca+te} {vdd} {r0+tpw} {vdd} {r0+tpw+te} 0
+ {r1+tsaca} 0 {r1+tsaca+te} {vdd} {r1+tpw} {vdd} {r1+tpw+te} 0
+ {r2+tsaca} 0 {r2+tsaca+te} {vdd} {r2+tpw} {vdd} {r2+tpw+te} 0
+ {r3+tsaca} 0 {r3+tsaca+te} {vdd} {r3+tpw} {vdd} {r3+tpw+te} 0
+ {r4+tsaca} 0 {r4+tsaca+te} {vdd} {r4+tpw} {vdd} {r4+tpw+te} 0)
XBSA saca sca_in vdd 0 sg13g2_buf_4
XCSA saca 0 cparasitic c={csac}
VSCB scb_in 0 PWL(0 0
+ {r0+tsacb} 0 {r0+tsacb+te} {vdd} {r0+tpw} {vdd} {r0+tpw+te} 0
+ {r3+tsacb} 0 {r3+tsacb+te} {vdd} {r3+tpw} {vdd} {r3+tpw+te} 0
+ {r4+tsacb} 0 {r4+tsacb+te} {vdd} {r4+tpw} {vdd} {r4+tpw+te} 0)
XBSB sacb scb_in vdd 0 sg13g2_buf_4
XCSB sacb 0 cparasitic c={csac}
* the load flip-flops' clock: rising at the start of cycles 1 to 5 (each captures the read of the
* cycle before), falling at mid-cycle; reset released at 0.6 ns
VCK ck_in 0 PWL(0 0
+ {t0+tc} 0 {t0+tc+te} {vdd} {t0+tc+2.5n} {vdd} {t0+tc+2.5n+te} 0
+ {t0+2*tc} 0 {t0+2*tc+te} {vdd} {t0+2*tc+2.5n} {vdd} {t0+2*tc+2.5n+te} 0
+ {t0+3*tc} 0 {t0+3*tc+te} {vdd} {t0+3*tc+2.5n} {vdd} {t0+3*tc+2.5n+te} 0
+ {t0+4*tc} 0 {t0+4*tc+te} {vdd} {t0+4*tc+2.5n} {vdd} {t0+4*tc+2.5n+te} 0
+ {t0+5*tc} 0 {t0+5*tc+te} {vdd})
XBCK clkf ck_in vdd 0 sg13g2_buf_2
VRS rs_in 0 PWL(0 0 0.6n 0 {0.6n+te} {vdd})
XBRS rstn rs_in vdd 0 sg13g2_buf_2

.save v(rwla15) v(rwlb15) v(saca) v(sacb) v(xcore.rbla) v(xcore.rblab) v(xcore.xsa.so)
+ v(xcore.xsa.sob) v(xsb.so) v(xsb.sob) v(rda) v(qa) v(qb) v(ibias) i(visnk)
.csparam iclamp0={iclamp}
.csparam vsup={vdd}
.csparam tsaca0={tsaca}
.csparam tsacb0={tsacb}
.csparam lag0={lag}
.csparam t0={t0}
.csparam tc={tc}
.csparam r0={r0}

.control
let vh = vsup / 2
* first run, through cycle 0's read only: trim tsaca and tsacb so that each port's SAC at 50%
* follows its wordline at 50% by lag (a failed trim leaves the offsets; the edge checks below
* then see the lag)
let tstop = r0 + 1.2e-9
tran 2p $&tstop 0 20p
* each edge: the first time point past VDD/2 after r0, then linear interpolation with the point
* before it (the time points are up to 20 ps apart); 1 s where there is no edge
foreach sig rwla15 saca rwlb15 sacb
  let x = v($sig)
  let m = (time gt r0) and (x gt vh)
  let t1 = vecmin(time * m + 1 * (1 - m))
  let tx = 1
  if t1 lt 1
    let sel = time eq t1
    let x1 = mean(x * sel) / mean(sel)
    let t0p = vecmax(time * (time lt t1))
    let sel = time eq t0p
    let x0 = mean(x * sel) / mean(sel)
    let tx = t0p + (vh - x0) * (t1 - t0p) / (x1 - x0)
  end
  let e_$sig = tx
end
let trwa = e_rwla15
let tsra = e_saca
let trwb = e_rwlb15
let tsrb = e_sacb
if (trwa lt 1) and (tsra lt 1) and (trwb lt 1) and (tsrb lt 1)
  let tsaca2 = tsaca0 + lag0 - (tsra - trwa)
  let tsacb2 = tsacb0 + lag0 - (tsrb - trwb)
  alterparam tsaca = $&tsaca2
  alterparam tsacb = $&tsacb2
  reset
else
  echo "colread: SAC trim run saw no wordline or SAC edge; offsets left as written"
end
let tstop = t0 + 5 * tc + 1.3e-9
tran 2p $&tstop 0 20p
let vh = vsup / 2
let errors = 0
let nodec = 0
let dworst = 0
let mworst = 1
let lagworst = 0
let rdworst = 0
let sw_alone = 0
let sw_both = 0
* scored reads: cycles 1 to 4; value 0 in odd cycles, 1 in even; port B reads in cycles 3 and 4
foreach k 1 2 3 4
  let ts = t0 + $k * tc + 2.5e-9
  let te2 = t0 + ($k + 1) * tc
  let val = 1 - ($k - 2 * floor($k / 2))
  let sg = 2 * val - 1
  let tnext = t0 + ($k + 1) * tc
  let win = (time gt ts) and (time lt te2)
  let nports = 1
  if $k gt 2
    let nports = 2
  end
  foreach pi 1 2
    if ($pi eq 1) or (nports eq 2)
      if $pi eq 1
        set p = a
        set wl = rwla15
        set sc = saca
        let so = v(xcore.xsa.so)
        let sob = v(xcore.xsa.sob)
      else
        set p = b
        set wl = rwlb15
        set sc = sacb
        let so = v(xsb.so)
        let sob = v(xsb.sob)
      end
      * this port's wordline at 50%, rising and falling; its SAC at 50%, rising and falling
      foreach sig $wl $sc
        let x = v($sig)
        let m = win and (x gt vh)
        let t1 = vecmin(time * m + 1 * (1 - m))
        let tx = 1
        if t1 lt 1
          let sel = time eq t1
          let x1 = mean(x * sel) / mean(sel)
          let t0p = vecmax(time * (time lt t1))
          let sel = time eq t0p
          let x0 = mean(x * sel) / mean(sel)
          let tx = t0p + (vh - x0) * (t1 - t0p) / (x1 - x0)
        end
        let e_$sig = tx
      end
      let trwl = e_$wl
      let m = (time gt trwl) and (time lt te2) and (v(rwl{$p}15) lt vh)
      let trwf = vecmin(time * m + 1 * (1 - m))
      let tsr = e_$sc
      let m = (time gt tsr) and (time lt te2) and (v(sac{$p}) lt vh)
      let tsf = vecmin(time * m + 1 * (1 - m))
      * the split past VDD/2, the right way (tok) or the wrong way (tbad), from SAC rising
      let dif = sg * (so - sob)
      let m = (time ge tsr) and (time lt te2) and (dif gt vh)
      let tok = vecmin(time * m + 1 * (1 - m))
      let m = (time ge tsr) and (time lt te2) and (dif lt -vh)
      let tbad = vecmin(time * m + 1 * (1 - m))
      * RD as captured by the load flip-flop after the next rising edge
      let m = (time gt tnext + 0.7e-9) and (time lt tnext + 1.2e-9)
      let qcap = mean(v(q{$p}) * m) / mean(m)
      let qbit = qcap gt vh
      let edges = (trwl lt 1) and (trwf lt 1) and (tsr lt 1) and (tsf lt 1)
      let decided = edges and ((tok lt 1) or (tbad lt 1))
      let wrong = 0
      if (decided eq 0) or (tok ge trwf) or (tbad lt tok) or (qbit ne val)
        let wrong = 1
      end
      if decided eq 0
        let nodec = nodec + 1
      end
      let errors = errors + wrong
      let dt = tok - tsr
      let mg = trwf - tok
      let lg = tsr - trwl
      if decided
        if dt gt dworst
          let dworst = dt
        end
        if mg lt mworst
          let mworst = mg
        end
        if lg gt lagworst
          let lagworst = lg
        end
      end
      * port A: bitline differential from the wordline rising to the later of it and SAC falling
      if $pi eq 1
        let tend = tsf
        if trwf gt tsf
          let tend = trwf
        end
        let m = (time ge trwl) and (time le tend)
        let sw = vecmax(abs(v(xcore.rbla) - v(xcore.rblab)) * m)
        if nports eq 1
          if sw gt sw_alone
            let sw_alone = sw
          end
        else
          if sw gt sw_both
            let sw_both = sw
          end
        end
        let m = (time ge tsr) and (time lt te2) and (sg * (v(rda) - vh) gt 0)
        let trd = vecmin(time * m + 1 * (1 - m))
        if (decided) and (trd - tsr gt rdworst)
          let rdworst = trd - tsr
        end
        let swp = sw * 1000
        echo "read cycle $k port a, ports on $&nports, value $&val: swing $&swp mV"
      end
      let tdp = dt * 1e12
      let tmp = mg * 1e12
      let tlp = lg * 1e12
      echo "read cycle $k port $p, ports on $&nports, value $&val: decision $&tdp ps, margin $&tmp ps, sac lag $&tlp ps, wrong $&wrong"
    end
  end
end
let a_alone_swing_mv = sw_alone * 1000
let both_ports_swing_mv = sw_both * 1000
let swing_mv = a_alone_swing_mv
if both_ports_swing_mv gt swing_mv
  let swing_mv = both_ports_swing_mv
end
if nodec gt 0
  echo "colread: $&nodec scored read(s) saw no decision: swing_mv printed as a failure"
  let swing_mv = 999
end
* the bias: IBIAS pin voltage (mean and least) and the sink's current over cycles 1 to 4
let m = (time gt t0 + tc) and (time lt t0 + 5 * tc)
let ibias_v = mean(v(ibias) * m) / mean(m)
let ibias_min_v = vecmin(v(ibias) * m + vsup * (1 - m))
let isink_ua = mean(i(visnk) * m) / mean(m) * 1e6
let sink_err_pct = (isink_ua / (iclamp0 * 1e6) - 1) * 100
let decision_ps = dworst * 1e12
let margin_ps = mworst * 1e12
let sac_lag_ps = lagworst * 1e12
let rd_ps = rdworst * 1e12
echo "a_alone_swing_mv = $&a_alone_swing_mv"
echo "both_ports_swing_mv = $&both_ports_swing_mv"
echo "sac_lag_ps = $&sac_lag_ps"
echo "decision_ps = $&decision_ps"
echo "margin_ps = $&margin_ps"
echo "rd_ps = $&rd_ps"
echo "ibias_v = $&ibias_v"
echo "ibias_min_v = $&ibias_min_v"
echo "isink_ua = $&isink_ua"
echo "sink_err_pct = $&sink_err_pct"
echo "errors = $&errors"
echo "swing_mv = $&swing_mv"
.endc
.end
