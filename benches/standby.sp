* maprf bench standby: checkerboard, standby, every row read back on both ports; standby from a read (S3 cases)
* ==================================================================================================
* standby.sp
* Standby entry, retention and wake on the slice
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
VCLK clk_in 0 PWL(0 0 35.000n 0 35.050n {vdd} 37.500n {vdd} 37.550n 0 40.000n 0 40.050n {vdd} 42.500n {vdd} 42.550n 0 45.000n 0 45.050n {vdd} 47.500n {vdd} 47.550n 0 50.000n 0 50.050n {vdd} 52.500n {vdd} 52.550n 0 55.000n 0 55.050n {vdd} 57.500n {vdd} 57.550n 0 60.000n 0 60.050n {vdd} 62.500n {vdd} 62.550n 0 65.000n 0 65.050n {vdd} 67.500n {vdd} 67.550n 0 70.000n 0 70.050n {vdd} 72.500n {vdd} 72.550n 0 75.000n 0 75.050n {vdd} 77.500n {vdd} 77.550n 0 80.000n 0 80.050n {vdd} 82.500n {vdd} 82.550n 0 85.000n 0 85.050n {vdd} 87.500n {vdd} 87.550n 0 90.000n 0 90.050n {vdd} 92.500n {vdd} 92.550n 0 95.000n 0 95.050n {vdd} 97.500n {vdd} 97.550n 0 100.000n 0 100.050n {vdd} 102.500n {vdd} 102.550n 0 105.000n 0 105.050n {vdd} 107.500n {vdd} 107.550n 0 110.000n 0 110.050n {vdd} 112.500n {vdd} 112.550n 0 115.000n 0 115.050n {vdd} 117.500n {vdd} 117.550n 0 120.000n 0 120.050n {vdd} 122.500n {vdd} 122.550n 0 1115.000n 0 1115.050n {vdd} 1140.000n {vdd} 1140.050n 0 1220.000n 0 1220.050n {vdd} 1222.500n {vdd} 1222.550n 0 1225.000n 0 1225.050n {vdd} 1227.500n {vdd} 1227.550n 0 1230.000n 0 1230.050n {vdd} 1232.500n {vdd} 1232.550n 0 1235.000n 0 1235.050n {vdd} 1237.500n {vdd} 1237.550n 0 1240.000n 0 1240.050n {vdd} 1242.500n {vdd} 1242.550n 0 1245.000n 0 1245.050n {vdd} 1247.500n {vdd} 1247.550n 0 1250.000n 0 1250.050n {vdd} 1252.500n {vdd} 1252.550n 0 1255.000n 0 1255.050n {vdd} 1257.500n {vdd} 1257.550n 0 1260.000n 0 1260.050n {vdd} 1262.500n {vdd} 1262.550n 0 1265.000n 0 1265.050n {vdd} 1267.500n {vdd} 1267.550n 0 1270.000n 0 1270.050n {vdd} 1272.500n {vdd} 1272.550n 0 1275.000n 0 1275.050n {vdd} 1277.500n {vdd} 1277.550n 0 1280.000n 0 1280.050n {vdd} 1282.500n {vdd} 1282.550n 0 1285.000n 0 1285.050n {vdd} 1287.500n {vdd} 1287.550n 0 1290.000n 0 1290.050n {vdd} 1292.500n {vdd} 1292.550n 0 1295.000n 0 1295.050n {vdd} 1297.500n {vdd} 1297.550n 0 1300.000n 0 1300.050n {vdd} 1302.500n {vdd} 1302.550n 0 1305.000n 0 1305.050n {vdd} 1307.500n {vdd} 1307.550n 0 1605.000n 0 1605.050n {vdd} 1607.500n {vdd} 1607.550n 0 1610.000n 0 1610.050n {vdd} 1612.500n {vdd} 1612.550n 0 1615.000n 0 1615.050n {vdd} 1617.500n {vdd} 1617.550n 0 1620.000n 0 1620.050n {vdd} 1622.500n {vdd} 1622.550n 0)
XBCLK clk clk_in vio 0 sg13g2_buf_8
VRST rst_in 0 PWL(0 0 7.5n 0 7.55n {vdd})
XBRST rst_n rst_in vio 0 sg13g2_buf_2
VSLP slp_in 0 PWL(0 0 116.700n 0 116.750n {vdd} 1120.000n {vdd} 1120.050n 0 1303.500n 0 1303.550n {vdd} 1505.000n {vdd} 1505.050n 0)
XBSLP slp slp_in vio 0 sg13g2_buf_2
Vwe we_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 117.500n {vdd} 117.550n 0 1110.000n 0 1110.050n {vdd} 1140.000n {vdd} 1140.050n 0)
XBwe we we_in vio 0 sg13g2_buf_2
Vwd wd_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 42.500n {vdd} 42.550n 0 47.500n 0 47.550n {vdd} 52.500n {vdd} 52.550n 0 57.500n 0 57.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd} 72.500n {vdd} 72.550n 0 77.500n 0 77.550n {vdd} 82.500n {vdd} 82.550n 0 87.500n 0 87.550n {vdd} 92.500n {vdd} 92.550n 0 97.500n 0 97.550n {vdd} 102.500n {vdd} 102.550n 0 107.500n 0 107.550n {vdd} 112.500n {vdd} 112.550n 0)
XBwd wd wd_in vio 0 sg13g2_buf_2
Vrea rea_in 0 PWL(0.000n 0 1217.500n 0 1217.550n {vdd} 1302.500n {vdd} 1302.550n 0 1602.500n 0 1602.550n {vdd} 1617.500n {vdd} 1617.550n 0)
XBrea rea rea_in vio 0 sg13g2_buf_2
Vreb reb_in 0 PWL(0.000n 0 1217.500n 0 1217.550n {vdd} 1302.500n {vdd} 1302.550n 0 1602.500n 0 1602.550n {vdd} 1617.500n {vdd} 1617.550n 0)
XBreb reb reb_in vio 0 sg13g2_buf_2
Vwa0 wa0_in 0 PWL(0.000n 0 42.500n 0 42.550n {vdd} 47.500n {vdd} 47.550n 0 52.500n 0 52.550n {vdd} 57.500n {vdd} 57.550n 0 62.500n 0 62.550n {vdd} 67.500n {vdd} 67.550n 0 72.500n 0 72.550n {vdd} 77.500n {vdd} 77.550n 0 82.500n 0 82.550n {vdd} 87.500n {vdd} 87.550n 0 92.500n 0 92.550n {vdd} 97.500n {vdd} 97.550n 0 102.500n 0 102.550n {vdd} 107.500n {vdd} 107.550n 0 112.500n 0 112.550n {vdd})
XBwa0 wa0 wa0_in vio 0 sg13g2_buf_2
Vwa1 wa1_in 0 PWL(0.000n 0 47.500n 0 47.550n {vdd} 57.500n {vdd} 57.550n 0 67.500n 0 67.550n {vdd} 77.500n {vdd} 77.550n 0 87.500n 0 87.550n {vdd} 97.500n {vdd} 97.550n 0 107.500n 0 107.550n {vdd})
XBwa1 wa1 wa1_in vio 0 sg13g2_buf_2
Vwa2 wa2_in 0 PWL(0.000n 0 57.500n 0 57.550n {vdd} 77.500n {vdd} 77.550n 0 97.500n 0 97.550n {vdd})
XBwa2 wa2 wa2_in vio 0 sg13g2_buf_2
Vwa3 wa3_in 0 PWL(0.000n 0 77.500n 0 77.550n {vdd})
XBwa3 wa3 wa3_in vio 0 sg13g2_buf_2
Vraa0 raa0_in 0 PWL(0.000n 0 1217.500n 0 1217.550n {vdd} 1222.500n {vdd} 1222.550n 0 1227.500n 0 1227.550n {vdd} 1232.500n {vdd} 1232.550n 0 1237.500n 0 1237.550n {vdd} 1242.500n {vdd} 1242.550n 0 1247.500n 0 1247.550n {vdd} 1252.500n {vdd} 1252.550n 0 1257.500n 0 1257.550n {vdd} 1262.500n {vdd} 1262.550n 0 1267.500n 0 1267.550n {vdd} 1272.500n {vdd} 1272.550n 0 1277.500n 0 1277.550n {vdd} 1282.500n {vdd} 1282.550n 0 1287.500n 0 1287.550n {vdd} 1292.500n {vdd} 1292.550n 0 1297.500n 0 1297.550n {vdd} 1607.500n {vdd} 1607.550n 0 1612.500n 0 1612.550n {vdd})
XBraa0 raa0 raa0_in vio 0 sg13g2_buf_2
Vraa1 raa1_in 0 PWL(0.000n 0 1217.500n 0 1217.550n {vdd} 1222.500n {vdd} 1222.550n 0 1232.500n 0 1232.550n {vdd} 1242.500n {vdd} 1242.550n 0 1252.500n 0 1252.550n {vdd} 1262.500n {vdd} 1262.550n 0 1272.500n 0 1272.550n {vdd} 1282.500n {vdd} 1282.550n 0 1292.500n 0 1292.550n {vdd} 1607.500n {vdd} 1607.550n 0 1612.500n 0 1612.550n {vdd})
XBraa1 raa1 raa1_in vio 0 sg13g2_buf_2
Vraa2 raa2_in 0 PWL(0.000n 0 1217.500n 0 1217.550n {vdd} 1222.500n {vdd} 1222.550n 0 1242.500n 0 1242.550n {vdd} 1262.500n {vdd} 1262.550n 0 1282.500n 0 1282.550n {vdd} 1607.500n {vdd} 1607.550n 0 1612.500n 0 1612.550n {vdd})
XBraa2 raa2 raa2_in vio 0 sg13g2_buf_2
Vraa3 raa3_in 0 PWL(0.000n 0 1217.500n 0 1217.550n {vdd} 1222.500n {vdd} 1222.550n 0 1262.500n 0 1262.550n {vdd} 1607.500n {vdd} 1607.550n 0 1612.500n 0 1612.550n {vdd})
XBraa3 raa3 raa3_in vio 0 sg13g2_buf_2
Vrab0 rab0_in 0 PWL(0.000n 0 1222.500n 0 1222.550n {vdd} 1227.500n {vdd} 1227.550n 0 1232.500n 0 1232.550n {vdd} 1237.500n {vdd} 1237.550n 0 1242.500n 0 1242.550n {vdd} 1247.500n {vdd} 1247.550n 0 1252.500n 0 1252.550n {vdd} 1257.500n {vdd} 1257.550n 0 1262.500n 0 1262.550n {vdd} 1267.500n {vdd} 1267.550n 0 1272.500n 0 1272.550n {vdd} 1277.500n {vdd} 1277.550n 0 1282.500n 0 1282.550n {vdd} 1287.500n {vdd} 1287.550n 0 1292.500n 0 1292.550n {vdd} 1297.500n {vdd} 1297.550n 0 1607.500n 0 1607.550n {vdd} 1612.500n {vdd} 1612.550n 0)
XBrab0 rab0 rab0_in vio 0 sg13g2_buf_2
Vrab1 rab1_in 0 PWL(0.000n 0 1222.500n 0 1222.550n {vdd} 1232.500n {vdd} 1232.550n 0 1242.500n 0 1242.550n {vdd} 1252.500n {vdd} 1252.550n 0 1262.500n 0 1262.550n {vdd} 1272.500n {vdd} 1272.550n 0 1282.500n 0 1282.550n {vdd} 1292.500n {vdd} 1292.550n 0 1607.500n 0 1607.550n {vdd} 1612.500n {vdd} 1612.550n 0)
XBrab1 rab1 rab1_in vio 0 sg13g2_buf_2
Vrab2 rab2_in 0 PWL(0.000n 0 1222.500n 0 1222.550n {vdd} 1242.500n {vdd} 1242.550n 0 1262.500n 0 1262.550n {vdd} 1282.500n {vdd} 1282.550n 0 1607.500n 0 1607.550n {vdd} 1612.500n {vdd} 1612.550n 0)
XBrab2 rab2 rab2_in vio 0 sg13g2_buf_2
Vrab3 rab3_in 0 PWL(0.000n 0 1222.500n 0 1222.550n {vdd} 1262.500n {vdd} 1262.550n 0 1607.500n 0 1607.550n {vdd} 1612.500n {vdd} 1612.550n 0)
XBrab3 rab3 rab3_in vio 0 sg13g2_buf_2

