"""Merge the fingers of each MOS device in a Magic extraction into one device with ng fingers.

Magic extracts every gate finger as a device of its own, so the 400 um output mirrors of lna_ref come out
as hundreds of devices, each one a compact-model evaluation in every time step. Fingers that share gate,
bulk, length and both diffusion nets are one device: the merged line sums their widths and junction areas
and perimeters (each on the net that it touches) and gives their count as ng. Every other line is kept.

    python3 layout/merge_fingers.py build/extracted/lna_ref.spice build/extracted/lna_ref_merged.spice
"""
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def parsed(line):
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for pair in fields[6:]:
        key, equals, text = pair.partition("=")
        if not equals:
            raise MergeError(f"'{pair}' in '{line.strip()}' is not key=value")
        params[key.lower()] = text
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise MergeError(f"no {key} in '{line.strip()}'")
    drain, gate, source, bulk = fields[1:5]
    return dict(name=fields[0], drain=drain, gate=gate, source=source, bulk=bulk, model=fields[5], params=params)


def merged(devices):
    first = devices[0]
    drain, source = first["drain"], first["source"]
    width = sum(value(device["params"]["w"]) for device in devices)
    area = {drain: 0.0, source: 0.0}
    perimeter = {drain: 0.0, source: 0.0}
    for device in devices:
        params = device["params"]
        area[device["drain"]] += value(params["ad"])
        area[device["source"]] += value(params["as"])
        perimeter[device["drain"]] += value(params["pd"])
        perimeter[device["source"]] += value(params["ps"])
    extra = " ".join(f"{key}={text}" for key, text in first["params"].items()
                     if key not in ("w", "l", "ad", "as", "pd", "ps", "ng", "m"))
    return (f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} {first['model']} "
            f"w={width * 1e6:.6g}u l={first['params']['l']} ng={len(devices)} "
            f"ad={area[drain] * 1e12:.6g}p as={area[source] * 1e12:.6g}p "
            f"pd={perimeter[drain] * 1e6:.6g}u ps={perimeter[source] * 1e6:.6g}u"
            + (f" {extra}" if extra else ""))


def merge(text):
    """The netlist with each MOS device's fingers merged, and the counts before and after."""
    lines = text.splitlines()
    groups = {}
    order = []
    for number, line in enumerate(lines):
        device = parsed(line)
        if device is None:
            continue
        if "m" in device["params"] and value(device["params"]["m"]) != 1:
            raise MergeError(f"line {number + 1}: m={device['params']['m']} is not one finger")
        key = (device["model"], device["params"]["l"], device["gate"], device["bulk"],
               frozenset((device["drain"], device["source"])))
        if key not in groups:
            groups[key] = []
            order.append((number, key))
        groups[key].append(device)
    first_lines = {number: merged(groups[key]) for number, key in order}
    fingers = sum(len(group) for group in groups.values())
    out = []
    for number, line in enumerate(lines):
        if number in first_lines:
            out.append(first_lines[number])
        elif parsed(line) is None:
            out.append(line)
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1].strip())
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, fingers, devices = merge(source.read_text())
    except (OSError, MergeError) as error:
        raise SystemExit(f"{source}: {error}")
    if fingers == 0:
        raise SystemExit(f"{source}: no MOS device")
    target.write_text(text)
    print(f"{target}: {fingers} MOS fingers merged into {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
