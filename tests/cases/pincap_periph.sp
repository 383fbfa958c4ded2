* maprf pincap_periph: pin capacitance of the periphery's shared-net receivers (schematic)
* ==================================================================================================
* pincap_periph.sp
* Pin capacitance of the periphery's shared-net receivers
* ==================================================================================================

* A pin's capacitance is the charge its source delivers over the swing, the mean of the rising and
* the falling edge: Liberty's charge-over-swing definition, Miller charge included (F4). Each pin
* has a copy of its block of its own, so that the charges do not mix. Figures in fF.

.param cwl=22f cbl=14f

* --- sources --------------------------------------------------------------------------------------
* each pin 0 to vdd in 100 ps at 1 ns, back at 3 ns
VDD  vdd 0 {vdd}
VWEN wen 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
VD   d   0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
VP   p   0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
VS   s   0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
VA0  a0  0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
VA1  a1  0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
VA2  a2  0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
VA3  a3  0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
VHI  hi  0 {vdd}
VCK  ck  0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
VPEN pen 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
VWKS wks  0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
VSLS slps 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
VWKC wkc  0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
VSLC slpc 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)

* --- blocks under test ----------------------------------------------------------------------------
* Other inputs sit where the pin's edge moves the output, and outputs carry their usual loads. The
* blocks run awake on ideal rails (SLEEP low, VDDV on vdd, VSSP on 0), but the switches.
* rf_wrdrv: WEN toggles with D = 0 (WBL moves); D toggles with WEN = 1 (both bitlines move)
XW1 0 wen w1bl w1blb 0 vdd vdd 0 0 rf_wrdrv
XW2 d hi  w2bl w2blb 0 vdd vdd 0 0 rf_wrdrv
XC1 w1bl  0 cparasitic c={cbl}
XC2 w1blb 0 cparasitic c={cbl}
XC3 w2bl  0 cparasitic c={cbl}
XC4 w2blb 0 cparasitic c={cbl}
* rf_wldrv: P toggles with SEL high (the wordline moves); SEL toggles with P high
XL1 p  hi l1wl vdd vdd 0 0 rf_wldrv
XL2 hi s  l2wl vdd vdd 0 0 rf_wldrv
XC5 l1wl 0 cparasitic c={cwl}
XC6 l2wl 0 cparasitic c={cwl}
* rf_timing: CLK, driven by the macro's clock tree, toggles with all enables high (PW and both
* read pulses move)
XT ck hi hi hi hi tpw tpra tprb tsaca tsacb vdd 0 0 rf_timing
XC7  tpw   0 cparasitic c=72f
XC8  tpra  0 cparasitic c=72f
XC9  tprb  0 cparasitic c=72f
XC10 tsaca 0 cparasitic c=52f
XC11 tsacb 0 cparasitic c=52f
* rf_timing's PEN, driven by rf_sleep, toggles with CLK low and all enables high (PW stays shut,
* as DWB holds it, but WEB, REAB and REBB move)
XT2 0 hi hi hi pen t2pw t2pra t2prb t2saca t2sacb vdd 0 0 rf_timing
XC12 t2pw  0 cparasitic c=72f
XC13 t2pra 0 cparasitic c=72f
XC14 t2prb 0 cparasitic c=72f
XC15 t2saca 0 cparasitic c=52f
XC16 t2sacb 0 cparasitic c=52f
* rf_pswitch's gates, also driven by rf_sleep: WAKE (the footer) and SLEEP (the header) of the
* shared periphery's instance and of a column's, each toggling alone with its rails loaded
XPS1 0     wks  pv1 pn1 vdd 0 rf_pswitch wfoot=160u whead=200u wdec=400u wdecp=200u
XPS2 slps  vdd  pv2 pn2 vdd 0 rf_pswitch wfoot=160u whead=200u wdec=400u wdecp=200u
XPC1 0     wkc  pv3 pn3 vdd 0 rf_pswitch wfoot=16u whead=12u wdec=20u wdecp=40u
XPC2 slpc  vdd  pv4 pn4 vdd 0 rf_pswitch wfoot=16u whead=12u wdec=20u wdecp=40u
* rf_dec: each address pin toggles alone (the others low), one decoder per pin
XD0 a0 0  0  0  d0s0 d0s1 d0s2 d0s3 d0s4 d0s5 d0s6 d0s7 d0s8 d0s9 d0s10 d0s11 d0s12 d0s13 d0s14 d0s15 vdd 0 0 rf_dec
XD1 0  a1 0  0  d1s0 d1s1 d1s2 d1s3 d1s4 d1s5 d1s6 d1s7 d1s8 d1s9 d1s10 d1s11 d1s12 d1s13 d1s14 d1s15 vdd 0 0 rf_dec
XD2 0  0  a2 0  d2s0 d2s1 d2s2 d2s3 d2s4 d2s5 d2s6 d2s7 d2s8 d2s9 d2s10 d2s11 d2s12 d2s13 d2s14 d2s15 vdd 0 0 rf_dec
XD3 0  0  0  a3 d3s0 d3s1 d3s2 d3s3 d3s4 d3s5 d3s6 d3s7 d3s8 d3s9 d3s10 d3s11 d3s12 d3s13 d3s14 d3s15 vdd 0 0 rf_dec

