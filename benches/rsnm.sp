* maprf rsnm: read static noise margin of the cell with both read ports on (schematic)
*
* Two rf_half open loop, each swept from its IN by one source: read wordlines RWLA = RWLB = VDD,
* read bitlines held at VDD (the clamps hold them near VDD; a bitline at VDD is the worst case),
* WWL = 0 and the write bitlines high (the write driver holds them high outside a write).
* Seevinck's rotated-square method: curve 1 is (u, f1(u)), curve 2 (f2(u), u). Along every line of
* slope +1 (c = x - y constant) the two curves are a distance apart whose half in x + y is the side
* of the square between them; the noise margin is the smaller of the two lobes' largest squares.
* Each lobe is bounded by the curves' crossings (design review R4): the gap d changes sign at each
* crossing, and a cell that holds a bit gives three (two stable points and the metastable centre);
* each lobe is the largest square between a stable point and its nearest crossing (the centre when
* there are three; more appear where the curves lie within a few mV along the diagonal), on its own
* side. The stable points sit at the ends of the curves' common range, so a crossing within one
* sweep step beyond an end counts. A half whose gain is below one at its trip point gives one
* crossing and no memory: the bench then prints a negative rsnm_mv, whatever gap the curves leave
* elsewhere (read pass devices 20x the minimum: one crossing at ff_hot, -1000 mV, where the first
* cut's bench printed 89 mV).
* Prints rsnm_mv, the two lobes (rsnm_lobe1_mv, rsnm_lobe2_mv; -1000 where a lobe is not there) and
* the number of crossings (rsnm_crossings).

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
* crossings of the two curves (design review R4): where d changes sign along c, over the points
* where both curves are defined. A cell that holds a bit has three: the two stable points and the
* metastable one between them. Flag each crossing at the first point of the new sign.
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
* the first and last crossings are the stable points (where the curves end, below, or inside)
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
* A stable point lies where the curves end: their common range of c begins and ends within a
* sweep step of it, so d reaches zero just outside. Count it where d, carried on by its last step,
* changes sign within one step beyond the first (or last) point of the common range.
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
* the crossings next to the stable points: the centre one when there are three; where there are
* more (the curves lie close along the diagonal), each lobe ends at its own nearest crossing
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
* each lobe is the largest square between a stable point and its next crossing, with the sign d
* takes there; the two lobes lie on opposite sides of the diagonal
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
* a sweep that did not see the butterfly (too few points inside, fewer than three crossings, or
* a lobe that is not on its side of the centre) prints a failing, negative figure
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
