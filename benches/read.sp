* maprf bench read: access, bitline swing, decision margin, SAC lag, clamp and bias currents (critical cell)
* ==================================================================================================
* read.sp
* Read access, swing and margins, critical cell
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
Vwe we_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 52.500n {vdd} 52.550n 0 57.500n 0 57.550n {vdd} 67.500n {vdd} 67.550n 0 72.500n 0 72.550n {vdd} 77.500n {vdd} 77.550n 0 102.500n 0 102.550n {vdd} 112.500n {vdd} 112.550n 0)
XBwe we we_in vio 0 sg13g2_buf_2
Vwd wd_in 0 PWL(0.000n 0 42.500n 0 42.550n {vdd} 47.500n {vdd} 47.550n 0 62.500n 0 62.550n {vdd} 102.500n {vdd} 102.550n 0 107.500n 0 107.550n {vdd})
XBwd wd wd_in vio 0 sg13g2_buf_2
Vrea rea_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 82.500n {vdd} 82.550n 0 87.500n 0 87.550n {vdd} 112.500n {vdd} 112.550n 0 117.500n 0 117.550n {vdd} 132.500n {vdd} 132.550n 0)
XBrea rea rea_in vio 0 sg13g2_buf_2
Vreb reb_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 72.500n {vdd} 72.550n 0 77.500n 0 77.550n {vdd} 92.500n {vdd} 92.550n 0 97.500n 0 97.550n {vdd} 122.500n {vdd} 122.550n 0 127.500n 0 127.550n {vdd} 132.500n {vdd} 132.550n 0)
XBreb reb reb_in vio 0 sg13g2_buf_2
Vwa0 wa0_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 57.500n 0 57.550n {vdd} 62.500n {vdd} 62.550n 0 107.500n 0 107.550n {vdd})
XBwa0 wa0 wa0_in vio 0 sg13g2_buf_2
Vwa1 wa1_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 57.500n 0 57.550n {vdd} 62.500n {vdd} 62.550n 0 107.500n 0 107.550n {vdd})
XBwa1 wa1 wa1_in vio 0 sg13g2_buf_2
Vwa2 wa2_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 57.500n 0 57.550n {vdd} 62.500n {vdd} 62.550n 0 107.500n 0 107.550n {vdd})
XBwa2 wa2 wa2_in vio 0 sg13g2_buf_2
Vwa3 wa3_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 62.500n {vdd} 62.550n 0 72.500n 0 72.550n {vdd} 102.500n {vdd} 102.550n 0 107.500n 0 107.550n {vdd})
XBwa3 wa3 wa3_in vio 0 sg13g2_buf_2
Vraa0 raa0_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 52.500n 0 52.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd} 72.500n {vdd} 72.550n 0 77.500n 0 77.550n {vdd} 87.500n {vdd} 87.550n 0 92.500n 0 92.550n {vdd} 97.500n {vdd} 97.550n 0 107.500n 0 107.550n {vdd} 117.500n {vdd} 117.550n 0 122.500n 0 122.550n {vdd} 127.500n {vdd} 127.550n 0)
XBraa0 raa0 raa0_in vio 0 sg13g2_buf_2
Vraa1 raa1_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 52.500n 0 52.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd} 72.500n {vdd} 72.550n 0 77.500n 0 77.550n {vdd} 87.500n {vdd} 87.550n 0 92.500n 0 92.550n {vdd} 97.500n {vdd} 97.550n 0 107.500n 0 107.550n {vdd} 117.500n {vdd} 117.550n 0 122.500n 0 122.550n {vdd} 127.500n {vdd} 127.550n 0)
XBraa1 raa1 raa1_in vio 0 sg13g2_buf_2
Vraa2 raa2_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 52.500n 0 52.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd} 72.500n {vdd} 72.550n 0 77.500n 0 77.550n {vdd} 87.500n {vdd} 87.550n 0 92.500n 0 92.550n {vdd} 97.500n {vdd} 97.550n 0 107.500n 0 107.550n {vdd} 117.500n {vdd} 117.550n 0 122.500n 0 122.550n {vdd} 127.500n {vdd} 127.550n 0)
XBraa2 raa2 raa2_in vio 0 sg13g2_buf_2
Vraa3 raa3_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd} 87.500n {vdd} 87.550n 0 92.500n 0 92.550n {vdd} 97.500n {vdd} 97.550n 0 107.500n 0 107.550n {vdd} 117.500n {vdd} 117.550n 0 122.500n 0 122.550n {vdd} 127.500n {vdd} 127.550n 0)
XBraa3 raa3 raa3_in vio 0 sg13g2_buf_2
Vrab0 rab0_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 52.500n 0 52.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd} 77.500n {vdd} 77.550n 0 82.500n 0 82.550n {vdd} 87.500n {vdd} 87.550n 0 97.500n 0 97.550n {vdd} 102.500n {vdd} 102.550n 0 112.500n 0 112.550n {vdd} 117.500n {vdd} 117.550n 0 127.500n 0 127.550n {vdd})
XBrab0 rab0 rab0_in vio 0 sg13g2_buf_2
Vrab1 rab1_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 52.500n 0 52.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd} 77.500n {vdd} 77.550n 0 82.500n 0 82.550n {vdd} 87.500n {vdd} 87.550n 0 97.500n 0 97.550n {vdd} 102.500n {vdd} 102.550n 0 112.500n 0 112.550n {vdd} 117.500n {vdd} 117.550n 0 127.500n 0 127.550n {vdd})
XBrab1 rab1 rab1_in vio 0 sg13g2_buf_2
Vrab2 rab2_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 52.500n 0 52.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd} 77.500n {vdd} 77.550n 0 82.500n 0 82.550n {vdd} 87.500n {vdd} 87.550n 0 97.500n 0 97.550n {vdd} 102.500n {vdd} 102.550n 0 112.500n 0 112.550n {vdd} 117.500n {vdd} 117.550n 0 127.500n 0 127.550n {vdd})
XBrab2 rab2 rab2_in vio 0 sg13g2_buf_2
Vrab3 rab3_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd} 77.500n {vdd} 77.550n 0 82.500n 0 82.550n {vdd} 107.500n {vdd} 107.550n 0 112.500n 0 112.550n {vdd} 117.500n {vdd} 117.550n 0 127.500n 0 127.550n {vdd})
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
.tran 10p 137.000n 0 50p

* --- access windows -------------------------------------------------------------------------------
* RD, held at the old value before the falling edge and at the new one from the next
* rising edge
Bacca1 racca1 0 V=(time>=47.500n)*((time<50.000n)*v(rda)+(time>=50.000n)*{vdd})
Baccb1 raccb1 0 V=(time>=47.500n)*((time<50.000n)*v(rdb)+(time>=50.000n)*{vdd})
Bacca2 racca2 0 V=(time<52.500n)*{vdd}+(time>=52.500n)*(time<55.000n)*v(rda)
Baccb2 raccb2 0 V=(time<52.500n)*{vdd}+(time>=52.500n)*(time<55.000n)*v(rdb)
Bacca3 racca3 0 V=(time>=57.500n)*((time<60.000n)*v(rda)+(time>=60.000n)*{vdd})
Baccb3 raccb3 0 V=(time>=57.500n)*((time<60.000n)*v(rdb)+(time>=60.000n)*{vdd})
Bacca4 racca4 0 V=(time<62.500n)*{vdd}+(time>=62.500n)*(time<65.000n)*v(rda)
Baccb4 raccb4 0 V=(time<62.500n)*{vdd}+(time>=62.500n)*(time<65.000n)*v(rdb)
Bacca5 racca5 0 V=(time>=67.500n)*((time<70.000n)*v(rda)+(time>=70.000n)*{vdd})
Baccb5 raccb5 0 V=(time>=67.500n)*((time<70.000n)*v(rdb)+(time>=70.000n)*{vdd})
Bacca6 racca6 0 V=(time<72.500n)*{vdd}+(time>=72.500n)*(time<75.000n)*v(rda)
Baccb6 raccb6 0 V=(time<72.500n)*{vdd}+(time>=72.500n)*(time<75.000n)*v(rdb)
Bacca7 racca7 0 V=(time>=77.500n)*((time<80.000n)*v(rda)+(time>=80.000n)*{vdd})
Bacca8 racca8 0 V=(time<82.500n)*{vdd}+(time>=82.500n)*(time<85.000n)*v(rda)
Baccb8 raccb8 0 V=(time>=82.500n)*((time<85.000n)*v(rdb)+(time>=85.000n)*{vdd})
Baccb9 raccb9 0 V=(time<87.500n)*{vdd}+(time>=87.500n)*(time<90.000n)*v(rdb)
Bacca10 racca10 0 V=(time>=92.500n)*((time<95.000n)*v(rda)+(time>=95.000n)*{vdd})
Baccb10 raccb10 0 V=(time>=92.500n)*((time<95.000n)*v(rdb)+(time>=95.000n)*{vdd})
Bacca11 racca11 0 V=(time<97.500n)*{vdd}+(time>=97.500n)*(time<100.000n)*v(rda)
Bacca12 racca12 0 V=(time>=102.500n)*((time<105.000n)*v(rda)+(time>=105.000n)*{vdd})
Baccb12 raccb12 0 V=(time<102.500n)*{vdd}+(time>=102.500n)*(time<105.000n)*v(rdb)
Bacca13 racca13 0 V=(time<107.500n)*{vdd}+(time>=107.500n)*(time<110.000n)*v(rda)
Baccb13 raccb13 0 V=(time>=107.500n)*((time<110.000n)*v(rdb)+(time>=110.000n)*{vdd})
Bacca14 racca14 0 V=(time>=112.500n)*((time<115.000n)*v(rda)+(time>=115.000n)*{vdd})
Baccb14 raccb14 0 V=(time<112.500n)*{vdd}+(time>=112.500n)*(time<115.000n)*v(rdb)
Baccb15 raccb15 0 V=(time>=117.500n)*((time<120.000n)*v(rdb)+(time>=120.000n)*{vdd})
Bacca16 racca16 0 V=(time<122.500n)*{vdd}+(time>=122.500n)*(time<125.000n)*v(rda)
Baccb16 raccb16 0 V=(time<122.500n)*{vdd}+(time>=122.500n)*(time<125.000n)*v(rdb)
Bacca17 racca17 0 V=(time>=127.500n)*((time<130.000n)*v(rda)+(time>=130.000n)*{vdd})
Bacca18 racca18 0 V=(time<132.500n)*{vdd}+(time>=132.500n)*(time<135.000n)*v(rda)
Baccb18 raccb18 0 V=(time>=132.500n)*((time<135.000n)*v(rdb)+(time>=135.000n)*{vdd})

