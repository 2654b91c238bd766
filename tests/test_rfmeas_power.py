import math

import numpy as np
import pytest

from rfmeas import MeasurementError
from rfmeas.power import (available_power_dbm, measure_iip3, breakdown_voltage, breakdown_power, load_power_dbm,
                          measure_onset, measure_p1db, measure_tone, time_over)

FREQ = 8.7e9
POWERS = [-40] + list(range(-30, -14))
STEP_NS = 3.0
SETTLE_NS = 1.0


def p1db(path, powers=POWERS, **options):
    return measure_p1db(path, FREQ, powers, STEP_NS, SETTLE_NS, **options)


def test_available_and_load_power():
    assert available_power_dbm(math.sqrt(8 * 50 * 1e-3), 50) == pytest.approx(0.0, abs=1e-12)
    assert load_power_dbm(math.sqrt(2 * 50 * 1e-3), 50) == pytest.approx(0.0, abs=1e-12)


def test_tone_gain_on_uneven_steps(write_wrdata):
    time = np.sort(np.random.default_rng(2).uniform(0, 20e-9, 6000))
    v = 0.3 + 0.05 * np.cos(2 * np.pi * FREQ * time + 1.1)
    path = write_wrdata("tone.dat", {"time": time, "v(rfout)": v})

    gain = measure_tone(path, FREQ, -40.0, 2.0, 19.0)["gain_db"]
    assert gain == pytest.approx(10 * math.log10(0.05 ** 2 / 100 / 1e-3) + 40, abs=1e-4)


@pytest.mark.parametrize("window, column, reason", [
    ((2.0, 25.0), "v(rfout)", "window 2 to 25 ns is not inside the record, 0 to 20 ns"),
    ((2.0, 2.05), "v(rfout)", "fit window shorter than one period of 8.7 GHz"),
    ((2.0, 19.0), "v(out)", "no column 'v(out)' (columns: time, v(rfout))"),
])
def test_tone_bad_request_fails(write_wrdata, window, column, reason):
    time = np.linspace(0, 20e-9, 4001)
    path = write_wrdata("tone.dat", {"time": time, "v(rfout)": np.cos(2 * np.pi * FREQ * time)})
    with pytest.raises(MeasurementError) as caught:
        measure_tone(path, FREQ, -40.0, *window, out=column)
    assert str(caught.value) == f"{path}: {reason}"


def test_tone_undersampled_fails(write_wrdata):
    time = np.linspace(0, 20e-9, 201)
    path = write_wrdata("coarse.dat", {"time": time, "v(rfout)": np.cos(2 * np.pi * FREQ * time)})
    with pytest.raises(MeasurementError, match=r"coarse\.dat: time step of 100\.0 ps is over half a period"):
        measure_tone(path, FREQ, -40.0, 0.0, 20.0)


def input_amplitude(pin_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10)) / 2


def test_p1db_of_cubic(stepped_record):
    a1, a3 = 10.0, 2500.0
    path = stepped_record("cubic.dat", POWERS, lambda x, i: a1 * x - a3 * x ** 3)
    figures = p1db(path)

    # the fundamental falls by 1 dB where 0.75 a3 x^2 / a1 = 1 - 10^(-1/20), x^2 = 0.145 a1 / a3
    x_1db = math.sqrt((1 - 10 ** (-1 / 20)) / 0.75 * a1 / a3)
    ip1db = available_power_dbm(2 * x_1db)
    assert figures["ip1db_dbm"] == pytest.approx(ip1db, abs=0.2)
    assert figures["op1db_dbm"] == pytest.approx(ip1db + 20 - 1, abs=0.2)
    assert list(figures) == ["ip1db_dbm", "op1db_dbm"]


