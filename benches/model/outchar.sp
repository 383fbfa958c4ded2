* maprf model parameters, read output: decision to RD on both ports and in both directions
* ==================================================================================================
* outchar.sp
* Decision to RD of the extracted column
* ==================================================================================================

* --- timing ---------------------------------------------------------------------------------------
* A block run of benches/model/run.py, which adds the corner and the cells. t0 first cycle, tc
* cycle, trd read driver input after the falling edge, tpw read pulse, te PWL edges, lag SAC's
* driver input after the wordline's. SAC then follows the wordline by 165 ps at tt, as in the
* macro. The decision-to-RD times moved by under 0.1 ps with SAC 250 ps after the wordline.
.param t0=45n tc=5n trd=0.35n tpw=1.5n te=50p lag=0.07n

.include $ROOT/benches/ibias_sink.inc
.include $ROOT/benches/colrows.inc

VDD vdd 0 PWL(0 0 0.3n {vdd})
* the bias reference's own supply, outside the IP
VREF vref 0 PWL(0 0 0.3n {vdd})

* --- column ---------------------------------------------------------------------------------------
* Awake behind the column's own switch pair, as in maprf_slice: the RD drivers on VDDV, the
* amplifiers' and latches' NMOS on VSSP, port B's sense path and the write driver on the same rails
XPSC 0 vdd vddv vssp vdd 0 rf_pswitch
* rf_colcore: WWL0..15 RWLA0..15 RWLB0..15 WBL WBLB RBLB RBLBB SACA VBP RDA SLEEP WAKE VDD VDDV
* VSSP VSS
XCORE wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14
+ rwla15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13
+ rwlb14 rwlb15 wbl wblb rblb rblbb saca vbp rda 0 vdd vdd vddv vssp 0 rf_colcore
XSB rblb rblbb sacb vbp rdb 0 vdd vddv vssp 0 rf_sense
XWD d wen wbl wblb 0 vdd vddv vssp 0 rf_wrdrv
XBIAS ibias vbp 0 vdd vdd 0 rf_bias
XSINK ibias vref 0 ibias_sink
XCVBP vbp 0 cparasitic c={cvbp}
* RD loads: a flip-flop's D pin (clock low, as in the read phase) and 10 fF of wire each
XFA qa qan 0 rda vdd vdd 0 sg13g2_dfrbp_1
XFB qb qbn 0 rdb vdd vdd 0 sg13g2_dfrbp_1
XCRA rda 0 cparasitic c=10f
XCRB rdb 0 cparasitic c=10f

* --- other 15 rows --------------------------------------------------------------------------------
XROWS wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 rwla0 rwla1
+ rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwlb0 rwlb1
+ rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 vdd 0 colrows

* --- row 15, write data and SAC -------------------------------------------------------------------
* PWL sources with 50 ps edges through kit buffers. Row 15 is written with 0, 1, 0 in cycles 0 to
* 2 and read by both ports in the same cycles, so that cycles 1 and 2 turn RD over each way.
VWEN wen_in 0 PWL(0 0 {t0+0.3n} 0 {t0+0.3n+te} {vdd})
XBWEN wen wen_in vdd 0 sg13g2_buf_2
XCWEN wen 0 cparasitic c={cwen}
VD d_in 0 PWL(0 0 {t0+tc+0.3n} 0 {t0+tc+0.3n+te} {vdd} {t0+2*tc+0.3n} {vdd} {t0+2*tc+0.3n+te} 0)
XBD d d_in vdd 0 sg13g2_buf_2
VWW ww_in 0 PWL(0 0
+ {t0+1.3n} 0 {t0+1.3n+te} {vdd} {t0+2.5n} {vdd} {t0+2.5n+te} 0
+ {t0+tc+1.3n} 0 {t0+tc+1.3n+te} {vdd} {t0+tc+2.5n} {vdd} {t0+tc+2.5n+te} 0
+ {t0+2*tc+1.3n} 0 {t0+2*tc+1.3n+te} {vdd} {t0+2*tc+2.5n} {vdd} {t0+2*tc+2.5n+te} 0)
XBWW wwl15 ww_in vdd 0 sg13g2_buf_2
XCWW wwl15 0 cparasitic c={cwlw}
* read pulses, trd after each falling edge for tpw, on both ports
.param r0='t0+2.5n+trd' r1='t0+tc+2.5n+trd' r2='t0+2*tc+2.5n+trd'
VRW rw_in 0 PWL(0 0 {r0} 0 {r0+te} {vdd} {r0+tpw} {vdd} {r0+tpw+te} 0
+ {r1} 0 {r1+te} {vdd} {r1+tpw} {vdd} {r1+tpw+te} 0  {r2} 0 {r2+te} {vdd} {r2+tpw} {vdd} {r2+tpw+te} 0)
XBRA rwla15 rw_in vdd 0 sg13g2_buf_2
XCRWA rwla15 0 cparasitic c={cwlr}
XBRB rwlb15 rw_in vdd 0 sg13g2_buf_2
XCRWB rwlb15 0 cparasitic c={cwlr}
* SAC: a buf_4 a port, lag after the wordline drivers' input, falling with the pulse
VSC sc_in 0 PWL(0 0 {r0+lag} 0 {r0+lag+te} {vdd} {r0+tpw} {vdd} {r0+tpw+te} 0
+ {r1+lag} 0 {r1+lag+te} {vdd} {r1+tpw} {vdd} {r1+tpw+te} 0
+ {r2+lag} 0 {r2+lag+te} {vdd} {r2+tpw} {vdd} {r2+tpw+te} 0)
XBSA saca sc_in vdd 0 sg13g2_buf_4
XCSA saca 0 cparasitic c={csac}
XBSB sacb sc_in vdd 0 sg13g2_buf_4
XCSB sacb 0 cparasitic c={csac}

