import numpy as np

from .files import MeasurementError, about, check_finite
from .wrdata import column, read_wrdata, scale

NS = 1e-9


def dbm(watts):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(watts) / 1e-3)


def available_power_dbm(vs_peak, rs=50.0):
    return dbm(np.asarray(vs_peak) ** 2 / (8 * rs))


def load_power_dbm(v_peak, rl=50.0):
    return dbm(np.asarray(v_peak) ** 2 / (2 * rl))


def window(time, start, stop):
    # wrdata keeps nine digits, so allow for rounding when checking coverage
    slack = 1e-8 * max(abs(start), abs(stop))
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasurementError(
            f"window {start / NS:g} to {stop / NS:g} ns is not inside the record,"
            f" {time[0] / NS:g} to {time[-1] / NS:g} ns")
    return (time >= start - slack) & (time < stop - slack)


def tone_amplitude(time, v, freq):
    period = 1 / freq
    if len(time) < 4:
        raise MeasurementError(f"only {len(time)} samples in the fit window")
    if time[-1] - time[0] < period:
        raise MeasurementError(f"fit window shorter than one period of {freq / 1e9:g} GHz")
    gap = np.diff(time).max()
    if gap > period / 2:
        raise MeasurementError(
            f"time step of {gap * 1e12:.1f} ps is over half a period of {freq / 1e9:g} GHz")

    phase = 2 * np.pi * freq * (time - time[0])
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, v, rcond=None)
    if rank < 3:
        raise MeasurementError("fit window does not resolve the tone")
    return float(np.hypot(coefficients[0], coefficients[1]))


def measure_tone(path, freq, pin_dbm, from_ns, to_ns, rl=50.0, out="v(rfout)"):
    table = read_wrdata(path)
    with about(path):
        time = scale(table, "time")
        inside = window(time, from_ns * NS, to_ns * NS)
        amplitude = tone_amplitude(time[inside], column(table, out)[inside], freq)
        return check_finite({"gain_db": load_power_dbm(amplitude, rl) - pin_dbm})


def step_gains(time, v, freq, powers, step, settle, start=0.0, rl=50.0):
    gains = []
    for i, pin_dbm in enumerate(powers):
        begin = start + i * step
        try:
            inside = window(time, begin + settle, begin + step)
            amplitude = tone_amplitude(time[inside], v[inside], freq)
        except MeasurementError as error:
            raise MeasurementError(f"step {i} ({pin_dbm:g} dBm): {error.reason}") from None
        if amplitude == 0:
            raise MeasurementError(f"step {i} ({pin_dbm:g} dBm): no output tone")
        gains.append(load_power_dbm(amplitude, rl) - pin_dbm)
    return np.array(gains)


def compression_point(powers, gains, drop=1.0):
    target = gains[0] - drop
    compressed = np.flatnonzero(gains <= target)
    if not compressed.size:
        least = np.argmin(gains)
        raise MeasurementError(
            f"no {drop:g} dB compression within the sweep: gain {gains[0]:.2f} dB"
            f" at {powers[0]:g} dBm, least {gains[least]:.2f} dB at {powers[least]:g} dBm")

    i = compressed[0]
    fraction = (gains[i - 1] - target) / (gains[i - 1] - gains[i])
    return powers[i - 1] + fraction * (powers[i] - powers[i - 1]), i


def measure_p1db(path, freq, powers, step_ns, settle_ns, start_ns=0.0, rl=50.0,
                 out="v(rfout)", vce=()):
    powers = np.asarray(powers, dtype=float)
    table = read_wrdata(path)
    with about(path):
        if len(powers) < 2 or np.any(np.diff(powers) <= 0):
            raise MeasurementError(f"powers must be two or more rising values, got {powers.tolist()}")
        if not 0 <= settle_ns < step_ns:
            raise MeasurementError(f"settle time {settle_ns:g} ns must lie within the {step_ns:g} ns step")

        time = scale(table, "time")
        step, start = step_ns * NS, start_ns * NS
        gains = step_gains(time, column(table, out), freq, powers, step, settle_ns * NS, start, rl)
        ip1db, i = compression_point(powers, gains)
        figures = {"ip1db_dbm": ip1db, "op1db_dbm": ip1db + gains[0] - 1}

        if vce:
            inside = window(time, start + i * step, start + (i + 1) * step)
            figures["vce_peak_v"] = max(column(table, name)[inside].max() for name in vce)
        return check_finite(figures)
