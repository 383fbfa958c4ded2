* maprf bench part: the chip's clamp reference as a current sink on pin IBIAS (design review R1).
*
* ibias_sink OUT REF VSS
* The chip's reference draws iclamp out of IBIAS through an NMOS mirror, not an ideal source: the
* bench does the same, so the pin's compliance is tested. The mirror's diode is fed with {iclamp}
* from the bench's own reference supply REF (the ideal source stands for the chip's bandgap-and-
* resistor reference, outside the IP); the output transistor sinks the copy from OUT = IBIAS.
* A plain mirror is not enough: the kit's sg13_lv NMOS keeps a large output conductance even at
* L = 2 to 8 um (weak-inversion DIBL), so a plain W/L = 20, L = 2 um copy ranged from 0.94 (ss_cold,
* OUT at 0.20 V) to 1.16 (ff_hot, OUT at 0.44 V) of iclamp. This one is a self-biased wide-swing
* cascode mirror: the resistor RB (iclamp x 8 kOhm = 0.16 V) sets the cascodes' gate above the
* bottom pair's, so both bottom drains sit at one voltage (~0.25 V) and the copy is set by the
* bottom pair alone. Copy within 1% of iclamp for OUT from 0.40 V to 0.80 V at every corner; it
* leaves saturation below about 0.35 V (2.5 to 3% low at 0.30 V at ff_hot and fs_hot, at 0.25 V at tt).
* Sizes: bottom pair W/L = 5/2 (moderate inversion, Vds ~ 0.25 V keeps it saturated), cascodes
* W/L = 10/1; small gates, so the mirror settles ~10 ns after the supply ramp (at 4x the area it
* drew up to 33 uA for 20 ns while its gates charged).
.subckt ibias_sink OUT REF VSS
IIN REF A {iclamp}
RB A B 8k
XMC1 B A C VSS sg13_lv_nmos w=10u l=1u ad=2.8p as=2.8p pd=20.56u ps=20.56u
XM1 C B VSS VSS sg13_lv_nmos w=5u l=2u ad=1.4p as=1.4p pd=10.56u ps=10.56u
XM2 C2 B VSS VSS sg13_lv_nmos w=5u l=2u ad=1.4p as=1.4p pd=10.56u ps=10.56u
XMC2 OUT A C2 VSS sg13_lv_nmos w=10u l=1u ad=2.8p as=2.8p pd=20.56u ps=20.56u
.ends ibias_sink
