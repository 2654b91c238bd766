import math

import pytest

from sweeps import crossings
from sweeps.crossings import RunError, measure, met, parse_figures, record, spec_rows, sweep
from conftest import CASES

NAMES = ["s21_db", "s11_db", "mu_min"]
S21 = {"name": "s21", "figure": "sp.s21_db", "min": 15, "unit": "dB"}
S11 = {"name": "s11", "figure": "sp.s11_db", "max": -8, "unit": "dB"}
MU = {"name": "mu", "figure": "sp.mu_min", "min": 1}
GOOD = {"s21_db": 18.0, "s11_db": -12.0, "mu_min": 1.001}


def test_crossings_cover_each_device_set_at_every_end():
    points = crossings.crossings()
    assert len(points) == 16
    assert len({crossings.folder_name(point) for point in points}) == 16
    for models in crossings.DEVICES.values():
        ends = {(point["vdd"], point["temp"]) for point in points
                if all(point[key] == value for key, value in models.items())}
        assert ends == {(1.08, -40), (1.08, 125), (1.32, -40), (1.32, 125)}


def test_crossings_hold_the_named_cases():
    devices = {(point["hbt"], point["res"], point["cap"], point["vdd"], point["temp"]) for point in crossings.crossings()}
    assert ("wcs", "wcs", "wcs", 1.08, -40) in devices
    assert ("wcs", "wcs", "wcs", 1.08, 125) in devices
    assert ("bcs", "bcs", "bcs", 1.08, 125) in devices
    for vdd in (1.08, 1.32):
        assert ("wcs", "bcs", "bcs", vdd, 125) in devices
        assert ("bcs", "wcs", "wcs", vdd, -40) in devices


def test_rows_come_from_the_limits():
    rows = spec_rows()
    assert [(row["figure"], row.get("min"), row.get("max")) for row in rows] == [
        ("sp.s21_db", 15, None), ("sp.s11_db", None, -8), ("sp.mu_min", 1, None)]


@pytest.mark.parametrize("value, row, expected", [
    (15.0, S21, True), (14.99, S21, False), (15.01, S21, True),
    (-8.0, S11, True), (-7.99, S11, False), (-8.01, S11, True),
    (1.0005, MU, True), (0.9995, MU, False),
    (math.nan, S21, False), (math.nan, S11, False), (-math.inf, S11, False),
])
def test_met(value, row, expected):
    assert met(value, row) is expected


def test_parse_figures():
    text = "s21_db = 18.250000\ns11_db = -12.500000\nmu_min = 1.000700\nk_min = 2.1\n"
    assert parse_figures(text, NAMES, "test") == {"s21_db": 18.25, "s11_db": -12.5, "mu_min": 1.0007, "k_min": 2.1}


@pytest.mark.parametrize("text", [
    "",
    "s21_db = 18.2\ns11_db = -12.5\n",
    "s21_db = 18.2\ns11_db = -12.5\nmu_min = nan\n",
    "s21_db = 18.2\ns11_db = -12.5\nmu_min = 1.0o7\n",
    "s21_db = 18.2\ns11_db: -12.5\nmu_min = 1.0007\n",
])
def test_parse_figures_refuses(text):
    with pytest.raises(RunError):
        parse_figures(text, NAMES, "test")


def test_measure_reads_a_touchstone_file():
    figures = measure(CASES / "rfmeas_lna.s2p", NAMES)
    assert set(NAMES) <= set(figures)


@pytest.mark.parametrize("name", ["missing.s2p", "rfmeas_garbled.s2p"])
def test_measure_fails_on_a_missing_or_garbled_file(name):
    with pytest.raises(RunError):
        measure(CASES / name, NAMES)


def fake_simulate(crossing, netlist, folder, names):
    if crossing["hbt"] == "bcs" and crossing["res"] == "wcs" and crossing["temp"] == 125:
        raise RunError("error: operating point out of range")
    if crossing["devices"] == "slow" and crossing["temp"] == 125:
        return dict(GOOD, s21_db=14.5)
    return dict(GOOD)


def test_failed_and_missed_crossings_are_recorded(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "simulate", fake_simulate)
    results = sweep(tmp_path / "core.spice", tmp_path, [S21, S11, MU])
    text, faulty = record(results, [S21, S11, MU], tmp_path / "core.spice")
    table = [line for line in text.splitlines() if line.split()[:1] in (["slow"], ["fast"], ["hbt_wcs_rc_bcs"], ["hbt_bcs_rc_wcs"])]
    assert faulty
    assert len(table) == 16
    assert sum("failed" in line for line in table) == 2
    assert sum("missed" in line for line in table) == 2
    assert "12 met every row, 2 missed a row, 2 failed to run" in text
    assert text.count("operating point out of range") == 2


def test_a_clean_sweep_is_not_faulty(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "simulate", lambda *args: dict(GOOD))
    text, faulty = record(sweep(tmp_path / "core.spice", tmp_path, [S21, S11, MU]), [S21, S11, MU], tmp_path)
    assert not faulty
    assert "16 met every row" in text
