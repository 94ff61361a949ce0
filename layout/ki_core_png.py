# ---------------------------------------------------------------------------
# ki_core_png.py : picture of the ki_core layout for the datasheet
# ---------------------------------------------------------------------------
# Run: klayout -zz -rd gds=build/layout/ki_core.gds -rd png=doc/ki_core_layout.png \
#      -r layout/ki_core_png.py
import pya

SHOWN = {                 # GDS layer/datatype: fill colour
    (65, 20): 0x40a040,   # diffusion
    (66, 20): 0xd04040,   # poly
    (67, 20): 0x8080ff,   # li
    (68, 20): 0x4060ff,   # metal1
    (69, 20): 0xc040c0,   # metal2
    (70, 20): 0x20b0b0,   # metal3
    (71, 20): 0xd09020,   # metal4
    (72, 20): 0x909090,   # metal5
    (89, 44): 0xe0e040,   # MiM top plate
    (64, 18): 0xa0ffa0,   # deep n-well
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in SHOWN.items():
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1400, 720)