def test_p1db_after_expansion(stepped_record):
    a1, b, c = 10.0, 2e4, 5e7
    path = stepped_record("expanding.dat", POWERS, lambda x, i: a1 * x + b * x ** 3 - c * x ** 5)
    figures = p1db(path)

    # gain ratio 1 + 0.75 (b/a1) u - 0.625 (c/a1) u^2 with u = x^2; it peaks 1.3 dB up near -26 dBm
    def ratio(u):
        return 1 + 0.75 * b / a1 * u - 0.625 * c / a1 * u ** 2

    u_ref = input_amplitude(POWERS[0]) ** 2
    target = ratio(u_ref) * 10 ** (-1 / 20)
    roots = np.roots([-0.625 * c / a1, 0.75 * b / a1, 1 - target])
    u_1db = min(root.real for root in roots if root.real > 0)
    assert figures["ip1db_dbm"] == pytest.approx(available_power_dbm(2 * math.sqrt(u_1db)), abs=0.2)


GAIN_STEPS_DB = [0.0, 0.3, 0.6, 0.2, -0.6, -1.2, -0.5, -2.0]
GAIN_POWERS = [-40, -30, -28, -26, -24, -22, -20, -18]


def spikes(peaks, where):
    def column(time, index):
        values = np.full(len(time), 0.5)
        for i, peak in enumerate(peaks):
            values[np.argmin(np.abs(time - (i + where) * STEP_NS * 1e-9))] = peak
        return values
    return column


@pytest.fixture
def gain_table_record(stepped_record):
    # c2 peaks in the settling part of the compressed step, c1 inside its fit window,
    # and both peak higher in other steps
    scale = 10 * 10 ** (np.array(GAIN_STEPS_DB) / 20)
    extra = {
        "v(c1,e1)": spikes([1.0, 1.1, 1.2, 1.3, 1.4, 2.4, 3.5, 1.0], where=0.8),
        "v(c2,e2)": spikes([1.0, 1.0, 3.1, 1.0, 1.0, 2.7, 1.0, 3.6], where=0.1),
    }
    return stepped_record("table.dat", GAIN_POWERS, lambda x, i: scale[i] * x, extra=extra)


