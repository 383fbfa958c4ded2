* maprf biasup: clamp bias start-up after a fast supply ramp (schematic)
* ==================================================================================================
* biasup.sp
* Clamp bias start-up with the macro's clamp gates
* ==================================================================================================

.include $ROOT/benches/ibias_sink.inc

* --- supply ramp, bias and sink -------------------------------------------------------------------
* VDD up in 100 ps
VDD  vdd  0 PWL(0 0 0.1n {vdd})
VREF vref 0 PWL(0 0 0.1n {vdd})
XBIAS ibias vbp 0 vdd vdd 0 rf_bias
VISNK ibias ibs 0
XSINK ibs vref 0 ibias_sink

* --- clamp gates on VBP ---------------------------------------------------------------------------
* The slice benches load VBP with capacitance to VSS, so VBP starts low there. On the chip the 64
* clamp gates (16 columns x 2 ports x 2 bitlines) couple VBP up with the supply, and VBP comes down
* only through rf_bias's rhigh. Here they are real clamps with their drains at VDD (the worst
* coupling, idle bitlines sit near VDD), one instance of 64 copies since mismatch plays no part.
XCL vdd vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.84p as=0.84p pd=6.56u ps=6.56u m=64
* VBP's wire along 16 columns and to the bias (~200 um at 0.2 fF/um)
XCW vbp 0 cparasitic c=40f

.save v(vbp) v(ibias) i(visnk)
.csparam iclamp0={iclamp}

* --- settling -------------------------------------------------------------------------------------
.control
tran 0.1n 2u 0 1n
* VBP 1 ns after the ramp, its final value and the sink's current at 1.9 us
meas tran vbp_start find v(vbp) at=1.1n
meas tran vbpf find v(vbp) at=1.9u
meas tran isk find i(visnk) at=1.9u
* settle_ns: the last time VBP is over 5 mV from its final value, from t = 0. A VBP that never
* enters that band prints 2000, the deck's length, which fails any start-up budget.
let dv = abs(v(vbp) - vbpf)
let out = time * (dv gt 0.005)
let settle_ns = vecmax(out) * 1e9
if settle_ns gt 1899
  let settle_ns = 2000
end
let vbp_start_v = vbp_start
* the sink's current against iclamp
let sink_err_pct = (isk / iclamp0 - 1) * 100
echo "vbp_start_v = $&vbp_start_v"
echo "vbp_final_v = $&vbpf"
echo "settle_ns = $&settle_ns"
echo "sink_err_pct = $&sink_err_pct"
.endc
.end
