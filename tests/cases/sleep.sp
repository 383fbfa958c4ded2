* maprf sleep: the standby sequencer alone, entry, exit, clock in standby, reset (schematic)
* ==================================================================================================
* sleep.sp
* Standby sequencer with its switch and register loads
* ==================================================================================================

.csparam vsup={vdd}

* --- supplies -------------------------------------------------------------------------------------
* vdds the sequencer alone (its leakage), vdd the loads and the rails, vddt the bench's drivers
VDDS vdds 0 PWL(0 0 0.5n {vdd})
VDD  vdd  0 PWL(0 0 0.5n {vdd})
VDDT vddt 0 PWL(0 0 0.5n {vdd})

* --- clock, SLP and RST_N -------------------------------------------------------------------------
* 200 MHz with rising edges at 2.5 + 5k ns, 50 ps edges, through kit buffers. The clock runs to
* 132.5 ns and stops high, runs again from 2640 ns and stops low at 2685 ns, and runs from 5170 ns
* to 5250 ns.
VCK ck_in 0 PWL(0 0 2.475n 0 2.525n {vdd} 4.975n {vdd} 5.025n 0 7.475n 0 7.525n {vdd}
+ 9.975n {vdd} 10.025n 0 12.475n 0 12.525n {vdd} 14.975n {vdd} 15.025n 0 17.475n 0 17.525n {vdd}
+ 19.975n {vdd} 20.025n 0 22.475n 0 22.525n {vdd} 24.975n {vdd} 25.025n 0 27.475n 0 27.525n {vdd}
+ 29.975n {vdd} 30.025n 0 32.475n 0 32.525n {vdd} 34.975n {vdd} 35.025n 0 37.475n 0 37.525n {vdd}
+ 39.975n {vdd} 40.025n 0 42.475n 0 42.525n {vdd} 44.975n {vdd} 45.025n 0 47.475n 0 47.525n {vdd}
+ 49.975n {vdd} 50.025n 0 52.475n 0 52.525n {vdd} 54.975n {vdd} 55.025n 0 57.475n 0 57.525n {vdd}
+ 59.975n {vdd} 60.025n 0 62.475n 0 62.525n {vdd} 64.975n {vdd} 65.025n 0 67.475n 0 67.525n {vdd}
+ 69.975n {vdd} 70.025n 0 72.475n 0 72.525n {vdd} 74.975n {vdd} 75.025n 0 77.475n 0 77.525n {vdd}
+ 79.975n {vdd} 80.025n 0 82.475n 0 82.525n {vdd} 84.975n {vdd} 85.025n 0 87.475n 0 87.525n {vdd}
+ 89.975n {vdd} 90.025n 0 92.475n 0 92.525n {vdd} 94.975n {vdd} 95.025n 0 97.475n 0 97.525n {vdd}
+ 99.975n {vdd} 100.025n 0 102.475n 0 102.525n {vdd} 104.975n {vdd} 105.025n 0
+ 107.475n 0 107.525n {vdd} 109.975n {vdd} 110.025n 0 112.475n 0 112.525n {vdd}
+ 114.975n {vdd} 115.025n 0 117.475n 0 117.525n {vdd} 119.975n {vdd} 120.025n 0
+ 122.475n 0 122.525n {vdd} 124.975n {vdd} 125.025n 0 127.475n 0 127.525n {vdd}
+ 129.975n {vdd} 130.025n 0 132.475n 0 132.525n {vdd} 2639.975n {vdd} 2640.025n 0
+ 2642.475n 0 2642.525n {vdd} 2644.975n {vdd} 2645.025n 0 2647.475n 0 2647.525n {vdd}
+ 2649.975n {vdd} 2650.025n 0 2652.475n 0 2652.525n {vdd} 2654.975n {vdd} 2655.025n 0
+ 2657.475n 0 2657.525n {vdd} 2659.975n {vdd} 2660.025n 0 2662.475n 0 2662.525n {vdd}
+ 2664.975n {vdd} 2665.025n 0 2667.475n 0 2667.525n {vdd} 2669.975n {vdd} 2670.025n 0
+ 2672.475n 0 2672.525n {vdd} 2674.975n {vdd} 2675.025n 0 2677.475n 0 2677.525n {vdd}
+ 2679.975n {vdd} 2680.025n 0 2682.475n 0 2682.525n {vdd} 2684.975n {vdd} 2685.025n 0
+ 5172.475n 0 5172.525n {vdd} 5174.975n {vdd} 5175.025n 0 5177.475n 0 5177.525n {vdd}
+ 5179.975n {vdd} 5180.025n 0 5182.475n 0 5182.525n {vdd} 5184.975n {vdd} 5185.025n 0
+ 5187.475n 0 5187.525n {vdd} 5189.975n {vdd} 5190.025n 0 5192.475n 0 5192.525n {vdd}
+ 5194.975n {vdd} 5195.025n 0 5197.475n 0 5197.525n {vdd} 5199.975n {vdd} 5200.025n 0
+ 5202.475n 0 5202.525n {vdd} 5204.975n {vdd} 5205.025n 0 5207.475n 0 5207.525n {vdd}
+ 5209.975n {vdd} 5210.025n 0 5212.475n 0 5212.525n {vdd} 5214.975n {vdd} 5215.025n 0
+ 5217.475n 0 5217.525n {vdd} 5219.975n {vdd} 5220.025n 0 5222.475n 0 5222.525n {vdd}
+ 5224.975n {vdd} 5225.025n 0 5227.475n 0 5227.525n {vdd} 5229.975n {vdd} 5230.025n 0
+ 5232.475n 0 5232.525n {vdd} 5234.975n {vdd} 5235.025n 0 5237.475n 0 5237.525n {vdd}
+ 5239.975n {vdd} 5240.025n 0 5242.475n 0 5242.525n {vdd} 5244.975n {vdd} 5245.025n 0
+ 5247.475n 0 5247.525n {vdd} 5249.975n {vdd} 5250.025n 0)
XBCK clk ck_in vddt 0 sg13g2_buf_2
* SLP: up 0.2 ns after the edge of 82.5 ns (taken at 87.5), down at 2525 ns with CLK high; up after
* the edge of 2647.5 ns (taken at 2652.5), down at 5095 ns with CLK low; up after 5202.5 (taken at
* 5207.5), down at 5230 ns with the clock running and RST_N low
VSLP slp_in 0 PWL(0 0 82.675n 0 82.725n {vdd} 2524.975n {vdd} 2525.025n 0 2647.675n 0 2647.725n {vdd}
+ 5094.975n {vdd} 5095.025n 0 5202.675n 0 5202.725n {vdd} 5229.975n {vdd} 5230.025n 0)
XBSLP slp slp_in vddt 0 sg13g2_buf_2
* RST_N: low at power-up to 8 ns, low again from 5180 to 5330 ns
VRST rst_in 0 PWL(0 0 7.975n 0 8.025n {vdd} 5179.975n {vdd} 5180.025n 0 5329.975n 0 5330.025n {vdd})
XBRST rst_n rst_in vddt 0 sg13g2_buf_2

