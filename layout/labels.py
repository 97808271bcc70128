import sys

import klayout.db as db

LAYERS = {(68, 5): "m1", (69, 5): "m2", (70, 5): "m3", (71, 5): "m4", (72, 5): "m5"}


def drawn(layout, cell, label_layer):
    """The top cell's own rectangles on the metal that a label of label_layer names."""
    index = layout.find_layer(label_layer[0], 20)
    if index is None:
        return []
    return [shape.dbox for shape in cell.shapes(index).each() if shape.is_box()]


def main(gds):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    found = {}
    for (layer, datatype), metal in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        boxes = drawn(layout, cell, (layer, datatype))
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.DPoint(shape.dtext.x, shape.dtext.y)
            under = [box for box in boxes if box.contains(point)]
            if not under:
                sys.exit(f"{gds}: label {shape.text.string} lies on no {metal} rectangle of {cell.name}")
            box = max(under, key=lambda b: b.area())
            found[shape.text.string] = f"{metal} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}"
    if not found:
        sys.exit(f"{gds}: no labels")
    bounds = cell.dbbox()
    print(f"set bounds({cell.name}) {{{bounds.left:.3f} {bounds.bottom:.3f} {bounds.right:.3f} {bounds.top:.3f}}}")
    for name, text in sorted(found.items()):
        print(f"set pin({cell.name},{name}) {{{text}}}")


if __name__ == "__main__":
    main(sys.argv[1])
