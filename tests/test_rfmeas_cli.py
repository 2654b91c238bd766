import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rfmeas.__main__ import main
from rfmeas.sparam import measure_sp

ROOT = Path(__file__).resolve().parents[1]
GOOD = Path("tests/cases/rfmeas_lna.s2p")
GARBLED = Path("tests/cases/rfmeas_garbled.s2p")
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?\d+\.\d+)$")


def rfmeas(*args):
    return subprocess.run([sys.executable, "-m", "rfmeas", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    lines = stdout.splitlines()
    matches = [FIGURE.match(line) for line in lines]
    assert all(matches), stdout
    return {match[1]: float(match[2]) for match in matches}


def test_sp_prints_five_figures():
    result = rfmeas("sp", GOOD)
    assert result.returncode == 0, result.stderr

    figures = figures_of(result.stdout)
    assert list(figures) == ["s21_db", "s11_db", "mu_min", "k_min", "s22_db"]
    expected = measure_sp(ROOT / GOOD)
    assert figures == pytest.approx(expected, abs=1e-6)


def test_sp_on_garbled_file_prints_no_figure():
    result = rfmeas("sp", GARBLED)
    assert result.returncode != 0
    assert result.stdout == ""
    assert str(GARBLED) in result.stderr and "line 24" in result.stderr


def test_missing_file_prints_no_figure(capsys, tmp_path):
    path = tmp_path / "absent.dat"
    assert main(["nf", str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.strip() == f"rfmeas nf: {path}: no such file"


def test_tempco_cli(capsys):
    assert main(["tempco", str(ROOT / GOOD), str(ROOT / GOOD), "--freq", "8.7e9"]) == 0
    assert figures_of(capsys.readouterr().out) == {"s21_drift_db": 0.0}


def test_tone_cli_with_source_emf(capsys, write_wrdata):
    time = np.linspace(0, 10e-9, 8001)
    path = write_wrdata("tone.dat", {"time": time, "v(out)": 0.1 * np.sin(2 * np.pi * 8.7e9 * time)})

    # 20 mV peak EMF into 50 ohm is 1 uW available; 0.1 V peak into 50 ohm is 100 uW
    assert main(["tone", str(path), "--vs-peak", "0.02", "--from-ns", "1", "--to-ns", "9",
                 "--out", "v(out)"]) == 0
    assert figures_of(capsys.readouterr().out)["gain_db"] == pytest.approx(20.0, abs=1e-5)


def test_p1db_cli(capsys, stepped_record, write_wrdata):
    powers = [-40, -30, -28, -26, -24, -22, -20, -18]
    scale = 10 * 10 ** (np.array([0.0, 0.3, 0.6, 0.2, -0.6, -1.2, -0.5, -2.0]) / 20)
    extra = {"vce1": lambda time, index: 1.0 + 0.1 * index, "vce2": lambda time, index: 1.2 + 0.05 * index}
    path = stepped_record("table.dat", powers, lambda x, i: scale[i] * x, extra=extra)
    sweep = np.linspace(0.8, 2.2, 141)
    breakdown = write_wrdata("bv.dat", {"v-sweep": sweep, "vce1": sweep, "drive1": 1.45 - sweep,
                                        "vce2": sweep, "drive2": 1.6 - sweep})

    argv = ["p1db", str(path), "--freq", "8.7e9", "--step-ns", "3", "--settle-ns", "1",
            "--powers", ",".join(map(str, powers)), "--vce", "vce1", "vce2", "--breakdown", str(breakdown),
            "--max-drift-db", "0.01"]
    assert main(argv) == 0
    figures = figures_of(capsys.readouterr().out)
    assert list(figures) == ["ip1db_dbm", "op1db_dbm", "vce1_peak_v", "vce2_peak_v", "bv1_v", "bv2_v",
                             "bv_sweep_v", "pin_bv_dbm", "pin_bv_bound", "soa_margin_db"]
    assert figures["ip1db_dbm"] == pytest.approx(-22.6667, abs=0.01)
    assert figures["vce1_peak_v"] == pytest.approx(1.5, abs=1e-6)
    assert figures["vce2_peak_v"] == pytest.approx(1.45, abs=1e-6)
    assert figures["bv1_v"] == pytest.approx(1.45, abs=1e-6)
    assert figures["bv2_v"] == pytest.approx(1.6, abs=1e-6)
    # stage 1 peaks at 1.4 V at -24 dBm and 1.5 V at -22 dBm, so it reaches 1.45 V at -23 dBm;
    # stage 2 stays under 1.6 V
    assert figures["pin_bv_dbm"] == pytest.approx(-23.0, abs=1e-6)
    assert figures["soa_margin_db"] == pytest.approx(-23.0 - figures["ip1db_dbm"], abs=1e-5)
    assert figures["pin_bv_bound"] == 0
    assert figures["bv_sweep_v"] == pytest.approx(2.2, abs=1e-6)
    assert "lower bound" not in capsys.readouterr().err


def test_p1db_cli_breakdown_not_reached_is_a_lower_bound(capsys, stepped_record, write_wrdata):
    powers = [-40, -30, -28, -26, -24, -22, -20, -18]
    scale = 10 * 10 ** (np.array([0.0, 0.3, 0.6, 0.2, -0.6, -1.2, -0.5, -2.0]) / 20)
    path = stepped_record("table.dat", powers, lambda x, i: scale[i] * x,
                          extra={"vce1": lambda time, index: 1.0 + 0.01 * index})
    sweep = np.linspace(0.8, 1.9, 111)
    breakdown = write_wrdata("bv.dat", {"v-sweep": sweep, "vce1": sweep, "drive1": 1.45 - sweep})

    argv = ["p1db", str(path), "--step-ns", "3", "--settle-ns", "1", "--powers", ",".join(map(str, powers)),
            "--vce", "vce1", "--breakdown", str(breakdown)]
    assert main(argv) == 0
    captured = capsys.readouterr()
    figures = figures_of(captured.out)
    assert figures["pin_bv_dbm"] == -18
    assert figures["pin_bv_bound"] == 1
    assert figures["bv_sweep_v"] == pytest.approx(1.9, abs=1e-6)
    assert figures["soa_margin_db"] == pytest.approx(-18 - figures["ip1db_dbm"], abs=1e-5)
    assert "pin_bv_dbm is the sweep's end, -18 dBm, a lower bound" in captured.err


def test_p1db_cli_with_missing_breakdown_sweep(capsys, stepped_record, tmp_path):
    path = stepped_record("table.dat", [-40, -30, -20], lambda x, i: 10 * x - 2500 * x ** 3,
                          extra={"vce1": lambda time, index: 1.0 + 0 * time})
    absent = tmp_path / "bv.dat"
    argv = ["p1db", str(path), "--step-ns", "3", "--settle-ns", "1", "--powers", "-40,-30,-20",
            "--vce", "vce1", "--breakdown", str(absent)]
    assert main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.strip() == f"rfmeas p1db: {absent}: no such file"


def test_p1db_cli_without_compression(capsys, stepped_record):
    path = stepped_record("linear.dat", [-40, -30, -20], lambda x, i: 10 * x)
    argv = ["p1db", str(path), "--step-ns", "3", "--settle-ns", "1", "--powers", "-40,-30,-20"]
    assert main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"{path}: no 1 dB compression" in captured.err


def onset_files(write_wrdata, reversal2):
    time = np.arange(15001) * 4e-12
    on = time > 10e-9
    envelope = np.where(on, 0.063246, 0.0)
    tone = np.where(on, np.cos(2 * np.pi * 8.7e9 * time), 0.0)
    record = write_wrdata("onset.dat", {"time": time, "v(amp)": envelope, "vce1": 1.0 + 0.3 * tone,
                                        "vce2": 1.1 + 0.2 * tone})
    sweep = np.linspace(0.8, 2.2, 141)
    breakdown = write_wrdata("onset_bv.dat", {"v-sweep": sweep, "vce1": sweep, "drive1": 1.5 - sweep,
                                              "vce2": sweep, "drive2": reversal2 - sweep})
    return record, breakdown


def test_onset_cli(capsys, write_wrdata):
    record, breakdown = onset_files(write_wrdata, 1.45)
    assert main(["onset", str(record), "--breakdown", str(breakdown), "--vce", "vce1", "vce2"]) == 0
    figures = figures_of(capsys.readouterr().out)
    # stage 1 crests near 1.3 V under 1.5 V, stage 2 near 1.3 V under 1.45 V
    assert figures["onset_margin_v"] == pytest.approx(0.15, abs=2e-3)
    assert figures["bv1_v"] == pytest.approx(1.5, abs=1e-6)
    assert figures["bv2_v"] == pytest.approx(1.45, abs=1e-6)
    assert figures["pin_dbm"] == pytest.approx(-20.0, abs=1e-3)


def test_onset_cli_with_a_stage_that_never_reverses(capsys, write_wrdata):
    record, breakdown = onset_files(write_wrdata, 2.5)
    assert main(["onset", str(record), "--breakdown", str(breakdown), "--vce", "vce1", "vce2"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.strip() == f"rfmeas onset: {breakdown}: base current does not reverse up to 2.2 V"
