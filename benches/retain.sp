* maprf retain: a cell holds both values for 1 us with VSSA at its standby level (schematic)
* ==================================================================================================
* retain.sp
* Standby retention of one cell, both values
* ==================================================================================================

* --- timing and standby level ---------------------------------------------------------------------
* vdd comes from the corner. Each value is written through the write driver with VSSA at VSS, then
* VSSA is raised to vssa_sb for thold and lowered again (wake), and the cell is checked.
* vssa_sb is the highest VSSA that tests/cases/cellleak.sp found at the cold corners (0.506 V at
* sf_cold, 0.480 V at ss_cold), rounded up. The bench holds VSSA as a rail condition, because the
* cells' few pA take milliseconds to charge it through rf_foot at -20 C.
.param vssa_sb=0.52 thold=1u tramp=10n te=50p
.param tw1=1n tw2='tw1 + thold + 50n'
.param ts1='tw1 + 9n' ts2='tw2 + 9n'

* --- supplies -------------------------------------------------------------------------------------
VDD vdd 0 PWL(0 0 0.3n {vdd})
VSSA vssa 0 PWL(0 0 {ts1} 0 {ts1+tramp} {vssa_sb} {ts1+tramp+thold} {vssa_sb} {ts1+2*tramp+thold} 0
+ {ts2} 0 {ts2+tramp} {vssa_sb} {ts2+tramp+thold} {vssa_sb} {ts2+2*tramp+thold} 0)

* --- cell and write path --------------------------------------------------------------------------
* Read wordlines low and read bitlines at VDD, as the clamps hold them in standby. The write driver
* holds the write bitlines at VDD between writes, through its pull-ups.
* rf_cell: WWL WBL WBLB RWLA RBLA RBLAB RWLB RBLB RBLBB VDD VSSA VSS
XCELL wwl wbl wblb 0 vdd vdd 0 vdd vdd vdd vssa 0 rf_cell
* rf_wrdrv: D WEN WBL WBLB SLEEP VDD VDDV VSSP VSS
XWD d wen wbl wblb 0 vdd vdd 0 0 rf_wrdrv
* write bitlines: 15 neighbours' pass drains and 40 um of wire
XNW1 wbl  0 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.084p as=0.084p pd=1.16u ps=1.16u m=15
XNW2 wblb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.084p as=0.084p pd=1.16u ps=1.16u m=15
XCW1 wbl  0 cparasitic c=8f
XCW2 wblb 0 cparasitic c=8f

* --- write drivers' inputs ------------------------------------------------------------------------
* PWL sources with 50 ps edges through kit buffers: data 1 then 0, WEN and the 1.2 ns write
* wordline pulse of the slice (1.3 to 2.5 ns into the cycle)
VD d_in 0 PWL(0 0 {tw1} 0 {tw1+te} {vdd} {tw2} {vdd} {tw2+te} 0)
XBD d d_in vdd 0 sg13g2_buf_2
VWEN wen_in 0 PWL(0 0 {tw1+0.3n} 0 {tw1+0.3n+te} {vdd} {tw1+3n} {vdd} {tw1+3n+te} 0
+ {tw2+0.3n} 0 {tw2+0.3n+te} {vdd} {tw2+3n} {vdd} {tw2+3n+te} 0)
XBWEN wen wen_in vdd 0 sg13g2_buf_2
VWW ww_in 0 PWL(0 0 {tw1+1.3n} 0 {tw1+1.3n+te} {vdd} {tw1+2.5n} {vdd} {tw1+2.5n+te} 0
+ {tw2+1.3n} 0 {tw2+1.3n+te} {vdd} {tw2+2.5n} {vdd} {tw2+2.5n+te} 0)
XBWW wwl ww_in vdd 0 sg13g2_buf_2
* write wordline: 15 other cells' pins and 65 um
XCWW wwl 0 cparasitic c='15*0.88f + 13f'

.save v(xcell.q) v(xcell.qb) v(vssa) v(wwl)
.csparam vsup={vdd}
.csparam tw1p={tw1}
.csparam tw2p={tw2}
.csparam ts1p={ts1}
.csparam ts2p={ts2}
.csparam thp={thold}
.csparam trp={tramp}
.csparam vsb={vssa_sb}

.control
let tend = ts2p + 2 * trp + thp + 20e-9
tran 10p $&tend 0 2n
let vh = vsup / 2
let errors = 0
let dmin = vsup
let d = v(xcell.q) - v(xcell.qb)

* --- each value: written, held, woken -------------------------------------------------------------
* wrong: the write did not land before standby, or the value is lost after wake. A time window
* with no points fails the same way.
foreach k 1 2
  if $k eq 1
    let val = 1
    let tw = tw1p
    let ts = ts1p
  else
    let val = 0
    let tw = tw2p
    let ts = ts2p
  end
  let sg = 2 * val - 1
  let m = (time gt tw + 5e-9) and (time lt ts)
  let npw = mean(m) * length(m)
  let wr = 0
  if npw gt 0
    let wr = mean(sg * d * m) * length(m) / npw
  end
  let m = (time gt ts + trp) and (time lt ts + trp + thp)
  let nph = mean(m) * length(m)
  let held = vsup
  if nph gt 0
    let held = vecmin(sg * d * m + 10 * (1 - m))
  end
  let m = (time gt ts + 2 * trp + thp + 5e-9) and (time lt ts + 2 * trp + thp + 10e-9)
  let npk = mean(m) * length(m)
  let woke = 0
  if npk gt 0
    let woke = mean(sg * d * m) * length(m) / npk
  end
  let wrong = 0
  if (npw eq 0) or (nph eq 0) or (npk eq 0) or (wr lt vh) or (woke lt vh)
    let wrong = 1
  end
  let errors = errors + wrong
  if held lt dmin
    let dmin = held
  end
  let hmv = held * 1000
  echo "value $&val: written $&wr V, least |Q - QB| held $&hmv mV, after wake $&woke V"
  echo "value $&val: wrong $&wrong"
end

* --- figures --------------------------------------------------------------------------------------
* hold_mv: the smallest |Q - QB| while held, signed, so that a flipped cell prints below zero
let hold_mv = dmin * 1000
let m = (time gt ts1p + trp) and (time lt ts1p + trp + thp)
let vssa_hold_v = mean(v(vssa) * m) / mean(m)
echo "vssa_hold_v = $&vssa_hold_v"
echo "hold_mv = $&hold_mv"
echo "errors = $&errors"
.endc
.end
