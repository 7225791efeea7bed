import sys

import pya

LAYERS = {"poly": (5, 0), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "mim": (36, 0), "tm1": (126, 0)}


def parameters(words):
    found = {}
    for word in words:
        key, _, value = word.partition("=")
        found[key] = int(value) if value.isdigit() else value
    return found


# devices (the list to draw), gds and shapes (the files to write) come from klayout's -rd options
def main():
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        sys.exit("devices.py: the SG13_dev library is not registered; set KLAYOUT_PATH to the kit's klayout folder")
    layout = pya.Layout()
    layout.dbu = 0.001
    lines = []

    # DEVICE CELLS
    for line in open(devices):
        words = line.split()
        if not words:
            continue
        name, pcell, given = words[0], words[1], parameters(words[2:])
        declaration = library.layout().pcell_declaration(pcell)
        if declaration is None:
            sys.exit(f"devices.py: SG13_dev has no PCell {pcell}")
        declared = {each.name for each in declaration.get_parameters()}
        if set(given) - declared:
            sys.exit(f"devices.py: {pcell} has no parameter {sorted(set(given) - declared)}")
        variant = layout.create_cell(pcell, "SG13_dev", given)
        if variant is None or variant.bbox().empty():
            sys.exit(f"devices.py: {pcell} {given} drew nothing")
        cell = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        layout.delete_cell(variant.cell_index())
        cell.name = name

        # Each layer's merged shapes as boxes in um, lowest first, for the drawing script
        boxes = []
        for key, (number, datatype) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            region = pya.Region(cell.begin_shapes_rec(index)).merged()
            found = sorted((box.bottom, box.left, box.top, box.right) for box in (polygon.bbox() for polygon in region.each()))
            boxes += [f"{key} {left / 1000:g} {bottom / 1000:g} {right / 1000:g} {top / 1000:g}" for bottom, left, top, right in found]
        extent = cell.bbox()
        lines.append(f"set extent({name}) {{{extent.left / 1000:g} {extent.bottom / 1000:g} {extent.right / 1000:g} {extent.top / 1000:g}}}")
        lines.append(f"set shapes({name}) {{" + " ".join(f"{{{box}}}" for box in boxes) + "}")

    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(gds, options)
    with open(shapes, "w") as file:
        file.write("\n".join(lines) + "\n")


main()
