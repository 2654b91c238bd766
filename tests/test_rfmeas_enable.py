import numpy as np
import pytest

from rfmeas import MeasurementError
from rfmeas.__main__ import main
from rfmeas.enable import measure_enable, phasor, turn_off
from rfmeas.wrdata import read_wrdata

FREQ = 8.7e9
STEP = 5e-12
WIDTH_NS = 17 / FREQ * 1e9
CURRENTS = ["ic1", "ic2"]


def tone_record(stop, gain):
    time = np.arange(0, stop, STEP)
    src = 6.3246e-3 * np.sin(2 * np.pi * FREQ * time)
    g = gain(time)
    out = np.abs(g) * 6.3246e-3 * np.sin(2 * np.pi * FREQ * time + np.angle(g)) + 0.2
    return {"time": time, "v(src)": src, "v(rfout)": out}


def off_record(tau, stop=60e-9, edge=2e-9):
    time = np.arange(0, stop, STEP)
    decay = np.where(time < edge, 1.0, np.exp(-(time - edge) / tau))
    ripple = 1 + 0.05 * np.sin(2 * np.pi * FREQ * time)
    return {"time": time, CURRENTS[0]: 2e-3 * decay * ripple, CURRENTS[1]: 6e-3 * decay ** 0.5 * ripple}


def enable(write_wrdata, on_gain, tau=2e-9, stop=100e-9, reference_gain=lambda t: 4.0 + 0 * t):
    reference = write_wrdata("ref.dat", tone_record(20e-9, reference_gain))
    on = write_wrdata("on.dat", tone_record(stop, on_gain))
    off = write_wrdata("off.dat", off_record(tau))
    return measure_enable(reference, on, off, FREQ, 2.0, 8.0, 17, 1.0, 0.1, 1.0, CURRENTS, 0.01)


def test_phasor_of_a_known_tone():
    time = np.arange(0, 5e-9, STEP)
    value = phasor(time, 0.3 * np.cos(2 * np.pi * FREQ * time + 0.7) + 0.1, FREQ)
    assert abs(value) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-9)


def test_gain_step_ends_in_the_window_that_holds_it(write_wrdata):
    # the last window to hold the step at 52.5 ns starts 50 ns after the edge
    figures = enable(write_wrdata, lambda t: np.where(t < 52.5e-9, 2.0, 4.0))
    assert figures["t_on_ns"] == pytest.approx(50 + WIDTH_NS, abs=1e-6)
    assert figures["t_on_bound"] == 0
    assert figures["gain_on_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-6)


def test_phase_alone_keeps_the_gain_outside(write_wrdata):
    # 1.5 degrees until 30.5 ns: the window from 29 ns averages 1.15 degrees, the one from 30 ns 0.38
    figures = enable(write_wrdata, lambda t: np.where(t < 30.5e-9, 4.0 * np.exp(2j * np.pi / 180 * 1.5), 4.0))
    assert figures["t_on_ns"] == pytest.approx(27 + WIDTH_NS, abs=1e-6)


def test_gain_inside_the_window_counts_as_settled(write_wrdata):
    figures = enable(write_wrdata, lambda t: np.where(t < 40.5e-9, 4.0 * 10 ** (0.09 / 20), 4.0))
    assert figures["t_on_ns"] == pytest.approx(WIDTH_NS, abs=1e-6)


def test_gain_that_never_settles_is_a_bound(write_wrdata):
    figures = enable(write_wrdata, lambda t: np.where(t < 97e-9, 2.0, 4.0))
    assert figures["t_on_bound"] == 1
    assert figures["t_on_ns"] > 90


def test_moving_reference_fails(write_wrdata):
    with pytest.raises(MeasurementError, match="no steady reference"):
        enable(write_wrdata, lambda t: 4.0 + 0 * t, reference_gain=lambda t: 4.0 * (1 + 0.5e7 * t))


def test_exponential_turn_off(write_wrdata):
    # the slower current, 6 mA falling as exp(-t / 2 tau), is under 1 % after 2 tau ln 100
    figures = enable(write_wrdata, lambda t: 4.0 + 0 * t, tau=2e-9)
    assert figures["t_off_ns"] == pytest.approx(2 * 2 * np.log(100), abs=0.15)


def test_current_still_flowing_is_a_bound(write_wrdata):
    path = write_wrdata("off.dat", off_record(100e-9))
    t_off, bound = turn_off(read_wrdata(path), CURRENTS, FREQ, 2.0, 0.01)
    assert bound and t_off == pytest.approx(58e-9, abs=0.01e-9)


def test_stages_that_were_off_before_the_edge_never_turn_off(write_wrdata):
    # the wrong-phase fault: nothing flows before en falls, and the stages come on after it
    time = np.arange(0, 60e-9, STEP)
    rising = np.where(time < 2e-9, 0.0, 2e-3 * (1 - np.exp(-(time - 2e-9) / 5e-9)))
    path = write_wrdata("off.dat", {"time": time, "ic1": rising, "ic2": rising})
    t_off, bound = turn_off(read_wrdata(path), CURRENTS, FREQ, 2.0, 0.01)
    assert bound and t_off == pytest.approx(58e-9, abs=0.01e-9)


def test_command_line_prints_the_figures(write_wrdata, capsys):
    reference = write_wrdata("ref.dat", tone_record(20e-9, lambda t: 4.0 + 0 * t))
    on = write_wrdata("on.dat", tone_record(100e-9, lambda t: np.where(t < 52.5e-9, 2.0, 4.0)))
    off = write_wrdata("off.dat", off_record(2e-9))
    assert main(["enable", str(reference), str(on), str(off), "--edge-ns", "2", "--from-ns", "8",
                 "--currents", *CURRENTS]) == 0
    printed = capsys.readouterr().out
    assert f"t_on_ns = {50 + WIDTH_NS:.6f}" in printed
    assert "t_off_ns = " in printed
    assert "t_off_bound = 0.000000" in printed
