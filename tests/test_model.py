import numpy as np
import pytest

from model import bench, cascade, extract, network, nodal, noise, stage
from model.extract import ModelError

OMEGA = 2 * np.pi * 8.7e9
STAGE = {"r_b": 12.0, "r_pi": 2500.0, "c_pi": 160e-15, "c_mu": 90e-15, "g_m": 0.09, "tau": 0.35e-12,
         "r_o": 2000.0, "c_cs": 25e-15}


def hand_y(p, omega):
    """Common-emitter Y of the hybrid-pi, r_b folded in by hand."""
    y_pi = 1 / p["r_pi"] + 1j * omega * p["c_pi"]
    y_mu = 1j * omega * p["c_mu"]
    g_m = p["g_m"] * np.exp(-1j * omega * p["tau"])
    inner = np.array([[y_pi + y_mu, -y_mu], [g_m - y_mu, 1 / p["r_o"] + 1j * omega * p["c_cs"] + y_mu]])
    d = 1 + p["r_b"] * inner[0, 0]
    return np.array([[inner[0, 0] / d, inner[0, 1] / d],
                     [inner[1, 0] / d, inner[1, 1] - p["r_b"] * inner[0, 1] * inner[1, 0] / d]])


def test_hybrid_pi_y_matches_hand():
    assert np.allclose(stage.hybrid_pi_y(OMEGA, STAGE), hand_y(STAGE, OMEGA), rtol=1e-12, atol=0)


def test_fit_recovers_the_stage():
    y = stage.hybrid_pi_y(OMEGA, STAGE)
    low = stage.hybrid_pi_y(2 * np.pi * 1e8, STAGE)
    fitted = stage.fit_hybrid_pi(OMEGA, y, low, 2 * np.pi * 1e8)
    for name, value in STAGE.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6), name
    assert fitted["c_mu"] > 0


def test_stage_with_load_solved_by_hand():
    # voltage gain from a 50 ohm source into a 200 ohm load, through the nodal network
    g_s, g_l = 1 / 50, 1 / 200
    parts = stage.elements(dict(STAGE, omega=OMEGA), "b", "c", "gnd", "b.inner", None, 0.0, 0.0)
    parts += [("y", "c", "gnd", g_l, None), ("y", "b", "gnd", g_s, None)]
    gain = nodal.node_voltages(parts, {"b": g_s})["c"]
    y = hand_y(STAGE, OMEGA)
    expected = -g_s * y[1, 0] / ((y[0, 0] + g_s) * (y[1, 1] + g_l) - y[0, 1] * y[1, 0])
    assert gain == pytest.approx(expected, rel=1e-9)
    assert abs(gain) > 1


def test_stage_noise_resistance_is_r_b_plus_half_over_g_m():
    # shot noise at I_C with g_m = q I_C / k T0, no capacitance, at a low frequency
    i_c = 2.5e-3
    g_m = stage.CHARGE * i_c / (nodal.BOLTZMANN * nodal.T0)
    p = dict(STAGE, g_m=g_m, c_pi=0.0, c_mu=0.0, c_cs=0.0, tau=0.0, r_o=1e12, r_pi=1e12)
    f_min, r_n, y_opt = stage.noise_parameters(p, 2 * np.pi * 1e6, nodal.T0, 0.0, i_c)
    assert r_n == pytest.approx(STAGE["r_b"] + 1 / (2 * g_m), rel=1e-6)
    assert f_min == pytest.approx(1, abs=1e-6)


def test_two_port_s_parameters_of_a_series_resistor():
    y, _ = nodal.reduce([("y", "a", "b", 1 / 50, None)], ["a", "b"])
    s = nodal.s_from_y(y)
    assert s[1, 0] == pytest.approx(2 / 3)
    assert s[0, 0] == pytest.approx(1 / 3)


def supply_values(temp=300.15):
    """Bond wire and both decoupling branches alone, as the amplifier carries them."""
    return {"arrays": [], "wiring": [], "coils": [], "temp": temp, "third": {},
            "supply": [("l", "vdds", "vddr", 1e-9), ("r", "vddr", "vdd", 0.5)],
            "passives": [{"name": "undamped", "a": "vdd", "b": "gnd", "r": 0.0, "c": 1.95e-12, "c_a": 0.0, "c_b": 0.0},
                         {"name": "damped", "a": "vdd", "b": "dm", "r": 0.0, "c": 20.2e-12, "c_a": 0.0, "c_b": 0.0},
                         {"name": "damping", "a": "dm", "b": "gnd", "r": 6.7, "l": 0.0, "c_a": 0.0, "c_b": 0.0}]}


