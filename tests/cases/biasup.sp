* maprf rf_bias start-up after a fast supply ramp, with the macro's 64 clamp gates on VBP (schematic)
*
* rf_bias draws VBP from the current that the chip's sink pulls out of IBIAS (benches/
* ibias_sink.inc). Its master PMOS takes its gate from VBP through a level-shift diode; VBP can be
* pulled up fast but comes down only through the rhigh of about 0.5 MOhm (circuits/rf_bias.sp). The
* slice benches model the other clamp gates as capacitance to VSS, so VBP starts low there. On the
* chip the 64 clamp gates (16 columns x 2 ports x 2 bitlines, 3 um x 0.13 um PMOS, source and bulk
* at VDD, drains on idle bitlines near VDD) couple VBP up with the supply. This deck draws them as
* real clamps (one instance of 64 copies: they carry no mismatch that matters here) with their
* drains at VDD, the worst coupling, ramps VDD in 100 ps, and prints:
*   vbp_start_v   VBP 1 ns after the ramp (how far the coupling lifted it)
*   settle_ns     the last time VBP is more than 5 mV from its value at 1.9 us (from t = 0)
*   sink_err_pct  the sink's current against iclamp at 1.9 us
* A VBP that never crosses into the 5 mV band prints settle_ns = 2000 (the deck's length), a
* failing figure for any start-up budget.

.include $ROOT/benches/ibias_sink.inc

VDD vdd 0 PWL(0 0 0.1n {vdd})
VREF vref 0 PWL(0 0 0.1n {vdd})
XBIAS ibias vbp vdd 0 rf_bias
VISNK ibias ibs 0
XSINK ibs vref 0 ibias_sink
* the 64 clamps of the macro on VBP
XCL vdd vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.84p as=0.84p pd=6.56u ps=6.56u m=64
* VBP's wire along 16 columns and to the bias (about 200 um at 0.2 fF/um)
XCW vbp 0 cparasitic c=40f

.save v(vbp) v(ibias) i(visnk)
.csparam iclamp0={iclamp}

.control
tran 0.1n 2u 0 1n
meas tran vbp_start find v(vbp) at=1.1n
meas tran vbpf find v(vbp) at=1.9u
meas tran isk find i(visnk) at=1.9u
let dv = abs(v(vbp) - vbpf)
let out = time * (dv gt 0.005)
let settle_ns = vecmax(out) * 1e9
if settle_ns gt 1899
  let settle_ns = 2000
end
let vbp_start_v = vbp_start
let sink_err_pct = (isk / iclamp0 - 1) * 100
echo "vbp_start_v = $&vbp_start_v"
echo "vbp_final_v = $&vbpf"
echo "settle_ns = $&settle_ns"
echo "sink_err_pct = $&sink_err_pct"
.endc
.end
