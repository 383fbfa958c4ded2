* maprf bench leak: standby leakage after a checkerboard, SLP high, clock stopped low, by parts
* ==================================================================================================
* leak.sp
* Standby leakage by parts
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
VCLK clk_in 0 PWL(0 0 35.000n 0 35.050n {vdd} 37.500n {vdd} 37.550n 0 40.000n 0 40.050n {vdd} 42.500n {vdd} 42.550n 0 45.000n 0 45.050n {vdd} 47.500n {vdd} 47.550n 0 50.000n 0 50.050n {vdd} 52.500n {vdd} 52.550n 0 55.000n 0 55.050n {vdd} 57.500n {vdd} 57.550n 0 60.000n 0 60.050n {vdd} 62.500n {vdd} 62.550n 0 65.000n 0 65.050n {vdd} 67.500n {vdd} 67.550n 0 70.000n 0 70.050n {vdd} 72.500n {vdd} 72.550n 0 75.000n 0 75.050n {vdd} 77.500n {vdd} 77.550n 0 80.000n 0 80.050n {vdd} 82.500n {vdd} 82.550n 0 85.000n 0 85.050n {vdd} 87.500n {vdd} 87.550n 0 90.000n 0 90.050n {vdd} 92.500n {vdd} 92.550n 0 95.000n 0 95.050n {vdd} 97.500n {vdd} 97.550n 0 100.000n 0 100.050n {vdd} 102.500n {vdd} 102.550n 0 105.000n 0 105.050n {vdd} 107.500n {vdd} 107.550n 0 110.000n 0 110.050n {vdd} 112.500n {vdd} 112.550n 0 115.000n 0 115.050n {vdd} 117.500n {vdd} 117.550n 0 120.000n 0 120.050n {vdd} 122.500n {vdd} 122.550n 0 125.000n 0 125.050n {vdd} 127.500n {vdd} 127.550n 0)
XBCLK clk clk_in vio 0 sg13g2_buf_8
VRST rst_in 0 PWL(0 0 7.5n 0 7.55n {vdd})
XBRST rst_n rst_in vio 0 sg13g2_buf_2
VSLP slp_in 0 PWL(0 0 121.000n 0 121.050n {vdd} 100225.000n {vdd} 100225.050n 0)
XBSLP slp slp_in vio 0 sg13g2_buf_2
Vwe we_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 117.500n {vdd} 117.550n 0)
XBwe we we_in vio 0 sg13g2_buf_2
Vwd wd_in 0 PWL(0.000n 0 37.500n 0 37.550n {vdd} 42.500n {vdd} 42.550n 0 47.500n 0 47.550n {vdd} 52.500n {vdd} 52.550n 0 57.500n 0 57.550n {vdd} 62.500n {vdd} 62.550n 0 67.500n 0 67.550n {vdd} 72.500n {vdd} 72.550n 0 77.500n 0 77.550n {vdd} 82.500n {vdd} 82.550n 0 87.500n 0 87.550n {vdd} 92.500n {vdd} 92.550n 0 97.500n 0 97.550n {vdd} 102.500n {vdd} 102.550n 0 107.500n 0 107.550n {vdd} 112.500n {vdd} 112.550n 0)
XBwd wd wd_in vio 0 sg13g2_buf_2
Vrea rea_in 0 PWL(0.000n 0)
XBrea rea rea_in vio 0 sg13g2_buf_2
Vreb reb_in 0 PWL(0.000n 0)
XBreb reb reb_in vio 0 sg13g2_buf_2
Vwa0 wa0_in 0 PWL(0.000n 0 42.500n 0 42.550n {vdd} 47.500n {vdd} 47.550n 0 52.500n 0 52.550n {vdd} 57.500n {vdd} 57.550n 0 62.500n 0 62.550n {vdd} 67.500n {vdd} 67.550n 0 72.500n 0 72.550n {vdd} 77.500n {vdd} 77.550n 0 82.500n 0 82.550n {vdd} 87.500n {vdd} 87.550n 0 92.500n 0 92.550n {vdd} 97.500n {vdd} 97.550n 0 102.500n 0 102.550n {vdd} 107.500n {vdd} 107.550n 0 112.500n 0 112.550n {vdd})
XBwa0 wa0 wa0_in vio 0 sg13g2_buf_2
Vwa1 wa1_in 0 PWL(0.000n 0 47.500n 0 47.550n {vdd} 57.500n {vdd} 57.550n 0 67.500n 0 67.550n {vdd} 77.500n {vdd} 77.550n 0 87.500n 0 87.550n {vdd} 97.500n {vdd} 97.550n 0 107.500n 0 107.550n {vdd})
XBwa1 wa1 wa1_in vio 0 sg13g2_buf_2
Vwa2 wa2_in 0 PWL(0.000n 0 57.500n 0 57.550n {vdd} 77.500n {vdd} 77.550n 0 97.500n 0 97.550n {vdd})
XBwa2 wa2 wa2_in vio 0 sg13g2_buf_2
Vwa3 wa3_in 0 PWL(0.000n 0 77.500n 0 77.550n {vdd})
XBwa3 wa3 wa3_in vio 0 sg13g2_buf_2
Vraa0 raa0_in 0 PWL(0.000n 0)
XBraa0 raa0 raa0_in vio 0 sg13g2_buf_2
Vraa1 raa1_in 0 PWL(0.000n 0)
XBraa1 raa1 raa1_in vio 0 sg13g2_buf_2
Vraa2 raa2_in 0 PWL(0.000n 0)
XBraa2 raa2 raa2_in vio 0 sg13g2_buf_2
Vraa3 raa3_in 0 PWL(0.000n 0)
XBraa3 raa3 raa3_in vio 0 sg13g2_buf_2
Vrab0 rab0_in 0 PWL(0.000n 0)
XBrab0 rab0 rab0_in vio 0 sg13g2_buf_2
Vrab1 rab1_in 0 PWL(0.000n 0)
XBrab1 rab1 rab1_in vio 0 sg13g2_buf_2
Vrab2 rab2_in 0 PWL(0.000n 0)
XBrab2 rab2 rab2_in vio 0 sg13g2_buf_2
Vrab3 rab3_in 0 PWL(0.000n 0)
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
.tran 10p 100132.000n 0 10n

