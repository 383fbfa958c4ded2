# ==================================================================================================
# plot.py
# Picture of the drawn column for the datasheet
# ==================================================================================================

import os
import pya

# from the root, after make layout:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py
GDS = "build/layout/rf_colcore.gds"
PNG = "doc/rf_colcore_layout.png"
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

ly = pya.Layout()
ly.read(GDS)
col = ly.cell("rf_colcore")
# the whole column on the left
sheet = ly.create_cell("sheet")
sheet.insert(pya.DCellInstArray(col.cell_index(), pya.DTrans()))


def enlarged(name, box, mag, at):
    """A window of the column, without Metal3 and Metal4 (they hide the devices), scaled by mag."""
    part = ly.create_cell(name)
    window = pya.Region(pya.DBox(*box).to_itype(ly.dbu))
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype in (2, 25) or info.layer in (30, 49, 50, 63, 189):
            continue
        part.shapes(li).insert(pya.Region(col.begin_shapes_rec(li)) & window)
    sheet.insert(pya.DCellInstArray(part.cell_index(), pya.DCplxTrans(mag, 0.0, False, pya.DVector(*at))))


# enlarged parts on the right
enlarged("cells", (-0.4, -1.0, 7.6, 3.2), 3.5, (11.0, 11.0))       # tie row, rows 0 and 1
enlarged("foot", (-0.4, -20.5, 7.6, -14.5), 2.5, (13.0, 39.25))    # last footer fingers, clamp
enlarged("sense", (-0.4, -46.5, 7.6, -20.2), 1.2, (14.48, 8.8))    # sense path

# the kit's layer colours, no text
view = pya.LayoutView()
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.create_layout(False)
view.cellview(index).layout().assign(ly)
view.load_layer_props(LYP)
view.select_cell(view.cellview(index).layout().cell("sheet").cell_index(), index)
view.max_hier()
view.zoom_box(pya.DBox(-1.0, -48.0, 40.0, 27.0))
view.save_image(PNG, 560, 1024)
print(f"wrote {PNG}")
