# ==================================================================================================
# rf_colcore.py
# Layout of the drawn read column
# ==================================================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CNT, VIA, box, label, new_layout, place  # noqa: E402

# written by make layout, run from the project root; never committed
OUT = "build/layout/rf_colcore.gds"

ly = new_layout()

# No PCell is used: every device is drawn from its layers with the kit's rule values, so that rows
# share their diffusion contacts and the sense path's devices share theirs. Units are um, the origin
# at the column's lower left corner.

# --- rf_cell --------------------------------------------------------------------------------------
# Pitch 7.20 across: per half five Metal2 tracks at 0.41 um, the read wordline stacks, the 0.75 um
# pull-down, the NWell's 0.31 um spacings, and the cross-coupling contacts between the pull-ups; the
# sense path's 17 lanes of 0.41 um fit in it. Pitch 1.60 up: the three Metal3 wordlines at 0.41 um,
# with room for the write wordline's gate above the storage contacts.
CW, CH = 7.20, 1.60
XC = CW / 2                 # the column's centre line
YQ = 0.80                   # storage node contacts
GLO = (0.45, 0.58)          # lower gates: RWLA, pull-down and pull-up (QB on the left half)
GHI_R = (1.02, 1.15)        # upper gate of the read pair: RWLB
GHI_W = (1.15, 1.28)        # upper gate of the write side: WWL
TRK = {"RWLA": 0.39, "WWL": 0.80, "RWLB": 1.21}   # Metal3 wordline tracks (0.2 wide, 0.21 apart)
XS2 = 0.75                  # read pass diffusion (0.3 contact pads, 0.15 channel)
XS1 = (1.395, 2.145)        # pull-down diffusion (0.75); write pass part (0.3) on its right side
XWP = (1.845, 2.145)
XP = 2.92                   # pull-up PMOS (0.3 contact pads, 0.15 channel)
XWL = 0.25                  # read wordline contact stacks
XWW = 2.45                  # write wordline contact stack
# Metal2 tracks of the left half, mirrored in the right
M2X = {"RBLA": 0.75, "RBLB": 1.16, "VSSA": 1.58, "WBL": 1.995, "VDD": XP}
MIRROR_NAME = {"RBLA": "RBLAB", "RBLB": "RBLBB", "WBL": "WBLB", "VSSA": "VSSA", "VDD": "VDD"}
# the pull-up: 0.5 um long, its drain pad above the storage node's contact row
LPU = 0.5
YPG = (0.22, 0.22 + LPU)    # its gate, 0.07 from the VDD pad
YQP = YPG[1] + 0.22         # its drain contact, 0.07 from the gate to the pad's edge
X_VSS_TIE = 2.45            # the tie rows' VSS stub, between the WBL and VDD tracks


def mx(x):
    return CW - x


def both(cell, name, x1, y1, x2, y2):
    """A shape of the Q half and its mirror image in the QB half."""
    box(cell, name, x1, y1, x2, y2)
    box(cell, name, mx(x1), y1, mx(x2), y2)


def contact(cell, x, y, both_halves=True):
    f = both if both_halves else box
    f(cell, "Cont", x - CNT / 2, y - CNT / 2, x + CNT / 2, y + CNT / 2)