* --- sequencer under test -------------------------------------------------------------------------
XSEQ clk slp rst_n sleep wake pen rsti_n vdds 0 rf_sleep

* --- loads on WAKE --------------------------------------------------------------------------------
* periphery footer (~600 um of sg13_hv_nmos) on VSSP, and the 16 column footers (6 um each) on
* VSSA, with ~100 um of wire
XFP  vssp wake 0 0 sg13_hv_nmos w=600u l=0.45u ad=204p as=204p pd=1201u ps=1201u
XFC  vssa wake 0 0 sg13_lv_nmos w=6u l=0.13u ad=1.68p as=1.68p pd=12.56u ps=12.56u m=16
XWW  wake 0 cparasitic c=20f

* --- loads on SLEEP -------------------------------------------------------------------------------
* headers (400 um of sg13_hv_pmos) on VDDV, the VBP park NMOS, 32 RD and 16 EN keepers
XHD  vddv sleep vdd vdd sg13_hv_pmos w=400u l=0.4u ad=136p as=136p pd=801u ps=801u
* The keepers' and the park's sources sit on vsl, so that their gate current (from SLEEP, so from
* vdds) can be told from the sequencer's own leakage.
VSL  vsl 0 0
XPK  vsl sleep vsl vsl sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XKP  vsl sleep vsl vsl sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u m=48
XWS  sleep 0 cparasitic c=20f

* --- loads on PEN and RSTI_N ----------------------------------------------------------------------
* PEN: three NAND2 inputs in rf_timing (1 um NMOS and PMOS each); RSTI_N: 31 RESET_B pins of kit
* flip-flops on VDDV (three 0.42 um NMOS and three 0.42 um PMOS gates each)
XPN  0 pen 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u m=3
XPP  vdd pen vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.28p as=0.28p pd=2.56u ps=2.56u m=3
XWP  pen 0 cparasitic c=20f
XRN  0 rsti_n 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u m=93
XRP  vddv rsti_n vddv vddv sg13_lv_pmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u m=93
XWR  rsti_n 0 cparasitic c=20f