def test_supply_impedance_seen_by_the_coils():
    # the on-chip vdd is not an RF ground: 4.4 - j3.2 ohm at 8.7 GHz by hand
    y, _ = nodal.reduce(cascade.elements(supply_values(), 8.7e9), ["vdd"])
    z = 1 / y[0, 0]
    hand = 1 / (1 / (0.5 + 1j * OMEGA * 1e-9) + 1j * OMEGA * 1.95e-12 + 1 / (6.7 + 1 / (1j * OMEGA * 20.2e-12)))
    assert z == pytest.approx(hand, rel=1e-9)
    assert z.real == pytest.approx(4.4, abs=0.1)
    assert z.imag == pytest.approx(-3.2, abs=0.1)


def test_coil_has_q_of_12_and_its_end_capacitance():
    parts = network.coil("a", "b", 2e-9, OMEGA, None)
    series = 1 / parts[0][3]
    assert series.imag / series.real == pytest.approx(12)
    assert parts[1][3].imag / OMEGA == pytest.approx(10e-15)


def random_two_port(seed=3):
    rng = np.random.default_rng(seed)
    y = rng.normal(size=(2, 2)) * 0.01 + 1j * rng.normal(size=(2, 2)) * 0.01
    y[1, 0] += 0.1
    root = rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))
    c_y = root @ root.conj().T * 1e-22
    return y, c_y


def direct_factor(y, c_y, y_s):
    c_a = noise.chain_correlation(y, c_y)
    weights = np.array([y_s, 1])
    return 1 + (weights @ c_a @ weights.conj()).real / (noise.NORM * y_s.real)


def test_noise_factor_at_y_opt_is_f_min():
    y, c_y = random_two_port()
    f_min, r_n, y_opt = noise.noise_parameters(y, c_y)
    assert noise.noise_factor(f_min, r_n, y_opt, y_opt) == pytest.approx(f_min)
    assert direct_factor(y, c_y, y_opt) == pytest.approx(f_min, rel=1e-9)


def test_noise_factor_off_y_opt():
    y, c_y = random_two_port()
    f_min, r_n, y_opt = noise.noise_parameters(y, c_y)
    for y_s in (0.02 + 0.01j, 0.005 - 0.03j, y_opt * 2):
        factor = noise.noise_factor(f_min, r_n, y_opt, y_s)
        assert factor == pytest.approx(direct_factor(y, c_y, y_s), rel=1e-9)
        assert factor > f_min


def test_matched_pad_noise_factor_equals_its_loss():
    # a 3 dB pi pad at 290 K, both ways round
    shunt, series = 292.4, 17.61
    parts = [("y", "a", "gnd", 1 / shunt, 290.0), ("y", "a", "b", 1 / series, 290.0), ("y", "b", "gnd", 1 / shunt, 290.0)]
    for ports in (["a", "b"], ["b", "a"]):
        y, c_y = nodal.reduce(parts, ports)
        factor, steps = noise.cascade([(y, c_y)], 1 / 50)
        assert factor == pytest.approx(1 / steps[0][1], rel=1e-9)
        assert 10 * np.log10(factor) == pytest.approx(3.0, abs=0.01)


def test_friis_cascade_of_two_pads():
    shunt, series = 292.4, 17.61
    parts = [("y", "a", "gnd", 1 / shunt, 290.0), ("y", "a", "b", 1 / series, 290.0), ("y", "b", "gnd", 1 / shunt, 290.0)]
    pad = nodal.reduce(parts, ["a", "b"])
    factor, _ = noise.cascade([pad, pad], 1 / 50)
    assert 10 * np.log10(factor) == pytest.approx(6.0, abs=0.02)


IDEAL = {"r_b": 1e-3, "r_pi": 1e15, "c_pi": 0.0, "c_mu": 0.0, "tau": 0.0, "r_o": 1e15, "c_cs": 0.0}


