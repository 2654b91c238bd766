import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def test_fingers_of_one_device_become_one_line():
    text, fingers, devices = merge_fingers.merge((ROOT / "tests/cases/fingers.spice").read_text())
    lines = text.splitlines()

    assert (fingers, devices) == (5, 3)
    # widths add up, and each finger's areas and perimeters land on the net they touch
    assert "X0 out g vdd vdd sg13_lv_pmos w=14.95u l=4u ng=3 ad=3p as=4.5p pd=15u ps=21u pre_layout=0" in lines
    assert "X3 out g gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.5p as=0.5p pd=3u ps=3u pre_layout=0" in lines
    # another length is another device
    assert any(line.startswith("X4 vdd g out vdd sg13_lv_pmos w=5u l=2u ng=1") for line in lines)
    assert "Cw0 out gnd 2e-15" in lines and ".ends fingers" in lines
    assert not any(line.startswith(("X1 ", "X2 ")) for line in lines)


def test_unreadable_size_stops_the_merge():
    with pytest.raises(merge_fingers.MergeError, match="not a number"):
        merge_fingers.merge("X0 d g s b sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=five l=4u\n")
