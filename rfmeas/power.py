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
    """gain over the settled end of each step, and its drift from the first half of that end to the second"""
    gains, drifts = [], []
    for i, pin_dbm in enumerate(powers):
        begin = start + i * step + settle
        end = start + (i + 1) * step
        middle = (begin + end) / 2
        try:
            amplitudes = []
            for first, last in ((begin, end), (begin, middle), (middle, end)):
                inside = window(time, first, last)
                amplitudes.append(tone_amplitude(time[inside], v[inside], freq))
        except MeasurementError as error:
            raise MeasurementError(f"step {i} ({pin_dbm:g} dBm): {error.reason}") from None
        if min(amplitudes) == 0:
            raise MeasurementError(f"step {i} ({pin_dbm:g} dBm): no output tone")

        whole, early, late = load_power_dbm(np.array(amplitudes), rl)
        gains.append(whole - pin_dbm)
        drifts.append(late - early)
    return np.array(gains), np.array(drifts)


def step_peaks(time, values, count, step, start=0.0):
    peaks = []
    for i in range(count):
        inside = window(time, start + i * step, start + (i + 1) * step)
        peaks.append(values[inside].max())
    return np.array(peaks)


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


def breakdown_voltage(vce, drive):
    """V_CE where the base drive (the drop across the base feed, positive into the base) first reverses"""
    if len(vce) < 2:
        raise MeasurementError(f"only {len(vce)} points in the breakdown sweep")
    if drive[0] <= 0:
        raise MeasurementError(f"base current is not forward at the start of the sweep, {vce[0]:g} V")
    reversed_ = np.flatnonzero(drive <= 0)
    if not reversed_.size:
        raise MeasurementError(f"base current does not reverse up to {vce[-1]:g} V")

    i = reversed_[0]
    fraction = drive[i - 1] / (drive[i - 1] - drive[i])
    return vce[i - 1] + fraction * (vce[i] - vce[i - 1])


def breakdown_power(powers, peaks, limits):
    """Input power at which either stage's peak V_CE first reaches its breakdown, interpolated in dB
    between the steps around the crossing, and whether a step reached it; where none did, the
    sweep's last power, a lower bound."""
    powers = np.asarray(powers, dtype=float)
    crossings = []
    for peak, limit in zip(np.asarray(peaks, dtype=float), limits):
        over = np.flatnonzero(peak >= limit)
        if not over.size:
            continue
        i = over[0]
        if i == 0:
            raise MeasurementError(f"peak V_CE reaches breakdown already in the first step ({powers[0]:g} dBm)")
        fraction = (limit - peak[i - 1]) / (peak[i] - peak[i - 1])
        crossings.append(powers[i - 1] + fraction * (powers[i] - powers[i - 1]))
    if not crossings:
        return powers[-1], False
    return min(crossings), True


def read_breakdown(path, stages):
    """Each stage's breakdown, and the highest V_CE that the sweep reached"""
    table = read_wrdata(path)
    with about(path):
        sweeps = [column(table, f"vce{n}") for n in range(1, stages + 1)]
        limits = [breakdown_voltage(vce, column(table, f"drive{n}")) for n, vce in enumerate(sweeps, 1)]
        return limits, max(float(vce.max()) for vce in sweeps)


def measure_p1db(path, freq, powers, step_ns, settle_ns, start_ns=0.0, rl=50.0,
                 out="v(rfout)", vce=(), breakdown=None, max_drift_db=None):
    powers = np.asarray(powers, dtype=float)
    if breakdown is not None and not vce:
        raise MeasurementError("a breakdown sweep needs the V_CE columns of the stages")
    limits, reach = read_breakdown(breakdown, len(vce)) if breakdown is not None else (None, None)

    table = read_wrdata(path)
    with about(path):
        if len(powers) < 2 or np.any(np.diff(powers) <= 0):
            raise MeasurementError(f"powers must be two or more rising values, got {powers.tolist()}")
        if not 0 <= settle_ns < step_ns:
            raise MeasurementError(f"settle time {settle_ns:g} ns must lie within the {step_ns:g} ns step")

        time = scale(table, "time")
        step, start = step_ns * NS, start_ns * NS
        gains, drifts = step_gains(time, column(table, out), freq, powers, step, settle_ns * NS, start, rl)
        ip1db, i = compression_point(powers, gains)

        # only the steps up to compression decide the figure
        if max_drift_db is not None:
            for k in range(i + 1):
                if abs(drifts[k]) > max_drift_db:
                    raise MeasurementError(
                        f"step {k} ({powers[k]:g} dBm): gain moves {drifts[k]:+.3f} dB within its fit window,"
                        f" more than {max_drift_db:g} dB, so the bias has not settled")
        figures = {"ip1db_dbm": ip1db, "op1db_dbm": ip1db + gains[0] - 1}

        peaks = [step_peaks(time, column(table, name), len(powers), step, start) for name in vce]
        for n, peak in enumerate(peaks, 1):
            figures[f"vce{n}_peak_v"] = peak[i]
        if limits is not None:
            for n, limit in enumerate(limits, 1):
                figures[f"bv{n}_v"] = limit
            figures["bv_sweep_v"] = reach
            pin_bv, reached = breakdown_power(powers, peaks, limits)
            figures["pin_bv_dbm"] = pin_bv
            figures["pin_bv_bound"] = 0.0 if reached else 1.0
            figures["soa_margin_db"] = pin_bv - ip1db
        return check_finite(figures)


