"""PNG of a drawn cell from its GDS, headless, with the title and size written above it."""
import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): (name, fill colour, frame colour, dither pattern index, z order)
SKY130 = {
    (64, 20): ("nwell", 0xC8C8FF, 0x8080FF, 5, 0),
    (65, 20): ("diff", 0x40C040, 0x208020, 0, 1),
    (65, 44): ("tap", 0x90E090, 0x208020, 0, 1),
    (66, 20): ("poly", 0xFF4040, 0xC00000, 0, 2),
    (66, 44): ("licon", 0x202020, 0x000000, 0, 3),
    (67, 20): ("li1", 0x9966CC, 0x663399, 9, 4),
    (67, 44): ("mcon", 0x303030, 0x000000, 0, 5),
    (68, 20): ("met1", 0x3399FF, 0x0060C0, 9, 6),
    (68, 44): ("via", 0x202020, 0x000000, 0, 7),
    (69, 20): ("met2", 0xFF9900, 0xC06000, 9, 8),
    (69, 44): ("via2", 0x202020, 0x000000, 0, 9),
    (70, 20): ("met3", 0x00B3B3, 0x007070, 9, 10),
    (70, 44): ("via3", 0x202020, 0x000000, 0, 11),
    (71, 20): ("met4", 0xB35900, 0x703800, 9, 12),
    (89, 44): ("capm", 0xFFE066, 0xB09000, 5, 13),
    (71, 44): ("via4", 0x202020, 0x000000, 0, 14),
    (72, 20): ("met5", 0x808000, 0x404000, 9, 15),
}
# marker and pin layers that only clutter the picture
SKIP_DATATYPES = {5, 16, 59}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--title", default="")
    ap.add_argument("--cell", default=None, help="cell to draw (default: the top cell)")
    ap.add_argument("--width", type=int, default=1200, help="largest width in pixels")
    ap.add_argument("--labels", action="store_true", help="draw text labels")
    args = ap.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            sys.exit(f"no cell {args.cell} in {args.gds}")
    else:
        tops = layout.top_cells()
        cell = max(tops, key=lambda c: c.bbox().area())
    bbox = cell.dbbox()
    if bbox.empty():
        sys.exit(f"cell {cell.name} is empty")

    used = {(li.layer, li.datatype) for li in layout.layer_infos()}

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if args.labels else "false")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.5")
    idx = view.load_layout(args.gds, True)
    view.active_cellview().cell = view.cellview(idx).layout().cell(cell.name)
    view.clear_layers()
    entries = []
    for (l, d) in sorted(used):
        if (l, d) in SKY130:
            name, fill, frame, dither, z = SKY130[(l, d)]
        elif d in SKIP_DATATYPES or not args.labels and d != 20:
            continue
        else:
            name, fill, frame, dither, z = (f"{l}/{d}", 0xB0B0B0, 0x808080, 5, -1)
        entries.append((z, l, d, name, fill, frame, dither))
    for z, l, d, name, fill, frame, dither in sorted(entries):
        p = lay.LayerPropertiesNode()
        p.source = f"{l}/{d}@{idx + 1}"
        p.name = name
        p.fill_color = fill
        p.frame_color = frame
        p.dither_pattern = dither
        p.transparent = False
        p.width = 1
        view.insert_layer(view.end_layers(), p)
    view.max_hier()

    # Title and size as a text on a scratch layer above the cell, drawn by KLayout itself
    text = (args.title or cell.name) + f"   ({bbox.width():.1f} x {bbox.height():.1f} um)"
    vlayout = view.cellview(idx).layout()
    vcell = vlayout.cell(cell.name)
    tl = vlayout.layer(db.LayerInfo(1023, 0, "title"))
    tsize = 0.025 * bbox.width()
    vcell.shapes(tl).insert(db.DText(text, db.DTrans(bbox.left, bbox.top + 0.6 * tsize), tsize, 0))
    p = lay.LayerPropertiesNode()
    p.source = f"1023/0@{idx + 1}"
    p.name = "title"
    p.frame_color = 0x000000
    p.fill_color = 0x000000
    view.insert_layer(view.end_layers(), p)
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "1")
    view.set_config("apply-text-trans", "true")
    # port labels sit on pin and label layers, which are not shown unless --labels
    bbox = bbox + db.DBox(bbox.left, bbox.top, bbox.right, bbox.top + 2.2 * tsize)

    aspect = bbox.height() / bbox.width()
    width = args.width
    height = max(200, int(width * aspect))
    if height > 2 * width:
        height = 2 * width
        width = max(200, int(height / aspect))
    margin = 0.03 * max(bbox.width(), bbox.height())
    view.zoom_box(bbox.enlarged(margin, margin))

    tmp = tempfile.NamedTemporaryFile(suffix=".png", delete=False)
    tmp.close()
    view.save_image(tmp.name, width, height)

    os.replace(tmp.name, args.png)

if __name__ == "__main__":
    main()
