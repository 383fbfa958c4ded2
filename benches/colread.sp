* maprf colread: read bitline swing of the drawn column rf_colcore alone (row column_swing)
* ==================================================================================================
* colread.sp
* Read swing of the drawn column alone
* ==================================================================================================

* --- timing ---------------------------------------------------------------------------------------
* vdd, iclamp and the temperature come from the corner
* t0 first cycle, tc cycle, trd read driver input after the falling edge, tpw read pulse,
* te PWL edges, lag SAC after the wordline at 50%
* t0 leaves VBP 45 ns to settle from below, because an unsettled VBP gives stronger clamps and
* less swing. lag is the late end of SAC's 0.10 to 0.25 ns window, the worst case for swing,
* because the amplifier's input switches kick charge onto the bitlines. --at lag=0.10n runs the
* early end.
.param t0=45n tc=5n trd=0.35n tpw=1.5n te=50p lag=0.24n
* SAC drivers' input offsets after the wordline drivers', set by the trim run
.param tsaca=0.10n tsacb=0.10n

.include $ROOT/benches/ibias_sink.inc
.include $ROOT/benches/colrows.inc
* rf_bias, rf_wrdrv and port B's rf_sense are not cells of signoff/rf_colcore.toml, and the
* extracted column is flat. Their schematics are included here.
.include $ROOT/circuits/rf_bias.sp
.include $ROOT/circuits/rf_wrdrv.sp
.include $ROOT/circuits/rf_sense.sp

* --- supplies -------------------------------------------------------------------------------------
VDD vdd 0 PWL(0 0 0.3n {vdd})
* the bias reference's own supply, outside the IP
VREF vref 0 PWL(0 0 0.3n {vdd})

* --- column under test ----------------------------------------------------------------------------
* Awake: SLEEP low, WAKE high, the switched rails VDDV and VSSP at VDD and VSS
* rf_colcore: WWL0..15 RWLA0..15 RWLB0..15 WBL WBLB RBLB RBLBB SACA VBP RDA SLEEP WAKE VDD VDDV
* VSSP VSS
XCORE wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14
+ rwla15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13
+ rwlb14 rwlb15 wbl wblb rblb rblbb saca vbp rda 0 vdd vdd vdd 0 0 rf_colcore
* port B's sense path: RBL RBLB SAC VBP RD SLEEP VDD VDDV VSSP VSS
XSB rblb rblbb sacb vbp rdb 0 vdd vdd 0 0 rf_sense
* write driver: D WEN WBL WBLB VDD VSS
XWD d wen wbl wblb 0 vdd vdd 0 0 rf_wrdrv
* clamp bias, IBIAS drawn by the mirror sink
XBIAS ibias vbp 0 vdd vdd 0 rf_bias
* VISNK reads the sink's current
VISNK ibias ibias_s 0
XSINK ibias_s vref 0 ibias_sink
XCVBP vbp 0 cparasitic c={cvbp}

* --- RD loads -------------------------------------------------------------------------------------
* a flip-flop's D pin and 10 fF of wire each
XFA qa qan clkf rda rstn vdd 0 sg13g2_dfrbp_1
XFB qb qbn clkf rdb rstn vdd 0 sg13g2_dfrbp_1
XCRA rda 0 cparasitic c=10f
XCRB rdb 0 cparasitic c=10f

* --- other 15 rows --------------------------------------------------------------------------------
XROWS wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 rwla0 rwla1
+ rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwlb0 rwlb1
+ rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 vdd 0 colrows

