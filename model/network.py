import numpy as np

FREQUENCY = 8.7e9
# every coil is a lumped model with Q = 12 at 8.7 GHz and 5 fF per nH at each end
COIL_Q = 12
COIL_END_F_PER_H = 5e-15 / 1e-9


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


def coil(a, b, inductance, omega, temp):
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
    """Everything around the arrays at one frequency."""
    omega = 2 * np.pi * frequency
    temp = values["temp"]
    result = []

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
    for _, a, b, inductance in values["coils"]:
        result += coil(a, b, inductance, omega, temp)

    # bond wire and pad from an ideal supply
    for kind, a, b, value in values["supply"]:
        a, b = ("gnd" if a == "vdds" else a), ("gnd" if b == "vdds" else b)
        admittance = {"l": lambda: 1 / (1j * omega * value), "r": lambda: 1 / value,
                      "c": lambda: 1j * omega * value}[kind]()
        result.append(("y", a, b, admittance, temp if kind == "r" else None))
    return result