* --- rails ----------------------------------------------------------------------------------------
* VDDV with its decoupling and the periphery on it (20 pF), VSSP (10 pF), VSSA (16 columns, 2 pF).
* In standby the bench pulls VDDV to VSS and VSSP to VDD (bleed, 135 to 2522 ns and 2670 to 5092 ns),
* as the domains drift there over a long standby, so that each exit starts from the worst state.
XCV  vddv 0 cparasitic c=20p
XCP  vssp 0 cparasitic c=10p
XCA  vssa 0 cparasitic c=2p
VBL  bleed 0 PWL(0 0 135n 0 136n {vdd} 2521n {vdd} 2522n 0 2670n 0 2671n {vdd} 5091n {vdd} 5092n 0)
VBLB bleedb 0 PWL(0 {vdd} 135n {vdd} 136n 0 2521n 0 2522n {vdd} 2670n {vdd} 2671n 0 5091n 0 5092n {vdd})
XBV  vddv bleed 0 0 sg13_lv_nmos w=20u l=0.13u ad=5.6p as=5.6p pd=40.56u ps=40.56u
XBP  vssp bleedb vdd vdd sg13_lv_pmos w=20u l=0.13u ad=5.6p as=5.6p pd=40.56u ps=40.56u

.save v(clk) v(slp) v(rst_n) v(sleep) v(wake) v(pen) v(rsti_n) v(vddv) v(vssp) v(vssa) i(vdds) i(vsl)

.control
tran 10p 5350n 0 0.2n
let vh = vsup / 2
let vlo = 0.1 * vsup
let vhi = 0.9 * vsup
let vrail_up = 0.95 * vsup
let vrail_dn = 0.05 * vsup
let errors = 0

* --- awake, before the first entry ----------------------------------------------------------------
meas tran aw_pen min v(pen) from=70n to=82n
meas tran aw_rst min v(rsti_n) from=70n to=82n
meas tran aw_wake min v(wake) from=70n to=82n
meas tran aw_sleep max v(sleep) from=70n to=82n
if aw_pen lt vhi | aw_rst lt vhi | aw_wake lt vhi | aw_sleep gt vlo
  echo "* awake state wrong before entry"
  let errors = errors + 1
end

* --- entries --------------------------------------------------------------------------------------
* From the edge that takes SLP: PEN's last fall through VDD/2 (0 where PEN is already low at the
* edge, since the CLK-SLP stack also pulls it in the high phase in which SLP rose), SLEEP's rise and
* WAKE's fall, in ps. PEN must then stay below 10% of VDD from 0.5 ns after the edge. A missing edge
* keeps its sentinel and prints 1e6.
let pen_fall_ps = 0
let sleep_rise_ps = 0
let sleep_rise_min_ps = 1e6
let k = 0
while k < 3
  if k = 0
    let tedge = 87n
  end
  if k = 1
    let tedge = 2652n
  end
  if k = 2
    let tedge = 5207n
  end
  let tck = -1
  let tpen = -1
  let tslp = -1
  let twk = -1
  meas tran tck when v(clk)=$&vh rise=1 td=$&tedge
  let tpen0 = tedge - 2n
  let tpen1 = tedge + 4n
  * PEN's last time above VDD/2 in the window, from the waveform: a crossing measure that finds
  * none (PEN already low at the edge) would void the run
  let penhi = time * (v(pen) gt vh) * (time gt tpen0) * (time lt tpen1)
  let tpen = vecmax(penhi)
  if tpen = 0
    let tpen = -1
  end
  meas tran tslp when v(sleep)=$&vh rise=1 td=$&tedge
  meas tran twk when v(wake)=$&vh fall=1 td=$&tedge
  if tck lt 0 | tslp lt 0 | twk lt 0
    echo "* entry $&k: an edge is missing"
    let errors = errors + 1
    let pen_fall_ps = 1e6
    let sleep_rise_ps = 1e6
  else
    let tlow0 = tck + 0.5n
    let tlow1 = tck + 5n
    meas tran pen_after max v(pen) from=$&tlow0 to=$&tlow1
    let dpen = 0
    if tpen gt tck
      let dpen = (tpen - tck) * 1e12
    end
    let dslp = (tslp - tck) * 1e12
    let dwk = (twk - tck) * 1e12
    echo "entry $&k: PEN low $&dpen ps, SLEEP rises $&dslp ps, WAKE falls $&dwk ps after the edge"
    if dpen gt 500 | pen_after gt vlo
      echo "* entry $&k: PEN not low within 0.5 ns of the edge"
      let errors = errors + 1
    end
    if dslp lt 1000 | dwk lt 1000
      echo "* entry $&k: the switches turn off before the last wordline can have fallen"
      let errors = errors + 1
    end
    if dpen gt pen_fall_ps
      let pen_fall_ps = dpen
    end
    if dslp gt sleep_rise_ps
      let sleep_rise_ps = dslp
    end
    if dslp lt sleep_rise_min_ps
      let sleep_rise_min_ps = dslp
    end
  end
  let k = k + 1