* --- charge over swing ----------------------------------------------------------------------------
.tran 5p 4.5n
* the output must have moved, or the pin was not seen acting: these measures fail otherwise
.meas tran chk_wbl when v(w1bl)={vdd/2} fall=1
.meas tran chk_wblb when v(w2blb)={vdd/2} fall=1
.meas tran chk_wl when v(l1wl)={vdd/2} rise=1
.meas tran chk_wl2 when v(l2wl)={vdd/2} rise=1
.meas tran chk_d0 when v(d0s0)={vdd/2} fall=1
.meas tran chk_d3 when v(d3s8)={vdd/2} rise=1
.meas tran chk_pr when v(tpra)={vdd/2} rise=1
.meas tran chk_pen when v(xt2.web)={vdd/2} fall=1
.meas tran q_pen_r integ i(VPEN) from=0.9n to=2.5n
.meas tran q_pen_f integ i(VPEN) from=2.9n to=4.5n
.meas tran q_wks_r integ i(VWKS) from=0.9n to=2.5n
.meas tran q_wks_f integ i(VWKS) from=2.9n to=4.5n
.meas tran q_sls_r integ i(VSLS) from=0.9n to=2.5n
.meas tran q_sls_f integ i(VSLS) from=2.9n to=4.5n
.meas tran q_wkc_r integ i(VWKC) from=0.9n to=2.5n
.meas tran q_wkc_f integ i(VWKC) from=2.9n to=4.5n
.meas tran q_slc_r integ i(VSLC) from=0.9n to=2.5n
.meas tran q_slc_f integ i(VSLC) from=2.9n to=4.5n
.meas tran q_ck_r integ i(VCK) from=0.9n to=2.5n
.meas tran q_ck_f integ i(VCK) from=2.9n to=4.5n
.meas tran q_wen_r integ i(VWEN) from=0.9n to=2.5n
.meas tran q_wen_f integ i(VWEN) from=2.9n to=4.5n
.meas tran q_d_r integ i(VD) from=0.9n to=2.5n
.meas tran q_d_f integ i(VD) from=2.9n to=4.5n
.meas tran q_p_r integ i(VP) from=0.9n to=2.5n
.meas tran q_p_f integ i(VP) from=2.9n to=4.5n
.meas tran q_s_r integ i(VS) from=0.9n to=2.5n
.meas tran q_s_f integ i(VS) from=2.9n to=4.5n
.meas tran q_a0_r integ i(VA0) from=0.9n to=2.5n
.meas tran q_a0_f integ i(VA0) from=2.9n to=4.5n
.meas tran q_a1_r integ i(VA1) from=0.9n to=2.5n
.meas tran q_a1_f integ i(VA1) from=2.9n to=4.5n
.meas tran q_a2_r integ i(VA2) from=0.9n to=2.5n
.meas tran q_a2_f integ i(VA2) from=2.9n to=4.5n
.meas tran q_a3_r integ i(VA3) from=0.9n to=2.5n
.meas tran q_a3_f integ i(VA3) from=2.9n to=4.5n
* a source delivering charge into a pin shows negative current in ngspice
.meas tran cpin_clk_ff param='(q_ck_f-q_ck_r)/(2*vdd)*1e15'
.meas tran cpin_wen_ff param='(q_wen_f-q_wen_r)/(2*vdd)*1e15'
.meas tran cpin_d_ff param='(q_d_f-q_d_r)/(2*vdd)*1e15'
.meas tran cpin_p_ff param='(q_p_f-q_p_r)/(2*vdd)*1e15'
.meas tran cpin_sel_ff param='(q_s_f-q_s_r)/(2*vdd)*1e15'
.meas tran cpin_a0_ff param='(q_a0_f-q_a0_r)/(2*vdd)*1e15'
.meas tran cpin_a1_ff param='(q_a1_f-q_a1_r)/(2*vdd)*1e15'
.meas tran cpin_a2_ff param='(q_a2_f-q_a2_r)/(2*vdd)*1e15'
.meas tran cpin_pen_ff param='(q_pen_f-q_pen_r)/(2*vdd)*1e15'
.meas tran cpin_wake_shared_ff param='(q_wks_f-q_wks_r)/(2*vdd)*1e15'
.meas tran cpin_sleep_shared_ff param='(q_sls_f-q_sls_r)/(2*vdd)*1e15'
.meas tran cpin_wake_column_ff param='(q_wkc_f-q_wkc_r)/(2*vdd)*1e15'
.meas tran cpin_sleep_column_ff param='(q_slc_f-q_slc_r)/(2*vdd)*1e15'
.meas tran cpin_a3_ff param='(q_a3_f-q_a3_r)/(2*vdd)*1e15'
.end
