# Picture of a drawn block for doc/, written by make layout-png:
# klayout -zz -r layout/render.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png [-rd width=1600] [-rd pins=1]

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

# pin names, for the IP's pin map: each label of the top cell that sits on a pin
# shape is written again inside the cell's edge, in capitals, on a layer of its own
if int(globals().get("pins", 0)):
    layout = view.active_cellview().layout()
    top = view.active_cellview().cell
    edges = top.bbox()
    names_layer = layout.layer(255, 0)
    placed = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 5:
            continue
        pins = pya.Region(top.shapes(layout.layer(info.layer, 16)))
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            spot = shape.text.trans.disp
            name = shape.text.string.upper()
            if not pins.interacting(pya.Region(pya.Box(spot, spot).enlarged(1, 1))).count() or \
                    (name, spot.x, spot.y) in placed:
                continue
            placed.add((name, spot.x, spot.y))
            inset = int(12 / layout.dbu)
            gaps = {"left": spot.x - edges.left, "right": edges.right - spot.x,
                    "bottom": spot.y - edges.bottom, "top": edges.top - spot.y}
            side = min(gaps, key=gaps.get)
            text = pya.Text(name, spot.x, spot.y)
            # the supply rails run the cell's full height, so their names go near its top,
            # clear of the signal pins on the same edge
            rail = {"VSS": 2, "VDD": 4.5}.get(name)
            if side == "left":
                text.x, text.halign, text.valign = edges.left + 2 * inset, pya.Text.HAlignLeft, pya.Text.VAlignCenter
                text.y = edges.top - rail * inset if rail else spot.y - 3 * inset
            elif side == "right":
                text.x, text.halign, text.valign = edges.right - inset, pya.Text.HAlignRight, pya.Text.VAlignCenter
                text.y = edges.top - rail * inset if rail else spot.y
            elif side == "bottom":
                text.y, text.halign, text.valign = edges.bottom + inset, pya.Text.HAlignCenter, pya.Text.VAlignBottom
            else:
                text.y, text.halign, text.valign = edges.top - inset, pya.Text.HAlignCenter, pya.Text.VAlignTop
            top.shapes(names_layer).insert(text)
    view.add_missing_layers()
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        if (props.source_layer, props.source_datatype) == (255, 0):
            props.frame_color = 0x000000
            props.visible = True
            view.set_layer_properties(layers, props)
        layers.next()
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", str(float(globals().get("text_size", 14))))

box = view.active_cellview().cell.dbbox().enlarged(10, 10)
view.zoom_box(box)
width = int(globals().get("width", 1600))
view.save_image(png, width, int(width * box.height() / box.width()))
