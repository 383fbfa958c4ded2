* maprf rsnm: read static noise margin of the cell with both read ports on (schematic)
* ==================================================================================================
* rsnm.sp
* Read SNM of the cell, both read ports on
* ==================================================================================================

* --- two open-loop halves -------------------------------------------------------------------------
* vdd comes from the corner
* Read wordlines and read bitlines at VDD (the worst case, the clamps hold them near VDD), WWL at
* 0 and the write bitlines high, as the write driver holds them outside a write.
VDD vdd 0 {vdd}
VU u 0 0
* VSSA at VSS, as the footer holds it while awake
* rf_half: IN OUT WWL WBL RWLA RBLA RWLB RBLB VDD VSSA VSS
X0 u o1 0 vdd vdd vdd vdd vdd vdd 0 0 rf_half
X1 u o2 0 vdd vdd vdd vdd vdd vdd 0 0 rf_half
.save v(u) v(o1) v(o2)
.csparam vsup={vdd}

.control

* --- butterfly ------------------------------------------------------------------------------------
* Seevinck's squares: curve 1 is (u, f1(u)), curve 2 (f2(u), u). Along each line of slope +1
* (c = x - y), half the gap d in x + y between the curves is the side of the square.
set s = "$&vsup"
dc VU 0 $s 0.002
let c1 = v(u) - v(o1)
let s1 = v(u) + v(o1)
let c2 = v(o2) - v(u)
let s2 = v(o2) + v(u)
let n = length(c1)
let d = 0 * c1
let ok = 0 * c1
let j = n - 2
let i = 0
while i lt n
  while (j gt 0) and (c2[j] lt c1[i])
    let j = j - 1
  end
  let lo = c2[j+1]
  let hi = c2[j]
  if (c1[i] ge lo) and (c1[i] le hi) and (hi gt lo)
    let f = (c1[i] - lo) / (hi - lo)
    let d[i] = s1[i] - (s2[j+1] + f * (s2[j] - s2[j+1]))
    let ok[i] = 1
  end
  let i = i + 1
end
let npts = mean(ok) * n

* --- crossings ------------------------------------------------------------------------------------
* where d changes sign along c, flagged at the first point of the new sign. A cell that holds a
* bit has three, two stable points and the metastable one between them.
let xs = 0 * c1
let nx = 0
let prev = 0
let i = 0
while i lt n
  if ok[i] gt 0.5
    let sg = 0
    if d[i] gt 0
      let sg = 1
    end
    if d[i] lt 0
      let sg = -1
    end
    if sg ne 0
      if (prev ne 0) and (sg ne prev)
        let nx = nx + 1
        let xs[i] = 1
      end
      let prev = sg
    end
  end
  let i = i + 1
end
* first and last crossings, the stable points
let xf = -1
let xl = -1
let i = 0
while i lt n
  if xs[i] gt 0.5
    if xf lt 0
      let xf = i
    end
    let xl = i
  end
  let i = i + 1
end
* A stable point can lie just past the end of the curves' common range. Count it where d,
* carried on by its last step, changes sign within one step beyond that end.
let f0 = -1
let l0 = -1
let i = 0
while i lt n
  if ok[i] gt 0.5
    if f0 lt 0
      let f0 = i
    end
    let l0 = i
  end
  let i = i + 1
end
if (f0 ge 0) and (l0 gt f0 + 1)
  if (ok[f0+1] gt 0.5) and (d[f0] * (2 * d[f0] - d[f0+1]) le 0) and (d[f0] ne 0)
    let nx = nx + 1
    let xs[f0] = 1
    let xf = f0
  end
  if (ok[l0-1] gt 0.5) and (d[l0] * (2 * d[l0] - d[l0-1]) le 0) and (d[l0] ne 0)
    let nx = nx + 1
    let xl = l0 + 1
  end
end
* crossings next to the stable points, the centre one when there are three. Where the curves lie
* close along the diagonal there are more, and each lobe ends at its own nearest crossing.
let x2 = -1
let x4 = -1
let i = 0
while i lt n
  if (xs[i] gt 0.5) and (i gt xf) and (i lt xl)
    if x2 lt 0
      let x2 = i
    end
    let x4 = i
  end
  let i = i + 1
end

* --- lobes ----------------------------------------------------------------------------------------
* largest square between a stable point and its next crossing, on opposite sides of the diagonal
let lobe1 = -1
let lobe2 = -1
if (nx ge 3) and (x2 gt xf) and (x4 lt xl) and (x2 gt 0)
  let s1 = d[xf] / abs(d[xf])
  let s2 = d[x4] / abs(d[x4])
  let lobe1 = 0
  let lobe2 = 0
  let i = xf
  while i lt x2
    if (ok[i] gt 0.5) and (s1 * d[i] / 2 gt lobe1)
      let lobe1 = s1 * d[i] / 2
    end
    let i = i + 1
  end
  let i = x4
  while (i lt xl) and (i lt n)
    if (ok[i] gt 0.5) and (s2 * d[i] / 2 gt lobe2)
      let lobe2 = s2 * d[i] / 2
    end
    let i = i + 1
  end
  if s1 eq s2
    let lobe1 = -1
    let lobe2 = -1
  end
end
let rsnm = lobe1
if lobe2 lt lobe1
  let rsnm = lobe2
end
* A sweep that did not see the butterfly prints a negative rsnm_mv: too few points inside, fewer
* than three crossings (a half with gain below one gives one), or a lobe on the wrong side.
if (npts lt 10) or (nx lt 3)
  let rsnm = -1
end
echo "rsnm_crossings = $&nx"
let rsnm_mv = rsnm * 1000
let l1 = lobe1 * 1000
let l2 = lobe2 * 1000
echo "rsnm_lobe1_mv = $&l1"
echo "rsnm_lobe2_mv = $&l2"
echo "rsnm_mv = $&rsnm_mv"
.endc
.end
