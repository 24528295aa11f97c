import sys

import klayout.db as db

# Magic writes rppd without EXTBlock (111/0), which the kit's DRC wants around the whole
# resistor poly, heads included, by at least 0.18 um.
POLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
ENCLOSURE_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    resistors = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        body = db.Region(cell.shapes(polyres))
        heads = db.Region(cell.shapes(poly)).interacting(body)
        cell.shapes(extblock).insert((body + heads).merged().sized(grow))
        resistors += 1
    if not resistors:
        sys.exit(f"extblock: no rppd in {path}")
    layout.write(path)
    print(f"extblock: {resistors} resistor cells in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