def transconductor(g1, g2, g3, emitter="gnd", r_e=None):
    """An ideal transconductor from rfin to rfout, rfin also loaded by 50 ohm so that it sees half the EMF."""
    array = {"base": "rfin", "collector": "rfout", "emitter": emitter, "i_b": 0.0, "i_c": 0.0,
             "params": dict(IDEAL, g_m=g1)}
    wiring = [("rfin", "gnd", "r", 50.0)] + ([(emitter, "gnd", "r", r_e)] if r_e else [])
    return {"arrays": [array], "passives": [], "wiring": wiring, "coils": [], "supply": [], "temp": 300.15,
            "third": {"rfin": {"g1": g1, "g2": g2, "g3": g3}}}


def available_dbm(emf):
    return 10 * np.log10(emf ** 2 / (8 * 50) / 1e-3)


def test_third_order_fit_of_a_known_cubic():
    v = 0.8 + np.linspace(-0.04, 0.04, 81)
    x = v - 0.8
    g1, g2, g3 = stage.third_order(v, 2e-3 + 0.08 * x + 1.5 * x ** 2 + 16.0 * x ** 3)
    assert (g1, g2, g3) == pytest.approx((0.08, 1.5, 16.0), rel=1e-6)


@pytest.mark.parametrize("g3", [16.0, -16.0])
def test_iip3_of_a_single_stage_with_known_coefficient(g3):
    # (3/4) |g3| A^3 = g1 A at the control input, which sees half the EMF
    g1 = 0.08
    amplitude = np.sqrt(4 / 3 * g1 / abs(g3))
    assert cascade.iip3_dbm(transconductor(g1, 0.0, g3)) == pytest.approx(available_dbm(2 * amplitude), abs=1e-6)


def test_iip3_of_a_degenerated_stage_mixes_second_order_back():
    # i = g1 x + g2 x^2 + g3 x^3 with x = v - R i has c3 = (g3 (1 + g1 R) - 2 g2^2 R) / (1 + g1 R)^5
    g1, g2, g3, r_e = 0.2, 4.0, 27.0, 8.0
    loop = 1 + g1 * r_e
    c1, c3 = g1 / loop, (g3 * loop - 2 * g2 ** 2 * r_e) / loop ** 5
    amplitude = np.sqrt(4 / 3 * c1 / abs(c3))
    iip3 = cascade.iip3_dbm(transconductor(g1, g2, g3, emitter="e", r_e=r_e))
    assert iip3 == pytest.approx(available_dbm(2 * amplitude), abs=1e-3)


def test_missing_block_output_fails(tmp_path):
    with pytest.raises(ModelError, match="first.dat"):
        extract.admittances(tmp_path, [("va", "vb")])


def test_garbled_block_output_fails(tmp_path):
    (tmp_path / "first.dat").write_text(" frequency real(i(va)) imag(i(va)) real(i(vb)) imag(i(vb))\n"
                                        "1e8 1 2 3 x\n8.7e9 1 2 3 4\n")
    with pytest.raises(ModelError, match="first.dat"):
        extract.admittances(tmp_path, [("va", "vb")])


def test_block_output_with_missing_columns_fails(tmp_path):
    text = " frequency real(i(va)) imag(i(va))\n1e8 1 2\n8.7e9 1 2\n"
    (tmp_path / "first.dat").write_text(text)
    (tmp_path / "second.dat").write_text(text)
    with pytest.raises(ModelError, match="expected 5 columns"):
        extract.admittances(tmp_path, [("va", "vb")])


def test_short_transfer_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "simulate", lambda *args: "")
    (tmp_path / "transfer.dat").write_text(" v-sweep i(vc)\n0.7 -1e-3\n0.8 -2e-3\n")
    core = {"devices": [{"name": "x1", "nodes": ["c1", "b1", "gnd", "gnd"], "model": "npn13g2", "params": {"nx": 10}}]}
    with pytest.raises(ModelError, match="2 points"):
        extract.transfer("header.spice", core, {"b1": 0.8, "c1": 1.2, "gnd": 0.0, "x1.t": 0.9}, "b1", tmp_path)


