* maprf bench power: all three ports every cycle, seeded random addresses and data, 200 MHz
* ==================================================================================================
* power.sp
* Supply power, all ports every cycle
* ==================================================================================================
* Written by benches/gen_benches.py. Edit the generator and run make benches.
.include $ROOT/build/rtl/rf_ctrl.sp
.include $ROOT/circuits/maprf_slice.sp
.include $ROOT/benches/ibias_sink.inc

* --- supplies -------------------------------------------------------------------------------------
* VDDC columns, VDDP shared periphery, VDDB rf_bias, VDDL row 15's loads, VIO bench
Vvddc vddc 0 PWL(0 0 1n {vdd})
Vvddp vddp 0 PWL(0 0 1n {vdd})
Vvddb vddb 0 PWL(0 0 1n {vdd})
Vvddl vddl 0 PWL(0 0 1n {vdd})
Vvio vio 0 PWL(0 0 1n {vdd})

* --- clamp reference ------------------------------------------------------------------------------
* NMOS mirror sink fed with {iclamp}, its current read by VMIB
VMIB ibias ibs 0
XSINK ibs vio 0 ibias_sink

* --- clock, reset and inputs ----------------------------------------------------------------------
* CLK at 200 MHz, 50 ps edges
VCLK clk_in 0 PULSE(0 {vdd} 35.000n 50p 50p 2.45n 5n)
XBCLK clk clk_in vio 0 sg13g2_buf_8
VRST rst_in 0 PWL(0 0 7.5n 0 7.55n {vdd})
XBRST rst_n rst_in vio 0 sg13g2_buf_2
VSLP slp_in 0 PWL(0 0)
XBSLP slp slp_in vio 0 sg13g2_buf_2
Vwe we_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 97.500n {vdd} 97.550n 0)
XBwe we we_in vio 0 sg13g2_buf_2
Vwd wd_in 0 PWL(0.000n 0 47.500n 0 47.550n {vdd} 52.500n {vdd} 52.550n 0 62.500n 0 62.550n {vdd} 67.500n {vdd} 67.550n 0 77.500n 0 77.550n {vdd} 82.500n {vdd} 82.550n 0 92.500n 0 92.550n {vdd})
XBwd wd wd_in vio 0 sg13g2_buf_2
Vrea rea_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 97.500n {vdd} 97.550n 0)
XBrea rea rea_in vio 0 sg13g2_buf_2
Vreb reb_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 97.500n {vdd} 97.550n 0)
XBreb reb reb_in vio 0 sg13g2_buf_2
Vwa0 wa0_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 77.500n {vdd} 77.550n 0 92.500n 0 92.550n {vdd})
XBwa0 wa0 wa0_in vio 0 sg13g2_buf_2
Vwa1 wa1_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 52.500n 0 52.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd} 72.500n {vdd} 72.550n 0 77.500n 0 77.550n {vdd} 82.500n {vdd} 82.550n 0 87.500n 0 87.550n {vdd} 92.500n {vdd} 92.550n 0)
XBwa1 wa1 wa1_in vio 0 sg13g2_buf_2
Vwa2 wa2_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 57.500n {vdd} 57.550n 0 62.500n 0 62.550n {vdd} 67.500n {vdd} 67.550n 0 82.500n 0 82.550n {vdd} 87.500n {vdd} 87.550n 0)
XBwa2 wa2 wa2_in vio 0 sg13g2_buf_2
Vwa3 wa3_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 82.500n 0 82.550n {vdd} 87.500n {vdd} 87.550n 0)
XBwa3 wa3 wa3_in vio 0 sg13g2_buf_2
Vraa0 raa0_in 0 PWL(0.000n 0 47.500n 0 47.550n {vdd} 62.500n {vdd} 62.550n 0 72.500n 0 72.550n {vdd})
XBraa0 raa0 raa0_in vio 0 sg13g2_buf_2
Vraa1 raa1_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 42.500n {vdd} 42.550n 0 62.500n 0 62.550n {vdd} 67.500n {vdd} 67.550n 0 72.500n 0 72.550n {vdd} 77.500n {vdd} 77.550n 0)
XBraa1 raa1 raa1_in vio 0 sg13g2_buf_2
Vraa2 raa2_in 0 PWL(0.000n 0 42.500n 0 42.550n {vdd} 52.500n {vdd} 52.550n 0 57.500n 0 57.550n {vdd} 62.500n {vdd} 62.550n 0 77.500n 0 77.550n {vdd})
XBraa2 raa2 raa2_in vio 0 sg13g2_buf_2
Vraa3 raa3_in 0 PWL(0.000n 0 42.500n 0 42.550n {vdd} 47.500n {vdd} 47.550n 0 62.500n 0 62.550n {vdd} 67.500n {vdd} 67.550n 0 77.500n 0 77.550n {vdd} 87.500n {vdd} 87.550n 0)
XBraa3 raa3 raa3_in vio 0 sg13g2_buf_2
Vrab0 rab0_in 0 PWL(0.000n 0 42.500n 0 42.550n {vdd} 62.500n {vdd} 62.550n 0 72.500n 0 72.550n {vdd} 87.500n {vdd} 87.550n 0 92.500n 0 92.550n {vdd})
XBrab0 rab0 rab0_in vio 0 sg13g2_buf_2
Vrab1 rab1_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 52.500n {vdd} 52.550n 0 57.500n 0 57.550n {vdd} 62.500n {vdd} 62.550n 0 72.500n 0 72.550n {vdd} 82.500n {vdd} 82.550n 0 92.500n 0 92.550n {vdd})
XBrab1 rab1 rab1_in vio 0 sg13g2_buf_2
Vrab2 rab2_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 42.500n {vdd} 42.550n 0 47.500n 0 47.550n {vdd} 57.500n {vdd} 57.550n 0 77.500n 0 77.550n {vdd} 82.500n {vdd} 82.550n 0 92.500n 0 92.550n {vdd})
XBrab2 rab2 rab2_in vio 0 sg13g2_buf_2
Vrab3 rab3_in 0 PWL(0.000n 0 47.500n 0 47.550n {vdd} 57.500n {vdd} 57.550n 0 62.500n 0 62.550n {vdd} 67.500n {vdd} 67.550n 0 92.500n 0 92.550n {vdd})
XBrab3 rab3 rab3_in vio 0 sg13g2_buf_2

