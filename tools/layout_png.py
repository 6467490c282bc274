import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, hatch pattern, in drawing order
LAYERS = [
    ((64, 20), 0x6080ff, 9, "nwell"),
    ((65, 20), 0x40c040, 0, "diff"),
    ((65, 44), 0x80e080, 0, "tap"),
    ((66, 20), 0xff3030, 0, "poly"),
    ((67, 20), 0xc080ff, 5, "li1"),
    ((68, 20), 0x3060ff, 5, "met1"),
    ((69, 20), 0xff60c0, 5, "met2"),
    ((70, 20), 0x20d0d0, 5, "met3"),
    ((89, 44), 0xffb000, 3, "capm"),
    ((71, 20), 0xa0a020, 5, "met4"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="draws the layout picture from the GDS")
    parser.add_argument("gds", nargs="?", default="build/layout/qvco_core.gds")
    parser.add_argument("png", nargs="?", default="doc/layout.png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        sys.exit(f"{args.gds} is missing; run make layout first")

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = int(args.width * box.height() / box.width()) + 60

    # TITLE AND SCALE
    # The caption is a text on a spare layer of the copy in memory, drawn by KLayout itself.
    title = f"{top.name}  {box.width():.1f} x {box.height():.1f} um  (tools/layout_png.py)"
    for index in layout.layer_indexes():
        top.shapes(index).clear(db.Shapes.STexts)
    caption = layout.layer(1000, 0)
    size = box.width() / 40
    text = db.DText(title, db.DTrans(box.left + size, box.top + 2 * size))
    text.size = size
    top.shapes(caption).insert(text)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "1")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", str(size))
    view.set_config("text-color", "#000000")
    cellview = view.show_layout(layout, False)
    view.max_hier()
    for (layer, datatype), colour, pattern, _ in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{cellview + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    props = lay.LayerPropertiesNode()
    props.source = f"1000/0@{cellview + 1}"
    props.frame_color = 0x000000
    view.insert_layer(view.end_layers(), props)

    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - 3.0)
    ruler.p2 = db.DPoint(box.left + 20.0, box.bottom - 3.0)
    ruler.style = lay.Annotation.StyleRuler
    view.insert_annotation(ruler)
    view.zoom_box(box.enlarged(4.0, 4 * size))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)
    print(f"{args.png}: {title}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