* --- saves and measures ---------------------------------------------------------------------------
.save @n.xs.xsb.xmcl.nsg13_lv_pmos[ids]
.save i(vmib)
.save v(asda)
.save v(asdb)
.save v(blda)
.save v(bldb)
.save v(clk)
.save v(ibias)
.save v(qa)
.save v(qb)
.save v(racca1)
.save v(racca10)
.save v(racca11)
.save v(racca12)
.save v(racca13)
.save v(racca14)
.save v(racca16)
.save v(racca17)
.save v(racca18)
.save v(racca2)
.save v(racca3)
.save v(racca4)
.save v(racca5)
.save v(racca6)
.save v(racca7)
.save v(racca8)
.save v(raccb1)
.save v(raccb10)
.save v(raccb12)
.save v(raccb13)
.save v(raccb14)
.save v(raccb15)
.save v(raccb16)
.save v(raccb18)
.save v(raccb2)
.save v(raccb3)
.save v(raccb4)
.save v(raccb5)
.save v(raccb6)
.save v(raccb8)
.save v(raccb9)
.save v(rda)
.save v(rdb)
.save v(sda)
.save v(sdb)
.save v(xs.rblb)
.save v(xs.rblbb)
.save v(xs.rwla0)
.save v(xs.rwla15)
.save v(xs.rwla8)
.save v(xs.rwlb0)
.save v(xs.rwlb15)
.save v(xs.rwlb8)
.save v(xs.xcore.rbla)
.save v(xs.xcore.rblab)
.save v(xs.xcore.xsa_so)
.save v(xs.xcore.xsa_sob)
.save v(xs.xsb.so)
.save v(xs.xsb.sob)
.meas tran da1 find v(sda) when v(xs.rwla15)={vdd/2} fall=1 td=47.500n
.meas tran qa1 find v(qa) at=51.000n
.meas tran ea1 param='max((1*da1 < vdd/2), (qa1 < vdd/2))'
.meas tran kdca1 when v(asda)={vdd/2} rise=1 td=47.500n
.meas tran kwra1 when v(xs.rwla15)={vdd/2} rise=1 td=47.500n
.meas tran kwfa1 when v(xs.rwla15)={vdd/2} fall=1 td=47.500n
.meas tran kpca1 param='(kwfa1-kdca1)/(kwfa1-kwra1)*100'
.meas tran db1 find v(sdb) when v(xs.rwlb15)={vdd/2} fall=1 td=47.500n
.meas tran qb1 find v(qb) at=51.000n
.meas tran eb1 param='max((1*db1 < vdd/2), (qb1 < vdd/2))'
.meas tran kdcb1 when v(asdb)={vdd/2} rise=1 td=47.500n
.meas tran kwrb1 when v(xs.rwlb15)={vdd/2} rise=1 td=47.500n
.meas tran kwfb1 when v(xs.rwlb15)={vdd/2} fall=1 td=47.500n
.meas tran kpcb1 param='(kwfb1-kdcb1)/(kwfb1-kwrb1)*100'
.meas tran da2 find v(sda) when v(xs.rwla8)={vdd/2} fall=1 td=52.500n
.meas tran qa2 find v(qa) at=56.000n
.meas tran ea2 param='max((-1*da2 < vdd/2), (qa2 > vdd/2))'
.meas tran kdca2 when v(asda)={vdd/2} rise=1 td=52.500n
.meas tran kwra2 when v(xs.rwla8)={vdd/2} rise=1 td=52.500n
.meas tran kwfa2 when v(xs.rwla8)={vdd/2} fall=1 td=52.500n
.meas tran kpca2 param='(kwfa2-kdca2)/(kwfa2-kwra2)*100'
.meas tran db2 find v(sdb) when v(xs.rwlb8)={vdd/2} fall=1 td=52.500n
.meas tran qb2 find v(qb) at=56.000n
.meas tran eb2 param='max((-1*db2 < vdd/2), (qb2 > vdd/2))'
.meas tran kdcb2 when v(asdb)={vdd/2} rise=1 td=52.500n
.meas tran kwrb2 when v(xs.rwlb8)={vdd/2} rise=1 td=52.500n
.meas tran kwfb2 when v(xs.rwlb8)={vdd/2} fall=1 td=52.500n
.meas tran kpcb2 param='(kwfb2-kdcb2)/(kwfb2-kwrb2)*100'
.meas tran da3 find v(sda) when v(xs.rwla15)={vdd/2} fall=1 td=57.500n
.meas tran qa3 find v(qa) at=61.000n
.meas tran ea3 param='max((1*da3 < vdd/2), (qa3 < vdd/2))'
.meas tran kdca3 when v(asda)={vdd/2} rise=1 td=57.500n
.meas tran kwra3 when v(xs.rwla15)={vdd/2} rise=1 td=57.500n
.meas tran kwfa3 when v(xs.rwla15)={vdd/2} fall=1 td=57.500n
.meas tran kpca3 param='(kwfa3-kdca3)/(kwfa3-kwra3)*100'
.meas tran db3 find v(sdb) when v(xs.rwlb15)={vdd/2} fall=1 td=57.500n
.meas tran qb3 find v(qb) at=61.000n
.meas tran eb3 param='max((1*db3 < vdd/2), (qb3 < vdd/2))'
.meas tran kdcb3 when v(asdb)={vdd/2} rise=1 td=57.500n
.meas tran kwrb3 when v(xs.rwlb15)={vdd/2} rise=1 td=57.500n
.meas tran kwfb3 when v(xs.rwlb15)={vdd/2} fall=1 td=57.500n
.meas tran kpcb3 param='(kwfb3-kdcb3)/(kwfb3-kwrb3)*100'
.meas tran da4 find v(sda) when v(xs.rwla15)={vdd/2} fall=1 td=62.500n
.meas tran qa4 find v(qa) at=66.000n
.meas tran ea4 param='max((-1*da4 < vdd/2), (qa4 > vdd/2))'
.meas tran kdca4 when v(asda)={vdd/2} rise=1 td=62.500n
.meas tran kwra4 when v(xs.rwla15)={vdd/2} rise=1 td=62.500n
.meas tran kwfa4 when v(xs.rwla15)={vdd/2} fall=1 td=62.500n
.meas tran kpca4 param='(kwfa4-kdca4)/(kwfa4-kwra4)*100'
.meas tran db4 find v(sdb) when v(xs.rwlb15)={vdd/2} fall=1 td=62.500n
.meas tran qb4 find v(qb) at=66.000n
.meas tran eb4 param='max((-1*db4 < vdd/2), (qb4 > vdd/2))'
.meas tran kdcb4 when v(asdb)={vdd/2} rise=1 td=62.500n
.meas tran kwrb4 when v(xs.rwlb15)={vdd/2} rise=1 td=62.500n
.meas tran kwfb4 when v(xs.rwlb15)={vdd/2} fall=1 td=62.500n
.meas tran kpcb4 param='(kwfb4-kdcb4)/(kwfb4-kwrb4)*100'
.meas tran da5 find v(sda) when v(xs.rwla0)={vdd/2} fall=1 td=67.500n
.meas tran qa5 find v(qa) at=71.000n
.meas tran ea5 param='max((1*da5 < vdd/2), (qa5 < vdd/2))'
.meas tran kdca5 when v(asda)={vdd/2} rise=1 td=67.500n
.meas tran kwra5 when v(xs.rwla0)={vdd/2} rise=1 td=67.500n
.meas tran kwfa5 when v(xs.rwla0)={vdd/2} fall=1 td=67.500n
.meas tran kpca5 param='(kwfa5-kdca5)/(kwfa5-kwra5)*100'
.meas tran db5 find v(sdb) when v(xs.rwlb0)={vdd/2} fall=1 td=67.500n
.meas tran qb5 find v(qb) at=71.000n
.meas tran eb5 param='max((1*db5 < vdd/2), (qb5 < vdd/2))'
.meas tran kdcb5 when v(asdb)={vdd/2} rise=1 td=67.500n
.meas tran kwrb5 when v(xs.rwlb0)={vdd/2} rise=1 td=67.500n
.meas tran kwfb5 when v(xs.rwlb0)={vdd/2} fall=1 td=67.500n
.meas tran kpcb5 param='(kwfb5-kdcb5)/(kwfb5-kwrb5)*100'
.meas tran da6 find v(sda) when v(xs.rwla15)={vdd/2} fall=1 td=72.500n
.meas tran qa6 find v(qa) at=76.000n
.meas tran ea6 param='max((-1*da6 < vdd/2), (qa6 > vdd/2))'
.meas tran kdca6 when v(asda)={vdd/2} rise=1 td=72.500n
.meas tran kwra6 when v(xs.rwla15)={vdd/2} rise=1 td=72.500n
.meas tran kwfa6 when v(xs.rwla15)={vdd/2} fall=1 td=72.500n
.meas tran kpca6 param='(kwfa6-kdca6)/(kwfa6-kwra6)*100'
.meas tran db6 find v(sdb) when v(xs.rwlb15)={vdd/2} fall=1 td=72.500n
.meas tran qb6 find v(qb) at=76.000n
.meas tran eb6 param='max((-1*db6 < vdd/2), (qb6 > vdd/2))'
.meas tran kdcb6 when v(asdb)={vdd/2} rise=1 td=72.500n
.meas tran kwrb6 when v(xs.rwlb15)={vdd/2} rise=1 td=72.500n
.meas tran kwfb6 when v(xs.rwlb15)={vdd/2} fall=1 td=72.500n
.meas tran kpcb6 param='(kwfb6-kdcb6)/(kwfb6-kwrb6)*100'
.meas tran da7 find v(sda) when v(xs.rwla8)={vdd/2} fall=1 td=77.500n
.meas tran qa7 find v(qa) at=81.000n
.meas tran ea7 param='max((1*da7 < vdd/2), (qa7 < vdd/2))'
.meas tran kdca7 when v(asda)={vdd/2} rise=1 td=77.500n
.meas tran kwra7 when v(xs.rwla8)={vdd/2} rise=1 td=77.500n
.meas tran kwfa7 when v(xs.rwla8)={vdd/2} fall=1 td=77.500n
.meas tran kpca7 param='(kwfa7-kdca7)/(kwfa7-kwra7)*100'
.meas tran da8 find v(sda) when v(xs.rwla15)={vdd/2} fall=1 td=82.500n
.meas tran qa8 find v(qa) at=86.000n
.meas tran ea8 param='max((-1*da8 < vdd/2), (qa8 > vdd/2))'
.meas tran kdca8 when v(asda)={vdd/2} rise=1 td=82.500n
.meas tran kwra8 when v(xs.rwla15)={vdd/2} rise=1 td=82.500n
.meas tran kwfa8 when v(xs.rwla15)={vdd/2} fall=1 td=82.500n
.meas tran kpca8 param='(kwfa8-kdca8)/(kwfa8-kwra8)*100'
.meas tran db8 find v(sdb) when v(xs.rwlb0)={vdd/2} fall=1 td=82.500n
.meas tran qb8 find v(qb) at=86.000n
.meas tran eb8 param='max((1*db8 < vdd/2), (qb8 < vdd/2))'
.meas tran kdcb8 when v(asdb)={vdd/2} rise=1 td=82.500n
.meas tran kwrb8 when v(xs.rwlb0)={vdd/2} rise=1 td=82.500n
.meas tran kwfb8 when v(xs.rwlb0)={vdd/2} fall=1 td=82.500n
.meas tran kpcb8 param='(kwfb8-kdcb8)/(kwfb8-kwrb8)*100'
.meas tran db9 find v(sdb) when v(xs.rwlb15)={vdd/2} fall=1 td=87.500n
.meas tran qb9 find v(qb) at=91.000n
.meas tran eb9 param='max((-1*db9 < vdd/2), (qb9 > vdd/2))'
.meas tran kdcb9 when v(asdb)={vdd/2} rise=1 td=87.500n
.meas tran kwrb9 when v(xs.rwlb15)={vdd/2} rise=1 td=87.500n
.meas tran kwfb9 when v(xs.rwlb15)={vdd/2} fall=1 td=87.500n
.meas tran kpcb9 param='(kwfb9-kdcb9)/(kwfb9-kwrb9)*100'
.meas tran da10 find v(sda) when v(xs.rwla0)={vdd/2} fall=1 td=92.500n
.meas tran qa10 find v(qa) at=96.000n
.meas tran ea10 param='max((1*da10 < vdd/2), (qa10 < vdd/2))'
.meas tran kdca10 when v(asda)={vdd/2} rise=1 td=92.500n
.meas tran kwra10 when v(xs.rwla0)={vdd/2} rise=1 td=92.500n
.meas tran kwfa10 when v(xs.rwla0)={vdd/2} fall=1 td=92.500n
.meas tran kpca10 param='(kwfa10-kdca10)/(kwfa10-kwra10)*100'
.meas tran db10 find v(sdb) when v(xs.rwlb8)={vdd/2} fall=1 td=92.500n
.meas tran qb10 find v(qb) at=96.000n
.meas tran eb10 param='max((1*db10 < vdd/2), (qb10 < vdd/2))'
.meas tran kdcb10 when v(asdb)={vdd/2} rise=1 td=92.500n
.meas tran kwrb10 when v(xs.rwlb8)={vdd/2} rise=1 td=92.500n
.meas tran kwfb10 when v(xs.rwlb8)={vdd/2} fall=1 td=92.500n
.meas tran kpcb10 param='(kwfb10-kdcb10)/(kwfb10-kwrb10)*100'
.meas tran da11 find v(sda) when v(xs.rwla15)={vdd/2} fall=1 td=97.500n
.meas tran qa11 find v(qa) at=101.000n
.meas tran ea11 param='max((-1*da11 < vdd/2), (qa11 > vdd/2))'
.meas tran kdca11 when v(asda)={vdd/2} rise=1 td=97.500n
.meas tran kwra11 when v(xs.rwla15)={vdd/2} rise=1 td=97.500n
.meas tran kwfa11 when v(xs.rwla15)={vdd/2} fall=1 td=97.500n
.meas tran kpca11 param='(kwfa11-kdca11)/(kwfa11-kwra11)*100'
.meas tran da12 find v(sda) when v(xs.rwla0)={vdd/2} fall=1 td=102.500n
.meas tran qa12 find v(qa) at=106.000n
.meas tran ea12 param='max((1*da12 < vdd/2), (qa12 < vdd/2))'
.meas tran kdca12 when v(asda)={vdd/2} rise=1 td=102.500n
.meas tran kwra12 when v(xs.rwla0)={vdd/2} rise=1 td=102.500n
.meas tran kwfa12 when v(xs.rwla0)={vdd/2} fall=1 td=102.500n
.meas tran kpca12 param='(kwfa12-kdca12)/(kwfa12-kwra12)*100'
.meas tran db12 find v(sdb) when v(xs.rwlb15)={vdd/2} fall=1 td=102.500n
.meas tran qb12 find v(qb) at=106.000n
.meas tran eb12 param='max((-1*db12 < vdd/2), (qb12 > vdd/2))'
.meas tran kdcb12 when v(asdb)={vdd/2} rise=1 td=102.500n
.meas tran kwrb12 when v(xs.rwlb15)={vdd/2} rise=1 td=102.500n
.meas tran kwfb12 when v(xs.rwlb15)={vdd/2} fall=1 td=102.500n
.meas tran kpcb12 param='(kwfb12-kdcb12)/(kwfb12-kwrb12)*100'
.meas tran da13 find v(sda) when v(xs.rwla0)={vdd/2} fall=1 td=107.500n
.meas tran qa13 find v(qa) at=111.000n
.meas tran ea13 param='max((-1*da13 < vdd/2), (qa13 > vdd/2))'
.meas tran kdca13 when v(asda)={vdd/2} rise=1 td=107.500n
.meas tran kwra13 when v(xs.rwla0)={vdd/2} rise=1 td=107.500n
.meas tran kwfa13 when v(xs.rwla0)={vdd/2} fall=1 td=107.500n
.meas tran kpca13 param='(kwfa13-kdca13)/(kwfa13-kwra13)*100'
.meas tran db13 find v(sdb) when v(xs.rwlb8)={vdd/2} fall=1 td=107.500n
.meas tran qb13 find v(qb) at=111.000n
.meas tran eb13 param='max((1*db13 < vdd/2), (qb13 < vdd/2))'
.meas tran kdcb13 when v(asdb)={vdd/2} rise=1 td=107.500n
.meas tran kwrb13 when v(xs.rwlb8)={vdd/2} rise=1 td=107.500n
.meas tran kwfb13 when v(xs.rwlb8)={vdd/2} fall=1 td=107.500n
.meas tran kpcb13 param='(kwfb13-kdcb13)/(kwfb13-kwrb13)*100'
.meas tran da14 find v(sda) when v(xs.rwla15)={vdd/2} fall=1 td=112.500n
.meas tran qa14 find v(qa) at=116.000n
.meas tran ea14 param='max((1*da14 < vdd/2), (qa14 < vdd/2))'
.meas tran kdca14 when v(asda)={vdd/2} rise=1 td=112.500n
.meas tran kwra14 when v(xs.rwla15)={vdd/2} rise=1 td=112.500n
.meas tran kwfa14 when v(xs.rwla15)={vdd/2} fall=1 td=112.500n
.meas tran kpca14 param='(kwfa14-kdca14)/(kwfa14-kwra14)*100'
.meas tran db14 find v(sdb) when v(xs.rwlb0)={vdd/2} fall=1 td=112.500n
.meas tran qb14 find v(qb) at=116.000n
.meas tran eb14 param='max((-1*db14 < vdd/2), (qb14 > vdd/2))'
.meas tran kdcb14 when v(asdb)={vdd/2} rise=1 td=112.500n
.meas tran kwrb14 when v(xs.rwlb0)={vdd/2} rise=1 td=112.500n
.meas tran kwfb14 when v(xs.rwlb0)={vdd/2} fall=1 td=112.500n
.meas tran kpcb14 param='(kwfb14-kdcb14)/(kwfb14-kwrb14)*100'
.meas tran db15 find v(sdb) when v(xs.rwlb15)={vdd/2} fall=1 td=117.500n
.meas tran qb15 find v(qb) at=121.000n
.meas tran eb15 param='max((1*db15 < vdd/2), (qb15 < vdd/2))'
.meas tran kdcb15 when v(asdb)={vdd/2} rise=1 td=117.500n
.meas tran kwrb15 when v(xs.rwlb15)={vdd/2} rise=1 td=117.500n
.meas tran kwfb15 when v(xs.rwlb15)={vdd/2} fall=1 td=117.500n
.meas tran kpcb15 param='(kwfb15-kdcb15)/(kwfb15-kwrb15)*100'
.meas tran da16 find v(sda) when v(xs.rwla0)={vdd/2} fall=1 td=122.500n
.meas tran qa16 find v(qa) at=126.000n
.meas tran ea16 param='max((-1*da16 < vdd/2), (qa16 > vdd/2))'
.meas tran kdca16 when v(asda)={vdd/2} rise=1 td=122.500n
.meas tran kwra16 when v(xs.rwla0)={vdd/2} rise=1 td=122.500n
.meas tran kwfa16 when v(xs.rwla0)={vdd/2} fall=1 td=122.500n
.meas tran kpca16 param='(kwfa16-kdca16)/(kwfa16-kwra16)*100'
.meas tran db16 find v(sdb) when v(xs.rwlb0)={vdd/2} fall=1 td=122.500n
.meas tran qb16 find v(qb) at=126.000n
.meas tran eb16 param='max((-1*db16 < vdd/2), (qb16 > vdd/2))'
.meas tran kdcb16 when v(asdb)={vdd/2} rise=1 td=122.500n
.meas tran kwrb16 when v(xs.rwlb0)={vdd/2} rise=1 td=122.500n
.meas tran kwfb16 when v(xs.rwlb0)={vdd/2} fall=1 td=122.500n
.meas tran kpcb16 param='(kwfb16-kdcb16)/(kwfb16-kwrb16)*100'
.meas tran da17 find v(sda) when v(xs.rwla15)={vdd/2} fall=1 td=127.500n
.meas tran qa17 find v(qa) at=131.000n
.meas tran ea17 param='max((1*da17 < vdd/2), (qa17 < vdd/2))'
.meas tran kdca17 when v(asda)={vdd/2} rise=1 td=127.500n
.meas tran kwra17 when v(xs.rwla15)={vdd/2} rise=1 td=127.500n
.meas tran kwfa17 when v(xs.rwla15)={vdd/2} fall=1 td=127.500n
.meas tran kpca17 param='(kwfa17-kdca17)/(kwfa17-kwra17)*100'
.meas tran da18 find v(sda) when v(xs.rwla0)={vdd/2} fall=1 td=132.500n
.meas tran qa18 find v(qa) at=136.000n
.meas tran ea18 param='max((-1*da18 < vdd/2), (qa18 > vdd/2))'
.meas tran kdca18 when v(asda)={vdd/2} rise=1 td=132.500n
.meas tran kwra18 when v(xs.rwla0)={vdd/2} rise=1 td=132.500n
.meas tran kwfa18 when v(xs.rwla0)={vdd/2} fall=1 td=132.500n
.meas tran kpca18 param='(kwfa18-kdca18)/(kwfa18-kwra18)*100'
.meas tran db18 find v(sdb) when v(xs.rwlb15)={vdd/2} fall=1 td=132.500n
.meas tran qb18 find v(qb) at=136.000n
.meas tran eb18 param='max((1*db18 < vdd/2), (qb18 < vdd/2))'
.meas tran kdcb18 when v(asdb)={vdd/2} rise=1 td=132.500n
.meas tran kwrb18 when v(xs.rwlb15)={vdd/2} rise=1 td=132.500n
.meas tran kwfb18 when v(xs.rwlb15)={vdd/2} fall=1 td=132.500n
.meas tran kpcb18 param='(kwfb18-kdcb18)/(kwfb18-kwrb18)*100'
.meas tran errors_p0 param='ea1+eb1+ea2+eb2+ea3+eb3+ea4+eb4+ea5+eb5+ea6+eb6'
.meas tran errors_p1 param='ea7+ea8+eb8+eb9+ea10+eb10+ea11+ea12+eb12+ea13+eb13+ea14'
.meas tran errors_p2 param='eb14+eb15+ea16+eb16+ea17+ea18+eb18'
.meas tran errors param='errors_p0+errors_p1+errors_p2'
.meas tran acca1 trig v(clk) val={vdd/2} fall=1 td=46.500n targ v(racca1) val={vdd/2} rise=1 td=46.500n
.meas tran accna1 param='acca1*1e9'
.meas tran swa1 max v(blda) from=47.500n to=50.000n
.meas tran swma1 param='swa1*1e3'
.meas tran mga1 param='(kwfa1-kdca1)*1e12'
.meas tran tsra1 when v(xs.saca)={vdd/2} rise=1 td=47.500n
.meas tran laga1 param='(tsra1-kwra1)*1e12'
.meas tran tcka1 when v(clk)={vdd/2} fall=1 td=46.500n
.meas tran strwla1 param='(kwra1-tcka1)*1e12'
.meas tran stsaca1 param='(tsra1-tcka1)*1e12'
.meas tran stdeca1 param='(kdca1-tcka1)*1e12'
.meas tran accb1 trig v(clk) val={vdd/2} fall=1 td=46.500n targ v(raccb1) val={vdd/2} rise=1 td=46.500n
.meas tran accnb1 param='accb1*1e9'
.meas tran swb1 max v(bldb) from=47.500n to=50.000n
.meas tran swmb1 param='swb1*1e3'
.meas tran mgb1 param='(kwfb1-kdcb1)*1e12'
.meas tran tsrb1 when v(xs.sacb)={vdd/2} rise=1 td=47.500n
.meas tran lagb1 param='(tsrb1-kwrb1)*1e12'
.meas tran tckb1 when v(clk)={vdd/2} fall=1 td=46.500n
.meas tran strwlb1 param='(kwrb1-tckb1)*1e12'
.meas tran stsacb1 param='(tsrb1-tckb1)*1e12'
.meas tran stdecb1 param='(kdcb1-tckb1)*1e12'
.meas tran acca2 trig v(clk) val={vdd/2} fall=1 td=51.500n targ v(racca2) val={vdd/2} fall=1 td=51.500n
.meas tran accna2 param='acca2*1e9'
.meas tran swa2 max v(blda) from=52.500n to=55.000n
.meas tran swma2 param='swa2*1e3'
.meas tran mga2 param='(kwfa2-kdca2)*1e12'
.meas tran tsra2 when v(xs.saca)={vdd/2} rise=1 td=52.500n
.meas tran laga2 param='(tsra2-kwra2)*1e12'
.meas tran tcka2 when v(clk)={vdd/2} fall=1 td=51.500n
.meas tran strwla2 param='(kwra2-tcka2)*1e12'
.meas tran stsaca2 param='(tsra2-tcka2)*1e12'
.meas tran stdeca2 param='(kdca2-tcka2)*1e12'
.meas tran accb2 trig v(clk) val={vdd/2} fall=1 td=51.500n targ v(raccb2) val={vdd/2} fall=1 td=51.500n
.meas tran accnb2 param='accb2*1e9'
.meas tran swb2 max v(bldb) from=52.500n to=55.000n
.meas tran swmb2 param='swb2*1e3'
.meas tran mgb2 param='(kwfb2-kdcb2)*1e12'
.meas tran tsrb2 when v(xs.sacb)={vdd/2} rise=1 td=52.500n
.meas tran lagb2 param='(tsrb2-kwrb2)*1e12'
.meas tran tckb2 when v(clk)={vdd/2} fall=1 td=51.500n
.meas tran strwlb2 param='(kwrb2-tckb2)*1e12'
.meas tran stsacb2 param='(tsrb2-tckb2)*1e12'
.meas tran stdecb2 param='(kdcb2-tckb2)*1e12'
.meas tran acca3 trig v(clk) val={vdd/2} fall=1 td=56.500n targ v(racca3) val={vdd/2} rise=1 td=56.500n
.meas tran accna3 param='acca3*1e9'
.meas tran swa3 max v(blda) from=57.500n to=60.000n
.meas tran swma3 param='swa3*1e3'
.meas tran mga3 param='(kwfa3-kdca3)*1e12'
.meas tran tsra3 when v(xs.saca)={vdd/2} rise=1 td=57.500n
.meas tran laga3 param='(tsra3-kwra3)*1e12'
.meas tran tcka3 when v(clk)={vdd/2} fall=1 td=56.500n
.meas tran strwla3 param='(kwra3-tcka3)*1e12'
.meas tran stsaca3 param='(tsra3-tcka3)*1e12'
.meas tran stdeca3 param='(kdca3-tcka3)*1e12'
.meas tran accb3 trig v(clk) val={vdd/2} fall=1 td=56.500n targ v(raccb3) val={vdd/2} rise=1 td=56.500n
.meas tran accnb3 param='accb3*1e9'
.meas tran swb3 max v(bldb) from=57.500n to=60.000n
.meas tran swmb3 param='swb3*1e3'
.meas tran mgb3 param='(kwfb3-kdcb3)*1e12'
.meas tran tsrb3 when v(xs.sacb)={vdd/2} rise=1 td=57.500n
.meas tran lagb3 param='(tsrb3-kwrb3)*1e12'
.meas tran tckb3 when v(clk)={vdd/2} fall=1 td=56.500n
.meas tran strwlb3 param='(kwrb3-tckb3)*1e12'
.meas tran stsacb3 param='(tsrb3-tckb3)*1e12'
.meas tran stdecb3 param='(kdcb3-tckb3)*1e12'
.meas tran acca4 trig v(clk) val={vdd/2} fall=1 td=61.500n targ v(racca4) val={vdd/2} fall=1 td=61.500n
.meas tran accna4 param='acca4*1e9'
.meas tran swa4 max v(blda) from=62.500n to=65.000n
.meas tran swma4 param='swa4*1e3'
.meas tran mga4 param='(kwfa4-kdca4)*1e12'
.meas tran tsra4 when v(xs.saca)={vdd/2} rise=1 td=62.500n
.meas tran laga4 param='(tsra4-kwra4)*1e12'
.meas tran tcka4 when v(clk)={vdd/2} fall=1 td=61.500n
.meas tran strwla4 param='(kwra4-tcka4)*1e12'
.meas tran stsaca4 param='(tsra4-tcka4)*1e12'
.meas tran stdeca4 param='(kdca4-tcka4)*1e12'
.meas tran accb4 trig v(clk) val={vdd/2} fall=1 td=61.500n targ v(raccb4) val={vdd/2} fall=1 td=61.500n
.meas tran accnb4 param='accb4*1e9'
.meas tran swb4 max v(bldb) from=62.500n to=65.000n
.meas tran swmb4 param='swb4*1e3'
.meas tran mgb4 param='(kwfb4-kdcb4)*1e12'
.meas tran tsrb4 when v(xs.sacb)={vdd/2} rise=1 td=62.500n
.meas tran lagb4 param='(tsrb4-kwrb4)*1e12'
.meas tran tckb4 when v(clk)={vdd/2} fall=1 td=61.500n
.meas tran strwlb4 param='(kwrb4-tckb4)*1e12'
.meas tran stsacb4 param='(tsrb4-tckb4)*1e12'
.meas tran stdecb4 param='(kdcb4-tckb4)*1e12'
.meas tran acca5 trig v(clk) val={vdd/2} fall=1 td=66.500n targ v(racca5) val={vdd/2} rise=1 td=66.500n
.meas tran accna5 param='acca5*1e9'
.meas tran swa5 max v(blda) from=67.500n to=70.000n
.meas tran swma5 param='swa5*1e3'
.meas tran mga5 param='(kwfa5-kdca5)*1e12'
.meas tran tsra5 when v(xs.saca)={vdd/2} rise=1 td=67.500n
.meas tran laga5 param='(tsra5-kwra5)*1e12'
.meas tran tcka5 when v(clk)={vdd/2} fall=1 td=66.500n
.meas tran strwla5 param='(kwra5-tcka5)*1e12'
.meas tran stsaca5 param='(tsra5-tcka5)*1e12'
.meas tran stdeca5 param='(kdca5-tcka5)*1e12'
.meas tran accb5 trig v(clk) val={vdd/2} fall=1 td=66.500n targ v(raccb5) val={vdd/2} rise=1 td=66.500n
.meas tran accnb5 param='accb5*1e9'
.meas tran swb5 max v(bldb) from=67.500n to=70.000n
.meas tran swmb5 param='swb5*1e3'
.meas tran mgb5 param='(kwfb5-kdcb5)*1e12'
.meas tran tsrb5 when v(xs.sacb)={vdd/2} rise=1 td=67.500n
.meas tran lagb5 param='(tsrb5-kwrb5)*1e12'
.meas tran tckb5 when v(clk)={vdd/2} fall=1 td=66.500n
.meas tran strwlb5 param='(kwrb5-tckb5)*1e12'
.meas tran stsacb5 param='(tsrb5-tckb5)*1e12'
.meas tran stdecb5 param='(kdcb5-tckb5)*1e12'
.meas tran acca6 trig v(clk) val={vdd/2} fall=1 td=71.500n targ v(racca6) val={vdd/2} fall=1 td=71.500n
.meas tran accna6 param='acca6*1e9'
.meas tran swa6 max v(blda) from=72.500n to=75.000n
.meas tran swma6 param='swa6*1e3'
.meas tran mga6 param='(kwfa6-kdca6)*1e12'
.meas tran tsra6 when v(xs.saca)={vdd/2} rise=1 td=72.500n
.meas tran laga6 param='(tsra6-kwra6)*1e12'
.meas tran tcka6 when v(clk)={vdd/2} fall=1 td=71.500n
.meas tran strwla6 param='(kwra6-tcka6)*1e12'
.meas tran stsaca6 param='(tsra6-tcka6)*1e12'
.meas tran stdeca6 param='(kdca6-tcka6)*1e12'
.meas tran accb6 trig v(clk) val={vdd/2} fall=1 td=71.500n targ v(raccb6) val={vdd/2} fall=1 td=71.500n
.meas tran accnb6 param='accb6*1e9'
.meas tran swb6 max v(bldb) from=72.500n to=75.000n
.meas tran swmb6 param='swb6*1e3'
.meas tran mgb6 param='(kwfb6-kdcb6)*1e12'
.meas tran tsrb6 when v(xs.sacb)={vdd/2} rise=1 td=72.500n
.meas tran lagb6 param='(tsrb6-kwrb6)*1e12'
.meas tran tckb6 when v(clk)={vdd/2} fall=1 td=71.500n
.meas tran strwlb6 param='(kwrb6-tckb6)*1e12'
.meas tran stsacb6 param='(tsrb6-tckb6)*1e12'
.meas tran stdecb6 param='(kdcb6-tckb6)*1e12'
.meas tran acca7 trig v(clk) val={vdd/2} fall=1 td=76.500n targ v(racca7) val={vdd/2} rise=1 td=76.500n
.meas tran accna7 param='acca7*1e9'
.meas tran swa7 max v(blda) from=77.500n to=80.000n
.meas tran swma7 param='swa7*1e3'
.meas tran mga7 param='(kwfa7-kdca7)*1e12'
.meas tran tsra7 when v(xs.saca)={vdd/2} rise=1 td=77.500n
.meas tran laga7 param='(tsra7-kwra7)*1e12'
.meas tran tcka7 when v(clk)={vdd/2} fall=1 td=76.500n
.meas tran strwla7 param='(kwra7-tcka7)*1e12'
.meas tran stsaca7 param='(tsra7-tcka7)*1e12'
.meas tran stdeca7 param='(kdca7-tcka7)*1e12'
.meas tran acca8 trig v(clk) val={vdd/2} fall=1 td=81.500n targ v(racca8) val={vdd/2} fall=1 td=81.500n
.meas tran accna8 param='acca8*1e9'
.meas tran swa8 max v(blda) from=82.500n to=85.000n
.meas tran swma8 param='swa8*1e3'
.meas tran mga8 param='(kwfa8-kdca8)*1e12'
.meas tran tsra8 when v(xs.saca)={vdd/2} rise=1 td=82.500n
.meas tran laga8 param='(tsra8-kwra8)*1e12'
.meas tran tcka8 when v(clk)={vdd/2} fall=1 td=81.500n
.meas tran strwla8 param='(kwra8-tcka8)*1e12'
.meas tran stsaca8 param='(tsra8-tcka8)*1e12'
.meas tran stdeca8 param='(kdca8-tcka8)*1e12'
.meas tran accb8 trig v(clk) val={vdd/2} fall=1 td=81.500n targ v(raccb8) val={vdd/2} rise=1 td=81.500n
.meas tran accnb8 param='accb8*1e9'
.meas tran swb8 max v(bldb) from=82.500n to=85.000n
.meas tran swmb8 param='swb8*1e3'
.meas tran mgb8 param='(kwfb8-kdcb8)*1e12'
.meas tran tsrb8 when v(xs.sacb)={vdd/2} rise=1 td=82.500n
.meas tran lagb8 param='(tsrb8-kwrb8)*1e12'
.meas tran tckb8 when v(clk)={vdd/2} fall=1 td=81.500n
.meas tran strwlb8 param='(kwrb8-tckb8)*1e12'
.meas tran stsacb8 param='(tsrb8-tckb8)*1e12'
.meas tran stdecb8 param='(kdcb8-tckb8)*1e12'
.meas tran accb9 trig v(clk) val={vdd/2} fall=1 td=86.500n targ v(raccb9) val={vdd/2} fall=1 td=86.500n
.meas tran accnb9 param='accb9*1e9'
.meas tran swb9 max v(bldb) from=87.500n to=90.000n
.meas tran swmb9 param='swb9*1e3'
.meas tran mgb9 param='(kwfb9-kdcb9)*1e12'
.meas tran tsrb9 when v(xs.sacb)={vdd/2} rise=1 td=87.500n
.meas tran lagb9 param='(tsrb9-kwrb9)*1e12'
.meas tran tckb9 when v(clk)={vdd/2} fall=1 td=86.500n
.meas tran strwlb9 param='(kwrb9-tckb9)*1e12'
.meas tran stsacb9 param='(tsrb9-tckb9)*1e12'
.meas tran stdecb9 param='(kdcb9-tckb9)*1e12'
.meas tran acca10 trig v(clk) val={vdd/2} fall=1 td=91.500n targ v(racca10) val={vdd/2} rise=1 td=91.500n
.meas tran accna10 param='acca10*1e9'
.meas tran swa10 max v(blda) from=92.500n to=95.000n
.meas tran swma10 param='swa10*1e3'
.meas tran mga10 param='(kwfa10-kdca10)*1e12'
.meas tran tsra10 when v(xs.saca)={vdd/2} rise=1 td=92.500n
.meas tran laga10 param='(tsra10-kwra10)*1e12'
.meas tran tcka10 when v(clk)={vdd/2} fall=1 td=91.500n
.meas tran strwla10 param='(kwra10-tcka10)*1e12'
.meas tran stsaca10 param='(tsra10-tcka10)*1e12'
.meas tran stdeca10 param='(kdca10-tcka10)*1e12'
.meas tran accb10 trig v(clk) val={vdd/2} fall=1 td=91.500n targ v(raccb10) val={vdd/2} rise=1 td=91.500n
.meas tran accnb10 param='accb10*1e9'
.meas tran swb10 max v(bldb) from=92.500n to=95.000n
.meas tran swmb10 param='swb10*1e3'
.meas tran mgb10 param='(kwfb10-kdcb10)*1e12'
.meas tran tsrb10 when v(xs.sacb)={vdd/2} rise=1 td=92.500n
.meas tran lagb10 param='(tsrb10-kwrb10)*1e12'
.meas tran tckb10 when v(clk)={vdd/2} fall=1 td=91.500n
.meas tran strwlb10 param='(kwrb10-tckb10)*1e12'
.meas tran stsacb10 param='(tsrb10-tckb10)*1e12'
.meas tran stdecb10 param='(kdcb10-tckb10)*1e12'
.meas tran acca11 trig v(clk) val={vdd/2} fall=1 td=96.500n targ v(racca11) val={vdd/2} fall=1 td=96.500n
.meas tran accna11 param='acca11*1e9'
.meas tran swa11 max v(blda) from=97.500n to=100.000n
.meas tran swma11 param='swa11*1e3'
.meas tran mga11 param='(kwfa11-kdca11)*1e12'
.meas tran tsra11 when v(xs.saca)={vdd/2} rise=1 td=97.500n
.meas tran laga11 param='(tsra11-kwra11)*1e12'
.meas tran tcka11 when v(clk)={vdd/2} fall=1 td=96.500n
.meas tran strwla11 param='(kwra11-tcka11)*1e12'
.meas tran stsaca11 param='(tsra11-tcka11)*1e12'
.meas tran stdeca11 param='(kdca11-tcka11)*1e12'
.meas tran acca12 trig v(clk) val={vdd/2} fall=1 td=101.500n targ v(racca12) val={vdd/2} rise=1 td=101.500n
.meas tran accna12 param='acca12*1e9'
.meas tran swa12 max v(blda) from=102.500n to=105.000n
.meas tran swma12 param='swa12*1e3'
.meas tran mga12 param='(kwfa12-kdca12)*1e12'
.meas tran tsra12 when v(xs.saca)={vdd/2} rise=1 td=102.500n
.meas tran laga12 param='(tsra12-kwra12)*1e12'
.meas tran tcka12 when v(clk)={vdd/2} fall=1 td=101.500n
.meas tran strwla12 param='(kwra12-tcka12)*1e12'
.meas tran stsaca12 param='(tsra12-tcka12)*1e12'
.meas tran stdeca12 param='(kdca12-tcka12)*1e12'
.meas tran accb12 trig v(clk) val={vdd/2} fall=1 td=101.500n targ v(raccb12) val={vdd/2} fall=1 td=101.500n
.meas tran accnb12 param='accb12*1e9'
.meas tran swb12 max v(bldb) from=102.500n to=105.000n
.meas tran swmb12 param='swb12*1e3'
.meas tran mgb12 param='(kwfb12-kdcb12)*1e12'
.meas tran tsrb12 when v(xs.sacb)={vdd/2} rise=1 td=102.500n
.meas tran lagb12 param='(tsrb12-kwrb12)*1e12'
.meas tran tckb12 when v(clk)={vdd/2} fall=1 td=101.500n
.meas tran strwlb12 param='(kwrb12-tckb12)*1e12'
.meas tran stsacb12 param='(tsrb12-tckb12)*1e12'
.meas tran stdecb12 param='(kdcb12-tckb12)*1e12'
.meas tran acca13 trig v(clk) val={vdd/2} fall=1 td=106.500n targ v(racca13) val={vdd/2} fall=1 td=106.500n
.meas tran accna13 param='acca13*1e9'
.meas tran swa13 max v(blda) from=107.500n to=110.000n
.meas tran swma13 param='swa13*1e3'
.meas tran mga13 param='(kwfa13-kdca13)*1e12'
.meas tran tsra13 when v(xs.saca)={vdd/2} rise=1 td=107.500n
.meas tran laga13 param='(tsra13-kwra13)*1e12'
.meas tran tcka13 when v(clk)={vdd/2} fall=1 td=106.500n
.meas tran strwla13 param='(kwra13-tcka13)*1e12'
.meas tran stsaca13 param='(tsra13-tcka13)*1e12'
.meas tran stdeca13 param='(kdca13-tcka13)*1e12'
.meas tran accb13 trig v(clk) val={vdd/2} fall=1 td=106.500n targ v(raccb13) val={vdd/2} rise=1 td=106.500n
.meas tran accnb13 param='accb13*1e9'
.meas tran swb13 max v(bldb) from=107.500n to=110.000n
.meas tran swmb13 param='swb13*1e3'
.meas tran mgb13 param='(kwfb13-kdcb13)*1e12'
.meas tran tsrb13 when v(xs.sacb)={vdd/2} rise=1 td=107.500n
.meas tran lagb13 param='(tsrb13-kwrb13)*1e12'
.meas tran tckb13 when v(clk)={vdd/2} fall=1 td=106.500n
.meas tran strwlb13 param='(kwrb13-tckb13)*1e12'
.meas tran stsacb13 param='(tsrb13-tckb13)*1e12'
.meas tran stdecb13 param='(kdcb13-tckb13)*1e12'
.meas tran acca14 trig v(clk) val={vdd/2} fall=1 td=111.500n targ v(racca14) val={vdd/2} rise=1 td=111.500n
.meas tran accna14 param='acca14*1e9'
.meas tran swa14 max v(blda) from=112.500n to=115.000n
.meas tran swma14 param='swa14*1e3'
.meas tran mga14 param='(kwfa14-kdca14)*1e12'
.meas tran tsra14 when v(xs.saca)={vdd/2} rise=1 td=112.500n
.meas tran laga14 param='(tsra14-kwra14)*1e12'
.meas tran tcka14 when v(clk)={vdd/2} fall=1 td=111.500n
.meas tran strwla14 param='(kwra14-tcka14)*1e12'
.meas tran stsaca14 param='(tsra14-tcka14)*1e12'
.meas tran stdeca14 param='(kdca14-tcka14)*1e12'
.meas tran accb14 trig v(clk) val={vdd/2} fall=1 td=111.500n targ v(raccb14) val={vdd/2} fall=1 td=111.500n
.meas tran accnb14 param='accb14*1e9'
.meas tran swb14 max v(bldb) from=112.500n to=115.000n
.meas tran swmb14 param='swb14*1e3'
.meas tran mgb14 param='(kwfb14-kdcb14)*1e12'
.meas tran tsrb14 when v(xs.sacb)={vdd/2} rise=1 td=112.500n
.meas tran lagb14 param='(tsrb14-kwrb14)*1e12'
.meas tran tckb14 when v(clk)={vdd/2} fall=1 td=111.500n
.meas tran strwlb14 param='(kwrb14-tckb14)*1e12'
.meas tran stsacb14 param='(tsrb14-tckb14)*1e12'
.meas tran stdecb14 param='(kdcb14-tckb14)*1e12'
.meas tran accb15 trig v(clk) val={vdd/2} fall=1 td=116.500n targ v(raccb15) val={vdd/2} rise=1 td=116.500n
.meas tran accnb15 param='accb15*1e9'
.meas tran swb15 max v(bldb) from=117.500n to=120.000n
.meas tran swmb15 param='swb15*1e3'
.meas tran mgb15 param='(kwfb15-kdcb15)*1e12'
.meas tran tsrb15 when v(xs.sacb)={vdd/2} rise=1 td=117.500n
.meas tran lagb15 param='(tsrb15-kwrb15)*1e12'
.meas tran tckb15 when v(clk)={vdd/2} fall=1 td=116.500n
.meas tran strwlb15 param='(kwrb15-tckb15)*1e12'
.meas tran stsacb15 param='(tsrb15-tckb15)*1e12'
.meas tran stdecb15 param='(kdcb15-tckb15)*1e12'
.meas tran acca16 trig v(clk) val={vdd/2} fall=1 td=121.500n targ v(racca16) val={vdd/2} fall=1 td=121.500n
.meas tran accna16 param='acca16*1e9'
.meas tran swa16 max v(blda) from=122.500n to=125.000n
.meas tran swma16 param='swa16*1e3'
.meas tran mga16 param='(kwfa16-kdca16)*1e12'
.meas tran tsra16 when v(xs.saca)={vdd/2} rise=1 td=122.500n
.meas tran laga16 param='(tsra16-kwra16)*1e12'
.meas tran tcka16 when v(clk)={vdd/2} fall=1 td=121.500n
.meas tran strwla16 param='(kwra16-tcka16)*1e12'
.meas tran stsaca16 param='(tsra16-tcka16)*1e12'
.meas tran stdeca16 param='(kdca16-tcka16)*1e12'
.meas tran accb16 trig v(clk) val={vdd/2} fall=1 td=121.500n targ v(raccb16) val={vdd/2} fall=1 td=121.500n
.meas tran accnb16 param='accb16*1e9'
.meas tran swb16 max v(bldb) from=122.500n to=125.000n
.meas tran swmb16 param='swb16*1e3'
.meas tran mgb16 param='(kwfb16-kdcb16)*1e12'
.meas tran tsrb16 when v(xs.sacb)={vdd/2} rise=1 td=122.500n
.meas tran lagb16 param='(tsrb16-kwrb16)*1e12'
.meas tran tckb16 when v(clk)={vdd/2} fall=1 td=121.500n
.meas tran strwlb16 param='(kwrb16-tckb16)*1e12'
.meas tran stsacb16 param='(tsrb16-tckb16)*1e12'
.meas tran stdecb16 param='(kdcb16-tckb16)*1e12'
.meas tran acca17 trig v(clk) val={vdd/2} fall=1 td=126.500n targ v(racca17) val={vdd/2} rise=1 td=126.500n
.meas tran accna17 param='acca17*1e9'
.meas tran swa17 max v(blda) from=127.500n to=130.000n
.meas tran swma17 param='swa17*1e3'
.meas tran mga17 param='(kwfa17-kdca17)*1e12'
.meas tran tsra17 when v(xs.saca)={vdd/2} rise=1 td=127.500n
.meas tran laga17 param='(tsra17-kwra17)*1e12'
.meas tran tcka17 when v(clk)={vdd/2} fall=1 td=126.500n
.meas tran strwla17 param='(kwra17-tcka17)*1e12'
.meas tran stsaca17 param='(tsra17-tcka17)*1e12'
.meas tran stdeca17 param='(kdca17-tcka17)*1e12'
.meas tran acca18 trig v(clk) val={vdd/2} fall=1 td=131.500n targ v(racca18) val={vdd/2} fall=1 td=131.500n
.meas tran accna18 param='acca18*1e9'
.meas tran swa18 max v(blda) from=132.500n to=135.000n
.meas tran swma18 param='swa18*1e3'
.meas tran mga18 param='(kwfa18-kdca18)*1e12'
.meas tran tsra18 when v(xs.saca)={vdd/2} rise=1 td=132.500n
.meas tran laga18 param='(tsra18-kwra18)*1e12'
.meas tran tcka18 when v(clk)={vdd/2} fall=1 td=131.500n
.meas tran strwla18 param='(kwra18-tcka18)*1e12'
.meas tran stsaca18 param='(tsra18-tcka18)*1e12'
.meas tran stdeca18 param='(kdca18-tcka18)*1e12'
.meas tran accb18 trig v(clk) val={vdd/2} fall=1 td=131.500n targ v(raccb18) val={vdd/2} rise=1 td=131.500n
.meas tran accnb18 param='accb18*1e9'
.meas tran swb18 max v(bldb) from=132.500n to=135.000n
.meas tran swmb18 param='swb18*1e3'
.meas tran mgb18 param='(kwfb18-kdcb18)*1e12'
.meas tran tsrb18 when v(xs.sacb)={vdd/2} rise=1 td=132.500n
.meas tran lagb18 param='(tsrb18-kwrb18)*1e12'
.meas tran tckb18 when v(clk)={vdd/2} fall=1 td=131.500n
.meas tran strwlb18 param='(kwrb18-tckb18)*1e12'
.meas tran stsacb18 param='(tsrb18-tckb18)*1e12'
.meas tran stdecb18 param='(kdcb18-tckb18)*1e12'
.meas tran access_max_ns_p0 param='max(max(max(max(max(max(max(max(max(max(max(accna1,accnb1),accna2),accnb2),accna3),accnb3),accna4),accnb4),accna5),accnb5),accna6),accnb6)'
.meas tran access_max_ns_p1 param='max(max(max(max(max(max(max(max(max(max(max(accna7,accna8),accnb8),accnb9),accna10),accnb10),accna11),accna12),accnb12),accna13),accnb13),accna14)'
.meas tran access_max_ns_p2 param='max(max(max(max(max(max(accnb14,accnb15),accna16),accnb16),accna17),accna18),accnb18)'
.meas tran access_max_ns param='max(max(access_max_ns_p0,access_max_ns_p1),access_max_ns_p2)'
.meas tran access_ns param='access_max_ns*(1-2*(errors > 0))'
.meas tran swing_mv_p0 param='max(max(max(max(max(max(max(max(max(max(max(swma1,swmb1),swma2),swmb2),swma3),swmb3),swma4),swmb4),swma5),swmb5),swma6),swmb6)'
.meas tran swing_mv_p1 param='max(max(max(max(max(max(max(max(max(max(max(swma7,swma8),swmb8),swmb9),swma10),swmb10),swma11),swma12),swmb12),swma13),swmb13),swma14)'
.meas tran swing_mv_p2 param='max(max(max(max(max(max(swmb14,swmb15),swma16),swmb16),swma17),swma18),swmb18)'
.meas tran swing_mv param='max(max(swing_mv_p0,swing_mv_p1),swing_mv_p2)'
.meas tran margin_ps_p0 param='min(min(min(min(min(min(min(min(min(min(min(mga1,mgb1),mga2),mgb2),mga3),mgb3),mga4),mgb4),mga5),mgb5),mga6),mgb6)'
.meas tran margin_ps_p1 param='min(min(min(min(min(min(min(min(min(min(min(mga7,mga8),mgb8),mgb9),mga10),mgb10),mga11),mga12),mgb12),mga13),mgb13),mga14)'
.meas tran margin_ps_p2 param='min(min(min(min(min(min(mgb14,mgb15),mga16),mgb16),mga17),mga18),mgb18)'
.meas tran margin_ps param='min(min(margin_ps_p0,margin_ps_p1),margin_ps_p2)'
.meas tran margin_pct_p0 param='min(min(min(min(min(min(min(min(min(min(min(kpca1,kpcb1),kpca2),kpcb2),kpca3),kpcb3),kpca4),kpcb4),kpca5),kpcb5),kpca6),kpcb6)'
.meas tran margin_pct_p1 param='min(min(min(min(min(min(min(min(min(min(min(kpca7,kpca8),kpcb8),kpcb9),kpca10),kpcb10),kpca11),kpca12),kpcb12),kpca13),kpcb13),kpca14)'
.meas tran margin_pct_p2 param='min(min(min(min(min(min(kpcb14,kpcb15),kpca16),kpcb16),kpca17),kpca18),kpcb18)'
.meas tran margin_pct param='min(min(margin_pct_p0,margin_pct_p1),margin_pct_p2)'
.meas tran sac_lag_ps_p0 param='min(min(min(min(min(min(min(min(min(min(min(laga1,lagb1),laga2),lagb2),laga3),lagb3),laga4),lagb4),laga5),lagb5),laga6),lagb6)'
.meas tran sac_lag_ps_p1 param='min(min(min(min(min(min(min(min(min(min(min(laga7,laga8),lagb8),lagb9),laga10),lagb10),laga11),laga12),lagb12),laga13),lagb13),laga14)'
.meas tran sac_lag_ps_p2 param='min(min(min(min(min(min(lagb14,lagb15),laga16),lagb16),laga17),laga18),lagb18)'
.meas tran sac_lag_ps param='min(min(sac_lag_ps_p0,sac_lag_ps_p1),sac_lag_ps_p2)'
.meas tran sac_lag_max_ps_p0 param='max(max(max(max(max(max(max(max(max(max(max(laga1,lagb1),laga2),lagb2),laga3),lagb3),laga4),lagb4),laga5),lagb5),laga6),lagb6)'
.meas tran sac_lag_max_ps_p1 param='max(max(max(max(max(max(max(max(max(max(max(laga7,laga8),lagb8),lagb9),laga10),lagb10),laga11),laga12),lagb12),laga13),lagb13),laga14)'
.meas tran sac_lag_max_ps_p2 param='max(max(max(max(max(max(lagb14,lagb15),laga16),lagb16),laga17),laga18),lagb18)'
.meas tran sac_lag_max_ps param='max(max(sac_lag_max_ps_p0,sac_lag_max_ps_p1),sac_lag_max_ps_p2)'
.meas tran t_rwl_ps_p0 param='max(max(max(max(max(max(max(max(max(max(max(strwla1,strwlb1),strwla2),strwlb2),strwla3),strwlb3),strwla4),strwlb4),strwla5),strwlb5),strwla6),strwlb6)'
.meas tran t_rwl_ps_p1 param='max(max(max(max(max(max(max(max(max(max(max(strwla7,strwla8),strwlb8),strwlb9),strwla10),strwlb10),strwla11),strwla12),strwlb12),strwla13),strwlb13),strwla14)'
.meas tran t_rwl_ps_p2 param='max(max(max(max(max(max(strwlb14,strwlb15),strwla16),strwlb16),strwla17),strwla18),strwlb18)'
.meas tran t_rwl_ps param='max(max(t_rwl_ps_p0,t_rwl_ps_p1),t_rwl_ps_p2)'
.meas tran t_sac_ps_p0 param='max(max(max(max(max(max(max(max(max(max(max(stsaca1,stsacb1),stsaca2),stsacb2),stsaca3),stsacb3),stsaca4),stsacb4),stsaca5),stsacb5),stsaca6),stsacb6)'
.meas tran t_sac_ps_p1 param='max(max(max(max(max(max(max(max(max(max(max(stsaca7,stsaca8),stsacb8),stsacb9),stsaca10),stsacb10),stsaca11),stsaca12),stsacb12),stsaca13),stsacb13),stsaca14)'
.meas tran t_sac_ps_p2 param='max(max(max(max(max(max(stsacb14,stsacb15),stsaca16),stsacb16),stsaca17),stsaca18),stsacb18)'
.meas tran t_sac_ps param='max(max(t_sac_ps_p0,t_sac_ps_p1),t_sac_ps_p2)'
.meas tran t_dec_ps_p0 param='max(max(max(max(max(max(max(max(max(max(max(stdeca1,stdecb1),stdeca2),stdecb2),stdeca3),stdecb3),stdeca4),stdecb4),stdeca5),stdecb5),stdeca6),stdecb6)'
.meas tran t_dec_ps_p1 param='max(max(max(max(max(max(max(max(max(max(max(stdeca7,stdeca8),stdecb8),stdecb9),stdeca10),stdecb10),stdeca11),stdeca12),stdecb12),stdeca13),stdecb13),stdeca14)'
.meas tran t_dec_ps_p2 param='max(max(max(max(max(max(stdecb14,stdecb15),stdeca16),stdecb16),stdeca17),stdeca18),stdecb18)'
.meas tran t_dec_ps param='max(max(t_dec_ps_p0,t_dec_ps_p1),t_dec_ps_p2)'
.meas tran iclb avg @n.xs.xsb.xmcl.nsg13_lv_pmos[ids] from=73.100n to=73.700n
.meas tran clamp_ua param='abs(iclb)*1e6'
.meas tran ibias_v avg v(ibias) from=45.000n to=135.000n
.meas tran ibias_min_v min v(ibias) from=45.000n to=135.000n
.meas tran isink avg i(vmib) from=45.000n to=135.000n
.meas tran isink_ua param='isink*1e6'
.meas tran sink_err_pct param='(isink/iclamp-1)*100'
.end