def onset_time(time, amplitude):
    """Time of the last sample before the tone's envelope leaves zero."""
    on = np.flatnonzero(amplitude > 0)
    if not on.size:
        raise MeasurementError("the tone is never switched on")
    if on[0] == 0:
        raise MeasurementError("the tone is on from the record's start, so there is no onset")
    if amplitude[-1] < amplitude.max():
        raise MeasurementError(f"the tone is not held to the record's end, {time[-1] / NS:g} ns")
    return time[on[0] - 1]


def time_over(time, values, limit):
    """Time from the first to the last sample at or above limit, zero where none is."""
    over = np.flatnonzero(values >= limit)
    if not over.size:
        return 0.0
    return time[over[-1]] - time[over[0]]


def measure_onset(path, breakdown, vce, amplitude="v(amp)", rs=50.0):
    """Least margin over the record between each stage's breakdown and its peak V_CE, for a tone
    switched on within the record; peak and time over breakdown are timed from the onset."""
    if not vce:
        raise MeasurementError("the onset margin needs the V_CE columns of the stages")
    limits, reach = read_breakdown(breakdown, len(vce))

    table = read_wrdata(path)
    with about(path):
        time = scale(table, "time")
        envelope = column(table, amplitude)
        start = onset_time(time, envelope)
        stages, margins = {}, []
        for n, (name, limit) in enumerate(zip(vce, limits), 1):
            values = column(table, name)
            i = int(np.argmax(values))
            stages[f"bv{n}_v"] = limit
            stages[f"vce{n}_peak_v"] = values[i]
            stages[f"vce{n}_peak_ns"] = (time[i] - start) / NS
            stages[f"vce{n}_over_ns"] = time_over(time, values, limit) / NS
            margins.append(limit - values[i])
        figures = {"onset_margin_v": min(margins), **stages, "bv_sweep_v": reach,
                   "pin_dbm": available_power_dbm(envelope.max(), rs)}
        return check_finite(figures)


def tone_amplitudes(time, v, freqs):
    """Peak amplitude of each tone by a joint least-squares fit over the record."""
    span = time[-1] - time[0]
    spacing = min(abs(a - b) for k, a in enumerate(freqs) for b in freqs[k + 1:])
    if span * spacing < 1 - 1e-6:
        raise MeasurementError(f"a {span / NS:g} ns window does not resolve tones {spacing / 1e6:g} MHz apart")
    gap = np.diff(time).max()
    if gap > 0.5 / max(freqs):
        raise MeasurementError(f"time step of {gap * 1e12:.1f} ps is over half a period of {max(freqs) / 1e9:g} GHz")
    phases = [2 * np.pi * freq * (time - time[0]) for freq in freqs]
    basis = np.column_stack([f(phase) for phase in phases for f in (np.cos, np.sin)] + [np.ones_like(time)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, v, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("fit window does not resolve the tones")
    return np.hypot(coefficients[0:-1:2], coefficients[1:-1:2])


def two_tone_iip3(time, v, f1, f2, pin_dbm):
    """Input IP3 from equal tones at f1 and f2 and their products at 2 f1 - f2 and 2 f2 - f1,
    each pair's powers averaged."""
    amplitudes = tone_amplitudes(time, v, [f1, f2, 2 * f1 - f2, 2 * f2 - f1])
    fundamental = load_power_dbm(np.sqrt(np.mean(amplitudes[:2] ** 2)))
    product = load_power_dbm(np.sqrt(np.mean(amplitudes[2:] ** 2)))
    return pin_dbm + (fundamental - product) / 2


def measure_iip3(path, f1, f2, pin_dbm, from_ns, to_ns, out="v(rfout)"):
    table = read_wrdata(path)
    with about(path):
        time = scale(table, "time")
        inside = window(time, from_ns * NS, to_ns * NS)
        return check_finite({"iip3_dbm": two_tone_iip3(time[inside], column(table, out)[inside], f1, f2, pin_dbm)})
