* maprf rf_bias loop gain and phase margin, loop broken for AC at the master's gate (schematic)
* ==================================================================================================
* biasloop.sp
* Loop gain and phase margin of rf_bias
* ==================================================================================================

.include $ROOT/benches/ibias_sink.inc

VDD vdd 0 {vdd}
VREF vref 0 {vdd}

* --- three copies of the bias ---------------------------------------------------------------------
* Each has the mirror sink on IBIAS and, on VBP, the macro's 64 clamp gates (one instance of m = 64)
* and 200 um of wire. The clamp drains sit at VDD, as idle bitlines do, where each clamp shows its
* whole gate capacitance.

* copy A: loop broken at G, AC test voltage on G, T = -v(vbpa)/v(ga)
* 1 GH carries the DC point to G, and 1 F brings the test voltage. At 1 Hz they are 6.3 GOhm and
* 0.16 Ohm against VBP's 0.18 MOhm, so the break injects nothing into VBP.
XBIASA ibiasa vbpa ga 0 vdd vdd 0 rf_bias_core
XSINKA ibiasa vref 0 ibias_sink
XCLA vdd vbpa vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.84p as=0.84p pd=6.56u ps=6.56u m=64
XCWA vbpa 0 cparasitic c=40f
LBRKA vbpa ga 1e9
CINJA inja ga 1
VINJA inja 0 dc 0 ac 1

* copy B: the same break with G at AC ground, AC test current into VBP, Zol = v(vbpb)
XBIASB ibiasb vbpb gb 0 vdd vdd 0 rf_bias_core
XSINKB ibiasb vref 0 ibias_sink
XCLB vdd vbpb vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.84p as=0.84p pd=6.56u ps=6.56u m=64
XCWB vbpb 0 cparasitic c=40f
LBRKB vbpb gb 1e9
CINJB injb gb 1
VINJB injb 0 dc 0 ac 0
ITB 0 vbpb dc 0 ac 1

* copy C: rf_bias closed, as the macro uses it, the same test current, Zcl = v(vbpc)
* Zol/Zcl - 1 is the loop gain again, because Zcl = Zol / (1 + T) while G draws no current.
XBIASC ibiasc vbpc 0 vdd vdd 0 rf_bias
XSINKC ibiasc vref 0 ibias_sink
XCLC vdd vbpc vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.84p as=0.84p pd=6.56u ps=6.56u m=64
XCWC vbpc 0 cparasitic c=40f
ITC 0 vbpc dc 0 ac 1

.save v(ibiasa) v(vbpa) v(ga) v(vbpb) v(ibiasc) v(vbpc)

.control

* --- operating point ------------------------------------------------------------------------------
* copies A and C must agree, so dc_point_diff_uv shows that the break keeps the DC point
op
let ibias_v = v(ibiasa)
let vbp_v = v(vbpa)
let vbp_closed_v = v(vbpc)
let dc_point_diff_uv = (v(vbpa) - v(vbpc)) * 1e6
echo "ibias_v = $&ibias_v"
echo "vbp_v = $&vbp_v"
echo "vbp_closed_v = $&vbp_closed_v"
echo "dc_point_diff_uv = $&dc_point_diff_uv"

* --- loop gain ------------------------------------------------------------------------------------
* 1 Hz to 10 GHz, T from the break (ta) and from Zol/Zcl - 1 (tb)
ac dec 50 1 10g
let fr = real(frequency)
let npt = length(fr)
let ta = -v(vbpa) / v(ga)
let tb = v(vbpb) / v(vbpc) - 1
let dc_loop_gain_db = db(ta[0])
let dc_phase_deg = cph(ta)[0] * 180 / pi

* phase margin of each estimate, the worst over every 0 dB crossing going down, with the phase
* unwrapped from 0 at 1 Hz
let pm = vector(2)
let fu = vector(2)
let k = 0
while k < 2
  if k = 0
    let tdb = db(ta)
    let tph = cph(ta) * 180 / pi
  else
    let tdb = db(tb)
    let tph = cph(tb) * 180 / pi
  end
  let pmk = 1e3
  let fuk = 0
  let i = 1
  while i < npt
    if tdb[i-1] ge 0 & tdb[i] lt 0
      let x = tdb[i-1] / (tdb[i-1] - tdb[i])
      let fx = 10^(log10(fr[i-1]) + x * (log10(fr[i]) - log10(fr[i-1])))
      let px = 180 + tph[i-1] + x * (tph[i] - tph[i-1])
      if px lt pmk
        let pmk = px
        let fuk = fx
      end
    end
    let i = i + 1
  end
  let pm[k] = pmk
  let fu[k] = fuk
  let k = k + 1
end

* Failing figures: a T that never falls through 0 dB, a phase at 1 Hz away from 0 (positive
* feedback), or the two estimates apart by over 2 degrees.
let tdb = db(ta)
let tph = cph(ta) * 180 / pi
let phase_min_deg = vecmin(tph)
let phase_margin_deg = pm[0]
let phase_margin_check_deg = pm[1]
let ugf_mhz = fu[0] / 1e6
if fu[0] eq 0
  echo "* the loop gain never crosses 0 dB going down between 1 Hz and 10 GHz: failing figure"
  let phase_margin_deg = 0
  let phase_margin_check_deg = 0
  let ugf_mhz = 0
end
if abs(dc_phase_deg) gt 90
  echo "* the loop gain's phase at 1 Hz is not near 0: not negative feedback, failing figure"
  let phase_margin_deg = 0
end
if abs(phase_margin_deg - phase_margin_check_deg) gt 2
  echo "* the break at G and the closed rf_bias disagree by over 2 degrees: failing figure"
  let phase_margin_deg = 0
end
echo "dc_loop_gain_db = $&dc_loop_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "phase_margin_check_deg = $&phase_margin_check_deg"
echo "phase_min_deg = $&phase_min_deg"

* --- gain margin ----------------------------------------------------------------------------------
* at the first -180 degree crossing of the phase, printed only where there is one
let gmk = 1e3
let i = 1
while i < npt
  if tph[i-1] gt -180 & tph[i] le -180
    let x = (tph[i-1] + 180) / (tph[i-1] - tph[i])
    let gmk = -(tdb[i-1] + x * (tdb[i] - tdb[i-1]))
    let i = npt
  end
  let i = i + 1
end
if gmk lt 1e3
  let gain_margin_db = gmk
  echo "gain_margin_db = $&gain_margin_db"
else
  echo "* no -180 degree phase crossing between 1 Hz and 10 GHz: gain margin not bounded in range"
end
.endc
.end
