* maprf sense: one rf_sense on one cell, reads of 0 and 1
* ==================================================================================================
* sense.sp
* Read decision of one sense path, schematic
* ==================================================================================================

* cycle k starts at t0 + k*tc: write while CLK is high, read pulse trd after its fall
* The scored run starts at t0 = 50 ns because rf_bias charges VBP from below after the supply ramp
* and needs 50 ns to come within 3 mV at the slowest corner. The SAC trim run keeps t0 = 1 ns.
.param t0=1n tc=5n trd=0.35n tpw=1.5n tsac=0.10n te=50p

* loads of the shared nets, from tests/cases/pincap_core.sp at tt
.param cwlr = '15*0.41f + 13f'
.param cwlw = '15*0.88f + 13f'
.param csac = '15*9.2f + 12f'
.param cvbp = '31*9.7f + 40f'

VDD vdd 0 PWL(0 0 0.3n {vdd})

* --- bias -----------------------------------------------------------------------------------------
.include $ROOT/benches/ibias_sink.inc
XBIAS ibias vbp 0 vdd vdd 0 rf_bias
VMIB  ibias ibs 0
XSINK ibs vdd 0 ibias_sink
XCVBP vbp 0 cparasitic c={cvbp}

* --- cell and bitlines ----------------------------------------------------------------------------
* rf_cell: WWL WBL WBLB RWLA RBLA RBLAB RWLB RBLB RBLBB VDD VSSA VSS (VSSA at VSS, awake)
* port B idle: wordline low, bitlines at VDD
XCELL wwl wbl wblb rwla rbla rblab 0 vdd vdd vdd 0 0 rf_cell

* neighbours' off read pass devices, storage node at 0 (the leaking case)
XNA1 rbla  0 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u m=15
XNA2 rblab 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u m=15

* extracted wiring of the drawn column
XCBA1 rbla  0 cparasitic c=14.1f
XCBA2 rblab 0 cparasitic c=14.1f
XCW1  wbl   0 cparasitic c=11.0f
XCW2  wblb  0 cparasitic c=11.0f

* neighbours' write pass drains
XNW1 wbl  0 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.084p as=0.084p pd=1.16u ps=1.16u m=15
XNW2 wblb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.084p as=0.084p pd=1.16u ps=1.16u m=15

* --- sense path -----------------------------------------------------------------------------------
* awake behind a column's rf_pswitch (its column sizes), whose footer and header carry this path
XSW 0 vdd vddv vssp vdd 0 rf_pswitch wfoot=16u whead=12u wdec=20u wdecp=40u
XSA rbla rblab sac vbp rd 0 vdd vddv vssp 0 rf_sense

* RD load: flip-flop D pin, wire and route to the macro edge
XCRD rd 0 cparasitic c=30f
XFF  q qn clkf rd rstn vdd 0 sg13g2_dfrbp_1

* --- drivers --------------------------------------------------------------------------------------
* write data 1, 0, 1, 0
VD  din  0 PWL(0 0 {t0+0.3n} 0 {t0+0.3n+te} {vdd} {t0+tc+0.3n} {vdd} {t0+tc+0.3n+te} 0
+              {t0+2*tc+0.3n} 0 {t0+2*tc+0.3n+te} {vdd} {t0+3*tc+0.3n} {vdd} {t0+3*tc+0.3n+te} 0)
VDB dinb 0 PWL(0 0 {t0+0.3n} 0 {t0+0.3n+te} 0 {t0+tc+0.3n} 0 {t0+tc+0.3n+te} {vdd}
+              {t0+2*tc+0.3n} {vdd} {t0+2*tc+0.3n+te} 0 {t0+3*tc+0.3n} 0 {t0+3*tc+0.3n+te} {vdd})
XBD1 wbl  din  vdd 0 sg13g2_buf_2
XBD2 wblb dinb vdd 0 sg13g2_buf_2

* write wordline, 1.3 to 2.5 ns of each cycle
.param w0='t0+1.3n' w1='t0+tc+1.3n' w2='t0+2*tc+1.3n' w3='t0+3*tc+1.3n'
VWW ww 0 PWL(0 0 {w0} 0 {w0+te} {vdd} {w0+1.2n} {vdd} {w0+1.2n+te} 0
+              {w1} 0 {w1+te} {vdd} {w1+1.2n} {vdd} {w1+1.2n+te} 0
+              {w2} 0 {w2+te} {vdd} {w2+1.2n} {vdd} {w2+1.2n+te} 0
+              {w3} 0 {w3+te} {vdd} {w3+1.2n} {vdd} {w3+1.2n+te} 0)
XBWW wwl ww vdd 0 sg13g2_buf_2
XCWW wwl 0 cparasitic c={cwlw}

* read wordline
.param r0='t0+2.5n+trd' r1='t0+tc+2.5n+trd' r2='t0+2*tc+2.5n+trd' r3='t0+3*tc+2.5n+trd'
VRW rw 0 PWL(0 0 {r0} 0 {r0+te} {vdd} {r0+tpw} {vdd} {r0+tpw+te} 0
+              {r1} 0 {r1+te} {vdd} {r1+tpw} {vdd} {r1+tpw+te} 0
+              {r2} 0 {r2+te} {vdd} {r2+tpw} {vdd} {r2+tpw+te} 0
+              {r3} 0 {r3+te} {vdd} {r3+tpw} {vdd} {r3+tpw+te} 0)
XBRW rwla rw vdd 0 sg13g2_buf_2
XCRW rwla 0 cparasitic c={cwlr}

