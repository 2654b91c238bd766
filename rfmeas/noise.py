import numpy as np
from scipy.constants import k as BOLTZMANN

from .files import MeasurementError, about, check_finite, ghz
from .wrdata import column, read_wrdata, scale

T0 = 290.0
SLACK = 1e-9


def noise_factor(inoise, rs=50.0):
    return np.asarray(inoise) ** 2 / (4 * BOLTZMANN * T0 * rs)


def nf_db(inoise, rs=50.0):
    return 10 * np.log10(noise_factor(inoise, rs))


def factor_at(frequency, factor, freq):
    slack = SLACK * freq
    if freq < frequency[0] - slack or freq > frequency[-1] + slack:
        span = ghz(frequency[0]) if len(frequency) == 1 else f"{ghz(frequency[0])} to {ghz(frequency[-1])}"
        raise MeasurementError(f"{ghz(freq)} lies outside the noise sweep ({span})")
    return np.interp(freq, frequency, factor)


def measure_nf(path, freq=8.7e9, rs=50.0):
    table = read_wrdata(path)
    with about(path):
        frequency = scale(table, "frequency")
        factor = factor_at(frequency, noise_factor(column(table, "inoise_spectrum"), rs), freq)

        # the 290 K source alone gives F = 1, so anything lower is a bench fault
        if factor < 1 - 1e-6:
            raise MeasurementError(
                f"noise factor {factor:.4f} is below 1: the {rs:g} ohm source resistor"
                " is not at 290 K or not in the noise path")
        return check_finite({"nf_db": 10 * np.log10(factor)})