* --- slice and its loads --------------------------------------------------------------------------
XS clk rst_n slp we wa0 wa1 wa2 wa3 wd rea raa0 raa1 raa2 raa3 reb rab0 rab1 rab2 rab3
+ ibias rda rdb vddc vddp vddb vddl 0 maprf_slice
* RD loads: a flip-flop's D pin and 10 fF of wire
XLA qa qan clk rda vio vio 0 sg13g2_dfrbp_1
XLB qb qbn clk rdb vio vio 0 sg13g2_dfrbp_1
XCWA rda 0 cparasitic c=10f
XCWB rdb 0 cparasitic c=10f

* --- measuring nodes ------------------------------------------------------------------------------
* The differences are B sources on nodes of their own, which load nothing. They keep the
* measures within ngspice's limit of 99 par() expressions.
Bsda sda 0 V=v(xs.xcore.xsa_so)-v(xs.xcore.xsa_sob)
Basda asda 0 V=abs(v(xs.xcore.xsa_so)-v(xs.xcore.xsa_sob))
Bblda blda 0 V=abs(v(xs.xcore.rbla)-v(xs.xcore.rblab))
Bsdb sdb 0 V=v(xs.xsb.so)-v(xs.xsb.sob)
Basdb asdb 0 V=abs(v(xs.xsb.so)-v(xs.xsb.sob))
Bbldb bldb 0 V=abs(v(xs.rblb)-v(xs.rblbb))

* --- transient ------------------------------------------------------------------------------------
.tran 10p 102.000n 0 50p

* --- saves and measures ---------------------------------------------------------------------------
.save v(asda)
.save v(asdb)
.save v(blda)
.save v(bldb)
.save v(sda)
.save v(sdb)
.meas tran ivddc avg i(vvddc) from=50.000n to=100.000n
.meas tran ivddp avg i(vvddp) from=50.000n to=100.000n
.meas tran ivddb avg i(vvddb) from=50.000n to=100.000n
.meas tran power_mw param='-vdd*(16*ivddc+ivddp+ivddb)*1e3'
.meas tran col_uw param='-vdd*ivddc*1e6'
.meas tran shared_mw param='-vdd*ivddp*1e3'
.end