end

* --- clock running through standby ---------------------------------------------------------------
* from ~17 ns after each entry (87.5 and 2652.5 ns) to the clock's stop
let k = 0
while k < 2
  if k = 0
    let t0 = 105n
    let t1 = 134n
  else
    let t0 = 2668n
    let t1 = 2688n
  end
  meas tran sb_sleep min v(sleep) from=$&t0 to=$&t1
  meas tran sb_wake max v(wake) from=$&t0 to=$&t1
  meas tran sb_pen max v(pen) from=$&t0 to=$&t1
  meas tran sb_rst max v(rsti_n) from=$&t0 to=$&t1
  if sb_sleep lt vhi | sb_wake gt vlo | sb_pen gt vlo | sb_rst gt vlo
    echo "* standby $&k: the running clock moved an output"
    let errors = errors + 1
  end
  let k = k + 1
end

* --- exits ----------------------------------------------------------------------------------------
* from SLP's fall: WAKE's rise, SLEEP's fall, the rails' recovery (VDDV to 95% and VSSP to 5% of
* VDD), then RSTI_N's and PEN's release, in ns. Exit 0 with CLK high, exit 1 with CLK low.
let wake_rise_ns = 0
let rails_ns = 0
let rsti_release_ns = 1e6
let pen_release_ns = 1e6
let rsti_max_ns = 0
let pen_max_ns = 0
let k = 0
while k < 2
  if k = 0
    let tsl = 2520n
  else
    let tsl = 5090n
  end
  let tsf = -1
  let twk = -1
  let tsd = -1
  let tvv = -1
  let tvp = -1
  let trs = -1
  let tpn = -1
  meas tran tsf when v(slp)=$&vh fall=1 td=$&tsl
  meas tran twk when v(wake)=$&vh rise=1 td=$&tsl
  meas tran tsd when v(sleep)=$&vh fall=1 td=$&tsl
  meas tran tvv when v(vddv)=$&vrail_up rise=1 td=$&tsl
  meas tran tvp when v(vssp)=$&vrail_dn fall=1 td=$&tsl
  meas tran trs when v(rsti_n)=$&vh rise=1 td=$&tsl
  meas tran tpn when v(pen)=$&vh rise=1 td=$&tsl
  if tsf lt 0 | twk lt 0 | tsd lt 0 | tvv lt 0 | tvp lt 0 | trs lt 0 | tpn lt 0
    echo "* exit $&k: an edge is missing"
    let errors = errors + 1
    let wake_rise_ns = 1e6
    let rails_ns = 1e6
  else
    let dwk = (twk - tsf) * 1e9
    let dsd = (tsd - tsf) * 1e9
    let drl = (tvv - tsf) * 1e9
    let dvp = (tvp - tsf) * 1e9
    echo "exit $&k: VDDV up $&drl ns, VSSP down $&dvp ns"
    if dvp gt drl
      let drl = dvp
    end
    let drs = (trs - tsf) * 1e9
    let dpn = (tpn - tsf) * 1e9
    echo "exit $&k: WAKE rises $&dwk ns, SLEEP falls $&dsd ns, rails up $&drl ns, RSTI_N $&drs ns, PEN $&dpn ns after SLP falls"
    if drs lt drl | dpn lt drl | drs lt dwk | dpn lt dwk | drs lt dsd | dpn lt dsd
      echo "* exit $&k: registers or pulses released before the rails are up"
      let errors = errors + 1
    end
    if dwk gt wake_rise_ns
      let wake_rise_ns = dwk
    end
    if drl gt rails_ns
      let rails_ns = drl
    end
    if drs lt rsti_release_ns
      let rsti_release_ns = drs
    end
    if dpn lt pen_release_ns
      let pen_release_ns = dpn
    end
    if drs gt rsti_max_ns
      let rsti_max_ns = drs
    end
    if dpn gt pen_max_ns
      let pen_max_ns = dpn
    end
  end
  let k = k + 1
