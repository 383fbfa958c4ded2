* maprf model parameters, column: cell current, clamp and equalizer conductances of port A
* ==================================================================================================
* colchar.sp
* Cell current and bitline conductances, extracted column
* ==================================================================================================

* --- timing and loads -----------------------------------------------------------------------------
* A block run of benches/model/run.py, which adds the corner and the cells.
.param t0=45n tc=5n trd=0.35n tpw=1.5n te=50p lag=0.24n

.include $ROOT/benches/ibias_sink.inc
.include $ROOT/benches/colrows.inc

VDD vdd 0 PWL(0 0 0.3n {vdd})
* the bias reference's own supply, outside the IP
VREF vref 0 PWL(0 0 0.3n {vdd})

* --- column ---------------------------------------------------------------------------------------
* Awake: SLEEP low, WAKE high, the switched rails VDDV and VSSP at VDD and VSS
* rf_colcore: WWL0..15 RWLA0..15 RWLB0..15 WBL WBLB RBLB RBLBB SACA VBP RDA SLEEP WAKE VDD VDDV
* VSSP VSS
XCORE wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14
+ rwla15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13
+ rwlb14 rwlb15 wbl wblb rblb rblbb saca vbp rda 0 vdd vdd vdd 0 0 rf_colcore
* port B's bitlines held at VDD with no rf_sense, the sources reading the cell current
VMB rblb vdd 0
VMBB rblbb vdd 0
XWD d wen wbl wblb 0 vdd vdd 0 0 rf_wrdrv
XBIAS ibias vbp 0 vdd vdd 0 rf_bias
XSINK ibias vref 0 ibias_sink
XCVBP vbp 0 cparasitic c={cvbp}
* RDA's load: a flip-flop's D pin (clock held low) and 10 fF of wire
XFA qa qan 0 rda vdd vdd 0 sg13g2_dfrbp_1
XCRA rda 0 cparasitic c=10f

* --- other 15 rows --------------------------------------------------------------------------------
XROWS wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 rwla0 rwla1
+ rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwlb0 rwlb1
+ rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 vdd 0 colrows

* --- drivers --------------------------------------------------------------------------------------
* PWL sources with 50 ps edges through kit buffers
* row 15 written with 0 in the first cycle, so the cell pulls RBLA and RBLB
VWEN wen_in 0 PWL(0 0 {t0+0.3n} 0 {t0+0.3n+te} {vdd} {t0+3n} {vdd} {t0+3n+te} 0)
XBWEN wen wen_in vdd 0 sg13g2_buf_2
XCWEN wen 0 cparasitic c={cwen}
VD d_in 0 0
XBD d d_in vdd 0 sg13g2_buf_2
VWW ww_in 0 PWL(0 0 {t0+1.3n} 0 {t0+1.3n+te} {vdd} {t0+2.5n} {vdd} {t0+2.5n+te} 0)
XBWW wwl15 ww_in vdd 0 sg13g2_buf_2
XCWW wwl15 0 cparasitic c={cwlw}
* three 3 ns read windows: A alone from ta, A and B from tab, B alone from tb
.param ta='t0+5n' tab='t0+10n' tb='t0+15n' tw=3n
VRA rwa_in 0 PWL(0 0 {ta} 0 {ta+te} {vdd} {ta+tw} {vdd} {ta+tw+te} 0
+ {tab} 0 {tab+te} {vdd} {tab+tw} {vdd} {tab+tw+te} 0)
XBRA rwla15 rwa_in vdd 0 sg13g2_buf_2
XCRWA rwla15 0 cparasitic c={cwlr}
VRB rwb_in 0 PWL(0 0 {tab} 0 {tab+te} {vdd} {tab+tw} {vdd} {tab+tw+te} 0
+ {tb} 0 {tb+te} {vdd} {tb+tw} {vdd} {tb+tw+te} 0)
XBRB rwlb15 rwb_in vdd 0 sg13g2_buf_2
XCRWB rwlb15 0 cparasitic c={cwlr}
* SACA held low, port A's amplifier off and its input switches open
VSCA sca_in 0 0
XBSA saca sca_in vdd 0 sg13g2_buf_4
XCSA saca 0 cparasitic c={csac}

