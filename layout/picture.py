# pictures of the drawn cells from build/gds with the main layers filled, kept small
import os
import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# drawing order is bottom up; the sparse stipples let the layers below show through
LAYERS = [
    ("nwell", (64, 20), 0xd8d8f0, 0),
    ("psdm", (94, 20), 0xc8b078, 3),
    ("rpm (resistor implant)", (86, 20), 0xe060b0, 2),
    ("diff", (65, 20), 0x20a040, 0),
    ("tap", (65, 44), 0x80d080, 0),
    ("poly", (66, 20), 0xd02020, 0),
    ("li", (67, 20), 0x8040d0, 5),
    ("met1", (68, 20), 0x2060f0, 9),
    ("met2", (69, 20), 0xf08000, 13),
    ("met3", (70, 20), 0x00b0b0, 5),
    ("capm", (89, 44), 0x505050, 2),
    ("met4", (71, 20), 0xa06020, 9),
]
PINS = [(68, 16), (69, 16), (70, 16), (71, 16)]
KEY = (255, 0)   # text of the colour key, on a layer the kit does not use


def node(source, colour, dither, name=None):
    props = lay.LayerPropertiesNode()
    props.source = source
    props.fill_color = props.frame_color = colour
    props.dither_pattern = dither
    if name:
        props.name = name
    return props


def picture(cell, png, width, height, key_x, key_y, swatch, text_room=0.0):
    layout = db.Layout()
    layout.read(os.path.join(root, "build", "gds", cell + ".gds"))
    top = layout.top_cell()
    if key_x is None:   # key to the right of the cell
        box = top.dbbox()
        key_x, key_y = box.right + 2 * swatch, box.top - swatch

    # colour key in free space beside the cell, one swatch a layer
    text = layout.layer(*KEY)
    for row, (name, (layer, datatype), colour, dither) in enumerate(LAYERS):
        y = key_y - row * 1.6 * swatch
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(key_x, y, key_x + swatch, y + swatch))
        top.shapes(text).insert(db.DText(name, db.DTrans(db.DVector(key_x + 1.5 * swatch, y))))

    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                       ("text-color", "#000000"), ("text-font", "0")):
        view.set_config(key, value)
    view.show_layout(layout, False)
    view.clear_layers()
    for name, (layer, datatype), colour, dither in LAYERS:
        view.insert_layer(view.end_layers(), node("%d/%d@1" % (layer, datatype), colour, dither, name))
    for layer, datatype in PINS + [KEY]:   # labels only, no fill
        view.insert_layer(view.end_layers(), node("%d/%d@1" % (layer, datatype), 0x000000, 1))
    view.max_hier()
    frame = top.dbbox()   # the key's text is not in the bounding box
    view.zoom_box(db.DBox(frame.left - 1.0, frame.bottom - 1.0, frame.right + text_room + 1.0, frame.top + 1.0))
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print("wrote", png, os.path.getsize(png), "bytes")


picture("mixer_core", os.path.join(root, "doc", "plots", "core_layout.png"), 1200, 620, -9.0, 57.0, 2.0, 8.0)
picture("lo_pair", os.path.join(root, "doc", "plots", "lo_pair_layout.png"), 900, 400, 14.5, 11.2, 0.6, 9.0)
picture("mixer_core_iq", os.path.join(root, "doc", "plots", "core_iq_layout.png"), 1000, 760, None, None, 2.0, 30.0)
for cell, width, height, swatch, room in (("lo_buffer", 1000, 700, 2.0, 30.0), ("if_buffer", 900, 600, 2.0, 30.0),
                                          ("bias", 1100, 420, 1.5, 25.0), ("test_mux", 1000, 460, 1.5, 25.0)):
    picture(cell, os.path.join(root, "doc", "plots", cell + "_layout.png"), width, height, None, None, swatch, room)

