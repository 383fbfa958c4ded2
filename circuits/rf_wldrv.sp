* rf_wldrv: one wordline driver of maprf (48 in the macro: 16 rows x 3 ports).
* Ports: P SEL WL VDD VSS
*   P   the port's pulse (PW for the write port, PRA or PRB for a read port), active high
*   SEL the row select from that port's rf_dec, active high, settled before P rises
*   WL  the wordline: 16 cells' pass gates (2 per cell per port) plus about 65 um of wire,
*       about 22 fF in all (the slice loads rows 0 to 14 with 15 x 0.41 fF + 13 fF of wire)
* WL = P and SEL: a NAND2 then one inverter. Two stages only: the read path from the CLK
* pin to the far-column RWL must be <= 0.75 ns at the worst corner (F10).
* The sizes are parameters so that the integrator can rescale for the measured load:
*   wnn, wpn  NAND2 NMOS (each of the stack) and PMOS
*   wni, wpi  output inverter NMOS and PMOS
* Junction areas: 0.28 um drain/source length, ad = W*0.28u, pd = 2*(W+0.28u).
.subckt rf_wldrv P SEL WL VDD VSS wnn=0.8u wpn=1.2u wni=2.2u wpi=3.6u
* NAND2. P drives the NMOS next to the output (the late input: SEL has settled before P
* rises, so the inner node n1 is already at VSS and only the top device switches).
* wnn = 0.8u: the stack of two pulls nb down into the inverter's ~12 fF gate (the read-critical
* edge) at fan-out ~4 while the P pin stays near 4 fF (16 pins hang on each pulse line).
XMN1 nb P n1 VSS sg13_lv_nmos w={wnn} l=0.13u ad={wnn*0.28u} as={wnn*0.28u} pd={2*(wnn+0.28u)} ps={2*(wnn+0.28u)}
XMN2 n1 SEL VSS VSS sg13_lv_nmos w={wnn} l=0.13u ad={wnn*0.28u} as={wnn*0.28u} pd={2*(wnn+0.28u)} ps={2*(wnn+0.28u)}
* wpn = 1.2u: nb rises (the wordline falls) through one PMOS. That edge ends the write: the
* written row's WWL must fall before its RWL rises in the same cycle; 0.6u (with 1.6u below)
* left WWL falling 68 ps after RWL rose at tt. P pin 4.0 fF at tt (tests/cases/pincap_periph.sp).
XMP1 nb P VDD VDD sg13_lv_pmos w={wpn} l=0.13u ad={wpn*0.28u} as={wpn*0.28u} pd={2*(wpn+0.28u)} ps={2*(wpn+0.28u)}
XMP2 nb SEL VDD VDD sg13_lv_pmos w={wpn} l=0.13u ad={wpn*0.28u} as={wpn*0.28u} pd={2*(wpn+0.28u)} ps={2*(wpn+0.28u)}
* Output inverter. wpi = 3.6u: the rising wordline is the read-critical edge; 3.6 um of
* PMOS charges 22 fF to 50% in about 60 ps at tt (fan-out ~2 on the 5.8 um gate: the
* wordline is the larger share of the read path, so its stage is kept fast).
* wni = 2.2u: the falling edge ends the write (WWL must fall before the same row's RWL
* rises, and <= 0.4 ns after the falling edge: 348 ps at ss_cold) and the read.
XMN3 WL nb VSS VSS sg13_lv_nmos w={wni} l=0.13u ad={wni*0.28u} as={wni*0.28u} pd={2*(wni+0.28u)} ps={2*(wni+0.28u)}
XMP3 WL nb VDD VDD sg13_lv_pmos w={wpi} l=0.13u ad={wpi*0.28u} as={wpi*0.28u} pd={2*(wpi+0.28u)} ps={2*(wpi+0.28u)}
.ends rf_wldrv
