* maprf cellleak: one column's cells in standby, VSSA and leakage a bit (schematic)
* ==================================================================================================
* cellleak.sp
* Standby VSSA and cell leakage of one column
* ==================================================================================================

* --- supply and rails -----------------------------------------------------------------------------
* vdd comes from the corner. Bitlines sit at VDD, held by the clamps and the write driver's pull-ups
* in standby; wordlines low; WAKE low, so the footer is off and VSSA floats up.
VDD vdd 0 {vdd}
VWAKE wake 0 0
VWL wl 0 0

* --- column ---------------------------------------------------------------------------------------
* rf_cell: WWL WBL WBLB RWLA RBLA RBLAB RWLB RBLB RBLBB VDD VSSA VSS
XR0  wl vdd vdd wl vdd vdd wl vdd vdd vdd vssa 0 rf_cell
XR1  wl vdd vdd wl vdd vdd wl vdd vdd vdd vssa 0 rf_cell
XR2  wl vdd vdd wl vdd vdd wl vdd vdd vdd vssa 0 rf_cell
XR3  wl vdd vdd wl vdd vdd wl vdd vdd vdd vssa 0 rf_cell
XR4  wl vdd vdd wl vdd vdd wl vdd vdd vdd vssa 0 rf_cell
XR5  wl vdd vdd wl vdd vdd wl vdd vdd vdd vssa 0 rf_cell
XR6  wl vdd vdd wl vdd vdd wl vdd vdd vdd vssa 0 rf_cell
XR7  wl vdd vdd wl vdd vdd wl vdd vdd vdd vssa 0 rf_cell
XR8  wl vdd vdd wl vdd vdd wl vdd vdd vdd vssa 0 rf_cell
XR9  wl vdd vdd wl vdd vdd wl vdd vdd vdd vssa 0 rf_cell
XR10 wl vdd vdd wl vdd vdd wl vdd vdd vdd vssa 0 rf_cell
XR11 wl vdd vdd wl vdd vdd wl vdd vdd vdd vssa 0 rf_cell
XR12 wl vdd vdd wl vdd vdd wl vdd vdd vdd vssa 0 rf_cell
XR13 wl vdd vdd wl vdd vdd wl vdd vdd vdd vssa 0 rf_cell
XR14 wl vdd vdd wl vdd vdd wl vdd vdd vdd vssa 0 rf_cell
XR15 wl vdd vdd wl vdd vdd wl vdd vdd vdd vssa 0 rf_cell
* rf_foot: VSSA WAKE VSS
* VIF reads the footer's current
VIF vssa vssaf 0
XFOOT vssaf wake 0 rf_foot
* VSSA's wire along the column (two tracks, ~70 um at 0.2 fF/um)
XCVSSA vssa 0 cparasitic c=28f

* --- checkerboard ---------------------------------------------------------------------------------
* even rows hold 1 (Q high), odd rows 0
.nodeset v(xr0.q)={vdd} v(xr0.qb)=0.5
.nodeset v(xr1.q)=0.5 v(xr1.qb)={vdd}
.nodeset v(xr2.q)={vdd} v(xr2.qb)=0.5
.nodeset v(xr3.q)=0.5 v(xr3.qb)={vdd}
.nodeset v(xr4.q)={vdd} v(xr4.qb)=0.5
.nodeset v(xr5.q)=0.5 v(xr5.qb)={vdd}
.nodeset v(xr6.q)={vdd} v(xr6.qb)=0.5
.nodeset v(xr7.q)=0.5 v(xr7.qb)={vdd}
.nodeset v(xr8.q)={vdd} v(xr8.qb)=0.5
.nodeset v(xr9.q)=0.5 v(xr9.qb)={vdd}
.nodeset v(xr10.q)={vdd} v(xr10.qb)=0.5
.nodeset v(xr11.q)=0.5 v(xr11.qb)={vdd}
.nodeset v(xr12.q)={vdd} v(xr12.qb)=0.5
.nodeset v(xr13.q)=0.5 v(xr13.qb)={vdd}
.nodeset v(xr14.q)={vdd} v(xr14.qb)=0.5
.nodeset v(xr15.q)=0.5 v(xr15.qb)={vdd}
.nodeset v(vssa)=0.5
.csparam vsup={vdd}

