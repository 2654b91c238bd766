import re
import time
from pathlib import Path

import numpy as np

from rfmeas.files import MeasurementError
from rfmeas.noise import noise_factor
from rfmeas.power import measure_iip3
from rfmeas.touchstone import read_s2p
from rfmeas.wrdata import column, read_wrdata
from model.network import FREQUENCY
from sim.run import ROOT, RunError, bench_parts, overridden, run

LOW_FREQUENCY = 0.1e9
SWEEP_V = 0.04
# the low and the design frequency are the ends of the sweep
AC_SWEEP = "ac lin 87 0.1g 8.7g"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ModelError(RuntimeError):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def spice_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read it ({error.strerror})") from None
    lines = []
    for count, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.startswith("*"):
            lines.append((count, line.strip()))
    return lines


def read_core(path, name="lna_core"):
    """Ports, devices, capacitors and resistors of the extracted core."""
    core = {"ports": None, "devices": [], "capacitors": [], "resistors": []}
    inside = False
    for count, line in spice_lines(path):
        where = f"{path}:{count}"
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt" and fields[1].lower() == name:
            core["ports"], inside = fields[2:], True
        elif head == ".ends" and inside:
            break
        elif not inside:
            continue
        elif head[0] == "x":
            split = next((k for k, field in enumerate(fields) if "=" in field), len(fields))
            params = {}
            for field in fields[split:]:
                key, _, value = field.partition("=")
                params[key.lower()] = number(value, where)
            if split < 3:
                raise ModelError(f"{where}: cannot read '{line}'")
            core["devices"].append({"name": fields[0], "nodes": fields[1:split - 1],
                                    "model": fields[split - 1].lower(), "params": params})
        elif head[0] in "cr" and len(fields) == 4:
            kind = "capacitors" if head[0] == "c" else "resistors"
            core[kind].append((fields[1], fields[2], number(fields[3], where)))
        else:
            raise ModelError(f"{where}: cannot read '{line}'")
    if core["ports"] is None:
        raise ModelError(f"{path}: no subcircuit {name}")
    if not any(device["model"] == "npn13g2" for device in core["devices"]):
        raise ModelError(f"{path}: {name} holds no npn13g2")
    return core


def read_top(path=ROOT / "spice/lna.spice"):
    """The coils (from, to, inductance) and the core's port map of the top level."""
    params, coils, ports = {}, [], None
    for count, line in spice_lines(path):
        where = f"{path}:{count}"
        fields = line.split()
        if fields[0].lower() == ".param":
            for assignment in fields[1:]:
                key, _, value = assignment.partition("=")
                params[key.lower()] = number(value, where)
        elif fields[0][0].lower() == "x" and len(fields) > 4 and fields[4].lower() == "coil":
            match = re.fullmatch(r"l=\{(\w+)\}", fields[5].lower()) if len(fields) == 6 else None
            if not match or match.group(1) not in params:
                raise ModelError(f"{where}: cannot read the coil in '{line}'")
            coils.append((fields[0].lower(), fields[1], fields[2], params[match.group(1)]))
        elif fields[-1].lower() == "lna_core":
            ports = fields[1:-1]
    if ports is None or len(coils) != 4:
        raise ModelError(f"{path}: expected lna_core and four coils")
    return coils, ports


def read_supply(path=ROOT / "benches/supply.spice"):
    """Bond wire and pad of the benches; the references are ideal current sources."""
    elements = []
    for count, line in spice_lines(path):
        fields = line.split()
        kind = fields[0][0].lower()
        if kind in "lrc" and len(fields) == 4:
            elements.append((kind, fields[1], fields[2], number(fields[3], f"{path}:{count}")))
        elif kind != "b" and fields[0].lower() not in (".param", ".csparam"):
            raise ModelError(f"{path}:{count}: cannot read '{line}'")
    return elements


def bench_deck(bench, header, netlist, replace=(), overrides=None):
    """A bench deck behind a header file, with some of its lines replaced and some of its
    parameters overridden."""
    title, body = bench_parts(bench)
    for old, new in replace:
        if old not in body:
            raise ModelError(f"{bench}: no '{old}' to replace")
        body = body.replace(old, new)
    try:
        body = overridden(body, overrides)
    except RunError as error:
        raise ModelError(f"{bench}: {error}") from None
    return f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{body}"


def simulate(text, folder, name):
    try:
        return run(text, folder, name)
    except RunError as error:
        raise ModelError(str(error)) from None


