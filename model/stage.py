import numpy as np

from model import nodal, noise

CHARGE = 1.602176634e-19


def intrinsic_y(omega, p):
    """Common-emitter two-port behind r_b: r_pi and C_pi at the inner base, C_mu to the
    collector, g_m with its transit delay, r_o and CJCP at the collector."""
    c_mu = 1j * omega * p["c_mu"]
    g_m = p["g_m"] * np.exp(-1j * omega * p["tau"])
    return np.array([[1 / p["r_pi"] + 1j * omega * p["c_pi"] + c_mu, -c_mu],
                     [g_m - c_mu, 1 / p["r_o"] + 1j * omega * p["c_cs"] + c_mu]])


def add_base_resistance(y, r_b):
    z = np.linalg.inv(y)
    z[0, 0] += r_b
    return np.linalg.inv(z)


def hybrid_pi_y(omega, p):
    return add_base_resistance(intrinsic_y(omega, p), p["r_b"])


def fit_hybrid_pi(omega, y, y_low, omega_low):
    """Hybrid-pi values from the array's Y at the design frequency, r_b chosen so that the
    inner feedback is a pure capacitance there, r_pi and r_o from a low frequency."""
    def inner(r_b):
        return add_base_resistance(y, -r_b)

    # Re(y12) of the inner two-port crosses zero at the right r_b
    def residual(r_b):
        return inner(r_b)[0, 1].real

    low, high = 0.0, 200.0
    if residual(low) * residual(high) > 0:
        raise ValueError("no base resistance makes the inner feedback capacitive")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if residual(low) * residual(middle) <= 0:
            high = middle
        else:
            low = middle
    r_b = 0.5 * (low + high)

    y_in = inner(r_b)
    c_mu = -y_in[0, 1].imag / omega
    transfer = y_in[1, 0] + 1j * omega * c_mu
    return {
        "r_b": r_b,
        "c_mu": c_mu,
        "c_pi": y_in[0, 0].imag / omega - c_mu,
        "r_pi": 1 / y_in[0, 0].real,
        "g_m": abs(transfer),
        "tau": -np.angle(transfer) / omega,
        "r_o": 1 / y_in[1, 1].real,
        "c_cs": y_in[1, 1].imag / omega - c_mu,
        "g_m_low": y_low[1, 0].real,
        "r_pi_low": 1 / y_low[0, 0].real,
    }


def elements(p, base, collector, emitter, inner, temp, i_b, i_c):
    """Network elements of the array at one frequency, with its shot and base-resistance noise."""
    omega = p["omega"]
    return [
        ("y", base, inner, 1 / p["r_b"], temp),
        ("y", inner, emitter, 1 / p["r_pi"] + 1j * omega * p["c_pi"], None),
        ("y", inner, collector, 1j * omega * p["c_mu"], None),
        ("y", collector, emitter, 1 / p["r_o"], None),
        ("y", collector, "gnd", 1j * omega * p["c_cs"], None),
        ("g", collector, emitter, inner, emitter, p["g_m"] * np.exp(-1j * omega * p["tau"])),
        ("i", inner, emitter, 2 * CHARGE * abs(i_b)),
        ("i", collector, emitter, 2 * CHARGE * abs(i_c)),
    ]


def third_order(v, i):
    """g1, g2 and g3 of i(v) about the middle of the sweep."""
    x = v - v[len(v) // 2]
    coefficients = np.polynomial.polynomial.polyfit(x, i, 5)
    return coefficients[1], coefficients[2], coefficients[3]


def noise_parameters(p, omega, temp, i_b, i_c):
    """F_min, R_N and Y_opt of the bare array in common emitter."""
    parts = elements(dict(p, omega=omega), "b", "c", "gnd", "inner", temp, i_b, i_c)
    return noise.noise_parameters(*nodal.reduce(parts, ["b", "c"]))
