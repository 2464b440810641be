import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

layout = db.Layout()
layout.read(gds)
bodies_layer = layout.layer(*POLYRES)
extblock_layer = layout.layer(*EXTBLOCK)

# Magic writes rppd without the EXTBlock that the kit's rules expect over its
# body and heads, so each cell gets it over the pSD and SalBlock that touch a body.
count = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(bodies_layer))
    if bodies.is_empty():
        continue
    cover = db.Region()
    for layer in (PSD, SALBLOCK):
        cover += db.Region(cell.shapes(layout.layer(*layer))).interacting(bodies)
    cell.shapes(extblock_layer).insert(cover.merged())
    count += bodies.count()

layout.write(gds)
print("%s: EXTBlock over %d rppd bodies" % (gds, count))
