from pathlib import Path

import pytest

from datasheet.bias_curve import main as plot_main
from datasheet.inputs import DatasheetError, check_png, read_bias_curve
from sim.run import RunError
from sweeps import bias_curve

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("bench", bias_curve.REFERENCES)
def test_reference_reaches_the_sources_of_each_bench(bench, tmp_path):
    for iref_ua in (100, 50):
        output = bias_curve.run(bias_curve.reference_deck(ROOT / bench, iref_ua), tmp_path / f"{iref_ua}", "run")
        for source in ("iref1_ua", "iref2_ua"):
            assert bias_curve.printed(output, source) == pytest.approx(iref_ua, rel=1e-9)


def test_reference_deck_needs_the_default_and_both_sources(tmp_path):
    bench = tmp_path / "supply.spice"
    bench.write_text("* supply\n.param iref=100u\nbref1 vdd iref1 i={iref}\n")
    with pytest.raises(RunError, match="bref1 and bref2"):
        bias_curve.reference_deck(bench, 50)
    bench.write_text("* supply\nbref1 vdd iref1 i={iref}\nbref2 vdd iref2 i={iref}\n")
    with pytest.raises(RunError, match=r"'\.param iref='"):
        bias_curve.reference_deck(bench, 50)


def test_check_reference_holds_to_a_millionth():
    assert bias_curve.check_reference(50.00004, 50, "deck") == 50.00004
    with pytest.raises(RunError, match="deck: the reference reads 100 uA where 50 uA was set"):
        bias_curve.check_reference(100.0, 50, "deck")


def test_overrides_name_the_value_in_microamperes():
    assert bias_curve.overrides(75) == {"iref": "75u"}
    assert bias_curve.overrides(62.5) == {"iref": "62.5u"}


def test_record_is_read_and_plotted(tmp_path):
    curve, comments = read_bias_curve(CASES / "bias_curve.csv")
    assert list(curve["iref_ua"]) == [50, 75, 100, 125, 150]
    assert curve["power_mw"][2] == pytest.approx(10.45)
    assert comments[0].startswith("hand-written")
    out = tmp_path / "bias_curve.png"
    assert plot_main(["--record", str(CASES / "bias_curve.csv"), "--out", str(out)]) == 0
    assert check_png(out) == out


@pytest.mark.parametrize("garble, reason", [
    (lambda lines: lines[:2] + [lines[3], lines[2]] + lines[4:], "not positive and rising"),
    (lambda lines: lines[:1] + [lines[1].replace("power_mw", "power")] + lines[2:], "header is not"),
    (lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0] + ",2"] + lines[3:], "pin_bv_bound is not 0 or 1"),
    (lambda lines: lines[:3], "1 point"),
    (lambda lines: lines[1:], "no '#' comment"),
    (lambda lines: lines[:2] + [lines[2].replace("17.5", "n/a")] + lines[3:], "'n/a' is not a number"),
])
def test_garbled_record_is_refused_and_no_plot_is_written(garble, reason, tmp_path, capsys):
    lines = (CASES / "bias_curve.csv").read_text().splitlines()
    record = tmp_path / "bias_curve.csv"
    record.write_text("\n".join(garble(lines)) + "\n")
    with pytest.raises(DatasheetError, match=reason):
        read_bias_curve(record)
    out = tmp_path / "bias_curve.png"
    assert plot_main(["--record", str(record), "--out", str(out)]) == 1
    assert reason.split("'")[0] in capsys.readouterr().err
    assert not out.exists()


def test_missing_record_stops_the_plot(tmp_path, capsys):
    assert plot_main(["--record", str(tmp_path / "none.csv"), "--out", str(tmp_path / "p.png")]) == 1
    assert "no such file" in capsys.readouterr().err
