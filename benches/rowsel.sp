* maprf bench rowsel: the row periphery (rf_rows) alone, every address of every port, one-hot check
* ==================================================================================================
* rowsel.sp
* Row periphery alone, one-hot wordline check
* ==================================================================================================
* Written by benches/gen_benches.py. Edit the generator and run make benches.
.include $ROOT/circuits/rf_rows.sp

VDD vdd 0 PWL(0 0 1n {vdd})

* --- addresses and pulses -------------------------------------------------------------------------
* addresses change at the cycle's start through kit buffers, as from the registers
Vwa0 wa0_in 0 PWL(0.000n 0 10.000n 0 10.050n {vdd} 15.000n {vdd} 15.050n 0 20.000n 0 20.050n {vdd} 25.000n {vdd} 25.050n 0 30.000n 0 30.050n {vdd} 35.000n {vdd} 35.050n 0 40.000n 0 40.050n {vdd} 45.000n {vdd} 45.050n 0 50.000n 0 50.050n {vdd} 55.000n {vdd} 55.050n 0 60.000n 0 60.050n {vdd} 65.000n {vdd} 65.050n 0 70.000n 0 70.050n {vdd} 75.000n {vdd} 75.050n 0 80.000n 0 80.050n {vdd})
XBwa0 wa0 wa0_in vdd 0 sg13g2_buf_2
Vwa1 wa1_in 0 PWL(0.000n 0 15.000n 0 15.050n {vdd} 25.000n {vdd} 25.050n 0 35.000n 0 35.050n {vdd} 45.000n {vdd} 45.050n 0 55.000n 0 55.050n {vdd} 65.000n {vdd} 65.050n 0 75.000n 0 75.050n {vdd})
XBwa1 wa1 wa1_in vdd 0 sg13g2_buf_2
Vwa2 wa2_in 0 PWL(0.000n 0 25.000n 0 25.050n {vdd} 45.000n {vdd} 45.050n 0 65.000n 0 65.050n {vdd})
XBwa2 wa2 wa2_in vdd 0 sg13g2_buf_2
Vwa3 wa3_in 0 PWL(0.000n 0 45.000n 0 45.050n {vdd})
XBwa3 wa3 wa3_in vdd 0 sg13g2_buf_2
Vraa0 raa0_in 0 PWL(0.000n {vdd} 10.000n {vdd} 10.050n 0 15.000n 0 15.050n {vdd} 20.000n {vdd} 20.050n 0 25.000n 0 25.050n {vdd} 30.000n {vdd} 30.050n 0 35.000n 0 35.050n {vdd} 40.000n {vdd} 40.050n 0 45.000n 0 45.050n {vdd} 50.000n {vdd} 50.050n 0 55.000n 0 55.050n {vdd} 60.000n {vdd} 60.050n 0 65.000n 0 65.050n {vdd} 70.000n {vdd} 70.050n 0 75.000n 0 75.050n {vdd} 80.000n {vdd} 80.050n 0)
XBraa0 raa0 raa0_in vdd 0 sg13g2_buf_2
Vraa1 raa1_in 0 PWL(0.000n {vdd} 15.000n {vdd} 15.050n 0 25.000n 0 25.050n {vdd} 35.000n {vdd} 35.050n 0 45.000n 0 45.050n {vdd} 55.000n {vdd} 55.050n 0 65.000n 0 65.050n {vdd} 75.000n {vdd} 75.050n 0)
XBraa1 raa1 raa1_in vdd 0 sg13g2_buf_2
Vraa2 raa2_in 0 PWL(0.000n {vdd} 25.000n {vdd} 25.050n 0 45.000n 0 45.050n {vdd} 65.000n {vdd} 65.050n 0)
XBraa2 raa2 raa2_in vdd 0 sg13g2_buf_2
Vraa3 raa3_in 0 PWL(0.000n {vdd} 45.000n {vdd} 45.050n 0)
XBraa3 raa3 raa3_in vdd 0 sg13g2_buf_2
Vrab0 rab0_in 0 PWL(0.000n {vdd} 10.000n {vdd} 10.050n 0 15.000n 0 15.050n {vdd} 20.000n {vdd} 20.050n 0 25.000n 0 25.050n {vdd} 30.000n {vdd} 30.050n 0 35.000n 0 35.050n {vdd} 40.000n {vdd} 40.050n 0 45.000n 0 45.050n {vdd} 50.000n {vdd} 50.050n 0 55.000n 0 55.050n {vdd} 60.000n {vdd} 60.050n 0 65.000n 0 65.050n {vdd} 70.000n {vdd} 70.050n 0 75.000n 0 75.050n {vdd} 80.000n {vdd} 80.050n 0)
XBrab0 rab0 rab0_in vdd 0 sg13g2_buf_2
Vrab1 rab1_in 0 PWL(0.000n 0 15.000n 0 15.050n {vdd} 25.000n {vdd} 25.050n 0 35.000n 0 35.050n {vdd} 45.000n {vdd} 45.050n 0 55.000n 0 55.050n {vdd} 65.000n {vdd} 65.050n 0 75.000n 0 75.050n {vdd})
XBrab1 rab1 rab1_in vdd 0 sg13g2_buf_2
Vrab2 rab2_in 0 PWL(0.000n {vdd} 25.000n {vdd} 25.050n 0 45.000n 0 45.050n {vdd} 65.000n {vdd} 65.050n 0)
XBrab2 rab2 rab2_in vdd 0 sg13g2_buf_2
Vrab3 rab3_in 0 PWL(0.000n 0 45.000n 0 45.050n {vdd})
XBrab3 rab3 rab3_in vdd 0 sg13g2_buf_2
* PW 1.2 ns into the cycle for 1.3 ns, after the write select settles. PRA and PRB 3.0 ns
* in for 1.5 ns. Each pulse line carries 16 P pins and 8 fF of wire.
Vpw pw_in 0 PWL(0 0 6.200n 0 6.250n {vdd} 7.500n {vdd} 7.550n 0 11.200n 0 11.250n {vdd} 12.500n {vdd} 12.550n 0 16.200n 0 16.250n {vdd} 17.500n {vdd} 17.550n 0 21.200n 0 21.250n {vdd} 22.500n {vdd} 22.550n 0 26.200n 0 26.250n {vdd} 27.500n {vdd} 27.550n 0 31.200n 0 31.250n {vdd} 32.500n {vdd} 32.550n 0 36.200n 0 36.250n {vdd} 37.500n {vdd} 37.550n 0 41.200n 0 41.250n {vdd} 42.500n {vdd} 42.550n 0 46.200n 0 46.250n {vdd} 47.500n {vdd} 47.550n 0 51.200n 0 51.250n {vdd} 52.500n {vdd} 52.550n 0 56.200n 0 56.250n {vdd} 57.500n {vdd} 57.550n 0 61.200n 0 61.250n {vdd} 62.500n {vdd} 62.550n 0 66.200n 0 66.250n {vdd} 67.500n {vdd} 67.550n 0 71.200n 0 71.250n {vdd} 72.500n {vdd} 72.550n 0 76.200n 0 76.250n {vdd} 77.500n {vdd} 77.550n 0 81.200n 0 81.250n {vdd} 82.500n {vdd} 82.550n 0)
XBpw pw pw_in vdd 0 sg13g2_buf_4
XCpw pw 0 cparasitic c=8f
Vpra pra_in 0 PWL(0 0 8.000n 0 8.050n {vdd} 9.500n {vdd} 9.550n 0 13.000n 0 13.050n {vdd} 14.500n {vdd} 14.550n 0 18.000n 0 18.050n {vdd} 19.500n {vdd} 19.550n 0 23.000n 0 23.050n {vdd} 24.500n {vdd} 24.550n 0 28.000n 0 28.050n {vdd} 29.500n {vdd} 29.550n 0 33.000n 0 33.050n {vdd} 34.500n {vdd} 34.550n 0 38.000n 0 38.050n {vdd} 39.500n {vdd} 39.550n 0 43.000n 0 43.050n {vdd} 44.500n {vdd} 44.550n 0 48.000n 0 48.050n {vdd} 49.500n {vdd} 49.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 58.000n 0 58.050n {vdd} 59.500n {vdd} 59.550n 0 63.000n 0 63.050n {vdd} 64.500n {vdd} 64.550n 0 68.000n 0 68.050n {vdd} 69.500n {vdd} 69.550n 0 73.000n 0 73.050n {vdd} 74.500n {vdd} 74.550n 0 78.000n 0 78.050n {vdd} 79.500n {vdd} 79.550n 0 83.000n 0 83.050n {vdd} 84.500n {vdd} 84.550n 0)
XBpra pra pra_in vdd 0 sg13g2_buf_4
XCpra pra 0 cparasitic c=8f
Vprb prb_in 0 PWL(0 0 8.000n 0 8.050n {vdd} 9.500n {vdd} 9.550n 0 13.000n 0 13.050n {vdd} 14.500n {vdd} 14.550n 0 18.000n 0 18.050n {vdd} 19.500n {vdd} 19.550n 0 23.000n 0 23.050n {vdd} 24.500n {vdd} 24.550n 0 28.000n 0 28.050n {vdd} 29.500n {vdd} 29.550n 0 33.000n 0 33.050n {vdd} 34.500n {vdd} 34.550n 0 38.000n 0 38.050n {vdd} 39.500n {vdd} 39.550n 0 43.000n 0 43.050n {vdd} 44.500n {vdd} 44.550n 0 48.000n 0 48.050n {vdd} 49.500n {vdd} 49.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 58.000n 0 58.050n {vdd} 59.500n {vdd} 59.550n 0 63.000n 0 63.050n {vdd} 64.500n {vdd} 64.550n 0 68.000n 0 68.050n {vdd} 69.500n {vdd} 69.550n 0 73.000n 0 73.050n {vdd} 74.500n {vdd} 74.550n 0 78.000n 0 78.050n {vdd} 79.500n {vdd} 79.550n 0 83.000n 0 83.050n {vdd} 84.500n {vdd} 84.550n 0)
XBprb prb prb_in vdd 0 sg13g2_buf_4
XCprb prb 0 cparasitic c=8f

