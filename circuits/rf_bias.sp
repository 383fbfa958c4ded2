* maprf rf_bias: master of the clamp mirror (IHP SG13G2, sg13_lv devices)
*
* IBIAS VBP VDD VSS
*
* The chip's reference draws iclamp (20 uA, 18 at ss_cold, 22 at ff_hot) OUT of pin IBIAS, through
* the master PMOS from VDD (F1): VBP = VDD - VSG(iclamp). VBP feeds the 64 clamp gates of the macro
* (16 columns x 2 ports x 2 bitlines, in rf_sense), each with 12x the master's W/L, so they sit in
* deep triode as ~1 kOhm resistors that track the PMOS corner.
* Compliance (design review R1): a diode-connected master put the pin at VBP, 0.17 V at fs_hot, where
* the chip's NMOS sink is in triode and delivers less than iclamp. Here the master's gate is not
* tied to its drain: a level-shift PMOS, diode-connected in its own n-well from the pin down to VBP,
* holds the gate |VTP| - ~0.1 V below the drain (weak inversion at ~0.5 uA), so the master stays
* saturated (its VSD exceeds VSG - |VTP| by about 0.1 V, tracking the PMOS corner) while the pin
* sits 0.34 to 0.43 V above VBP: 0.49 V at fs_hot, 0.59 to 0.60 V at the cold corners, 0.69 V at tt,
* 0.80 V at ff_hot (operating point with the benches' cascoded sink, benches/ibias_sink.inc). VBP
* moves from the diode's value by ss_cold -30, sf_cold -22, fs_hot -16, tt -10, ff_hot +8 mV (the
* master's channel-length modulation at its lower VSD, and the level shift's current through it).
* The feedback is negative: a pin that rises lifts VBP and throttles the master.
* A kit MIM capacitor from VBP to VSS holds VBP while the bitlines move (gate-drain coupling of 64
* clamps). It goes to VSS, not to VDD as in the first cut: the loop pulls VBP up strongly (the
* master's excess current through the level shift) but down only through XR2 (~1 uA), so VBP must
* start low at power-up; decoupled to VDD, the supply ramp coupled VBP to ~0.37 V, above its
* value, the master starved and the pin sat near 0.1 V for over 100 ns. Started low, VBP is within
* 15 mV of its value 30 ns after the supply ramp and within 3 mV after 50 ns (fs_hot, the slowest).
* No start-up circuit: the bias is set by the external current alone.

* rf_bias_core is the bias with the master's gate on a pin of its own, G, so that the stability
* bench (benches/biasloop.sp) can break the loop there for AC alone; rf_bias (below) ties G to VBP.
* The master's gate is a MOS gate: a break there loads nothing.
.subckt rf_bias_core IBIAS VBP G VDD VSS
* master PMOS: W/L = 0.5/0.26, VSG ~ 0.9 V at 20 uA (VBP ~ 0.30 V at tt); 1/12 of a clamp's W/L,
* so VBP stays a strong, corner-tracking gate drive for the clamps. Long channel for a steadier
* mirror ratio against the clamps' drain voltage.
XMD IBIAS G VDD VDD sg13_lv_pmos w=0.5u l=0.26u ad=0.14p as=0.14p pd=1.56u ps=1.56u
* level shift: diode PMOS from IBIAS to VBP, bulk at its source (own n-well) so its threshold equals
* the master's; W/L = 2/1, wide and long for weak inversion at ~0.5 uA: its VSG stays ~0.1 V below
* |VTP|, which keeps the master saturated (4/0.5: 45 mV less shift and a faster start, but VBP
* +15 mV at ff_hot, weaker clamps and more swing there)
XMS VBP VBP IBIAS IBIAS sg13_lv_pmos w=2u l=1u ad=0.56p as=0.56p pd=4.56u ps=4.56u
* the level shift's current: rhigh, w = 0.5 um, l = 200 um (~0.5 MOhm), VBP to VSS: 0.3 to 1.3 uA
* (1.2% of iclamp at ss_cold to 5.9% at ff_hot), small against iclamp, enough for a stiff shift
XR2 VBP VSS VSS rhigh w=0.5u l=200u
* decoupling: cap_cmim 10 um x 10 um, ~150 fF, VBP to VSS (see above), beside the 64 clamp gates
* (~310 fF, tests/cases/pincap_core.sp), which also hold VBP to the clamps' channels
XC VBP VSS cap_cmim w=10u l=10u
.ends rf_bias_core

* the bias as the macro uses it: the master's gate on VBP
.subckt rf_bias IBIAS VBP VDD VSS
XCORE IBIAS VBP VBP VDD VSS rf_bias_core
.ends rf_bias
