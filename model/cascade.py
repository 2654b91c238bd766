import numpy as np

from model import network, nodal, noise, stage
from model.network import FREQUENCY

Z0 = 50.0


def corner_values(core, top, supply, blocks, transfers, voltages, temp_c):
    """Every value of the model at one corner, from the block simulations."""
    omega = 2 * np.pi * FREQUENCY
    coils, core_ports = top
    rename = {inner: outer for inner, outer in zip(core["ports"], core_ports)}
    rename["0"] = "gnd"

    def net(name):
        return rename.get(name, name)

    arrays = []
    for array in blocks["arrays"]:
        c, b, e, _ = (net(name) for name in array["nets"])
        params = stage.fit_hybrid_pi(omega, array["y"], array["y_low"], 2 * np.pi * 0.1e9)
        arrays.append({"collector": c, "base": b, "emitter": e, "count": array["count"], "params": params,
                       "i_b": array["i_b"], "i_c": array["i_c"]})
    passives = []
    for kind in blocks["passives"]:
        values = network.passive_values(kind, omega)
        for device in kind["devices"]:
            a, b = (net(name) for name in device["nodes"][:2])
            passives.append({"name": device["name"], "model": kind["model"], "a": a, "b": b, **values})
    wiring = [(net(a), net(b), "c", value) for a, b, value in core["capacitors"]]
    wiring += [(net(a), net(b), "r", value) for a, b, value in core["resistors"]]
    third = {}
    for base, (v, i) in transfers.items():
        g1, g2, g3 = stage.third_order(v, i)
        third[net(base)] = {"g1": g1, "g2": g2, "g3": g3}
    return {"arrays": arrays, "passives": passives, "wiring": wiring, "coils": coils, "supply": supply,
            "third": third, "temp": temp_c + 273.15, "vdd": voltages.get("vdd")}


