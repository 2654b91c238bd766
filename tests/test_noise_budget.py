import math
import shutil
import subprocess
from pathlib import Path

import pytest

from rfmeas import MeasurementError
from rfmeas.budget import group_noise, noise_budget, primitives, read_contributions
from rfmeas.noise import measure_nf
from sim.run import RunError
from sweeps.noise_budget import budget_deck, core_devices

CASES = Path(__file__).parent / "cases"
PAD = dict(rs=50.0, series=8.5499, shunt=141.93, rl=50.0)
BLOCKS = ["source", "series", "shunt"]
RULES = [dict(block="source", name="rsrc"), dict(block="series", name="xpad.r[12]"),
         dict(block="shunt", name="xpad.r3")]


def parallel(*resistances):
    return 1 / sum(1 / r for r in resistances)


def pad_ratios(rs, series, shunt, rl):
    """Output noise of each pad resistor over the source's, from the pad's node impedances."""
    tap = rl / (series + rl)
    through = parallel(shunt, series + rl) / (rs + series + parallel(shunt, series + rl)) * tap
    source = rs * through ** 2
    first = series * through ** 2
    second = series * (rl / (parallel(shunt, rs + series) + series + rl)) ** 2
    middle = (parallel(shunt, rs + series, series + rl) * tap) ** 2 / shunt
    return {"series": (first + second) / source, "shunt": middle / source}


