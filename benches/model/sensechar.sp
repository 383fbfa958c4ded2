* maprf model parameters, sense amplifier: rf_sense's phase delay, input conductance, node
* capacitance, regeneration and latch-and-driver delay
*
* A block run of the model bench (benches/model/run.py; cells by $SIGNOFF_NETLIST, the corner by
* $SIGNOFF_HEADER). One rf_sense (schematic: SO and SOB without the wiring that the drawn column
* adds; run.py adds that capacitance in the equations, from the extracted netlist). Its read bitlines are held by 0 V-referenced
* sources at vbl (the bitlines' level under the read, from colchar.sp) plus or minus half a
* differential dv, so the sources read the currents the amplifier draws; SAC comes from a kit
* buf_4 loaded as in the macro (15 other rf_sense and the wire); VBP from rf_bias with IBIAS drawn
* by benches/ibias_sink.inc; RD drives a kit flip-flop's D pin and 10 fF, as in the benches.
*
* Four sensing pulses, SAC high 1.5 ns each, 3 ns apart:
*   p1  dv = -dvc                 RD to 0
*   p2  dv = +dvc                 RD to 1: the figures below
*   p3  dv = 0                    not scored (the amplifier resolves on its own offset)
*   p4  dv = -2 dvc               a second decision, to check the decision equation
* Prints (p2 unless said; times from edges at VDD/2; currents and rates while the mean of SO and
* SOB rises from 0.1 V to 0.3 V after S falls):
*   t_s_ps      SAC rising to S falling (the phase node)
*   t_dec_ps    S falling to |SO - SOB| = VDD/2
*   t_dec2_ps   the same in p4
*   t_out_ps    |SO - SOB| = VDD/2 to RD at VDD/2
*   isa_ua      mean current the amplifier draws from each bitline (p2)
*   disa_ua     its difference, RBL side less RBLB side (the differential input current, p2)
*   dvso_vns    the mean rate of rise of SO and SOB's mean over the same window (V/ns)
.param dvc=20m vbl=1.17 te=50p csac='15*9.2f + 13f'

.include $ROOT/benches/ibias_sink.inc

VDD vdd 0 PWL(0 0 0.3n {vdd})
VREF vref 0 PWL(0 0 0.3n {vdd})
XS rbl rblb sac vbp rd vdd 0 rf_sense
XBIAS ibias vbp vdd 0 rf_bias
XSINK ibias vref 0 ibias_sink
XFA qa qan 0 rd vdd vdd 0 sg13g2_dfrbp_1
XCRD rd 0 cparasitic c=10f

* pulse k: SAC's driver input rises at tp + (k-1) * 3 ns; the bitlines step 1 ns before it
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
XBSC sac sc_in vdd 0 sg13g2_buf_4
XCSC sac 0 cparasitic c={csac}

.save v(sac) v(xs.s) v(xs.so) v(xs.sob) v(rd) i(vbl1) i(vbl2)
.csparam vsup={vdd}
.csparam tp={tp}
.csparam tq={tq}
.csparam tsw={tsw}
.csparam dvc={dvc}

.control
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
  * SAC rising at VDD/2; S falling at VDD/2 after it
  let m = win and (v(sac) gt vh)
  let tsac = vecmin(time * m + 1 * (1 - m))
  let m = win and (time gt tsac) and (v(xs.s) lt vh)
  let ts = vecmin(time * m + 1 * (1 - m))
  * the split past VDD/2 either way, and RD's next crossing of VDD/2 after it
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
  * the amplifier's currents and SO and SOB's mean rate of rise while their mean climbs from
  * 0.1 V to 0.3 V after S falls (below the cross-coupled NMOS pair's threshold: the bitline
  * currents charge the nodes), less the currents 0.1 ns before SAC (the clamps' share)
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
* p2 (index 1) must have decided the right way (SO high) and RD must have risen; p4 too (RD low)
let so2 = mean(v(xs.so) * (time gt tp + tq + tsw - 0.1e-9) * (time lt tp + tq + tsw)) / mean((time gt tp + tq + tsw - 0.1e-9) * (time lt tp + tq + tsw))
if (tdv[1] gt tq) or (tov[1] gt tq) or (tov[1] lt -tq) or (tdv[3] gt tq) or (so2 lt vh)
  let ok = 0
end
let t_s_ps = tsv[1] * 1e12
let t_dec_ps = tdv[1] * 1e12
let t_dec2_ps = tdv[3] * 1e12
let t_out_ps = tov[1] * 1e12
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
echo "t_out_ps = $&t_out_ps"
echo "isa_ua = $&isa_ua"
echo "disa_ua = $&disa_ua"
echo "dvso_vns = $&dvso_vns"
.endc
.end
