import argparse
import re
import sys
from pathlib import Path

import klayout.db as kdb

from model.record import shown, write_csv
from rfmeas.files import MeasurementError, read_text
from sim.run import CORNERS, ROOT, RunError, deck, printed, run

from .inputs import DatasheetError

NETLIST = ROOT / "build/extracted/lna_core.spice"
GDS = ROOT / "build/layout/lna_core.gds"
CUTS = ROOT / "build/layout/lna_core.cuts"
SCRIPT = ROOT / "layout/lna_core.tcl"
SOURCE = "python3 -m datasheet.electromigration (make em)"
POINT = ("fast", 125, 1.32)
COLUMNS = ["path", "element", "current_ma", "size", "unit", "rating_ma", "ratio"]

# SG13G2 Process Specification, section 2.15, for 11 years at 105 C: density in mA/um above the
# narrow-line width, and the fixed rating in mA of a line at or below it
METALS = {
    "Metal1": (1.0, 0.36, 0.36),
    "Metal2": (2.0, 0.3, 0.6),
    "Metal3": (2.0, 0.3, 0.6),
    "Metal4": (2.0, 0.3, 0.6),
    "Metal5": (2.0, 0.3, 0.6),
    "TopMetal1": (15.0, 0.0, 0.0),
    "TopMetal2": (16.0, 0.0, 0.0),
}
# mA a cut, same section
CUTS_MA = {"Contact": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
# section 2.8
RPPD_MA_PER_UM = 1.2
# target sheet resistance in mohm, section 2.13, by which stacked layers share a current
SHEET_MOHM = {"Metal1": 110, "Metal2": 88, "Metal3": 88, "Metal4": 88, "Metal5": 88, "TopMetal1": 18,
              "TopMetal2": 11}

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0), "Contact": (6, 0), "Via1": (19, 0), "Via2": (29, 0),
          "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0), "GatPoly": (5, 0),
          "PolyRes": (128, 0)}
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


# ratings

def metal_rating_ma(layer, width):
    density, narrow, fixed = METALS[layer]
    return density * width if width > narrow else fixed


def stack_ratio(current, widths):
    """Ratio of the most loaded layer of a stack joined along its length, and that layer."""
    if not widths:
        raise DatasheetError("no metal across the path")
    conductance = {layer: width / SHEET_MOHM[layer] for layer, width in widths.items()}
    total = sum(conductance.values())
    ratios = {layer: current * conductance[layer] / total / metal_rating_ma(layer, width)
              for layer, width in widths.items()}
    worst = max(ratios, key=ratios.get)
    return ratios[worst], worst


def cut_ratio(current, counts):
    """Ratio of the most loaded level of a via stack or contact row, and that level."""
    empty = [name for name, count in counts.items() if count < 1]
    if not counts or empty:
        raise DatasheetError(f"no {empty[0] if empty else 'cut'} in the stack")
    ratios = {name: current / (count * CUTS_MA[name]) for name, count in counts.items()}
    worst = max(ratios, key=ratios.get)
    return ratios[worst], worst


def rppd_ratio(current, width):
    return current / (RPPD_MA_PER_UM * width)


# currents at the operating point

def path_currents(ic1_ma, ic2_ma, supply_ma):
    """The stage and bus currents. Each base current comes from its reference pin, so an emitter
    carries at most its collector current and one reference, half of what the supply gives beyond
    both collectors."""
    reference = (supply_ma - ic1_ma - ic2_ma) / 2
    if min(ic1_ma, ic2_ma) <= 0 or reference <= 0:
        raise MeasurementError(f"I_C1 {ic1_ma:g} mA and I_C2 {ic2_ma:g} mA do not fit a supply current of"
                               f" {supply_ma:g} mA")
    return {"ic1": ic1_ma, "ic2": ic2_ma, "ie1": ic1_ma + reference, "ie2": ic2_ma + reference,
            "vdd": ic1_ma + ic2_ma, "gnd": supply_ma}


def operating_point(netlist, folder):
    corner, temp, vdd = POINT
    settings = dict(CORNERS[corner], vdd=vdd, temp=temp)
    output = run(deck(ROOT / "benches/powerup.sp", netlist, **settings), folder, "powerup")
    figures = {name: printed(output, name) for name in ("power_mw", "ic1_ma", "ic2_ma")}
    return path_currents(figures["ic1_ma"], figures["ic2_ma"], figures["power_mw"] / vdd)


