* maprf switch: periphery switch candidates, drop under the periphery's current and off current
* ==================================================================================================
* switch.sp
* Periphery switch candidates, drop and off current
* ==================================================================================================

* Each candidate carries, awake, the average current of the part it switches, and is then held off
* with the whole supply across it. The drop is judged at ss_cold and the off current at ff_hot; both
* are printed at every corner.
*
* Load currents at ss_cold from the power bench of the slice before the standby domains (commit
* 80c8160, benches/power.sp at ss_cold, 50 to 100 ns, all ports every cycle), its VDDP and VDDC
* split by temporary probe supplies on a scratch copy: the shared periphery's header part (clock
* leaves, control registers, wordline drivers' output PMOS) and the rest of VDDP, which returns
* through the footer; for one column, its data register (header) and the ground pins of port B's
* rf_sense and of rf_wrdrv (footer, port A's sense path counted as port B's).
*
*   supply part                     tt avg   tt peak   ss_cold avg   ss_cold peak
*   VDDP, footer part (uA)           290      3743       261           2315
*   VDDP, header part (uA)           174      4041       156           2440
*   VDDC, one column whole (uA)     59.7       449      45.3            263
*   VDDC, data register (uA)        6.01       176      5.29           95.2
*   one rf_sense, ground pin (uA)   10.5       370       8.90            233
*   rf_wrdrv, ground pin (uA)       5.63       339       5.02            203

* --- loads and sizes ------------------------------------------------------------------------------
* column footer: two rf_sense and rf_wrdrv, 2 x 8.90 + 5.02 uA. Column header: the data register
* and an estimate of 4.7 uA for two RD drivers and the EN driver (RD into 35 fF, a 1 every other
* read at 200 MHz, about 2 uA each).
.param ifoot_s=261u ihead_s=156u ifoot_c=22.8u ihead_c=10u
.param wfoot_s=160u whead_s=200u wdec_s=400u wfoot_c=16u whead_c=12u wdec_c=20u
* lv reference: an sg13_lv_nmos footer for the shared periphery, sized for the same drop
.param wlv=10u

VDD vdd 0 {vdd}

* --- awake, under load ----------------------------------------------------------------------------
XONS 0 vdd vddv_s vssp_s vdd 0 rf_pswitch wfoot={wfoot_s} whead={whead_s} wdec={wdec_s}
IHS vddv_s 0 {ihead_s}
IFS vdd vssp_s {ifoot_s}
XONC 0 vdd vddv_c vssp_c vdd 0 rf_pswitch wfoot={wfoot_c} whead={whead_c} wdec={wdec_c}
IHC vddv_c 0 {ihead_c}
IFC vdd vssp_c {ifoot_c}
XONL vssp_l vdd 0 0 sg13_lv_nmos w={wlv} l=0.13u ng={max(1, floor(wlv/2u + 0.5))}
+ ad={wlv*0.3u} as={wlv*0.3u} pd={wlv} ps={wlv}
IFL vdd vssp_l {ifoot_s}

* --- off, whole supply across ---------------------------------------------------------------------
* zero-volt sources read the current: VDDV held at 0, VSSP at vdd
XOFS vdd 0 vddv_os vssp_os vdd 0 rf_pswitch wfoot={wfoot_s} whead={whead_s} wdec={wdec_s}
VHOS vddv_os 0 0
VFOS vdd vssp_os 0
XOFC vdd 0 vddv_oc vssp_oc vdd 0 rf_pswitch wfoot={wfoot_c} whead={whead_c} wdec={wdec_c}
VHOC vddv_oc 0 0
VFOC vdd vssp_oc 0
XOFL vssp_ol 0 0 0 sg13_lv_nmos w={wlv} l=0.13u ng={max(1, floor(wlv/2u + 0.5))}
+ ad={wlv*0.3u} as={wlv*0.3u} pd={wlv} ps={wlv}
VFOL vdd vssp_ol 0

.csparam vsup={vdd}
.csparam wfs={wfoot_s}
.csparam whs={whead_s}
.csparam wfc={wfoot_c}
.csparam whc={whead_c}
.csparam wl={wlv}
.csparam ifs={ifoot_s}
.csparam ihs={ihead_s}
.csparam ifc={ifoot_c}
.csparam ihc={ihead_c}

.control
op

* --- drop awake -----------------------------------------------------------------------------------
let hv_nmos_foot_shared_drop_mv = v(vssp_s) * 1000
let hv_pmos_head_shared_drop_mv = (vsup - v(vddv_s)) * 1000
let hv_nmos_foot_column_drop_mv = v(vssp_c) * 1000
let hv_pmos_head_column_drop_mv = (vsup - v(vddv_c)) * 1000
let lv_nmos_foot_shared_drop_mv = v(vssp_l) * 1000

* on resistance times width, kOhm um
let hv_nmos_ron_kohm_um = v(vssp_s) / ifs * wfs * 1e3
let hv_pmos_ron_kohm_um = (vsup - v(vddv_s)) / ihs * whs * 1e3
let lv_nmos_ron_kohm_um = v(vssp_l) / ifs * wl * 1e3

* --- off current ----------------------------------------------------------------------------------
let hv_nmos_foot_shared_off_na = i(vfos) * 1e9
let hv_pmos_head_shared_off_na = i(vhos) * 1e9
let hv_nmos_foot_column_off_na = i(vfoc) * 1e9
let hv_pmos_head_column_off_na = i(vhoc) * 1e9
let lv_nmos_foot_shared_off_na = i(vfol) * 1e9
let hv_nmos_off_pa_per_um = i(vfos) / wfs * 1e6
let hv_pmos_off_pa_per_um = i(vhos) / whs * 1e6
let lv_nmos_off_pa_per_um = i(vfol) / wl * 1e6
* the macro: the shared switch and 16 column switches
let macro_switch_off_na = (i(vfos) + i(vhos) + 16 * (i(vfoc) + i(vhoc))) * 1e9

echo "hv_nmos_foot_shared_drop_mv = $&hv_nmos_foot_shared_drop_mv"
echo "hv_pmos_head_shared_drop_mv = $&hv_pmos_head_shared_drop_mv"
echo "hv_nmos_foot_column_drop_mv = $&hv_nmos_foot_column_drop_mv"
echo "hv_pmos_head_column_drop_mv = $&hv_pmos_head_column_drop_mv"
echo "lv_nmos_foot_shared_drop_mv = $&lv_nmos_foot_shared_drop_mv"
echo "hv_nmos_ron_kohm_um = $&hv_nmos_ron_kohm_um"
echo "hv_pmos_ron_kohm_um = $&hv_pmos_ron_kohm_um"
echo "lv_nmos_ron_kohm_um = $&lv_nmos_ron_kohm_um"
echo "hv_nmos_foot_shared_off_na = $&hv_nmos_foot_shared_off_na"
echo "hv_pmos_head_shared_off_na = $&hv_pmos_head_shared_off_na"
echo "hv_nmos_foot_column_off_na = $&hv_nmos_foot_column_off_na"
echo "hv_pmos_head_column_off_na = $&hv_pmos_head_column_off_na"
echo "lv_nmos_foot_shared_off_na = $&lv_nmos_foot_shared_off_na"
echo "hv_nmos_off_pa_per_um = $&hv_nmos_off_pa_per_um"
echo "hv_pmos_off_pa_per_um = $&hv_pmos_off_pa_per_um"
echo "lv_nmos_off_pa_per_um = $&lv_nmos_off_pa_per_um"
echo "macro_switch_off_na = $&macro_switch_off_na"
.endc
.end
