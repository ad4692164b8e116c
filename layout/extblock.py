# Adds EXTBlock (111/0) to the rppd cells of GDS files written by Magic, which
# leaves that layer out. As the kit's Magic output rule intends, it covers the
# resistor's poly (GatPoly heads and PolyRes body) grown by 0.18 um.
#
#   klayout -b -r layout/extblock.py -rd files="a.gds b.gds"

import pya

for path in files.split():
    layout = pya.Layout()
    layout.read(path)
    poly = [layout.layer(5, 0), layout.layer(128, 0)]
    extblock = layout.layer(111, 0)
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd_")]
    for cell in resistors:
        body = pya.Region()
        for layer in poly:
            body += pya.Region(cell.begin_shapes_rec(layer))
        cell.shapes(extblock).insert(body.merged().sized(180))
    layout.write(path)
    print(f"{path}: EXTBlock added to {len(resistors)} rppd cells")
