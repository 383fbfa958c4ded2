* maprf rsnm: read static noise margin of the cell with both read ports on (schematic)
*
* Two rf_half open loop, each swept from its IN by one source: read wordlines RWLA = RWLB = VDD,
* read bitlines held at VDD (the clamps hold them near VDD; a bitline at VDD is the worst case),
* WWL = 0 and the write bitlines high (the write driver holds them high outside a write).
* Seevinck's rotated-square method: curve 1 is (u, f1(u)), curve 2 (f2(u), u). Along every line of
* slope +1 (c = x - y constant) the two curves are a distance apart whose half in x + y is the side
* of the square between them; the noise margin is the smaller of the two lobes' largest squares.
* Prints rsnm_mv, plus the two lobes (rsnm_lobe1_mv, rsnm_lobe2_mv).

* vdd comes from the corner (signoff supplies it)
VDD vdd 0 {vdd}
VU u 0 0
* rf_half: IN OUT WWL WBL RWLA RBLA RWLB RBLB VDD VSS
X0 u o1 0 vdd vdd vdd vdd vdd vdd 0 rf_half
X1 u o2 0 vdd vdd vdd vdd vdd vdd 0 rf_half
.save v(u) v(o1) v(o2)
.csparam vsup={vdd}

.control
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
let lobe1 = vecmax(d) / 2
let lobe2 = vecmax(-d) / 2
let rsnm = lobe1
if lobe2 lt lobe1
  let rsnm = lobe2
end
* a sweep that did not see the butterfly (too few points inside, or a lobe that is not there)
* prints a failing figure
if npts lt 10
  let rsnm = -1
end
let rsnm_mv = rsnm * 1000
let l1 = lobe1 * 1000
let l2 = lobe2 * 1000
echo "rsnm_lobe1_mv = $&l1"
echo "rsnm_lobe2_mv = $&l2"
echo "rsnm_mv = $&rsnm_mv"
.endc
.end
