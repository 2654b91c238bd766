import pytest

from conftest import CASES, ROOT

LEAVES = ["lna_core", "lna_ref"]


# a missing build fails here rather than skipping
def read_lines(path):
    if not path.is_file():
        pytest.fail(f"{path}: no such file, make core or make ref writes it")
    return path.read_text().splitlines()


def lef_pins(path, macro):
    pins = []
    inside = False
    for line in read_lines(path):
        words = line.split()
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:2] == ["END", macro]:
            return pins
        elif inside and len(words) == 2 and words[0] == "PIN":
            pins.append(words[1])
    raise ValueError(f"{path}: no whole MACRO {macro}")


def subckt_ports(path, cell):
    words = None
    for line in read_lines(path):
        if words is not None:
            if not line.startswith("+"):
                break
            words += line[1:].split()
        elif line.lower().startswith(".subckt") and line.split()[1:2] == [cell]:
            words = line.split()[2:]
    if words is None:
        raise ValueError(f"{path}: no .subckt {cell}")
    return [word for word in words if "=" not in word]


def pin_mismatch(pins, ports):
    """pins without a port, and ports without a pin"""
    return sorted(set(pins) - set(ports)), sorted(set(ports) - set(pins))


def test_case_equal():
    pins = lef_pins(CASES / "lef_amp.lef", "amp")
    ports = subckt_ports(CASES / "lef_amp.spice", "amp")
    assert ports == ["in", "out", "vdd", "gnd", "vb"]
    assert pin_mismatch(pins, ports) == ([], [])
    assert len(pins) == len(ports)


def test_case_extra_pin():
    pins = lef_pins(CASES / "lef_amp_extra_pin.lef", "amp")
    ports = subckt_ports(CASES / "lef_amp.spice", "amp")
    assert pin_mismatch(pins, ports) == (["b1"], [])
    assert len(pins) == len(ports) + 1


def test_case_missing_file(tmp_path):
    with pytest.raises(pytest.fail.Exception):
        lef_pins(tmp_path / "none.lef", "amp")


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_pins_are_ports(cell):
    lef = ROOT / "build" / "layout" / f"{cell}.lef"
    pins = lef_pins(lef, cell)
    ports = subckt_ports(ROOT / "build" / "xschem" / f"{cell}.spice", cell)
    extra, missing = pin_mismatch(pins, ports)
    assert not extra and not missing, f"{lef}: pins without a port {extra}, ports without a pin {missing}"
    assert len(pins) == len(ports), f"{lef}: {len(pins)} pins for {len(ports)} ports"