* --- row 15, write data and SAC -------------------------------------------------------------------
* PWL sources with 50 ps edges through kit buffers
* write enable, high from the first cycle on (the registered WE)
VWEN wen_in 0 PWL(0 0 {t0+0.3n} 0 {t0+0.3n+te} {vdd})
XBWEN wen wen_in vdd 0 sg13g2_buf_2
XCWEN wen 0 cparasitic c={cwen}
* write data 0.3 ns into each cycle: 1, 0, 1, 0, 1
VD d_in 0 PWL(0 0 {t0+0.3n} 0 {t0+0.3n+te} {vdd}
+ {t0+tc+0.3n} {vdd} {t0+tc+0.3n+te} 0  {t0+2*tc+0.3n} 0 {t0+2*tc+0.3n+te} {vdd}
+ {t0+3*tc+0.3n} {vdd} {t0+3*tc+0.3n+te} 0  {t0+4*tc+0.3n} 0 {t0+4*tc+0.3n+te} {vdd})
XBD d d_in vdd 0 sg13g2_buf_2
* write wordline, 1.3 to 2.5 ns of each cycle, as PW
VWW ww_in 0 PWL(0 0
+ {t0+1.3n} 0 {t0+1.3n+te} {vdd} {t0+2.5n} {vdd} {t0+2.5n+te} 0
+ {t0+tc+1.3n} 0 {t0+tc+1.3n+te} {vdd} {t0+tc+2.5n} {vdd} {t0+tc+2.5n+te} 0
+ {t0+2*tc+1.3n} 0 {t0+2*tc+1.3n+te} {vdd} {t0+2*tc+2.5n} {vdd} {t0+2*tc+2.5n+te} 0
+ {t0+3*tc+1.3n} 0 {t0+3*tc+1.3n+te} {vdd} {t0+3*tc+2.5n} {vdd} {t0+3*tc+2.5n+te} 0
+ {t0+4*tc+1.3n} 0 {t0+4*tc+1.3n+te} {vdd} {t0+4*tc+2.5n} {vdd} {t0+4*tc+2.5n+te} 0)
XBWW wwl15 ww_in vdd 0 sg13g2_buf_2
XCWW wwl15 0 cparasitic c={cwlw}
* read pulses, trd after each falling edge for tpw
.param r0='t0+2.5n+trd' r1='t0+tc+2.5n+trd' r2='t0+2*tc+2.5n+trd' r3='t0+3*tc+2.5n+trd'
.param r4='t0+4*tc+2.5n+trd'
* port A reads in every cycle
VRA rwa_in 0 PWL(0 0 {r0} 0 {r0+te} {vdd} {r0+tpw} {vdd} {r0+tpw+te} 0
+ {r1} 0 {r1+te} {vdd} {r1+tpw} {vdd} {r1+tpw+te} 0  {r2} 0 {r2+te} {vdd} {r2+tpw} {vdd} {r2+tpw+te} 0
+ {r3} 0 {r3+te} {vdd} {r3+tpw} {vdd} {r3+tpw+te} 0  {r4} 0 {r4+te} {vdd} {r4+tpw} {vdd} {r4+tpw+te} 0)
XBRA rwla15 rwa_in vdd 0 sg13g2_buf_2
XCRWA rwla15 0 cparasitic c={cwlr}
* port B in cycles 0, 3 and 4
VRB rwb_in 0 PWL(0 0 {r0} 0 {r0+te} {vdd} {r0+tpw} {vdd} {r0+tpw+te} 0
+ {r3} 0 {r3+te} {vdd} {r3+tpw} {vdd} {r3+tpw+te} 0  {r4} 0 {r4+te} {vdd} {r4+tpw} {vdd} {r4+tpw+te} 0)
XBRB rwlb15 rwb_in vdd 0 sg13g2_buf_2
XCRWB rwlb15 0 cparasitic c={cwlr}
* SAC: a buf_4 a port, tsaca (tsacb) after the wordline driver's input, falling with the pulse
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
* load flip-flops' clock, rising at the start of cycles 1 to 5
VCK ck_in 0 PWL(0 0
+ {t0+tc} 0 {t0+tc+te} {vdd} {t0+tc+2.5n} {vdd} {t0+tc+2.5n+te} 0
+ {t0+2*tc} 0 {t0+2*tc+te} {vdd} {t0+2*tc+2.5n} {vdd} {t0+2*tc+2.5n+te} 0
+ {t0+3*tc} 0 {t0+3*tc+te} {vdd} {t0+3*tc+2.5n} {vdd} {t0+3*tc+2.5n+te} 0
+ {t0+4*tc} 0 {t0+4*tc+te} {vdd} {t0+4*tc+2.5n} {vdd} {t0+4*tc+2.5n+te} 0
+ {t0+5*tc} 0 {t0+5*tc+te} {vdd})
XBCK clkf ck_in vdd 0 sg13g2_buf_2
VRS rs_in 0 PWL(0 0 0.6n 0 {0.6n+te} {vdd})
XBRS rstn rs_in vdd 0 sg13g2_buf_2