* --- slice and its loads --------------------------------------------------------------------------
XS clk rst_n slp we wa0 wa1 wa2 wa3 wd rea raa0 raa1 raa2 raa3 reb rab0 rab1 rab2 rab3
+ ibias rda rdb vddc vddp vddb vddl 0 maprf_slice
* RD loads: a flip-flop's D pin and 30 fF of wire
XLA qa qan clk rda vio vio 0 sg13g2_dfrbp_1
XLB qb qbn clk rdb vio vio 0 sg13g2_dfrbp_1
XCWA rda 0 cparasitic c=30f
XCWB rdb 0 cparasitic c=30f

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
Bfacca18 facca18 0 V=(time>=1227.500n)*((time<1230.000n)*v(rda)+(time>=1230.000n)*{vdd})
Bfaccb18 faccb18 0 V=(time<1227.500n)*{vdd}+(time>=1227.500n)*(time<1230.000n)*v(rdb)
Bfacca36 facca36 0 V=(time>=1612.500n)*((time<1615.000n)*v(rda)+(time>=1615.000n)*{vdd})
Bfaccb36 faccb36 0 V=(time<1612.500n)*{vdd}+(time>=1612.500n)*(time<1615.000n)*v(rdb)

* --- standby entry timing -------------------------------------------------------------------------
* the model's delays from the entry edge: RD unknown from the first, low from the second
.param t_sleep_min_ns=3.5 t_sleep_max_ns=17
Bslw1 slw1 0 V=(time>=120.000n)*((time<160.000n)*v(xs.sleep)+(time>=160.000n)*{vdd})
Bslw2 slw2 0 V=(time>=1305.000n)*((time<1345.000n)*v(xs.sleep)+(time>=1345.000n)*{vdd})
Brdw2b rdw2b 0 V=(time<1305.000n)*{vdd}+(time>=1305.000n)*(time<1345.000n)*v(rdb)

