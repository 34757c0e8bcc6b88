import os
import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (64, 20): 0x9090ff,
    (65, 20): 0x00b000,
    (65, 44): 0xc08000,
    (66, 20): 0xe00000,
    (67, 20): 0x8080ff,
    (68, 20): 0x0000ff,
    (69, 20): 0xff00ff,
    (70, 20): 0x00e0e0,
    (71, 20): 0xa0a000,
    (89, 44): 0xff9090,
}

GALLERY = [
    "row_nfet_least", "row_nfet_large", "row_pfet_least", "row_pfet_large",
    "pair_one_row", "pair_two_rows", "ring_nfet", "ring_pfet",
    "mirror_nfet_1to1_small", "mirror_nfet_1to2_small", "mirror_nfet_1to4_small",
    "mirror_nfet_1to1_large", "mirror_nfet_1to2_large", "mirror_nfet_1to4_large",
    "mirror_pfet_1to1_small", "mirror_pfet_1to2_small", "mirror_pfet_1to4_small",
    "mirror_pfet_1to1_large", "mirror_pfet_1to2_large", "mirror_pfet_1to4_large",
]


def render(layout, out, width):
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    entries = view.begin_layers()
    while not entries.at_end():
        props = entries.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in COLOURS
        if key in COLOURS:
            props.fill_color = COLOURS[key]
            props.frame_color = COLOURS[key]
            props.dither_pattern = 5
        view.set_layer_properties(entries, props)
        entries.next()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image(out, width, height)


def single(gds, out, width):
    layout = db.Layout()
    layout.read(gds)
    render(layout, out, width)


# the gallery cells in rows of four, 5 um apart
def gallery(folder, out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gallery")
    x = 0.0
    y = 0.0
    row_height = 0.0
    for index, name in enumerate(GALLERY):
        path = os.path.join(folder, name + ".gds")
        if not os.path.isfile(path):
            raise SystemExit("render.py: no %s" % path)
        part = db.Layout()
        part.read(path)
        source = part.cell(name)
        if source is None:
            raise SystemExit("render.py: no cell %s in %s" % (name, path))
        target = layout.create_cell(name)
        target.copy_tree(source)
        box = target.dbbox()
        if index % 4 == 0 and index:
            y += row_height + 5.0
            x = 0.0
            row_height = 0.0
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, y - box.bottom)))
        x += box.width() + 5.0
        row_height = max(row_height, box.height())
    render(layout, out, 1200)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: render.py GDS_FOLDER OUT_FOLDER")
    folder, out = arguments
    for name in ("ota", "tgate", "caparray", "sc_integrator"):
        path = os.path.join(folder, name + ".gds")
        if not os.path.isfile(path):
            raise SystemExit("render.py: no %s" % path)
        single(path, os.path.join(out, name + ".png"), 450 if name == "tgate" else 900)
    gallery(folder, os.path.join(out, "gallery.png"))


if __name__ == "__main__":
    main(sys.argv[1:])
