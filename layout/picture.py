import argparse
import os
import struct
import zlib

import klayout.db as db
import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (36, 0), (126, 0), (128, 0), (19, 0), (29, 0), (33, 0),
         (8, 25), (10, 25), (30, 25)}
CAPTION = (255, 0)


def with_text(png, key, text):
    """The PNG with a tEXt chunk after its header."""
    body = key.encode() + b"\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 8 + 13 + 4
    return png[:end] + chunk + png[end:]


def new_view():
    view = lay.LayoutView()
    for key, value in {"background-color": "#ffffff", "grid-visible": "false", "text-visible": "true",
                       "text-font": "0", "apply-text-trans": "true", "text-lazy-rendering": "false",
                       "text-color": "#000000"}.items():
        view.set_config(key, value)
    return view


def render(view, cell, box, size, shown, width, path, note):
    """The cell's box with a caption strip under it, in the kit's colours, to a PNG that carries note."""
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.add_missing_layers()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    frame = box.enlarged(1.0, 1.0) + db.DBox(box.left, box.bottom - 2.5 * size, box.left, box.bottom)
    view.zoom_box(frame)
    height = round(width * frame.height() / frame.width())
    pixels = view.get_pixels_with_options(width, height)
    with open(path, "wb") as file:
        file.write(with_text(pixels.to_png_data(), "Comment", note))


def main():
    parser = argparse.ArgumentParser(description="Draw a layout to a PNG with the kit's layer colours and a caption.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700)
    parser.add_argument("--script", default="", help="the script that drew the layout, for the caption")
    arguments = parser.parse_args()

    view = new_view()
    view.load_layout(arguments.gds, True)
    layout = view.cellview(0).layout()
    cell = layout.cell(arguments.cell)
    if cell is None:
        raise SystemExit(f"{arguments.gds} has no cell {arguments.cell}")

    # Caption under the cell, drawn into the view's copy only
    box = cell.dbbox()
    words = f"{arguments.cell}, {box.width():.1f} x {box.height():.1f} um, drawn by {arguments.script}; picture by layout/picture.py"
    size = box.width() / len(words) * 1.25
    cell.shapes(layout.layer(*CAPTION)).insert(db.DText(words, db.DTrans(box.left, box.bottom - 1.6 * size), size, -1))

    render(view, cell, box, size, SHOWN | {CAPTION}, arguments.width, arguments.png,
           f"Made by layout/picture.py from {arguments.gds}")

if __name__ == "__main__":
    main()
