* maprf mc: short read bench for mismatch (schematic): one cell, both read ports on at once (F5)
* ==================================================================================================
* mc.sp
* Mismatch read bench, one cell, both ports
* ==================================================================================================

* --- timing ---------------------------------------------------------------------------------------
* vdd and iclamp come from the corner
* t0 first cycle, tc cycle, trd read driver input after the falling edge, tpw read pulse,
* tsaca and tsacb SAC drivers' offsets, te PWL edges
* tpw is the typical 1.5 ns pulse. ss_cold's is near 2 ns, so this is harsher there.
* The trim run keeps t0 = 1 ns, because its buffer delays owe nothing to the bias. The scored run
* sets t0 = 50 ns, when VBP has settled within 3 mV at the slowest corner.
.param t0=1n tc=5n trd=0.35n tpw=1.5n tsaca=0.10n tsacb=0.10n te=50p

* --- loads ----------------------------------------------------------------------------------------
* pin capacitances at tt (tests/cases/pincap_core.sp), wire at 0.2 fF/um
* read wordline: 15 other cells' RWL pins and 65 um
.param cwlr='15*0.41f + 13f'
* write wordline: 15 other cells' WWL pins and wire
.param cwlw='15*0.88f + 13f'
* SAC: 15 other columns' rf_sense pins and 60 um
.param csac='15*9.2f + 12f'
* VBP: 30 other rf_sense pins and 200 um
.param cvbp='30*9.7f + 40f'

VDD vdd 0 PWL(0 0 0.3n {vdd})

* --- bias -----------------------------------------------------------------------------------------
.include $ROOT/benches/ibias_sink.inc
XBIAS ibias vbp 0 vdd vdd 0 rf_bias
* mirror sink fed with {iclamp}, its current read by VMIB
VMIB ibias ibs 0
XSINK ibs vdd 0 ibias_sink
XCVBP vbp 0 cparasitic c={cvbp}

* --- cell and bitlines ----------------------------------------------------------------------------
* Awake: the column's footer holds VSSA (WAKE high); the sense paths' SLEEP low, VDDV and VSSP at
* VDD and VSS
* rf_cell: WWL WBL WBLB RWLA RBLA RBLAB RWLB RBLB RBLBB VDD VSSA VSS
XCELL wwl wbl wblb rwla rbla rblab rwlb rblb rblbb vdd vssa 0 rf_cell
* rf_foot: VSSA WAKE VSS
XFOOT vssa vdd 0 rf_foot
* 15 neighbours' off read pass devices on each read bitline, storage node at 0 (leaking). They
* are off, so their mismatch does not matter, and one instance of m = 15 stands for them.
XNA1 rbla  0 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u m=15
XNA2 rblab 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u m=15
XNB1 rblb  0 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u m=15
XNB2 rblbb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u m=15
* 40 um of wire on each read bitline
XCBA1 rbla  0 cparasitic c=8f
XCBA2 rblab 0 cparasitic c=8f
XCBB1 rblb  0 cparasitic c=8f
XCBB2 rblbb 0 cparasitic c=8f
* write bitlines: 15 neighbours' pass drains and wire
XNW1 wbl  0 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.084p as=0.084p pd=1.16u ps=1.16u m=15
XNW2 wblb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.084p as=0.084p pd=1.16u ps=1.16u m=15
XCW1 wbl  0 cparasitic c=8f
XCW2 wblb 0 cparasitic c=8f

* --- sense paths ----------------------------------------------------------------------------------
* rf_sense: RBL RBLB SAC VBP RD SLEEP VDD VDDV VSSP VSS
XSA rbla rblab saca vbp rda 0 vdd vdd 0 0 rf_sense
XSB rblb rblbb sacb vbp rdb 0 vdd vdd 0 0 rf_sense
* RD loads: a flip-flop's D pin, 10 fF of wire and 20 fF of route to the macro's edge
XCRA rda 0 cparasitic c=30f
XCRB rdb 0 cparasitic c=30f
XFA qa qan clkf rda rstn vdd 0 sg13g2_dfrbp_1
XFB qb qbn clkf rdb rstn vdd 0 sg13g2_dfrbp_1

