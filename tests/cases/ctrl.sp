* maprf ctrl: the synthesised input registers on transistors
* ==================================================================================================
* ctrl.sp
* Input registers on transistors, checked edge by edge
* ==================================================================================================

* Under test: the 16 registers that maprf_slice holds, rf_ctrl_ctl and rf_ctrl_data with DW = 1,
* as `make` writes them: kit Q-only flip-flops, sg13g2_dfrbpq_2 for WE and the addresses and
* sg13g2_dfrbpq_1 for the read enables and the data (scripts/synth_ctrl.tcl).
.include $ROOT/build/rtl/rf_ctrl.sp

.csparam vsup={vdd}

* --- supplies -------------------------------------------------------------------------------------
* vddp the shared registers, vddc the column's data register (its own supply, as in the slice),
* vddt the bench's drivers
VP  vddp 0 pwl(0 0 0.5n {vdd})
VC  vddc 0 pwl(0 0 0.5n {vdd})
VT  vddt 0 pwl(0 0 0.5n {vdd})

* --- clock and reset ------------------------------------------------------------------------------
* 200 MHz, 50 ps edges, first rising edge at 2.5 ns, through a buf_8. The clock net carries the
* macro's other 15 data registers' CLK pins (15 x 2.8 fF, Liberty) and 20 fF of wire.
VCK ck_in 0 pulse(0 {vdd} 2.475n 50p 50p 2.45n 5n)
XBCK clk ck_in vddt 0 sg13g2_buf_8
XCCK clk 0 cparasitic c=62f
* RST_N low through edges 0 and 1, up at 10 ns; its net carries the other 15 RESET_B pins
* (15 x 5.1 fF) and 20 fF of wire
VRST i_rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
XBRST rst_n i_rst_n vddt 0 sg13g2_buf_2
XCRST rst_n 0 cparasitic c=97f

* --- inputs ---------------------------------------------------------------------------------------
* Inputs change at the falling edges (5 ns k), half a cycle from any capture at the rising edges
* (2.5 ns + 5 ns k, k = 0..7). Each trailing comment is the value captured at edges 0..7: every
* input at 1 under reset (edges 0, 1), all 1 at edge 2, all 0 at edge 3, then the input's index
* in binary, LSB first, so that every output rises and falls and no two inputs share a pattern.
VWE    i_we    0 pwl(0 0 0.5n {vdd} 15n {vdd} 15.05n 0)  $ 11100000
VWA0   i_wa0   0 pwl(0 0 0.5n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0)  $ 11101000
VWA1   i_wa1   0 pwl(0 0 0.5n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0)  $ 11100100
VWA2   i_wa2   0 pwl(0 0 0.5n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0)  $ 11101100
VWA3   i_wa3   0 pwl(0 0 0.5n {vdd} 15n {vdd} 15.05n 0 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0)  $ 11100010
VREA   i_rea   0 pwl(0 0 0.5n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0)  $ 11101010
VRAA0  i_raa0  0 pwl(0 0 0.5n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0)  $ 11100110
VRAA1  i_raa1  0 pwl(0 0 0.5n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd} 35n {vdd} 35.05n 0)  $ 11101110
VRAA2  i_raa2  0 pwl(0 0 0.5n {vdd} 15n {vdd} 15.05n 0 35n 0 35.05n {vdd})  $ 11100001
VRAA3  i_raa3  0 pwl(0 0 0.5n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd})  $ 11101001
VREB   i_reb   0 pwl(0 0 0.5n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0 35n 0 35.05n {vdd})  $ 11100101
VRAB0  i_rab0  0 pwl(0 0 0.5n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 35n 0 35.05n {vdd})  $ 11101101
VRAB1  i_rab1  0 pwl(0 0 0.5n {vdd} 15n {vdd} 15.05n 0 30n 0 30.05n {vdd})  $ 11100011
VRAB2  i_rab2  0 pwl(0 0 0.5n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0 30n 0 30.05n {vdd})  $ 11101011
VRAB3  i_rab3  0 pwl(0 0 0.5n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd})  $ 11100111
VWD    i_wd    0 pwl(0 0 0.5n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd})  $ 11101111
* drivers on the bench supply
XBWE   we   i_we   vddt 0 sg13g2_buf_2
XBWA0  wa0  i_wa0  vddt 0 sg13g2_buf_2
XBWA1  wa1  i_wa1  vddt 0 sg13g2_buf_2
XBWA2  wa2  i_wa2  vddt 0 sg13g2_buf_2
XBWA3  wa3  i_wa3  vddt 0 sg13g2_buf_2
XBREA  rea  i_rea  vddt 0 sg13g2_buf_2
XBRAA0 raa0 i_raa0 vddt 0 sg13g2_buf_2
XBRAA1 raa1 i_raa1 vddt 0 sg13g2_buf_2
XBRAA2 raa2 i_raa2 vddt 0 sg13g2_buf_2
XBRAA3 raa3 i_raa3 vddt 0 sg13g2_buf_2
XBREB  reb  i_reb  vddt 0 sg13g2_buf_2
XBRAB0 rab0 i_rab0 vddt 0 sg13g2_buf_2
XBRAB1 rab1 i_rab1 vddt 0 sg13g2_buf_2
XBRAB2 rab2 i_rab2 vddt 0 sg13g2_buf_2
XBRAB3 rab3 i_rab3 vddt 0 sg13g2_buf_2
XBWD   wd   i_wd   vddt 0 sg13g2_buf_2