* --- saves ----------------------------------------------------------------------------------------
* probes inside the core: RBLA, RBLAB, VSSA, XSA.SO and XSA.SOB only, labelled in the layout
.save v(xcore.vssa)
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

* --- SAC trim run ---------------------------------------------------------------------------------
* Through cycle 0's read only, to set tsaca and tsacb so that SAC follows its wordline by lag.
* A failed trim leaves the offsets, and the edge checks below then see the lag.
let tstop = r0 + 1.2e-9
tran 2p $&tstop 0 20p
* each edge at VDD/2, interpolated between time points up to 20 ps apart, 1 s where none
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

* --- scored run -----------------------------------------------------------------------------------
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
let vssa_both = 0

* --- scored reads ---------------------------------------------------------------------------------
* cycles 1 to 4, value 0 in odd cycles and 1 in even, port B in cycles 3 and 4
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
      * wordline and SAC at 50%, rising and falling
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
      * split past VDD/2 from SAC rising, the right way (tok) or the wrong way (tbad)
      let dif = sg * (so - sob)
      let m = (time ge tsr) and (time lt te2) and (dif gt vh)
      let tok = vecmin(time * m + 1 * (1 - m))
      let m = (time ge tsr) and (time lt te2) and (dif lt -vh)
      let tbad = vecmin(time * m + 1 * (1 - m))
      * RD in the load flip-flop after the next rising edge
      let m = (time gt tnext + 0.7e-9) and (time lt tnext + 1.2e-9)
      let qcap = mean(v(q{$p}) * m) / mean(m)
      let qbit = qcap gt vh
      * Wrong: no split the right way before the wordline falls, or a wrong bit captured. A read
      * with no edge or no split at all also counts in nodec.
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
      * port A's swing: largest |RBLA - RBLAB| from the wordline rising to the later of the
      * wordline and SAC falling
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
          let vs = vecmax(v(xcore.vssa) * m)
          if vs gt vssa_both
            let vssa_both = vs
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

* --- figures --------------------------------------------------------------------------------------
* swing_mv: the larger of port A alone and both ports on the cell, 999 where a read saw no decision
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
* IBIAS pin voltage and sink current over cycles 1 to 4
let m = (time gt t0 + tc) and (time lt t0 + 5 * tc)
let ibias_v = mean(v(ibias) * m) / mean(m)
let ibias_min_v = vecmin(v(ibias) * m + vsup * (1 - m))
let isink_ua = mean(i(visnk) * m) / mean(m) * 1e6
let sink_err_pct = (isink_ua / (iclamp0 * 1e6) - 1) * 100
* decision: SAC at 50% to |SO - SOB| = VDD/2, margin: decision to the wordline falling
let decision_ps = dworst * 1e12
let margin_ps = mworst * 1e12
let sac_lag_ps = lagworst * 1e12
let rd_ps = rdworst * 1e12
* VSSA's rise over the footer, both ports reading row 15
let vssa_read_mv = vssa_both * 1000
if nodec gt 0
  let vssa_read_mv = 999
end
echo "vssa_read_mv = $&vssa_read_mv"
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
