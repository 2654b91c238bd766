import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401, E402

# the kit's npn13G2 has its collector and base on Metal1, its emitter on Metal2
PIN_METALS = {"C": (8, 0), "B": (8, 0), "E": (10, 0)}


def parsed(text):
    values = {}
    for pair in filter(None, text.split(",")):
        key, value = pair.split("=")
        value = value.strip()
        values[key.strip()] = int(value) if value.isdigit() else value
    return values


def metal_under(layout, cell, point, metal):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*metal))).merged()
    for polygon in region.each():
        if polygon.inside(point):
            return polygon.bbox().to_dtype(layout.dbu)
    return None


def tcl_box(box):
    return "{" + " ".join(f"{value:.3f}" for value in (box.left, box.bottom, box.right, box.top)) + "}"


def write_cell(device, name, text_params, gds, tcl):
    params = parsed(text_params)
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError(f"{gds}: the kit's SG13_dev library did not load")
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    variant = layout.create_cell(device, "SG13_dev", params)
    if variant is None or variant.bbox().empty():
        raise RuntimeError(f"{gds}: {device} with {params} drew nothing")
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(gds)

    lines = [f"set kit({name},params) {{{text_params}}}", f"set kit({name},box) {tcl_box(top.dbbox())}"]
    for shape in top.shapes(layout.layer(63, 0)).each():
        text = shape.text
        if text.string in PIN_METALS:
            metal = metal_under(layout, top, pya.Point(text.x, text.y), PIN_METALS[text.string])
            if metal is None:
                raise RuntimeError(f"{gds}: pin {text.string} lies on no metal")
            lines.append(f"set kit({name},{text.string}) {tcl_box(metal)}")
    metal1 = pya.Region(top.begin_shapes_rec(layout.layer(8, 0))).merged()
    if device in ("ptap1", "ntap1"):
        lines.append(f"set kit({name},tie) {tcl_box(metal1.bbox().to_dtype(layout.dbu))}")
    if device in ("nmos", "pmos", "nmosHV", "pmosHV"):
        # ng gates between ng + 1 columns of Metal1, sources and drains in turn from the left
        gates = sorted(pya.Region(top.begin_shapes_rec(layout.layer(5, 0))).merged().each(),
                       key=lambda polygon: polygon.bbox().left)
        metals = sorted(metal1.each(), key=lambda polygon: polygon.bbox().left)
        if len(metals) != len(gates) + 1:
            raise RuntimeError(f"{gds}: {device} with {params} has {len(metals)} columns for {len(gates)} gates")
        if len(gates) == 1:
            lines.append(f"set kit({name},left) {tcl_box(metals[0].bbox().to_dtype(layout.dbu))}")
            lines.append(f"set kit({name},right) {tcl_box(metals[1].bbox().to_dtype(layout.dbu))}")
            lines.append(f"set kit({name},gate) {tcl_box(gates[0].bbox().to_dtype(layout.dbu))}")
        boxes = " ".join(tcl_box(metal.bbox().to_dtype(layout.dbu)) for metal in metals)
        lines.append(f"set kit({name},columns) {{{boxes}}}")
        boxes = " ".join(tcl_box(gate.bbox().to_dtype(layout.dbu)) for gate in gates)
        lines.append(f"set kit({name},gates) {{{boxes}}}")
    with open(tcl, "w") as out:
        out.write("\n".join(lines) + "\n")
    print(f"{name}: {top.dbbox().width():.3f} x {top.dbbox().height():.3f} um")


write_cell(device, name, params, gds, tcl)  # noqa: F821  given with -rd
