* maprf bench access: the read deck's access case (both ports on the critical cell), for the model bench
* ==================================================================================================
* access.sp
* The read deck's access case, for the model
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
Vwe we_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 52.500n {vdd} 52.550n 0 57.500n 0 57.550n {vdd} 67.500n {vdd} 67.550n 0)
XBwe we we_in vio 0 sg13g2_buf_2
Vwd wd_in 0 PWL(0.000n 0 42.500n 0 42.550n {vdd} 47.500n {vdd} 47.550n 0 62.500n 0 62.550n {vdd})
XBwd wd wd_in vio 0 sg13g2_buf_2
Vrea rea_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 72.500n {vdd} 72.550n 0)
XBrea rea rea_in vio 0 sg13g2_buf_2
Vreb reb_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 72.500n {vdd} 72.550n 0)
XBreb reb reb_in vio 0 sg13g2_buf_2
Vwa0 wa0_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 57.500n 0 57.550n {vdd} 62.500n {vdd} 62.550n 0)
XBwa0 wa0 wa0_in vio 0 sg13g2_buf_2
Vwa1 wa1_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 57.500n 0 57.550n {vdd} 62.500n {vdd} 62.550n 0)
XBwa1 wa1 wa1_in vio 0 sg13g2_buf_2
Vwa2 wa2_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 57.500n 0 57.550n {vdd} 62.500n {vdd} 62.550n 0)
XBwa2 wa2 wa2_in vio 0 sg13g2_buf_2
Vwa3 wa3_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 62.500n {vdd} 62.550n 0)
XBwa3 wa3 wa3_in vio 0 sg13g2_buf_2
Vraa0 raa0_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 52.500n 0 52.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd})
XBraa0 raa0 raa0_in vio 0 sg13g2_buf_2
Vraa1 raa1_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 52.500n 0 52.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd})
XBraa1 raa1 raa1_in vio 0 sg13g2_buf_2
Vraa2 raa2_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 52.500n 0 52.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd})
XBraa2 raa2 raa2_in vio 0 sg13g2_buf_2
Vraa3 raa3_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd})
XBraa3 raa3 raa3_in vio 0 sg13g2_buf_2
Vrab0 rab0_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 52.500n 0 52.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd})
XBrab0 rab0 rab0_in vio 0 sg13g2_buf_2
Vrab1 rab1_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 52.500n 0 52.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd})
XBrab1 rab1 rab1_in vio 0 sg13g2_buf_2
Vrab2 rab2_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 47.500n {vdd} 47.550n 0 52.500n 0 52.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd})
XBrab2 rab2 rab2_in vio 0 sg13g2_buf_2
Vrab3 rab3_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd})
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
.tran 10p 77.000n 0 50p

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
.save v(racca2)
.save v(racca3)
.save v(racca4)
.save v(racca5)
.save v(racca6)
.save v(raccb1)
.save v(raccb2)
.save v(raccb3)
.save v(raccb4)
.save v(raccb5)
.save v(raccb6)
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
.meas tran errors_p0 param='ea1+eb1+ea2+eb2+ea3+eb3+ea4+eb4+ea5+eb5+ea6+eb6'
.meas tran errors param='errors_p0'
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
.meas tran access_max_ns_p0 param='max(max(max(max(max(max(max(max(max(max(max(accna1,accnb1),accna2),accnb2),accna3),accnb3),accna4),accnb4),accna5),accnb5),accna6),accnb6)'
.meas tran access_max_ns param='access_max_ns_p0'
.meas tran access_ns param='access_max_ns*(1-2*(errors > 0))'
.meas tran swing_mv_p0 param='max(max(max(max(max(max(max(max(max(max(max(swma1,swmb1),swma2),swmb2),swma3),swmb3),swma4),swmb4),swma5),swmb5),swma6),swmb6)'
.meas tran swing_mv param='swing_mv_p0'
.meas tran margin_ps_p0 param='min(min(min(min(min(min(min(min(min(min(min(mga1,mgb1),mga2),mgb2),mga3),mgb3),mga4),mgb4),mga5),mgb5),mga6),mgb6)'
.meas tran margin_ps param='margin_ps_p0'
.meas tran margin_pct_p0 param='min(min(min(min(min(min(min(min(min(min(min(kpca1,kpcb1),kpca2),kpcb2),kpca3),kpcb3),kpca4),kpcb4),kpca5),kpcb5),kpca6),kpcb6)'
.meas tran margin_pct param='margin_pct_p0'
.meas tran sac_lag_ps_p0 param='min(min(min(min(min(min(min(min(min(min(min(laga1,lagb1),laga2),lagb2),laga3),lagb3),laga4),lagb4),laga5),lagb5),laga6),lagb6)'
.meas tran sac_lag_ps param='sac_lag_ps_p0'
.meas tran sac_lag_max_ps_p0 param='max(max(max(max(max(max(max(max(max(max(max(laga1,lagb1),laga2),lagb2),laga3),lagb3),laga4),lagb4),laga5),lagb5),laga6),lagb6)'
.meas tran sac_lag_max_ps param='sac_lag_max_ps_p0'
.meas tran t_rwl_ps_p0 param='max(max(max(max(max(max(max(max(max(max(max(strwla1,strwlb1),strwla2),strwlb2),strwla3),strwlb3),strwla4),strwlb4),strwla5),strwlb5),strwla6),strwlb6)'
.meas tran t_rwl_ps param='t_rwl_ps_p0'
.meas tran t_sac_ps_p0 param='max(max(max(max(max(max(max(max(max(max(max(stsaca1,stsacb1),stsaca2),stsacb2),stsaca3),stsacb3),stsaca4),stsacb4),stsaca5),stsacb5),stsaca6),stsacb6)'
.meas tran t_sac_ps param='t_sac_ps_p0'
.meas tran t_dec_ps_p0 param='max(max(max(max(max(max(max(max(max(max(max(stdeca1,stdecb1),stdeca2),stdecb2),stdeca3),stdecb3),stdeca4),stdecb4),stdeca5),stdecb5),stdeca6),stdecb6)'
.meas tran t_dec_ps param='t_dec_ps_p0'
.meas tran iclb avg @n.xs.xsb.xmcl.nsg13_lv_pmos[ids] from=73.100n to=73.700n
.meas tran clamp_ua param='abs(iclb)*1e6'
.meas tran ibias_v avg v(ibias) from=45.000n to=75.000n
.meas tran ibias_min_v min v(ibias) from=45.000n to=75.000n
.meas tran isink avg i(vmib) from=45.000n to=75.000n
.meas tran isink_ua param='isink*1e6'
.meas tran sink_err_pct param='(isink/iclamp-1)*100'
.end
