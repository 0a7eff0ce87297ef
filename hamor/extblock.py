import sys

import klayout.db as db

# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without
# nSD (7/0), which the kit's decks need to see the resistor. Draw them as the
# kit's cifout rules would: the body and its heads, grown by 0.18 um. An
# rhigh is told from an rppd by the name of the kit generator's cell.
ENCLOSURE = 0.18
MERGE = 0.155


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.find_layer(128, 0)
    gatpoly = layout.find_layer(5, 0)
    extblock = layout.layer(111, 0)
    nsd = layout.layer(7, 0)
    added = 0
    if polyres is None:
        return added
    grow = int(round(ENCLOSURE / layout.dbu))
    merge = int(round(MERGE / layout.dbu))
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(gatpoly)) if gatpoly is not None else db.Region()
        marker = (bodies + heads.interacting(bodies)).merged().sized(grow)
        marker = marker.sized(merge).sized(-merge)
        cell.shapes(extblock).insert(marker)
        added += marker.count()
        if cell.name.startswith("rhigh"):
            implant = (bodies + heads.interacting(bodies)).merged().sized(grow)
            cell.shapes(nsd).insert(implant)
            added += implant.count()
    layout.write(path)
    return added


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    print(f"extblock: {add_extblock(sys.argv[1])} shapes added to {sys.argv[1]}")