def via(cell, name, x, y, both_halves=True):
    f = both if both_halves else box
    f(cell, name, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


# The Q half (WBL, RBLA, RBLB) is on the left and the QB half, its mirror image, on the right, but
# for the two cross-coupling contacts in the middle. From the edge inwards: the read wordline
# contacts, the read pass pair, the pull-down and write pass device, and the pull-up in the NWell
# stripe on the centre line.
def draw_cell():
    c = ly.create_cell("rf_cell")
    # read pass pair: RBLA pad (lower edge) - RWLA - Q pad - RWLB - RBLB pad (upper edge)
    for yc in (0.0, YQ, CH):
        both(c, "Activ", XS2 - 0.15, yc - 0.15, XS2 + 0.15, yc + 0.15)
        contact(c, XS2, yc)
    both(c, "Activ", XS2 - 0.075, 0.15, XS2 + 0.075, CH - 0.15)
    for g in (GLO, GHI_R):
        yc = (g[0] + g[1]) / 2
        both(c, "GatPoly", XWL - 0.15, g[0], XS2 + 0.075 + 0.18, g[1])        # gate and end cap
        both(c, "GatPoly", XWL - 0.15, yc - 0.15, XWL + 0.15, yc + 0.15)      # contact pad
        contact(c, XWL, yc)
        both(c, "Metal1", XWL - 0.14, yc - 0.165, XWL + 0.14, yc + 0.165)
        via(c, "Via1", XWL, yc)
    # read wordline stacks: Metal2 pads to the cell edge, joining the next column's, Via2 to Metal3
    for name, yc in (("RWLA", (GLO[0] + GLO[1]) / 2), ("RWLB", (GHI_R[0] + GHI_R[1]) / 2)):
        t = TRK[name]
        lo, hi = min(yc, t) - 0.125, max(yc, t) + 0.125
        both(c, "Metal2", 0.0, lo, XWL + 0.19, hi)
        via(c, "Via2", XWL, t)
    # bitline contacts of the read pair
    both(c, "Metal1", XS2 - 0.13, -0.175, XS2 + 0.13, 0.175)                 # RBLA, shared below
    via(c, "Via1", M2X["RBLA"], 0.0)
    both(c, "Metal1", XS2 - 0.13, CH - 0.13, M2X["RBLB"] + 0.145, CH + 0.13)  # RBLB, shared above
    via(c, "Via1", M2X["RBLB"], CH)

    # pull-down (0.75) and write pass (0.3): VSS pad (lower edge) - pull-down - Q - WWL - WBL pad
    both(c, "Activ", XS1[0], -0.15, XS1[1], YQ + 0.15)
    both(c, "Activ", XWP[0], YQ + 0.15, XWP[1], CH + 0.15)
    for xc in (1.58, 1.96):
        contact(c, xc, 0.0)
        contact(c, xc, YQ)
    xw = (XWP[0] + XWP[1]) / 2
    contact(c, xw, CH)
    both(c, "Metal1", 1.45, -0.145, 2.09, 0.145)                             # VSSA, shared below
    via(c, "Via1", M2X["VSSA"], 0.0)
    both(c, "Metal1", xw - 0.13, CH - 0.175, xw + 0.13, CH + 0.175)          # WBL, shared above
    via(c, "Via1", M2X["WBL"], CH)
    # write wordline: gate on the narrow part, contact stack to Metal3 beside it
    yw = (GHI_W[0] + GHI_W[1]) / 2
    both(c, "GatPoly", XWP[0] - 0.18, GHI_W[0], XWW, GHI_W[1])
    both(c, "GatPoly", XWW - 0.15, yw - 0.15, XWW + 0.15, yw + 0.15)
    contact(c, XWW, yw)
    both(c, "Metal1", XWW - 0.15, yw - 0.155, XWW + 0.15, yw + 0.155)
    via(c, "Via1", XWW, yw)
    both(c, "Metal2", XWW - 0.105, TRK["WWL"] - 0.15, XWW + 0.105, yw + 0.145)
    via(c, "Via2", XWW, TRK["WWL"])

    # pull-up PMOS (0.3 x 0.5): VDD pad (lower edge) - gate - drain pad above the Q row, in the NWell
    # stripe; the gate widens the inverter's poly line locally
    both(c, "Activ", XP - 0.15, -0.15, XP + 0.15, YQP + 0.15)
    for yc in (0.0, YQP):
        contact(c, XP, yc)
    both(c, "GatPoly", XP - 0.33, YPG[0], XP + 0.33, YPG[1])
    both(c, "pSD", XP - 0.45, -0.18, XP + 0.45, YQP + 0.33)
    box(c, "NWell", XS1[1] + 0.31, -0.5, mx(XS1[1] + 0.31), CH + 0.5)
    both(c, "Metal1", XP - 0.13, -0.175, XP + 0.13, 0.175)                   # VDD, shared below
    via(c, "Via1", M2X["VDD"], 0.0)

    # inverter gates, one poly line through each half's pull-down and pull-up
    # The Q half's gate (QB) ends in a contact above its line, on the QB wire; the QB half's gate
    # (Q) ends in a contact below its line, on the Q wire, which passes under the QB wire.
    xlp, xrp = XP + 0.45, mx(XP) - 0.40
    box(c, "GatPoly", XS1[0] - 0.18, GLO[0], xlp + 0.065, GLO[1])
    box(c, "GatPoly", xlp - 0.15, GLO[0], xlp + 0.15, YQ + 0.15)
    contact(c, xlp, YQ, both_halves=False)
    box(c, "GatPoly", xrp - 0.065, GLO[0], mx(XS1[0] - 0.18), GLO[1])
    yrp = 0.445
    box(c, "GatPoly", xrp - 0.15, yrp - 0.15, xrp + 0.15, yrp + 0.15)
    contact(c, xrp, yrp, both_halves=False)
    # Q wire: read pair, pull-down and pull-up contacts, under the QB wire to the QB half's gate
    box(c, "Metal1", XS2 - 0.13, YQ - 0.08, XP + 0.13, YQ + 0.08)
    box(c, "Metal1", XP - 0.08, 0.355, XP + 0.08, YQP + 0.13)
    box(c, "Metal1", XP - 0.08, 0.355, xrp + 0.13, 0.535)
    # QB wire: its mirror, on to the Q half's gate contact
    box(c, "Metal1", xlp - 0.13, YQ - 0.08, mx(XS2 - 0.13), YQ + 0.08)
    box(c, "Metal1", mx(XP) - 0.08, YQ - 0.08, mx(XP) + 0.08, YQP + 0.13)

    # Metal2 bitlines and supplies, Metal3 wordlines, edge to edge: rows join by abutment, and so do
    # the wordlines of 16 columns side by side
    for name, x in M2X.items():
        both(c, "Metal2", x - 0.1, 0.0, x + 0.1, CH)
    for name, y in TRK.items():
        box(c, "Metal3", 0.0, y - 0.1, CW, y + 0.1)
    box(c, "prBoundary", 0.0, 0.0, CW, CH)
    return c


# --- tie rows -------------------------------------------------------------------------------------
# Ties above row 15, below row 0 and under every supply rail of the sense path keep every device
# within 20 um of a tie (latch-up rules LU.a and LU.b).
TH = 1.00


def draw_tie():
    """Above row 15, mirrored below row 0: a P+ tap under each VSS track, an N+ tap in the NWell
    stripe between the VDD tracks, the Metal2 tracks running through."""
    c = ly.create_cell("rf_tie")
    yt = 0.60
    both(c, "Activ", XS1[0], yt - 0.15, XS1[1], yt + 0.15)
    both(c, "pSD", XS1[0] - 0.03, yt - 0.18, XS1[1] + 0.03, yt + 0.18)
    for xc in (1.58, 1.96):
        contact(c, xc, yt)
    both(c, "Metal1", 1.45, yt - 0.145, X_VSS_TIE + 0.105, yt + 0.145)
    via(c, "Via1", X_VSS_TIE, yt)
    box(c, "NWell", XS1[1] + 0.31, 0.0, mx(XS1[1] + 0.31), TH)
    box(c, "Activ", 3.25, yt - 0.15, mx(3.25), yt + 0.15)
    for xc in (3.40, 3.80):
        contact(c, xc, yt, both_halves=False)
    box(c, "Metal1", XP - 0.13, yt - 0.145, mx(XP - 0.13), yt + 0.145)
    via(c, "Via1", M2X["VDD"], yt)
    for name, x in M2X.items():
        both(c, "Metal2", x - 0.1, 0.0, x + 0.1, TH)
    # Metal3 supply rails across the column, joining the next column's; VSS joins the halves' ties
    # through their own Metal2 stubs, because the VSSA tracks pass through apart from the ties
    both(c, "Metal2", X_VSS_TIE - 0.1, 0.09, X_VSS_TIE + 0.1, TH)
    # the rows' pull-up pSD, on to 0.18 past their VDD pads (pSD.c) at the column's ends
    both(c, "pSD", XP - 0.33, 0.0, XP + 0.33, 0.33)
    box(c, "Metal3", 0.0, 0.15, CW, 0.45)
    via(c, "Via2", X_VSS_TIE, 0.30)
    box(c, "Metal3", 0.0, 0.66, CW, 0.96)
    via(c, "Via2", M2X["VDD"], 0.81)
    box(c, "prBoundary", 0.0, 0.0, CW, TH)
    return c


# --- port A's sense path --------------------------------------------------------------------------
# Devices sit in rows on a grid of lanes, vertical tracks at LP pitch about the centre line (lane k
# at XC + k LP, k = -8..8). Every contact column and every gate sits on a lane, and its Metal2 wire,
# where it needs one, runs on that lane, so two nets meet only in the Metal3 channels between the
# rows (SACA and VBP across the whole width). Metal1 supply rails on taps and Metal4 supply straps
# cross the column. Matched pairs sit on lanes k and -k, mirror images about the centre line
# between RBLA (left) and RBLAB (right). The NWells reach 0.35 um past the column's sides, where
# the next column's NWells of the same rows merge with them.
LP = 0.41
W_EQ = 1.2      # XMEQ of circuits/rf_sense.sp, which gives its reason


def X(k):
    return XC + LP * k


class Sense:
    """The sense path's cell and its Metal2 lane use, to catch a clash early."""

    def __init__(self, cell):
        self.c = cell
        self.lanes = {}          # lane -> [(y1, y2, net)]

    # --- wires ------------------------------------------------------------------------------------
    def m2(self, net, k, y1, y2):
        """Metal2 on lane k between two via centres (0.145 beyond each for the vias' end caps)."""
        lo, hi = min(y1, y2) - 0.145, max(y1, y2) + 0.145
        if hi - lo < 0.72:                                  # M2.d minimum area
            mid = (lo + hi) / 2
            lo, hi = mid - 0.36, mid + 0.36
        for a, b, n in self.lanes.get(k, []):
            if n != net and lo < b + 0.21 and a < hi + 0.21:
                raise RuntimeError(f"lane {k}: {net} [{lo:.3f}, {hi:.3f}] meets {n} [{a:.3f}, {b:.3f}]")
        self.lanes.setdefault(k, []).append((lo, hi, net))
        box(self.c, "Metal2", X(k) - 0.1, lo, X(k) + 0.1, hi)

    def m2h(self, net, y, k1, k2):
        """A short Metal2 jog between lanes k1 and k2 at y (under no other Metal2)."""
        box(self.c, "Metal2", X(min(k1, k2)) - 0.1, y - 0.1, X(max(k1, k2)) + 0.1, y + 0.1)
        for k in range(min(k1, k2), max(k1, k2) + 1):
            self.lanes.setdefault(k, []).append((y - 0.1, y + 0.1, net))

    def m3(self, y, x1, x2):
        lo, hi = min(x1, x2) - 0.145, max(x1, x2) + 0.145
        if hi - lo < 0.72:
            mid = (lo + hi) / 2
            lo, hi = mid - 0.36, mid + 0.36
        box(self.c, "Metal3", lo, y - 0.1, hi, y + 0.1)

    def v1(self, x, y):
        box(self.c, "Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        box(self.c, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)

    def v2(self, x, y):
        box(self.c, "Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def v3(self, x, y):
        box(self.c, "Via3", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        box(self.c, "Metal3", x - 0.36, y - 0.1, x + 0.36, y + 0.1)

    def net(self, name, y, stubs):
        """A Metal3 track at y and Metal2 lane stubs [(lane, y of the via at the device)]."""
        xs = [X(k) for k, _ in stubs]
        self.m3(y, min(xs), max(xs))
        for k, yd in stubs:
            self.v2(X(k), y)
            if yd is not None:
                self.m2(name, k, yd, y)
                self.v1(X(k), yd)

    # --- devices ----------------------------------------------------------------------------------
    def chain(self, kind, k0, y, nets, widths, l=0.13, align="top", pads="below"):
        """One diffusion: contact columns on lanes k0, k0+2, ... and gates between them.
        nets alternate contact, gate, contact, ...; widths holds each gate's W. The Activ is aligned
        on y (its top or bottom edge). Gate contact pads sit beyond the other edge ("below" or
        "above"), or nowhere (None: the caller joins the gates). Returns {lane: (net, y1, y2)} for
        the contact columns' Metal1 and {lane: (net, y of the pad)} for the gates."""
        c = self.c
        sgn = -1 if align == "top" else 1
        ncol = (len(nets) + 1) // 2

        def band(h):
            return (y - h, y) if align == "top" else (y, y + h)

        def gate_band(w):
            if w >= 0.3:
                return band(w)
            a, b = band(0.3)
            return (a + (0.3 - w) / 2, b - (0.3 - w) / 2)

        hcol = [max([widths[i] for i in (j - 1, j) if 0 <= i < len(widths)] + [0.3]) for j in range(ncol)]
        hmax = max(hcol)
        edge_lo, edge_hi = band(hmax)
        cols, gates = {}, {}
        for j in range(ncol):
            k = k0 + 2 * j
            a, b = band(hcol[j])
            box(c, "Activ", X(k) - 0.15, a, X(k) + 0.15, b)
            n = max(1, int((hcol[j] - 0.30) / 0.34 + 1e-6) + 1)
            span = CNT + (n - 1) * 0.34
            y0 = (a + b) / 2 - span / 2
            for i in range(n):
                box(c, "Cont", X(k) - 0.08, y0 + i * 0.34, X(k) + 0.08, y0 + i * 0.34 + CNT)
            s1, s2 = y0 - 0.05, y0 + span + 0.05
            if s2 - s1 < 0.43:
                m = (s1 + s2) / 2
                s1, s2 = m - 0.215, m + 0.215
            box(c, "Metal1", X(k) - 0.105, s1, X(k) + 0.105, s2)
            cols[k] = (nets[2 * j], s1, s2)
        for i, w in enumerate(widths):
            k = k0 + 2 * i + 1
            a, b = gate_band(w)
            box(c, "Activ", X(k - 1), a, X(k + 1), b)
            p1, p2 = a - 0.18, b + 0.18
            yp = None
            if pads == "below":
                yp = edge_lo - 0.22
                p1 = yp
            elif pads == "above":
                yp = edge_hi + 0.22
                p2 = yp
            box(c, "GatPoly", X(k) - l / 2, p1, X(k) + l / 2, p2)
            if yp is not None:
                self.gate_pad(X(k), yp)
            gates[k] = (nets[2 * i + 1], yp)
        if kind == "p":
            box(c, "pSD", X(k0) - 0.33, edge_lo - 0.3, X(k0 + 2 * (ncol - 1)) + 0.33, edge_hi + 0.3)
        return cols, gates

    def gate_pad(self, x, y):
        box(self.c, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        box(self.c, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(self.c, "Metal1", x - 0.12, y - 0.19, x + 0.12, y + 0.19)

    def rail(self, net, y, x1=0.0, x2=CW):
        """A Metal1 supply rail from x1 to x2: on a tap for VDD (N+ in the NWell) and VSS (P+), bare
        for the switched rails VDDV and VSSP, which must not touch the wells."""
        c = self.c
        box(c, "Metal1", x1, y - 0.15, x2, y + 0.15)
        if net not in ("VDD", "VSS"):
            return
        a1, a2 = max(x1, 0.15), min(x2, CW - 0.15)
        box(c, "Activ", a1, y - 0.15, a2, y + 0.15)
        xk = a1 + 0.2
        while xk + 0.16 <= a2 - 0.07:
            box(c, "Cont", xk, y - 0.08, xk + 0.16, y + 0.08)
            xk += 0.5
        if net == "VSS":
            box(c, "pSD", a1 - 0.15, y - 0.18, a2 + 0.15, y + 0.18)

    def strap(self, k, y1, y2):
        box(self.c, "Metal1", X(k) - 0.105, min(y1, y2), X(k) + 0.105, max(y1, y2))

    def logic(self, yg, pchains, nchains, gates):
        """A row of logic gates: PMOS above, NMOS below, one poly line per input through both, its
        contact in the gap at yg. pchains/nchains: (k0, nets, widths[, l]); gates: {lane: l}."""
        out = {}
        for k0, nets, widths, *l in pchains:
            cols, _ = self.chain("p", k0, yg + 0.36, nets, widths, l[0] if l else 0.13, "bottom", None)
            out.update({("p", k): v for k, v in cols.items()})
        for k0, nets, widths, *l in nchains:
            cols, _ = self.chain("n", k0, yg - 0.36, nets, widths, l[0] if l else 0.13, "top", None)
            out.update({("n", k): v for k, v in cols.items()})
        xs = [X(k0) for k0, *_ in pchains] + [X(k0 + len(n) - 1) for k0, n, *_ in pchains]
        if xs:
            box(self.c, "pSD", min(xs) - 0.33, yg + 0.06, max(xs) + 0.33, yg + 0.36 + 0.3 +
                max(max(w) for _, _, w, *_ in pchains))
        for k, l in gates.items():
            box(self.c, "GatPoly", X(k) - l / 2, yg - 0.36, X(k) + l / 2, yg + 0.36)
            self.gate_pad(X(k), yg)
        return out


# SO and SOB are drawn short and alike (about 1.3 fF of wire each, extracted). Each is one Metal1
# strap on its drains (SO lane -1, SOB lane 1) and one poly line on its gates (SO lane 2, SOB
# lane -2) from the cross-coupled PMOS through the NMOS pair to its NAND, the two joined by a poly
# branch and a contact on the centre line (SOB's one step lower). Keep them mirror images and out
# of Metal2 and Metal3, because an unequal load is an offset of the amplifier.
def draw_sense():
    c = ly.create_cell("rf_sense_a")
    s = Sense(c)
    ym = lambda k, cc: (cc[k][1] + cc[k][2]) / 2
    # VDD rail on an N+ tap at the top, the NWell of the two PMOS rows below reaching up to it
    yr_top = -0.45
    s.rail("VDD", yr_top)
    # --- row 1, clamps and equalizer --------------------------------------------------------------
    y1 = yr_top - 0.65
    c1, g1 = {}, {}
    for k0, nets in ((-8, ["RBL", "VBP", "VDD", "VBP", "RBL"]), (4, ["RBLB", "VBP", "VDD", "VBP", "RBLB"])):
        a, b = s.chain("p", k0, y1, nets, [1.5, 1.5])
        c1.update(a); g1.update(b)
    a, b = s.chain("p", -1, y1, ["RBL", "VSS", "RBLB"], [W_EQ])
    c1.update(a); g1.update(b)
    for k in (-6, 6):
        s.strap(k, c1[k][2], yr_top)
    # channel 1: VBP (port, full width), VSS (equalizer gate), RBL and RBLB
    yp1 = min(g1[k][1] for k in (-7, 0))
    t = [yp1 - 0.55, yp1 - 1.05, yp1 - 1.55]
    s.m3(t[0], 0.0, CW)                                  # VBP
    for k in (-7, -5, 5, 7):
        s.m2("VBP", k, g1[k][1], t[0]); s.v1(X(k), g1[k][1]); s.v2(X(k), t[0])
    s.m3(t[1], 0.0, CW)                                  # VSS
    s.m2("VSS", 0, g1[0][1], t[1]); s.v1(X(0), g1[0][1]); s.v2(X(0), t[1])
    # --- row 2, input switches and cross-coupled PMOS ---------------------------------------------
    # switches outside, PMOS pair inside, bottoms aligned:
    # RBL(-5) S A(-3) SOB SO(-1) | SOB(1) SO AB(3) S RBLB(5)
    y2b = t[2] - 0.55 - 1.5
    c2 = {}
    a, _ = s.chain("p", -5, y2b, ["RBL", "S", "A", "SOB", "SO"], [1.5, 1.0], align="bottom", pads=None)
    c2.update(a)
    a, _ = s.chain("p", 1, y2b, ["SOB", "SO", "AB", "S", "RBLB"], [1.0, 1.5], align="bottom", pads=None)
    c2.update(a)
    box(c, "pSD", X(-5) - 0.33, y2b - 0.3, X(5) + 0.33, y2b + 1.8)
    box(c, "NWell", -0.35, y2b - 0.31, CW + 0.35, 0.0)
    yps = y2b - 0.22                                     # the input switches' gate pads (S)
    for k in (-4, 4):
        s.gate_pad(X(k), yps)
    # bitlines on lanes -8 and 8 from the column above to channel 1's track, with stubs to it from
    # the clamp's and equalizer's contacts and the input switch's source
    for sign, name in ((-1, "RBL"), (1, "RBLB")):
        kk = 8 * sign
        s.m2(name, kk, 0.0, t[2])
        s.v1(X(kk), ym(kk, c1)); s.v2(X(kk), t[2])
        s.m3(t[2], X(kk), X(sign))
        for k in (4 * sign, sign):
            s.m2(name, k, ym(k, c1), t[2]); s.v1(X(k), ym(k, c1)); s.v2(X(k), t[2])
        k = 5 * sign
        s.m2(name, k, t[2], ym(k, c2)); s.v1(X(k), ym(k, c2)); s.v2(X(k), t[2])
    # --- cross-coupling under row 2 ---------------------------------------------------------------
    # SO's gate line (lane 2) by a poly branch to a contact on the centre line, Metal1 on to SO's
    # strap (lane -1); SOB's the mirror image one step lower
    ya, yb = y2b - 0.22, y2b - 0.78
    for sg, yy in ((1, ya), (-1, yb)):
        box(c, "GatPoly", X(0), yy - 0.075, X(2 * sg) - sg * 0.065, yy + 0.075)
        s.gate_pad(X(0), yy)
        box(c, "Metal1", min(X(0), X(-sg)) - 0.105 * (sg > 0), yy - 0.1, max(X(0), X(-sg)) + 0.105 * (sg < 0), yy + 0.1)
    # --- row 3, cross-coupled NMOS and balance ----------------------------------------------------
    # the NMOS pair's columns under row 2's, the balance devices at its foot
    y3t = y2b - 1.0
    y3m = y3t - 1.0
    c3 = {}
    a, _ = s.chain("n", -3, y3t, ["VSS", "SOB", "SO"], [1.0], align="top", pads=None)
    c3.update(a)
    a, _ = s.chain("n", 1, y3t, ["SOB", "SO", "VSS"], [1.0], align="top", pads=None)
    c3.update(a)
    # SO and SOB straps: row 2's drain to row 3's drain, Metal1 on lanes -1 and 1
    for k in (-1, 1):
        s.strap(k, c3[k][2], c2[k][1])
    # XMBE (SO - SOB, 0.15) across the centre at the foot of the band, gate on lane 0; XMB1 and XMB2
    # (0.15) as stems down from the SO and SOB columns under one horizontal gate (S), VSS pads below
    box(c, "Activ", X(-1), y3m, X(1), y3m + 0.15)
    box(c, "GatPoly", X(0) - 0.065, y3m - 0.22, X(0) + 0.065, y3m + 0.33)
    ysp = y3m - 0.22                                     # S contact of the balance gates
    s.gate_pad(X(0), ysp)
    box(c, "GatPoly", X(-1) - 0.15, y3m - 0.50, X(1) + 0.15, y3m - 0.37)
    yvp = y3m - 0.72                                     # the stems' VSS contacts
    for sg in (-1, 1):
        xs0 = X(sg) - sg * 0.105                         # the stem's centre (0.15 wide), inner side
        box(c, "Activ", xs0 - 0.075, yvp, xs0 + 0.075, y3m + 0.01)
        box(c, "Activ", xs0 - 0.15, yvp - 0.15, xs0 + 0.15, yvp + 0.15)
        box(c, "Cont", xs0 - 0.08, yvp - 0.08, xs0 + 0.08, yvp + 0.08)
        # VSS: the stem's contact, row 3's VSS column (lane 3) and the VSS strap on lane 6
        box(c, "Metal1", min(xs0, X(6 * sg)) - 0.13, yvp - 0.12, max(xs0, X(6 * sg)) + 0.13, yvp + 0.12)
        s.strap(3 * sg, c3[3 * sg][1], yvp)
    # --- phase node S -----------------------------------------------------------------------------
    # a track under row 3 to the switches' gates, the balance gates and the NOR's output
    yS = y3m - 1.13
    s.net("S", yS, [(-4, yps), (0, ysp), (4, yps), (7, None)])
    # --- set and reset NANDs ----------------------------------------------------------------------
    # NMOS under row 3, PMOS below, SAC pads between; the set NAND on the right (its SO input is
    # lane 2's line), the reset NAND its mirror image on the left
    ynt = y3m - 1.10
    ygn = ynt - 1.0 - 0.36
    cn, cp = {}, {}
    for k0, nn, pn in ((1, ["SETN", "SO", "GS", "SAC", "VSS"], ["VDD", "SO", "SETN", "SAC", "VDD"]),
                       (-5, ["VSS", "SAC", "GR", "SOB", "RSTN"], ["VDD", "SAC", "RSTN", "SOB", "VDD"])):
        a, _ = s.chain("n", k0, ygn + 0.36, nn, [1.0, 1.0], align="bottom", pads=None)
        cn.update(a)
        a, _ = s.chain("p", k0, ygn - 0.36, pn, [0.5, 0.5], align="top", pads=None)
        cp.update(a)
    box(c, "pSD", X(-5) - 0.33, ygn - 0.36 - 0.8, X(5) + 0.33, ygn - 0.06)
    for k in (-4, 4):
        box(c, "GatPoly", X(k) - 0.065, ygn - 0.36, X(k) + 0.065, ygn + 0.36)
        s.gate_pad(X(k), ygn)
    # SO's and SOB's gate lines: row 2's top down to the NAND's PMOS
    for k in (-2, 2):
        box(c, "GatPoly", X(k) - 0.065, ygn - 0.36 - 0.5 - 0.18, X(k) + 0.065, y2b + 1.0 + 0.18)
    # SETN: NMOS lane 1 to PMOS lane 3 in Metal1 across the gap; RSTN the mirror image
    for sg in (-1, 1):
        s.strap(sg, cn[sg][1], ygn - 0.1)
        box(c, "Metal1", min(X(sg), X(3 * sg)) - 0.105, ygn - 0.1, max(X(sg), X(3 * sg)) + 0.105, ygn + 0.1)
        s.strap(3 * sg, ygn, cp[3 * sg][2])
    # VSS of the NANDs' NMOS up to the stems' VSS wire
    for k in (-5, 5):
        s.strap(k, cn[k][2], yvp)
    # SAC: the port's track (full width) over the gap, stacked down to the two SAC gates
    s.m3(ygn, 0.0, CW)
    for k in (-4, 4):
        s.m2("SAC", k, ygn, ygn); s.v1(X(k), ygn); s.v2(X(k), ygn)
    yvn = ygn - 0.36 - 0.5 - 0.49
    s.rail("VDD", yvn)
    box(c, "NWell", -0.35, yvn - 0.45, CW + 0.35, ygn)
    for k in (-5, -1, 1, 5):
        s.strap(k, cp[k][1], yvn)

    def logic_rails(yg, wp, wn, split=None):
        """A logic row's supply rails above its PMOS (width wp) and below its NMOS (width wn), and its
        NWell across the column, reaching 0.35 um past each side; returns the rails' y. The NMOS
        sources are on VSSP. With split, both rails part at that x: right of it the PMOS rail is
        VDDV and the NMOS rail VSS on a tap (the RD driver's)."""
        yv, yvs = yg + 0.36 + wp + 0.49, yg - 0.36 - wn - 0.50
        if split is None:
            s.rail("VDD", yv)
            s.rail("VSSP", yvs)
        else:
            s.rail("VDD", yv, 0.0, split - 0.1)
            s.rail("VDDV", yv, split + 0.1, CW)
            s.rail("VSSP", yvs, 0.0, split - 0.1)
            s.rail("VSS", yvs, split + 0.1, CW)
        box(c, "NWell", -0.35, yg, CW + 0.35, yv + 0.45)
        return yv, yvs

    mid = lambda L, side, k: (L[(side, k)][1] + L[(side, k)][2]) / 2
    # --- channel 5 --------------------------------------------------------------------------------
    # S and SAC on down, SETN and RSTN to the latch, QL and QLB across it
    t5 = {"S": yvn - 0.55, "SAC": yvn - 0.55, "SETN": yvn - 1.05, "RSTN": yvn - 1.05,
          "QL": yvn - 1.55, "QLB": yvn - 2.05}
    # --- logic row 2, SR latch and the RD path's inverter -----------------------------------------
    # QLB NAND (2x) on the left, QL NAND (2x) on the right, and between them the inverter from QL to
    # RX (PMOS 0.6, NMOS 0.3): sources on lane 0, off this row's rails, RX on lane 2
    yv2 = t5["QLB"] - 0.55
    yg2 = yv2 - 0.36 - 1.0 - 0.49
    L2 = s.logic(yg2,
                 [(-8, ["VDD", "RSTN", "QLB", "QL", "VDD"], [1.0, 1.0]),
                  (0, ["VDDV", "QL", "RX"], [0.6]),
                  (4, ["VDD", "QLB", "QL", "SETN", "VDD"], [1.0, 1.0])],
                 [(-8, ["QLB", "RSTN", "LB", "QL", "VSS"], [1.0, 1.0]),
                  (0, ["VSS", "QL", "RX"], [0.3]),
                  (4, ["VSS", "QLB", "LA", "SETN", "QL"], [1.0, 1.0])],
                 {-7: 0.13, -5: 0.13, 1: 0.13, 5: 0.13, 7: 0.13})
    yv2, yvs2 = logic_rails(yg2, 1.0, 1.0)
    for k in (-8, -4, 4, 8):
        s.strap(k, L2[("p", k)][2], yv2)
    for k in (-4, 4):
        s.strap(k, L2[("n", k)][1], yvs2)
    # S: lane 7 from its track to channel 5, lane 2 on down to the NOR in logic row 3
    s.m2("S", 7, yS, t5["S"]); s.v2(X(7), t5["S"])
    s.net("S", t5["S"], [(7, None), (2, None)])
    # SAC: lane -8 from the port's track to channel 5, lane -2 on down to channel 6
    s.m2("SAC", -8, ygn, t5["SAC"]); s.v2(X(-8), ygn); s.v2(X(-8), t5["SAC"])
    s.net("SAC", t5["SAC"], [(-8, None), (-2, None)])
    # SETN: NAND PMOS lane 3 down to channel 5, to the QL NAND's gate (lane 7); RSTN its mirror
    for sg, name in ((1, "SETN"), (-1, "RSTN")):
        s.v1(X(3 * sg), ym(3 * sg, cp))
        s.m2(name, 3 * sg, ym(3 * sg, cp), t5[name])
        s.net(name, t5[name], [(3 * sg, None), (7 * sg, yg2)])
    # QL: P lane 6 up to channel 5 and down to N lane 8, to the QLB NAND's gate (lane -5); QLB: P
    # lane -6, N lane -8, to the QL NAND's gate (lane 5)
    for sg, name, gk in ((1, "QL", -5), (-1, "QLB", 5)):
        yp = mid(L2, "p", 6 * sg)
        yn = mid(L2, "n", 8 * sg)
        s.v1(X(6 * sg), yp)
        s.m2(name, 6 * sg, t5[name], yn)
        s.m2h(name, yn, 6 * sg, 8 * sg)
        s.v1(X(8 * sg), yn)
        s.m2(name, 8 * sg, yn, yn)
        s.net(name, t5[name], [(6 * sg, None), (gk, yg2)])
    # the inverter: QL down lane 1 to its gate; RX strapped on lane 2, under S's Metal2, and across
    # to lane 3 between the gate pads; its sources by Metal3 to the Metal4 straps, VDDV on lane 8
    # and VSS on lane 4
    s.net("QL", t5["QL"], [(1, yg2)])
    s.strap(2, L2[("n", 2)][2], L2[("p", 2)][1])
    box(c, "Metal1", X(2) - 0.105, yg2 - 0.1, X(3) + 0.105, yg2 + 0.1)
    for name, side, kk in (("VDDV", "p", 8), ("VSS", "n", 4)):
        yy = mid(L2, side, 0)
        s.v1(X(0), yy)
        s.m2(name, 0, yy, yy)
        s.v2(X(0), yy)
        s.m3(yy, X(0), X(kk))
        box(c, "Via3", X(kk) - VIA / 2, yy - VIA / 2, X(kk) + VIA / 2, yy + VIA / 2)
    # --- channel 6 --------------------------------------------------------------------------------
    # RX to the RD driver, SAC to the NOR and the delay, SACD from the delay
    t6 = {"RX": yvs2 - 0.55, "SAC": yvs2 - 1.05, "SACD": yvs2 - 1.55}
    # --- logic row 3, SAC delay, NOR and RD driver ------------------------------------------------
    # delay inverters (long channel) on the left, NOR for S in the centre, RD driver on the right in
    # two fingers (PMOS 1.2 + 1.2, NMOS 0.8 + 0.8)
    yv3 = t6["SACD"] - 0.55
    yg3 = yv3 - 0.36 - 1.2 - 0.49
    L3 = s.logic(yg3,
                 [(-8, ["SACB1", "SAC", "VDD", "SACB1", "SACD"], [0.3, 0.3], 0.3),
                  (-2, ["VDD", "SAC", "SX", "SACD", "S"], [0.5, 0.5]),
                  (4, ["VDDV", "RX", "RD", "RX", "VDDV"], [1.2, 1.2])],
                 [(-8, ["SACB1", "SAC", "VSS", "SACB1", "SACD"], [0.15, 0.15], 0.3),
                  (-2, ["VSS", "SAC", "S", "SACD", "VSS"], [0.8, 0.3]),
                  (4, ["VSS", "RX", "RD", "RX", "VSS"], [0.8, 0.8])],
                 {-7: 0.3, -5: 0.3, -1: 0.13, 1: 0.13, 5: 0.13, 7: 0.13})
    yv3, yvs3 = logic_rails(yg3, 1.2, 0.8, split=X(3))
    for k in (-6, -2, 4, 8):
        s.strap(k, L3[("p", k)][2], yv3)
    for k in (-6, -2, 2, 4, 8):
        s.strap(k, L3[("n", k)][1], yvs3)
    for k in (-8, -4, 6):
        s.strap(k, L3[("n", k)][2], L3[("p", k)][1])
    # channel 6
    s.net("RX", t6["RX"], [(3, yg2), (5, yg3), (7, yg3)])
    s.m2("SAC", -2, t5["SAC"], t6["SAC"])
    s.net("SAC", t6["SAC"], [(-2, None), (-7, yg3), (-1, yg3)])
    s.net("SACD", t6["SACD"], [(-4, mid(L3, "p", -4)), (1, yg3)])
    # SACB1: the first inverter's output (lane -8) to the second's gate (lane -5)
    yn = mid(L3, "n", -8)
    s.v1(X(-5), yg3)
    s.m2("SACB1", -5, yg3, yn)
    s.m2h("SACB1", yn, -8, -5)
    s.v1(X(-8), yn)
    s.m2("SACB1", -8, yn, yn)
    # S: the NOR's outputs (N lane 0, P lane 2) up lane 2 to channel 5
    yn = mid(L3, "n", 0)
    s.v1(X(0), yn)
    s.m2("S", 0, yn, yn)
    s.m2h("S", yn, 0, 2)
    s.v1(X(2), mid(L3, "p", 2))
    s.m2("S", 2, yn, t5["S"])
    # --- RD keeper ------------------------------------------------------------------------------
    # XRK (0.15) under the VSS tap: RD on lane 6, SLEEP's gate on lane 7, VSS on lane 8 up to the
    # tap
    ykt = yvs3 - 0.6
    ck, gk = s.chain("n", 6, ykt, ["RD", "SLEEP", "VSS"], [0.15], align="top", pads="below")
    s.strap(8, ck[8][2], yvs3)
    ybot = gk[7][1] - 0.8
    s.v1(X(6), mid(L3, "n", 6))
    s.v1(X(6), (ck[6][1] + ck[6][2]) / 2)
    s.m2("RD", 6, mid(L3, "n", 6), ybot + 0.145)
    s.v1(X(7), gk[7][1])
    s.m2("SLEEP", 7, gk[7][1], ybot + 0.145)
    # --- supplies ---------------------------------------------------------------------------------
    # Metal4 straps: VDD on lane 0, VSS on lanes -4 and 4, VSSP on lanes -6 and 6 (both pairs
    # mirror images, so that SO and SOB see the same), VDDV on lane 8 to the RD driver's rail and
    # the inverter alone. VDD and VSS go on up through the foot to the tie row.
    box(c, "Metal4", X(0) - 0.15, ybot, X(0) + 0.15, 0.0)
    for k in (-4, 4):
        box(c, "Metal4", X(k) - 0.15, ybot, X(k) + 0.15, 0.0)
        s.v3(X(k), t[1])
    for k in (-6, 6):
        box(c, "Metal4", X(k) - 0.15, ybot, X(k) + 0.15, yvp + 0.3)
    box(c, "Metal4", X(8) - 0.15, ybot, X(8) + 0.15, mid(L2, "p", 0) + 0.3)
    for name, k, ys in (("VDD", 0, (yr_top, yvn, yv2, yv3)), ("VSSP", -6, (yvp, yvs2, yvs3)),
                        ("VSSP", 6, (yvp, yvs2)), ("VSS", 4, (yvs3,))):
        for yy in ys:
            s.v1(X(k), yy)
            s.m2(name, k, yy, yy)
            s.v2(X(k), yy)
            s.v3(X(k), yy)
    # VDDV: its Metal3 pad kept inside the column, clear of the next column's
    s.v1(X(8), yv3)
    s.m2("VDDV", 8, yv3, yv3)
    s.v2(X(8), yv3)
    box(c, "Via3", X(8) - VIA / 2, yv3 - VIA / 2, X(8) + VIA / 2, yv3 + VIA / 2)
    box(c, "Metal3", X(8) - 0.5, yv3 - 0.1, CW - 0.1, yv3 + 0.1)
    # the bitlines come down from the column's tracks (x 0.75 and 6.45) to lanes -8 and 8
    for sg in (-1, 1):
        xa = XC + sg * (XC - M2X["RBLA"])
        box(c, "Metal2", min(xa, X(8 * sg)) - 0.1, -0.25, max(xa, X(8 * sg)) + 0.1, -0.05)
        box(c, "Metal2", xa - 0.1, -0.25, xa + 0.1, 0.0)
    box(c, "prBoundary", 0.0, ybot, CW, 0.0)
    PORTS = {"RBL": (X(-8), -0.6, "Metal2"), "RBLB": (X(8), -0.6, "Metal2"),
             "SAC": (0.3, ygn, "Metal3"), "VBP": (0.3, t[0], "Metal3"),
             "RD": (X(6), ybot + 0.1, "Metal2"), "SLEEP": (X(7), ybot + 0.1, "Metal2"),
             "VDD": (X(0), ybot + 0.3, "Metal4"), "VSS": (X(-4), ybot + 0.3, "Metal4"),
             "VSSP": (X(-6), ybot + 0.3, "Metal4"), "VDDV": (X(8), ybot + 0.3, "Metal4")}
    YSO = (ya + yb) / 2                # where the SO and SOB straps are labelled
    return c, s, locals()


# --- footer and VSSA clamp ------------------------------------------------------------------------
# Between the lower tie row and the sense path, so that the VSSA tracks come straight down into it.
# Thick-oxide NMOS: the footer as 16 horizontal fingers of 6 um under one poly comb (gate WAKE),
# source and drain rows alternating (VSS on Metal2 at x 2.45 and 4.75, VSSA on the VSSA tracks),
# and below it the clamp. The
# bitlines pass through on their tracks, and the VDD and VSS straps on Metal4 reach the tie row.
# The clamp is three 5.7 um devices in series on three strips, gates on VSSA.
NF, WF, LF = 16, 6.0, 0.45      # footer fingers, their width and length (rf_foot.sp)
LCL = 5.7                       # each of the clamp's two devices
XF = (0.75, 0.75 + WF)          # footer diffusion
X_VSS_FOOT = (X_VSS_TIE, CW - X_VSS_TIE)


def draw_foot():
    c = ly.create_cell("rf_foot")
    ya = -0.75                                   # 0.62 clear of the tie row's NWell above
    pitch = 0.38 + LF
    rows = [ya - 0.19 - i * pitch for i in range(NF + 1)]
    yb = ya - 0.38 - NF * pitch
    box(c, "Activ", XF[0], yb, XF[1], ya)
    # gates, joined by a poly spine on the left with a contact at each finger
    for i in range(NF):
        g1 = ya - 0.38 - i * pitch
        box(c, "GatPoly", 0.27, g1 - LF, XF[1] + 0.18, g1)
        box(c, "Cont", 0.34, g1 - LF / 2 - 0.08, 0.50, g1 - LF / 2 + 0.08)
    box(c, "GatPoly", 0.27, yb + 0.38, 0.57, ya - 0.38)
    box(c, "Metal1", 0.32, yb + 0.38, 0.52, -0.205)
    # source and drain rows: even rows VSS, odd rows VSSA
    for i, yc in enumerate(rows):
        box(c, "Metal1", XF[0] + 0.08, yc - 0.145, XF[1] - 0.08, yc + 0.145)
        xk = XF[0] + 0.17
        while xk + 0.16 <= XF[1] - 0.1:
            box(c, "Cont", xk, yc - 0.08, xk + 0.16, yc + 0.08)
            xk += 0.34
        for x in (X_VSS_FOOT if i % 2 == 0 else (M2X["VSSA"], mx(M2X["VSSA"]))):
            box(c, "Via1", x - VIA / 2, yc - VIA / 2, x + VIA / 2, yc + VIA / 2)
    # WAKE: the spine's Metal1 to the port's Metal3 track across the column
    yw = -0.35
    box(c, "Metal1", 0.32, yw - 0.145, XC + 0.105, yw + 0.145)
    box(c, "Via1", XC - VIA / 2, yw - VIA / 2, XC + VIA / 2, yw + VIA / 2)
    box(c, "Metal2", XC - 0.4, yw - 0.1, XC + 0.4, yw + 0.1)
    box(c, "Via2", XC - VIA / 2, yw - VIA / 2, XC + VIA / 2, yw + VIA / 2)
    box(c, "Metal3", 0.0, yw - 0.1, CW, yw + 0.1)

    # clamp: VSSA - MID1 on the upper strip (left to right), MID1 - MID2 back on the middle one,
    # MID2 - VSS on the lower
    c1, c2, c3 = yb - 1.3, yb - 2.3, yb - 3.3
    xp = (0.37, 0.75, 0.75 + LCL, 1.13 + LCL)
    for yc in (c1, c2, c3):
        box(c, "Activ", xp[0], yc - 0.15, xp[3], yc + 0.15)
        box(c, "GatPoly", xp[1], yc - 0.33, xp[2], yc + 0.33)
        for x in ((xp[0] + xp[1]) / 2, (xp[2] + xp[3]) / 2):
            box(c, "Cont", x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
    xl, xr = (xp[0] + xp[1]) / 2, (xp[2] + xp[3]) / 2
    box(c, "GatPoly", XC - 0.15, c3 + 0.33, XC + 0.15, c1 - 0.33)            # the gates joined
    ytab = c1 + 0.53
    box(c, "GatPoly", XC - 0.15, c1 + 0.33, XC + 0.15, ytab + 0.15)          # VSSA contact
    box(c, "Cont", XC - 0.08, ytab - 0.08, XC + 0.08, ytab + 0.08)
    box(c, "Metal1", xl - 0.1, ytab - 0.145, XC + 0.13, ytab + 0.145)
    box(c, "Metal1", xl - 0.1, c1 - 0.13, xl + 0.1, ytab)
    box(c, "Via1", M2X["VSSA"] - VIA / 2, ytab - VIA / 2, M2X["VSSA"] + VIA / 2, ytab + VIA / 2)
    box(c, "Metal1", xr - 0.1, c2 - 0.13, xr + 0.1, c1 + 0.13)                 # MID1
    box(c, "Metal1", xl - 0.1, c3 - 0.13, xl + 0.1, c2 + 0.13)                 # MID2
    box(c, "TGO", 0.10, c3 - 0.5, CW - 0.10, ya + 0.34)

    # substrate tie at the foot, 0.24 clear of the sense path's NWell below
    yr = c3 - 1.0
    box(c, "Metal1", 0.0, yr - 0.15, CW, yr + 0.15)
    box(c, "Activ", 0.15, yr - 0.15, CW - 0.15, yr + 0.15)
    xk = 0.35
    while xk + 0.16 <= CW - 0.22:
        box(c, "Cont", xk, yr - 0.08, xk + 0.16, yr + 0.08)
        xk += 0.5
    box(c, "pSD", 0.0, yr - 0.18, CW, yr + 0.18)
    box(c, "Metal1", xr - 0.1, yr, xr + 0.1, c3 + 0.13)                       # clamp's VSS
    ybot = yr - 0.45

    # Metal2: bitlines through, VSSA tracks down to the last drain row (the left one on to the
    # clamp)
    # and VSS from the tie row down to the substrate tie
    for x in (M2X["RBLA"], mx(M2X["RBLA"])):
        box(c, "Metal2", x - 0.1, ybot, x + 0.1, 0.0)
    box(c, "Metal2", M2X["VSSA"] - 0.1, ytab - 0.145, M2X["VSSA"] + 0.1, 0.0)
    box(c, "Metal2", mx(M2X["VSSA"]) - 0.1, rows[-2] - 0.145, mx(M2X["VSSA"]) + 0.1, 0.0)
    for x in X_VSS_FOOT:
        box(c, "Metal2", x - 0.1, yr - 0.145, x + 0.1, 0.0)
        box(c, "Via1", x - VIA / 2, yr - VIA / 2, x + VIA / 2, yr + VIA / 2)
        box(c, "Via2", x - VIA / 2, yr - VIA / 2, x + VIA / 2, yr + VIA / 2)
    # Metal4 straps on to the tie row's rails (VDD at y 0.19, VSS at 0.70 in this frame), VSS also
    # to its Metal2 lines at the substrate tie
    box(c, "Metal4", X(0) - 0.15, ybot, X(0) + 0.15, TH)
    box(c, "Via3", X(0) - VIA / 2, 0.19 - VIA / 2, X(0) + VIA / 2, 0.19 + VIA / 2)
    for k, x in ((-4, X_VSS_FOOT[0]), (4, X_VSS_FOOT[1])):
        box(c, "Metal4", X(k) - 0.15, ybot, X(k) + 0.15, TH)
        box(c, "Via3", X(k) - VIA / 2, 0.70 - VIA / 2, X(k) + VIA / 2, 0.70 + VIA / 2)
        box(c, "Via3", X(k) - VIA / 2, yr - VIA / 2, X(k) + VIA / 2, yr + VIA / 2)
        box(c, "Metal3", min(x, X(k)) - 0.2, yr - 0.1, max(x, X(k)) + 0.2, yr + 0.1)
    box(c, "prBoundary", 0.0, ybot, CW, 0.0)
    return c, ybot, yw


# --- column ---------------------------------------------------------------------------------------
def row_y(r, name):
    """The y of row r's Metal3 wordline name (odd rows are mirrored)."""
    return r * CH + TRK[name] if r % 2 == 0 else (r + 1) * CH - TRK[name]


cell = draw_cell()
tie = draw_tie()
sense, _, SV = draw_sense()
foot, yfoot, ywake = draw_foot()

# rf_colcore of circuits/rf_colcore.sp: under row 0 the tie row, the footer and clamp, and port A's
# sense path
top = ly.create_cell("rf_colcore")
place(top, tie, 0.0, 0.0, mirror=True)     # ties below row 0
place(top, foot, 0.0, -TH)
ys = -TH + yfoot                           # the sense path's top edge
place(top, sense, 0.0, ys)
# rows 0 to 15 upwards, odd rows mirrored about their lower edge: each row shares its lower contacts
# (RBLA, VSS, VDD) with one neighbour and its upper ones (RBLB, WBL) with the other
for r in range(16):
    place(top, cell, 0.0, (r + (r % 2)) * CH, mirror=bool(r % 2))
place(top, tie, 0.0, 16 * CH)              # ties above row 15

# ports labelled on metal: wordlines at the left edge, the column's bitlines at its top, the sense
# path's signals and supplies at the foot
for r in range(16):
    for name in ("WWL", "RWLA", "RWLB"):
        label(top, "Metal3", f"{name}{r}", 0.1, row_y(r, name))
ytop = 16 * CH + TH - 0.2
for name in ("WBL", "RBLB"):
    label(top, "Metal2", name, M2X[name], ytop)
    label(top, "Metal2", MIRROR_NAME[name], mx(M2X[name]), ytop)
P = SV["PORTS"]
label(top, "Metal3", "SACA", P["SAC"][0], ys + P["SAC"][1])
label(top, "Metal3", "VBP", P["VBP"][0], ys + P["VBP"][1])
label(top, "Metal2", "RDA", P["RD"][0], ys + P["RD"][1])
label(top, "Metal2", "SLEEP", P["SLEEP"][0], ys + P["SLEEP"][1])
label(top, "Metal3", "WAKE", 0.3, -TH + ywake)
for name in ("VDD", "VSS", "VSSP", "VDDV"):
    label(top, "Metal4", name, P[name][0], ys + P[name][1])
# inner nets that the benches probe: port A's bitlines and the sense amplifier's outputs
label(top, "Metal2", "RBLA", M2X["RBLA"], 8 * CH)
label(top, "Metal2", "RBLAB", mx(M2X["RBLA"]), 8 * CH)
label(top, "Metal2", "VSSA", M2X["VSSA"], -TH - 0.5)
label(top, "Metal1", "XSA/SO", X(-1), ys + SV["YSO"])
label(top, "Metal1", "XSA/SOB", X(1), ys + SV["YSO"])

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"rf_colcore: {CW:.2f} x {top.dbbox().height():.2f} um (cell {CW:.2f} x {CH:.2f} um) -> {OUT}")