# drawing

def layout_parameters(path, names):
    values = dict(re.findall(r"^set\s+(\w+)\s+(-?[0-9.]+)\s*$", read_text(path), re.M))
    missing = [name for name in names if name not in values]
    if missing:
        raise DatasheetError(f"no 'set {missing[0]} <number>' line", path)
    return {name: float(values[name]) for name in names}


def read_cuts(path):
    """Each path's cross-sections: ('line', coordinates, layers) or ('box', coordinates, [])."""
    cuts = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        kind, layers = fields[0], fields[6:]
        try:
            if kind not in ("line", "box") or len(fields) < 6 or (kind == "line") != bool(layers):
                raise ValueError
            coordinates = [float(field) for field in fields[2:6]]
        except ValueError:
            raise DatasheetError(f"line {number}: '{line.strip()}' is neither 'line NAME x1 y1 x2 y2 LAYER...'"
                                 " nor 'box NAME x1 y1 x2 y2'", path) from None
        unknown = [layer for layer in layers if layer not in METALS]
        if unknown:
            raise DatasheetError(f"line {number}: '{unknown[0]}' is not a metal layer", path)
        cuts.setdefault(fields[1], []).append((kind, coordinates, layers))
    return cuts


class Drawing:
    def __init__(self, path, cell="lna_core"):
        self.path = Path(path)
        if not self.path.is_file():
            raise DatasheetError("no such file", self.path)
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            raise DatasheetError(f"not a readable GDS ({error})", self.path) from None
        self.cell = self.layout.cell(cell)
        if self.cell is None:
            raise DatasheetError(f"no cell {cell}", self.path)
        self.regions = {}

    def region(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*LAYERS[name])
            shapes = kdb.Region() if index is None else kdb.Region(self.cell.begin_shapes_rec(index))
            self.regions[name] = shapes.merged()
        return self.regions[name]

    def widths(self, line, layers):
        edge = kdb.Edges([kdb.DEdge(*line).to_itype(self.layout.dbu)])
        found = {}
        for name in layers:
            length = sum(part.length() for part in (edge & self.region(name)).each()) * self.layout.dbu
            if length > 0:
                found[name] = length
        return found

    def vias(self, box):
        inside = kdb.Region(kdb.DBox(*box).to_itype(self.layout.dbu))
        return {name: self.region(name).inside(inside).count() for name in VIAS}

    def resistors(self, width, length, turned):
        """Each rppd body of the drawn width and length, with the least contact count of its two heads."""
        dbu = self.layout.dbu
        found = []
        for body in self.region("PolyRes").each():
            box = body.bbox()
            across, along = (box.height(), box.width()) if turned else (box.width(), box.height())
            if abs(across * dbu - width) > 1e-3 or abs(along * dbu - length) > 1e-3:
                continue
            heads = self.region("GatPoly").interacting(kdb.Region(body))
            if heads.count() != 2:
                raise DatasheetError(f"rppd body at {box.to_dtype(dbu)} has {heads.count()} heads, not 2", self.path)
            counts = [self.region("Contact").inside(kdb.Region(head)).count() for head in heads.each()]
            found.append((across * dbu, min(counts)))
        return found


# rows

def metal_row(path, current, widths):
    ratio, layer = stack_ratio(current, widths)
    return [path, "+".join(widths), current, min(widths.values()), "um", current / ratio, ratio]


def cut_row(path, current, counts):
    ratio, name = cut_ratio(current, counts)
    return [path, name, current, counts[name], "cuts", current / ratio, ratio]


def rppd_rows(path, current, resistor):
    width, contacts = resistor
    ratio, _ = cut_ratio(current, {"Contact": contacts})
    return [[path, "rppd", current, width, "um", RPPD_MA_PER_UM * width, rppd_ratio(current, width)],
            [f"{path} contacts at each end", "Contact", current, contacts, "cuts", current / ratio, ratio]]


def one_resistor(drawing, name, width, length, turned, count=1):
    found = drawing.resistors(width, length, turned)
    if len(found) != count:
        raise DatasheetError(f"{len(found)} rppd bodies of {width:g} by {length:g} um for {name}, not {count}",
                             drawing.path)
    return min(found, key=lambda resistor: resistor[1])


