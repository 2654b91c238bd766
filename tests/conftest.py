import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# let a bare `pytest` import rfmeas from the work tree
sys.path.insert(0, str(ROOT))


def run_case(name, folder):
    """Copy tests/cases/NAME into folder and run it there with ngspice -b; the finished process."""
    ngspice = shutil.which("ngspice")
    assert ngspice, f"ngspice is not on PATH; {name} cannot run"
    shutil.copy(CASES / name, folder)
    return subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True, text=True, timeout=60)


def s2p_text(f, s):
    lines = ["!2-port S-parameter file", "# Hz S RI R 50",
             "!freq           ReS11          ImS11          ReS21          ImS21"
             "          ReS12          ImS12          ReS22          ImS22"]
    for frequency, matrix in zip(f, s):
        values = [frequency]
        for x in (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]):
            values += [x.real, x.imag]
        lines.append("".join(f"{value: e}  " for value in values))
    return "\n".join(lines) + "\n"


def wrdata_text(columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + " ".join(name.ljust(15) for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_s2p(tmp_path):
    def write(name, f, s):
        path = tmp_path / name
        path.write_text(s2p_text(np.asarray(f, dtype=float), np.asarray(s, dtype=complex)))
        return path
    return write


@pytest.fixture
def write_wrdata(tmp_path):
    def write(name, columns):
        path = tmp_path / name
        path.write_text(wrdata_text(columns))
        return path
    return write


def time_grid(stop, seed=1):
    steps = np.random.default_rng(seed).uniform(2e-12, 8e-12, int(stop / 2e-12) + 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


@pytest.fixture
def stepped_record(write_wrdata):
    """tone steps of rising available power through amplifier(x, step), x being the
    voltage at a matched input (half the source EMF)"""
    def write(name, powers, amplifier, freq=8.7e9, step=3e-9, extra=None, rs=50.0):
        powers = np.asarray(powers, dtype=float)
        time = time_grid(len(powers) * step)
        index = np.minimum((time / step).astype(int), len(powers) - 1)
        vs = np.sqrt(8 * rs * 1e-3 * 10 ** (powers / 10))
        x = 0.5 * vs[index] * np.cos(2 * np.pi * freq * time + 0.3)
        columns = {"time": time, "v(rfout)": amplifier(x, index)}
        for column_name, values in (extra or {}).items():
            columns[column_name] = values(time, index)
        return write_wrdata(name, columns)
    return write
