"""Resistor marker layers for Magic's IHP GDS"""
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)


def mark(path_in, path_out):
    layout = db.Layout()
    layout.read(path_in)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    count = 0

    # Grow each resistor body into its block and implant markers, as the kit's PCells draw them
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rhigh", "rppd"):
            continue
        bodies = db.Region(cell.shapes(polyres))
        for box in bodies.each():
            body = box.bbox()
            cell.shapes(extblock).insert(body.enlarged(200, 610))
            if kind == "rhigh":
                cell.shapes(nsd).insert(body.enlarged(180, 610))
            count += 1

    layout.write(path_out)
    print(f"gds_markers: {count} resistor bodies marked in {path_out}")
    return count


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gds_markers.py IN.gds OUT.gds")
    mark(sys.argv[1], sys.argv[2])