* --- drivers --------------------------------------------------------------------------------------
* PWL sources with 50 ps edges through kit buffers
* write data for the whole cycle: 1, 0, 1, and its complement
VD  din  0 PWL(0 0  {t0+0.3n} 0 {t0+0.3n+te} {vdd}  {t0+tc+0.3n} {vdd} {t0+tc+0.3n+te} 0
+             {t0+2*tc+0.3n} 0 {t0+2*tc+0.3n+te} {vdd})
VDB dinb 0 PWL(0 0  {t0+0.3n} 0 {t0+0.3n+te} 0  {t0+tc+0.3n} 0 {t0+tc+0.3n+te} {vdd}
+             {t0+2*tc+0.3n} {vdd} {t0+2*tc+0.3n+te} 0)
XBD1 wbl  din  vdd 0 sg13g2_buf_2
XBD2 wblb dinb vdd 0 sg13g2_buf_2
* write wordline, 1.3 to 2.5 ns of each cycle
VWW ww 0 PWL(0 0 {t0+1.3n} 0 {t0+1.3n+te} {vdd} {t0+2.5n} {vdd} {t0+2.5n+te} 0
+              {t0+tc+1.3n} 0 {t0+tc+1.3n+te} {vdd} {t0+tc+2.5n} {vdd} {t0+tc+2.5n+te} 0
+              {t0+2*tc+1.3n} 0 {t0+2*tc+1.3n+te} {vdd} {t0+2*tc+2.5n} {vdd} {t0+2*tc+2.5n+te} 0)
XBWW wwl ww vdd 0 sg13g2_buf_2
XCWW wwl 0 cparasitic c={cwlw}
* read wordlines, both ports on the cell at once
.param r0='t0+2.5n+trd' r1='t0+tc+2.5n+trd' r2='t0+2*tc+2.5n+trd'
VRW rw 0 PWL(0 0 {r0} 0 {r0+te} {vdd} {r0+tpw} {vdd} {r0+tpw+te} 0
+              {r1} 0 {r1+te} {vdd} {r1+tpw} {vdd} {r1+tpw+te} 0
+              {r2} 0 {r2+te} {vdd} {r2+tpw} {vdd} {r2+tpw+te} 0)
XBRA rwla rw vdd 0 sg13g2_buf_2
XBRB rwlb rw vdd 0 sg13g2_buf_2
XCRWA rwla 0 cparasitic c={cwlr}
XCRWB rwlb 0 cparasitic c={cwlr}
* SAC: a buf_4 a port, trimmed to follow the wordline by 0.10 ns, the earliest of its window and
* the worst case for the decision. It falls with the pulse.
VSCA sca 0 PWL(0 0 {r0+tsaca} 0 {r0+tsaca+te} {vdd} {r0+tpw} {vdd} {r0+tpw+te} 0
+              {r1+tsaca} 0 {r1+tsaca+te} {vdd} {r1+tpw} {vdd} {r1+tpw+te} 0
+              {r2+tsaca} 0 {r2+tsaca+te} {vdd} {r2+tpw} {vdd} {r2+tpw+te} 0)
VSCB scb 0 PWL(0 0 {r0+tsacb} 0 {r0+tsacb+te} {vdd} {r0+tpw} {vdd} {r0+tpw+te} 0
+              {r1+tsacb} 0 {r1+tsacb+te} {vdd} {r1+tpw} {vdd} {r1+tpw+te} 0
+              {r2+tsacb} 0 {r2+tsacb+te} {vdd} {r2+tpw} {vdd} {r2+tpw+te} 0)
XBSA saca sca vdd 0 sg13g2_buf_4
XBSB sacb scb vdd 0 sg13g2_buf_4
XCSA saca 0 cparasitic c={csac}
XCSB sacb 0 cparasitic c={csac}
* load flip-flops' clock, rising at the start of cycles 1, 2 and 3
VCK ck 0 PWL(0 0 {t0+tc} 0 {t0+tc+te} {vdd} {t0+tc+2.5n} {vdd} {t0+tc+2.5n+te} 0
+              {t0+2*tc} 0 {t0+2*tc+te} {vdd} {t0+2*tc+2.5n} {vdd} {t0+2*tc+2.5n+te} 0
+              {t0+3*tc} 0 {t0+3*tc+te} {vdd})
XBCK clkf ck vdd 0 sg13g2_buf_2
VRS rs 0 PWL(0 0 0.6n 0 {0.6n+te} {vdd})
XBRS rstn rs vdd 0 sg13g2_buf_2

* --- saves ----------------------------------------------------------------------------------------
.save v(saca) v(sacb) v(rwla) v(rwlb) v(xsa.so) v(xsa.sob) v(xsb.so) v(xsb.sob) v(rda) v(rdb)
+ v(qa) v(qb) v(wwl) v(rbla) v(rblab) v(rblb) v(rblbb) v(xcell.q) v(xcell.qb) v(vbp)
.csparam vsup={vdd}
.csparam tsaca0={tsaca}
.csparam tsacb0={tsacb}
.csparam t0={t0}
.csparam tc={tc}

.control

* --- SAC trim run ---------------------------------------------------------------------------------
* to the first read only, so that each SAC lags its wordline by 0.10 ns at 50%
let vh = vsup / 2
tran 2p 4.8n 0 4p
let m = (time gt t0 + 2.5e-9) and (v(rwla) gt vh)
let trwa = vecmin(time * m + 1 * (1 - m))
let m = (time gt t0 + 2.5e-9) and (v(saca) gt vh)
let tsra = vecmin(time * m + 1 * (1 - m))
let m = (time gt t0 + 2.5e-9) and (v(rwlb) gt vh)
let trwb = vecmin(time * m + 1 * (1 - m))
let m = (time gt t0 + 2.5e-9) and (v(sacb) gt vh)
let tsrb = vecmin(time * m + 1 * (1 - m))
let tsaca2 = tsaca0 + 0.1e-9 - (tsra - trwa)
let tsacb2 = tsacb0 + 0.1e-9 - (tsrb - trwb)
alterparam tsaca = $&tsaca2
alterparam tsacb = $&tsacb2
alterparam t0 = 50e-9
reset