* --- registers under test -------------------------------------------------------------------------
* port order as in the header of build/rtl/rf_ctrl.sp
XCTL clk rst_n we wa0 wa1 wa2 wa3 rea raa0 raa1 raa2 raa3 reb rab0 rab1 rab2 rab3
+ q_we q_wa0 q_wa1 q_wa2 q_wa3 q_rea q_raa0 q_raa1 q_raa2 q_raa3 q_reb q_rab0 q_rab1 q_rab2 q_rab3
+ vddp 0 rf_ctrl_ctl
XDAT clk rst_n wd q_wd vddc 0 rf_ctrl_data
* 10 fF of wire on each output
XLWE   q_we   0 cparasitic c=10f
XLWA0  q_wa0  0 cparasitic c=10f
XLWA1  q_wa1  0 cparasitic c=10f
XLWA2  q_wa2  0 cparasitic c=10f
XLWA3  q_wa3  0 cparasitic c=10f
XLREA  q_rea  0 cparasitic c=10f
XLRAA0 q_raa0 0 cparasitic c=10f
XLRAA1 q_raa1 0 cparasitic c=10f
XLRAA2 q_raa2 0 cparasitic c=10f
XLRAA3 q_raa3 0 cparasitic c=10f
XLREB  q_reb  0 cparasitic c=10f
XLRAB0 q_rab0 0 cparasitic c=10f
XLRAB1 q_rab1 0 cparasitic c=10f
XLRAB2 q_rab2 0 cparasitic c=10f
XLRAB3 q_rab3 0 cparasitic c=10f
XLWD   q_wd   0 cparasitic c=10f

.save v(ck_in) v(clk) v(rst_n)
+ v(we) v(wa0) v(wa1) v(wa2) v(wa3) v(rea) v(raa0) v(raa1) v(raa2) v(raa3)
+ v(reb) v(rab0) v(rab1) v(rab2) v(rab3) v(wd)
+ v(q_we) v(q_wa0) v(q_wa1) v(q_wa2) v(q_wa3) v(q_rea) v(q_raa0) v(q_raa1) v(q_raa2) v(q_raa3)
+ v(q_reb) v(q_rab0) v(q_rab1) v(q_rab2) v(q_rab3) v(q_wd)

* --- checks ---------------------------------------------------------------------------------------
* Each output is sampled 2.4 ns after each rising edge and must be within 10% of a rail: 0 at
* edges 0 and 1 (reset holds against D = 1), its buffered input at edges 2..7. ctrl_errors counts
* wrong or unclean samples and every output that did not both rise and fall after reset.
* clk_to_q_ps runs from the register clock pin (after the buf_8), clk_to_q_pin_ps from the CLK
* source (the macro pin, clock buffer included, the cycle's 0.65 ns budget), each to the output
* at VDD/2, worst over every output transition after reset. A transition expected but not
* measured makes both 1e6 ps.
.control
tran 5p 40n
let vh = vsup/2
let vtol = 0.1*vsup
set vhs = "$&vh"
let errors = 0
let ntrans = 0
let nmeas = 0
let tcq = 0
let tcqpin = 0
foreach n we wa0 wa1 wa2 wa3 rea raa0 raa1 raa2 raa3 reb rab0 rab1 rab2 rab3 wd
  let rose = 0
  let fell = 0
  let qprev = 0
  let okprev = 0
  let k = 0
  while k < 8
    let te = 2.5e-9 + 5e-9*k
    let ts = te + 2.4e-9
    set tes = "$&te"
    set tss = "$&ts"
    let qv = -1
    let dv = -1
    meas tran qv find v(q_$n) at=$tss
    meas tran dv find v($n) at=$tes
    let want = 0
    if k > 1
      if dv > vh
        let want = 1
      end
    end
    let qbit = 0
    if qv > vh
      let qbit = 1
    end
    let ok = 1
    if abs(qv - want*vsup) > vtol
      let ok = 0
      let errors = errors + 1
      echo "ctrl: $n wrong at edge $&k: q = $&qv V, expected $&want"
    end
    if k > 1
      if want > qprev
        let rose = 1
      end
      if want < qprev
        let fell = 1
      end
    end
    if k > 1
      if want <> qprev
        let ntrans = ntrans + 1
        if ok * okprev > 0
          let tfrom = te - 1e-9
          set tfroms = "$&tfrom"
          let tq = -1
          let tc = -1
          let tp = -1
          meas tran tq when v(q_$n)=$vhs td=$tfroms cross=1
          meas tran tc when v(clk)=$vhs td=$tfroms rise=1
          meas tran tp when v(ck_in)=$vhs td=$tfroms rise=1
          if tq > te
            let nmeas = nmeas + 1
            if tq - tc > tcq
              let tcq = tq - tc
            end
            if tq - tp > tcqpin
              let tcqpin = tq - tp
            end
          end
        end
      end
    end
    let qprev = want
    let okprev = ok
    let k = k + 1
  end
  if rose * fell = 0
    let errors = errors + 1
    echo "ctrl: $n did not both rise and fall after reset"
  end
end
echo "ctrl: $&ntrans output transitions expected, $&nmeas measured"
if nmeas < ntrans
  let tcq = 1e-6
  let tcqpin = 1e-6
end
if ntrans = 0
  let tcq = 1e-6
  let tcqpin = 1e-6
  let errors = errors + 1000
end
let tcq_ps = tcq*1e12
let tcqpin_ps = tcqpin*1e12
echo "ctrl_errors = $&errors"
echo "clk_to_q_ps = $&tcq_ps"
echo "clk_to_q_pin_ps = $&tcqpin_ps"
.endc

.end