* --- saves and measures ---------------------------------------------------------------------------
.save v(asda)
.save v(asdb)
.save v(blda)
.save v(bldb)
.save v(clk)
.save v(facca18)
.save v(facca36)
.save v(faccb18)
.save v(faccb36)
.save v(qa)
.save v(qb)
.save v(rda)
.save v(rdb)
.save v(rdw2b)
.save v(sda)
.save v(sdb)
.save v(slp)
.save v(slw1)
.save v(slw2)
.save v(xs.rblb)
.save v(xs.rblbb)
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
.save v(xs.sleep)
.save v(xs.vbp)
.save v(xs.wbl)
.save v(xs.wblb)
.save v(xs.wwl0)
.save v(xs.wwl1)
.save v(xs.wwl10)
.save v(xs.wwl11)
.save v(xs.wwl12)
.save v(xs.wwl13)
.save v(xs.wwl14)
.save v(xs.wwl15)
.save v(xs.wwl2)
.save v(xs.wwl3)
.save v(xs.wwl4)
.save v(xs.wwl5)
.save v(xs.wwl6)
.save v(xs.wwl7)
.save v(xs.wwl8)
.save v(xs.wwl9)
.save v(xs.xcore.rbla)
.save v(xs.xcore.rblab)
.save v(xs.xcore.vssa)
.save v(xs.xcore.xsa_so)
.save v(xs.xcore.xsa_sob)
.save v(xs.xsb.so)
.save v(xs.xsb.sob)
.meas tran da18 find v(sda) when v(xs.rwla0)={vdd/2} fall=1 td=1227.500n
.meas tran qa18 find v(qa) at=1231.000n
.meas tran ea18 param='max((1*da18 < vdd/2), (qa18 < vdd/2))'
.meas tran kdca18 when v(asda)={vdd/2} rise=1 td=1227.500n
.meas tran kwra18 when v(xs.rwla0)={vdd/2} rise=1 td=1227.500n
.meas tran kwfa18 when v(xs.rwla0)={vdd/2} fall=1 td=1227.500n
.meas tran kpca18 param='(kwfa18-kdca18)/(kwfa18-kwra18)*100'
.meas tran db18 find v(sdb) when v(xs.rwlb15)={vdd/2} fall=1 td=1227.500n
.meas tran qb18 find v(qb) at=1231.000n
.meas tran eb18 param='max((-1*db18 < vdd/2), (qb18 > vdd/2))'
.meas tran kdcb18 when v(asdb)={vdd/2} rise=1 td=1227.500n
.meas tran kwrb18 when v(xs.rwlb15)={vdd/2} rise=1 td=1227.500n
.meas tran kwfb18 when v(xs.rwlb15)={vdd/2} fall=1 td=1227.500n
.meas tran kpcb18 param='(kwfb18-kdcb18)/(kwfb18-kwrb18)*100'
.meas tran da19 find v(sda) when v(xs.rwla1)={vdd/2} fall=1 td=1232.500n
.meas tran qa19 find v(qa) at=1236.000n
.meas tran ea19 param='max((-1*da19 < vdd/2), (qa19 > vdd/2))'
.meas tran kdca19 when v(asda)={vdd/2} rise=1 td=1232.500n
.meas tran kwra19 when v(xs.rwla1)={vdd/2} rise=1 td=1232.500n
.meas tran kwfa19 when v(xs.rwla1)={vdd/2} fall=1 td=1232.500n
.meas tran kpca19 param='(kwfa19-kdca19)/(kwfa19-kwra19)*100'
.meas tran db19 find v(sdb) when v(xs.rwlb14)={vdd/2} fall=1 td=1232.500n
.meas tran qb19 find v(qb) at=1236.000n
.meas tran eb19 param='max((1*db19 < vdd/2), (qb19 < vdd/2))'
.meas tran kdcb19 when v(asdb)={vdd/2} rise=1 td=1232.500n
.meas tran kwrb19 when v(xs.rwlb14)={vdd/2} rise=1 td=1232.500n
.meas tran kwfb19 when v(xs.rwlb14)={vdd/2} fall=1 td=1232.500n
.meas tran kpcb19 param='(kwfb19-kdcb19)/(kwfb19-kwrb19)*100'
.meas tran da20 find v(sda) when v(xs.rwla2)={vdd/2} fall=1 td=1237.500n
.meas tran qa20 find v(qa) at=1241.000n
.meas tran ea20 param='max((1*da20 < vdd/2), (qa20 < vdd/2))'
.meas tran kdca20 when v(asda)={vdd/2} rise=1 td=1237.500n
.meas tran kwra20 when v(xs.rwla2)={vdd/2} rise=1 td=1237.500n
.meas tran kwfa20 when v(xs.rwla2)={vdd/2} fall=1 td=1237.500n
.meas tran kpca20 param='(kwfa20-kdca20)/(kwfa20-kwra20)*100'
.meas tran db20 find v(sdb) when v(xs.rwlb13)={vdd/2} fall=1 td=1237.500n
.meas tran qb20 find v(qb) at=1241.000n
.meas tran eb20 param='max((-1*db20 < vdd/2), (qb20 > vdd/2))'
.meas tran kdcb20 when v(asdb)={vdd/2} rise=1 td=1237.500n
.meas tran kwrb20 when v(xs.rwlb13)={vdd/2} rise=1 td=1237.500n
.meas tran kwfb20 when v(xs.rwlb13)={vdd/2} fall=1 td=1237.500n
.meas tran kpcb20 param='(kwfb20-kdcb20)/(kwfb20-kwrb20)*100'
.meas tran da21 find v(sda) when v(xs.rwla3)={vdd/2} fall=1 td=1242.500n
.meas tran qa21 find v(qa) at=1246.000n
.meas tran ea21 param='max((-1*da21 < vdd/2), (qa21 > vdd/2))'
.meas tran kdca21 when v(asda)={vdd/2} rise=1 td=1242.500n
.meas tran kwra21 when v(xs.rwla3)={vdd/2} rise=1 td=1242.500n
.meas tran kwfa21 when v(xs.rwla3)={vdd/2} fall=1 td=1242.500n
.meas tran kpca21 param='(kwfa21-kdca21)/(kwfa21-kwra21)*100'
.meas tran db21 find v(sdb) when v(xs.rwlb12)={vdd/2} fall=1 td=1242.500n
.meas tran qb21 find v(qb) at=1246.000n
.meas tran eb21 param='max((1*db21 < vdd/2), (qb21 < vdd/2))'
.meas tran kdcb21 when v(asdb)={vdd/2} rise=1 td=1242.500n
.meas tran kwrb21 when v(xs.rwlb12)={vdd/2} rise=1 td=1242.500n
.meas tran kwfb21 when v(xs.rwlb12)={vdd/2} fall=1 td=1242.500n
.meas tran kpcb21 param='(kwfb21-kdcb21)/(kwfb21-kwrb21)*100'
.meas tran da22 find v(sda) when v(xs.rwla4)={vdd/2} fall=1 td=1247.500n
.meas tran qa22 find v(qa) at=1251.000n
.meas tran ea22 param='max((1*da22 < vdd/2), (qa22 < vdd/2))'
.meas tran kdca22 when v(asda)={vdd/2} rise=1 td=1247.500n
.meas tran kwra22 when v(xs.rwla4)={vdd/2} rise=1 td=1247.500n
.meas tran kwfa22 when v(xs.rwla4)={vdd/2} fall=1 td=1247.500n
.meas tran kpca22 param='(kwfa22-kdca22)/(kwfa22-kwra22)*100'
.meas tran db22 find v(sdb) when v(xs.rwlb11)={vdd/2} fall=1 td=1247.500n
.meas tran qb22 find v(qb) at=1251.000n
.meas tran eb22 param='max((-1*db22 < vdd/2), (qb22 > vdd/2))'
.meas tran kdcb22 when v(asdb)={vdd/2} rise=1 td=1247.500n
.meas tran kwrb22 when v(xs.rwlb11)={vdd/2} rise=1 td=1247.500n
.meas tran kwfb22 when v(xs.rwlb11)={vdd/2} fall=1 td=1247.500n
.meas tran kpcb22 param='(kwfb22-kdcb22)/(kwfb22-kwrb22)*100'
.meas tran da23 find v(sda) when v(xs.rwla5)={vdd/2} fall=1 td=1252.500n
.meas tran qa23 find v(qa) at=1256.000n
.meas tran ea23 param='max((-1*da23 < vdd/2), (qa23 > vdd/2))'
.meas tran kdca23 when v(asda)={vdd/2} rise=1 td=1252.500n
.meas tran kwra23 when v(xs.rwla5)={vdd/2} rise=1 td=1252.500n
.meas tran kwfa23 when v(xs.rwla5)={vdd/2} fall=1 td=1252.500n
.meas tran kpca23 param='(kwfa23-kdca23)/(kwfa23-kwra23)*100'
.meas tran db23 find v(sdb) when v(xs.rwlb10)={vdd/2} fall=1 td=1252.500n
.meas tran qb23 find v(qb) at=1256.000n
.meas tran eb23 param='max((1*db23 < vdd/2), (qb23 < vdd/2))'
.meas tran kdcb23 when v(asdb)={vdd/2} rise=1 td=1252.500n
.meas tran kwrb23 when v(xs.rwlb10)={vdd/2} rise=1 td=1252.500n
.meas tran kwfb23 when v(xs.rwlb10)={vdd/2} fall=1 td=1252.500n
.meas tran kpcb23 param='(kwfb23-kdcb23)/(kwfb23-kwrb23)*100'
.meas tran da24 find v(sda) when v(xs.rwla6)={vdd/2} fall=1 td=1257.500n
.meas tran qa24 find v(qa) at=1261.000n
.meas tran ea24 param='max((1*da24 < vdd/2), (qa24 < vdd/2))'
.meas tran kdca24 when v(asda)={vdd/2} rise=1 td=1257.500n
.meas tran kwra24 when v(xs.rwla6)={vdd/2} rise=1 td=1257.500n
.meas tran kwfa24 when v(xs.rwla6)={vdd/2} fall=1 td=1257.500n
.meas tran kpca24 param='(kwfa24-kdca24)/(kwfa24-kwra24)*100'
.meas tran db24 find v(sdb) when v(xs.rwlb9)={vdd/2} fall=1 td=1257.500n
.meas tran qb24 find v(qb) at=1261.000n
.meas tran eb24 param='max((-1*db24 < vdd/2), (qb24 > vdd/2))'
.meas tran kdcb24 when v(asdb)={vdd/2} rise=1 td=1257.500n
.meas tran kwrb24 when v(xs.rwlb9)={vdd/2} rise=1 td=1257.500n
.meas tran kwfb24 when v(xs.rwlb9)={vdd/2} fall=1 td=1257.500n
.meas tran kpcb24 param='(kwfb24-kdcb24)/(kwfb24-kwrb24)*100'
.meas tran da25 find v(sda) when v(xs.rwla7)={vdd/2} fall=1 td=1262.500n
.meas tran qa25 find v(qa) at=1266.000n
.meas tran ea25 param='max((-1*da25 < vdd/2), (qa25 > vdd/2))'
.meas tran kdca25 when v(asda)={vdd/2} rise=1 td=1262.500n
.meas tran kwra25 when v(xs.rwla7)={vdd/2} rise=1 td=1262.500n
.meas tran kwfa25 when v(xs.rwla7)={vdd/2} fall=1 td=1262.500n
.meas tran kpca25 param='(kwfa25-kdca25)/(kwfa25-kwra25)*100'
.meas tran db25 find v(sdb) when v(xs.rwlb8)={vdd/2} fall=1 td=1262.500n
.meas tran qb25 find v(qb) at=1266.000n
.meas tran eb25 param='max((1*db25 < vdd/2), (qb25 < vdd/2))'
.meas tran kdcb25 when v(asdb)={vdd/2} rise=1 td=1262.500n
.meas tran kwrb25 when v(xs.rwlb8)={vdd/2} rise=1 td=1262.500n
.meas tran kwfb25 when v(xs.rwlb8)={vdd/2} fall=1 td=1262.500n
.meas tran kpcb25 param='(kwfb25-kdcb25)/(kwfb25-kwrb25)*100'
.meas tran da26 find v(sda) when v(xs.rwla8)={vdd/2} fall=1 td=1267.500n
.meas tran qa26 find v(qa) at=1271.000n
.meas tran ea26 param='max((1*da26 < vdd/2), (qa26 < vdd/2))'
.meas tran kdca26 when v(asda)={vdd/2} rise=1 td=1267.500n
.meas tran kwra26 when v(xs.rwla8)={vdd/2} rise=1 td=1267.500n
.meas tran kwfa26 when v(xs.rwla8)={vdd/2} fall=1 td=1267.500n
.meas tran kpca26 param='(kwfa26-kdca26)/(kwfa26-kwra26)*100'
.meas tran db26 find v(sdb) when v(xs.rwlb7)={vdd/2} fall=1 td=1267.500n
.meas tran qb26 find v(qb) at=1271.000n
.meas tran eb26 param='max((-1*db26 < vdd/2), (qb26 > vdd/2))'
.meas tran kdcb26 when v(asdb)={vdd/2} rise=1 td=1267.500n
.meas tran kwrb26 when v(xs.rwlb7)={vdd/2} rise=1 td=1267.500n
.meas tran kwfb26 when v(xs.rwlb7)={vdd/2} fall=1 td=1267.500n
.meas tran kpcb26 param='(kwfb26-kdcb26)/(kwfb26-kwrb26)*100'
.meas tran da27 find v(sda) when v(xs.rwla9)={vdd/2} fall=1 td=1272.500n
.meas tran qa27 find v(qa) at=1276.000n
.meas tran ea27 param='max((-1*da27 < vdd/2), (qa27 > vdd/2))'
.meas tran kdca27 when v(asda)={vdd/2} rise=1 td=1272.500n
.meas tran kwra27 when v(xs.rwla9)={vdd/2} rise=1 td=1272.500n
.meas tran kwfa27 when v(xs.rwla9)={vdd/2} fall=1 td=1272.500n
.meas tran kpca27 param='(kwfa27-kdca27)/(kwfa27-kwra27)*100'
.meas tran db27 find v(sdb) when v(xs.rwlb6)={vdd/2} fall=1 td=1272.500n
.meas tran qb27 find v(qb) at=1276.000n
.meas tran eb27 param='max((1*db27 < vdd/2), (qb27 < vdd/2))'
.meas tran kdcb27 when v(asdb)={vdd/2} rise=1 td=1272.500n
.meas tran kwrb27 when v(xs.rwlb6)={vdd/2} rise=1 td=1272.500n
.meas tran kwfb27 when v(xs.rwlb6)={vdd/2} fall=1 td=1272.500n
.meas tran kpcb27 param='(kwfb27-kdcb27)/(kwfb27-kwrb27)*100'
.meas tran da28 find v(sda) when v(xs.rwla10)={vdd/2} fall=1 td=1277.500n
.meas tran qa28 find v(qa) at=1281.000n
.meas tran ea28 param='max((1*da28 < vdd/2), (qa28 < vdd/2))'
.meas tran kdca28 when v(asda)={vdd/2} rise=1 td=1277.500n
.meas tran kwra28 when v(xs.rwla10)={vdd/2} rise=1 td=1277.500n
.meas tran kwfa28 when v(xs.rwla10)={vdd/2} fall=1 td=1277.500n
.meas tran kpca28 param='(kwfa28-kdca28)/(kwfa28-kwra28)*100'
.meas tran db28 find v(sdb) when v(xs.rwlb5)={vdd/2} fall=1 td=1277.500n
.meas tran qb28 find v(qb) at=1281.000n
.meas tran eb28 param='max((-1*db28 < vdd/2), (qb28 > vdd/2))'
.meas tran kdcb28 when v(asdb)={vdd/2} rise=1 td=1277.500n
.meas tran kwrb28 when v(xs.rwlb5)={vdd/2} rise=1 td=1277.500n
.meas tran kwfb28 when v(xs.rwlb5)={vdd/2} fall=1 td=1277.500n
.meas tran kpcb28 param='(kwfb28-kdcb28)/(kwfb28-kwrb28)*100'
.meas tran da29 find v(sda) when v(xs.rwla11)={vdd/2} fall=1 td=1282.500n
.meas tran qa29 find v(qa) at=1286.000n
.meas tran ea29 param='max((-1*da29 < vdd/2), (qa29 > vdd/2))'
.meas tran kdca29 when v(asda)={vdd/2} rise=1 td=1282.500n
.meas tran kwra29 when v(xs.rwla11)={vdd/2} rise=1 td=1282.500n
.meas tran kwfa29 when v(xs.rwla11)={vdd/2} fall=1 td=1282.500n
.meas tran kpca29 param='(kwfa29-kdca29)/(kwfa29-kwra29)*100'
.meas tran db29 find v(sdb) when v(xs.rwlb4)={vdd/2} fall=1 td=1282.500n
.meas tran qb29 find v(qb) at=1286.000n
.meas tran eb29 param='max((1*db29 < vdd/2), (qb29 < vdd/2))'
.meas tran kdcb29 when v(asdb)={vdd/2} rise=1 td=1282.500n
.meas tran kwrb29 when v(xs.rwlb4)={vdd/2} rise=1 td=1282.500n
.meas tran kwfb29 when v(xs.rwlb4)={vdd/2} fall=1 td=1282.500n
.meas tran kpcb29 param='(kwfb29-kdcb29)/(kwfb29-kwrb29)*100'
.meas tran da30 find v(sda) when v(xs.rwla12)={vdd/2} fall=1 td=1287.500n
.meas tran qa30 find v(qa) at=1291.000n
.meas tran ea30 param='max((1*da30 < vdd/2), (qa30 < vdd/2))'
.meas tran kdca30 when v(asda)={vdd/2} rise=1 td=1287.500n
.meas tran kwra30 when v(xs.rwla12)={vdd/2} rise=1 td=1287.500n
.meas tran kwfa30 when v(xs.rwla12)={vdd/2} fall=1 td=1287.500n
.meas tran kpca30 param='(kwfa30-kdca30)/(kwfa30-kwra30)*100'
.meas tran db30 find v(sdb) when v(xs.rwlb3)={vdd/2} fall=1 td=1287.500n
.meas tran qb30 find v(qb) at=1291.000n
.meas tran eb30 param='max((-1*db30 < vdd/2), (qb30 > vdd/2))'
.meas tran kdcb30 when v(asdb)={vdd/2} rise=1 td=1287.500n
.meas tran kwrb30 when v(xs.rwlb3)={vdd/2} rise=1 td=1287.500n
.meas tran kwfb30 when v(xs.rwlb3)={vdd/2} fall=1 td=1287.500n
.meas tran kpcb30 param='(kwfb30-kdcb30)/(kwfb30-kwrb30)*100'
.meas tran da31 find v(sda) when v(xs.rwla13)={vdd/2} fall=1 td=1292.500n
.meas tran qa31 find v(qa) at=1296.000n
.meas tran ea31 param='max((-1*da31 < vdd/2), (qa31 > vdd/2))'
.meas tran kdca31 when v(asda)={vdd/2} rise=1 td=1292.500n
.meas tran kwra31 when v(xs.rwla13)={vdd/2} rise=1 td=1292.500n
.meas tran kwfa31 when v(xs.rwla13)={vdd/2} fall=1 td=1292.500n
.meas tran kpca31 param='(kwfa31-kdca31)/(kwfa31-kwra31)*100'
.meas tran db31 find v(sdb) when v(xs.rwlb2)={vdd/2} fall=1 td=1292.500n
.meas tran qb31 find v(qb) at=1296.000n
.meas tran eb31 param='max((1*db31 < vdd/2), (qb31 < vdd/2))'
.meas tran kdcb31 when v(asdb)={vdd/2} rise=1 td=1292.500n
.meas tran kwrb31 when v(xs.rwlb2)={vdd/2} rise=1 td=1292.500n
.meas tran kwfb31 when v(xs.rwlb2)={vdd/2} fall=1 td=1292.500n
.meas tran kpcb31 param='(kwfb31-kdcb31)/(kwfb31-kwrb31)*100'
.meas tran da32 find v(sda) when v(xs.rwla14)={vdd/2} fall=1 td=1297.500n
.meas tran qa32 find v(qa) at=1301.000n
.meas tran ea32 param='max((1*da32 < vdd/2), (qa32 < vdd/2))'
.meas tran kdca32 when v(asda)={vdd/2} rise=1 td=1297.500n
.meas tran kwra32 when v(xs.rwla14)={vdd/2} rise=1 td=1297.500n
.meas tran kwfa32 when v(xs.rwla14)={vdd/2} fall=1 td=1297.500n
.meas tran kpca32 param='(kwfa32-kdca32)/(kwfa32-kwra32)*100'
.meas tran db32 find v(sdb) when v(xs.rwlb1)={vdd/2} fall=1 td=1297.500n
.meas tran qb32 find v(qb) at=1301.000n
.meas tran eb32 param='max((-1*db32 < vdd/2), (qb32 > vdd/2))'
.meas tran kdcb32 when v(asdb)={vdd/2} rise=1 td=1297.500n
.meas tran kwrb32 when v(xs.rwlb1)={vdd/2} rise=1 td=1297.500n
.meas tran kwfb32 when v(xs.rwlb1)={vdd/2} fall=1 td=1297.500n
.meas tran kpcb32 param='(kwfb32-kdcb32)/(kwfb32-kwrb32)*100'
.meas tran da33 find v(sda) when v(xs.rwla15)={vdd/2} fall=1 td=1302.500n
.meas tran qa33 find v(qa) at=1306.000n
.meas tran ea33 param='max((-1*da33 < vdd/2), (qa33 > vdd/2))'
.meas tran kdca33 when v(asda)={vdd/2} rise=1 td=1302.500n
.meas tran kwra33 when v(xs.rwla15)={vdd/2} rise=1 td=1302.500n
.meas tran kwfa33 when v(xs.rwla15)={vdd/2} fall=1 td=1302.500n
.meas tran kpca33 param='(kwfa33-kdca33)/(kwfa33-kwra33)*100'
.meas tran db33 find v(sdb) when v(xs.rwlb0)={vdd/2} fall=1 td=1302.500n
.meas tran qb33 find v(qb) at=1306.000n
.meas tran eb33 param='max((1*db33 < vdd/2), (qb33 < vdd/2))'
.meas tran kdcb33 when v(asdb)={vdd/2} rise=1 td=1302.500n
.meas tran kwrb33 when v(xs.rwlb0)={vdd/2} rise=1 td=1302.500n
.meas tran kwfb33 when v(xs.rwlb0)={vdd/2} fall=1 td=1302.500n
.meas tran kpcb33 param='(kwfb33-kdcb33)/(kwfb33-kwrb33)*100'
.meas tran da36 find v(sda) when v(xs.rwla0)={vdd/2} fall=1 td=1612.500n
.meas tran qa36 find v(qa) at=1616.000n
.meas tran ea36 param='max((1*da36 < vdd/2), (qa36 < vdd/2))'
.meas tran kdca36 when v(asda)={vdd/2} rise=1 td=1612.500n
.meas tran kwra36 when v(xs.rwla0)={vdd/2} rise=1 td=1612.500n
.meas tran kwfa36 when v(xs.rwla0)={vdd/2} fall=1 td=1612.500n
.meas tran kpca36 param='(kwfa36-kdca36)/(kwfa36-kwra36)*100'
.meas tran db36 find v(sdb) when v(xs.rwlb15)={vdd/2} fall=1 td=1612.500n
.meas tran qb36 find v(qb) at=1616.000n
.meas tran eb36 param='max((-1*db36 < vdd/2), (qb36 > vdd/2))'
.meas tran kdcb36 when v(asdb)={vdd/2} rise=1 td=1612.500n
.meas tran kwrb36 when v(xs.rwlb15)={vdd/2} rise=1 td=1612.500n
.meas tran kwfb36 when v(xs.rwlb15)={vdd/2} fall=1 td=1612.500n
.meas tran kpcb36 param='(kwfb36-kdcb36)/(kwfb36-kwrb36)*100'
.meas tran da37 find v(sda) when v(xs.rwla15)={vdd/2} fall=1 td=1617.500n
.meas tran qa37 find v(qa) at=1621.000n
.meas tran ea37 param='max((-1*da37 < vdd/2), (qa37 > vdd/2))'
.meas tran kdca37 when v(asda)={vdd/2} rise=1 td=1617.500n
.meas tran kwra37 when v(xs.rwla15)={vdd/2} rise=1 td=1617.500n
.meas tran kwfa37 when v(xs.rwla15)={vdd/2} fall=1 td=1617.500n
.meas tran kpca37 param='(kwfa37-kdca37)/(kwfa37-kwra37)*100'
.meas tran db37 find v(sdb) when v(xs.rwlb0)={vdd/2} fall=1 td=1617.500n
.meas tran qb37 find v(qb) at=1621.000n
.meas tran eb37 param='max((1*db37 < vdd/2), (qb37 < vdd/2))'
.meas tran kdcb37 when v(asdb)={vdd/2} rise=1 td=1617.500n
.meas tran kwrb37 when v(xs.rwlb0)={vdd/2} rise=1 td=1617.500n
.meas tran kwfb37 when v(xs.rwlb0)={vdd/2} fall=1 td=1617.500n
.meas tran kpcb37 param='(kwfb37-kdcb37)/(kwfb37-kwrb37)*100'
.meas tran errors_p0 param='ea18+eb18+ea19+eb19+ea20+eb20+ea21+eb21+ea22+eb22+ea23+eb23'
.meas tran errors_p1 param='ea24+eb24+ea25+eb25+ea26+eb26+ea27+eb27+ea28+eb28+ea29+eb29'
.meas tran errors_p2 param='ea30+eb30+ea31+eb31+ea32+eb32+ea33+eb33+ea36+eb36+ea37+eb37'
.meas tran errors param='errors_p0+errors_p1+errors_p2'
.meas tran reads param='36'
.meas tran vpk1 max v(xs.xcore.vssa) from=115.000n to=140.000n
.meas tran vssa_peak1_mv param='vpk1*1e3'
.meas tran vssa_hold1_v find v(xs.xcore.vssa) at=1120.000n
.meas tran w1_wwl0 max v(xs.wwl0) from=121.000n to=1220.000n
.meas tran w1_wwl1 max v(xs.wwl1) from=121.000n to=1220.000n
.meas tran w1_wwl2 max v(xs.wwl2) from=121.000n to=1220.000n
.meas tran w1_wwl3 max v(xs.wwl3) from=121.000n to=1220.000n
.meas tran w1_wwl4 max v(xs.wwl4) from=121.000n to=1220.000n
.meas tran w1_wwl5 max v(xs.wwl5) from=121.000n to=1220.000n
.meas tran w1_wwl6 max v(xs.wwl6) from=121.000n to=1220.000n
.meas tran w1_wwl7 max v(xs.wwl7) from=121.000n to=1220.000n
.meas tran w1_wwl8 max v(xs.wwl8) from=121.000n to=1220.000n
.meas tran w1_wwl9 max v(xs.wwl9) from=121.000n to=1220.000n
.meas tran w1_wwl10 max v(xs.wwl10) from=121.000n to=1220.000n
.meas tran w1_wwl11 max v(xs.wwl11) from=121.000n to=1220.000n
.meas tran w1_wwl12 max v(xs.wwl12) from=121.000n to=1220.000n
.meas tran w1_wwl13 max v(xs.wwl13) from=121.000n to=1220.000n
.meas tran w1_wwl14 max v(xs.wwl14) from=121.000n to=1220.000n
.meas tran w1_wwl15 max v(xs.wwl15) from=121.000n to=1220.000n
.meas tran w1_rwla0 max v(xs.rwla0) from=121.000n to=1220.000n
.meas tran w1_rwla1 max v(xs.rwla1) from=121.000n to=1220.000n
.meas tran w1_rwla2 max v(xs.rwla2) from=121.000n to=1220.000n
.meas tran w1_rwla3 max v(xs.rwla3) from=121.000n to=1220.000n
.meas tran w1_rwla4 max v(xs.rwla4) from=121.000n to=1220.000n
.meas tran w1_rwla5 max v(xs.rwla5) from=121.000n to=1220.000n
.meas tran w1_rwla6 max v(xs.rwla6) from=121.000n to=1220.000n
.meas tran w1_rwla7 max v(xs.rwla7) from=121.000n to=1220.000n
.meas tran w1_rwla8 max v(xs.rwla8) from=121.000n to=1220.000n
.meas tran w1_rwla9 max v(xs.rwla9) from=121.000n to=1220.000n
.meas tran w1_rwla10 max v(xs.rwla10) from=121.000n to=1220.000n
.meas tran w1_rwla11 max v(xs.rwla11) from=121.000n to=1220.000n
.meas tran w1_rwla12 max v(xs.rwla12) from=121.000n to=1220.000n
.meas tran w1_rwla13 max v(xs.rwla13) from=121.000n to=1220.000n
.meas tran w1_rwla14 max v(xs.rwla14) from=121.000n to=1220.000n
.meas tran w1_rwla15 max v(xs.rwla15) from=121.000n to=1220.000n
.meas tran w1_rwlb0 max v(xs.rwlb0) from=121.000n to=1220.000n
.meas tran w1_rwlb1 max v(xs.rwlb1) from=121.000n to=1220.000n
.meas tran w1_rwlb2 max v(xs.rwlb2) from=121.000n to=1220.000n
.meas tran w1_rwlb3 max v(xs.rwlb3) from=121.000n to=1220.000n
.meas tran w1_rwlb4 max v(xs.rwlb4) from=121.000n to=1220.000n
.meas tran w1_rwlb5 max v(xs.rwlb5) from=121.000n to=1220.000n
.meas tran w1_rwlb6 max v(xs.rwlb6) from=121.000n to=1220.000n
.meas tran w1_rwlb7 max v(xs.rwlb7) from=121.000n to=1220.000n
.meas tran w1_rwlb8 max v(xs.rwlb8) from=121.000n to=1220.000n
.meas tran w1_rwlb9 max v(xs.rwlb9) from=121.000n to=1220.000n
.meas tran w1_rwlb10 max v(xs.rwlb10) from=121.000n to=1220.000n
.meas tran w1_rwlb11 max v(xs.rwlb11) from=121.000n to=1220.000n
.meas tran w1_rwlb12 max v(xs.rwlb12) from=121.000n to=1220.000n
.meas tran w1_rwlb13 max v(xs.rwlb13) from=121.000n to=1220.000n
.meas tran w1_rwlb14 max v(xs.rwlb14) from=121.000n to=1220.000n
.meas tran w1_rwlb15 max v(xs.rwlb15) from=121.000n to=1220.000n
.meas tran r1a max v(rda) from=140.000n to=1120.000n
.meas tran r1b max v(rdb) from=140.000n to=1120.000n
.meas tran b1_0 min v(xs.xcore.rbla) from=121.000n to=1220.000n
.meas tran b1_1 min v(xs.xcore.rblab) from=121.000n to=1220.000n
.meas tran b1_2 min v(xs.rblb) from=121.000n to=1220.000n
.meas tran b1_3 min v(xs.rblbb) from=121.000n to=1220.000n
.meas tran b1_4 min v(xs.wbl) from=121.000n to=1220.000n
.meas tran b1_5 min v(xs.wblb) from=121.000n to=1220.000n
.meas tran fsa17 max v(blda) from=1222.500n to=1225.000n
.meas tran fsma17 param='fsa17*1e3'
.meas tran fsb17 max v(bldb) from=1222.500n to=1225.000n
.meas tran fsmb17 param='fsb17*1e3'
.meas tran fsa18 max v(blda) from=1227.500n to=1230.000n
.meas tran fsma18 param='fsa18*1e3'
.meas tran fsb18 max v(bldb) from=1227.500n to=1230.000n
.meas tran fsmb18 param='fsb18*1e3'
.meas tran faa18 trig v(clk) val={vdd/2} fall=1 td=1226.500n targ v(facca18) val={vdd/2} rise=1 td=1226.500n
.meas tran fana18 param='faa18*1e9'
.meas tran fab18 trig v(clk) val={vdd/2} fall=1 td=1226.500n targ v(faccb18) val={vdd/2} fall=1 td=1226.500n
.meas tran fanb18 param='fab18*1e9'
.meas tran vpk2 max v(xs.xcore.vssa) from=1300.000n to=1325.000n
.meas tran vssa_peak2_mv param='vpk2*1e3'
.meas tran vssa_hold2_v find v(xs.xcore.vssa) at=1505.000n
.meas tran w2_wwl0 max v(xs.wwl0) from=1306.000n to=1605.000n
.meas tran w2_wwl1 max v(xs.wwl1) from=1306.000n to=1605.000n
.meas tran w2_wwl2 max v(xs.wwl2) from=1306.000n to=1605.000n
.meas tran w2_wwl3 max v(xs.wwl3) from=1306.000n to=1605.000n
.meas tran w2_wwl4 max v(xs.wwl4) from=1306.000n to=1605.000n
.meas tran w2_wwl5 max v(xs.wwl5) from=1306.000n to=1605.000n
.meas tran w2_wwl6 max v(xs.wwl6) from=1306.000n to=1605.000n
.meas tran w2_wwl7 max v(xs.wwl7) from=1306.000n to=1605.000n
.meas tran w2_wwl8 max v(xs.wwl8) from=1306.000n to=1605.000n
.meas tran w2_wwl9 max v(xs.wwl9) from=1306.000n to=1605.000n
.meas tran w2_wwl10 max v(xs.wwl10) from=1306.000n to=1605.000n
.meas tran w2_wwl11 max v(xs.wwl11) from=1306.000n to=1605.000n
.meas tran w2_wwl12 max v(xs.wwl12) from=1306.000n to=1605.000n
.meas tran w2_wwl13 max v(xs.wwl13) from=1306.000n to=1605.000n
.meas tran w2_wwl14 max v(xs.wwl14) from=1306.000n to=1605.000n
.meas tran w2_wwl15 max v(xs.wwl15) from=1306.000n to=1605.000n
.meas tran w2_rwla0 max v(xs.rwla0) from=1306.000n to=1605.000n
.meas tran w2_rwla1 max v(xs.rwla1) from=1306.000n to=1605.000n
.meas tran w2_rwla2 max v(xs.rwla2) from=1306.000n to=1605.000n
.meas tran w2_rwla3 max v(xs.rwla3) from=1306.000n to=1605.000n
.meas tran w2_rwla4 max v(xs.rwla4) from=1306.000n to=1605.000n
.meas tran w2_rwla5 max v(xs.rwla5) from=1306.000n to=1605.000n
.meas tran w2_rwla6 max v(xs.rwla6) from=1306.000n to=1605.000n
.meas tran w2_rwla7 max v(xs.rwla7) from=1306.000n to=1605.000n
.meas tran w2_rwla8 max v(xs.rwla8) from=1306.000n to=1605.000n
.meas tran w2_rwla9 max v(xs.rwla9) from=1306.000n to=1605.000n
.meas tran w2_rwla10 max v(xs.rwla10) from=1306.000n to=1605.000n
.meas tran w2_rwla11 max v(xs.rwla11) from=1306.000n to=1605.000n
.meas tran w2_rwla12 max v(xs.rwla12) from=1306.000n to=1605.000n
.meas tran w2_rwla13 max v(xs.rwla13) from=1306.000n to=1605.000n
.meas tran w2_rwla14 max v(xs.rwla14) from=1306.000n to=1605.000n
.meas tran w2_rwla15 max v(xs.rwla15) from=1306.000n to=1605.000n
.meas tran w2_rwlb0 max v(xs.rwlb0) from=1306.000n to=1605.000n
.meas tran w2_rwlb1 max v(xs.rwlb1) from=1306.000n to=1605.000n
.meas tran w2_rwlb2 max v(xs.rwlb2) from=1306.000n to=1605.000n
.meas tran w2_rwlb3 max v(xs.rwlb3) from=1306.000n to=1605.000n
.meas tran w2_rwlb4 max v(xs.rwlb4) from=1306.000n to=1605.000n
.meas tran w2_rwlb5 max v(xs.rwlb5) from=1306.000n to=1605.000n
.meas tran w2_rwlb6 max v(xs.rwlb6) from=1306.000n to=1605.000n
.meas tran w2_rwlb7 max v(xs.rwlb7) from=1306.000n to=1605.000n
.meas tran w2_rwlb8 max v(xs.rwlb8) from=1306.000n to=1605.000n
.meas tran w2_rwlb9 max v(xs.rwlb9) from=1306.000n to=1605.000n
.meas tran w2_rwlb10 max v(xs.rwlb10) from=1306.000n to=1605.000n
.meas tran w2_rwlb11 max v(xs.rwlb11) from=1306.000n to=1605.000n
.meas tran w2_rwlb12 max v(xs.rwlb12) from=1306.000n to=1605.000n
.meas tran w2_rwlb13 max v(xs.rwlb13) from=1306.000n to=1605.000n
.meas tran w2_rwlb14 max v(xs.rwlb14) from=1306.000n to=1605.000n
.meas tran w2_rwlb15 max v(xs.rwlb15) from=1306.000n to=1605.000n
.meas tran r2a max v(rda) from=1325.000n to=1505.000n
.meas tran r2b max v(rdb) from=1325.000n to=1505.000n
.meas tran b2_0 min v(xs.xcore.rbla) from=1306.000n to=1605.000n
.meas tran b2_1 min v(xs.xcore.rblab) from=1306.000n to=1605.000n
.meas tran b2_2 min v(xs.rblb) from=1306.000n to=1605.000n
.meas tran b2_3 min v(xs.rblbb) from=1306.000n to=1605.000n
.meas tran b2_4 min v(xs.wbl) from=1306.000n to=1605.000n
.meas tran b2_5 min v(xs.wblb) from=1306.000n to=1605.000n
.meas tran fsa35 max v(blda) from=1607.500n to=1610.000n
.meas tran fsma35 param='fsa35*1e3'
.meas tran fsb35 max v(bldb) from=1607.500n to=1610.000n
.meas tran fsmb35 param='fsb35*1e3'
.meas tran fsa36 max v(blda) from=1612.500n to=1615.000n
.meas tran fsma36 param='fsa36*1e3'
.meas tran fsb36 max v(bldb) from=1612.500n to=1615.000n
.meas tran fsmb36 param='fsb36*1e3'
.meas tran faa36 trig v(clk) val={vdd/2} fall=1 td=1611.500n targ v(facca36) val={vdd/2} rise=1 td=1611.500n
.meas tran fana36 param='faa36*1e9'
.meas tran fab36 trig v(clk) val={vdd/2} fall=1 td=1611.500n targ v(faccb36) val={vdd/2} fall=1 td=1611.500n
.meas tran fanb36 param='fab36*1e9'
.meas tran vssa_peak_mv_p0 param='max(vssa_peak1_mv,vssa_peak2_mv)'
.meas tran vssa_peak_mv param='vssa_peak_mv_p0'
.meas tran vssa_hold_v_p0 param='max(vssa_hold1_v,vssa_hold2_v)'
.meas tran vssa_hold_v param='vssa_hold_v_p0'
.meas tran wordline_max_v_p0 param='max(max(max(max(max(max(max(max(max(max(max(w1_wwl0,w1_wwl1),w1_wwl2),w1_wwl3),w1_wwl4),w1_wwl5),w1_wwl6),w1_wwl7),w1_wwl8),w1_wwl9),w1_wwl10),w1_wwl11)'
.meas tran wordline_max_v_p1 param='max(max(max(max(max(max(max(max(max(max(max(w1_wwl12,w1_wwl13),w1_wwl14),w1_wwl15),w1_rwla0),w1_rwla1),w1_rwla2),w1_rwla3),w1_rwla4),w1_rwla5),w1_rwla6),w1_rwla7)'
.meas tran wordline_max_v_p2 param='max(max(max(max(max(max(max(max(max(max(max(w1_rwla8,w1_rwla9),w1_rwla10),w1_rwla11),w1_rwla12),w1_rwla13),w1_rwla14),w1_rwla15),w1_rwlb0),w1_rwlb1),w1_rwlb2),w1_rwlb3)'
.meas tran wordline_max_v_p3 param='max(max(max(max(max(max(max(max(max(max(max(w1_rwlb4,w1_rwlb5),w1_rwlb6),w1_rwlb7),w1_rwlb8),w1_rwlb9),w1_rwlb10),w1_rwlb11),w1_rwlb12),w1_rwlb13),w1_rwlb14),w1_rwlb15)'
.meas tran wordline_max_v_p4 param='max(max(max(max(max(max(max(max(max(max(max(w2_wwl0,w2_wwl1),w2_wwl2),w2_wwl3),w2_wwl4),w2_wwl5),w2_wwl6),w2_wwl7),w2_wwl8),w2_wwl9),w2_wwl10),w2_wwl11)'
.meas tran wordline_max_v_p5 param='max(max(max(max(max(max(max(max(max(max(max(w2_wwl12,w2_wwl13),w2_wwl14),w2_wwl15),w2_rwla0),w2_rwla1),w2_rwla2),w2_rwla3),w2_rwla4),w2_rwla5),w2_rwla6),w2_rwla7)'
.meas tran wordline_max_v_p6 param='max(max(max(max(max(max(max(max(max(max(max(w2_rwla8,w2_rwla9),w2_rwla10),w2_rwla11),w2_rwla12),w2_rwla13),w2_rwla14),w2_rwla15),w2_rwlb0),w2_rwlb1),w2_rwlb2),w2_rwlb3)'
.meas tran wordline_max_v_p7 param='max(max(max(max(max(max(max(max(max(max(max(w2_rwlb4,w2_rwlb5),w2_rwlb6),w2_rwlb7),w2_rwlb8),w2_rwlb9),w2_rwlb10),w2_rwlb11),w2_rwlb12),w2_rwlb13),w2_rwlb14),w2_rwlb15)'
.meas tran wordline_max_v param='max(max(max(max(max(max(max(wordline_max_v_p0,wordline_max_v_p1),wordline_max_v_p2),wordline_max_v_p3),wordline_max_v_p4),wordline_max_v_p5),wordline_max_v_p6),wordline_max_v_p7)'
.meas tran rd_max_v_p0 param='max(max(max(r1a,r1b),r2a),r2b)'
.meas tran rd_max_v param='rd_max_v_p0'
.meas tran bitline_min_v_p0 param='min(min(min(min(min(min(min(min(min(min(min(b1_0,b1_1),b1_2),b1_3),b1_4),b1_5),b2_0),b2_1),b2_2),b2_3),b2_4),b2_5)'
.meas tran bitline_min_v param='bitline_min_v_p0'
.meas tran first_swing_mv_p0 param='max(max(max(max(max(max(max(fsma17,fsmb17),fsma18),fsmb18),fsma35),fsmb35),fsma36),fsmb36)'
.meas tran first_swing_mv param='first_swing_mv_p0'
.meas tran first_access_ns_p0 param='max(max(max(fana18,fanb18),fana36),fanb36)'
.meas tran first_access_ns param='first_access_ns_p0'
.meas tran tsl1 trig v(clk) val={vdd/2} rise=1 td=119.000n targ v(slw1) val={vdd/2} rise=1 td=119.000n
.meas tran sleep1_ns param='tsl1*1e9'
.meas tran tsl2 trig v(clk) val={vdd/2} rise=1 td=1304.000n targ v(slw2) val={vdd/2} rise=1 td=1304.000n
.meas tran sleep2_ns param='tsl2*1e9'
.meas tran trf2b trig v(clk) val={vdd/2} rise=1 td=1304.000n targ v(rdw2b) val={vdd/2} fall=1 td=1304.000n
.meas tran trl2b trig v(clk) val={vdd/2} rise=1 td=1304.000n targ v(rdw2b) val={0.9*vdd} fall=1 td=1304.000n
.meas tran rd_fall2b_ns param='trf2b*1e9'
.meas tran rd_leave2b_ns param='trl2b*1e9'
.meas tran sleep_ns_p0 param='max(sleep1_ns,sleep2_ns)'
.meas tran sleep_ns param='sleep_ns_p0'
.meas tran sleep_min_ns_p0 param='min(sleep1_ns,sleep2_ns)'
.meas tran sleep_min_ns param='sleep_min_ns_p0'
.meas tran rd_fall_ns_p0 param='rd_fall2b_ns'
.meas tran rd_fall_ns param='rd_fall_ns_p0'
.meas tran rd_leave_ns_p0 param='rd_leave2b_ns'
.meas tran rd_leave_ns param='rd_leave_ns_p0'
.meas tran rd_low_margin_ns param='t_sleep_max_ns-max(rd_fall_ns,sleep_ns)'
.meas tran rd_hold_margin_ns param='rd_leave_ns-t_sleep_min_ns'
.control
tran 10p 1622.000n 0 100p
meas tran vref1 find v(xs.vbp) at=119.500n
let dv1 = abs(v(xs.vbp) - vref1)
let out1 = time * (dv1 gt 0.005) * (time gt 1120.000e-9) * (time lt 1220.000e-9)
let tw1 = (vecmax(out1) - 1120.000e-9) * 1e9
if tw1 lt 0
  let tw1 = 0
end
meas tran vend1 find v(xs.vbp) at=1220.000n
if abs(vend1 - vref1) gt 0.005
  let tw1 = 2000
end
meas tran vref2 find v(xs.vbp) at=1304.500n
let dv2 = abs(v(xs.vbp) - vref2)
let out2 = time * (dv2 gt 0.005) * (time gt 1505.000e-9) * (time lt 1605.000e-9)
let tw2 = (vecmax(out2) - 1505.000e-9) * 1e9
if tw2 lt 0
  let tw2 = 0
end
meas tran vend2 find v(xs.vbp) at=1605.000n
if abs(vend2 - vref2) gt 0.005
  let tw2 = 2000
end
let t_wake_ns = max(tw1, tw2)
echo "t_wake_ns = $&t_wake_ns"
quit
.endc
.end
