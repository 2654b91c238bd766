import numpy as np

from model import network, noise, stage

FREQUENCY = 8.7e9
# every coil is a lumped model with Q = 12 at 8.7 GHz and 5 fF per nH at each end
COIL_Q = 12
COIL_END_F_PER_H = 5e-15 / 1e-9
Z0 = 50.0


def passive_values(passive, omega):
    """Series R and reactance, and the end capacitances, of one drawn size at the design frequency."""
    y = passive["y"]
    z = -1 / y[0, 1]
    values = {"r": z.real, "c_a": (y[0, 0] + y[0, 1]).imag / omega, "c_b": (y[1, 1] + y[0, 1]).imag / omega}
    if passive["model"] == "cap_cmim":
        values["c"] = -1 / (omega * z.imag)
    else:
        values["l"] = z.imag / omega
    return values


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
        values = passive_values(kind, omega)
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


def coil(name, a, b, inductance, omega, temp):
    resistance = 2 * np.pi * FREQUENCY * inductance / COIL_Q
    end = 1j * omega * COIL_END_F_PER_H * inductance
    return [("y", a, b, 1 / (resistance + 1j * omega * inductance), temp),
            ("y", a, "gnd", end, None), ("y", b, "gnd", end, None)]


def wiring(values, frequency):
    """Extracted wiring and plate capacitance, and the floating nets' ties."""
    omega = 2 * np.pi * frequency
    return [("y", a, b, 1j * omega * value if kind == "c" else 1 / value, None)
            for a, b, kind, value in values["wiring"] if a != b]


def elements(values, frequency, loads=True):
    """The whole amplifier at one frequency, ports rfin and rfout left open."""
    omega = 2 * np.pi * frequency
    temp = values["temp"]
    result = []

    # arrays, each behind its own inner base node
    for array in values["arrays"]:
        params = dict(array["params"], omega=omega)
        result += stage.elements(params, array["base"], array["collector"], array["emitter"],
                                 f"{array['base']}.inner", temp, array["i_b"], array["i_c"])

    # drawn passives, plate and wiring loads
    for part in values["passives"]:
        if "c" in part:
            series = part["r"] + 1 / (1j * omega * part["c"])
        else:
            series = part["r"] + 1j * omega * part["l"]
        result.append(("y", part["a"], part["b"], 1 / series, temp))
        result += [("y", part["a"], "gnd", 1j * omega * part["c_a"], None),
                   ("y", part["b"], "gnd", 1j * omega * part["c_b"], None)]
    if loads:
        result += wiring(values, frequency)

    # coils outside the core
    for name, a, b, inductance in values["coils"]:
        result += coil(name, a, b, inductance, omega, temp)

    # bond wire and pad from an ideal supply
    for kind, a, b, value in values["supply"]:
        a, b = ("gnd" if a == "vdds" else a), ("gnd" if b == "vdds" else b)
        admittance = {"l": lambda: 1 / (1j * omega * value), "r": lambda: 1 / value,
                      "c": lambda: 1j * omega * value}[kind]()
        result.append(("y", a, b, admittance, temp if kind == "r" else None))
    return result


def s_parameters(values, frequencies):
    y, _ = network.reduce(elements(values, np.asarray(frequencies, dtype=float)), ["rfin", "rfout"], with_noise=False)
    return network.s_from_y(y, Z0)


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
    blocks, dropped = partition(elements(values, frequency, loads=False), wiring(values, frequency))
    two_ports = [network.reduce(blocks[name], [a, b]) for name, a, b in CASCADE]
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
    first = [network.node_voltages(terminated(values, f), source) for f in (f1, f2)]
    x1 = [control(first[0], array) for array, _ in stages]
    x2 = [control(first[1], array) for array, _ in stages]

    total = collector_currents([(array, c["g2"] * a * a) for (array, c), a in zip(stages, x1)])
    difference = collector_currents([(array, np.conj(2 * c["g2"] * a * np.conj(b)))
                                             for (array, c), a, b in zip(stages, x1, x2)])
    at_total = network.node_voltages(terminated(values, 2 * f1), total)
    # f1 - f2 is negative, so its phasors are the conjugates of those at f2 - f1
    at_difference = {node: np.conj(v) for node, v in
                     network.node_voltages(terminated(values, f2 - f1), difference).items()}

    third = []
    for (array, c), a, b in zip(stages, x1, x2):
        current = 3 * c["g3"] * a * a * np.conj(b)
        current += 2 * c["g2"] * (a * control(at_difference, array) + np.conj(b) * control(at_total, array))
        third.append((array, current))
    product = network.node_voltages(terminated(values, 2 * f1 - f2), collector_currents(third))["rfout"]
    ratio = abs(product) / abs(first[0]["rfout"])
    return 10 * np.log10(emf ** 2 / ratio / (8 * Z0) / 1e-3)
