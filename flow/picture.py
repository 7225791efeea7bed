import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from picture import new_view, render  # noqa: E402

CELL = "kakora_seq"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}
PIN_TEXT = 25
CAPTION = (255, 0)


def label(name, x, y, size, halign, valign):
    text = db.DText(name, db.DTrans(x, y), size, -1)
    text.halign = halign
    text.valign = valign
    return text


def main():
    parser = argparse.ArgumentParser(description="Draw the sequencer's routed layout to a PNG with a caption.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700)
    arguments = parser.parse_args()

    view = new_view()
    view.load_layout(arguments.gds, True)
    layout = view.cellview(0).layout()
    cell = layout.cell(CELL)
    if cell is None:
        raise SystemExit(f"{arguments.gds} has no cell {CELL}")

    # Caption under the die and the port names, drawn into the view's copy only
    box = cell.dbbox()
    words = f"{CELL}, {box.width():.1f} x {box.height():.1f} um, routed by flow/run.py; picture by flow/picture.py"
    size = box.width() / len(words) * 1.25
    caption = cell.shapes(layout.layer(*CAPTION))
    caption.insert(db.DText(words, db.DTrans(box.left, box.bottom - 1.6 * size), size, -1))

    # The standard cells' own supply labels would cover the picture, so only the top cell's pin names are drawn.
    # Names on a side edge are spread apart upwards, because neighbouring pins sit closer than a line of text.
    pins = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == PIN_TEXT:
            pins += [(shape.dtext.trans.disp, shape.dtext.string) for shape in cell.shapes(index).each(db.Shapes.STexts)]
    for side, align in ((box.left, db.HAlign.HAlignLeft), (box.right, db.HAlign.HAlignRight)):
        floor = None
        for spot, name in sorted((pin for pin in pins if abs(pin[0].x - side) < 1.0), key=lambda pin: pin[0].y):
            y = spot.y if floor is None else max(spot.y, floor + 1.2 * size)
            caption.insert(label(name, spot.x, y, size, align, db.VAlign.VAlignBottom))
            floor = y
    for spot, name in pins:
        if abs(spot.x - box.left) >= 1.0 and abs(spot.x - box.right) >= 1.0:
            caption.insert(label(name, spot.x, spot.y, size, db.HAlign.HAlignCenter,
                                 db.VAlign.VAlignTop if spot.y > box.center().y else db.VAlign.VAlignBottom))

    render(view, cell, box, size, SHOWN | {CAPTION}, arguments.width, arguments.png,
           f"Made by flow/picture.py from {arguments.gds}")

main()
