* ==================================================================================================
* rf_bias.sp
* Master of the clamp bias mirror
* ==================================================================================================

* --- bias with its loop open at G -----------------------------------------------------------------
* The master's gate has a pin of its own, G, so that benches/biasloop.sp can break the loop there
* for AC alone. G is a MOS gate, so the break loads nothing.
.subckt rf_bias_core IBIAS VBP G SLEEP RSTI_N VDD VSS
* master: VSG ~0.9 V at 20 uA (VBP ~0.30 V at tt), 1/12 of a clamp's W/L, so that VBP is a strong,
* corner-tracking clamp drive; long channel for a steadier ratio against the clamps' drain voltage
XMD IBIAS G   VDD   VDD   sg13_lv_pmos w=0.5u l=0.26u ad=0.14p as=0.14p pd=1.56u ps=1.56u
* level shift: bulk at its source (own n-well) for the master's threshold; wide and long for weak
* inversion at ~0.5 uA, so its VSG stays ~0.1 V below |VTP| and the master stays saturated
* VBP from a diode master's value, with the benches' sink: ss_cold -30, sf_cold -22, fs_hot -16,
* tt -10, ff_hot +8 mV
XMS LS    LS  IBIAS IBIAS sg13_lv_pmos w=2u   l=1u    ad=0.56p as=0.56p pd=4.56u ps=4.56u
* level shift current: ~0.5 MOhm of rhigh, 0.3 to 1.3 uA (1.2% of iclamp at ss_cold to 5.9% at
* ff_hot), small against iclamp and enough for a stiff shift
XR2 VBP RB  VSS rhigh w=0.5u l=200u
* decoupling: ~150 fF beside the 64 clamp gates (~310 fF, tests/cases/pincap_core.sp) against the
* clamps' gate-drain coupling. It must go to VSS, never VDD: the loop pulls VBP up hard but down
* only through XR2 (~1 uA), so VBP must start low at power-up or the master starves.
XC VBP VSS cap_cmim w=10u l=10u

* --- standby ---------------------------------------------------------------------------------------
* park: VBP at VDD, so the clamps are off with no field across their gates. Parked at VSS, the
* macro's 64 thin-oxide clamp gates drew 20.7 nA at ff_hot. The read bitlines stay at VDD, since
* nothing pulls them down in standby.
XPH VBP   WK    VDD VDD sg13_hv_pmos w=2u   l=0.4u  ad=0.68p as=0.68p pd=4.68u ps=4.68u
* cuts: the rhigh's foot, and the level shift from VBP, both on WK (SLEEP inverted here). Thick
* oxide, as each holds a large voltage off in standby. The foot's ~3 kOhm against 0.5 MOhm moves
* the level shift by under 1%.
XRC RB    WK    VSS VSS sg13_hv_nmos w=2u   l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSW LS    WK    VBP VSS sg13_hv_nmos w=2u   l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XWN WK    SLEEP VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XWP WK    SLEEP VDD VDD sg13_hv_pmos w=0.3u l=0.4u  ad=0.102p as=0.102p pd=1.28u ps=1.28u
* wake path: KICK = NOR(SLEEP, RSTI_N) pulls VBP to VSS while the sequencer holds the registers'
* clear after the rails are back, and through a reset, because the loop pulls VBP up hard but down
* only through XR2 (~0.5 us from VDD). The reset covers power-up, where SLEEP may glitch high
* during the supply ramp and park VBP.
XPK VBP   KICK  VSS VSS sg13_hv_nmos w=2u   l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XKP1 K1   SLEEP VDD VDD sg13_hv_pmos w=0.6u l=0.4u  ad=0.204p as=0.204p pd=1.88u ps=1.88u
XKP2 KICK RSTI_N K1 VDD sg13_hv_pmos w=0.6u l=0.4u  ad=0.204p as=0.204p pd=1.88u ps=1.88u
XKN1 KICK SLEEP VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XKN2 KICK RSTI_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends rf_bias_core

* --- bias as the macro uses it --------------------------------------------------------------------
.subckt rf_bias IBIAS VBP SLEEP RSTI_N VDD VSS
XCORE IBIAS VBP VBP SLEEP RSTI_N VDD VSS rf_bias_core
.ends rf_bias
