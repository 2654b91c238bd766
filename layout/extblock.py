import pya

# Magic writes rppd without EXTBlock (111/0). The kit's PCell draws it over the
# resistor's pSD and SalBlock, so each rppd body gets the same here.
layout = pya.Layout()
layout.read(gds)  # noqa: F821  given with -rd
bodies, implant, salicide_block, extblock = (layout.layer(*pair) for pair in ((128, 0), (14, 0), (28, 0), (111, 0)))
marked = 0
for cell in layout.each_cell():
    # rsil comes out of Magic with its EXTBlock already
    body = pya.Region(cell.shapes(bodies)).not_inside(pya.Region(cell.shapes(extblock)))
    if body.is_empty():
        continue
    cover = (pya.Region(cell.shapes(implant)) + pya.Region(cell.shapes(salicide_block))).merged().interacting(body)
    if not (body - cover).is_empty():
        raise RuntimeError(f"{gds}: a rppd in {cell.name} lies outside its pSD and SalBlock")  # noqa: F821
    cell.shapes(extblock).insert(cover)
    marked += body.count()
if marked == 0:
    raise RuntimeError(f"{gds}: no rppd found")  # noqa: F821
layout.write(gds)  # noqa: F821
print(f"EXTBlock added over {marked} rppd bodies")
