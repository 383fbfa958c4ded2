* maprf bench rw: write-read checkerboard and inverse, both read ports, 200 MHz
* ==================================================================================================
* rw.sp
* Write and read, checkerboard and inverse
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
Vwe we_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 202.500n {vdd} 202.550n 0)
XBwe we we_in vio 0 sg13g2_buf_2
Vwd wd_in 0 PWL(0.000n 0 42.500n 0 42.550n {vdd} 47.500n {vdd} 47.550n 0 52.500n 0 52.550n {vdd} 57.500n {vdd} 57.550n 0 62.500n 0 62.550n {vdd} 67.500n {vdd} 67.550n 0 72.500n 0 72.550n {vdd} 77.500n {vdd} 77.550n 0 82.500n 0 82.550n {vdd} 87.500n {vdd} 87.550n 0 92.500n 0 92.550n {vdd} 97.500n {vdd} 97.550n 0 102.500n 0 102.550n {vdd} 107.500n {vdd} 107.550n 0 112.500n 0 112.550n {vdd} 117.500n {vdd} 117.550n 0 122.500n 0 122.550n {vdd} 127.500n {vdd} 127.550n 0 132.500n 0 132.550n {vdd} 137.500n {vdd} 137.550n 0 142.500n 0 142.550n {vdd} 147.500n {vdd} 147.550n 0 152.500n 0 152.550n {vdd} 157.500n {vdd} 157.550n 0 162.500n 0 162.550n {vdd} 167.500n {vdd} 167.550n 0 172.500n 0 172.550n {vdd} 177.500n {vdd} 177.550n 0 182.500n 0 182.550n {vdd} 187.500n {vdd} 187.550n 0 192.500n 0 192.550n {vdd} 197.500n {vdd} 197.550n 0)
XBwd wd wd_in vio 0 sg13g2_buf_2
Vrea rea_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 207.500n {vdd} 207.550n 0)
XBrea rea rea_in vio 0 sg13g2_buf_2
Vreb reb_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 207.500n {vdd} 207.550n 0)
XBreb reb reb_in vio 0 sg13g2_buf_2
Vwa0 wa0_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 42.500n {vdd} 42.550n 0 47.500n 0 47.550n {vdd} 52.500n {vdd} 52.550n 0 57.500n 0 57.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd} 72.500n {vdd} 72.550n 0 77.500n 0 77.550n {vdd} 82.500n {vdd} 82.550n 0 87.500n 0 87.550n {vdd} 92.500n {vdd} 92.550n 0 97.500n 0 97.550n {vdd} 102.500n {vdd} 102.550n 0 107.500n 0 107.550n {vdd} 112.500n {vdd} 112.550n 0 117.500n 0 117.550n {vdd} 127.500n {vdd} 127.550n 0 132.500n 0 132.550n {vdd} 137.500n {vdd} 137.550n 0 142.500n 0 142.550n {vdd} 147.500n {vdd} 147.550n 0 152.500n 0 152.550n {vdd} 157.500n {vdd} 157.550n 0 162.500n 0 162.550n {vdd} 167.500n {vdd} 167.550n 0 172.500n 0 172.550n {vdd} 177.500n {vdd} 177.550n 0 182.500n 0 182.550n {vdd} 187.500n {vdd} 187.550n 0 192.500n 0 192.550n {vdd} 197.500n {vdd} 197.550n 0)
XBwa0 wa0 wa0_in vio 0 sg13g2_buf_2
Vwa1 wa1_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 42.500n {vdd} 42.550n 0 52.500n 0 52.550n {vdd} 62.500n {vdd} 62.550n 0 72.500n 0 72.550n {vdd} 82.500n {vdd} 82.550n 0 92.500n 0 92.550n {vdd} 102.500n {vdd} 102.550n 0 112.500n 0 112.550n {vdd} 122.500n {vdd} 122.550n 0 132.500n 0 132.550n {vdd} 142.500n {vdd} 142.550n 0 152.500n 0 152.550n {vdd} 162.500n {vdd} 162.550n 0 172.500n 0 172.550n {vdd} 182.500n {vdd} 182.550n 0 192.500n 0 192.550n {vdd})
XBwa1 wa1 wa1_in vio 0 sg13g2_buf_2
Vwa2 wa2_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 42.500n {vdd} 42.550n 0 62.500n 0 62.550n {vdd} 82.500n {vdd} 82.550n 0 102.500n 0 102.550n {vdd} 122.500n {vdd} 122.550n 0 142.500n 0 142.550n {vdd} 162.500n {vdd} 162.550n 0 182.500n 0 182.550n {vdd})
XBwa2 wa2 wa2_in vio 0 sg13g2_buf_2
Vwa3 wa3_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 42.500n {vdd} 42.550n 0 82.500n 0 82.550n {vdd} 122.500n {vdd} 122.550n 0 162.500n 0 162.550n {vdd})
XBwa3 wa3 wa3_in vio 0 sg13g2_buf_2
Vraa0 raa0_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 42.500n {vdd} 42.550n 0 47.500n 0 47.550n {vdd} 52.500n {vdd} 52.550n 0 57.500n 0 57.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd} 72.500n {vdd} 72.550n 0 77.500n 0 77.550n {vdd} 82.500n {vdd} 82.550n 0 87.500n 0 87.550n {vdd} 92.500n {vdd} 92.550n 0 97.500n 0 97.550n {vdd} 102.500n {vdd} 102.550n 0 107.500n 0 107.550n {vdd} 112.500n {vdd} 112.550n 0 117.500n 0 117.550n {vdd} 127.500n {vdd} 127.550n 0 132.500n 0 132.550n {vdd} 137.500n {vdd} 137.550n 0 142.500n 0 142.550n {vdd} 147.500n {vdd} 147.550n 0 152.500n 0 152.550n {vdd} 157.500n {vdd} 157.550n 0 162.500n 0 162.550n {vdd} 167.500n {vdd} 167.550n 0 172.500n 0 172.550n {vdd} 177.500n {vdd} 177.550n 0 182.500n 0 182.550n {vdd} 187.500n {vdd} 187.550n 0 192.500n 0 192.550n {vdd} 197.500n {vdd} 197.550n 0 202.500n 0 202.550n {vdd})
XBraa0 raa0 raa0_in vio 0 sg13g2_buf_2
Vraa1 raa1_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 42.500n {vdd} 42.550n 0 52.500n 0 52.550n {vdd} 62.500n {vdd} 62.550n 0 72.500n 0 72.550n {vdd} 82.500n {vdd} 82.550n 0 92.500n 0 92.550n {vdd} 102.500n {vdd} 102.550n 0 112.500n 0 112.550n {vdd} 122.500n {vdd} 122.550n 0 132.500n 0 132.550n {vdd} 142.500n {vdd} 142.550n 0 152.500n 0 152.550n {vdd} 162.500n {vdd} 162.550n 0 172.500n 0 172.550n {vdd} 182.500n {vdd} 182.550n 0 192.500n 0 192.550n {vdd})
XBraa1 raa1 raa1_in vio 0 sg13g2_buf_2
Vraa2 raa2_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 42.500n {vdd} 42.550n 0 62.500n 0 62.550n {vdd} 82.500n {vdd} 82.550n 0 102.500n 0 102.550n {vdd} 122.500n {vdd} 122.550n 0 142.500n 0 142.550n {vdd} 162.500n {vdd} 162.550n 0 182.500n 0 182.550n {vdd})
XBraa2 raa2 raa2_in vio 0 sg13g2_buf_2
Vraa3 raa3_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 42.500n {vdd} 42.550n 0 82.500n 0 82.550n {vdd} 122.500n {vdd} 122.550n 0 162.500n 0 162.550n {vdd})
XBraa3 raa3 raa3_in vio 0 sg13g2_buf_2
Vrab0 rab0_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 42.500n {vdd} 42.550n 0 47.500n 0 47.550n {vdd} 52.500n {vdd} 52.550n 0 57.500n 0 57.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd} 72.500n {vdd} 72.550n 0 77.500n 0 77.550n {vdd} 82.500n {vdd} 82.550n 0 87.500n 0 87.550n {vdd} 92.500n {vdd} 92.550n 0 97.500n 0 97.550n {vdd} 102.500n {vdd} 102.550n 0 107.500n 0 107.550n {vdd} 112.500n {vdd} 112.550n 0 117.500n 0 117.550n {vdd} 127.500n {vdd} 127.550n 0 142.500n 0 142.550n {vdd} 147.500n {vdd} 147.550n 0 152.500n 0 152.550n {vdd} 157.500n {vdd} 157.550n 0 162.500n 0 162.550n {vdd} 167.500n {vdd} 167.550n 0 172.500n 0 172.550n {vdd} 177.500n {vdd} 177.550n 0 182.500n 0 182.550n {vdd} 187.500n {vdd} 187.550n 0 192.500n 0 192.550n {vdd} 197.500n {vdd} 197.550n 0 202.500n 0 202.550n {vdd})
XBrab0 rab0 rab0_in vio 0 sg13g2_buf_2
Vrab1 rab1_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 42.500n {vdd} 42.550n 0 52.500n 0 52.550n {vdd} 62.500n {vdd} 62.550n 0 72.500n 0 72.550n {vdd} 82.500n {vdd} 82.550n 0 92.500n 0 92.550n {vdd} 102.500n {vdd} 102.550n 0 112.500n 0 112.550n {vdd} 122.500n {vdd} 122.550n 0 137.500n 0 137.550n {vdd} 147.500n {vdd} 147.550n 0 157.500n 0 157.550n {vdd} 167.500n {vdd} 167.550n 0 177.500n 0 177.550n {vdd} 187.500n {vdd} 187.550n 0 197.500n 0 197.550n {vdd})
XBrab1 rab1 rab1_in vio 0 sg13g2_buf_2
Vrab2 rab2_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 42.500n {vdd} 42.550n 0 62.500n 0 62.550n {vdd} 82.500n {vdd} 82.550n 0 102.500n 0 102.550n {vdd} 122.500n {vdd} 122.550n 0 147.500n 0 147.550n {vdd} 167.500n {vdd} 167.550n 0 187.500n 0 187.550n {vdd})
XBrab2 rab2 rab2_in vio 0 sg13g2_buf_2
Vrab3 rab3_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 42.500n {vdd} 42.550n 0 82.500n 0 82.550n {vdd} 122.500n {vdd} 122.550n 0 132.500n 0 132.550n {vdd} 137.500n {vdd} 137.550n 0 167.500n 0 167.550n {vdd})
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
.tran 10p 212.000n 0 50p