* --- saves and measures ---------------------------------------------------------------------------
.save i(vmib)
.save v(asda)
.save v(asdb)
.save v(blda)
.save v(bldb)
.save v(ibias)
.save v(rda)
.save v(rdb)
.save v(sda)
.save v(sdb)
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
.save v(xs.vbp)
.save v(xs.vddvc)
.save v(xs.vddvp)
.save v(xs.vsspc)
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
.meas tran ivddc avg i(vvddc) from=100032.000n to=100132.000n
.meas tran ivddp avg i(vvddp) from=100032.000n to=100132.000n
.meas tran ivddb avg i(vvddb) from=100032.000n to=100132.000n
.meas tran vibias avg v(ibias) from=100032.000n to=100132.000n
.meas tran iibias avg i(vmib) from=100032.000n to=100132.000n
.meas tran iref_ua param='iibias*1e6'
.meas tran leakage_pa_per_bit param='(-(16*ivddc+ivddp+ivddb)-iibias)/256*1e12'
.meas tran icore avg i(v.xs.vmcore) from=100032.000n to=100132.000n
.meas tran isb avg i(v.xs.vmsb) from=100032.000n to=100132.000n
.meas tran iblb avg i(v.xs.vmrblb) from=100032.000n to=100132.000n
.meas tran iblbb avg i(v.xs.vmrblbb) from=100032.000n to=100132.000n
.meas tran iwbl avg i(v.xs.vmwbl) from=100032.000n to=100132.000n
.meas tran iwblb avg i(v.xs.vmwblb) from=100032.000n to=100132.000n
.meas tran icells param='icore-isb+2*(iblb+iblbb)+max(iwbl,0)+max(iwblb,0)'
.meas tran leak_cells_pa_per_bit param='icells/16*1e12'
.meas tran leak_column_pa_per_bit param='(-ivddc-icells)/16*1e12'
.meas tran leak_shared_pa_per_bit param='(-ivddp-ivddb-iibias)/256*1e12'
.meas tran leak_bias_pa_per_bit param='(-ivddb-iibias)/256*1e12'
.meas tran vssa_v find v(xs.xcore.vssa) at=100131.000n
.meas tran vssa_t1 find v(xs.xcore.vssa) at=100032.000n
.meas tran vssa_drift_mv_per_us param='(vssa_v-vssa_t1)/(99e-9)*1e-3'
.meas tran vsspc_t1 find v(xs.vsspc) at=100032.000n
.meas tran vsspc_t2 find v(xs.vsspc) at=100131.000n
.meas tran vssp_drift_mv_per_us param='(vsspc_t2-vsspc_t1)/(99e-9)*1e-3'
.meas tran vddvp_v find v(xs.vddvp) at=100131.000n
.meas tran vsspc_v find v(xs.vsspc) at=100131.000n
.meas tran vddvc_v find v(xs.vddvc) at=100131.000n
.meas tran vbp_v find v(xs.vbp) at=100131.000n
.meas tran bl0 find v(xs.xcore.rbla) at=100131.000n
.meas tran bl1 find v(xs.xcore.rblab) at=100131.000n
.meas tran bl2 find v(xs.rblb) at=100131.000n
.meas tran bl3 find v(xs.rblbb) at=100131.000n
.meas tran bl4 find v(xs.wbl) at=100131.000n
.meas tran bl5 find v(xs.wblb) at=100131.000n
.meas tran bitline_min_v_p0 param='min(min(min(min(min(bl0,bl1),bl2),bl3),bl4),bl5)'
.meas tran bitline_min_v param='bitline_min_v_p0'
.meas tran mx_wwl0 max v(xs.wwl0) from=145.000n to=100132.000n
.meas tran mx_wwl1 max v(xs.wwl1) from=145.000n to=100132.000n
.meas tran mx_wwl2 max v(xs.wwl2) from=145.000n to=100132.000n
.meas tran mx_wwl3 max v(xs.wwl3) from=145.000n to=100132.000n
.meas tran mx_wwl4 max v(xs.wwl4) from=145.000n to=100132.000n
.meas tran mx_wwl5 max v(xs.wwl5) from=145.000n to=100132.000n
.meas tran mx_wwl6 max v(xs.wwl6) from=145.000n to=100132.000n
.meas tran mx_wwl7 max v(xs.wwl7) from=145.000n to=100132.000n
.meas tran mx_wwl8 max v(xs.wwl8) from=145.000n to=100132.000n
.meas tran mx_wwl9 max v(xs.wwl9) from=145.000n to=100132.000n
.meas tran mx_wwl10 max v(xs.wwl10) from=145.000n to=100132.000n
.meas tran mx_wwl11 max v(xs.wwl11) from=145.000n to=100132.000n
.meas tran mx_wwl12 max v(xs.wwl12) from=145.000n to=100132.000n
.meas tran mx_wwl13 max v(xs.wwl13) from=145.000n to=100132.000n
.meas tran mx_wwl14 max v(xs.wwl14) from=145.000n to=100132.000n
.meas tran mx_wwl15 max v(xs.wwl15) from=145.000n to=100132.000n
.meas tran mx_rwla0 max v(xs.rwla0) from=145.000n to=100132.000n
.meas tran mx_rwla1 max v(xs.rwla1) from=145.000n to=100132.000n
.meas tran mx_rwla2 max v(xs.rwla2) from=145.000n to=100132.000n
.meas tran mx_rwla3 max v(xs.rwla3) from=145.000n to=100132.000n
.meas tran mx_rwla4 max v(xs.rwla4) from=145.000n to=100132.000n
.meas tran mx_rwla5 max v(xs.rwla5) from=145.000n to=100132.000n
.meas tran mx_rwla6 max v(xs.rwla6) from=145.000n to=100132.000n
.meas tran mx_rwla7 max v(xs.rwla7) from=145.000n to=100132.000n
.meas tran mx_rwla8 max v(xs.rwla8) from=145.000n to=100132.000n
.meas tran mx_rwla9 max v(xs.rwla9) from=145.000n to=100132.000n
.meas tran mx_rwla10 max v(xs.rwla10) from=145.000n to=100132.000n
.meas tran mx_rwla11 max v(xs.rwla11) from=145.000n to=100132.000n
.meas tran mx_rwla12 max v(xs.rwla12) from=145.000n to=100132.000n
.meas tran mx_rwla13 max v(xs.rwla13) from=145.000n to=100132.000n
.meas tran mx_rwla14 max v(xs.rwla14) from=145.000n to=100132.000n
.meas tran mx_rwla15 max v(xs.rwla15) from=145.000n to=100132.000n
.meas tran mx_rwlb0 max v(xs.rwlb0) from=145.000n to=100132.000n
.meas tran mx_rwlb1 max v(xs.rwlb1) from=145.000n to=100132.000n
.meas tran mx_rwlb2 max v(xs.rwlb2) from=145.000n to=100132.000n
.meas tran mx_rwlb3 max v(xs.rwlb3) from=145.000n to=100132.000n
.meas tran mx_rwlb4 max v(xs.rwlb4) from=145.000n to=100132.000n
.meas tran mx_rwlb5 max v(xs.rwlb5) from=145.000n to=100132.000n
.meas tran mx_rwlb6 max v(xs.rwlb6) from=145.000n to=100132.000n
.meas tran mx_rwlb7 max v(xs.rwlb7) from=145.000n to=100132.000n
.meas tran mx_rwlb8 max v(xs.rwlb8) from=145.000n to=100132.000n
.meas tran mx_rwlb9 max v(xs.rwlb9) from=145.000n to=100132.000n
.meas tran mx_rwlb10 max v(xs.rwlb10) from=145.000n to=100132.000n
.meas tran mx_rwlb11 max v(xs.rwlb11) from=145.000n to=100132.000n
.meas tran mx_rwlb12 max v(xs.rwlb12) from=145.000n to=100132.000n
.meas tran mx_rwlb13 max v(xs.rwlb13) from=145.000n to=100132.000n
.meas tran mx_rwlb14 max v(xs.rwlb14) from=145.000n to=100132.000n
.meas tran mx_rwlb15 max v(xs.rwlb15) from=145.000n to=100132.000n
.meas tran wordline_max_v_p0 param='max(max(max(max(max(max(max(max(max(max(max(mx_wwl0,mx_wwl1),mx_wwl2),mx_wwl3),mx_wwl4),mx_wwl5),mx_wwl6),mx_wwl7),mx_wwl8),mx_wwl9),mx_wwl10),mx_wwl11)'
.meas tran wordline_max_v_p1 param='max(max(max(max(max(max(max(max(max(max(max(mx_wwl12,mx_wwl13),mx_wwl14),mx_wwl15),mx_rwla0),mx_rwla1),mx_rwla2),mx_rwla3),mx_rwla4),mx_rwla5),mx_rwla6),mx_rwla7)'
.meas tran wordline_max_v_p2 param='max(max(max(max(max(max(max(max(max(max(max(mx_rwla8,mx_rwla9),mx_rwla10),mx_rwla11),mx_rwla12),mx_rwla13),mx_rwla14),mx_rwla15),mx_rwlb0),mx_rwlb1),mx_rwlb2),mx_rwlb3)'
.meas tran wordline_max_v_p3 param='max(max(max(max(max(max(max(max(max(max(max(mx_rwlb4,mx_rwlb5),mx_rwlb6),mx_rwlb7),mx_rwlb8),mx_rwlb9),mx_rwlb10),mx_rwlb11),mx_rwlb12),mx_rwlb13),mx_rwlb14),mx_rwlb15)'
.meas tran wordline_max_v param='max(max(max(wordline_max_v_p0,wordline_max_v_p1),wordline_max_v_p2),wordline_max_v_p3)'
.meas tran rda_max max v(rda) from=145.000n to=100132.000n
.meas tran rdb_max max v(rdb) from=145.000n to=100132.000n
.meas tran rd_max_v param='max(rda_max,rdb_max)'
.end
