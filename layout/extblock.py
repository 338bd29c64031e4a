# extblock: adds EXTBlock (111/0) over each rppd of a GDS that Magic wrote without it
# $PYTHON_EXE layout/extblock.py build/layout/vm.gds
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
# as the kit's Magic output rule would draw it: the resistor's whole poly grown by 0.18 um
GROW_NM = 180

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(*POLY)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)
added = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    # the body is drawn on the marker alone, the heads on poly
    whole = (db.Region(cell.shapes(poly)).interacting(bodies) + bodies).merged()
    grown = whole.sized(int(GROW_NM / (layout.dbu * 1000))).merged()
    covered = db.Region(cell.shapes(extblock))
    missing = grown - covered
    if not missing.is_empty():
        cell.shapes(extblock).insert(missing.merged())
        added += 1
if added == 0 and not any(not db.Region(c.shapes(extblock)).is_empty() for c in layout.each_cell()):
    sys.exit(f"{path}: no rppd found to mark")
layout.write(path)
print(f"{path}: EXTBlock added in {added} cell(s)")
