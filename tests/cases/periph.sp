* maprf periph: stage delays of the periphery at one corner (schematic, estimated loads)
* ==================================================================================================
* periph.sp
* Stage delays of the periphery
* ==================================================================================================

* Loads: cwl a wordline (16 cells' pass gates, ~65 um of wire), csac a SAC line as maprf_slice
* loads it (15 more SAC pins of 9.2 fF and 64 um of wire, plus its own rf_sense), cbl a write
* bitline, cwen the WEN pins of the 15 other write drivers, csel a select line's SEL pin, cpl a
* pulse line's 14 other P pins and its 8 fF of wire. Pin capacitances are from
* tests/cases/pincap_periph.sp at tt.
.param cwl=22f csac=160f cbl=14f cwen={15*1.51f} csel=3.9f cpl={14*4.0f+8f}

* The shared periphery runs wholly on VDDV through the real header (rf_phead, awake), as in the
* macro: registers, clock leaf, rf_timing, decoders and wordline drivers, their VSSP pins on 0. The
* write driver's footer side is on 0 here. The bench's own drivers, the write driver's stand-in cell
* and the loads stay on vdd and 0.
.param tpen=0.5n

* --- clock and reset ------------------------------------------------------------------------------
* clk is the macro's CLK pin, the reference of every time below: 200 MHz, 50 ps edges, through a
* buf_8. The registers have a buf_4 of their own, as in the macro.
* A DC supply, so that the operating point starts VDDV and its decoupling charged (the header
* would take several ns from a ramp); reset holds the registers until 2 ns.
VDD vdd 0 {vdd}
VCK cks 0 pulse(0 {vdd} 5n 50p 50p 2.45n 5n)
XCKB clk  cks vdd 0 sg13g2_buf_8
XRCK rclk clk vddv 0 sg13g2_buf_4
VRS rsts 0 pwl(0 0 2n 0 2.05n {vdd})
XRSB rstn rsts vdd 0 sg13g2_buf_2

* --- switch and pulse gate -----------------------------------------------------------------------
* SLEEP low; PEN from a buf_2 as from the sequencer, falling tpen after the 25 ns edge
XSW 0 vddv vdd 0 rf_phead
VPE pens 0 pwl(0 0 0.5n {vdd} {25n+tpen-60p} {vdd} {25n+tpen-10p} 0)
XBPE pen pens vdd 0 sg13g2_buf_2

* --- registers ------------------------------------------------------------------------------------
* Sixteen kit sg13g2_dfrbp_1, their D inputs from PWL sources through buf_2, changing at the
* falling edges. Values captured at the rising edges of 5, 10, 15 and 20 ns:
*   c1  WE=1 WA=15 D=0  REA=1 RAA=15  REB=1 RAB=15   writes 0 into the stand-in cell
*   c2  WE=1 WA=0  D=0  REA=1 RAA=0   REB=1 RAB=0
*   c3  WE=1 WA=15 D=1  REA=1 RAA=15  REB=1 RAB=15   every address bit toggles; row 15 is
*                                                     written and read in the same cycle
*   c4  all enables 0                                no pulse may open
*   c5  WE=1 REA=1 REB=1, PEN falling tpen after the edge: no pulse may open
Vwe wes 0 pwl(0 0 2.5n {0*vdd} 2.55n {1*vdd} 7.5n {1*vdd} 7.55n {1*vdd} 12.5n {1*vdd} 12.55n {1*vdd} 17.5n {1*vdd} 17.55n {0*vdd} 22.5n {0*vdd} 22.55n {1*vdd})
XBwe wed wes vdd 0 sg13g2_buf_2
XFwe weq weqn rclk wed rstn vddv 0 sg13g2_dfrbp_1
Vd ds 0 pwl(0 0 2.5n {0*vdd} 2.55n {0*vdd} 7.5n {0*vdd} 7.55n {0*vdd} 12.5n {0*vdd} 12.55n {1*vdd} 17.5n {1*vdd} 17.55n {0*vdd})
XBd dd ds vdd 0 sg13g2_buf_2
XFd dq dqn rclk dd rstn vddv 0 sg13g2_dfrbp_1
Vrea reas 0 pwl(0 0 2.5n {0*vdd} 2.55n {1*vdd} 7.5n {1*vdd} 7.55n {1*vdd} 12.5n {1*vdd} 12.55n {1*vdd} 17.5n {1*vdd} 17.55n {0*vdd} 22.5n {0*vdd} 22.55n {1*vdd})
XBrea read reas vdd 0 sg13g2_buf_2
XFrea reaq reaqn rclk read rstn vddv 0 sg13g2_dfrbp_1
Vreb rebs 0 pwl(0 0 2.5n {0*vdd} 2.55n {1*vdd} 7.5n {1*vdd} 7.55n {1*vdd} 12.5n {1*vdd} 12.55n {1*vdd} 17.5n {1*vdd} 17.55n {0*vdd} 22.5n {0*vdd} 22.55n {1*vdd})
XBreb rebd rebs vdd 0 sg13g2_buf_2
XFreb rebq rebqn rclk rebd rstn vddv 0 sg13g2_dfrbp_1
Vwa0 wa0s 0 pwl(0 0 2.5n {0*vdd} 2.55n {1*vdd} 7.5n {1*vdd} 7.55n {0*vdd} 12.5n {0*vdd} 12.55n {1*vdd} 17.5n {1*vdd} 17.55n {0*vdd})
XBwa0 wa0d wa0s vdd 0 sg13g2_buf_2
XFwa0 wa0q wa0qn rclk wa0d rstn vddv 0 sg13g2_dfrbp_1
Vwa1 wa1s 0 pwl(0 0 2.5n {0*vdd} 2.55n {1*vdd} 7.5n {1*vdd} 7.55n {0*vdd} 12.5n {0*vdd} 12.55n {1*vdd} 17.5n {1*vdd} 17.55n {0*vdd})
XBwa1 wa1d wa1s vdd 0 sg13g2_buf_2
XFwa1 wa1q wa1qn rclk wa1d rstn vddv 0 sg13g2_dfrbp_1
Vwa2 wa2s 0 pwl(0 0 2.5n {0*vdd} 2.55n {1*vdd} 7.5n {1*vdd} 7.55n {0*vdd} 12.5n {0*vdd} 12.55n {1*vdd} 17.5n {1*vdd} 17.55n {0*vdd})
XBwa2 wa2d wa2s vdd 0 sg13g2_buf_2
XFwa2 wa2q wa2qn rclk wa2d rstn vddv 0 sg13g2_dfrbp_1
Vwa3 wa3s 0 pwl(0 0 2.5n {0*vdd} 2.55n {1*vdd} 7.5n {1*vdd} 7.55n {0*vdd} 12.5n {0*vdd} 12.55n {1*vdd} 17.5n {1*vdd} 17.55n {0*vdd})
XBwa3 wa3d wa3s vdd 0 sg13g2_buf_2
XFwa3 wa3q wa3qn rclk wa3d rstn vddv 0 sg13g2_dfrbp_1
Vraa0 raa0s 0 pwl(0 0 2.5n {0*vdd} 2.55n {1*vdd} 7.5n {1*vdd} 7.55n {0*vdd} 12.5n {0*vdd} 12.55n {1*vdd} 17.5n {1*vdd} 17.55n {0*vdd})
XBraa0 raa0d raa0s vdd 0 sg13g2_buf_2
XFraa0 raa0q raa0qn rclk raa0d rstn vddv 0 sg13g2_dfrbp_1
Vraa1 raa1s 0 pwl(0 0 2.5n {0*vdd} 2.55n {1*vdd} 7.5n {1*vdd} 7.55n {0*vdd} 12.5n {0*vdd} 12.55n {1*vdd} 17.5n {1*vdd} 17.55n {0*vdd})
XBraa1 raa1d raa1s vdd 0 sg13g2_buf_2
XFraa1 raa1q raa1qn rclk raa1d rstn vddv 0 sg13g2_dfrbp_1
Vraa2 raa2s 0 pwl(0 0 2.5n {0*vdd} 2.55n {1*vdd} 7.5n {1*vdd} 7.55n {0*vdd} 12.5n {0*vdd} 12.55n {1*vdd} 17.5n {1*vdd} 17.55n {0*vdd})
XBraa2 raa2d raa2s vdd 0 sg13g2_buf_2
XFraa2 raa2q raa2qn rclk raa2d rstn vddv 0 sg13g2_dfrbp_1
Vraa3 raa3s 0 pwl(0 0 2.5n {0*vdd} 2.55n {1*vdd} 7.5n {1*vdd} 7.55n {0*vdd} 12.5n {0*vdd} 12.55n {1*vdd} 17.5n {1*vdd} 17.55n {0*vdd})
XBraa3 raa3d raa3s vdd 0 sg13g2_buf_2
XFraa3 raa3q raa3qn rclk raa3d rstn vddv 0 sg13g2_dfrbp_1
Vrab0 rab0s 0 pwl(0 0 2.5n {0*vdd} 2.55n {1*vdd} 7.5n {1*vdd} 7.55n {0*vdd} 12.5n {0*vdd} 12.55n {1*vdd} 17.5n {1*vdd} 17.55n {0*vdd})
XBrab0 rab0d rab0s vdd 0 sg13g2_buf_2
XFrab0 rab0q rab0qn rclk rab0d rstn vddv 0 sg13g2_dfrbp_1
Vrab1 rab1s 0 pwl(0 0 2.5n {0*vdd} 2.55n {1*vdd} 7.5n {1*vdd} 7.55n {0*vdd} 12.5n {0*vdd} 12.55n {1*vdd} 17.5n {1*vdd} 17.55n {0*vdd})
XBrab1 rab1d rab1s vdd 0 sg13g2_buf_2
XFrab1 rab1q rab1qn rclk rab1d rstn vddv 0 sg13g2_dfrbp_1
Vrab2 rab2s 0 pwl(0 0 2.5n {0*vdd} 2.55n {1*vdd} 7.5n {1*vdd} 7.55n {0*vdd} 12.5n {0*vdd} 12.55n {1*vdd} 17.5n {1*vdd} 17.55n {0*vdd})
XBrab2 rab2d rab2s vdd 0 sg13g2_buf_2
XFrab2 rab2q rab2qn rclk rab2d rstn vddv 0 sg13g2_dfrbp_1
Vrab3 rab3s 0 pwl(0 0 2.5n {0*vdd} 2.55n {1*vdd} 7.5n {1*vdd} 7.55n {0*vdd} 12.5n {0*vdd} 12.55n {1*vdd} 17.5n {1*vdd} 17.55n {0*vdd})
XBrab3 rab3d rab3s vdd 0 sg13g2_buf_2
XFrab3 rab3q rab3qn rclk rab3d rstn vddv 0 sg13g2_dfrbp_1

* --- blocks under test ----------------------------------------------------------------------------
* Rows 0 and 15 of each port have their rf_wldrv; the other 14 rows are loads, csel on each
* select line and cpl on each pulse line.
XT clk weq reaq rebq pen pw pra prb saca sacb vddv 0 0 rf_timing
XDw wa0q  wa1q  wa2q  wa3q  ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 ws10 ws11 ws12 ws13 ws14 ws15 vddv 0 0 rf_dec
XDa raa0q raa1q raa2q raa3q as0 as1 as2 as3 as4 as5 as6 as7 as8 as9 as10 as11 as12 as13 as14 as15 vddv 0 0 rf_dec
XDb rab0q rab1q rab2q rab3q bs0 bs1 bs2 bs3 bs4 bs5 bs6 bs7 bs8 bs9 bs10 bs11 bs12 bs13 bs14 bs15 vddv 0 0 rf_dec
* write port
XLw0 pw ws0 wwl0 vddv vddv 0 0 rf_wldrv
XCLw0  wwl0 0 cparasitic c={cwl}
XCSw1  ws1  0 cparasitic c={csel}
XCSw2  ws2  0 cparasitic c={csel}
XCSw3  ws3  0 cparasitic c={csel}
XCSw4  ws4  0 cparasitic c={csel}
XCSw5  ws5  0 cparasitic c={csel}
XCSw6  ws6  0 cparasitic c={csel}
XCSw7  ws7  0 cparasitic c={csel}
XCSw8  ws8  0 cparasitic c={csel}
XCSw9  ws9  0 cparasitic c={csel}
XCSw10 ws10 0 cparasitic c={csel}
XCSw11 ws11 0 cparasitic c={csel}
XCSw12 ws12 0 cparasitic c={csel}
XCSw13 ws13 0 cparasitic c={csel}
XCSw14 ws14 0 cparasitic c={csel}
XLw15 pw ws15 wwl15 vddv vddv 0 0 rf_wldrv
XCLw15 wwl15 0 cparasitic c={cwl}
XCPw   pw    0 cparasitic c={cpl}
* port A
XLa0 pra as0 awl0 vddv vddv 0 0 rf_wldrv
XCLa0  awl0 0 cparasitic c={cwl}
XCSa1  as1  0 cparasitic c={csel}
XCSa2  as2  0 cparasitic c={csel}
XCSa3  as3  0 cparasitic c={csel}
XCSa4  as4  0 cparasitic c={csel}
XCSa5  as5  0 cparasitic c={csel}
XCSa6  as6  0 cparasitic c={csel}
XCSa7  as7  0 cparasitic c={csel}
XCSa8  as8  0 cparasitic c={csel}
XCSa9  as9  0 cparasitic c={csel}
XCSa10 as10 0 cparasitic c={csel}
XCSa11 as11 0 cparasitic c={csel}
XCSa12 as12 0 cparasitic c={csel}
XCSa13 as13 0 cparasitic c={csel}
XCSa14 as14 0 cparasitic c={csel}
XLa15 pra as15 awl15 vddv vddv 0 0 rf_wldrv
XCLa15 awl15 0 cparasitic c={cwl}
XCPa   pra   0 cparasitic c={cpl}
* port B
XLb0 prb bs0 bwl0 vddv vddv 0 0 rf_wldrv
XCLb0  bwl0 0 cparasitic c={cwl}
XCSb1  bs1  0 cparasitic c={csel}
XCSb2  bs2  0 cparasitic c={csel}
XCSb3  bs3  0 cparasitic c={csel}
XCSb4  bs4  0 cparasitic c={csel}
XCSb5  bs5  0 cparasitic c={csel}
XCSb6  bs6  0 cparasitic c={csel}
XCSb7  bs7  0 cparasitic c={csel}
XCSb8  bs8  0 cparasitic c={csel}
XCSb9  bs9  0 cparasitic c={csel}
XCSb10 bs10 0 cparasitic c={csel}
XCSb11 bs11 0 cparasitic c={csel}
XCSb12 bs12 0 cparasitic c={csel}
XCSb13 bs13 0 cparasitic c={csel}
XCSb14 bs14 0 cparasitic c={csel}
XLb15 prb bs15 bwl15 vddv vddv 0 0 rf_wldrv
XCLb15 bwl15 0 cparasitic c={cwl}
XCPb   prb   0 cparasitic c={cpl}
* SAC lines, write driver and its loads
XCSA   saca  0 cparasitic c={csac}
XCSB   sacb  0 cparasitic c={csac}
XWD dq weq wbl wblb 0 vdd vddv 0 0 rf_wrdrv
XCWEN weq  0 cparasitic c={cwen}
XCBL  wbl  0 cparasitic c={cbl}
XCBLB wblb 0 cparasitic c={cbl}

* --- stand-in cell --------------------------------------------------------------------------------
* In place of rf_cell, bench only, on row 15's write wordline and the write bitlines, so that the
* deck sees a write flip a cell: pull-up 0.15 um, pull-down 0.6 um, write pass devices 0.3 um.
XSN1 q    qb    0   0   sg13_lv_nmos w=0.6u  l=0.13u ad=0.168p as=0.168p pd=1.76u ps=1.76u
XSP1 q    qb    vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u
XSN2 qb   q     0   0   sg13_lv_nmos w=0.6u  l=0.13u ad=0.168p as=0.168p pd=1.76u ps=1.76u
XSP2 qb   q     vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u
XSW1 wbl  wwl15 q   0   sg13_lv_nmos w=0.3u  l=0.13u ad=0.084p as=0.084p pd=1.16u ps=1.16u
XSW2 wblb wwl15 qb  0   sg13_lv_nmos w=0.3u  l=0.13u ad=0.084p as=0.084p pd=1.16u ps=1.16u

.save v(clk) v(weq) v(dq) v(wa0q) v(wa3q) v(raa3q) v(rab0q) v(ws0) v(ws15) v(as0) v(as15)
+ v(bs0) v(bs15) v(pw) v(pra) v(prb) v(saca) v(sacb) v(wwl15) v(awl15) v(bwl15) v(wbl) v(wblb)
+ v(q) v(qb) v(pen) v(vddv)

.tran 10p 30n

* --- measures -------------------------------------------------------------------------------------
* Figures from cycle c3 (rising edge at 15 ns, falling at 17.5 ns, next rising at 20 ns) in ps
* from the CLK pin's edge at VDD/2 unless said. Each rests on a crossing that fails the run when
* the circuit did not act.
* edges of c3 at the CLK pin
.meas tran tck_r when v(clk)={vdd/2} rise=3
.meas tran tck_f when v(clk)={vdd/2} fall=3
.meas tran tck_n when v(clk)={vdd/2} rise=4
* registers: the slowest output, address bits and D rising in c3, WE in c1
.meas tran tq_wa0 when v(wa0q)={vdd/2} rise=1 td=14n
.meas tran tq_wa3 when v(wa3q)={vdd/2} rise=1 td=14n
.meas tran tq_raa3 when v(raa3q)={vdd/2} rise=1 td=14n
.meas tran tq_d when v(dq)={vdd/2} rise=1 td=14n
.meas tran tck1 when v(clk)={vdd/2} rise=1
.meas tran tq_we when v(weq)={vdd/2} rise=1
.meas tran clk_to_q_ps param='max(max(tq_wa0-tck_r, tq_wa3-tck_r), max(max(tq_raa3-tck_r, tq_d-tck_r), tq_we-tck1))*1e12'
* selects: the new row (15) rising, the old (0) falling, slowest of the three ports
.meas tran tws15 when v(ws15)={vdd/2} rise=1 td=14n
.meas tran tws0 when v(ws0)={vdd/2} fall=1 td=14n
.meas tran tas15 when v(as15)={vdd/2} rise=1 td=14n
.meas tran tas0 when v(as0)={vdd/2} fall=1 td=14n
.meas tran tbs15 when v(bs15)={vdd/2} rise=1 td=14n
.meas tran tbs0 when v(bs0)={vdd/2} fall=1 td=14n
.meas tran wsel_ps param='(max(tws15, tws0)-tck_r)*1e12'
.meas tran sel_settle_ps param='(max(max(max(tws15, tws0), max(tas15, tas0)), max(tbs15, tbs0))-tck_r)*1e12'
* write pulse and wordline
*   wsel_margin_ps  PW at 50% less the slowest write select (F11: >= 150)
*   wwl_fall_ps     row 15's WWL at 50% after the falling edge (<= 400)
.meas tran tpw_r when v(pw)={vdd/2} rise=1 td=14n
.meas tran tpra_r when v(pra)={vdd/2} rise=1 td=17n
.meas tran pra_rise_ps param='(tpra_r-tck_f)*1e12'
.meas tran tpw_f when v(pw)={vdd/2} fall=1 td=14n
.meas tran pw_open_ps param='(tpw_r-tck_r)*1e12'
.meas tran wsel_margin_ps param='(tpw_r-max(tws15, tws0))*1e12'
.meas tran twwl_r when v(wwl15)={vdd/2} rise=1 td=14n
.meas tran twwl_f when v(wwl15)={vdd/2} fall=1 td=14n
.meas tran wwl_fall_ps param='(twwl_f-tck_f)*1e12'
.meas tran pw_fall_ps param='(tpw_f-tck_f)*1e12'
* read wordlines, SAC, pulse widths and end
*   rwl_far_ps      later of RWLA15 and RWLB15 at 50% after the falling edge (<= 750)
*   wwl_rwl_gap_ps  row 15's RWL rising less its WWL falling, same cycle (> 0)
*   sac_lag_ps      SACA at 50% less RWLA15 at 50%, sac_lag_b_ps port B's (100 to 250)
*   read_pulse_ps   read wordline width at 50%, sac_pulse_ps SAC's
*   end_margin_ps   next rising edge less the last of RWL and SAC falling (> 0)
.meas tran trwa_r when v(awl15)={vdd/2} rise=1 td=17n
.meas tran trwa_f when v(awl15)={vdd/2} fall=1 td=17n
.meas tran trwb_r when v(bwl15)={vdd/2} rise=1 td=17n
.meas tran trwb_f when v(bwl15)={vdd/2} fall=1 td=17n
.meas tran tsa_r when v(saca)={vdd/2} rise=1 td=17n
.meas tran tsa_f when v(saca)={vdd/2} fall=1 td=17n
.meas tran tsb_r when v(sacb)={vdd/2} rise=1 td=17n
.meas tran tsb_f when v(sacb)={vdd/2} fall=1 td=17n
.meas tran rwl_far_ps param='(max(trwa_r, trwb_r)-tck_f)*1e12'
.meas tran wwl_rwl_gap_ps param='(min(trwa_r, trwb_r)-twwl_f)*1e12'
.meas tran sac_lag_ps param='(tsa_r-trwa_r)*1e12'
.meas tran sac_lag_b_ps param='(tsb_r-trwb_r)*1e12'
.meas tran read_pulse_ps param='(min(trwa_f-trwa_r, trwb_f-trwb_r))*1e12'
.meas tran sac_pulse_ps param='(min(tsa_f-tsa_r, tsb_f-tsb_r))*1e12'
.meas tran end_margin_ps param='(tck_n-max(max(tsa_f, tsb_f), max(trwa_f, trwb_f)))*1e12'
* write driver: WBLB falls as D rises in c3, WBL as WEN rises with D = 0 in c1
*   wbl_fall_ps     write bitline falling after the edge
*   wbl_margin_ps   PW opening less that bitline's fall
*   wr_flip_ps      the stand-in cell's node q rising through VDD/2 in c3, after WWL
*   wblb_low_mv     the low bitline's peak while the cell fights it
.meas tran twblb_f when v(wblb)={vdd/2} fall=1 td=14n
.meas tran twbl_f when v(wbl)={vdd/2} fall=1
.meas tran wbl_fall_ps param='max(twblb_f-tck_r, twbl_f-tck1)*1e12'
.meas tran wbl_margin_ps param='(tpw_r-twblb_f)*1e12'
.meas tran tq_flip when v(q)={vdd/2} rise=1 td=14n
.meas tran wr_flip_ps param='(tq_flip-twwl_r)*1e12'
.meas tran wblb_max max v(wblb) from=16.2n to=17.5n
.meas tran wblb_low_mv param='wblb_max*1e3'
* c4, no enable: largest excursion of PW, PRA and SACA (mV), no pulse
.meas tran pw_idle max v(pw) from=20.8n to=24.9n
.meas tran pra_idle max v(pra) from=20.8n to=24.9n
.meas tran saca_idle max v(saca) from=20.8n to=24.9n
.meas tran idle_pulse_mv param='max(max(pw_idle, pra_idle), saca_idle)*1e3'
* c5, PEN falling tpen after the edge with every enable captured high: largest excursion of PW,
* PRA, PRB and SACA (mV), no pulse; pen_fall_ps is PEN at VDD/2 after the CLK pin's edge
.meas tran tck5 when v(clk)={vdd/2} rise=5
.meas tran tpen_f when v(pen)={vdd/2} fall=1
.meas tran pen_fall_ps param='(tpen_f-tck5)*1e12'
.meas tran pw_pen max v(pw) from=25n to=29.9n
.meas tran pra_pen max v(pra) from=25n to=29.9n
.meas tran prb_pen max v(prb) from=25n to=29.9n
.meas tran saca_pen max v(saca) from=25n to=29.9n
.meas tran pen_block_mv param='max(max(pw_pen, pra_pen), max(prb_pen, saca_pen))*1e3'
* WEB's lowest level in c5 (mV): it stays high where PEN falls before WE_Q rises, and a dip (ff_hot)
* is harmless while DWB still holds PW shut
.meas tran web_min min v(xt.web) from=25n to=29.9n
.meas tran web_low_mv param='web_min*1e3'
* the header's drop: VDDV below vdd, averaged over c3, and its worst
.meas tran vddv_avg avg v(vddv) from=15n to=20n
.meas tran vddv_min min v(vddv) from=15n to=20n
.meas tran vdd_c3 avg v(vdd) from=15n to=20n
.meas tran vddv_drop_mv param='(vdd_c3-vddv_avg)*1e3'
.meas tran vddv_droop_mv param='(vdd_c3-vddv_min)*1e3'
.end