* --- row periphery --------------------------------------------------------------------------------
* awake on ideal rails: VDDV on vdd, VSSP on 0
XROWS wa0 wa1 wa2 wa3 raa0 raa1 raa2 raa3 rab0 rab1 rab2 rab3 pw pra prb
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdd vdd 0 0 rf_rows

* --- wordline loads -------------------------------------------------------------------------------
* 16 pass gates and 13 fF of wire: WWL 16 x 0.88 fF, RWL 16 x 0.41 fF (pincap_core.sp)
XLwwl0 wwl0 0 cparasitic c=27f
XLwwl1 wwl1 0 cparasitic c=27f
XLwwl2 wwl2 0 cparasitic c=27f
XLwwl3 wwl3 0 cparasitic c=27f
XLwwl4 wwl4 0 cparasitic c=27f
XLwwl5 wwl5 0 cparasitic c=27f
XLwwl6 wwl6 0 cparasitic c=27f
XLwwl7 wwl7 0 cparasitic c=27f
XLwwl8 wwl8 0 cparasitic c=27f
XLwwl9 wwl9 0 cparasitic c=27f
XLwwl10 wwl10 0 cparasitic c=27f
XLwwl11 wwl11 0 cparasitic c=27f
XLwwl12 wwl12 0 cparasitic c=27f
XLwwl13 wwl13 0 cparasitic c=27f
XLwwl14 wwl14 0 cparasitic c=27f
XLwwl15 wwl15 0 cparasitic c=27f
XLrwla0 rwla0 0 cparasitic c=20f
XLrwla1 rwla1 0 cparasitic c=20f
XLrwla2 rwla2 0 cparasitic c=20f
XLrwla3 rwla3 0 cparasitic c=20f
XLrwla4 rwla4 0 cparasitic c=20f
XLrwla5 rwla5 0 cparasitic c=20f
XLrwla6 rwla6 0 cparasitic c=20f
XLrwla7 rwla7 0 cparasitic c=20f
XLrwla8 rwla8 0 cparasitic c=20f
XLrwla9 rwla9 0 cparasitic c=20f
XLrwla10 rwla10 0 cparasitic c=20f
XLrwla11 rwla11 0 cparasitic c=20f
XLrwla12 rwla12 0 cparasitic c=20f
XLrwla13 rwla13 0 cparasitic c=20f
XLrwla14 rwla14 0 cparasitic c=20f
XLrwla15 rwla15 0 cparasitic c=20f
XLrwlb0 rwlb0 0 cparasitic c=20f
XLrwlb1 rwlb1 0 cparasitic c=20f
XLrwlb2 rwlb2 0 cparasitic c=20f
XLrwlb3 rwlb3 0 cparasitic c=20f
XLrwlb4 rwlb4 0 cparasitic c=20f
XLrwlb5 rwlb5 0 cparasitic c=20f
XLrwlb6 rwlb6 0 cparasitic c=20f
XLrwlb7 rwlb7 0 cparasitic c=20f
XLrwlb8 rwlb8 0 cparasitic c=20f
XLrwlb9 rwlb9 0 cparasitic c=20f
XLrwlb10 rwlb10 0 cparasitic c=20f
XLrwlb11 rwlb11 0 cparasitic c=20f
XLrwlb12 rwlb12 0 cparasitic c=20f
XLrwlb13 rwlb13 0 cparasitic c=20f
XLrwlb14 rwlb14 0 cparasitic c=20f
XLrwlb15 rwlb15 0 cparasitic c=20f