def test_p1db_takes_first_crossing(gain_table_record):
    figures = p1db(gain_table_record, GAIN_POWERS)

    # -1 dB is crossed between -24 dBm (-0.6 dB) and -22 dBm (-1.2 dB)
    assert figures["ip1db_dbm"] == pytest.approx(-24 + 2 * 0.4 / 0.6, abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(figures["ip1db_dbm"] + 20 - 1, abs=0.01)


@pytest.mark.parametrize("columns, peaks", [
    (["v(c1,e1)", "v(c2,e2)"], (2.4, 2.7)),
    (["v(c2,e2)", "v(c1,e1)"], (2.7, 2.4)),
])
def test_vce_peaks_over_compressed_step(gain_table_record, columns, peaks):
    figures = p1db(gain_table_record, GAIN_POWERS, vce=columns)
    assert (figures["vce1_peak_v"], figures["vce2_peak_v"]) == pytest.approx(peaks, abs=1e-9)
    assert "pmax_dbm" not in figures


def test_p1db_with_late_start(stepped_record):
    scale = 10 * 10 ** (np.array([-30.0] + GAIN_STEPS_DB) / 20)
    path = stepped_record("late.dat", [-40] + GAIN_POWERS, lambda x, i: scale[i] * x)
    figures = p1db(path, GAIN_POWERS, start_ns=STEP_NS)
    assert figures["ip1db_dbm"] == pytest.approx(-24 + 2 * 0.4 / 0.6, abs=0.01)


def test_no_compression_fails(stepped_record):
    path = stepped_record("linear.dat", POWERS, lambda x, i: 10 * x)
    with pytest.raises(MeasurementError) as caught:
        p1db(path)
    assert str(caught.value).startswith(f"{path}: no 1 dB compression within the sweep:"
                                        " gain 20.00 dB at -40 dBm, least 20.00 dB")


@pytest.mark.parametrize("powers, reason", [
    (POWERS + [-14], "step 17 (-14 dBm): window 52 to 54 ns is not inside the record, 0 to 51 ns"),
    ([-40, -30, -30], "powers must be two or more rising values"),
])
def test_p1db_bad_request_fails(stepped_record, powers, reason):
    path = stepped_record("cubic.dat", POWERS, lambda x, i: 10 * x - 2500 * x ** 3)
    with pytest.raises(MeasurementError) as caught:
        p1db(path, powers)
    assert str(caught.value).startswith(f"{path}: {reason}")


def breakdown_sweep(write_wrdata, name="bv.dat", reversals=(1.62, 1.48), start=0.8):
    # the drop across each base feed falls as a parabola through zero at its reversal on the swept
    # source; stage 2 has an emitter drop of 20 mV
    sweep = np.linspace(start, 2.2, 141)
    columns = {"v-sweep": sweep}
    for n, reversal in enumerate(reversals, 1):
        columns[f"vce{n}"] = sweep - 0.02 * (n - 1)
        columns[f"drive{n}"] = 4e-3 * (1 - (sweep / reversal) ** 2)
    return write_wrdata(name, columns)


def test_breakdown_at_reversal():
    vce = np.linspace(0.8, 2.2, 141)
    assert breakdown_voltage(vce, 1.5 - vce) == pytest.approx(1.5, abs=1e-12)
    assert breakdown_voltage(vce, np.exp(-vce) - np.exp(-1.537)) == pytest.approx(1.537, abs=1e-3)


@pytest.mark.parametrize("drive, reversal", [
    # a shallow first reversal before a deep one, and a steep first reversal before a recovery
    (lambda vce: np.where(vce < 1.5, 1.2 - vce, vce - 1.8), 1.2),
    (lambda vce: np.where(vce < 1.6, 5 * (1.3 - vce), 0.1 * (vce - 1.6)), 1.3),
])
def test_breakdown_takes_first_reversal(drive, reversal):
    vce = np.linspace(0.8, 2.2, 141)
    assert breakdown_voltage(vce, drive(vce)) == pytest.approx(reversal, abs=1e-12)


@pytest.mark.parametrize("drive, reason", [
    (lambda vce: vce - 1.5, "base current is not forward at the start of the sweep, 0.8 V"),
    (lambda vce: 3.0 - vce, "base current does not reverse up to 2.2 V"),
])
def test_breakdown_without_reversal_fails(drive, reason):
    vce = np.linspace(0.8, 2.2, 141)
    with pytest.raises(MeasurementError) as caught:
        breakdown_voltage(vce, drive(vce))
    assert str(caught.value) == reason


@pytest.mark.parametrize("peaks, answer", [
    # stage 1 reaches 1.5 V first, halfway from -24 to -22 dBm; or stage 2 reaches 1.6 V first,
    # a fifth of the way from -28 to -26 dBm
    (([1.0, 1.2, 1.3, 1.4, 1.6, 1.7], [1.0, 1.1, 1.2, 1.3, 1.4, 1.5]), -23.0),
    (([1.0, 1.1, 1.2, 1.3, 1.4, 1.4], [1.0, 1.5, 2.0, 1.5, 1.7, 1.8]), -27.6),
])
def test_breakdown_power_takes_first_stage_over(peaks, answer):
    powers = [-40, -28, -26, -24, -22, -20]
    assert breakdown_power(powers, peaks, [1.5, 1.6]) == (pytest.approx(answer, abs=1e-9), True)
    assert breakdown_power(powers, peaks[::-1], [1.6, 1.5]) == (pytest.approx(answer, abs=1e-9), True)


def test_breakdown_power_takes_the_earlier_crossing_within_a_step():
    # both stages cross between -30 and -20 dBm, stage 2 at a tenth of the step and stage 1 at nine tenths
    peaks = [[1.0, 1.1, 1.59, 1.7], [1.0, 1.5, 1.51, 1.7]]
    assert breakdown_power([-40, -30, -20, -10], peaks, [1.5, 1.501])[0] == pytest.approx(-29.0, abs=1e-9)
    assert breakdown_power([-40, -30, -20, -10], peaks[::-1], [1.501, 1.5])[0] == pytest.approx(-29.0, abs=1e-9)


def test_breakdown_power_is_last_step_when_none_over():
    assert breakdown_power([-40, -30, -20], [[1.0, 1.1, 1.2]], [1.5]) == (-20, False)


def test_breakdown_power_fails_over_at_first_step():
    with pytest.raises(MeasurementError, match=r"already in the first step \(-40 dBm\)"):
        breakdown_power([-40, -30, -20], [[1.6, 1.7, 1.8]], [1.5])


def test_p1db_with_breakdown(gain_table_record, write_wrdata):
    path = breakdown_sweep(write_wrdata)
    figures = p1db(gain_table_record, GAIN_POWERS, vce=["v(c1,e1)", "v(c2,e2)"], breakdown=path)

    assert figures["bv1_v"] == pytest.approx(1.62, abs=2e-4)
    assert figures["bv2_v"] == pytest.approx(1.46, abs=2e-4)
    # c2 peaks at 1.0 V at -30 dBm and 3.1 V at -28 dBm, so it reaches 1.46 V 0.46/2.1 of the way
    assert figures["pin_bv_dbm"] == pytest.approx(-30 + 2 * 0.46 / 2.1, abs=1e-3)
    # the sweep reaches 2.2 V on stage 1 and 2.18 V on stage 2
    assert figures["bv_sweep_v"] == pytest.approx(2.2, abs=1e-9)
    assert list(figures) == ["ip1db_dbm", "op1db_dbm", "vce1_peak_v", "vce2_peak_v", "bv1_v", "bv2_v",
                             "bv_sweep_v", "pin_bv_dbm", "pin_bv_bound", "soa_margin_db"]
    assert figures["soa_margin_db"] == pytest.approx(figures["pin_bv_dbm"] - figures["ip1db_dbm"], abs=1e-12)
    assert figures["pin_bv_bound"] == 0


@pytest.mark.parametrize("columns, reason", [
    ({"v-sweep": [0.8, 0.9], "vce1": [0.8, 0.9]}, "no column 'drive1'"),
    ({"v-sweep": [0.8, 0.9], "vce1": [0.8, 0.9], "drive1": [-1e-3, -2e-3]}, "base current is not forward"),
])
def test_p1db_bad_breakdown_sweep_fails(gain_table_record, write_wrdata, columns, reason):
    path = write_wrdata("bad_bv.dat", columns)
    with pytest.raises(MeasurementError) as caught:
        p1db(gain_table_record, GAIN_POWERS, vce=["v(c1,e1)"], breakdown=path)
    assert str(caught.value).startswith(f"{path}: {reason}")


def test_p1db_breakdown_needs_vce(gain_table_record, write_wrdata):
    with pytest.raises(MeasurementError, match="needs the V_CE columns"):
        p1db(gain_table_record, GAIN_POWERS, breakdown=breakdown_sweep(write_wrdata))


def drifting_record(write_wrdata, drift_db, tau_ns):
    # each step's gain rises to its final value from drift_db below, with time constant tau_ns
    step = STEP_NS * 1e-9
    powers = np.array(GAIN_POWERS, dtype=float)
    time = np.linspace(0, len(powers) * step, len(powers) * 2000 + 1)
    index = np.minimum((time / step).astype(int), len(powers) - 1)
    since = time - index * step
    gain_db = 20 + np.array(GAIN_STEPS_DB)[index] - drift_db * np.exp(-since / (tau_ns * 1e-9))
    x = np.sqrt(8 * 50 * 1e-3 * 10 ** (powers[index] / 10)) / 2
    v = x * 10 ** (gain_db / 20) * np.cos(2 * np.pi * FREQ * time)
    return write_wrdata("drift.dat", {"time": time, "v(rfout)": v})


def test_p1db_settled_steps_pass_drift_check(write_wrdata):
    figures = p1db(drifting_record(write_wrdata, 0.5, tau_ns=0.05), GAIN_POWERS, max_drift_db=0.01)
    assert figures["ip1db_dbm"] == pytest.approx(-24 + 2 * 0.4 / 0.6, abs=0.01)


def test_p1db_drifting_step_fails(write_wrdata):
    # over 1 to 2 ns and 2 to 3 ns the mean deficit is 0.239 and 0.145 dB, so the gain moves up by 0.094 dB
    with pytest.raises(MeasurementError, match=r"step 0 \(-40 dBm\): gain moves \+0\.09[345] dB"):
        p1db(drifting_record(write_wrdata, 0.5, tau_ns=2.0), GAIN_POWERS, max_drift_db=0.05)


def two_tone_record(write_wrdata, a1, a3, pin_dbm, f1=8.6e9, f2=8.8e9, stop=25e-9):
    # y = a1 x + a3 x^3 for x the voltage at a matched input, half the source EMF
    from tests.conftest import time_grid
    time = time_grid(stop)
    amplitude = 0.5 * math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    x = amplitude * (np.cos(2 * np.pi * f1 * time + 0.2) + np.cos(2 * np.pi * f2 * time + 1.1))
    return write_wrdata("twotone.dat", {"time": time, "v(rfout)": a1 * x + a3 * x ** 3})


@pytest.mark.parametrize("a3", [-40.0, 40.0])
def test_two_tone_iip3_of_a_cubic(write_wrdata, a3):
    # input IP3 where (3/4) |a3| A^3 = a1 A at the matched input, A = EMF / 2
    a1, pin = 10.0, -35.0
    emf = 2 * math.sqrt(4 / 3 * a1 / abs(a3))
    expected = 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)
    path = two_tone_record(write_wrdata, a1, a3, pin)
    assert measure_iip3(path, 8.6e9, 8.8e9, pin, 15, 25)["iip3_dbm"] == pytest.approx(expected, abs=0.01)


