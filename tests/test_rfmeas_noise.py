import math

import numpy as np
import pytest
from scipy.constants import k

from conftest import run_case
from rfmeas import MeasurementError
from rfmeas.__main__ import main
from rfmeas.noise import measure_nf, nf_db
from rfmeas.sparam import db20, measure_sp
from rfmeas.touchstone import read_s2p


@pytest.fixture(scope="module")
def pad_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pad3db")
    # start from KLU, as a .spiceinit may, so the deck has to select Sparse itself
    (folder / ".spiceinit").write_text("option klu\n")
    result = run_case("pad3db.sp", folder)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("pad3db_fwd.dat", "pad3db_rev.dat", "pad3db.s2p"):
        assert (folder / name).is_file(), f"ngspice wrote no {name}:\n{result.stdout}{result.stderr}"
    return folder


def test_wrdata_layout_from_ngspice(pad_run):
    lines = (pad_run / "pad3db_fwd.dat").read_text().splitlines()
    assert lines[0].split() == ["frequency", "inoise_spectrum"]
    assert [float(x) for x in lines[1].split()][0] == 8.7e9
    assert len(lines) == 2


@pytest.mark.parametrize("driven", ["fwd", "rev"])
def test_pad_noise_figure_equals_loss(pad_run, driven, capsys):
    loss_db = -measure_sp(pad_run / "pad3db.s2p")["s21_db"]
    assert main(["nf", str(pad_run / f"pad3db_{driven}.dat"), "--rs", "50", "--freq", "8.7e9"]) == 0
    name, equals, value = capsys.readouterr().out.split()
    assert (name, equals) == ("nf_db", "=")
    nf = float(value)

    assert loss_db == pytest.approx(3.0, abs=0.01)
    assert nf == pytest.approx(3.0, abs=0.05)
    assert nf == pytest.approx(loss_db, abs=0.01)


def test_pad_matched_both_ways(pad_run):
    figures = measure_sp(pad_run / "pad3db.s2p")
    reverse_db = db20(read_s2p(pad_run / "pad3db.s2p").s[:, 0, 1])

    assert np.allclose(reverse_db, -3.0, atol=0.01)
    assert figures["s11_db"] < -40 and figures["s22_db"] < -40
    assert figures["k_min"] > 1 and figures["mu_min"] > 1


def test_nf_of_doubled_noise_power():
    inoise = math.sqrt(2 * 4 * k * 290 * 50)
    assert nf_db(inoise, 50) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert nf_db(inoise * math.sqrt(2), 100) == pytest.approx(10 * math.log10(2), abs=1e-9)


def spectrum(factors):
    return np.sqrt(np.asarray(factors) * 4 * k * 290 * 50)


def test_nf_interpolates_in_frequency(write_wrdata):
    path = write_wrdata("sweep.dat", {"frequency": [8.5e9, 8.9e9],
                                      "inoise_spectrum": spectrum([2.0, 3.0])})
    assert measure_nf(path)["nf_db"] == pytest.approx(10 * math.log10(2.5), abs=1e-6)
    assert measure_nf(path, freq=8.9e9)["nf_db"] == pytest.approx(10 * math.log10(3), abs=1e-6)


@pytest.mark.parametrize("columns, freq, reason", [
    ({"frequency": [8.6e9], "inoise_spectrum": spectrum([2.0])}, 8.7e9,
     "8.7 GHz lies outside the noise sweep (8.6 GHz)"),
    ({"frequency": [8.5e9, 8.6e9], "inoise_spectrum": spectrum([2.0, 2.0])}, 8.7e9,
     "8.7 GHz lies outside the noise sweep (8.5 GHz to 8.6 GHz)"),
    ({"frequency": [8.7e9], "onoise_spectrum": [1e-9]}, 8.7e9, "no column 'inoise_spectrum'"),
    ({"frequency": [8.7e9], "inoise_spectrum": spectrum([0.9])}, 8.7e9, "noise factor 0.9000 is below 1"),
    ({"frequency": [8.7e9, 8.8e9, 8.6e9], "inoise_spectrum": spectrum([2, 2, 2])}, 8.7e9,
     "frequency goes backwards"),
])
def test_nf_bad_record_fails(write_wrdata, columns, freq, reason):
    path = write_wrdata("noise.dat", columns)
    with pytest.raises(MeasurementError) as caught:
        measure_nf(path, freq=freq)
    assert str(caught.value).startswith(f"{path}: {reason}")


@pytest.mark.parametrize("text, reason", [
    ("", "empty file"),
    (" frequency       inoise_spectrum\n", "header but no data"),
    (" 8.70000000e+09  1.30393815e-09 \n", "no header line of vector names"),
    (" frequency       inoise_spectrum\n 8.70000000e+09 \n", "line 2: 1 fields under a header of 2"),
    (" frequency       inoise_spectrum\n 8.70000000e+09  1.3039x815e-09 \n", "line 2: non-numeric field"),
    (" frequency       inoise_spectrum\n 8.70000000e+09  nan \n", "line 2: value that is not finite"),
    (" frequency       frequency\n 8.70000000e+09  8.70000000e+09 \n", "line 1: repeated column names"),
])
def test_garbled_wrdata_fails(tmp_path, text, reason):
    path = tmp_path / "noise.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError) as caught:
        measure_nf(path)
    assert str(caught.value).startswith(f"{path}: {reason}")