* --- measuring nodes ------------------------------------------------------------------------------
* |SO - SOB| of each port, on B sources that load nothing
Basda asda 0 V=abs(v(xcore.xsa_so)-v(xcore.xsa_sob))
Basdb asdb 0 V=abs(v(xsb.so)-v(xsb.sob))

.tran 2p {t0+3*tc} 0 10p
.save v(asda) v(asdb) v(rda) v(rdb) v(rwla15) v(rwlb15) v(saca) v(sacb) v(vddv) v(vssp)

* --- measures -------------------------------------------------------------------------------------
* Cycle 1 reads 1 and cycle 2 reads 0, each after the opposite value. In each, from the falling
* edge: the split |SO - SOB| = VDD/2 (dec), RD's crossing of VDD/2 (rd), SAC's lag after the
* wordline (lag), and RD's level at the cycle's end (lv), which must turn over.
.meas tran lva0 find v(rda) at={t0+tc}
.meas tran lvb0 find v(rdb) at={t0+tc}
.meas tran deca1 when v(asda)={vdd/2} rise=1 td={t0+tc+2.5n}
.meas tran rda1 when v(rda)={vdd/2} cross=1 td={t0+tc+2.5n}
.meas tran lva1 find v(rda) at={t0+2*tc}
.meas tran decb1 when v(asdb)={vdd/2} rise=1 td={t0+tc+2.5n}
.meas tran rdb1 when v(rdb)={vdd/2} cross=1 td={t0+tc+2.5n}
.meas tran lvb1 find v(rdb) at={t0+2*tc}
.meas tran deca2 when v(asda)={vdd/2} rise=1 td={t0+2*tc+2.5n}
.meas tran rda2 when v(rda)={vdd/2} cross=1 td={t0+2*tc+2.5n}
.meas tran lva2 find v(rda) at={t0+3*tc-0.01n}
.meas tran decb2 when v(asdb)={vdd/2} rise=1 td={t0+2*tc+2.5n}
.meas tran rdb2 when v(rdb)={vdd/2} cross=1 td={t0+2*tc+2.5n}
.meas tran lvb2 find v(rdb) at={t0+3*tc-0.01n}
.meas tran wla1 when v(rwla15)={vdd/2} rise=1 td={t0+tc+2.5n}
.meas tran sca1 when v(saca)={vdd/2} rise=1 td={t0+tc+2.5n}
.meas tran wlb1 when v(rwlb15)={vdd/2} rise=1 td={t0+tc+2.5n}
.meas tran scb1 when v(sacb)={vdd/2} rise=1 td={t0+tc+2.5n}

* --- figures --------------------------------------------------------------------------------------
* decision to RD at VDD/2, ps, each port and direction; SAC's lag, ps; VDDV's lowest and VSSP's
* highest over the two scored reads, mV
.meas tran out_a_rise_ps param='(rda1-deca1)*1e12'
.meas tran out_a_fall_ps param='(rda2-deca2)*1e12'
.meas tran out_b_rise_ps param='(rdb1-decb1)*1e12'
.meas tran out_b_fall_ps param='(rdb2-decb2)*1e12'
.meas tran lag_a_ps param='(sca1-wla1)*1e12'
.meas tran lag_b_ps param='(scb1-wlb1)*1e12'
.meas tran vddv_min min v(vddv) from={t0+tc+2.5n} to={t0+3*tc}
.meas tran vssp_max max v(vssp) from={t0+tc+2.5n} to={t0+3*tc}
.meas tran vddv_droop_mv param='(vdd-vddv_min)*1e3'
.meas tran vssp_bounce_mv param='vssp_max*1e3'
.end