.save v(rwla15) v(xcore.rbla) v(xcore.rblab) i(vmb) i(vmbb) v(vdd)
.csparam vsup={vdd}
.csparam ta={ta}
.csparam tab={tab}
.csparam tb={tb}
.csparam tw={tw}

.control

* --- run and window values ------------------------------------------------------------------------
let tstop = tb + tw + 0.2e-9
tran 2p $&tstop 0 10p
let d1 = (v(vdd) - v(xcore.rbla)) * 1000
let d2 = (v(vdd) - v(xcore.rblab)) * 1000
let icb = (-i(vmb) + i(vmbb)) * 1e6
* mean over the last 0.2 ns of each window, and the baseline before ta
let tends = vector(4)
let tends[0] = ta - 0.1e-9
let tends[1] = ta + tw
let tends[2] = tab + tw
let tends[3] = tb + tw
let wd1 = vector(4)
let wd2 = vector(4)
let wib = vector(4)
let wvb = vector(4)
foreach k 0 1 2 3
  let tend = tends[$k]
  let m = (time gt tend - 0.2e-9) and (time le tend)
  let n = mean(m)
  if n le 0
    echo "colchar: no time point in window $k"
    quit 1
  end
  let wd1[$k] = mean(d1 * m) / n
  let wd2[$k] = mean(d2 * m) / n
  let wib[$k] = mean(icb * m) / n
  let wvb[$k] = mean((v(xcore.rbla) + v(xcore.rblab)) * m) / (2 * n)
end

* --- figures --------------------------------------------------------------------------------------
* d1, d2: drops of RBLA (cell side) and RBLAB below VDD, less the baseline
* icell_ab_ua, icell_b_ua: port B's cell current with both ports on and alone
* vbl_ab_v: the bitlines' mean level with both ports on
let d1_base = wd1[0]
let d2_base = wd2[0]
let d1_a = wd1[1]
let d2_a = wd2[1]
let d1_ab = wd1[2]
let d2_ab = wd2[2]
let icb_base = wib[0]
let icb_ab = wib[2]
let icb_b = wib[3]
let vbl_ab = wvb[2]
let d1_a_mv = d1_a - d1_base
let d2_a_mv = d2_a - d2_base
let d1_ab_mv = d1_ab - d1_base
let d2_ab_mv = d2_ab - d2_base
let icell_ab_ua = icb_ab - icb_base
let icell_b_ua = icb_b - icb_base
let vbl_ab_v = vbl_ab
* tau_bl_ps: RWLA15 at 50% to the bitline split at 63% of its final value, window A
let vh = vsup / 2
let mw = (time gt ta) and (time lt ta + tw) and (v(rwla15) gt vh)
let twl = vecmin(time * mw + 1 * (1 - mw))
let dd = d1 - d2 - (d1_base - d2_base)
let target = 0.63 * (d1_a_mv - d2_a_mv)
let md = (time gt ta) and (time lt ta + tw) and (dd gt target)
let t63 = vecmin(time * md + 1 * (1 - md))
let tau_bl_ps = (t63 - twl) * 1e12
if (twl ge 1) or (t63 ge 1) or (icell_ab_ua le 0) or (d1_ab_mv le d2_ab_mv)
  echo "colchar: the cell did not act (no wordline edge, no current or no bitline split)"
  let tau_bl_ps = -1
  let icell_ab_ua = -1
end
echo "d1_a_mv = $&d1_a_mv"
echo "d2_a_mv = $&d2_a_mv"
echo "d1_ab_mv = $&d1_ab_mv"
echo "d2_ab_mv = $&d2_ab_mv"
echo "icell_ab_ua = $&icell_ab_ua"
echo "icell_b_ua = $&icell_b_ua"
echo "tau_bl_ps = $&tau_bl_ps"
echo "vbl_ab_v = $&vbl_ab_v"
.endc
.end
