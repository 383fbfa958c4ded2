* maprf rf_bias: master of the clamp mirror (IHP SG13G2, sg13_lv devices)
*
* IBIAS VBP VDD VSS
*
* The chip's reference draws iclamp (20 uA, 18 at ss_cold, 22 at ff_hot) OUT of pin IBIAS, through
* the diode-connected PMOS from VDD (F1): VBP = VDD - VSG(iclamp). VBP feeds the 64 clamp gates of
* the macro (16 columns x 2 ports x 2 bitlines, in rf_sense), each with 12x this device's W/L,
* so they sit in deep triode as ~1 kOhm resistors that track the PMOS corner.
* A kit poly resistor filters IBIAS to VBP and a kit MIM capacitor from VBP to VDD holds the clamps'
* gate-source voltage while the bitlines move (gate-drain coupling of 64 clamps) and against supply
* steps (decoupled to VDD, the clamps' source, not to VSS). No feedback, no start-up: the bias is
* set by the external current alone.

.subckt rf_bias IBIAS VBP VDD VSS
* diode PMOS: W/L = 0.5/0.26, VSG ~ 0.9 V at 20 uA (VBP ~ 0.30 V at tt); 1/12 of a clamp's W/L,
* so VBP stays a strong, corner-tracking gate drive for the clamps. Long channel for
* a steadier mirror ratio against the clamps' drain voltage.
XMD IBIAS IBIAS VDD VDD sg13_lv_pmos w=0.5u l=0.26u ad=0.14p as=0.14p pd=1.56u ps=1.56u
* filter: rppd, ~1.4 kOhm (w = 0.5 um, l = 2 um; ~ 300 Ohm/sq plus contacts), substrate at VSS
XR IBIAS VBP VSS rppd w=0.5u l=2u
* decoupling: cap_cmim 10 um x 10 um, ~150 fF, VBP to VDD, beside the 64 clamp gates (~310 fF,
* tests/cases/pincap_core.sp), which also hold VBP to the clamps' channels
XC VBP VDD cap_cmim w=10u l=10u
.ends rf_bias
