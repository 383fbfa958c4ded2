* maprf model parameters, sense amplifier: phase delay, input conductance, node capacitance, decision
* ==================================================================================================
* sensechar.sp
* Sense amplifier parameters of the model
* ==================================================================================================

* --- sense path -----------------------------------------------------------------------------------
* A block run of benches/model/run.py, which adds the corner and the cells and sets vbl from
* colchar.sp. One rf_sense schematic, without the drawn column's wiring on SO and SOB (run.py adds
* it in the equations). Its bitlines are sources at vbl plus or minus half a differential, so they
* read the currents the amplifier draws.
.param dvc=20m vbl=1.17 te=50p csac='15*9.2f + 13f'

.include $ROOT/benches/ibias_sink.inc

VDD vdd 0 PWL(0 0 0.3n {vdd})
VREF vref 0 PWL(0 0 0.3n {vdd})
* VBP from rf_bias and the mirror sink, RD into a flip-flop's D pin and 10 fF; rf_sense awake on
* ideal rails (SLEEP low, VDDV on vdd, VSSP on 0), the model's parameters being those of the block
XS rbl rblb sac vbp rd 0 vdd vdd 0 0 rf_sense
XBIAS ibias vbp 0 vdd vdd 0 rf_bias
XSINK ibias vref 0 ibias_sink
XFA qa qan 0 rd vdd vdd 0 sg13g2_dfrbp_1
XCRD rd 0 cparasitic c=10f

* --- sensing pulses -------------------------------------------------------------------------------
* SAC high 1.5 ns from tp + (k-1) * 3 ns, the bitlines stepping 1 ns before it
*   p1  dv = -dvc     RD to 0
*   p2  dv = +dvc     RD to 1, the figures
*   p3  dv = 0        not scored, the amplifier resolves on its own offset
*   p4  dv = -2 dvc   a second decision, to check the decision equation
.param tp=40n tq=3n tsw=1.5n
VBL1 rbl 0 PWL(0 {vbl} {tp-1n} {vbl} {tp-1n+te} {vbl-dvc/2}
+ {tp+tq-1n} {vbl-dvc/2} {tp+tq-1n+te} {vbl+dvc/2}
+ {tp+2*tq-1n} {vbl+dvc/2} {tp+2*tq-1n+te} {vbl}
+ {tp+3*tq-1n} {vbl} {tp+3*tq-1n+te} {vbl-dvc})
VBL2 rblb 0 PWL(0 {vbl} {tp-1n} {vbl} {tp-1n+te} {vbl+dvc/2}
+ {tp+tq-1n} {vbl+dvc/2} {tp+tq-1n+te} {vbl-dvc/2}
+ {tp+2*tq-1n} {vbl-dvc/2} {tp+2*tq-1n+te} {vbl}
+ {tp+3*tq-1n} {vbl} {tp+3*tq-1n+te} {vbl+dvc})
VSC sc_in 0 PWL(0 0
+ {tp} 0 {tp+te} {vdd} {tp+tsw} {vdd} {tp+tsw+te} 0
+ {tp+tq} 0 {tp+tq+te} {vdd} {tp+tq+tsw} {vdd} {tp+tq+tsw+te} 0
+ {tp+2*tq} 0 {tp+2*tq+te} {vdd} {tp+2*tq+tsw} {vdd} {tp+2*tq+tsw+te} 0
+ {tp+3*tq} 0 {tp+3*tq+te} {vdd} {tp+3*tq+tsw} {vdd} {tp+3*tq+tsw+te} 0)
* SAC's buf_4 loaded as in the macro, 15 other rf_sense and the wire
XBSC sac sc_in vdd 0 sg13g2_buf_4
XCSC sac 0 cparasitic c={csac}

.save v(sac) v(xs.s) v(xs.so) v(xs.sob) v(rd) i(vbl1) i(vbl2)
.csparam vsup={vdd}
.csparam tp={tp}
.csparam tq={tq}
.csparam tsw={tsw}
.csparam dvc={dvc}

.control