* SAC: its input tsac after the wordline's, trimmed by the first run so that SAC at VDD/2 lags
* the wordline at VDD/2 by 0.10 ns, the earliest of its window; it falls with the pulse
VSC sc 0 PWL(0 0 {r0+tsac} 0 {r0+tsac+te} {vdd} {r0+tpw} {vdd} {r0+tpw+te} 0
+              {r1+tsac} 0 {r1+tsac+te} {vdd} {r1+tpw} {vdd} {r1+tpw+te} 0
+              {r2+tsac} 0 {r2+tsac+te} {vdd} {r2+tpw} {vdd} {r2+tpw+te} 0
+              {r3+tsac} 0 {r3+tsac+te} {vdd} {r3+tpw} {vdd} {r3+tpw+te} 0)
XBSC sac sc vdd 0 sg13g2_buf_4
XCSC sac 0 cparasitic c={csac}

* flip-flop clock, rising at the start of cycles 1 to 4; reset released at 0.6 ns
VCK ck 0 PWL(0 0 {t0+tc} 0 {t0+tc+te} {vdd} {t0+tc+2.5n} {vdd} {t0+tc+2.5n+te} 0
+              {t0+2*tc} 0 {t0+2*tc+te} {vdd} {t0+2*tc+2.5n} {vdd} {t0+2*tc+2.5n+te} 0
+              {t0+3*tc} 0 {t0+3*tc+te} {vdd} {t0+3*tc+2.5n} {vdd} {t0+3*tc+2.5n+te} 0
+              {t0+4*tc} 0 {t0+4*tc+te} {vdd})
XBCK clkf ck vdd 0 sg13g2_buf_2
VRS  rs 0 PWL(0 0 0.6n 0 {0.6n+te} {vdd})
XBRS rstn rs vdd 0 sg13g2_buf_2

.save v(sac) v(rwla) v(xsa.so) v(xsa.sob) v(rd) v(q) v(rbla) v(rblab) v(vddv) v(vssp)
.csparam vsup={vdd}
.csparam tsac0={tsac}
.csparam tc={tc}

* --- measures -------------------------------------------------------------------------------------
* Every measure below is a vector search, so a read that never decides still prints its figures.
.control
* SAC trim, to the first read only
let vh = vsup / 2
tran 2p 4.8n 0 4p
let m = (time gt 3.5e-9) and (v(rwla) gt vh)
let trw = vecmin(time * m + 1 * (1 - m))
let m = (time gt 3.5e-9) and (v(sac) gt vh)
let tsr = vecmin(time * m + 1 * (1 - m))
let tsac2 = tsac0 + 0.1e-9 - (tsr - trw)
alterparam tsac = $&tsac2
alterparam t0 = 50e-9

* scored run
reset
tran 2p 71.5n 0 4p
let t0 = 50e-9
let vh = vsup / 2
let errors = 0
let dworst = 0
let swing = 0

* cycles 1 and 3 read 0, cycle 2 reads 1, each after the opposite value
foreach k 1 2 3
  let val = $k eq 2
  let sg = 2 * val - 1
  let ts = t0 + $k * tc + 2.5e-9
  let tnext = t0 + ($k + 1) * tc
  let win = (time gt ts) and (time lt tnext)

  * wordline rise and fall, SAC rise, all at VDD/2
  let m = win and (v(rwla) gt vh)
  let trwr = vecmin(time * m + 1 * (1 - m))
  let m = (time gt trwr) and (time lt tnext) and (v(rwla) lt vh)
  let trwf = vecmin(time * m + 1 * (1 - m))
  let m = win and (v(sac) gt vh)
  let tsr = vecmin(time * m + 1 * (1 - m))

  * split the right way, and the wrong way, before the wordline falls
  let dif = sg * (v(xsa.so) - v(xsa.sob))
  let m = (time ge tsr) and (time lt trwf) and (dif gt vh)
  let tok = vecmin(time * m + 1 * (1 - m))
  let m = (time ge tsr) and (time lt trwf) and (dif lt -vh)
  let tbad = vecmin(time * m + 1 * (1 - m))

  * decision either way; undecided counts the rest of the cycle
  let m = (time ge tsr) and (time lt tnext) and (abs(dif) gt vh)
  let tdec = vecmin(time * m + tnext * (1 - m))

  * RD as captured after the next rising edge
  let m = (time gt tnext + 0.7e-9) and (time lt tnext + 1.2e-9)
  let qbit = (mean(v(q) * m) / mean(m)) gt vh

  let wrong = 0
  if (tok ge 1) or (tbad lt tok) or (qbit ne val) or (trwf ge 1) or (tsr ge 1)
    let wrong = 1
  end
  let errors = errors + wrong
  let dt = tdec - tsr
  if dt gt dworst
    let dworst = dt
  end
  let m = (time ge trwr) and (time le trwf)
  let sw = vecmax(abs(v(rbla) - v(rblab)) * m)
  if sw gt swing
    let swing = sw
  end
  let tdp = dt * 1e12
  let lagp = (tsr - trwr) * 1e12
  echo "read cycle $k value $&val: SAC lag $&lagp ps, decision $&tdp ps, wrong $&wrong"
end

let decision_ps = dworst * 1e12
let swing_mv = swing * 1000
echo "swing_mv = $&swing_mv"
echo "decision_ps = $&decision_ps"
echo "errors = $&errors"
.endc
.end
