* maprf wake: clamp bias parked in standby and woken by rf_sleep (schematic)
* ==================================================================================================
* wake.sp
* Clamp bias recovery from standby
* ==================================================================================================

.include $ROOT/benches/ibias_sink.inc

.csparam vsup={vdd}
.csparam iclamp0={iclamp}

* --- supplies -------------------------------------------------------------------------------------
* vddb rf_bias, vddc the clamps, vdds the sequencer, vdd the switch loads, vddt the drivers, vref the
* chip's reference
VDDB vddb 0 PWL(0 0 0.1n {vdd})
VDDC vddc 0 PWL(0 0 0.1n {vdd})
VDDS vdds 0 PWL(0 0 0.1n {vdd})
VDD  vdd  0 PWL(0 0 0.1n {vdd})
VDDT vddt 0 PWL(0 0 0.1n {vdd})
VREF vref 0 PWL(0 0 0.1n {vdd})

* --- bias, sink and clamp gates -------------------------------------------------------------------
* as tests/cases/biasup.sp: the 64 clamp gates with their drains at VDD, VBP's wire; the clamps on
* their own supply, whose current in standby is their gate current into the parked VBP
XBIAS ibias vbp sleep rsti_n vddb 0 rf_bias
VISNK ibias ibs 0
XSINK ibs vref 0 ibias_sink
XCL vddc vbp vddc vddc sg13_lv_pmos w=3u l=0.13u ad=0.84p as=0.84p pd=6.56u ps=6.56u m=64
XCW vbp 0 cparasitic c=40f

* --- sequencer and its loads ----------------------------------------------------------------------
* The clock runs only around the entry (edges 1192.5 to 1212.5 ns); SLP rises 0.2 ns after the edge
* of 1202.5 ns, is taken at 1207.5 ns, and falls at 2000 ns with the clock stopped low.
VCK ck_in 0 PULSE(0 {vdd} 1192.475n 50p 50p 2.45n 5n 5)
XBCK clk ck_in vddt 0 sg13g2_buf_2
VSLP slp_in 0 PWL(0 0 1202.675n 0 1202.725n {vdd} 1999.975n {vdd} 2000.025n 0)
XBSLP slp slp_in vddt 0 sg13g2_buf_2
VRST rst_n 0 PWL(0 0 8n 0 8.05n {vdd})
XSEQ clk slp rst_n sleep wake pen rsti_n vdds 0 rf_sleep
* SLEEP: headers, keepers and wire (rf_bias's park is in XBIAS); WAKE: footers and wire
XHD  vddv sleep vdd vdd sg13_hv_pmos w=400u l=0.4u ad=136p as=136p pd=801u ps=801u
XKP  0 sleep 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u m=48
XWS  sleep 0 cparasitic c=20f
XCV  vddv 0 cparasitic c=20p
XFP  vssp wake 0 0 sg13_hv_nmos w=600u l=0.45u ad=204p as=204p pd=1201u ps=1201u
XFC  vssa wake 0 0 sg13_lv_nmos w=6u l=0.13u ad=1.68p as=1.68p pd=12.56u ps=12.56u m=16
XWW  wake 0 cparasitic c=20f
XCP  vssp 0 cparasitic c=10p
XCA  vssa 0 cparasitic c=2p

.save v(vbp) v(ibias) v(sleep) v(slp) i(visnk) i(vddb) i(vddc)

.control
tran 0.1n 3.5u 0 1n
let vh = vsup / 2
let errors = 0

* --- awake before standby, parked, and the bias's own draw in standby -----------------------------
meas tran vbp_awake find v(vbp) at=1190n
meas tran vbp_park min v(vbp) from=1300n to=1990n
* rf_bias's supply current in standby less the reference's own iclamp, which flows through the
* master to the sink, taken point by point so that the two ~20 uA currents cancel in full precision
let ibnet = -i(vddb) - i(visnk)
meas tran ibn avg ibnet from=1500n to=1990n
let vbp_awake_v = vbp_awake
* parked at VDD: the distance below it
let vbp_park_mv = (vsup - vbp_park) * 1e3
let bias_standby_pa = ibn * 1e12
meas tran icl_sb avg i(vddc) from=1500n to=1990n
meas tran icl_aw avg i(vddc) from=1000n to=1190n
let clamp_gate_standby_pa = -icl_sb * 1e12
let clamp_gate_awake_pa = -icl_aw * 1e12
if vbp_park_mv gt 10
  echo "* VBP not parked in standby"
  let errors = errors + 1
end

* --- wake -----------------------------------------------------------------------------------------
let tslp = -1
meas tran tslp when v(slp)=$&vh fall=1 td=1900n
meas tran vbpf find v(vbp) at=3.4u
let vbp_final_v = vbpf
* wake_settle_ns: the last time after SLP falls that VBP is over 5 mV from its final value. A VBP
* that never enters that band, or an exit that never came, prints 2000, which fails any wake budget.
let wake_settle_ns = 2000
if tslp gt 0
  let dv = abs(v(vbp) - vbpf)
  let out = (time - tslp) * (dv gt 0.005) * (time gt tslp)
  let wake_settle_ns = vecmax(out) * 1e9
  if wake_settle_ns gt 1390
    let wake_settle_ns = 2000
  end
else
  echo "* SLP's fall not seen"
  let errors = errors + 1
end
* overshoot once the kick has ended (RSTI_N is released within 60 ns of SLP's fall at every corner)
meas tran vbp_peak max v(vbp) from=2100n to=3400n
let vbp_overshoot_mv = (vbp_peak - vbpf) * 1e3
let vbp_shift_mv = (vbpf - vbp_awake) * 1e3
if abs(vbp_shift_mv) gt 5
  echo "* VBP after wake differs from VBP before standby"
  let errors = errors + 1
end
meas tran isk_end find i(visnk) at=3.4u
let sink_err_pct = (isk_end / iclamp0 - 1) * 100

echo "vbp_awake_v = $&vbp_awake_v"
echo "vbp_park_mv = $&vbp_park_mv"
echo "bias_standby_pa = $&bias_standby_pa"
echo "clamp_gate_standby_pa = $&clamp_gate_standby_pa"
echo "clamp_gate_awake_pa = $&clamp_gate_awake_pa"
echo "vbp_final_v = $&vbp_final_v"
echo "vbp_shift_mv = $&vbp_shift_mv"
echo "vbp_overshoot_mv = $&vbp_overshoot_mv"
echo "wake_settle_ns = $&wake_settle_ns"
echo "sink_err_pct = $&sink_err_pct"
echo "errors = $&errors"
.endc
.end