.control
* An operating point, because VSSA settles over milliseconds at the cold corners (a few pA into
* its tens of fF). The nodesets pick the checkerboard; every cell's state is checked below, since a
* failed operating point would leave the latches wherever a transient put them.
op
let vssa_v = v(vssa)
let ivdd = -i(vdd)
let leak_pa_per_bit = ivdd / 16 * 1e12
let foot_pa = i(vif) * 1e12
let wrong = 0
let qhi_min = vsup
let qlo_max = 0
let h = v(xr0.q)
let l = v(xr0.qb)
echo "row 0: Q $&v(xr0.q) V, QB $&v(xr0.qb) V"
if (h lt vsup - 0.1) or (l gt vssa_v + 0.1) or (h - l lt (vsup - vssa_v) / 2)
  let wrong = wrong + 1
end
if h lt qhi_min
  let qhi_min = h
end
if l gt qlo_max
  let qlo_max = l
end
let h = v(xr1.qb)
let l = v(xr1.q)
echo "row 1: Q $&v(xr1.q) V, QB $&v(xr1.qb) V"
if (h lt vsup - 0.1) or (l gt vssa_v + 0.1) or (h - l lt (vsup - vssa_v) / 2)
  let wrong = wrong + 1
end
if h lt qhi_min
  let qhi_min = h
end
if l gt qlo_max
  let qlo_max = l
end
let h = v(xr2.q)
let l = v(xr2.qb)
echo "row 2: Q $&v(xr2.q) V, QB $&v(xr2.qb) V"
if (h lt vsup - 0.1) or (l gt vssa_v + 0.1) or (h - l lt (vsup - vssa_v) / 2)
  let wrong = wrong + 1
end
if h lt qhi_min
  let qhi_min = h
end
if l gt qlo_max
  let qlo_max = l
end
let h = v(xr3.qb)
let l = v(xr3.q)
echo "row 3: Q $&v(xr3.q) V, QB $&v(xr3.qb) V"
if (h lt vsup - 0.1) or (l gt vssa_v + 0.1) or (h - l lt (vsup - vssa_v) / 2)
  let wrong = wrong + 1
end
if h lt qhi_min
  let qhi_min = h
end
if l gt qlo_max
  let qlo_max = l
end
let h = v(xr4.q)
let l = v(xr4.qb)
echo "row 4: Q $&v(xr4.q) V, QB $&v(xr4.qb) V"
if (h lt vsup - 0.1) or (l gt vssa_v + 0.1) or (h - l lt (vsup - vssa_v) / 2)
  let wrong = wrong + 1
end
if h lt qhi_min
  let qhi_min = h
end
if l gt qlo_max
  let qlo_max = l
end
let h = v(xr5.qb)
let l = v(xr5.q)
echo "row 5: Q $&v(xr5.q) V, QB $&v(xr5.qb) V"
if (h lt vsup - 0.1) or (l gt vssa_v + 0.1) or (h - l lt (vsup - vssa_v) / 2)
  let wrong = wrong + 1
end
if h lt qhi_min
  let qhi_min = h
end
if l gt qlo_max
  let qlo_max = l
end
let h = v(xr6.q)
let l = v(xr6.qb)
echo "row 6: Q $&v(xr6.q) V, QB $&v(xr6.qb) V"
if (h lt vsup - 0.1) or (l gt vssa_v + 0.1) or (h - l lt (vsup - vssa_v) / 2)
  let wrong = wrong + 1
end
if h lt qhi_min
  let qhi_min = h
end
if l gt qlo_max
  let qlo_max = l
end
let h = v(xr7.qb)
let l = v(xr7.q)
echo "row 7: Q $&v(xr7.q) V, QB $&v(xr7.qb) V"
if (h lt vsup - 0.1) or (l gt vssa_v + 0.1) or (h - l lt (vsup - vssa_v) / 2)
  let wrong = wrong + 1
end
if h lt qhi_min
  let qhi_min = h
end
if l gt qlo_max
  let qlo_max = l
