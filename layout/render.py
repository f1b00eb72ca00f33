# Picture of a drawn block for doc/, written by make layout-png:
# klayout -zz -r layout/render.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png [-rd width=1600]

import pya

# layer colours: wells, diffusion and poly dim, metals bright, MIM caps hatched
STYLE = {
    (64, 18): (0x505050, 5),   # deep n-well
    (64, 20): (0x7a6a2a, 5),   # n-well
    (65, 20): (0x2e8b57, 2),   # diffusion
    (66, 20): (0xd04040, 2),   # poly
    (67, 20): (0x9090ff, 2),   # local interconnect
    (68, 20): (0x4060ff, 2),   # metal1
    (69, 20): (0xd040d0, 2),   # metal2
    (70, 20): (0x20c0c0, 2),   # metal3
    (71, 20): (0xffa000, 2),   # metal4
    (72, 20): (0xc08060, 3),   # metal5
    (89, 44): (0xa0a0a0, 9),   # MIM
}

gds = globals().get("gds", "build/layout/core.gds")
png = globals().get("png", "doc/core_layout.png")

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    key = (props.source_layer, props.source_datatype)
    if key in STYLE:
        colour, pattern = STYLE[key]
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.visible = True
    else:
        props.visible = False
    view.set_layer_properties(layers, props)
    layers.next()

box = view.active_cellview().cell.dbbox().enlarged(10, 10)
view.zoom_box(box)
width = int(globals().get("width", 1600))
view.save_image(png, width, int(width * box.height() / box.width()))