* --- transient ------------------------------------------------------------------------------------
.tran 10p 86.000n 0 50p

* --- saves and measures ---------------------------------------------------------------------------
.save v(rwla0)
.save v(rwla1)
.save v(rwla10)
.save v(rwla11)
.save v(rwla12)
.save v(rwla13)
.save v(rwla14)
.save v(rwla15)
.save v(rwla2)
.save v(rwla3)
.save v(rwla4)
.save v(rwla5)
.save v(rwla6)
.save v(rwla7)
.save v(rwla8)
.save v(rwla9)
.save v(rwlb0)
.save v(rwlb1)
.save v(rwlb10)
.save v(rwlb11)
.save v(rwlb12)
.save v(rwlb13)
.save v(rwlb14)
.save v(rwlb15)
.save v(rwlb2)
.save v(rwlb3)
.save v(rwlb4)
.save v(rwlb5)
.save v(rwlb6)
.save v(rwlb7)
.save v(rwlb8)
.save v(rwlb9)
.save v(wwl0)
.save v(wwl1)
.save v(wwl10)
.save v(wwl11)
.save v(wwl12)
.save v(wwl13)
.save v(wwl14)
.save v(wwl15)
.save v(wwl2)
.save v(wwl3)
.save v(wwl4)
.save v(wwl5)
.save v(wwl6)
.save v(wwl7)
.save v(wwl8)
.save v(wwl9)
.meas tran hi_wwl0 max v(wwl0) from=5.000n to=10.000n
.meas tran la_wwl0 max v(wwl0) from=10.000n to=86.000n
.meas tran e_wwl0 param='(hi_wwl0 < vdd/2)+(la_wwl0 > vdd/2)'
.meas tran hi_wwl1 max v(wwl1) from=10.000n to=15.000n
.meas tran lb_wwl1 max v(wwl1) from=5.000n to=10.000n
.meas tran la_wwl1 max v(wwl1) from=15.000n to=86.000n
.meas tran e_wwl1 param='(hi_wwl1 < vdd/2)+(lb_wwl1 > vdd/2)+(la_wwl1 > vdd/2)'
.meas tran hi_wwl2 max v(wwl2) from=15.000n to=20.000n
.meas tran lb_wwl2 max v(wwl2) from=5.000n to=15.000n
.meas tran la_wwl2 max v(wwl2) from=20.000n to=86.000n
.meas tran e_wwl2 param='(hi_wwl2 < vdd/2)+(lb_wwl2 > vdd/2)+(la_wwl2 > vdd/2)'
.meas tran hi_wwl3 max v(wwl3) from=20.000n to=25.000n
.meas tran lb_wwl3 max v(wwl3) from=5.000n to=20.000n
.meas tran la_wwl3 max v(wwl3) from=25.000n to=86.000n
.meas tran e_wwl3 param='(hi_wwl3 < vdd/2)+(lb_wwl3 > vdd/2)+(la_wwl3 > vdd/2)'
.meas tran hi_wwl4 max v(wwl4) from=25.000n to=30.000n
.meas tran lb_wwl4 max v(wwl4) from=5.000n to=25.000n
.meas tran la_wwl4 max v(wwl4) from=30.000n to=86.000n
.meas tran e_wwl4 param='(hi_wwl4 < vdd/2)+(lb_wwl4 > vdd/2)+(la_wwl4 > vdd/2)'
.meas tran hi_wwl5 max v(wwl5) from=30.000n to=35.000n
.meas tran lb_wwl5 max v(wwl5) from=5.000n to=30.000n
.meas tran la_wwl5 max v(wwl5) from=35.000n to=86.000n
.meas tran e_wwl5 param='(hi_wwl5 < vdd/2)+(lb_wwl5 > vdd/2)+(la_wwl5 > vdd/2)'
.meas tran hi_wwl6 max v(wwl6) from=35.000n to=40.000n
.meas tran lb_wwl6 max v(wwl6) from=5.000n to=35.000n
.meas tran la_wwl6 max v(wwl6) from=40.000n to=86.000n
.meas tran e_wwl6 param='(hi_wwl6 < vdd/2)+(lb_wwl6 > vdd/2)+(la_wwl6 > vdd/2)'
.meas tran hi_wwl7 max v(wwl7) from=40.000n to=45.000n
.meas tran lb_wwl7 max v(wwl7) from=5.000n to=40.000n
.meas tran la_wwl7 max v(wwl7) from=45.000n to=86.000n
.meas tran e_wwl7 param='(hi_wwl7 < vdd/2)+(lb_wwl7 > vdd/2)+(la_wwl7 > vdd/2)'
.meas tran hi_wwl8 max v(wwl8) from=45.000n to=50.000n
.meas tran lb_wwl8 max v(wwl8) from=5.000n to=45.000n
.meas tran la_wwl8 max v(wwl8) from=50.000n to=86.000n
.meas tran e_wwl8 param='(hi_wwl8 < vdd/2)+(lb_wwl8 > vdd/2)+(la_wwl8 > vdd/2)'
.meas tran hi_wwl9 max v(wwl9) from=50.000n to=55.000n
.meas tran lb_wwl9 max v(wwl9) from=5.000n to=50.000n
.meas tran la_wwl9 max v(wwl9) from=55.000n to=86.000n
.meas tran e_wwl9 param='(hi_wwl9 < vdd/2)+(lb_wwl9 > vdd/2)+(la_wwl9 > vdd/2)'
.meas tran hi_wwl10 max v(wwl10) from=55.000n to=60.000n
.meas tran lb_wwl10 max v(wwl10) from=5.000n to=55.000n
.meas tran la_wwl10 max v(wwl10) from=60.000n to=86.000n
.meas tran e_wwl10 param='(hi_wwl10 < vdd/2)+(lb_wwl10 > vdd/2)+(la_wwl10 > vdd/2)'
.meas tran hi_wwl11 max v(wwl11) from=60.000n to=65.000n
.meas tran lb_wwl11 max v(wwl11) from=5.000n to=60.000n
.meas tran la_wwl11 max v(wwl11) from=65.000n to=86.000n
.meas tran e_wwl11 param='(hi_wwl11 < vdd/2)+(lb_wwl11 > vdd/2)+(la_wwl11 > vdd/2)'
.meas tran hi_wwl12 max v(wwl12) from=65.000n to=70.000n
.meas tran lb_wwl12 max v(wwl12) from=5.000n to=65.000n
.meas tran la_wwl12 max v(wwl12) from=70.000n to=86.000n
.meas tran e_wwl12 param='(hi_wwl12 < vdd/2)+(lb_wwl12 > vdd/2)+(la_wwl12 > vdd/2)'
.meas tran hi_wwl13 max v(wwl13) from=70.000n to=75.000n
.meas tran lb_wwl13 max v(wwl13) from=5.000n to=70.000n
.meas tran la_wwl13 max v(wwl13) from=75.000n to=86.000n
.meas tran e_wwl13 param='(hi_wwl13 < vdd/2)+(lb_wwl13 > vdd/2)+(la_wwl13 > vdd/2)'
.meas tran hi_wwl14 max v(wwl14) from=75.000n to=80.000n
.meas tran lb_wwl14 max v(wwl14) from=5.000n to=75.000n
.meas tran la_wwl14 max v(wwl14) from=80.000n to=86.000n
.meas tran e_wwl14 param='(hi_wwl14 < vdd/2)+(lb_wwl14 > vdd/2)+(la_wwl14 > vdd/2)'
.meas tran hi_wwl15 max v(wwl15) from=80.000n to=85.000n
.meas tran lb_wwl15 max v(wwl15) from=5.000n to=80.000n
.meas tran e_wwl15 param='(hi_wwl15 < vdd/2)+(lb_wwl15 > vdd/2)'
.meas tran hi_rwla0 max v(rwla0) from=80.000n to=85.000n
.meas tran lb_rwla0 max v(rwla0) from=5.000n to=80.000n
.meas tran e_rwla0 param='(hi_rwla0 < vdd/2)+(lb_rwla0 > vdd/2)'
.meas tran hi_rwla1 max v(rwla1) from=75.000n to=80.000n
.meas tran lb_rwla1 max v(rwla1) from=5.000n to=75.000n
.meas tran la_rwla1 max v(rwla1) from=80.000n to=86.000n
.meas tran e_rwla1 param='(hi_rwla1 < vdd/2)+(lb_rwla1 > vdd/2)+(la_rwla1 > vdd/2)'
.meas tran hi_rwla2 max v(rwla2) from=70.000n to=75.000n
.meas tran lb_rwla2 max v(rwla2) from=5.000n to=70.000n
.meas tran la_rwla2 max v(rwla2) from=75.000n to=86.000n
.meas tran e_rwla2 param='(hi_rwla2 < vdd/2)+(lb_rwla2 > vdd/2)+(la_rwla2 > vdd/2)'
.meas tran hi_rwla3 max v(rwla3) from=65.000n to=70.000n
.meas tran lb_rwla3 max v(rwla3) from=5.000n to=65.000n
.meas tran la_rwla3 max v(rwla3) from=70.000n to=86.000n
.meas tran e_rwla3 param='(hi_rwla3 < vdd/2)+(lb_rwla3 > vdd/2)+(la_rwla3 > vdd/2)'
.meas tran hi_rwla4 max v(rwla4) from=60.000n to=65.000n
.meas tran lb_rwla4 max v(rwla4) from=5.000n to=60.000n
.meas tran la_rwla4 max v(rwla4) from=65.000n to=86.000n
.meas tran e_rwla4 param='(hi_rwla4 < vdd/2)+(lb_rwla4 > vdd/2)+(la_rwla4 > vdd/2)'
.meas tran hi_rwla5 max v(rwla5) from=55.000n to=60.000n
.meas tran lb_rwla5 max v(rwla5) from=5.000n to=55.000n
.meas tran la_rwla5 max v(rwla5) from=60.000n to=86.000n
.meas tran e_rwla5 param='(hi_rwla5 < vdd/2)+(lb_rwla5 > vdd/2)+(la_rwla5 > vdd/2)'
.meas tran hi_rwla6 max v(rwla6) from=50.000n to=55.000n
.meas tran lb_rwla6 max v(rwla6) from=5.000n to=50.000n
.meas tran la_rwla6 max v(rwla6) from=55.000n to=86.000n
.meas tran e_rwla6 param='(hi_rwla6 < vdd/2)+(lb_rwla6 > vdd/2)+(la_rwla6 > vdd/2)'
.meas tran hi_rwla7 max v(rwla7) from=45.000n to=50.000n
.meas tran lb_rwla7 max v(rwla7) from=5.000n to=45.000n
.meas tran la_rwla7 max v(rwla7) from=50.000n to=86.000n
.meas tran e_rwla7 param='(hi_rwla7 < vdd/2)+(lb_rwla7 > vdd/2)+(la_rwla7 > vdd/2)'
.meas tran hi_rwla8 max v(rwla8) from=40.000n to=45.000n
.meas tran lb_rwla8 max v(rwla8) from=5.000n to=40.000n
.meas tran la_rwla8 max v(rwla8) from=45.000n to=86.000n
.meas tran e_rwla8 param='(hi_rwla8 < vdd/2)+(lb_rwla8 > vdd/2)+(la_rwla8 > vdd/2)'
.meas tran hi_rwla9 max v(rwla9) from=35.000n to=40.000n
.meas tran lb_rwla9 max v(rwla9) from=5.000n to=35.000n
.meas tran la_rwla9 max v(rwla9) from=40.000n to=86.000n
.meas tran e_rwla9 param='(hi_rwla9 < vdd/2)+(lb_rwla9 > vdd/2)+(la_rwla9 > vdd/2)'
.meas tran hi_rwla10 max v(rwla10) from=30.000n to=35.000n
.meas tran lb_rwla10 max v(rwla10) from=5.000n to=30.000n
.meas tran la_rwla10 max v(rwla10) from=35.000n to=86.000n
.meas tran e_rwla10 param='(hi_rwla10 < vdd/2)+(lb_rwla10 > vdd/2)+(la_rwla10 > vdd/2)'
.meas tran hi_rwla11 max v(rwla11) from=25.000n to=30.000n
.meas tran lb_rwla11 max v(rwla11) from=5.000n to=25.000n
.meas tran la_rwla11 max v(rwla11) from=30.000n to=86.000n
.meas tran e_rwla11 param='(hi_rwla11 < vdd/2)+(lb_rwla11 > vdd/2)+(la_rwla11 > vdd/2)'
.meas tran hi_rwla12 max v(rwla12) from=20.000n to=25.000n
.meas tran lb_rwla12 max v(rwla12) from=5.000n to=20.000n
.meas tran la_rwla12 max v(rwla12) from=25.000n to=86.000n
.meas tran e_rwla12 param='(hi_rwla12 < vdd/2)+(lb_rwla12 > vdd/2)+(la_rwla12 > vdd/2)'
.meas tran hi_rwla13 max v(rwla13) from=15.000n to=20.000n
.meas tran lb_rwla13 max v(rwla13) from=5.000n to=15.000n
.meas tran la_rwla13 max v(rwla13) from=20.000n to=86.000n
.meas tran e_rwla13 param='(hi_rwla13 < vdd/2)+(lb_rwla13 > vdd/2)+(la_rwla13 > vdd/2)'
.meas tran hi_rwla14 max v(rwla14) from=10.000n to=15.000n
.meas tran lb_rwla14 max v(rwla14) from=5.000n to=10.000n
.meas tran la_rwla14 max v(rwla14) from=15.000n to=86.000n
.meas tran e_rwla14 param='(hi_rwla14 < vdd/2)+(lb_rwla14 > vdd/2)+(la_rwla14 > vdd/2)'
.meas tran hi_rwla15 max v(rwla15) from=5.000n to=10.000n
.meas tran la_rwla15 max v(rwla15) from=10.000n to=86.000n
.meas tran e_rwla15 param='(hi_rwla15 < vdd/2)+(la_rwla15 > vdd/2)'
.meas tran hi_rwlb0 max v(rwlb0) from=30.000n to=35.000n
.meas tran lb_rwlb0 max v(rwlb0) from=5.000n to=30.000n
.meas tran la_rwlb0 max v(rwlb0) from=35.000n to=86.000n
.meas tran e_rwlb0 param='(hi_rwlb0 < vdd/2)+(lb_rwlb0 > vdd/2)+(la_rwlb0 > vdd/2)'
.meas tran hi_rwlb1 max v(rwlb1) from=25.000n to=30.000n
.meas tran lb_rwlb1 max v(rwlb1) from=5.000n to=25.000n
.meas tran la_rwlb1 max v(rwlb1) from=30.000n to=86.000n
.meas tran e_rwlb1 param='(hi_rwlb1 < vdd/2)+(lb_rwlb1 > vdd/2)+(la_rwlb1 > vdd/2)'
.meas tran hi_rwlb2 max v(rwlb2) from=40.000n to=45.000n
.meas tran lb_rwlb2 max v(rwlb2) from=5.000n to=40.000n
.meas tran la_rwlb2 max v(rwlb2) from=45.000n to=86.000n
.meas tran e_rwlb2 param='(hi_rwlb2 < vdd/2)+(lb_rwlb2 > vdd/2)+(la_rwlb2 > vdd/2)'
.meas tran hi_rwlb3 max v(rwlb3) from=35.000n to=40.000n
.meas tran lb_rwlb3 max v(rwlb3) from=5.000n to=35.000n
.meas tran la_rwlb3 max v(rwlb3) from=40.000n to=86.000n
.meas tran e_rwlb3 param='(hi_rwlb3 < vdd/2)+(lb_rwlb3 > vdd/2)+(la_rwlb3 > vdd/2)'
.meas tran hi_rwlb4 max v(rwlb4) from=10.000n to=15.000n
.meas tran lb_rwlb4 max v(rwlb4) from=5.000n to=10.000n
.meas tran la_rwlb4 max v(rwlb4) from=15.000n to=86.000n
.meas tran e_rwlb4 param='(hi_rwlb4 < vdd/2)+(lb_rwlb4 > vdd/2)+(la_rwlb4 > vdd/2)'
.meas tran hi_rwlb5 max v(rwlb5) from=5.000n to=10.000n
.meas tran la_rwlb5 max v(rwlb5) from=10.000n to=86.000n
.meas tran e_rwlb5 param='(hi_rwlb5 < vdd/2)+(la_rwlb5 > vdd/2)'
.meas tran hi_rwlb6 max v(rwlb6) from=20.000n to=25.000n
.meas tran lb_rwlb6 max v(rwlb6) from=5.000n to=20.000n
.meas tran la_rwlb6 max v(rwlb6) from=25.000n to=86.000n
.meas tran e_rwlb6 param='(hi_rwlb6 < vdd/2)+(lb_rwlb6 > vdd/2)+(la_rwlb6 > vdd/2)'
.meas tran hi_rwlb7 max v(rwlb7) from=15.000n to=20.000n
.meas tran lb_rwlb7 max v(rwlb7) from=5.000n to=15.000n
.meas tran la_rwlb7 max v(rwlb7) from=20.000n to=86.000n
.meas tran e_rwlb7 param='(hi_rwlb7 < vdd/2)+(lb_rwlb7 > vdd/2)+(la_rwlb7 > vdd/2)'
.meas tran hi_rwlb8 max v(rwlb8) from=70.000n to=75.000n
.meas tran lb_rwlb8 max v(rwlb8) from=5.000n to=70.000n
.meas tran la_rwlb8 max v(rwlb8) from=75.000n to=86.000n
.meas tran e_rwlb8 param='(hi_rwlb8 < vdd/2)+(lb_rwlb8 > vdd/2)+(la_rwlb8 > vdd/2)'
.meas tran hi_rwlb9 max v(rwlb9) from=65.000n to=70.000n
.meas tran lb_rwlb9 max v(rwlb9) from=5.000n to=65.000n
.meas tran la_rwlb9 max v(rwlb9) from=70.000n to=86.000n
.meas tran e_rwlb9 param='(hi_rwlb9 < vdd/2)+(lb_rwlb9 > vdd/2)+(la_rwlb9 > vdd/2)'
.meas tran hi_rwlb10 max v(rwlb10) from=80.000n to=85.000n
.meas tran lb_rwlb10 max v(rwlb10) from=5.000n to=80.000n
.meas tran e_rwlb10 param='(hi_rwlb10 < vdd/2)+(lb_rwlb10 > vdd/2)'
.meas tran hi_rwlb11 max v(rwlb11) from=75.000n to=80.000n
.meas tran lb_rwlb11 max v(rwlb11) from=5.000n to=75.000n
.meas tran la_rwlb11 max v(rwlb11) from=80.000n to=86.000n
.meas tran e_rwlb11 param='(hi_rwlb11 < vdd/2)+(lb_rwlb11 > vdd/2)+(la_rwlb11 > vdd/2)'
.meas tran hi_rwlb12 max v(rwlb12) from=50.000n to=55.000n
.meas tran lb_rwlb12 max v(rwlb12) from=5.000n to=50.000n
.meas tran la_rwlb12 max v(rwlb12) from=55.000n to=86.000n
.meas tran e_rwlb12 param='(hi_rwlb12 < vdd/2)+(lb_rwlb12 > vdd/2)+(la_rwlb12 > vdd/2)'
.meas tran hi_rwlb13 max v(rwlb13) from=45.000n to=50.000n
.meas tran lb_rwlb13 max v(rwlb13) from=5.000n to=45.000n
.meas tran la_rwlb13 max v(rwlb13) from=50.000n to=86.000n
.meas tran e_rwlb13 param='(hi_rwlb13 < vdd/2)+(lb_rwlb13 > vdd/2)+(la_rwlb13 > vdd/2)'
.meas tran hi_rwlb14 max v(rwlb14) from=60.000n to=65.000n
.meas tran lb_rwlb14 max v(rwlb14) from=5.000n to=60.000n
.meas tran la_rwlb14 max v(rwlb14) from=65.000n to=86.000n
.meas tran e_rwlb14 param='(hi_rwlb14 < vdd/2)+(lb_rwlb14 > vdd/2)+(la_rwlb14 > vdd/2)'
.meas tran hi_rwlb15 max v(rwlb15) from=55.000n to=60.000n
.meas tran lb_rwlb15 max v(rwlb15) from=5.000n to=55.000n
.meas tran la_rwlb15 max v(rwlb15) from=60.000n to=86.000n
.meas tran e_rwlb15 param='(hi_rwlb15 < vdd/2)+(lb_rwlb15 > vdd/2)+(la_rwlb15 > vdd/2)'
.meas tran errors_p0 param='e_wwl0+e_wwl1+e_wwl2+e_wwl3+e_wwl4+e_wwl5+e_wwl6+e_wwl7+e_wwl8+e_wwl9+e_wwl10+e_wwl11'
.meas tran errors_p1 param='e_wwl12+e_wwl13+e_wwl14+e_wwl15+e_rwla0+e_rwla1+e_rwla2+e_rwla3+e_rwla4+e_rwla5+e_rwla6+e_rwla7'
.meas tran errors_p2 param='e_rwla8+e_rwla9+e_rwla10+e_rwla11+e_rwla12+e_rwla13+e_rwla14+e_rwla15+e_rwlb0+e_rwlb1+e_rwlb2+e_rwlb3'
.meas tran errors_p3 param='e_rwlb4+e_rwlb5+e_rwlb6+e_rwlb7+e_rwlb8+e_rwlb9+e_rwlb10+e_rwlb11+e_rwlb12+e_rwlb13+e_rwlb14+e_rwlb15'
.meas tran errors param='errors_p0+errors_p1+errors_p2+errors_p3'
.meas tran wl_min_v_p0 param='min(min(min(min(min(min(min(min(min(min(min(hi_wwl0,hi_wwl1),hi_wwl2),hi_wwl3),hi_wwl4),hi_wwl5),hi_wwl6),hi_wwl7),hi_wwl8),hi_wwl9),hi_wwl10),hi_wwl11)'
.meas tran wl_min_v_p1 param='min(min(min(min(min(min(min(min(min(min(min(hi_wwl12,hi_wwl13),hi_wwl14),hi_wwl15),hi_rwla0),hi_rwla1),hi_rwla2),hi_rwla3),hi_rwla4),hi_rwla5),hi_rwla6),hi_rwla7)'
.meas tran wl_min_v_p2 param='min(min(min(min(min(min(min(min(min(min(min(hi_rwla8,hi_rwla9),hi_rwla10),hi_rwla11),hi_rwla12),hi_rwla13),hi_rwla14),hi_rwla15),hi_rwlb0),hi_rwlb1),hi_rwlb2),hi_rwlb3)'
.meas tran wl_min_v_p3 param='min(min(min(min(min(min(min(min(min(min(min(hi_rwlb4,hi_rwlb5),hi_rwlb6),hi_rwlb7),hi_rwlb8),hi_rwlb9),hi_rwlb10),hi_rwlb11),hi_rwlb12),hi_rwlb13),hi_rwlb14),hi_rwlb15)'
.meas tran wl_min_v param='min(min(min(wl_min_v_p0,wl_min_v_p1),wl_min_v_p2),wl_min_v_p3)'
.end
