* maprf 10T register-file cell (IHP SG13G2, sg13_lv devices)
*
* rf_half: one sg13_lv inverter (IN -> OUT) and the three NMOS pass devices on OUT:
*   write pass to WBL (gate WWL), read pass to RBLA (gate RWLA), read pass to RBLB (gate RWLB).
* rf_cell: two rf_half cross-coupled. Q is the OUT of X0, QB the OUT of X1.
*   Write: WBL = D, WBLB = !D, so a write of D makes Q = D (the side driven to 0 flips the cell).
*   Read: RBLA/RBLB on the Q side, RBLAB/RBLBB on the QB side; the side that stores 0 sinks the
*   cell current from its read bitline, which the clamps in rf_sense hold near VDD.
*
* Sizing (read static noise margin, writability at sf_cold, cell current, area):
* - Reads put two read pass devices at once on the node that stores 0, both pulling it up from
*   bitlines near VDD; the pull-down is five times each read pass device (2.5x both together), the
*   beta ratio that keeps the read static noise margin >= 150 mV at every corner.
* - Writes are single-sided per half through one write pass device against the pull-up: the pull-up
*   is the smallest PMOS and the write pass device twice the read pass device, so the cell flips
*   at sf_cold (weak NMOS, strong PMOS) from a 1.08 V write driver; the write pass device does not
*   act during reads (WWL is low in the read half of the cycle), so it costs no read margin.
* - Junction areas: drain/source extension 0.28 um (contacted diffusion), shared in the layout.

.subckt rf_half IN OUT WWL WBL RWLA RBLA RWLB RBLB VDD VSS
* pull-up: minimum PMOS, weak so that one write pass device overpowers it at sf_cold
XMP  OUT IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u
* pull-down: 5x each read pass device (two read ports pull on it at once): 4x gave a read
* static noise margin of 140 mV at fs_hot, 5x gives 156 mV (plan >= 150)
XMN  OUT IN VSS VSS sg13_lv_nmos w=0.75u l=0.13u ad=0.21p as=0.21p pd=2.06u ps=2.06u
* write pass: 2x a read pass device, flips the cell through one device within ~0.5 ns at sf_cold
XMW  OUT WWL WBL VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.084p as=0.084p pd=1.16u ps=1.16u
* read pass, port A: minimum width; sets the cell current (~25-40 uA) and the read disturb
XMRA OUT RWLA RBLA VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u
* read pass, port B: same as port A (both ports read the same cell at once in the worst case)
XMRB OUT RWLB RBLB VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.042p as=0.042p pd=0.86u ps=0.86u
.ends rf_half

.subckt rf_cell WWL WBL WBLB RWLA RBLA RBLAB RWLB RBLB RBLBB VDD VSS
X0 QB Q  WWL WBL  RWLA RBLA  RWLB RBLB  VDD VSS rf_half
X1 Q  QB WWL WBLB RWLA RBLAB RWLB RBLBB VDD VSS rf_half
.ends rf_cell