* --- scored run -----------------------------------------------------------------------------------
* write 1 and read 1 (not scored, the latch starts unknown), write 0 and read 0, write 1 and read 1
tran 2p 66.5n 0 4p
let t0 = 50e-9
let vh = vsup / 2
let errors = 0
let dworst = 0
let marginworst = 100
let lagworst = 0
let rdworst = 0
let swing = 0
* scored reads: cycles 1 (value 0) and 2 (value 1), both ports
foreach k 1 2
  let ts = t0 + $k * tc + 2.5e-9
  let te2 = t0 + $k * tc + tc
  let val = $k - 1
  let sg = 2 * val - 1
  let tnext = t0 + ($k + 1) * tc
  let win = (time gt ts) and (time lt te2)
  foreach p a b
    * wordline and SAC at 50%
    let m = win and (v(rwl{$p}) gt vh)
    let trwl = vecmin(time * m + 1 * (1 - m))
    let m = win and (v(sac{$p}) gt vh)
    let tsr = vecmin(time * m + 1 * (1 - m))
    let m = (time gt tsr) and (time lt te2) and (v(sac{$p}) lt vh)
    let tsf = vecmin(time * m + 1 * (1 - m))
    let m = (time gt trwl) and (time lt te2) and (v(rwl{$p}) lt vh)
    let trwf = vecmin(time * m + 1 * (1 - m))

    * split before the wordline falls: after it, the cell current stops and the amplifier would
    * resolve on its offset alone
    let dif = sg * (v(xs{$p}.so) - v(xs{$p}.sob))
    let m = (time ge tsr) and (time lt trwf) and (dif gt vh)
    let tok = vecmin(time * m + 1 * (1 - m))
    let m = (time ge tsr) and (time lt trwf) and (dif lt -vh)
    let tbad = vecmin(time * m + 1 * (1 - m))
    let m = (time ge tsr) and (time le tsf) and (sg * (v(rd{$p}) - vh) gt 0)
    let trd = vecmin(time * m + 1 * (1 - m))
    * RD in the load flip-flop after the next rising edge
    let m = (time gt tnext + 0.7e-9) and (time lt tnext + 1.2e-9)
    let qcap = mean(v(q{$p}) * m) / mean(m)
    let qbit = qcap gt vh
    * wrong: no split past VDD/2 the right way before the wordline falls, or a wrong bit captured
    let wrong = 0
    if (tok ge trwf) or (tbad lt tok) or (qbit ne val) or (tsr ge 1) or (trwf ge 1)
      let wrong = 1
    end
    let errors = errors + wrong
    let dt = tok - tsr
    if dt gt dworst
      let dworst = dt
    end
    let mp = 100 * (trwf - tok) / (trwf - trwl)
    if mp lt marginworst
      let marginworst = mp
    end
    let lag = tsr - trwl
    if lag gt lagworst
      let lagworst = lag
    end
    let dr = trd - tsr
    if dr gt rdworst
      let rdworst = dr
    end
    let m = (time ge trwl) and (time le tsf)
    let sw = vecmax(abs(v(rbl{$p}) - v(rbl{$p}b)) * m)
    if sw gt swing
      let swing = sw
    end
    let tdp = dt * 1e12
    echo "read cycle $k port $p value $&val: decision $&tdp ps, wrong $&wrong"
  end
end

* --- write time -----------------------------------------------------------------------------------
* WWL rising at 50% to Q crossing VDD/2, cycles 1 and 2 flip the cell
let wrworst = 0
foreach k 1 2
  let tw0 = t0 + $k * tc
  let m = (time gt tw0) and (time lt tw0 + 2.5e-9) and (v(wwl) gt vh)
  let tww = vecmin(time * m + 1 * (1 - m))
  let sgw = 2 * ($k - 1) - 1
  let m = (time gt tw0) and (time lt tw0 + 2.7e-9) and (sgw * (v(xcell.q) - vh) gt 0)
  let tq = vecmin(time * m + 1 * (1 - m))
  let dw = tq - tww
  if dw gt wrworst
    let wrworst = dw
  end
end

* --- figures --------------------------------------------------------------------------------------
* decision: worst SAC rise at 50% to |SO - SOB| = VDD/2, rd: SAC rise to RD at 50%
* margin: least share of the wordline pulse left after the decision
let write_ps = wrworst * 1e12
echo "write_ps = $&write_ps"
let decision_ps = dworst * 1e12
let sac_lag_ps = lagworst * 1e12
let rd_ps = rdworst * 1e12
let swing_mv = swing * 1000
echo "sac_lag_ps = $&sac_lag_ps"
echo "swing_mv = $&swing_mv"
echo "rd_ps = $&rd_ps"
echo "decision_ps = $&decision_ps"
echo "margin_pct = $&marginworst"
echo "errors = $&errors"
.endc
.end