def test_two_tone_window_too_short_fails(write_wrdata):
    path = two_tone_record(write_wrdata, 10.0, -40.0, -35.0)
    with pytest.raises(MeasurementError, match="does not resolve tones"):
        measure_iip3(path, 8.6e9, 8.8e9, -35.0, 20, 22)


# -20 dBm available behind 50 ohm
ONSET_EMF = math.sqrt(8 * 50 * 1e-3 * 10 ** (-20 / 10))


def onset_record(write_wrdata, stage1, stage2, onset_ns=10.0, stop_ns=60.0, name="onset.dat"):
    # 4 ps samples put the onset and every spike on a sample
    sample = np.arange(int(round(stop_ns / 0.004)) + 1)
    time = sample * 4e-12
    since = sample - int(round(onset_ns / 0.004))
    envelope = ONSET_EMF * np.clip(since / 25, 0, 1)
    tone = np.where(since > 0, np.cos(2 * np.pi * FREQ * time), 0)
    return write_wrdata(name, {"time": time, "v(amp)": envelope, "vce1": stage1(time, tone),
                               "vce2": stage2(time, tone)})


def spike(base, swing, peak, at_ns):
    def stage(time, tone):
        values = base + swing * tone
        values[np.argmin(np.abs(time - at_ns * 1e-9))] = peak
        return values
    return stage