def printed_values(text, source):
    values = {}
    for name, value in re.findall(r"^\s*(\S+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            continue
    if not values:
        raise ModelError(f"{source}: no values printed")
    return values


def operating_point(header, netlist, folder, overrides=None):
    """Node voltages of the whole amplifier on the core as drawn."""
    text = (f"* dockradar-lna model: operating point\n.include {Path(header).resolve()}\n"
            f".include {Path(netlist).resolve()}\n.include {ROOT / 'spice/lna.spice'}\n"
            f".include {ROOT / 'benches/supply.spice'}\n"
            "vsup vdds 0 {vdd}\nven en 0 {vdd}\nrin rfin 0 50\nrout rfout 0 50\nxlna rfin rfout vdd 0 iref1 iref2 en lna\n"
            ".control\nop\nprint all\n.endc\n.end\n")
    output = simulate(overridden(text, overrides), folder, "op")
    values = printed_values(output, Path(folder) / "op.log")
    voltages = {"gnd": 0.0, **{name: values[name] for name in ("vdd", "iref1", "iref2") if name in values}}
    for key, value in values.items():
        for prefix in ("xlna.xcore.", "xlna."):
            if key.startswith(prefix) and "." not in key[len(prefix):]:
                voltages.setdefault(key[len(prefix):], value)

    # each npn13G2's thermal node holds its temperature rise in kelvin
    for key, value in values.items():
        match = re.fullmatch(r"xlna\.xcore\.(\w+)\.t", key)
        if match:
            voltages[f"{match.group(1)}.t"] = value
    return voltages


def transistors(header, netlist, folder, nf_sweep=None, overrides=None):
    """S-parameters and noise figure of the whole amplifier from the sp and nf benches."""
    start = time.perf_counter()
    simulate(bench_deck(ROOT / "benches/sp.sp", header, netlist, overrides=overrides), folder, "sp")
    seconds = time.perf_counter() - start
    replace = [("noise v(rfout) vin lin 1 8.7g 8.7g", f"noise v(rfout) vin {nf_sweep}")] if nf_sweep else []
    simulate(bench_deck(ROOT / "benches/nf.sp", header, netlist, replace, overrides), folder, "nf")
    try:
        network = read_s2p(Path(folder) / "lna.s2p")
        table = read_wrdata(Path(folder) / "nf.dat")
        frequency = column(table, "frequency")
        nf = 10 * np.log10(noise_factor(column(table, "inoise_spectrum")))
    except MeasurementError as error:
        raise ModelError(str(error)) from None
    return {"f": network.f, "s": network.s, "nf_f": frequency, "nf_db": nf, "seconds": seconds}


def two_tones(header, netlist, folder, overrides=None):
    """IIP3 of the whole amplifier from -35 dBm tones at 8.6 and 8.8 GHz, over the last 10 ns."""
    simulate(bench_deck(ROOT / "benches/twotone.sp", header, netlist, overrides=overrides), folder, "twotone")
    try:
        return measure_iip3(Path(folder) / "twotone.dat", 8.6e9, 8.8e9, -35.0, 15, 25)["iip3_dbm"]
    except MeasurementError as error:
        raise ModelError(str(error)) from None


def node(name, voltages):
    if name.lower() not in voltages:
        raise ModelError(f"no operating-point voltage of net {name}")
    return voltages[name.lower()]


def arrays(core):
    """npn13g2 instances grouped by their collector, base, emitter and substrate nets."""
    groups = {}
    for device in core["devices"]:
        if device["model"] == "npn13g2":
            if len(device["nodes"]) != 4:
                raise ModelError(f"npn13g2 {device['name']} has {len(device['nodes'])} nets, not 4")
            groups.setdefault(tuple(device["nodes"]), []).append(device)
    return groups


# The enable's inverter and reference switches are off while en is high, as in every model deck, and
# their junctions load only the decoupled reference nodes and the en net, so the model leaves them out.
ENABLE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def passive_kinds(core):
    """Each drawn size of cap_cmim, rppd and rsil, with the instances of that size."""
    kinds = {}
    for device in core["devices"]:
        if device["model"] in ("cap_cmim", "rppd", "rsil"):
            if device["nodes"][2:] not in ([], ["gnd"]):
                raise ModelError(f"{device['name']}: body of a {device['model']} not on gnd")
            key = (device["model"],) + tuple(sorted(device["params"].items()))
            kinds.setdefault(key, []).append(device)
        elif device["model"] in ENABLE_MODELS:
            continue
        elif device["model"] != "npn13g2":
            raise ModelError(f"{device['name']}: no model for {device['model']}")
    return kinds


def instance(device, nodes, name):
    params = " ".join(f"{key}={value:.6g}" for key, value in device["params"].items())
    return f"x{name} {' '.join(nodes)} {device['model']} {params}"


def block_deck(header, core, voltages):
    """Every array alone at its operating point, and one of each passive size, as two-ports
    driven at both ends in turn."""
    lines = ["* dockradar-lna model: arrays and passives alone", f".include {Path(header).resolve()}"]
    ports = []
    for index, ((c, b, e, sub), devices) in enumerate(arrays(core).items()):
        if sub != "gnd":
            raise ModelError(f"array at {b}: substrate on {sub}, not gnd")
        emitter = f"q{index}e" if e != "gnd" else "0"
        lines += [instance(device, [f"q{index}c", f"q{index}b", emitter, "0"], f"q{index}_{k}")
                  for k, device in enumerate(devices)]
        lines.append(f"vq{index}b q{index}b 0 dc {node(b, voltages):.9g} ac 1")
        lines.append(f"vq{index}c q{index}c 0 dc {node(c, voltages):.9g} ac 0")
        if e != "gnd":
            lines.append(f"vq{index}e q{index}e 0 dc {node(e, voltages):.9g}")
        ports.append((f"vq{index}b", f"vq{index}c"))
    for index, (key, devices) in enumerate(passive_kinds(core).items()):
        body = ["0"] if key[0] != "cap_cmim" else []
        lines.append(instance(devices[0], [f"p{index}a", f"p{index}b"] + body, f"p{index}"))
        lines.append(f"vp{index}a p{index}a 0 dc 0 ac 1")
        lines.append(f"vp{index}b p{index}b 0 dc 0 ac 0")
        ports.append((f"vp{index}a", f"vp{index}b"))

    currents = " ".join(f"real(i({s})) imag(i({s}))" for pair in ports for s in pair)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += [f"print i({a}) i({b})" for a, b in ports]
    lines += [AC_SWEEP, f"wrdata first.dat {currents}"]
    for a, b in ports:
        lines += [f"alter {a} acmag=0", f"alter {b} acmag=1"]
    lines += [AC_SWEEP, f"wrdata second.dat {currents}", ".endc", ".end"]
    return "\n".join(lines) + "\n", ports


def admittances(folder, ports):
    """Y of each two-port at the low and the design frequency, from the currents into both ends."""
    tables = []
    for name in ("first.dat", "second.dat"):
        path = Path(folder) / name
        try:
            table = read_wrdata(path)
        except MeasurementError as error:
            raise ModelError(str(error)) from None
        names = list(table)
        frequency = table[names[0]]
        if len(names) != 1 + 4 * len(ports) or not np.allclose(frequency[[0, -1]], [LOW_FREQUENCY, FREQUENCY]):
            raise ModelError(f"{path}: expected {1 + 4 * len(ports)} columns from {LOW_FREQUENCY:g} to {FREQUENCY:g} Hz")
        tables.append(np.array([table[name][[0, -1]] for name in names[1:]]))
    result = []
    for k in range(len(ports)):
        y = np.zeros((2, 2, 2), dtype=complex)
        for drive, table in enumerate(tables):
            for end in range(2):
                column_ = 4 * k + 2 * end
                # the current out of a source's plus node is minus the current into the two-port
                y[:, end, drive] = -(table[column_] + 1j * table[column_ + 1])
        result.append(y)
    return result


def blocks(header, core, voltages, folder):
    text, ports = block_deck(header, core, voltages)
    output = simulate(text, folder, "blocks")
    values = printed_values(output, Path(folder) / "blocks.log")
    y = admittances(folder, ports)
    groups = list(arrays(core).items())
    result = {"arrays": [], "passives": []}
    for k, (nets, devices) in enumerate(groups):
        b, c = ports[k]
        for source in (b, c):
            if f"i({source})" not in values:
                raise ModelError(f"{Path(folder) / 'blocks.log'}: no bias current of {source}")
        result["arrays"].append({"nets": nets, "count": len(devices), "y_low": y[k][0], "y": y[k][1],
                                 "i_b": -values[f"i({b})"], "i_c": -values[f"i({c})"]})
    for k, (key, devices) in enumerate(passive_kinds(core).items()):
        result["passives"].append({"model": key[0], "params": dict(key[1:]), "devices": devices,
                                   "y": y[len(groups) + k][1]})
    return result


def isothermal(device, voltages):
    """Self-heating off and the device held at its temperature rise in the amplifier, as it stays
    at RF, where the thermal node cannot follow the signal."""
    key = f"{device['name'].lower()}.t"
    if key not in voltages:
        raise ModelError(f"no temperature rise of {device['name']} at the operating point")
    return f" selft=0 dtemp={voltages[key]:.6g}"


def third_order_deck(header, core, voltages, base):
    """The stage array alone and isothermal, base swept about its bias, collector and emitter held."""
    (c, b, e, sub), devices = next((nets, group) for nets, group in arrays(core).items() if nets[1] == base)
    lines = [f"* dockradar-lna model: large-signal transfer at {base}", f".include {Path(header).resolve()}"]
    lines += [instance(device, ["qc", "qb", "qe", "0"], f"q_{k}") + isothermal(device, voltages)
              for k, device in enumerate(devices)]
    v_b = node(b, voltages)
    lines += [f"vb qb 0 dc {v_b:.9g}", f"vc qc 0 dc {node(c, voltages):.9g}", f"ve qe 0 dc {node(e, voltages):.9g}",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vb {v_b - SWEEP_V:.9g} {v_b + SWEEP_V + 1e-6:.9g} 0.001", "wrdata transfer.dat i(vc)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transfer(header, core, voltages, base, folder):
    simulate(third_order_deck(header, core, voltages, base), folder, "transfer")
    path = Path(folder) / "transfer.dat"
    try:
        table = read_wrdata(path)
        v, i = table[list(table)[0]], -column(table, "i(vc)")
    except MeasurementError as error:
        raise ModelError(str(error)) from None
    if len(v) != 81:
        raise ModelError(f"{path}: {len(v)} points where the sweep has 81")
    return v, i
