import math
from pathlib import Path

import numpy as np
import pytest

from rfmeas import MeasurementError
from rfmeas.sparam import measure_sp, measure_tempco, mu
from rfmeas.touchstone import read_s2p

CASES = Path(__file__).parent / "cases"

# s11 = 0.3+0.4j, s21 = 2+1j, s12 = 0.05-0.1j, s22 = -0.2+0.5j
# s12 s21 = 0.2-0.15j, |s12 s21| = 0.25; delta = -0.46+0.22j, |delta|^2 = 0.26
# k = (1 - 0.25 - 0.29 + 0.26) / (2 * 0.25) = 1.44
# conj(s11) delta = -0.05+0.25j, |s22 - conj(s11) delta| = |-0.15+0.25j| = sqrt(0.085)
# mu = 0.75 / (sqrt(0.085) + 0.25)
HAND = np.array([[0.3 + 0.4j, 0.05 - 0.1j], [2.0 + 1.0j, -0.2 + 0.5j]])
HAND_K = 1.44
HAND_MU = 1.3849198247
STEADIER = HAND * np.array([[1, 1], [0.5, 1]])

BAND = [8.0e9, 8.4e9, 8.7e9, 9.0e9, 9.5e9]


def test_k_and_mu_by_hand(write_s2p):
    path = write_s2p("hand.s2p", BAND, [HAND] * len(BAND))
    figures = measure_sp(path)

    assert figures["k_min"] == pytest.approx(HAND_K, rel=1e-6)
    assert figures["mu_min"] == pytest.approx(HAND_MU, rel=1e-6)
    assert figures["s21_db"] == pytest.approx(10 * math.log10(5), abs=1e-5)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-5)
    assert figures["s22_db"] == pytest.approx(10 * math.log10(0.29), abs=1e-5)
    assert list(figures) == ["s21_db", "s11_db", "mu_min", "k_min", "s22_db"]


def test_mu_of_unilateral_matched_output_is_infinite():
    s = np.array([[[0.5, 0.0], [3.0, 0.0]]], dtype=complex)
    assert mu(s)[0] == np.inf


@pytest.mark.parametrize("least", ["first", "last"])
def test_stability_minimum_at_either_end(write_s2p, least):
    f = [0.1e9] + BAND + [40e9]
    s = [STEADIER] * len(f)
    s[0 if least == "first" else -1] = HAND
    figures = measure_sp(write_s2p("edge.s2p", f, s))

    assert figures["k_min"] == pytest.approx(HAND_K, rel=1e-6)
    assert figures["mu_min"] == pytest.approx(HAND_MU, rel=1e-6)


@pytest.mark.parametrize("worst_s11", ["low", "high"])
def test_match_worst_at_either_band_edge(write_s2p, worst_s11):
    # the edges fall between points, and the ends of the sweep are worse still
    f = np.array([0.1, 8.3, 8.5, 8.7, 8.9, 9.1, 40]) * 1e9
    falling = np.array([0.9, 0.5, 0.3, 0.2, 0.1, 0.05, 0.9])
    rising = np.array([0.9, 0.05, 0.1, 0.2, 0.3, 0.5, 0.9])
    s11, s22 = (falling, rising) if worst_s11 == "low" else (rising, falling)
    s = [np.array([[a, 0.01], [5.0, b]]) for a, b in zip(s11, s22)]
    figures = measure_sp(write_s2p("band.s2p", f, s))

    assert figures["s11_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-6)
    assert figures["s22_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-6)


def test_band_options_move_the_band(write_s2p):
    f = np.array([8.0, 8.5, 9.0, 9.5]) * 1e9
    s = [np.array([[a, 0.01], [5.0, 0.1]]) for a in (0.1, 0.2, 0.3, 0.6)]
    figures = measure_sp(write_s2p("moved.s2p", f, s), band_lo=8.0e9, band_hi=9.0e9)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)


def test_band_outside_sweep_fails(write_s2p):
    path = write_s2p("short.s2p", [8.5e9, 10e9], [HAND, HAND])
    with pytest.raises(MeasurementError, match=r"short\.s2p: 8\.4 GHz lies outside the sweep"):
        measure_sp(path)


def s21_of(db):
    return np.array([[0.1, 0.01], [10 ** (db / 20), 0.1]])


def test_tempco_either_order(write_s2p):
    cold = write_s2p("cold.s2p", BAND, [s21_of(18.4)] * len(BAND))
    room = write_s2p("room.s2p", BAND, [s21_of(18.1)] * len(BAND))
    hot = write_s2p("hot.s2p", BAND, [s21_of(17.3)] * len(BAND))

    for paths in ([cold, hot], [hot, cold], [room, cold, hot], [cold, hot, room], [hot, room, cold]):
        assert measure_tempco(paths)["s21_drift_db"] == pytest.approx(1.1, abs=1e-6)


def test_tempco_needs_two_files(write_s2p):
    path = write_s2p("alone.s2p", BAND, [HAND] * len(BAND))
    with pytest.raises(MeasurementError, match="two files or more"):
        measure_tempco([path])


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.s2p"
    with pytest.raises(MeasurementError) as caught:
        read_s2p(path)
    assert str(caught.value) == f"{path}: no such file"


def test_garbled_file_fails():
    path = CASES / "rfmeas_garbled.s2p"
    with pytest.raises(MeasurementError) as caught:
        measure_sp(path)
    assert str(caught.value) == f"{path}: line 24: 4 fields where a 2-port line has 9"


GOOD = (CASES / "rfmeas_lna.s2p").read_text().splitlines()
DATA = 4


@pytest.mark.parametrize("lines, name, reason", [
    ([], "empty.s2p", "empty file"),
    (GOOD[:DATA], "header.s2p", "no data lines"),
    ([line for line in GOOD if not line.startswith("#")], "bare.s2p", "no option line"),
    (GOOD[:DATA] + [" ".join(GOOD[DATA].split()[:3])] + GOOD[DATA + 1:], "oneport.s2p",
     "line 5: 3 fields where a 2-port line has 9"),
    (GOOD[:DATA] + [GOOD[DATA].replace("e-01", "e-0l", 1)] + GOOD[DATA + 1:], "letter.s2p",
     "line 5: non-numeric field"),
    (GOOD[:DATA] + [GOOD[DATA].replace("6.646153e-01", "nan")] + GOOD[DATA + 1:], "nan.s2p",
     "line 5: value that is not finite"),
    (GOOD[:DATA] + [GOOD[DATA + 1], GOOD[DATA]] + GOOD[DATA + 2:], "order.s2p",
     "line 6: frequency does not increase"),
    ([line.replace("# Hz S", "# Hz Y") for line in GOOD], "admittance.s2p", "holds Y parameters"),
    (GOOD, "lna.s3p", "name does not end in .s2p"),
])
def test_bad_file_fails(tmp_path, lines, name, reason):
    path = tmp_path / name
    path.write_text("\n".join(lines) + ("\n" if lines else ""))
    with pytest.raises(MeasurementError) as caught:
        measure_sp(path)
    assert str(caught.value).startswith(f"{path}: {reason}")
