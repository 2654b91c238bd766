import math

import numpy as np
import pytest

from rfmeas import MeasurementError
from rfmeas.power import available_power_dbm, load_power_dbm, measure_p1db, measure_tone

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
    assert "vce_peak_v" not in figures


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


@pytest.mark.parametrize("columns", [["v(c1,e1)", "v(c2,e2)"], ["v(c2,e2)", "v(c1,e1)"]])
def test_vce_peak_over_compressed_step_either_order(gain_table_record, columns):
    figures = p1db(gain_table_record, GAIN_POWERS, vce=columns)
    assert figures["vce_peak_v"] == pytest.approx(2.7, abs=1e-9)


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
