# ==================================================================================================
# draw.py
# Layers and drawing helpers of the layout scripts
# ==================================================================================================

import os
import klayout.db as db

# --- layers of the kit ----------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "TGO": (44, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25), "Metal4.text": (50, 25),
    "prBoundary": (189, 4),
}

# rule values from the kit's DRC deck
CNT = 0.16      # Cnt.a contact size
VIA = 0.19      # V1.a / V2.a / V3.a via size


def new_layout():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell, name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, metal, text, x, y):
    """A port or probed net: its name on the metal's text layer and a small pin shape under it."""
    cell.shapes(layer(cell, metal + ".text")).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    box(cell, metal + ".pin", x - 0.05, y - 0.05, x + 0.05, y + 0.05)


def place(parent, child, x, y, mirror=False, angle=0.0):
    """An instance of child at (x, y), mirrored about its own x axis if asked, then rotated."""
    trans = db.DCplxTrans(1.0, angle, mirror, db.DVector(x, y))
    return parent.insert(db.DCellInstArray(child.cell_index(), trans))


# --- the kit's device PCells ----------------------------------------------------------------------
# The library SG13_dev loads when KLAYOUT_PATH points at the kit's klayout folder (make layout sets
# it); its cells are drawn once per parameter set and shared.
def device(ly, kind, **params):
    """A PCell of SG13_dev (nmos, pmos, nmosHV, pmosHV, ptap1, ntap1, ...), lengths as strings."""
    cell = ly.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"draw.py: no PCell {kind} in SG13_dev (is KLAYOUT_PATH set to the kit?)")
    return cell


def write(ly, top, out):
    os.makedirs(os.path.dirname(out), exist_ok=True)
    ly.write(out)
    bb = top.dbbox()
    print(f"{top.name}: {bb.width():.2f} x {bb.height():.2f} um -> {out}")
