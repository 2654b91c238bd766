import re

from sim.run import ROOT, SCHEMATIC, RunError

LOADED = ROOT / "build/xschem/lna_core_loaded.spice"
WIRE_LOADS = ROOT / "sweeps/wire_loads.txt"


def loaded_schematic():
    """The schematic netlist with the wire loads of the sweeps, each before its subcircuit's .ends."""
    text = SCHEMATIC.read_text()
    lines = [line.split() for line in WIRE_LOADS.read_text().splitlines() if line.strip() and line[0] != "#"]
    for number, (subcircuit, plus, minus, value) in enumerate(lines):
        block = re.search(rf"^\.subckt {subcircuit} .*?^\.ends", text, re.M | re.S | re.I)
        if not block:
            raise RunError(f"{WIRE_LOADS.name}: no subcircuit {subcircuit} in {SCHEMATIC}")
        load = f"Xwire{number} {plus} {minus} cparasitic C={value}\n"
        text = text[:block.end() - 5] + load + text[block.end() - 5:]
    LOADED.write_text(text)
    return LOADED
