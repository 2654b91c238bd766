import numpy as np

from model.nodal import BOLTZMANN, T0

NORM = 4 * BOLTZMANN * T0


def chain_correlation(y, c_y):
    """Input-referred noise voltage and current (series v, shunt i) of a two-port given
    by its admittance matrix and short-circuit noise correlation."""
    transform = np.array([[0, -1 / y[1, 0]], [1, -y[0, 0] / y[1, 0]]])
    return transform @ c_y @ transform.conj().T


def noise_parameters(y, c_y):
    """F_min, R_N (ohm) and Y_opt (S) of a two-port."""
    c_a = chain_correlation(y, c_y)
    r_n = c_a[0, 0].real / NORM
    y_cor = c_a[1, 0] / c_a[0, 0]
    g_u = (c_a[1, 1].real - abs(c_a[1, 0]) ** 2 / c_a[0, 0].real) / NORM
    g_opt = np.sqrt(max(g_u / r_n + y_cor.real ** 2, 0.0))
    f_min = 1 + 2 * r_n * (y_cor.real + g_opt)
    return f_min, r_n, complex(g_opt, -y_cor.imag)


def noise_factor(f_min, r_n, y_opt, y_s):
    return f_min + r_n / y_s.real * abs(y_s - y_opt) ** 2


def output_admittance(y, y_s):
    return y[1, 1] - y[0, 1] * y[1, 0] / (y[0, 0] + y_s)


def available_gain(y, y_s):
    return abs(y[1, 0]) ** 2 * y_s.real / (abs(y[0, 0] + y_s) ** 2 * output_admittance(y, y_s).real)


def cascade(stages, y_s):
    """Friis over two-ports given as (y, c_y), each stage seeing the output admittance of
    those before it. Returns the noise factor and each stage's (F, G_A, Y_S)."""
    total, gain, steps = 1.0, 1.0, []
    for y, c_y in stages:
        factor = noise_factor(*noise_parameters(y, c_y), y_s)
        stage_gain = available_gain(y, y_s)
        total += (factor - 1) / gain
        steps.append((factor, stage_gain, y_s))
        gain *= stage_gain
        y_s = output_admittance(y, y_s)
    return total, steps
