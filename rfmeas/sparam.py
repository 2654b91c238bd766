import numpy as np
import skrf

from .files import MeasurementError, about, check_finite, ghz
from .touchstone import read_s2p

SLACK = 1e-9


def db20(x):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(x))


def mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    return np.divide(numerator, denominator,
                     out=np.copysign(np.inf, numerator), where=denominator != 0)


def k_factor(network):
    return network.stability


def s_at(network, frequencies):
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    low, high = network.f[0], network.f[-1]
    slack = SLACK * high
    outside = (frequencies < low - slack) | (frequencies > high + slack)
    if outside.any():
        raise MeasurementError(
            f"{ghz(frequencies[outside][0])} lies outside the sweep, {ghz(low)} to {ghz(high)}")
    frequencies = np.clip(frequencies, low, high)

    if len(network.f) == 1:
        return np.repeat(network.s, len(frequencies), axis=0)
    return network.interpolate(skrf.Frequency.from_f(frequencies, unit="Hz"), return_array=True)


def band_frequencies(f, band_lo, band_hi):
    if not band_lo < band_hi:
        raise MeasurementError(f"empty band, {ghz(band_lo)} to {ghz(band_hi)}")
    inside = f[(f > band_lo) & (f < band_hi)]
    return np.unique(np.concatenate([[band_lo, band_hi], inside]))


def s21_db(network, freq):
    return db20(s_at(network, freq)[0, 1, 0])


def sp_figures(network, freq=8.7e9, band_lo=8.4e9, band_hi=9.0e9):
    band = s_at(network, band_frequencies(network.f, band_lo, band_hi))
    return check_finite({
        "s21_db": s21_db(network, freq),
        "s11_db": db20(band[:, 0, 0]).max(),
        "mu_min": mu(network.s).min(),
        "k_min": k_factor(network).min(),
        "s22_db": db20(band[:, 1, 1]).max(),
    })


def measure_sp(path, freq=8.7e9, band_lo=8.4e9, band_hi=9.0e9):
    network = read_s2p(path)
    with about(path):
        return sp_figures(network, freq, band_lo, band_hi)


def measure_tempco(paths, freq=8.7e9):
    if len(paths) < 2:
        raise MeasurementError(f"a drift needs two files or more, got only {', '.join(map(str, paths))}")
    gains = []
    for path in paths:
        network = read_s2p(path)
        with about(path):
            gains.append(check_finite({"s21_db": s21_db(network, freq)})["s21_db"])
    return {"s21_drift_db": max(gains) - min(gains)}