@pytest.fixture(scope="module")
def pad_run(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH; the pad budget bench cannot run"
    folder = tmp_path_factory.mktemp("pad_budget")
    shutil.copy(CASES / "pad_budget.sp", folder)
    (folder / ".spiceinit").write_text("option klu\n")
    result = subprocess.run([ngspice, "-b", "pad_budget.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def pad_budget(folder, rules=RULES):
    frequency, densities = read_contributions(folder / "pad_budget.txt")
    assert frequency == 8.7e9
    powers, mapping = group_noise(primitives(densities), [], rules, BLOCKS)
    return noise_budget(powers, "source"), mapping


def test_pad_splits_as_its_node_impedances_give(pad_run):
    budget, mapping = pad_budget(pad_run)
    expected = pad_ratios(**PAD)

    assert budget["ratio"]["series"] == pytest.approx(expected["series"], rel=1e-5)
    assert budget["ratio"]["shunt"] == pytest.approx(expected["shunt"], rel=1e-5)
    assert budget["share"]["series"] + budget["share"]["shunt"] == pytest.approx(1.0, abs=1e-12)
    assert budget["nf_added_db"]["shunt"] == pytest.approx(10 * math.log10(1 + expected["shunt"]), abs=1e-4)
    assert sorted(block for _, _, block in mapping) == ["series", "series", "shunt", "source"]


def test_pad_blocks_sum_to_the_nf_post(pad_run):
    budget, _ = pad_budget(pad_run)
    nf_db = measure_nf(pad_run / "pad_budget.dat")["nf_db"]

    assert budget["nf_db"] == pytest.approx(nf_db, abs=1e-4)
    assert budget["nf_db"] == pytest.approx(3.0, abs=0.05)


def test_unknown_device_fails(pad_run):
    with pytest.raises(MeasurementError, match=r"xpad\.r3 matches no block"):
        pad_budget(pad_run, RULES[:2])


def test_device_of_two_blocks_fails(pad_run):
    rules = RULES + [dict(block="shunt", name="xpad.*")]
    with pytest.raises(MeasurementError, match=r"xpad\.r1 matches 2 rules \(series, shunt\)"):
        pad_budget(pad_run, rules)


def test_unknown_source_of_a_split_device_fails(pad_run):
    rules = [RULES[0], dict(sources={"1overf": "series"}, name="xpad.r[12]"), RULES[2]]
    with pytest.raises(MeasurementError, match=r"noise source thermal of xpad\.r1 matches 0 of its blocks"):
        pad_budget(pad_run, rules)


def contributions(tmp_path, lines):
    path = tmp_path / "contributions.txt"
    path.write_text("frequency = 8.7e9\n" + "\n".join(lines) + "\n")
    return path


def test_sources_that_miss_their_total_fail(tmp_path):
    path = contributions(tmp_path, ["onoise_spectrum = 5e-10", "onoise_r1 = 3e-10", "onoise_r1_thermal = 2e-10",
                                    "onoise_rsrc = 4e-10"])
    _, densities = read_contributions(path)
    with pytest.raises(MeasurementError, match="the sources of r1 sum to"):
        primitives(densities)


def test_totals_that_miss_the_spectrum_fail(tmp_path):
    path = contributions(tmp_path, ["onoise_spectrum = 6e-10", "onoise_r1 = 3e-10", "onoise_rsrc = 4e-10"])
    _, densities = read_contributions(path)
    with pytest.raises(MeasurementError, match="the 2 primitives sum to"):
        primitives(densities)


def test_repeated_source_name_adds_in_power(tmp_path):
    path = contributions(tmp_path, ["onoise_spectrum = 5e-10", "onoise_m1 = 3e-10", "onoise_m1_flicker = 0",
                                    "onoise_m1_flicker = 3e-10", "onoise_rsrc = 4e-10"])
    _, densities = read_contributions(path)
    assert primitives(densities)["m1"] == (pytest.approx(9e-20), {"flicker": pytest.approx(9e-20)})


@pytest.mark.parametrize("lines, reason", [
    (["onoise_spectrum 5e-10"], "line 2: 'onoise_spectrum 5e-10' is not 'name = value'"),
    (["onoise_spectrum = 5e-1O"], "line 2: non-numeric value"),
    (["onoise_r1 = 5e-10"], "no onoise_spectrum"),
    (["onoise_spectrum = 5e-10", "inoise_spectrum = 1e-9"], "no contribution of any device"),
])
def test_garbled_contributions_fail(tmp_path, lines, reason):
    path = contributions(tmp_path, lines)
    with pytest.raises(MeasurementError) as caught:
        read_contributions(path)
    assert str(caught.value).startswith(f"{path}: {reason}")


def test_core_flattens_as_the_extraction_names_nets(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* core\n.subckt core a b gnd\nxin a b gnd half\nXc1 a gnd cap_cmim w=1e-6\n"
                       "Cw0 a b 1f\n.ends\n.subckt half p q gnd\nxr1 p mid gnd rppd w=1e-6\n"
                       "xq1 q mid gnd gnd npn13G2 Nx=10\n.ends\n")
    devices = core_devices(netlist, "core", "xlna.xcore")

    assert devices == [
        {"path": "xlna.xcore.xin.xr1", "kind": "rppd", "nets": ("a", "xin_mid", "gnd")},
        {"path": "xlna.xcore.xin.xq1", "kind": "npn13g2", "nets": ("b", "xin_mid", "gnd", "gnd")},
        {"path": "xlna.xcore.xc1", "kind": "cap_cmim", "nets": ("a", "gnd")},
        {"path": "xlna.xcore.cw0", "kind": "c", "nets": ("a", "b")},
    ]


def test_budget_deck_asks_for_every_device(tmp_path):
    text = "* nf\n.control\nnoise v(rfout) vin lin 1 8.7g 8.7g\nsetplot noise1\n.endc\n.end\n"
    lines = budget_deck(text).splitlines()

    assert "noise v(rfout) vin lin 1 8.7g 8.7g 1" in lines
    assert lines.index("print all > contributions.txt") == lines.index(".endc") - 1
    with pytest.raises(RunError, match="expected one 'noise OUT SOURCE lin 1 F F' line"):
        budget_deck(text.replace("lin 1 8.7g 8.7g", "dec 10 8g 9g"))


def test_budget_deck_prints_after_the_noise_analysis(tmp_path):
    text = ("* nf\n.control\nset lna = xlna\n.endc\nr1 a 0 1k\n.control\nnoise v(rfout) vin lin 1 8.7g 8.7g\n"
            "setplot noise1\n.endc\n.end\n")
    lines = budget_deck(text).splitlines()

    assert lines.count("print all > contributions.txt") == 1
    assert lines.index("print all > contributions.txt") == len(lines) - 3
    assert lines[:4] == ["* nf", ".control", "set lna = xlna", ".endc"]
    with pytest.raises(RunError, match="no .endc line after the noise analysis"):
        budget_deck("* nf\n.control\nnoise v(rfout) vin lin 1 8.7g 8.7g\n.end\n")