* --- pulses ---------------------------------------------------------------------------------------
let tstop = tp + 4 * tq
tran 1p $&tstop 0 5p
let vh = vsup / 2
let dso = v(xs.so) - v(xs.sob)
let ia = -i(vbl1) * 1e6
let ib = -i(vbl2) * 1e6
let ok = 1
let tsv = vector(4)
let tdv = vector(4)
let tov = vector(4)
let iav = vector(4)
let ibv = vector(4)
let slv = vector(4)
foreach k 0 1 2 3
  let ta = tp + $k * tq
  let tb = ta + tq
  let win = (time gt ta) and (time lt tb)
  * SAC rising and then S falling, at VDD/2
  let m = win and (v(sac) gt vh)
  let tsac = vecmin(time * m + 1 * (1 - m))
  let m = win and (time gt tsac) and (v(xs.s) lt vh)
  let ts = vecmin(time * m + 1 * (1 - m))
  * split past VDD/2 either way, then RD's next crossing of VDD/2
  let m = win and (time gt ts) and (abs(dso) gt vh)
  let tdec = vecmin(time * m + 1 * (1 - m))
  let rd0 = mean(v(rd) * win * (time lt tsac)) / mean(win * (time lt tsac))
  let m = win and (time gt tsac) and (abs(v(rd) - rd0) gt vh)
  let tout = vecmin(time * m + 1 * (1 - m))
  if (tsac ge 1) or (ts ge 1)
    let ok = 0
  end
  let tsv[$k] = ts - tsac
  let tdv[$k] = tdec - ts
  let tov[$k] = tout - tdec
  * Currents and the rate of rise while SO and SOB's mean climbs from 0.1 to 0.3 V after S falls,
  * below the NMOS pair's threshold, where the bitline currents alone charge the nodes. The
  * currents 0.1 ns before SAC, the clamps' share, are taken off.
  let vc = (v(xs.so) + v(xs.sob)) / 2
  let m = win and (time gt ts) and (vc gt 0.1)
  let tc1 = vecmin(time * m + 1 * (1 - m))
  let m = win and (time gt ts) and (vc gt 0.3)
  let tc2 = vecmin(time * m + 1 * (1 - m))
  if (tc1 ge 1) or (tc2 ge 1) or (tc2 le tc1)
    let ok = 0
    let tc2 = tc1 + 1e-12
  end
  let m1 = (time ge tc1) and (time le tc2)
  let m0 = (time ge tsac - 0.15e-9) and (time le tsac - 0.05e-9)
  let iav[$k] = mean(ia * m1) / mean(m1) - mean(ia * m0) / mean(m0)
  let ibv[$k] = mean(ib * m1) / mean(m1) - mean(ib * m0) / mean(m0)
  let slv[$k] = 0.2 / (tc2 - tc1) * 1e-9
end

* --- figures --------------------------------------------------------------------------------------
* p2 (index 1) must decide the right way with SO high and RD rising, and p4 with RD falling
let so2 = mean(v(xs.so) * (time gt tp + tq + tsw - 0.1e-9) * (time lt tp + tq + tsw)) / mean((time gt tp + tq + tsw - 0.1e-9) * (time lt tp + tq + tsw))
if (tdv[1] gt tq) or (tov[1] gt tq) or (tov[1] lt -tq) or (tdv[3] gt tq) or (so2 lt vh)
  let ok = 0
end
* t_s: SAC to S, t_dec: S to |SO - SOB| = VDD/2 (RD's crossing after it only shows that the path
* acted: the model's t_out comes from outchar.sp, on the column's own rails)
* isa: mean current from each bitline, disa: RBL side less RBLB side, dvso: V/ns
let t_s_ps = tsv[1] * 1e12
let t_dec_ps = tdv[1] * 1e12
let t_dec2_ps = tdv[3] * 1e12
let isa_ua = (iav[1] + ibv[1]) / 2
let disa_ua = iav[1] - ibv[1]
let dvso_vns = slv[1]
if ok eq 0
  echo "sensechar: the amplifier did not act as expected (no SAC or S edge, no decision, or a wrong one)"
  let t_dec_ps = -1
end
echo "t_s_ps = $&t_s_ps"
echo "t_dec_ps = $&t_dec_ps"
echo "t_dec2_ps = $&t_dec2_ps"
echo "isa_ua = $&isa_ua"
echo "disa_ua = $&disa_ua"
echo "dvso_vns = $&dvso_vns"
.endc
.end
