# ==============================================================================
# plot.py: stage 1 layout PNG with KLayout's renderer
# ==============================================================================
"""PNG of build/layout/stage.gds, whole or a window X1 Y1 X2 Y2 in um (make layout-png).
Writes docs/stage1_layout.png and docs/stage1_mdac.png."""
import os
import sys

import klayout.lay as lay

# layers shown (GDS layer/datatype): diffusion, poly, li, metal1..4, capm, nwell
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 20)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
        lp.dither_pattern = 1      # a light hatch, so that layers below show through
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    if len(sys.argv) == 7:
        import klayout.db as db
        x1, y1, x2, y2 = (float(v) for v in sys.argv[3:7])
        view.zoom_box(db.DBox(x1, y1, x2, y2))
        view.save_image(png, 1600, int(1600 * (y2 - y1) / (x2 - x1)))
    else:
        view.zoom_fit()
        view.save_image(png, 1600, 260)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