def worst_cut(drawing, cuts, name, current):
    if name not in cuts:
        raise DatasheetError(f"no cut {name}")
    rows = []
    for kind, coordinates, layers in cuts[name]:
        if kind == "line":
            rows.append(metal_row(name, current, drawing.widths(coordinates, layers)))
        else:
            rows.append(cut_row(name, current, drawing.vias(coordinates)))
    return max(rows, key=lambda row: row[-1])


def electromigration_rows(currents, drawing, cuts, parameters):
    rows = []
    for name, key, current in (("R_C1", "rc1", currents["ic1"]), ("R_C2", "rc2", currents["ic2"])):
        resistor = one_resistor(drawing, name, parameters[f"{key}_w"], parameters[f"{key}_l"], True)
        rows += rppd_rows(name, current, resistor)
    count = int(parameters["re_count"])
    resistor = one_resistor(drawing, "R_E", parameters["re_w"], parameters["re_l"], False, count)
    rows += rppd_rows(f"R_E (each of {count})", currents["ie2"] / count, resistor)
    paths = [
        ("R_C1 via stacks at each end", "rc1_vias", currents["ic1"]),
        ("R_C2 via stacks at each end", "rc2_vias", currents["ic2"]),
        ("Q1 collector line of each device", "q1_collector_device", currents["ic1"] / parameters["q1_count"]),
        ("Q1 collector strap", "q1_collector_strap", currents["ic1"]),
        ("Q1 emitter spine", "q1_emitter_spine", currents["ie1"]),
        ("Q2 collector line of each device", "q2_collector_device", currents["ic2"] / parameters["q2_count"]),
        ("Q2 collector strap", "q2_collector_strap", currents["ic2"]),
        ("Q2 emitter spine", "q2_emitter_spine", currents["ie2"]),
        ("Q2 emitter bar to R_E on each side", "q2_emitter_bar", currents["ie2"] / 2),
        ("vdd line to the collector feeds", "vdd_line", currents["vdd"]),
        ("gnd bus", "gnd_bus", currents["gnd"]),
    ]
    for text, name, current in paths:
        row = worst_cut(drawing, cuts, name, current)
        rows.append([text] + row[1:])
    return rows


def write_record(path, rows, netlist, gds):
    corner, temp, vdd = POINT
    write_csv(path, [f"generated by {SOURCE}: currents from the powerup testbench at {corner}"
                     f" ({CORNERS[corner]['process']}, {vdd:g} V, {temp:g} C) on {shown(netlist)} (extracted core),",
                     f"widths and cut counts from {shown(gds)} at the cross-sections that layout/lna_core.tcl writes,",
                     "ratings from the SG13G2 Process Specification (sections 2.8 and 2.15, 11 years at 105 C)"],
              COLUMNS, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m datasheet.electromigration",
                                     description="current density of the core's high-current paths")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--cuts", type=Path, default=CUTS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc/record/electromigration.csv")
    parser.add_argument("--build", type=Path, default=ROOT / "build/electromigration")
    args = parser.parse_args(argv)
    names = ["q1_count", "q2_count", "rc1_w", "rc1_l", "rc2_w", "rc2_l", "re_w", "re_l", "re_count"]
    try:
        parameters = layout_parameters(SCRIPT, names)
        drawing = Drawing(args.gds)
        cuts = read_cuts(args.cuts)
        currents = operating_point(args.netlist, args.build)
        rows = electromigration_rows(currents, drawing, cuts, parameters)
    except (DatasheetError, MeasurementError, RunError) as error:
        print(f"electromigration: {error}", file=sys.stderr)
        return 1
    write_record(args.out, rows, args.netlist, args.gds)
    for row in rows:
        print(f"{row[0]:40s} {row[1]:28s} {row[2]:7.3f} mA {row[3]:7g} {row[4]:4s} {row[5]:7.2f} mA  {row[6]:.2f}")
    over = [row[0] for row in rows if row[-1] > 1]
    print(f"{len(over)} of {len(rows)} paths over their rating" + (f": {', '.join(over)}" if over else ""))
    print(f"{shown(args.out)} written")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
