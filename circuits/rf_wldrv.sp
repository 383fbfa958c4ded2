* ==================================================================================================
* rf_wldrv.sp
* Wordline driver, one row of one port
* ==================================================================================================

.subckt rf_wldrv P SEL WL VDD VDDV VSSP VSS wnn=0.8u wpn=1.2u wni=2.2u wpi=3.6u

* NAND on VDD and VSSP, output inverter on VDDV and VSS. In standby nb floats up with VSSP and holds
* the wordline low through the output NMOS, whose gate leakage (0.68 nA a driver at ff_hot) is the
* price: with the whole driver on VDDV, nb lagged VDDV at wake and every wordline rose to 0.6 V.
* The output PMOS's well is on VDDV, not VDD, which saves its junction leakage (0.2 nA at ff_hot)
* and needs a well apart from the NAND's.

* --- NAND2 ----------------------------------------------------------------------------------------
* P drives the NMOS next to the output: SEL has settled before P rises, so n1 is already low and
* only the top device switches.
* wnn: the stack pulls nb down into the inverter's ~12 fF gate (the read-critical edge) at fan-out
* ~4, while the P pin stays near 4 fF (16 pins hang on each pulse line)
XMN1 nb P   n1   VSS sg13_lv_nmos w={wnn} l=0.13u ad={wnn*0.28u} as={wnn*0.28u} pd={2*(wnn+0.28u)} ps={2*(wnn+0.28u)}
XMN2 n1 SEL VSSP VSS sg13_lv_nmos w={wnn} l=0.13u ad={wnn*0.28u} as={wnn*0.28u} pd={2*(wnn+0.28u)} ps={2*(wnn+0.28u)}
* wpn: nb rises through one PMOS, and the wordline's fall ends the write, so the written row's WWL
* falls before its RWL rises in the same cycle (P pin 4.0 fF at tt, tests/cases/pincap_periph.sp)
XMP1 nb P   VDD  VDD sg13_lv_pmos w={wpn} l=0.13u ad={wpn*0.28u} as={wpn*0.28u} pd={2*(wpn+0.28u)} ps={2*(wpn+0.28u)}
XMP2 nb SEL VDD  VDD sg13_lv_pmos w={wpn} l=0.13u ad={wpn*0.28u} as={wpn*0.28u} pd={2*(wpn+0.28u)} ps={2*(wpn+0.28u)}

* --- output inverter ------------------------------------------------------------------------------
* wni: the falling edge ends the write and the read; WWL must fall before the same row's RWL rises,
* and within 0.4 ns of the falling CLK edge (348 ps at ss_cold)
* wpi: the rising wordline is read-critical. 3.6 um charges 22 fF to 50% in ~60 ps at tt (fan-out ~2
* on the 5.8 um gate), as the wordline is the larger share of the read path.
XMN3 WL nb VSS  VSS sg13_lv_nmos w={wni} l=0.13u ad={wni*0.28u} as={wni*0.28u} pd={2*(wni+0.28u)} ps={2*(wni+0.28u)}
XMP3 WL nb VDDV VDDV sg13_lv_pmos w={wpi} l=0.13u ad={wpi*0.28u} as={wpi*0.28u} pd={2*(wpi+0.28u)} ps={2*(wpi+0.28u)}
.ends rf_wldrv
