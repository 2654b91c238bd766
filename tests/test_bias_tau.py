import numpy as np
import pytest

from conftest import run_case
from rfmeas.files import MeasurementError
from rfmeas.wrdata import column, read_wrdata, scale
from sweeps.bias_tau import time_constant


def one_pole(tau, frequency):
    return 1 / np.abs(1 + 2j * np.pi * frequency * tau)


def test_single_pole_gives_its_time_constant():
    frequency = np.logspace(4, 9, 251)
    assert time_constant(frequency, one_pole(80e-9, frequency)) == pytest.approx(80e-9, rel=2e-3)


def test_rc_in_ngspice_gives_rc(tmp_path):
    result = run_case("rc_tau.sp", tmp_path)
    assert (tmp_path / "rc_tau.dat").is_file(), result.stdout + result.stderr
    table = read_wrdata(tmp_path / "rc_tau.dat")
    assert time_constant(scale(table, "frequency"), column(table, "ic1")) == pytest.approx(80e-9, rel=2e-3)


def test_response_that_never_falls_fails():
    frequency = np.logspace(4, 6, 51)
    with pytest.raises(MeasurementError, match="does not fall by 3 dB"):
        time_constant(frequency, one_pole(80e-9, frequency))


def test_peaking_response_fails():
    frequency = np.logspace(4, 9, 251)
    response = one_pole(80e-9, frequency) * (1 + 0.2 * np.exp(-((np.log10(frequency) - 5.5) ** 2) * 20))
    with pytest.raises(MeasurementError, match="no single dominant pole"):
        time_constant(frequency, response)
