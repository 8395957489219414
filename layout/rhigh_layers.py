# ==============================================================================
# rhigh_layers.py: pSD, nSD and EXTBlock over Magic's rhigh resistors
# ==============================================================================

import sys

import klayout.db as db

# Magic writes an rhigh resistor without nSD and EXTBlock, and in the chopamp layout its pSD leaves
# parts of the resistor arrays bare. The kit's PCell draws all three over the whole resistor,
# its contacted poly ends included, 0.18 um beyond it, so the same box is added here.
POLYRES = (128, 0)
GATPOLY = (5, 0)
ADDED = [(14, 0), (7, 0), (111, 0)]
MARGIN_UM = 0.18


def resistor_boxes(layout, cell):
    """One box a resistor, in database units: its body and touching poly, grown by MARGIN_UM."""
    bodies = db.Region(cell.begin_shapes_rec(layout.layer(*POLYRES))).merged()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY))).merged()
    grow = int(round(MARGIN_UM / layout.dbu))
    boxes = []
    for body in bodies.each():
        single = db.Region(body)
        ends = poly.interacting(single)
        boxes.append((single + ends).bbox().enlarged(grow, grow))
    return boxes


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: rhigh_layers.py IN.gds OUT.gds")
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except Exception as error:
        sys.exit(f"rhigh_layers.py: can't read {argv[1]}: {error}")
    cell = layout.top_cell()
    boxes = resistor_boxes(layout, cell)
    if not boxes:
        sys.exit(f"{argv[1]}: no rhigh body (128/0) found")
    for layer in ADDED:
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(box)
    layout.write(argv[2])
    print(f"rhigh_layers: {len(boxes)} resistors in {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