def test_onset_margin_of_known_peaks(write_wrdata):
    # breakdown 1.62 V and 1.46 V; stage 1 peaks at 1.50 V 4 ns after the onset, stage 2 at 1.40 V 30 ns after
    record = onset_record(write_wrdata, spike(1.0, 0.2, 1.50, 14.0), spike(1.1, 0.2, 1.40, 40.0))
    figures = measure_onset(record, breakdown_sweep(write_wrdata), ["vce1", "vce2"])

    assert list(figures) == ["onset_margin_v", "bv1_v", "vce1_peak_v", "vce1_peak_ns", "vce1_over_ns", "bv2_v",
                             "vce2_peak_v", "vce2_peak_ns", "vce2_over_ns", "bv_sweep_v", "pin_dbm"]
    assert figures["bv1_v"] == pytest.approx(1.62, abs=2e-4)
    assert figures["bv2_v"] == pytest.approx(1.46, abs=2e-4)
    assert figures["onset_margin_v"] == pytest.approx(1.46 - 1.40, abs=2e-4)
    assert (figures["vce1_peak_v"], figures["vce2_peak_v"]) == pytest.approx((1.50, 1.40), abs=1e-9)
    assert (figures["vce1_peak_ns"], figures["vce2_peak_ns"]) == pytest.approx((4.0, 30.0), abs=1e-6)
    assert (figures["vce1_over_ns"], figures["vce2_over_ns"]) == (0, 0)
    assert figures["pin_dbm"] == pytest.approx(-20.0, abs=1e-9)


