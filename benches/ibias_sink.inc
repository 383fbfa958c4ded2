* ==================================================================================================
* ibias_sink.inc
* The chip's clamp reference, a current sink on IBIAS
* ==================================================================================================

* The chip draws iclamp out of IBIAS through an NMOS mirror, not an ideal source, so the benches do
* too and the pin's compliance is tested. A plain mirror is not enough, because the kit's NMOS
* keeps a large output conductance even at L = 2 to 8 um. This is a self-biased wide-swing cascode
* mirror. Its copy is within 1% of iclamp for OUT from 0.40 to 0.80 V at every corner, and it
* leaves saturation below about 0.35 V.

* --- ibias_sink -----------------------------------------------------------------------------------
* OUT to IBIAS, REF the bench's reference supply (the chip's reference, outside the IP)
.subckt ibias_sink OUT REF VSS
IIN REF A {iclamp}
* 0.16 V at iclamp lifts the cascodes' gate, so both bottom drains sit near 0.25 V and the bottom
* pair alone sets the copy
RB A B 8k
* diode side's cascode, W/L = 10/1
XMC1 B A C VSS sg13_lv_nmos w=10u l=1u ad=2.8p as=2.8p pd=20.56u ps=20.56u
* bottom pair, W/L = 5/2 in moderate inversion. The gates are kept small, so that the mirror
* settles 10 ns after the supply ramp.
XM1 C B VSS VSS sg13_lv_nmos w=5u l=2u ad=1.4p as=1.4p pd=10.56u ps=10.56u
XM2 C2 B VSS VSS sg13_lv_nmos w=5u l=2u ad=1.4p as=1.4p pd=10.56u ps=10.56u
* output cascode, W/L = 10/1
XMC2 OUT A C2 VSS sg13_lv_nmos w=10u l=1u ad=2.8p as=2.8p pd=20.56u ps=20.56u
.ends ibias_sink