def elements(values, frequency, loads=True):
    """The whole amplifier at one frequency, ports rfin and rfout left open."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    result = []
    for array in values["arrays"]:
        params = dict(array["params"], omega=omega)
        result += stage.elements(params, array["base"], array["collector"], array["emitter"],
                                 f"{array['base']}.inner", values["temp"], array["i_b"], array["i_c"])
    return result + network.elements(values, frequency, loads)


def s_parameters(values, frequencies):
    y, _ = nodal.reduce(elements(values, np.asarray(frequencies, dtype=float)), ["rfin", "rfout"], with_noise=False)
    return nodal.s_from_y(y, Z0)


# the cascade for noise: stages first, so that a shunt part at a stage port goes with the stage
CASCADE = [("input", "rfin", "b1"), ("stage 1", "b1", "c1"), ("interstage", "c1", "b2"),
           ("stage 2", "b2", "c2"), ("output", "c2", "rfout")]
ORDER = ["stage 1", "stage 2", "input", "interstage", "output"]


def components(parts, cuts):
    """Groups of parts joined through nets other than the cut nets and gnd."""
    groups = []
    for part in parts:
        nets = {n for n in part_nets(part) if n not in cuts and n != "gnd"}
        joined = [g for g in groups if g["nets"] & nets]
        merged = {"nets": set(nets), "parts": [part]}
        for group in joined:
            merged["nets"] |= group["nets"]
            merged["parts"] = group["parts"] + merged["parts"]
            groups.remove(group)
        groups.append(merged)
    return groups


def part_nets(part):
    return part[1:3] if part[0] != "g" else part[1:5]


def partition(parts, loads):
    """Two-port blocks of the cascade. The supply network is copied into each stage whose coil
    it feeds, so the coupling of the stages through vdd is left out of the noise figure. A wiring
    load goes to the block that holds both its nets, and is dropped where none does."""
    cuts = {net for _, a, b in CASCADE for net in (a, b)}
    ports = {name: {a, b} for name, a, b in CASCADE}
    blocks = {name: [] for name in ports}
    held = {name: set(ports[name]) | {"gnd"} for name in ports}
    dropped = []
    for group in components(parts, cuts):
        touched = {n for part in group["parts"] for n in part_nets(part)} & cuts
        if "vdd" in group["nets"]:
            homes = {next(name for name in ORDER if cut in ports[name]) for cut in touched}
            for home in homes:
                blocks[home] += [p for p in group["parts"] if set(part_nets(p)) & cuts <= ports[home]]
                held[home] |= group["nets"]
            continue
        home = max(ORDER, key=lambda name: len(touched & ports[name]))
        held[home] |= group["nets"]
        for part in group["parts"]:
            (blocks[home] if set(part_nets(part)) & cuts <= ports[home] else dropped).append(part)
    for part in loads:
        home = next((name for name in ORDER if set(part_nets(part)) <= held[name]), None)
        (blocks[home] if home else dropped).append(part)
    return blocks, dropped


def noise_figure(values, frequency):
    """Noise figure by Friis over the cascade, each block from its F_min, R_N and Y_opt."""
    blocks, dropped = partition(elements(values, frequency, loads=False), network.wiring(values, frequency))
    two_ports = [nodal.reduce(blocks[name], [a, b]) for name, a, b in CASCADE]
    factor, steps = noise.cascade(two_ports, 1 / Z0)
    table = []
    for (name, _, _), (y, c_y), (stage_factor, gain, y_s) in zip(CASCADE, two_ports, steps):
        f_min, r_n, y_opt = noise.noise_parameters(y, c_y)
        table.append({"block": name, "nf_min_db": 10 * np.log10(f_min), "r_n": r_n, "y_opt": y_opt,
                      "y_s": y_s, "nf_db": 10 * np.log10(stage_factor), "gain_db": 10 * np.log10(gain)})
    return 10 * np.log10(factor), table, dropped


def terminated(values, frequency):
    return elements(values, frequency) + [("y", "rfin", "gnd", 1 / Z0, None), ("y", "rfout", "gnd", 1 / Z0, None)]


def control(voltages, array):
    """Inner base to emitter voltage, which drives the collector current."""
    return voltages[f"{array['base']}.inner"] - voltages.get(array["emitter"], 0.0)


def collector_currents(currents):
    """Node injections of nonlinear currents flowing from each collector to its emitter."""
    injected = {}
    for array, current in currents:
        injected[array["collector"]] = injected.get(array["collector"], 0) - current
        injected[array["emitter"]] = injected.get(array["emitter"], 0) + current
    return injected


def iip3_dbm(values, f1=8.6e9, f2=8.8e9, emf=1e-3):
    """Input IP3 as available power per tone from the 50 ohm source, by nonlinear currents:
    each stage's i_c = g1 x + g2 x^2 + g3 x^3 of its control voltage x, the second-order products
    at 2 f1 and f1 - f2 solved through the network, then the third-order current at 2 f1 - f2 with
    both the cubic term and the second-order products mixed back. Phasors are half amplitudes."""
    stages = [(array, values["third"][array["base"]]) for array in values["arrays"] if array["base"] in values["third"]]
    source = {"rfin": emf / 2 / Z0}
    first = [nodal.node_voltages(terminated(values, f), source) for f in (f1, f2)]
    x1 = [control(first[0], array) for array, _ in stages]
    x2 = [control(first[1], array) for array, _ in stages]

    total = collector_currents([(array, c["g2"] * a * a) for (array, c), a in zip(stages, x1)])
    difference = collector_currents([(array, np.conj(2 * c["g2"] * a * np.conj(b)))
                                     for (array, c), a, b in zip(stages, x1, x2)])
    at_total = nodal.node_voltages(terminated(values, 2 * f1), total)
    # f1 - f2 is negative, so its phasors are the conjugates of those at f2 - f1
    at_difference = {node: np.conj(v) for node, v in
                     nodal.node_voltages(terminated(values, f2 - f1), difference).items()}

    third = []
    for (array, c), a, b in zip(stages, x1, x2):
        current = 3 * c["g3"] * a * a * np.conj(b)
        current += 2 * c["g2"] * (a * control(at_difference, array) + np.conj(b) * control(at_total, array))
        third.append((array, current))
    product = nodal.node_voltages(terminated(values, 2 * f1 - f2), collector_currents(third))["rfout"]
    ratio = abs(product) / abs(first[0]["rfout"])
    return 10 * np.log10(emf ** 2 / ratio / (8 * Z0) / 1e-3)
