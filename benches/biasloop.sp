* maprf rf_bias loop gain and phase margin, loop broken for AC at the master's gate (schematic)
*
* rf_bias is a loop: the master PMOS (gate G, source VDD, drain IBIAS, where the chip's sink draws
* iclamp out) takes its gate from VBP, and VBP follows IBIAS through the level-shift diode PMOS
* (XMS) loaded by the rhigh to VSS, the MIM, the wire and the macro's 64 clamp gates. A rising
* IBIAS lifts VBP and throttles the master: negative feedback. This deck holds three copies of the
* bias, each with the benches' cascoded sink (benches/ibias_sink.inc) on IBIAS, the 64 clamps
* (3 um x 0.13 um PMOS, one instance of m = 64, as tests/cases/biasup.sp draws them) and VBP's
* wire (about 200 um at 0.2 fF/um) on VBP:
*   A  rf_bias_core, the loop broken at G: 1 GH from VBP to G carries the DC point, and the AC test
*      voltage reaches G through 1 F. Loop gain T = -v(vbpa)/v(ga).
*   B  the same break with G held at AC ground through its 1 F, an AC test current into VBP:
*      the open-loop impedance Zol = v(vbpb).
*   C  rf_bias itself (G on VBP, as the macro uses it), the same test current: Zcl = v(vbpc).
*      Zcl = Zol / (1 + T) when G draws no current, so Zol/Zcl - 1 is the loop gain again,
*      measured on the closed bias with the master's gate load where it really is.
* The break is valid: G is the master's gate alone (about 1 fF against 0.52 pF on VBP); 1 GH is
* 6.3 GOhm at 1 Hz against VBP's 0.18 MOhm, and 1 F is 0.16 Ohm there, so G follows the test voltage
* and the break injects nothing into VBP; and the DC point is kept (copies A and C agree within a
* microvolt). The two estimates agree within 0.4 degrees at every corner; apart by more than 2,
* the deck fails its figure.
* Clamp drains at VDD: idle bitlines sit at VDD, where each clamp (deep triode) shows its whole
* gate capacitance to AC ground; a read pulls a bitline at most 60 mV lower, and with the drains at
* VDD - 60 mV the figures moved by 0.02 MHz and 0.004 degrees (tt).
*
* An .op, then .ac from 1 Hz to 10 GHz, 50 points a decade. It prints:
*   ibias_v, vbp_v, vbp_closed_v  the operating point (copy A; C for vbp_closed_v);
*                                 dc_point_diff_uv, A's VBP less C's
*   dc_loop_gain_db               |T| at 1 Hz
*   ugf_mhz, phase_margin_deg     where |T| falls through 1, and 180 + phase(T) there, the phase
*                                 unwrapped from 0 at 1 Hz (cph); over several falls, the worst
*   phase_margin_check_deg        the same from Zol/Zcl - 1 (copy C, rf_bias closed)
*   phase_min_deg                 the lowest phase of T up to 10 GHz
*   gain_margin_db                -|T| in dB where the phase first falls through -180 degrees,
*                                 printed only if it does (a comment line says when it does not)
* Failing figures: a T that never falls through 0 dB, a phase at 1 Hz away from 0 (positive
* feedback), or the two estimates apart by over 2 degrees print phase_margin_deg = 0 with a comment
* line. The crossings are found by a loop over the points, not by .meas, so nothing fails silently.
*
* Hand estimate at tt (this deck's operating point, schematic): master gm 73.8 uS, gds 6.8 uS;
* XMS gm 8.9 uS (IBIAS to VBP, 0.46 uA); the rhigh 1.54 uS (0.65 MOhm); the sink's output 0.3 uS;
* VBP 0.52 pF to VSS (MIM 0.15 pF, clamp gates ~0.31, wire 0.04, the rest); IBIAS a few fF to VSS
* and XMS's gate, 11 fF, to VBP.
*   DC: T0 = gm gs / ((gds + gk)(gs + gr) + gs gr) = 73.8 x 8.9 / (7.1 x 10.4 + 8.9 x 1.54) = 7.5,
*       17.5 dB (simulated 17.52): low, set by the master's short channel; iclamp is set by the
*       sink, not by this gain.
*   p1 (VBP node): 0.52 pF against XMS's gm plus, seen through it, the master's gds: 1.7 MHz
*       (simulated: T's phase -45 degrees at 1.66 MHz). UGF ~ T0 p1 = 12.5 MHz (simulated 12.3).
*   p2 (IBIAS node): its few fF against XMS's gm and the master's gds, ~175 MHz, and XMS's gate
*       capacitance puts a zero beside it (gs / 11 fF, ~130 MHz): p2 costs almost no phase.
*   Phase margin ~99 degrees by hand, 94.6 simulated; the poles above 1 GHz take the rest (T's
*   phase is -116 degrees at 10 GHz).
* Measured on the schematic (signoff sim signoff/maprf.toml biasloop --corner C): phase margin
* 93.2 (ss_cold) to 98.2 degrees (ff_hot), UGF 9.5 to 13.1 MHz, no -180 degree crossing to 10 GHz.

.include $ROOT/benches/ibias_sink.inc

VDD vdd 0 {vdd}
VREF vref 0 {vdd}

* copy A: the loop broken at G, the AC test voltage on G (T = -v(vbpa)/v(ga))
XBIASA ibiasa vbpa ga vdd 0 rf_bias_core
XSINKA ibiasa vref 0 ibias_sink
XCLA vdd vbpa vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.84p as=0.84p pd=6.56u ps=6.56u m=64
XCWA vbpa 0 cparasitic c=40f
LBRKA vbpa ga 1e9
CINJA inja ga 1
VINJA inja 0 dc 0 ac 1

* copy B: the same break, G held at AC ground, an AC test current into VBP: Zol = v(vbpb)
XBIASB ibiasb vbpb gb vdd 0 rf_bias_core
XSINKB ibiasb vref 0 ibias_sink
XCLB vdd vbpb vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.84p as=0.84p pd=6.56u ps=6.56u m=64
XCWB vbpb 0 cparasitic c=40f
LBRKB vbpb gb 1e9
CINJB injb gb 1
VINJB injb 0 dc 0 ac 0
ITB 0 vbpb dc 0 ac 1

* copy C: rf_bias as the macro uses it (loop closed), the same AC test current into VBP:
* Zcl = v(vbpc)
XBIASC ibiasc vbpc vdd 0 rf_bias
XSINKC ibiasc vref 0 ibias_sink
XCLC vdd vbpc vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.84p as=0.84p pd=6.56u ps=6.56u m=64
XCWC vbpc 0 cparasitic c=40f
ITC 0 vbpc dc 0 ac 1

.save v(ibiasa) v(vbpa) v(ga) v(vbpb) v(ibiasc) v(vbpc)

.control
op
let ibias_v = v(ibiasa)
let vbp_v = v(vbpa)
let vbp_closed_v = v(vbpc)
let dc_point_diff_uv = (v(vbpa) - v(vbpc)) * 1e6
echo "ibias_v = $&ibias_v"
echo "vbp_v = $&vbp_v"
echo "vbp_closed_v = $&vbp_closed_v"
echo "dc_point_diff_uv = $&dc_point_diff_uv"

ac dec 50 1 10g
let fr = real(frequency)
let npt = length(fr)
let ta = -v(vbpa) / v(ga)
let tb = v(vbpb) / v(vbpc) - 1
let dc_loop_gain_db = db(ta[0])
let dc_phase_deg = cph(ta)[0] * 180 / pi

* the phase margin of each estimate: the worst over every 0 dB crossing going down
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

* the gain margin at the first -180 degree crossing of the phase, if there is one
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