def test_transfer_without_temperature_rise_fails(tmp_path):
    core = {"devices": [{"name": "x1", "nodes": ["c1", "b1", "gnd", "gnd"], "model": "npn13g2", "params": {"nx": 10}}]}
    with pytest.raises(ModelError, match="no temperature rise of x1"):
        extract.third_order_deck("header.spice", core, {"b1": 0.8, "c1": 1.2, "gnd": 0.0}, "b1")


def test_garbled_core_netlist_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt lna_core vdd gnd\nX1 c1 b1 gnd gnd npn13g2 nx=10\nQ2 what is this\n.ends\n")
    with pytest.raises(ModelError, match="core.spice:3"):
        extract.read_core(path)


def test_core_without_transistors_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt lna_core vdd gnd\nC1 vdd gnd 1p\n.ends\n")
    with pytest.raises(ModelError, match="no npn13g2"):
        extract.read_core(path)


def test_no_operating_point_voltage_fails():
    with pytest.raises(ModelError, match="net b9"):
        extract.node("b9", {"b1": 0.8})


def test_passive_values_of_a_known_capacitor_and_resistor():
    z_cap = 0.055 + 1 / (1j * OMEGA * 1.3e-12)
    y_cap = np.array([[1 / z_cap, -1 / z_cap], [-1 / z_cap, 1 / z_cap]])
    values = network.passive_values({"model": "cap_cmim", "y": y_cap}, OMEGA)
    assert values["c"] == pytest.approx(1.3e-12)
    assert values["r"] == pytest.approx(0.055)
    end = 1j * OMEGA * 2e-15
    y_res = np.array([[1 / 540 + end, -1 / 540], [-1 / 540, 1 / 540 + end]])
    values = network.passive_values({"model": "rppd", "y": y_res}, OMEGA)
    assert values["r"] == pytest.approx(540)
    assert values["c_a"] == pytest.approx(2e-15)
    assert values["l"] == pytest.approx(0, abs=1e-18)


def header_file(tmp_path, temp_line):
    path = tmp_path / "header.spice"
    path.write_text("* typ\n.lib models.lib hbt_typ\n" + temp_line + ".param vdd=1.2\n")
    return path


@pytest.mark.parametrize("source", ["--temp", "SIGNOFF_TEMP"])
def test_given_temperature_against_the_header_fails(tmp_path, capsys, monkeypatch, source):
    header = header_file(tmp_path, ".temp 27\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    option = ["--temp", "125"] if source == "--temp" else []
    assert bench.main(["--header", str(header), "--netlist", "core.spice", "--dir", str(tmp_path)] + option) == 1
    assert f".temp is 27 C but {source} gives 125 C" in capsys.readouterr().err


def test_header_without_temperature_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    header = header_file(tmp_path, "")
    assert bench.main(["--header", str(header), "--netlist", "core.spice", "--dir", str(tmp_path)]) == 1
    assert "no .temp line" in capsys.readouterr().err


def test_header_temperature_passes_through(tmp_path, monkeypatch):
    # a stand-in for evaluate records the temperature and runs no simulation
    header = header_file(tmp_path, ".temp -40\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    passed = []

    def record(header, netlist, folder, temp_c):
        passed.append(temp_c)
        raise ModelError("stopped")

    monkeypatch.setattr(bench, "evaluate", record)
    assert bench.main(["--header", str(header), "--netlist", "core.spice", "--dir", str(tmp_path)]) == 1
    assert passed == [-40.0]
    assert bench.header_temperature(header) == -40.0


def test_enable_switches_are_left_out_and_unknown_devices_fail():
    device = lambda name, model, params: {"name": name, "nodes": ["a", "b", "gnd"], "model": model, "params": params}
    core = {"devices": [device("X1", "rppd", {"w": 1e-6, "l": 2e-6}),
                        {"name": "X2", "nodes": ["iref1", "enb", "gnd", "gnd"], "model": "sg13_lv_nmos",
                         "params": {"w": 2e-6, "l": 0.13e-6}}]}
    assert list(extract.passive_kinds(core).values()) == [[core["devices"][0]]]
    core["devices"].append({"name": "X3", "nodes": ["a", "b"], "model": "dantenna", "params": {}})
    with pytest.raises(ModelError, match="X3: no model for dantenna"):
        extract.passive_kinds(core)
