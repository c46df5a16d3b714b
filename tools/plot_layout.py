# ------------------------------------------------------------------------------
# plot_layout.py: picture of a drawn cell from its GDS
# ------------------------------------------------------------------------------
"""Draw the GDS that signoff writes of build/layout/CELL.mag into
doc/CELL_layout.png. The PNG is a generated file: `make layout-png` remakes it.

Run inside KLayout: klayout -zz -r tools/plot_layout.py -rd cell=csa_preamp
"""
import os

import pya

CELL = globals().get("cell", "csa_preamp")
GDS = f"build/signoff/{CELL}/cells/{CELL}/layout.gds"
PICTURE = f"doc/{CELL}_layout.png"
COLOURS = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
# wells, diffusion, poly, li, metals, vias and the MIM; implants and markers,
# which hide the drawing, are left out
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20),
         (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44),
         (68, 5), (69, 5), (70, 5), (71, 5)}


def main():
    if not os.path.exists(GDS):
        raise SystemExit(f"no {GDS}: run `signoff run signoff/{CELL}.toml --only drc` first")
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(COLOURS)
    view.max_hier()
    layout = view.cellview(0).layout()
    for props in view.each_layer():
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        if info is None or (info.layer, info.datatype) not in SHOWN:
            props.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    # a tall cell gets a tall picture of the same height
    box = layout.top_cell().dbbox()
    width = 1100 if box.width() * 700 >= box.height() * 1100 else round(700 * box.width() / box.height()) + 40
    view.save_image(PICTURE, width, 700)
    print(f"wrote {PICTURE}")


main()