def test_onset_over_breakdown_gives_negative_margin_and_its_time(write_wrdata):
    # stage 1 swings to 1.70 V from 20 to 32 ns, 0.08 V over its 1.62 V; a sample falls within 2 ps of each crest
    def stage1(time, tone):
        burst = (time >= 20e-9) & (time <= 32e-9)
        return 1.0 + np.where(burst, 0.7, 0.2) * tone

    record = onset_record(write_wrdata, stage1, spike(1.1, 0.2, 1.2, 30.0))
    figures = measure_onset(record, breakdown_sweep(write_wrdata), ["vce1", "vce2"])
    assert figures["onset_margin_v"] == pytest.approx(1.62 - 1.70, abs=5e-3)
    assert figures["vce1_over_ns"] == pytest.approx(12.0, abs=0.12)
    assert figures["vce2_over_ns"] == 0


def test_time_over_spans_first_to_last_sample_over():
    time = np.arange(10) * 1.0
    values = np.array([0, 2, 0, 0, 2, 2, 0, 1, 0, 0], dtype=float)
    assert time_over(time, values, 2.0) == 4.0
    assert time_over(time, values, 2.5) == 0.0


def test_onset_with_a_stage_that_never_reverses_fails(write_wrdata):
    record = onset_record(write_wrdata, spike(1.0, 0.2, 1.5, 14.0), spike(1.1, 0.2, 1.4, 40.0))
    # stage 2's base current would reverse only at 2.5 V, beyond the sweep's 2.2 V
    path = breakdown_sweep(write_wrdata, reversals=(1.62, 2.5))
    with pytest.raises(MeasurementError) as caught:
        measure_onset(record, path, ["vce1", "vce2"])
    assert str(caught.value) == f"{path}: base current does not reverse up to 2.18 V"


@pytest.mark.parametrize("envelope, reason", [
    (lambda time: np.zeros_like(time), "the tone is never switched on"),
    (lambda time: np.full_like(time, ONSET_EMF), "the tone is on from the record's start, so there is no onset"),
    (lambda time: ONSET_EMF * ((time > 10e-9) & (time < 50e-9)), "the tone is not held to the record's end, 60 ns"),
])
def test_onset_without_a_held_tone_fails(write_wrdata, envelope, reason):
    time = np.linspace(0, 60e-9, 15001)
    record = write_wrdata("onset.dat", {"time": time, "v(amp)": envelope(time), "vce1": np.ones_like(time),
                                        "vce2": np.ones_like(time)})
    with pytest.raises(MeasurementError) as caught:
        measure_onset(record, breakdown_sweep(write_wrdata), ["vce1", "vce2"])
    assert str(caught.value) == f"{record}: {reason}"