end
let h = v(xr8.q)
let l = v(xr8.qb)
echo "row 8: Q $&v(xr8.q) V, QB $&v(xr8.qb) V"
if (h lt vsup - 0.1) or (l gt vssa_v + 0.1) or (h - l lt (vsup - vssa_v) / 2)
  let wrong = wrong + 1
end
if h lt qhi_min
  let qhi_min = h
end
if l gt qlo_max
  let qlo_max = l
end
let h = v(xr9.qb)
let l = v(xr9.q)
echo "row 9: Q $&v(xr9.q) V, QB $&v(xr9.qb) V"
if (h lt vsup - 0.1) or (l gt vssa_v + 0.1) or (h - l lt (vsup - vssa_v) / 2)
  let wrong = wrong + 1
end
if h lt qhi_min
  let qhi_min = h
end
if l gt qlo_max
  let qlo_max = l
end
let h = v(xr10.q)
let l = v(xr10.qb)
echo "row 10: Q $&v(xr10.q) V, QB $&v(xr10.qb) V"
if (h lt vsup - 0.1) or (l gt vssa_v + 0.1) or (h - l lt (vsup - vssa_v) / 2)
  let wrong = wrong + 1
end
if h lt qhi_min
  let qhi_min = h
end
if l gt qlo_max
  let qlo_max = l
end
let h = v(xr11.qb)
let l = v(xr11.q)
echo "row 11: Q $&v(xr11.q) V, QB $&v(xr11.qb) V"
if (h lt vsup - 0.1) or (l gt vssa_v + 0.1) or (h - l lt (vsup - vssa_v) / 2)
  let wrong = wrong + 1
end
if h lt qhi_min
  let qhi_min = h
end
if l gt qlo_max
  let qlo_max = l
end
let h = v(xr12.q)
let l = v(xr12.qb)
echo "row 12: Q $&v(xr12.q) V, QB $&v(xr12.qb) V"
if (h lt vsup - 0.1) or (l gt vssa_v + 0.1) or (h - l lt (vsup - vssa_v) / 2)
  let wrong = wrong + 1
end
if h lt qhi_min
  let qhi_min = h
end
if l gt qlo_max
  let qlo_max = l
end
let h = v(xr13.qb)
let l = v(xr13.q)
echo "row 13: Q $&v(xr13.q) V, QB $&v(xr13.qb) V"
if (h lt vsup - 0.1) or (l gt vssa_v + 0.1) or (h - l lt (vsup - vssa_v) / 2)
  let wrong = wrong + 1
end
if h lt qhi_min
  let qhi_min = h
end
if l gt qlo_max
  let qlo_max = l
end
let h = v(xr14.q)
let l = v(xr14.qb)
echo "row 14: Q $&v(xr14.q) V, QB $&v(xr14.qb) V"
if (h lt vsup - 0.1) or (l gt vssa_v + 0.1) or (h - l lt (vsup - vssa_v) / 2)
  let wrong = wrong + 1
end
if h lt qhi_min
  let qhi_min = h
end
if l gt qlo_max
  let qlo_max = l
end
let h = v(xr15.qb)
let l = v(xr15.q)
echo "row 15: Q $&v(xr15.q) V, QB $&v(xr15.qb) V"
if (h lt vsup - 0.1) or (l gt vssa_v + 0.1) or (h - l lt (vsup - vssa_v) / 2)
  let wrong = wrong + 1
end
if h lt qhi_min
  let qhi_min = h
end
if l gt qlo_max
  let qlo_max = l
end
* a failed operating point or a lost state prints failing figures
if wrong gt 0
  let vssa_v = -1
  let leak_pa_per_bit = 1e9
end
let retention_v = vsup - vssa_v
if wrong gt 0
  let retention_v = -1
end
echo "wrong_states = $&wrong"
echo "q_high_min_v = $&qhi_min"
echo "q_low_max_v = $&qlo_max"
echo "vssa_v = $&vssa_v"
echo "retention_v = $&retention_v"
echo "foot_pa = $&foot_pa"
echo "leak_pa_per_bit = $&leak_pa_per_bit"
.endc
.end
