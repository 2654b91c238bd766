import numpy as np

from .files import MeasurementError, about
from .power import NS, window
from .wrdata import column, read_wrdata, scale

# a turn-on whose gain has stayed inside the window for less than this at the record's end is a bound
SETTLED_WINDOWS = 5


def phasor(time, v, freq):
    """Complex amplitude of the tone at freq, by a least-squares fit with an offset."""
    gap = np.diff(time).max()
    if gap > 0.25 / freq:
        raise MeasurementError(f"time step of {gap * 1e12:.1f} ps is over a quarter period of {freq / 1e9:g} GHz")
    phase = 2 * np.pi * freq * time
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, v, rcond=None)
    if rank < 3:
        raise MeasurementError("fit window does not resolve the tone")
    return coefficients[0] - 1j * coefficients[1]


def windowed_gains(time, v_in, v_out, freq, start, periods, step):
    """Complex gain v_out / v_in over windows of whole periods from start, and each window's end."""
    width = periods / freq
    ends, gains = [], []
    begin = start
    while begin + width <= time[-1] + 1e-15:
        inside = (time >= begin) & (time <= begin + width)
        gains.append(phasor(time[inside], v_out[inside], freq) / phasor(time[inside], v_in[inside], freq))
        ends.append(begin + width)
        begin += step
    if not gains:
        raise MeasurementError(f"record ends before one window of {periods} periods after {start / NS:g} ns")
    return np.array(ends), np.array(gains)


def reference_gain(table, freq, from_ns, periods, tolerance_db, tolerance_deg):
    time = scale(table, "time")
    window(time, from_ns * NS, time[-1])
    _, gains = windowed_gains(time, column(table, "v(src)"), column(table, "v(rfout)"), freq,
                              from_ns * NS, periods, 1 * NS)
    mean = gains.mean()
    spread_db = np.ptp(20 * np.log10(np.abs(gains / mean)))
    spread_deg = np.ptp(np.degrees(np.angle(gains / mean)))
    if spread_db > tolerance_db / 4 or spread_deg > tolerance_deg / 4:
        raise MeasurementError(f"the gain with en held high moves by {spread_db:.3f} dB and {spread_deg:.3f} degrees"
                               f" after {from_ns:g} ns, so it is no steady reference")
    return mean


def turn_on(table, reference, freq, edge_ns, periods, step_ns, tolerance_db, tolerance_deg):
    """Time from the edge to the end of the last window outside the tolerance, and whether the record
    ends too soon after it to show that the gain stays."""
    time = scale(table, "time")
    ends, gains = windowed_gains(time, column(table, "v(src)"), column(table, "v(rfout)"), freq,
                                 edge_ns * NS, periods, step_ns * NS)
    ratio = gains / reference
    outside = (np.abs(20 * np.log10(np.abs(ratio))) > tolerance_db) | (np.abs(np.degrees(np.angle(ratio))) > tolerance_deg)
    if not outside.any():
        return ends[0] - edge_ns * NS, False
    last = np.flatnonzero(outside)[-1]
    return ends[last] - edge_ns * NS, len(ends) - 1 - last < SETTLED_WINDOWS


def smoothed(time, values, width):
    """Mean over the trailing width at each sample, from the running integral."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    earlier = np.interp(time - width, time, integral)
    span = np.minimum(width, time - time[0])
    with np.errstate(invalid="ignore", divide="ignore"):
        return np.where(span > 0, (integral - earlier) / span, values)


def turn_off(table, currents, freq, edge_ns, fraction):
    """Time from the edge until every stage current stays below fraction of its mean over the
    nanosecond before the edge, each current averaged over one period of the tone, and whether a
    current is still above it at the record's end."""
    time = scale(table, "time")
    edge = edge_ns * NS
    before = window(time, edge - 1 * NS, edge)
    after = time >= edge
    last_above, unsettled = edge, False
    for name in currents:
        current = column(table, name)
        level = abs(current[before].mean())
        mean = np.abs(smoothed(time, current, 1 / freq))
        above = after & (mean >= fraction * level)
        unsettled |= bool(above[-1])
        if above.any():
            last_above = max(last_above, time[np.flatnonzero(above)[-1]])
    return last_above - edge, unsettled


def measure_enable(reference_path, on_path, off_path, freq, edge_ns, from_ns, periods, step_ns,
                   tolerance_db, tolerance_deg, currents, fraction):
    reference_table = read_wrdata(reference_path)
    with about(reference_path):
        reference = reference_gain(reference_table, freq, from_ns, periods, tolerance_db, tolerance_deg)
    on_table = read_wrdata(on_path)
    with about(on_path):
        t_on, bound = turn_on(on_table, reference, freq, edge_ns, periods, step_ns, tolerance_db, tolerance_deg)
    off_table = read_wrdata(off_path)
    with about(off_path):
        t_off, off_bound = turn_off(off_table, currents, freq, edge_ns, fraction)
    return {"t_on_ns": t_on / NS, "t_on_bound": 1.0 if bound else 0.0, "t_off_ns": t_off / NS,
            "t_off_bound": 1.0 if off_bound else 0.0, "gain_on_db": 20 * np.log10(abs(reference))}