end

* --- RST_N low ------------------------------------------------------------------------------------
* awake (5180 to 5207 ns), in standby, and through an exit at 5230 ns with the clock running,
* RSTI_N stays low until RST_N rises at 5330 ns; PEN follows the state alone
meas tran rs_max max v(rsti_n) from=5183n to=5329n
meas tran rs_pen min v(pen) from=5183n to=5202n
if rs_max gt vlo | rs_pen lt vhi
  echo "* RST_N low: RSTI_N released or PEN moved"
  let errors = errors + 1
end
* RST_N to RSTI_N, both ways, awake, in ps
let tr1 = -1
let tr2 = -1
let tr3 = -1
let tr4 = -1
meas tran tr1 when v(rst_n)=$&vh rise=1 td=5325n
meas tran tr2 when v(rsti_n)=$&vh rise=1 td=5325n
meas tran tr3 when v(rst_n)=$&vh fall=1 td=5175n
meas tran tr4 when v(rsti_n)=$&vh fall=1 td=5175n
if tr1 lt 0 | tr2 lt 0 | tr3 lt 0 | tr4 lt 0
  echo "* RST_N: an edge of RSTI_N is missing"
  let errors = errors + 1
  let rst_delay_ps = 1e6
else
  let rst_rise_ps = (tr2 - tr1) * 1e12
  let rst_fall_ps = (tr4 - tr3) * 1e12
  echo "RSTI_N follows RST_N: rise $&rst_rise_ps ps, fall $&rst_fall_ps ps"
  let rst_delay_ps = rst_rise_ps
  if rst_fall_ps gt rst_delay_ps
    let rst_delay_ps = rst_fall_ps
  end
end
let pen_exit_run = -1
meas tran pen_exit_run when v(pen)=$&vh rise=1 td=5230n
if pen_exit_run lt 0
  echo "* exit with the clock running: PEN never released"
  let errors = errors + 1
end

* --- standby leakage ------------------------------------------------------------------------------
* the sequencer's own supply, settled, over the last microsecond of each standby, CLK stopped high
* (1520 to 2520 ns) and low (4090 to 5090 ns),
* less the keepers' gate current that it delivers through SLEEP
meas tran ihi avg i(vdds) from=1520n to=2520n
meas tran ilo avg i(vdds) from=4090n to=5090n
meas tran khi avg i(vsl) from=1520n to=2520n
meas tran klo avg i(vsl) from=4090n to=5090n
let leak_clk_high_pa = (-ihi - khi) * 1e12
let leak_clk_low_pa = (-ilo - klo) * 1e12
let keeper_gate_pa = khi * 1e12
let leak_pa = leak_clk_high_pa
if leak_clk_low_pa gt leak_pa
  let leak_pa = leak_clk_low_pa
end
* a leakage from a run that never stood by, or a supply that delivered nothing, fails
meas tran lk_hi min v(sleep) from=1520n to=2520n
meas tran lk_lo min v(sleep) from=4090n to=5090n
if leak_pa le 0 | lk_hi lt vhi | lk_lo lt vhi
  echo "* no settled standby to take the leakage from"
  let leak_pa = 1e9
  let errors = errors + 1
end

echo "pen_fall_ps = $&pen_fall_ps"
echo "sleep_rise_ps = $&sleep_rise_ps"
echo "sleep_rise_min_ps = $&sleep_rise_min_ps"
echo "wake_rise_ns = $&wake_rise_ns"
echo "rails_ns = $&rails_ns"
echo "rsti_release_ns = $&rsti_release_ns"
echo "pen_release_ns = $&pen_release_ns"
echo "rsti_release_max_ns = $&rsti_max_ns"
echo "pen_release_max_ns = $&pen_max_ns"
echo "leak_clk_high_pa = $&leak_clk_high_pa"
echo "leak_clk_low_pa = $&leak_clk_low_pa"
echo "leak_pa = $&leak_pa"
echo "keeper_gate_pa = $&keeper_gate_pa"
echo "rst_delay_ps = $&rst_delay_ps"
echo "errors = $&errors"
.endc
.end
