import pytest

from sim import run
from sweeps import loads


def test_header_names_the_corner_models_and_parameters():
    text = run.header(**run.CORNERS["slow"], seed=7, iref=5e-05)
    assert f".lib {run.MODELS}/cornerHBT.lib hbt_wcs" in text
    assert f".lib {run.MODELS}/cornerMOSlv.lib mos_ss" in text
    assert ".temp -40" in text.splitlines()
    assert ".param vdd=1.08" in text.splitlines()
    assert ".option seed=7" in text.splitlines()
    assert ".param iref=5e-05" in text.splitlines()


def test_bench_includes_become_absolute(tmp_path):
    bench = tmp_path / "benches" / "b.sp"
    bench.parent.mkdir()
    bench.write_text("* title\n.include ../spice/lna.spice\nr1 a 0 1k\n")
    title, body = run.bench_parts(bench)
    assert title == "* title"
    assert f".include {(tmp_path / 'spice' / 'lna.spice').resolve()}" in body
    assert "r1 a 0 1k" in body


def test_bench_folder_includes_are_inlined(tmp_path):
    bench = tmp_path / "benches" / "b.sp"
    (bench.parent / "common").mkdir(parents=True)
    (bench.parent / "common" / "part.spice").write_text("r2 b 0 2k\n.include ../../spice/coil.spice\n"
                                                         ".control\nop\n.endc\n")
    bench.write_text("* title\n.include ../spice/lna.spice\n.include common/part.spice\nr1 a b 1k\n.end\n")
    title, body = run.bench_parts(bench)
    lines = body.splitlines()
    assert lines[:6] == [f".include {(tmp_path / 'spice' / 'lna.spice').resolve()}", "r2 b 0 2k",
                         f".include {(tmp_path / 'spice' / 'coil.spice').resolve()}", ".control", "op", ".endc"]
    assert lines[6:] == ["r1 a b 1k", ".end"]


def test_a_missing_bench_folder_include_fails(tmp_path):
    bench = tmp_path / "b.sp"
    bench.write_text("* title\n.include common/absent.spice\n.end\n")
    with pytest.raises(run.RunError, match="absent.spice: cannot read it"):
        run.bench_parts(bench)


@pytest.mark.parametrize("bench", ["sp.sp", "nf.sp", "tone.sp", "powerup.sp", "enable.sp"])
def test_overrides_follow_the_benches_own_reference_default(bench):
    lines = run.deck(run.ROOT / "benches" / bench, overrides={"iref": "50u"}).splitlines()
    assert lines.index(".param iref=50u") > lines.index(".param iref=100u")


def test_deck_puts_the_header_and_netlist_after_the_title(tmp_path):
    bench = tmp_path / "b.sp"
    bench.write_text("* title\nr1 a 0 1k\n.end\n")
    netlist = tmp_path / "core.spice"
    lines = run.deck(bench, netlist=netlist, **run.CORNERS["typ"]).splitlines()
    assert lines[0] == "* title"
    assert lines.index(f".include {netlist.resolve()}") < lines.index("r1 a 0 1k")


def test_printed_takes_the_last_value():
    text = "gain = 1.5\nnoise\ngain = 2.25e+00\n"
    assert run.printed(text, "gain") == 2.25
    with pytest.raises(run.RunError, match="no value of phase"):
        run.printed(text, "phase")


def test_run_prints_and_fails_on_an_error(tmp_path):
    good = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    assert run.printed(run.run(good, tmp_path / "good"), "half") == pytest.approx(0.5)
    bad = "* divider\nv1 a 0 1\nr1 a b 1k\n.control\nop\necho \"error: planted\"\n.endc\n.end\n"
    with pytest.raises(run.RunError, match="failed"):
        run.run(bad, tmp_path / "bad")


def test_wire_loads_go_before_their_subcircuit_ends(tmp_path, monkeypatch):
    schematic = tmp_path / "core.spice"
    schematic.write_text(".subckt lna_in a b\nr1 a b 1k\n.ends\n.subckt lna_out c d\n.ends\n")
    wire_loads = tmp_path / "wire_loads.txt"
    wire_loads.write_text("# subcircuit plus minus value\nlna_out c d 5f\n")
    monkeypatch.setattr(loads, "SCHEMATIC", schematic)
    monkeypatch.setattr(loads, "WIRE_LOADS", wire_loads)
    monkeypatch.setattr(loads, "LOADED", tmp_path / "loaded.spice")
    text = loads.loaded_schematic().read_text()
    assert ".subckt lna_out c d\nXwire0 c d cparasitic C=5f\n.ends" in text
    assert ".subckt lna_in a b\nr1 a b 1k\n.ends" in text
    monkeypatch.setattr(loads, "WIRE_LOADS", tmp_path / "none.txt")
    (tmp_path / "none.txt").write_text("lna_mid x y 1f\n")
    with pytest.raises(run.RunError, match="no subcircuit lna_mid"):
        loads.loaded_schematic()


def test_overrides_go_after_the_circuit():
    text = "* title\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    lines = run.overridden(text, {"iref": "50u"}).splitlines()
    assert lines.index(".param iref=50u") == lines.index(".control") - 1
    assert run.overridden(text, None) == text
    assert run.overridden("* title\nr1 a 0 1k\n.end\n", {"iref": "50u"}).endswith(".param iref=50u\n.end\n")
    with pytest.raises(run.RunError, match="no place for .param iref=50u"):
        run.overridden("* title\nr1 a 0 1k\n", {"iref": "50u"})


def test_ngspice_keeps_the_last_param(tmp_path):
    # the bench's default follows a header's .param, so the header loses and only an override after it wins
    bench = tmp_path / "b.sp"
    bench.write_text("* title\n.param iref=100u\ni1 0 a {iref}\nr1 a 0 1k\n.control\nop\nlet ua = v(a)*1e3\n"
                     "print ua\n.endc\n.end\n")
    header_only = run.deck(bench, tmp_path / "none.spice", **run.CORNERS["typ"], iref="50u")
    overridden = run.deck(bench, tmp_path / "none.spice", {"iref": "50u"}, **run.CORNERS["typ"])
    (tmp_path / "none.spice").write_text("* no core\n")
    assert run.printed(run.run(header_only, tmp_path / "header"), "ua") == pytest.approx(100, rel=1e-9)
    assert run.printed(run.run(overridden, tmp_path / "override"), "ua") == pytest.approx(50, rel=1e-9)