* --- saves and measures ---------------------------------------------------------------------------
.save v(asda)
.save v(asdb)
.save v(blda)
.save v(bldb)
.save v(qa)
.save v(qb)
.save v(sda)
.save v(sdb)
.save v(xs.pw)
.save v(xs.rwla0)
.save v(xs.rwla1)
.save v(xs.rwla10)
.save v(xs.rwla11)
.save v(xs.rwla12)
.save v(xs.rwla13)
.save v(xs.rwla14)
.save v(xs.rwla15)
.save v(xs.rwla2)
.save v(xs.rwla3)
.save v(xs.rwla4)
.save v(xs.rwla5)
.save v(xs.rwla6)
.save v(xs.rwla7)
.save v(xs.rwla8)
.save v(xs.rwla9)
.save v(xs.rwlb0)
.save v(xs.rwlb1)
.save v(xs.rwlb10)
.save v(xs.rwlb11)
.save v(xs.rwlb12)
.save v(xs.rwlb13)
.save v(xs.rwlb14)
.save v(xs.rwlb15)
.save v(xs.rwlb2)
.save v(xs.rwlb3)
.save v(xs.rwlb4)
.save v(xs.rwlb5)
.save v(xs.rwlb6)
.save v(xs.rwlb7)
.save v(xs.rwlb8)
.save v(xs.rwlb9)
.save v(xs.xcore.xsa_so)
.save v(xs.xcore.xsa_sob)
.save v(xs.xrows.selw0)
.save v(xs.xrows.selw1)
.save v(xs.xrows.selw10)
.save v(xs.xrows.selw11)
.save v(xs.xrows.selw12)
.save v(xs.xrows.selw13)
.save v(xs.xrows.selw14)
.save v(xs.xrows.selw15)
.save v(xs.xrows.selw2)
.save v(xs.xrows.selw3)
.save v(xs.xrows.selw4)
.save v(xs.xrows.selw5)
.save v(xs.xrows.selw6)
.save v(xs.xrows.selw7)
.save v(xs.xrows.selw8)
.save v(xs.xrows.selw9)
.save v(xs.xsb.so)
.save v(xs.xsb.sob)
.meas tran da1 find v(sda) when v(xs.rwla0)={vdd/2} fall=1 td=47.500n
.meas tran qa1 find v(qa) at=51.000n
.meas tran ea1 param='max((1*da1 < vdd/2), (qa1 < vdd/2))'
.meas tran kdca1 when v(asda)={vdd/2} rise=1 td=47.500n
.meas tran kwra1 when v(xs.rwla0)={vdd/2} rise=1 td=47.500n
.meas tran kwfa1 when v(xs.rwla0)={vdd/2} fall=1 td=47.500n
.meas tran kpca1 param='(kwfa1-kdca1)/(kwfa1-kwra1)*100'
.meas tran db1 find v(sdb) when v(xs.rwlb0)={vdd/2} fall=1 td=47.500n
.meas tran qb1 find v(qb) at=51.000n
.meas tran eb1 param='max((1*db1 < vdd/2), (qb1 < vdd/2))'
.meas tran kdcb1 when v(asdb)={vdd/2} rise=1 td=47.500n
.meas tran kwrb1 when v(xs.rwlb0)={vdd/2} rise=1 td=47.500n
.meas tran kwfb1 when v(xs.rwlb0)={vdd/2} fall=1 td=47.500n
.meas tran kpcb1 param='(kwfb1-kdcb1)/(kwfb1-kwrb1)*100'
.meas tran da2 find v(sda) when v(xs.rwla1)={vdd/2} fall=1 td=52.500n
.meas tran qa2 find v(qa) at=56.000n
.meas tran ea2 param='max((-1*da2 < vdd/2), (qa2 > vdd/2))'
.meas tran kdca2 when v(asda)={vdd/2} rise=1 td=52.500n
.meas tran kwra2 when v(xs.rwla1)={vdd/2} rise=1 td=52.500n
.meas tran kwfa2 when v(xs.rwla1)={vdd/2} fall=1 td=52.500n
.meas tran kpca2 param='(kwfa2-kdca2)/(kwfa2-kwra2)*100'
.meas tran db2 find v(sdb) when v(xs.rwlb1)={vdd/2} fall=1 td=52.500n
.meas tran qb2 find v(qb) at=56.000n
.meas tran eb2 param='max((-1*db2 < vdd/2), (qb2 > vdd/2))'
.meas tran kdcb2 when v(asdb)={vdd/2} rise=1 td=52.500n
.meas tran kwrb2 when v(xs.rwlb1)={vdd/2} rise=1 td=52.500n
.meas tran kwfb2 when v(xs.rwlb1)={vdd/2} fall=1 td=52.500n
.meas tran kpcb2 param='(kwfb2-kdcb2)/(kwfb2-kwrb2)*100'
.meas tran da3 find v(sda) when v(xs.rwla2)={vdd/2} fall=1 td=57.500n
.meas tran qa3 find v(qa) at=61.000n
.meas tran ea3 param='max((1*da3 < vdd/2), (qa3 < vdd/2))'
.meas tran kdca3 when v(asda)={vdd/2} rise=1 td=57.500n
.meas tran kwra3 when v(xs.rwla2)={vdd/2} rise=1 td=57.500n
.meas tran kwfa3 when v(xs.rwla2)={vdd/2} fall=1 td=57.500n
.meas tran kpca3 param='(kwfa3-kdca3)/(kwfa3-kwra3)*100'
.meas tran db3 find v(sdb) when v(xs.rwlb2)={vdd/2} fall=1 td=57.500n
.meas tran qb3 find v(qb) at=61.000n
.meas tran eb3 param='max((1*db3 < vdd/2), (qb3 < vdd/2))'
.meas tran kdcb3 when v(asdb)={vdd/2} rise=1 td=57.500n
.meas tran kwrb3 when v(xs.rwlb2)={vdd/2} rise=1 td=57.500n
.meas tran kwfb3 when v(xs.rwlb2)={vdd/2} fall=1 td=57.500n
.meas tran kpcb3 param='(kwfb3-kdcb3)/(kwfb3-kwrb3)*100'
.meas tran da4 find v(sda) when v(xs.rwla3)={vdd/2} fall=1 td=62.500n
.meas tran qa4 find v(qa) at=66.000n
.meas tran ea4 param='max((-1*da4 < vdd/2), (qa4 > vdd/2))'
.meas tran kdca4 when v(asda)={vdd/2} rise=1 td=62.500n
.meas tran kwra4 when v(xs.rwla3)={vdd/2} rise=1 td=62.500n
.meas tran kwfa4 when v(xs.rwla3)={vdd/2} fall=1 td=62.500n
.meas tran kpca4 param='(kwfa4-kdca4)/(kwfa4-kwra4)*100'
.meas tran db4 find v(sdb) when v(xs.rwlb3)={vdd/2} fall=1 td=62.500n
.meas tran qb4 find v(qb) at=66.000n
.meas tran eb4 param='max((-1*db4 < vdd/2), (qb4 > vdd/2))'
.meas tran kdcb4 when v(asdb)={vdd/2} rise=1 td=62.500n
.meas tran kwrb4 when v(xs.rwlb3)={vdd/2} rise=1 td=62.500n
.meas tran kwfb4 when v(xs.rwlb3)={vdd/2} fall=1 td=62.500n
.meas tran kpcb4 param='(kwfb4-kdcb4)/(kwfb4-kwrb4)*100'
.meas tran da5 find v(sda) when v(xs.rwla4)={vdd/2} fall=1 td=67.500n
.meas tran qa5 find v(qa) at=71.000n
.meas tran ea5 param='max((1*da5 < vdd/2), (qa5 < vdd/2))'
.meas tran kdca5 when v(asda)={vdd/2} rise=1 td=67.500n
.meas tran kwra5 when v(xs.rwla4)={vdd/2} rise=1 td=67.500n
.meas tran kwfa5 when v(xs.rwla4)={vdd/2} fall=1 td=67.500n
.meas tran kpca5 param='(kwfa5-kdca5)/(kwfa5-kwra5)*100'
.meas tran db5 find v(sdb) when v(xs.rwlb4)={vdd/2} fall=1 td=67.500n
.meas tran qb5 find v(qb) at=71.000n
.meas tran eb5 param='max((1*db5 < vdd/2), (qb5 < vdd/2))'
.meas tran kdcb5 when v(asdb)={vdd/2} rise=1 td=67.500n
.meas tran kwrb5 when v(xs.rwlb4)={vdd/2} rise=1 td=67.500n
.meas tran kwfb5 when v(xs.rwlb4)={vdd/2} fall=1 td=67.500n
.meas tran kpcb5 param='(kwfb5-kdcb5)/(kwfb5-kwrb5)*100'
.meas tran da6 find v(sda) when v(xs.rwla5)={vdd/2} fall=1 td=72.500n
.meas tran qa6 find v(qa) at=76.000n
.meas tran ea6 param='max((-1*da6 < vdd/2), (qa6 > vdd/2))'
.meas tran kdca6 when v(asda)={vdd/2} rise=1 td=72.500n
.meas tran kwra6 when v(xs.rwla5)={vdd/2} rise=1 td=72.500n
.meas tran kwfa6 when v(xs.rwla5)={vdd/2} fall=1 td=72.500n
.meas tran kpca6 param='(kwfa6-kdca6)/(kwfa6-kwra6)*100'
.meas tran db6 find v(sdb) when v(xs.rwlb5)={vdd/2} fall=1 td=72.500n
.meas tran qb6 find v(qb) at=76.000n
.meas tran eb6 param='max((-1*db6 < vdd/2), (qb6 > vdd/2))'
.meas tran kdcb6 when v(asdb)={vdd/2} rise=1 td=72.500n
.meas tran kwrb6 when v(xs.rwlb5)={vdd/2} rise=1 td=72.500n
.meas tran kwfb6 when v(xs.rwlb5)={vdd/2} fall=1 td=72.500n
.meas tran kpcb6 param='(kwfb6-kdcb6)/(kwfb6-kwrb6)*100'
.meas tran da7 find v(sda) when v(xs.rwla6)={vdd/2} fall=1 td=77.500n
.meas tran qa7 find v(qa) at=81.000n
.meas tran ea7 param='max((1*da7 < vdd/2), (qa7 < vdd/2))'
.meas tran kdca7 when v(asda)={vdd/2} rise=1 td=77.500n
.meas tran kwra7 when v(xs.rwla6)={vdd/2} rise=1 td=77.500n
.meas tran kwfa7 when v(xs.rwla6)={vdd/2} fall=1 td=77.500n
.meas tran kpca7 param='(kwfa7-kdca7)/(kwfa7-kwra7)*100'
.meas tran db7 find v(sdb) when v(xs.rwlb6)={vdd/2} fall=1 td=77.500n
.meas tran qb7 find v(qb) at=81.000n
.meas tran eb7 param='max((1*db7 < vdd/2), (qb7 < vdd/2))'
.meas tran kdcb7 when v(asdb)={vdd/2} rise=1 td=77.500n
.meas tran kwrb7 when v(xs.rwlb6)={vdd/2} rise=1 td=77.500n
.meas tran kwfb7 when v(xs.rwlb6)={vdd/2} fall=1 td=77.500n
.meas tran kpcb7 param='(kwfb7-kdcb7)/(kwfb7-kwrb7)*100'
.meas tran da8 find v(sda) when v(xs.rwla7)={vdd/2} fall=1 td=82.500n
.meas tran qa8 find v(qa) at=86.000n
.meas tran ea8 param='max((-1*da8 < vdd/2), (qa8 > vdd/2))'
.meas tran kdca8 when v(asda)={vdd/2} rise=1 td=82.500n
.meas tran kwra8 when v(xs.rwla7)={vdd/2} rise=1 td=82.500n
.meas tran kwfa8 when v(xs.rwla7)={vdd/2} fall=1 td=82.500n
.meas tran kpca8 param='(kwfa8-kdca8)/(kwfa8-kwra8)*100'
.meas tran db8 find v(sdb) when v(xs.rwlb7)={vdd/2} fall=1 td=82.500n
.meas tran qb8 find v(qb) at=86.000n
.meas tran eb8 param='max((-1*db8 < vdd/2), (qb8 > vdd/2))'
.meas tran kdcb8 when v(asdb)={vdd/2} rise=1 td=82.500n
.meas tran kwrb8 when v(xs.rwlb7)={vdd/2} rise=1 td=82.500n
.meas tran kwfb8 when v(xs.rwlb7)={vdd/2} fall=1 td=82.500n
.meas tran kpcb8 param='(kwfb8-kdcb8)/(kwfb8-kwrb8)*100'
.meas tran da9 find v(sda) when v(xs.rwla8)={vdd/2} fall=1 td=87.500n
.meas tran qa9 find v(qa) at=91.000n
.meas tran ea9 param='max((1*da9 < vdd/2), (qa9 < vdd/2))'
.meas tran kdca9 when v(asda)={vdd/2} rise=1 td=87.500n
.meas tran kwra9 when v(xs.rwla8)={vdd/2} rise=1 td=87.500n
.meas tran kwfa9 when v(xs.rwla8)={vdd/2} fall=1 td=87.500n
.meas tran kpca9 param='(kwfa9-kdca9)/(kwfa9-kwra9)*100'
.meas tran db9 find v(sdb) when v(xs.rwlb8)={vdd/2} fall=1 td=87.500n
.meas tran qb9 find v(qb) at=91.000n
.meas tran eb9 param='max((1*db9 < vdd/2), (qb9 < vdd/2))'
.meas tran kdcb9 when v(asdb)={vdd/2} rise=1 td=87.500n
.meas tran kwrb9 when v(xs.rwlb8)={vdd/2} rise=1 td=87.500n
.meas tran kwfb9 when v(xs.rwlb8)={vdd/2} fall=1 td=87.500n
.meas tran kpcb9 param='(kwfb9-kdcb9)/(kwfb9-kwrb9)*100'
.meas tran da10 find v(sda) when v(xs.rwla9)={vdd/2} fall=1 td=92.500n
.meas tran qa10 find v(qa) at=96.000n
.meas tran ea10 param='max((-1*da10 < vdd/2), (qa10 > vdd/2))'
.meas tran kdca10 when v(asda)={vdd/2} rise=1 td=92.500n
.meas tran kwra10 when v(xs.rwla9)={vdd/2} rise=1 td=92.500n
.meas tran kwfa10 when v(xs.rwla9)={vdd/2} fall=1 td=92.500n
.meas tran kpca10 param='(kwfa10-kdca10)/(kwfa10-kwra10)*100'
.meas tran db10 find v(sdb) when v(xs.rwlb9)={vdd/2} fall=1 td=92.500n
.meas tran qb10 find v(qb) at=96.000n
.meas tran eb10 param='max((-1*db10 < vdd/2), (qb10 > vdd/2))'
.meas tran kdcb10 when v(asdb)={vdd/2} rise=1 td=92.500n
.meas tran kwrb10 when v(xs.rwlb9)={vdd/2} rise=1 td=92.500n
.meas tran kwfb10 when v(xs.rwlb9)={vdd/2} fall=1 td=92.500n
.meas tran kpcb10 param='(kwfb10-kdcb10)/(kwfb10-kwrb10)*100'
.meas tran da11 find v(sda) when v(xs.rwla10)={vdd/2} fall=1 td=97.500n
.meas tran qa11 find v(qa) at=101.000n
.meas tran ea11 param='max((1*da11 < vdd/2), (qa11 < vdd/2))'
.meas tran kdca11 when v(asda)={vdd/2} rise=1 td=97.500n
.meas tran kwra11 when v(xs.rwla10)={vdd/2} rise=1 td=97.500n
.meas tran kwfa11 when v(xs.rwla10)={vdd/2} fall=1 td=97.500n
.meas tran kpca11 param='(kwfa11-kdca11)/(kwfa11-kwra11)*100'
.meas tran db11 find v(sdb) when v(xs.rwlb10)={vdd/2} fall=1 td=97.500n
.meas tran qb11 find v(qb) at=101.000n
.meas tran eb11 param='max((1*db11 < vdd/2), (qb11 < vdd/2))'
.meas tran kdcb11 when v(asdb)={vdd/2} rise=1 td=97.500n
.meas tran kwrb11 when v(xs.rwlb10)={vdd/2} rise=1 td=97.500n
.meas tran kwfb11 when v(xs.rwlb10)={vdd/2} fall=1 td=97.500n
.meas tran kpcb11 param='(kwfb11-kdcb11)/(kwfb11-kwrb11)*100'
.meas tran da12 find v(sda) when v(xs.rwla11)={vdd/2} fall=1 td=102.500n
.meas tran qa12 find v(qa) at=106.000n
.meas tran ea12 param='max((-1*da12 < vdd/2), (qa12 > vdd/2))'
.meas tran kdca12 when v(asda)={vdd/2} rise=1 td=102.500n
.meas tran kwra12 when v(xs.rwla11)={vdd/2} rise=1 td=102.500n
.meas tran kwfa12 when v(xs.rwla11)={vdd/2} fall=1 td=102.500n
.meas tran kpca12 param='(kwfa12-kdca12)/(kwfa12-kwra12)*100'
.meas tran db12 find v(sdb) when v(xs.rwlb11)={vdd/2} fall=1 td=102.500n
.meas tran qb12 find v(qb) at=106.000n
.meas tran eb12 param='max((-1*db12 < vdd/2), (qb12 > vdd/2))'
.meas tran kdcb12 when v(asdb)={vdd/2} rise=1 td=102.500n
.meas tran kwrb12 when v(xs.rwlb11)={vdd/2} rise=1 td=102.500n
.meas tran kwfb12 when v(xs.rwlb11)={vdd/2} fall=1 td=102.500n
.meas tran kpcb12 param='(kwfb12-kdcb12)/(kwfb12-kwrb12)*100'
.meas tran da13 find v(sda) when v(xs.rwla12)={vdd/2} fall=1 td=107.500n
.meas tran qa13 find v(qa) at=111.000n
.meas tran ea13 param='max((1*da13 < vdd/2), (qa13 < vdd/2))'
.meas tran kdca13 when v(asda)={vdd/2} rise=1 td=107.500n
.meas tran kwra13 when v(xs.rwla12)={vdd/2} rise=1 td=107.500n
.meas tran kwfa13 when v(xs.rwla12)={vdd/2} fall=1 td=107.500n
.meas tran kpca13 param='(kwfa13-kdca13)/(kwfa13-kwra13)*100'
.meas tran db13 find v(sdb) when v(xs.rwlb12)={vdd/2} fall=1 td=107.500n
.meas tran qb13 find v(qb) at=111.000n
.meas tran eb13 param='max((1*db13 < vdd/2), (qb13 < vdd/2))'
.meas tran kdcb13 when v(asdb)={vdd/2} rise=1 td=107.500n
.meas tran kwrb13 when v(xs.rwlb12)={vdd/2} rise=1 td=107.500n
.meas tran kwfb13 when v(xs.rwlb12)={vdd/2} fall=1 td=107.500n
.meas tran kpcb13 param='(kwfb13-kdcb13)/(kwfb13-kwrb13)*100'
.meas tran da14 find v(sda) when v(xs.rwla13)={vdd/2} fall=1 td=112.500n
.meas tran qa14 find v(qa) at=116.000n
.meas tran ea14 param='max((-1*da14 < vdd/2), (qa14 > vdd/2))'
.meas tran kdca14 when v(asda)={vdd/2} rise=1 td=112.500n
.meas tran kwra14 when v(xs.rwla13)={vdd/2} rise=1 td=112.500n
.meas tran kwfa14 when v(xs.rwla13)={vdd/2} fall=1 td=112.500n
.meas tran kpca14 param='(kwfa14-kdca14)/(kwfa14-kwra14)*100'
.meas tran db14 find v(sdb) when v(xs.rwlb13)={vdd/2} fall=1 td=112.500n
.meas tran qb14 find v(qb) at=116.000n
.meas tran eb14 param='max((-1*db14 < vdd/2), (qb14 > vdd/2))'
.meas tran kdcb14 when v(asdb)={vdd/2} rise=1 td=112.500n
.meas tran kwrb14 when v(xs.rwlb13)={vdd/2} rise=1 td=112.500n
.meas tran kwfb14 when v(xs.rwlb13)={vdd/2} fall=1 td=112.500n
.meas tran kpcb14 param='(kwfb14-kdcb14)/(kwfb14-kwrb14)*100'
.meas tran da15 find v(sda) when v(xs.rwla14)={vdd/2} fall=1 td=117.500n
.meas tran qa15 find v(qa) at=121.000n
.meas tran ea15 param='max((1*da15 < vdd/2), (qa15 < vdd/2))'
.meas tran kdca15 when v(asda)={vdd/2} rise=1 td=117.500n
.meas tran kwra15 when v(xs.rwla14)={vdd/2} rise=1 td=117.500n
.meas tran kwfa15 when v(xs.rwla14)={vdd/2} fall=1 td=117.500n
.meas tran kpca15 param='(kwfa15-kdca15)/(kwfa15-kwra15)*100'
.meas tran db15 find v(sdb) when v(xs.rwlb14)={vdd/2} fall=1 td=117.500n
.meas tran qb15 find v(qb) at=121.000n
.meas tran eb15 param='max((1*db15 < vdd/2), (qb15 < vdd/2))'
.meas tran kdcb15 when v(asdb)={vdd/2} rise=1 td=117.500n
.meas tran kwrb15 when v(xs.rwlb14)={vdd/2} rise=1 td=117.500n
.meas tran kwfb15 when v(xs.rwlb14)={vdd/2} fall=1 td=117.500n
.meas tran kpcb15 param='(kwfb15-kdcb15)/(kwfb15-kwrb15)*100'
.meas tran da16 find v(sda) when v(xs.rwla15)={vdd/2} fall=1 td=122.500n
.meas tran qa16 find v(qa) at=126.000n
.meas tran ea16 param='max((-1*da16 < vdd/2), (qa16 > vdd/2))'
.meas tran kdca16 when v(asda)={vdd/2} rise=1 td=122.500n
.meas tran kwra16 when v(xs.rwla15)={vdd/2} rise=1 td=122.500n
.meas tran kwfa16 when v(xs.rwla15)={vdd/2} fall=1 td=122.500n
.meas tran kpca16 param='(kwfa16-kdca16)/(kwfa16-kwra16)*100'
.meas tran db16 find v(sdb) when v(xs.rwlb15)={vdd/2} fall=1 td=122.500n
.meas tran qb16 find v(qb) at=126.000n
.meas tran eb16 param='max((-1*db16 < vdd/2), (qb16 > vdd/2))'
.meas tran kdcb16 when v(asdb)={vdd/2} rise=1 td=122.500n
.meas tran kwrb16 when v(xs.rwlb15)={vdd/2} rise=1 td=122.500n
.meas tran kwfb16 when v(xs.rwlb15)={vdd/2} fall=1 td=122.500n
.meas tran kpcb16 param='(kwfb16-kdcb16)/(kwfb16-kwrb16)*100'
.meas tran da17 find v(sda) when v(xs.rwla1)={vdd/2} fall=1 td=127.500n
.meas tran qa17 find v(qa) at=131.000n
.meas tran ea17 param='max((1*da17 < vdd/2), (qa17 < vdd/2))'
.meas tran kdca17 when v(asda)={vdd/2} rise=1 td=127.500n
.meas tran kwra17 when v(xs.rwla1)={vdd/2} rise=1 td=127.500n
.meas tran kwfa17 when v(xs.rwla1)={vdd/2} fall=1 td=127.500n
.meas tran kpca17 param='(kwfa17-kdca17)/(kwfa17-kwra17)*100'
.meas tran db17 find v(sdb) when v(xs.rwlb1)={vdd/2} fall=1 td=127.500n
.meas tran qb17 find v(qb) at=131.000n
.meas tran eb17 param='max((1*db17 < vdd/2), (qb17 < vdd/2))'
.meas tran kdcb17 when v(asdb)={vdd/2} rise=1 td=127.500n
.meas tran kwrb17 when v(xs.rwlb1)={vdd/2} rise=1 td=127.500n
.meas tran kwfb17 when v(xs.rwlb1)={vdd/2} fall=1 td=127.500n
.meas tran kpcb17 param='(kwfb17-kdcb17)/(kwfb17-kwrb17)*100'
.meas tran da18 find v(sda) when v(xs.rwla0)={vdd/2} fall=1 td=132.500n
.meas tran qa18 find v(qa) at=136.000n
.meas tran ea18 param='max((-1*da18 < vdd/2), (qa18 > vdd/2))'
.meas tran kdca18 when v(asda)={vdd/2} rise=1 td=132.500n
.meas tran kwra18 when v(xs.rwla0)={vdd/2} rise=1 td=132.500n
.meas tran kwfa18 when v(xs.rwla0)={vdd/2} fall=1 td=132.500n
.meas tran kpca18 param='(kwfa18-kdca18)/(kwfa18-kwra18)*100'
.meas tran db18 find v(sdb) when v(xs.rwlb0)={vdd/2} fall=1 td=132.500n
.meas tran qb18 find v(qb) at=136.000n
.meas tran eb18 param='max((-1*db18 < vdd/2), (qb18 > vdd/2))'
.meas tran kdcb18 when v(asdb)={vdd/2} rise=1 td=132.500n
.meas tran kwrb18 when v(xs.rwlb0)={vdd/2} rise=1 td=132.500n
.meas tran kwfb18 when v(xs.rwlb0)={vdd/2} fall=1 td=132.500n
.meas tran kpcb18 param='(kwfb18-kdcb18)/(kwfb18-kwrb18)*100'
.meas tran da19 find v(sda) when v(xs.rwla3)={vdd/2} fall=1 td=137.500n
.meas tran qa19 find v(qa) at=141.000n
.meas tran ea19 param='max((1*da19 < vdd/2), (qa19 < vdd/2))'
.meas tran kdca19 when v(asda)={vdd/2} rise=1 td=137.500n
.meas tran kwra19 when v(xs.rwla3)={vdd/2} rise=1 td=137.500n
.meas tran kwfa19 when v(xs.rwla3)={vdd/2} fall=1 td=137.500n
.meas tran kpca19 param='(kwfa19-kdca19)/(kwfa19-kwra19)*100'
.meas tran db19 find v(sdb) when v(xs.rwlb8)={vdd/2} fall=1 td=137.500n
.meas tran qb19 find v(qb) at=141.000n
.meas tran eb19 param='max((1*db19 < vdd/2), (qb19 < vdd/2))'
.meas tran kdcb19 when v(asdb)={vdd/2} rise=1 td=137.500n
.meas tran kwrb19 when v(xs.rwlb8)={vdd/2} rise=1 td=137.500n
.meas tran kwfb19 when v(xs.rwlb8)={vdd/2} fall=1 td=137.500n
.meas tran kpcb19 param='(kwfb19-kdcb19)/(kwfb19-kwrb19)*100'
.meas tran da20 find v(sda) when v(xs.rwla2)={vdd/2} fall=1 td=142.500n
.meas tran qa20 find v(qa) at=146.000n
.meas tran ea20 param='max((-1*da20 < vdd/2), (qa20 > vdd/2))'
.meas tran kdca20 when v(asda)={vdd/2} rise=1 td=142.500n
.meas tran kwra20 when v(xs.rwla2)={vdd/2} rise=1 td=142.500n
.meas tran kwfa20 when v(xs.rwla2)={vdd/2} fall=1 td=142.500n
.meas tran kpca20 param='(kwfa20-kdca20)/(kwfa20-kwra20)*100'
.meas tran db20 find v(sdb) when v(xs.rwlb2)={vdd/2} fall=1 td=142.500n
.meas tran qb20 find v(qb) at=146.000n
.meas tran eb20 param='max((-1*db20 < vdd/2), (qb20 > vdd/2))'
.meas tran kdcb20 when v(asdb)={vdd/2} rise=1 td=142.500n
.meas tran kwrb20 when v(xs.rwlb2)={vdd/2} rise=1 td=142.500n
.meas tran kwfb20 when v(xs.rwlb2)={vdd/2} fall=1 td=142.500n
.meas tran kpcb20 param='(kwfb20-kdcb20)/(kwfb20-kwrb20)*100'
.meas tran da21 find v(sda) when v(xs.rwla5)={vdd/2} fall=1 td=147.500n
.meas tran qa21 find v(qa) at=151.000n
.meas tran ea21 param='max((1*da21 < vdd/2), (qa21 < vdd/2))'
.meas tran kdca21 when v(asda)={vdd/2} rise=1 td=147.500n
.meas tran kwra21 when v(xs.rwla5)={vdd/2} rise=1 td=147.500n
.meas tran kwfa21 when v(xs.rwla5)={vdd/2} fall=1 td=147.500n
.meas tran kpca21 param='(kwfa21-kdca21)/(kwfa21-kwra21)*100'
.meas tran db21 find v(sdb) when v(xs.rwlb3)={vdd/2} fall=1 td=147.500n
.meas tran qb21 find v(qb) at=151.000n
.meas tran eb21 param='max((1*db21 < vdd/2), (qb21 < vdd/2))'
.meas tran kdcb21 when v(asdb)={vdd/2} rise=1 td=147.500n
.meas tran kwrb21 when v(xs.rwlb3)={vdd/2} rise=1 td=147.500n
.meas tran kwfb21 when v(xs.rwlb3)={vdd/2} fall=1 td=147.500n
.meas tran kpcb21 param='(kwfb21-kdcb21)/(kwfb21-kwrb21)*100'
.meas tran da22 find v(sda) when v(xs.rwla4)={vdd/2} fall=1 td=152.500n
.meas tran qa22 find v(qa) at=156.000n
.meas tran ea22 param='max((-1*da22 < vdd/2), (qa22 > vdd/2))'
.meas tran kdca22 when v(asda)={vdd/2} rise=1 td=152.500n
.meas tran kwra22 when v(xs.rwla4)={vdd/2} rise=1 td=152.500n
.meas tran kwfa22 when v(xs.rwla4)={vdd/2} fall=1 td=152.500n
.meas tran kpca22 param='(kwfa22-kdca22)/(kwfa22-kwra22)*100'
.meas tran db22 find v(sdb) when v(xs.rwlb4)={vdd/2} fall=1 td=152.500n
.meas tran qb22 find v(qb) at=156.000n
.meas tran eb22 param='max((-1*db22 < vdd/2), (qb22 > vdd/2))'
.meas tran kdcb22 when v(asdb)={vdd/2} rise=1 td=152.500n
.meas tran kwrb22 when v(xs.rwlb4)={vdd/2} rise=1 td=152.500n
.meas tran kwfb22 when v(xs.rwlb4)={vdd/2} fall=1 td=152.500n
.meas tran kpcb22 param='(kwfb22-kdcb22)/(kwfb22-kwrb22)*100'
.meas tran da23 find v(sda) when v(xs.rwla7)={vdd/2} fall=1 td=157.500n
.meas tran qa23 find v(qa) at=161.000n
.meas tran ea23 param='max((1*da23 < vdd/2), (qa23 < vdd/2))'
.meas tran kdca23 when v(asda)={vdd/2} rise=1 td=157.500n
.meas tran kwra23 when v(xs.rwla7)={vdd/2} rise=1 td=157.500n
.meas tran kwfa23 when v(xs.rwla7)={vdd/2} fall=1 td=157.500n
.meas tran kpca23 param='(kwfa23-kdca23)/(kwfa23-kwra23)*100'
.meas tran db23 find v(sdb) when v(xs.rwlb5)={vdd/2} fall=1 td=157.500n
.meas tran qb23 find v(qb) at=161.000n
.meas tran eb23 param='max((1*db23 < vdd/2), (qb23 < vdd/2))'
.meas tran kdcb23 when v(asdb)={vdd/2} rise=1 td=157.500n
.meas tran kwrb23 when v(xs.rwlb5)={vdd/2} rise=1 td=157.500n
.meas tran kwfb23 when v(xs.rwlb5)={vdd/2} fall=1 td=157.500n
.meas tran kpcb23 param='(kwfb23-kdcb23)/(kwfb23-kwrb23)*100'
.meas tran da24 find v(sda) when v(xs.rwla6)={vdd/2} fall=1 td=162.500n
.meas tran qa24 find v(qa) at=166.000n
.meas tran ea24 param='max((-1*da24 < vdd/2), (qa24 > vdd/2))'
.meas tran kdca24 when v(asda)={vdd/2} rise=1 td=162.500n
.meas tran kwra24 when v(xs.rwla6)={vdd/2} rise=1 td=162.500n
.meas tran kwfa24 when v(xs.rwla6)={vdd/2} fall=1 td=162.500n
.meas tran kpca24 param='(kwfa24-kdca24)/(kwfa24-kwra24)*100'
.meas tran db24 find v(sdb) when v(xs.rwlb6)={vdd/2} fall=1 td=162.500n
.meas tran qb24 find v(qb) at=166.000n
.meas tran eb24 param='max((-1*db24 < vdd/2), (qb24 > vdd/2))'
.meas tran kdcb24 when v(asdb)={vdd/2} rise=1 td=162.500n
.meas tran kwrb24 when v(xs.rwlb6)={vdd/2} rise=1 td=162.500n
.meas tran kwfb24 when v(xs.rwlb6)={vdd/2} fall=1 td=162.500n
.meas tran kpcb24 param='(kwfb24-kdcb24)/(kwfb24-kwrb24)*100'
.meas tran da25 find v(sda) when v(xs.rwla9)={vdd/2} fall=1 td=167.500n
.meas tran qa25 find v(qa) at=171.000n
.meas tran ea25 param='max((1*da25 < vdd/2), (qa25 < vdd/2))'
.meas tran kdca25 when v(asda)={vdd/2} rise=1 td=167.500n
.meas tran kwra25 when v(xs.rwla9)={vdd/2} rise=1 td=167.500n
.meas tran kwfa25 when v(xs.rwla9)={vdd/2} fall=1 td=167.500n
.meas tran kpca25 param='(kwfa25-kdca25)/(kwfa25-kwra25)*100'
.meas tran db25 find v(sdb) when v(xs.rwlb7)={vdd/2} fall=1 td=167.500n
.meas tran qb25 find v(qb) at=171.000n
.meas tran eb25 param='max((1*db25 < vdd/2), (qb25 < vdd/2))'
.meas tran kdcb25 when v(asdb)={vdd/2} rise=1 td=167.500n
.meas tran kwrb25 when v(xs.rwlb7)={vdd/2} rise=1 td=167.500n
.meas tran kwfb25 when v(xs.rwlb7)={vdd/2} fall=1 td=167.500n
.meas tran kpcb25 param='(kwfb25-kdcb25)/(kwfb25-kwrb25)*100'
.meas tran da26 find v(sda) when v(xs.rwla8)={vdd/2} fall=1 td=172.500n
.meas tran qa26 find v(qa) at=176.000n
.meas tran ea26 param='max((-1*da26 < vdd/2), (qa26 > vdd/2))'
.meas tran kdca26 when v(asda)={vdd/2} rise=1 td=172.500n
.meas tran kwra26 when v(xs.rwla8)={vdd/2} rise=1 td=172.500n
.meas tran kwfa26 when v(xs.rwla8)={vdd/2} fall=1 td=172.500n
.meas tran kpca26 param='(kwfa26-kdca26)/(kwfa26-kwra26)*100'
.meas tran db26 find v(sdb) when v(xs.rwlb8)={vdd/2} fall=1 td=172.500n
.meas tran qb26 find v(qb) at=176.000n
.meas tran eb26 param='max((-1*db26 < vdd/2), (qb26 > vdd/2))'
.meas tran kdcb26 when v(asdb)={vdd/2} rise=1 td=172.500n
.meas tran kwrb26 when v(xs.rwlb8)={vdd/2} rise=1 td=172.500n
.meas tran kwfb26 when v(xs.rwlb8)={vdd/2} fall=1 td=172.500n
.meas tran kpcb26 param='(kwfb26-kdcb26)/(kwfb26-kwrb26)*100'
.meas tran da27 find v(sda) when v(xs.rwla11)={vdd/2} fall=1 td=177.500n
.meas tran qa27 find v(qa) at=181.000n
.meas tran ea27 param='max((1*da27 < vdd/2), (qa27 < vdd/2))'
.meas tran kdca27 when v(asda)={vdd/2} rise=1 td=177.500n
.meas tran kwra27 when v(xs.rwla11)={vdd/2} rise=1 td=177.500n
.meas tran kwfa27 when v(xs.rwla11)={vdd/2} fall=1 td=177.500n
.meas tran kpca27 param='(kwfa27-kdca27)/(kwfa27-kwra27)*100'
.meas tran db27 find v(sdb) when v(xs.rwlb9)={vdd/2} fall=1 td=177.500n
.meas tran qb27 find v(qb) at=181.000n
.meas tran eb27 param='max((1*db27 < vdd/2), (qb27 < vdd/2))'
.meas tran kdcb27 when v(asdb)={vdd/2} rise=1 td=177.500n
.meas tran kwrb27 when v(xs.rwlb9)={vdd/2} rise=1 td=177.500n
.meas tran kwfb27 when v(xs.rwlb9)={vdd/2} fall=1 td=177.500n
.meas tran kpcb27 param='(kwfb27-kdcb27)/(kwfb27-kwrb27)*100'
.meas tran da28 find v(sda) when v(xs.rwla10)={vdd/2} fall=1 td=182.500n
.meas tran qa28 find v(qa) at=186.000n
.meas tran ea28 param='max((-1*da28 < vdd/2), (qa28 > vdd/2))'
.meas tran kdca28 when v(asda)={vdd/2} rise=1 td=182.500n
.meas tran kwra28 when v(xs.rwla10)={vdd/2} rise=1 td=182.500n
.meas tran kwfa28 when v(xs.rwla10)={vdd/2} fall=1 td=182.500n
.meas tran kpca28 param='(kwfa28-kdca28)/(kwfa28-kwra28)*100'
.meas tran db28 find v(sdb) when v(xs.rwlb10)={vdd/2} fall=1 td=182.500n
.meas tran qb28 find v(qb) at=186.000n
.meas tran eb28 param='max((-1*db28 < vdd/2), (qb28 > vdd/2))'
.meas tran kdcb28 when v(asdb)={vdd/2} rise=1 td=182.500n
.meas tran kwrb28 when v(xs.rwlb10)={vdd/2} rise=1 td=182.500n
.meas tran kwfb28 when v(xs.rwlb10)={vdd/2} fall=1 td=182.500n
.meas tran kpcb28 param='(kwfb28-kdcb28)/(kwfb28-kwrb28)*100'
.meas tran da29 find v(sda) when v(xs.rwla13)={vdd/2} fall=1 td=187.500n
.meas tran qa29 find v(qa) at=191.000n
.meas tran ea29 param='max((1*da29 < vdd/2), (qa29 < vdd/2))'
.meas tran kdca29 when v(asda)={vdd/2} rise=1 td=187.500n
.meas tran kwra29 when v(xs.rwla13)={vdd/2} rise=1 td=187.500n
.meas tran kwfa29 when v(xs.rwla13)={vdd/2} fall=1 td=187.500n
.meas tran kpca29 param='(kwfa29-kdca29)/(kwfa29-kwra29)*100'
.meas tran db29 find v(sdb) when v(xs.rwlb11)={vdd/2} fall=1 td=187.500n
.meas tran qb29 find v(qb) at=191.000n
.meas tran eb29 param='max((1*db29 < vdd/2), (qb29 < vdd/2))'
.meas tran kdcb29 when v(asdb)={vdd/2} rise=1 td=187.500n
.meas tran kwrb29 when v(xs.rwlb11)={vdd/2} rise=1 td=187.500n
.meas tran kwfb29 when v(xs.rwlb11)={vdd/2} fall=1 td=187.500n
.meas tran kpcb29 param='(kwfb29-kdcb29)/(kwfb29-kwrb29)*100'
.meas tran da30 find v(sda) when v(xs.rwla12)={vdd/2} fall=1 td=192.500n
.meas tran qa30 find v(qa) at=196.000n
.meas tran ea30 param='max((-1*da30 < vdd/2), (qa30 > vdd/2))'
.meas tran kdca30 when v(asda)={vdd/2} rise=1 td=192.500n
.meas tran kwra30 when v(xs.rwla12)={vdd/2} rise=1 td=192.500n
.meas tran kwfa30 when v(xs.rwla12)={vdd/2} fall=1 td=192.500n
.meas tran kpca30 param='(kwfa30-kdca30)/(kwfa30-kwra30)*100'
.meas tran db30 find v(sdb) when v(xs.rwlb12)={vdd/2} fall=1 td=192.500n
.meas tran qb30 find v(qb) at=196.000n
.meas tran eb30 param='max((-1*db30 < vdd/2), (qb30 > vdd/2))'
.meas tran kdcb30 when v(asdb)={vdd/2} rise=1 td=192.500n
.meas tran kwrb30 when v(xs.rwlb12)={vdd/2} rise=1 td=192.500n
.meas tran kwfb30 when v(xs.rwlb12)={vdd/2} fall=1 td=192.500n
.meas tran kpcb30 param='(kwfb30-kdcb30)/(kwfb30-kwrb30)*100'
.meas tran da31 find v(sda) when v(xs.rwla15)={vdd/2} fall=1 td=197.500n
.meas tran qa31 find v(qa) at=201.000n
.meas tran ea31 param='max((1*da31 < vdd/2), (qa31 < vdd/2))'
.meas tran kdca31 when v(asda)={vdd/2} rise=1 td=197.500n
.meas tran kwra31 when v(xs.rwla15)={vdd/2} rise=1 td=197.500n
.meas tran kwfa31 when v(xs.rwla15)={vdd/2} fall=1 td=197.500n
.meas tran kpca31 param='(kwfa31-kdca31)/(kwfa31-kwra31)*100'
.meas tran db31 find v(sdb) when v(xs.rwlb13)={vdd/2} fall=1 td=197.500n
.meas tran qb31 find v(qb) at=201.000n
.meas tran eb31 param='max((1*db31 < vdd/2), (qb31 < vdd/2))'
.meas tran kdcb31 when v(asdb)={vdd/2} rise=1 td=197.500n
.meas tran kwrb31 when v(xs.rwlb13)={vdd/2} rise=1 td=197.500n
.meas tran kwfb31 when v(xs.rwlb13)={vdd/2} fall=1 td=197.500n
.meas tran kpcb31 param='(kwfb31-kdcb31)/(kwfb31-kwrb31)*100'
.meas tran da32 find v(sda) when v(xs.rwla14)={vdd/2} fall=1 td=202.500n
.meas tran qa32 find v(qa) at=206.000n
.meas tran ea32 param='max((-1*da32 < vdd/2), (qa32 > vdd/2))'
.meas tran kdca32 when v(asda)={vdd/2} rise=1 td=202.500n
.meas tran kwra32 when v(xs.rwla14)={vdd/2} rise=1 td=202.500n
.meas tran kwfa32 when v(xs.rwla14)={vdd/2} fall=1 td=202.500n
.meas tran kpca32 param='(kwfa32-kdca32)/(kwfa32-kwra32)*100'
.meas tran db32 find v(sdb) when v(xs.rwlb14)={vdd/2} fall=1 td=202.500n
.meas tran qb32 find v(qb) at=206.000n
.meas tran eb32 param='max((-1*db32 < vdd/2), (qb32 > vdd/2))'
.meas tran kdcb32 when v(asdb)={vdd/2} rise=1 td=202.500n
.meas tran kwrb32 when v(xs.rwlb14)={vdd/2} rise=1 td=202.500n
.meas tran kwfb32 when v(xs.rwlb14)={vdd/2} fall=1 td=202.500n
.meas tran kpcb32 param='(kwfb32-kdcb32)/(kwfb32-kwrb32)*100'
.meas tran da33 find v(sda) when v(xs.rwla15)={vdd/2} fall=1 td=207.500n
.meas tran qa33 find v(qa) at=211.000n
.meas tran ea33 param='max((1*da33 < vdd/2), (qa33 < vdd/2))'
.meas tran kdca33 when v(asda)={vdd/2} rise=1 td=207.500n
.meas tran kwra33 when v(xs.rwla15)={vdd/2} rise=1 td=207.500n
.meas tran kwfa33 when v(xs.rwla15)={vdd/2} fall=1 td=207.500n
.meas tran kpca33 param='(kwfa33-kdca33)/(kwfa33-kwra33)*100'
.meas tran db33 find v(sdb) when v(xs.rwlb15)={vdd/2} fall=1 td=207.500n
.meas tran qb33 find v(qb) at=211.000n
.meas tran eb33 param='max((1*db33 < vdd/2), (qb33 < vdd/2))'
.meas tran kdcb33 when v(asdb)={vdd/2} rise=1 td=207.500n
.meas tran kwrb33 when v(xs.rwlb15)={vdd/2} rise=1 td=207.500n
.meas tran kwfb33 when v(xs.rwlb15)={vdd/2} fall=1 td=207.500n
.meas tran kpcb33 param='(kwfb33-kdcb33)/(kwfb33-kwrb33)*100'
.meas tran errors_p0 param='ea1+eb1+ea2+eb2+ea3+eb3+ea4+eb4+ea5+eb5+ea6+eb6'
.meas tran errors_p1 param='ea7+eb7+ea8+eb8+ea9+eb9+ea10+eb10+ea11+eb11+ea12+eb12'
.meas tran errors_p2 param='ea13+eb13+ea14+eb14+ea15+eb15+ea16+eb16+ea17+eb17+ea18+eb18'
.meas tran errors_p3 param='ea19+eb19+ea20+eb20+ea21+eb21+ea22+eb22+ea23+eb23+ea24+eb24'
.meas tran errors_p4 param='ea25+eb25+ea26+eb26+ea27+eb27+ea28+eb28+ea29+eb29+ea30+eb30'
.meas tran errors_p5 param='ea31+eb31+ea32+eb32+ea33+eb33'
.meas tran errors param='errors_p0+errors_p1+errors_p2+errors_p3+errors_p4+errors_p5'
.meas tran reads param='66'
.meas tran margin_pct_p0 param='min(min(min(min(min(min(min(min(min(min(min(kpca1,kpcb1),kpca2),kpcb2),kpca3),kpcb3),kpca4),kpcb4),kpca5),kpcb5),kpca6),kpcb6)'
.meas tran margin_pct_p1 param='min(min(min(min(min(min(min(min(min(min(min(kpca7,kpcb7),kpca8),kpcb8),kpca9),kpcb9),kpca10),kpcb10),kpca11),kpcb11),kpca12),kpcb12)'
.meas tran margin_pct_p2 param='min(min(min(min(min(min(min(min(min(min(min(kpca13,kpcb13),kpca14),kpcb14),kpca15),kpcb15),kpca16),kpcb16),kpca17),kpcb17),kpca18),kpcb18)'
.meas tran margin_pct_p3 param='min(min(min(min(min(min(min(min(min(min(min(kpca19,kpcb19),kpca20),kpcb20),kpca21),kpcb21),kpca22),kpcb22),kpca23),kpcb23),kpca24),kpcb24)'
.meas tran margin_pct_p4 param='min(min(min(min(min(min(min(min(min(min(min(kpca25,kpcb25),kpca26),kpcb26),kpca27),kpcb27),kpca28),kpcb28),kpca29),kpcb29),kpca30),kpcb30)'
.meas tran margin_pct_p5 param='min(min(min(min(min(kpca31,kpcb31),kpca32),kpcb32),kpca33),kpcb33)'
.meas tran margin_pct param='min(min(min(min(min(margin_pct_p0,margin_pct_p1),margin_pct_p2),margin_pct_p3),margin_pct_p4),margin_pct_p5)'
.meas tran tpw0 when v(xs.pw)={vdd/2} rise=1 td=40.000n
.meas tran tsr0 when v(xs.xrows.selw15)={vdd/2} rise=1 td=40.000n
.meas tran tsf0 when v(xs.xrows.selw0)={vdd/2} fall=1 td=40.000n
.meas tran m0 param='(tpw0-max(tsr0,tsf0))*1e12'
.meas tran tpw1 when v(xs.pw)={vdd/2} rise=1 td=45.000n
.meas tran tsr1 when v(xs.xrows.selw0)={vdd/2} rise=1 td=45.000n
.meas tran tsf1 when v(xs.xrows.selw15)={vdd/2} fall=1 td=45.000n
.meas tran m1 param='(tpw1-max(tsr1,tsf1))*1e12'
.meas tran tpw2 when v(xs.pw)={vdd/2} rise=1 td=50.000n
.meas tran tsr2 when v(xs.xrows.selw1)={vdd/2} rise=1 td=50.000n
.meas tran tsf2 when v(xs.xrows.selw0)={vdd/2} fall=1 td=50.000n
.meas tran m2 param='(tpw2-max(tsr2,tsf2))*1e12'
.meas tran tpw3 when v(xs.pw)={vdd/2} rise=1 td=55.000n
.meas tran tsr3 when v(xs.xrows.selw2)={vdd/2} rise=1 td=55.000n
.meas tran tsf3 when v(xs.xrows.selw1)={vdd/2} fall=1 td=55.000n
.meas tran m3 param='(tpw3-max(tsr3,tsf3))*1e12'
.meas tran tpw4 when v(xs.pw)={vdd/2} rise=1 td=60.000n
.meas tran tsr4 when v(xs.xrows.selw3)={vdd/2} rise=1 td=60.000n
.meas tran tsf4 when v(xs.xrows.selw2)={vdd/2} fall=1 td=60.000n
.meas tran m4 param='(tpw4-max(tsr4,tsf4))*1e12'
.meas tran tpw5 when v(xs.pw)={vdd/2} rise=1 td=65.000n
.meas tran tsr5 when v(xs.xrows.selw4)={vdd/2} rise=1 td=65.000n
.meas tran tsf5 when v(xs.xrows.selw3)={vdd/2} fall=1 td=65.000n
.meas tran m5 param='(tpw5-max(tsr5,tsf5))*1e12'
.meas tran tpw6 when v(xs.pw)={vdd/2} rise=1 td=70.000n
.meas tran tsr6 when v(xs.xrows.selw5)={vdd/2} rise=1 td=70.000n
.meas tran tsf6 when v(xs.xrows.selw4)={vdd/2} fall=1 td=70.000n
.meas tran m6 param='(tpw6-max(tsr6,tsf6))*1e12'
.meas tran tpw7 when v(xs.pw)={vdd/2} rise=1 td=75.000n
.meas tran tsr7 when v(xs.xrows.selw6)={vdd/2} rise=1 td=75.000n
.meas tran tsf7 when v(xs.xrows.selw5)={vdd/2} fall=1 td=75.000n
.meas tran m7 param='(tpw7-max(tsr7,tsf7))*1e12'
.meas tran tpw8 when v(xs.pw)={vdd/2} rise=1 td=80.000n
.meas tran tsr8 when v(xs.xrows.selw7)={vdd/2} rise=1 td=80.000n
.meas tran tsf8 when v(xs.xrows.selw6)={vdd/2} fall=1 td=80.000n
.meas tran m8 param='(tpw8-max(tsr8,tsf8))*1e12'
.meas tran tpw9 when v(xs.pw)={vdd/2} rise=1 td=85.000n
.meas tran tsr9 when v(xs.xrows.selw8)={vdd/2} rise=1 td=85.000n
.meas tran tsf9 when v(xs.xrows.selw7)={vdd/2} fall=1 td=85.000n
.meas tran m9 param='(tpw9-max(tsr9,tsf9))*1e12'
.meas tran tpw10 when v(xs.pw)={vdd/2} rise=1 td=90.000n
.meas tran tsr10 when v(xs.xrows.selw9)={vdd/2} rise=1 td=90.000n
.meas tran tsf10 when v(xs.xrows.selw8)={vdd/2} fall=1 td=90.000n
.meas tran m10 param='(tpw10-max(tsr10,tsf10))*1e12'
.meas tran tpw11 when v(xs.pw)={vdd/2} rise=1 td=95.000n
.meas tran tsr11 when v(xs.xrows.selw10)={vdd/2} rise=1 td=95.000n
.meas tran tsf11 when v(xs.xrows.selw9)={vdd/2} fall=1 td=95.000n
.meas tran m11 param='(tpw11-max(tsr11,tsf11))*1e12'
.meas tran tpw12 when v(xs.pw)={vdd/2} rise=1 td=100.000n
.meas tran tsr12 when v(xs.xrows.selw11)={vdd/2} rise=1 td=100.000n
.meas tran tsf12 when v(xs.xrows.selw10)={vdd/2} fall=1 td=100.000n
.meas tran m12 param='(tpw12-max(tsr12,tsf12))*1e12'
.meas tran tpw13 when v(xs.pw)={vdd/2} rise=1 td=105.000n
.meas tran tsr13 when v(xs.xrows.selw12)={vdd/2} rise=1 td=105.000n
.meas tran tsf13 when v(xs.xrows.selw11)={vdd/2} fall=1 td=105.000n
.meas tran m13 param='(tpw13-max(tsr13,tsf13))*1e12'
.meas tran tpw14 when v(xs.pw)={vdd/2} rise=1 td=110.000n
.meas tran tsr14 when v(xs.xrows.selw13)={vdd/2} rise=1 td=110.000n
.meas tran tsf14 when v(xs.xrows.selw12)={vdd/2} fall=1 td=110.000n
.meas tran m14 param='(tpw14-max(tsr14,tsf14))*1e12'
.meas tran tpw15 when v(xs.pw)={vdd/2} rise=1 td=115.000n
.meas tran tsr15 when v(xs.xrows.selw14)={vdd/2} rise=1 td=115.000n
.meas tran tsf15 when v(xs.xrows.selw13)={vdd/2} fall=1 td=115.000n
.meas tran m15 param='(tpw15-max(tsr15,tsf15))*1e12'
.meas tran tpw16 when v(xs.pw)={vdd/2} rise=1 td=120.000n
.meas tran tsr16 when v(xs.xrows.selw15)={vdd/2} rise=1 td=120.000n
.meas tran tsf16 when v(xs.xrows.selw14)={vdd/2} fall=1 td=120.000n
.meas tran m16 param='(tpw16-max(tsr16,tsf16))*1e12'
.meas tran tpw17 when v(xs.pw)={vdd/2} rise=1 td=125.000n
.meas tran tsr17 when v(xs.xrows.selw1)={vdd/2} rise=1 td=125.000n
.meas tran tsf17 when v(xs.xrows.selw15)={vdd/2} fall=1 td=125.000n
.meas tran m17 param='(tpw17-max(tsr17,tsf17))*1e12'
.meas tran tpw18 when v(xs.pw)={vdd/2} rise=1 td=130.000n
.meas tran tsr18 when v(xs.xrows.selw0)={vdd/2} rise=1 td=130.000n
.meas tran tsf18 when v(xs.xrows.selw1)={vdd/2} fall=1 td=130.000n
.meas tran m18 param='(tpw18-max(tsr18,tsf18))*1e12'
.meas tran tpw19 when v(xs.pw)={vdd/2} rise=1 td=135.000n
.meas tran tsr19 when v(xs.xrows.selw3)={vdd/2} rise=1 td=135.000n
.meas tran tsf19 when v(xs.xrows.selw0)={vdd/2} fall=1 td=135.000n
.meas tran m19 param='(tpw19-max(tsr19,tsf19))*1e12'
.meas tran tpw20 when v(xs.pw)={vdd/2} rise=1 td=140.000n
.meas tran tsr20 when v(xs.xrows.selw2)={vdd/2} rise=1 td=140.000n
.meas tran tsf20 when v(xs.xrows.selw3)={vdd/2} fall=1 td=140.000n
.meas tran m20 param='(tpw20-max(tsr20,tsf20))*1e12'
.meas tran tpw21 when v(xs.pw)={vdd/2} rise=1 td=145.000n
.meas tran tsr21 when v(xs.xrows.selw5)={vdd/2} rise=1 td=145.000n
.meas tran tsf21 when v(xs.xrows.selw2)={vdd/2} fall=1 td=145.000n
.meas tran m21 param='(tpw21-max(tsr21,tsf21))*1e12'
.meas tran tpw22 when v(xs.pw)={vdd/2} rise=1 td=150.000n
.meas tran tsr22 when v(xs.xrows.selw4)={vdd/2} rise=1 td=150.000n
.meas tran tsf22 when v(xs.xrows.selw5)={vdd/2} fall=1 td=150.000n
.meas tran m22 param='(tpw22-max(tsr22,tsf22))*1e12'
.meas tran tpw23 when v(xs.pw)={vdd/2} rise=1 td=155.000n
.meas tran tsr23 when v(xs.xrows.selw7)={vdd/2} rise=1 td=155.000n
.meas tran tsf23 when v(xs.xrows.selw4)={vdd/2} fall=1 td=155.000n
.meas tran m23 param='(tpw23-max(tsr23,tsf23))*1e12'
.meas tran tpw24 when v(xs.pw)={vdd/2} rise=1 td=160.000n
.meas tran tsr24 when v(xs.xrows.selw6)={vdd/2} rise=1 td=160.000n
.meas tran tsf24 when v(xs.xrows.selw7)={vdd/2} fall=1 td=160.000n
.meas tran m24 param='(tpw24-max(tsr24,tsf24))*1e12'
.meas tran tpw25 when v(xs.pw)={vdd/2} rise=1 td=165.000n
.meas tran tsr25 when v(xs.xrows.selw9)={vdd/2} rise=1 td=165.000n
.meas tran tsf25 when v(xs.xrows.selw6)={vdd/2} fall=1 td=165.000n
.meas tran m25 param='(tpw25-max(tsr25,tsf25))*1e12'
.meas tran tpw26 when v(xs.pw)={vdd/2} rise=1 td=170.000n
.meas tran tsr26 when v(xs.xrows.selw8)={vdd/2} rise=1 td=170.000n
.meas tran tsf26 when v(xs.xrows.selw9)={vdd/2} fall=1 td=170.000n
.meas tran m26 param='(tpw26-max(tsr26,tsf26))*1e12'
.meas tran tpw27 when v(xs.pw)={vdd/2} rise=1 td=175.000n
.meas tran tsr27 when v(xs.xrows.selw11)={vdd/2} rise=1 td=175.000n
.meas tran tsf27 when v(xs.xrows.selw8)={vdd/2} fall=1 td=175.000n
.meas tran m27 param='(tpw27-max(tsr27,tsf27))*1e12'
.meas tran tpw28 when v(xs.pw)={vdd/2} rise=1 td=180.000n
.meas tran tsr28 when v(xs.xrows.selw10)={vdd/2} rise=1 td=180.000n
.meas tran tsf28 when v(xs.xrows.selw11)={vdd/2} fall=1 td=180.000n
.meas tran m28 param='(tpw28-max(tsr28,tsf28))*1e12'
.meas tran tpw29 when v(xs.pw)={vdd/2} rise=1 td=185.000n
.meas tran tsr29 when v(xs.xrows.selw13)={vdd/2} rise=1 td=185.000n
.meas tran tsf29 when v(xs.xrows.selw10)={vdd/2} fall=1 td=185.000n
.meas tran m29 param='(tpw29-max(tsr29,tsf29))*1e12'
.meas tran tpw30 when v(xs.pw)={vdd/2} rise=1 td=190.000n
.meas tran tsr30 when v(xs.xrows.selw12)={vdd/2} rise=1 td=190.000n
.meas tran tsf30 when v(xs.xrows.selw13)={vdd/2} fall=1 td=190.000n
.meas tran m30 param='(tpw30-max(tsr30,tsf30))*1e12'
.meas tran tpw31 when v(xs.pw)={vdd/2} rise=1 td=195.000n
.meas tran tsr31 when v(xs.xrows.selw15)={vdd/2} rise=1 td=195.000n
.meas tran tsf31 when v(xs.xrows.selw12)={vdd/2} fall=1 td=195.000n
.meas tran m31 param='(tpw31-max(tsr31,tsf31))*1e12'
.meas tran tpw32 when v(xs.pw)={vdd/2} rise=1 td=200.000n
.meas tran tsr32 when v(xs.xrows.selw14)={vdd/2} rise=1 td=200.000n
.meas tran tsf32 when v(xs.xrows.selw15)={vdd/2} fall=1 td=200.000n
.meas tran m32 param='(tpw32-max(tsr32,tsf32))*1e12'
.meas tran wsel_margin_ps_p0 param='min(min(min(min(min(min(min(min(min(min(min(m0,m1),m2),m3),m4),m5),m6),m7),m8),m9),m10),m11)'
.meas tran wsel_margin_ps_p1 param='min(min(min(min(min(min(min(min(min(min(min(m12,m13),m14),m15),m16),m17),m18),m19),m20),m21),m22),m23)'
.meas tran wsel_margin_ps_p2 param='min(min(min(min(min(min(min(min(m24,m25),m26),m27),m28),m29),m30),m31),m32)'
.meas tran wsel_margin_ps param='min(min(wsel_margin_ps_p0,wsel_margin_ps_p1),wsel_margin_ps_p2)'
.end
