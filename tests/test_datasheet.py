import math
import shutil
import tomllib
from pathlib import Path

import pytest
from PIL import Image

from datasheet import DatasheetError, build
from datasheet.__main__ import main
from datasheet.inputs import (CORNERS, ENABLE_DIAGRAM, ENABLE_POINTS, ENDS, ONSET_NAMES, ONSET_POINTS, P1DB_NAMES,
                              POWERUP_NAMES, REFERENCE_POINTS, ROW_POINTS, TABLE_HEADER, TYPICAL, end_folder,
                              end_where)
from conftest import run_case, wrdata_text
from datasheet.pfsf import design_c_fb, design_l_fb, parallel_resonance, pfsf_values, series_resonance

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["signoff/lna.limits.toml", "signoff/lna_core.limits.toml", "spice/lna.spice", "README.md",
           "signoff/lna.toml", "signoff/lna_ref.toml"]
# lna_ref's outputs at 27 C at each corner's supply
REFERENCE = {"typ": (99.9, 100.3), "slow": (90.8, 90.6), "fast": (111.2, 111.7)}
WORST_S21 = ("slow", 125, 1.08)
LOWEST_PIN_BV = ("fast", 125, 1.32)
HIGHEST_POWER = ("slow", 125, 1.32)
# least headroom of a reference source: iref2 at 0.90 V under 1.077 V on chip
LEAST_HEADROOM = ("slow", -40, 1.08)

# C_mu of 100 fF with f_ser at 1 GHz: L_FB C_FB = 1/w_ser^2, so f_par = f_ser sqrt(1 + C_FB/C_mu)
C_MU = 100e-15
C_FB = 10e-12
L_FB = 1 / ((2 * math.pi * 1e9) ** 2 * C_FB)
PFSF_ROW = dict(c_mu_ff=100.0, g_m_ms=100.0, r_pi_ohm=1000.0, c_pi_ff=300.0, l_fb_nh=L_FB * 1e9,
                r_lfb_ohm=20.0, c_fb_pf=10.0, r_fb_ohm=30.0)

# F - 1 of 0.6 at typical and 1.0 at the worst point
NOISE_BUDGET = ["# test noise budget", "# typ = typ, 27 C, 1.2 V", "# worst = slow, 125 C, 1.08 V",
                "# f_minus_1_typ = 0.6", "# f_minus_1_worst = 1.0",
                "block,share_typ_pct,nf_added_typ_db,share_worst_pct,nf_added_worst_db",
                "L_B,10,0.253,10,0.414", "R_B1 and mirror 1,20,0.492,15,0.607", "Q1 collector shot,30,0.719,40,1.461",
                "Q1 base resistance,10,0.253,5,0.212", "stage 2,30,0.719,30,1.139", "sum of blocks,100,2.041,100,3.010",
                "nf bench,100.1,2.045,99.9,3.008"]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def signoff_table(limits, measured):
    lines = ["| " + " | ".join(TABLE_HEADER) + " |", "|---" * len(TABLE_HEADER) + "|"]
    for name, row in limits.items():
        status = "met" if name in measured else "not measured"
        lines.append(f"| {row['about']} | at least 0 | 1 | dB | typ | 1 | 1 | {status} |")
    return "\n".join(lines) + "\n"


def row_value(name, index):
    if name == "s21" and index == ENDS.index(WORST_S21):
        return 17.25
    return {"s21": 18.0, "nf": 2.0, "s11": -12.0, "mu": 1.001, "ip1db": -20.0, "function": 18.0,
            "stability": 1e-9, "s21_drift": 1.0, "power": 10.5, "function_typ": 20.0, "nf_typ": 2.1,
            "iip3": -11.0, "model_s21": 0.2, "s21_mismatch": 20.0, "power_mismatch": 10.4,
            "function_core": 19.0, "off_current": 2e-5, "turn_on": 250.0, "turn_off": 30.0,
            "onset": 0.3, "iref1": 100.0, "ptat_error": 2.1, "supply_change": 1.1, "ref_mismatch_1": 95.0,
            "ref_mismatch_2": 96.0, "ref_start": 1.0, "startup": 0.1, "s21_sb": 17.5, "nf_sb": 2.1,
            "s11_sb": -11.0, "mu_sb": 1.002, "function_sb": 17.4, "stability_sb": 1e-8, "power_sb": 10.6,
            "off_current_sb": 3e-5, "turn_on_sb": 350.0, "turn_off_sb": 31.0}[name] + 0.01 * index


def write_signoff(folder, limits, points, skip=()):
    lines = ["row,where,value,unit,netlist"]
    for name, wheres in points.items():
        if name in skip:
            continue
        for index, where in enumerate(wheres):
            output = {"ref_current_1": 0, "ref_current_2": 1}.get(name)
            value = REFERENCE[where][output] if output is not None else row_value(name, index)
            lines.append(f"{name},{where},{value:.6g},dB,configured")
    write(folder / "values.csv", "\n".join(lines) + "\n")
    write(folder / "table.md", signoff_table(limits, set(points) - set(skip)))


# breakdown beyond the sweep everywhere but at one point, where it comes 3.5 dB below compression
def post_log(index, end):
    figures = dict(ip1db_dbm=row_value("ip1db", index), op1db_dbm=-1.0, vce1_peak_v=1.4, vce2_peak_v=1.3,
                   bv1_v=1.6, bv2_v=1.65, bv_sweep_v=2.2, pin_bv_dbm=-10.0, pin_bv_bound=1.0)
    if end == LOWEST_PIN_BV:
        figures.update(vce1_peak_v=1.85, bv1_v=1.48, pin_bv_dbm=-23.39, pin_bv_bound=0.0)
    figures["soa_margin_db"] = figures["pin_bv_dbm"] - figures["ip1db_dbm"]
    # signoff writes the post's note on stderr ahead of its figures
    note = ("rfmeas p1db: note: no step reaches breakdown, so pin_bv_dbm is the sweep's end, -10 dBm, a lower bound\n"
            if figures["pin_bv_bound"] else "")
    return note + "".join(f"{name} = {figures[name]:.6f}\n" for name in P1DB_NAMES)


def powerup_figures(point):
    if point == TYPICAL:
        return dict(power_mw=row_value("power", 0), ring_mv=2e-9, ic1_ma=2.5, ic2_ma=6.0, vdd_chip_v=1.196,
                    v_iref1_v=0.77, v_iref2_v=0.84)
    index = ENDS.index(point)
    # iref1 from 0.68 V and iref2 from 0.76 V, rising by 5 mV a point, under 4 mV less than the supply end
    figures = dict(power_mw=9.0 + 0.1 * index, ring_mv=row_value("stability", index), ic1_ma=2.0 + 0.01 * index,
                   ic2_ma=5.0 + 0.01 * index, vdd_chip_v=point[2] - 0.004, v_iref1_v=0.68 + 0.005 * index,
                   v_iref2_v=0.76 + 0.005 * index)
    if point == HIGHEST_POWER:
        figures.update(power_mw=14.94, ic1_ma=3.39, ic2_ma=7.66)
    if point == LEAST_HEADROOM:
        figures.update(vdd_chip_v=1.077, v_iref2_v=0.9)
    return figures


# as ngspice writes it: the meas lines, then the deck's print of the figures
def run_log(figures):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
             "power               =  1.051311e-02 from=  9.000000e-07 to=  1.000000e-06",
             "ic1                 =  2.542923e-03 from=  9.000000e-07 to=  1.000000e-06"]
    lines += [f"{name} = {figures[name]:.10e}" for name in POWERUP_NAMES]
    return "\n".join(lines + ["Note: Simulation executed from .control section"]) + "\n"


def write_powerup(folder):
    write(folder / "typ/run.log", run_log(powerup_figures(TYPICAL)))
    for end in ENDS:
        write(folder / end_folder(*end) / "run.log", run_log(powerup_figures(end)))


def enable_records(folder):
    time = [k * 5e-12 for k in range(int(40e-9 / 5e-12))]
    tone = [math.sin(2 * math.pi * 8.7e9 * x) for x in time]
    write(folder / "enable_ref.dat", wrdata_text({"time": time, "v(src)": tone, "v(rfout)": [4 * v for v in tone]}))
    write(folder / "enable_on.dat", wrdata_text({"time": time, "v(src)": tone,
                                                  "v(rfout)": [(2 if x < 20e-9 else 4) * v for x, v in zip(time, tone)]}))
    write(folder / "enable_off.dat", wrdata_text({"time": time, "i(l.xlna.xlc1.lcoil)": [2e-3 * math.exp(-max(x - 2e-9, 0) / 2e-9) for x in time],
                                                   "i(l.xlna.xlc2.lcoil)": [6e-3 * math.exp(-max(x - 2e-9, 0) / 3e-9) for x in time]}))


def write_enable(folder):
    for index, end in enumerate(ENDS):
        sub = folder / end_folder(*end)
        write(sub / "post.log", f"t_on_ns = {row_value('turn_on', index):.6f}\nt_on_bound = 0.000000\n"
                                f"t_off_ns = {row_value('turn_off', index):.6f}\ngain_on_db = 12.000000\n")
        write(folder.parent / "enable_off" / end_folder(*end) / "run.log",
              f"Doing analysis at TEMP = 27\nic_off_ua = {row_value('off_current', index):.10e}\n")
    enable_records(folder / end_folder(*ENABLE_DIAGRAM))


# onset margins of 0.3 V plus 0.01 V a point, from stage 1
def onset_log(index, margin=None):
    margin = row_value("onset", index) if margin is None else margin
    figures = dict(onset_margin_v=margin, bv1_v=1.5, vce1_peak_v=1.5 - margin, vce1_peak_ns=0.3 + 0.01 * index,
                   vce1_over_ns=0.0, bv2_v=1.55, vce2_peak_v=1.0, vce2_peak_ns=0.4, vce2_over_ns=0.0, bv_sweep_v=2.1,
                   pin_dbm=-20.0)
    return "".join(f"{name} = {figures[name]:.6f}\n" for name in ONSET_NAMES)


def write_reference(folder):
    for corner, (iref1, iref2) in REFERENCE.items():
        write(folder / corner / "run.log", f"Doing analysis at TEMP = 27\niref1_ua = {iref1:.10e}\n"
                                           f"iref2_ua = {iref2:.10e}\nptat_error_pct = 2.1\nref_supply_ua = 268.8\n")
        rows = [f"{temp:g} {-iref1 * 1e-6 * (temp + 273.15) / 300.15:.6e} {temp:g} "
                f"{-iref2 * 1e-6 * (temp + 273.15) / 300.15:.6e}" for temp in range(125, -41, -5)]
        write(folder / corner / "ref_temperature.dat", "\n".join(rows) + "\n")


def write_onset(folder):
    for index, end in enumerate(ENDS):
        write(folder / end_folder(*end) / "post.log", onset_log(index))


OVERSHOOT = ("# generated by python3 -m sweeps.onset_once --netlist build/extracted/lna_core.spice\n"
             "corner,vdd,temp,pin_dbm,bv1_v,vce1_peak_v,vce1_peak_ns,vce1_over_ns,bv2_v,vce2_peak_v,vce2_peak_ns,"
             "vce2_over_ns,onset_margin_v\n"
             "fast,1.32,125,-23.39,1.48,1.55,0.33,84.7,1.54,1.44,224.6,0.0,-0.07\n"
             "fast,1.32,-40,-10.00,1.48,1.63,0.33,11.5,1.51,1.46,0.26,0.0,-0.15\n")


ELECTROMIGRATION = ["# test electromigration", "path,element,current_ma,size,unit,rating_ma,ratio",
                    "R_C1,rppd,3.384,10,um,12,0.282",
                    "R_C1 contacts at each end,Contact,3.384,29,cuts,8.7,0.388966",
                    "Q2 emitter spine,Metal3+Metal4,8.164,3,um,12,0.680333",
                    "gnd bus,Metal4+Metal5,11.68,4,um,16,0.73"]


def write_records(folder):
    sweep = ["# test sweep", "f_ghz,s11_db,s21_db,s22_db,mu,s11_model_db,s21_model_db,s22_model_db"]
    for f, s21 in ((0.1, -40.0), (8.4, 18.0), (8.6, 19.0), (8.8, 21.0), (9.0, 20.0), (40.0, -10.0)):
        sweep.append(f"{f},-12.0,{s21},-11.0,1.2,-12.1,{s21 + 0.1},-11.1")
    nf = ["# test nf", "f_ghz,nf_db,nf_model_db", "8.0,2.3,2.4", "8.7,2.1,2.2", "9.5,2.4,2.5"]
    for corner in CORNERS:
        write(folder / f"sweep_{corner}.csv", "\n".join(sweep) + "\n")
        write(folder / f"nf_{corner}.csv", "\n".join(nf) + "\n")
    iip3 = ["# test iip3", "corner,vdd,temp,iip3_dbm,iip3_transistor_dbm,s21_model_db,s21_db"]
    iip3 += [f"{corner},{vdd},{temp},-10.5,-10.1,19.9,20.0" for corner, temp, vdd in ENDS]
    write(folder / "iip3.csv", "\n".join(iip3) + "\n")
    compression = ["# test compression", "# ip1db_dbm = -18.5", "pin_dbm,pout_dbm,gain_db",
                   "-30,-10,20", "-20,-0.2,19.8", "-15,3.5,18.5", "-10,6,16"]
    write(folder / "compression_typ.csv", "\n".join(compression) + "\n")
    write(folder / "noise_budget.csv", "\n".join(NOISE_BUDGET) + "\n")
    columns = list(PFSF_ROW)
    pfsf = ["# test pfsf", "corner," + ",".join(columns)]
    pfsf += [corner + "," + ",".join(f"{PFSF_ROW[name]:.9g}" for name in columns) for corner in CORNERS]
    write(folder / "pfsf.csv", "\n".join(pfsf) + "\n")
    close = ["# test close tones", "corner,vdd,temp,spacing_mhz,pin_dbm,from_ns,to_ns,iip3_transistor_dbm",
             "typ,1.2,27,10,-35,400,600,-13.391", "typ,1.2,27,10,-35,600,800,-13.384"]
    write(folder / "iip3_10mhz_typ.csv", "\n".join(close) + "\n")
    write(folder / "electromigration.csv", "\n".join(ELECTROMIGRATION) + "\n")


LNA_POINTS = {**ROW_POINTS, **ENABLE_POINTS, **ONSET_POINTS, **REFERENCE_POINTS}


def spec_rows(path):
    with open(path, "rb") as stream:
        return {row["name"]: row for row in tomllib.load(stream)["spec"]}


# the locked rows, and the rows of the project's own that the datasheet reads
def lna_limits(root):
    own = spec_rows(root / SOURCES[4])
    return {**spec_rows(root / SOURCES[0]), **{name: own[name] for name in LNA_POINTS if name in own}}


@pytest.fixture
def inputs(tmp_path):
    root = tmp_path / "in"
    for source in SOURCES:
        (root / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, root / source)
    spec = root / "build/signoff/lna/spec"
    write_signoff(spec, lna_limits(root), LNA_POINTS)
    write_signoff(root / "build/signoff/lna_core/spec", spec_rows(root / SOURCES[1]), {"function_core": list(CORNERS)})
    write_signoff(root / "build/signoff/lna_ref/spec", spec_rows(root / SOURCES[5]), {"iref1": list(CORNERS)})
    write(root / "build/signoff/lna_core/report.json", '{"figures": {"lna_core.area_um2": 71628.4}}')
    write(root / "build/signoff/lna_ref/report.json", '{"figures": {"lna_ref.area_um2": 36576.2}}')
    write_reference(spec / "ref")
    for index, end in enumerate(ENDS):
        write(spec / "p1db" / end_folder(*end) / "post.log", post_log(index, end))
    write_powerup(spec / "powerup")
    write_enable(spec / "enable")
    write_onset(spec / "onset")
    write(root / "doc/onset-overshoot.csv", OVERSHOOT)
    write_records(root / "doc/record")
    shutil.copy(ROOT / "tests/cases/bias_curve.csv", root / "doc/record/bias_curve_typ.csv")
    Image.new("RGB", (8, 8), "white").save(root / "doc/lna_core.png")
    Image.new("RGB", (8, 8), "white").save(root / "doc/lna_ref.png")
    return root


def test_signoff_and_record_values_land_in_the_datasheet(inputs, tmp_path):
    path = build(inputs, tmp_path / "out")
    text = path.read_text()

    assert text.splitlines()[2].startswith("Generated by `make datasheet` (datasheet/)")
    # least S21 of the sign-off, and the record's 8.7 GHz value halfway between 19 and 21 dB
    assert "| S21 | 17.25 | 20.00 | 18.11 | dB |" in text
    assert "| input power at rfin | -23.39 | dBm | a stage's peak V_CE reaches its breakdown at this power at " \
           "fast, 125 C, 1.32 V |" in text
    assert "| input P1dB | -20.00 | -18.50 | -19.89 | dBm |" in text
    assert "not measured" not in text
    for name in ("s21", "s11", "s22", "mu", "nf", "compression", "model_s21"):
        plot = tmp_path / "out/datasheet" / f"{name}.png"
        assert plot.read_bytes()[:4] == b"\x89PNG"
        assert plot.stat().st_size < 60_000
        assert f"(datasheet/{name}.png)" in text


def test_supply_power_and_currents_span_the_twelve_points(inputs, tmp_path):
    text = build(inputs, tmp_path / "out").read_text()
    assert "draws 10.50 mW at typical and 9.00 to 14.94 mW over process" in text
    assert "| supply power | 9.00 | 10.50 | 14.94 | mW |" in text
    assert "| stage-1 collector current I_C1 | 2.00 | 2.50 | 3.39 | mA |" in text
    assert "| stage-2 collector current I_C2 | 5.00 | 6.00 | 7.66 | mA |" in text
    assert "| typ, 27 C, 1.2 V | 10.50 | 2.50 | 6.00 |" in text
    assert "| slow, 125 C, 1.32 V | 14.94 | 3.39 | 7.66 |" in text
    assert text.count("extracted core, powerup testbench |") == 3


def test_breakdown_below_compression_is_stated(inputs, tmp_path):
    text = build(inputs, tmp_path / "out").read_text()
    # -23.39 dBm against an input P1dB of -19.89 dBm
    assert "| fast, 125 C, 1.32 V | -19.89 | -23.39 | -3.50 | 1.850 | 1.480 |" in text
    assert "| typ, -40 C, 1.08 V | -20.00 | at least -10.00 | at least 10.00 |" in text
    assert "No step reaches breakdown at 11 of the 12 points" in text
    assert "zero or negative at 1 of the 12 points, down to -3.50 dB at fast, 125 C, 1.32 V" in text
    assert "The rating lies below the input P1dB at every point" in text
    assert "breakdown at this supply (1.48 to 1.65 V with the base networks as drawn)" in text
    assert "by at least" not in text


def test_breakdown_beyond_the_sweep_is_a_lower_bound(inputs, tmp_path):
    folder = inputs / "build/signoff/lna/spec/p1db" / end_folder(*LOWEST_PIN_BV)
    index = ENDS.index(LOWEST_PIN_BV)
    path = folder / "post.log"
    path.write_text(post_log(index, None))
    text = build(inputs, tmp_path / "out").read_text()
    assert "| input power at rfin | -10.00 | dBm | last step of the sweep, which reaches no breakdown at any point," \
           " so the power at breakdown is at least this at all 12 points |" in text
    assert "No step reaches breakdown at any of the 12 points" in text
    # margins of 10 dB less 0.01 dB for each point
    assert "above the input P1dB at every point, by at least 9.89 dB (at fast, 125 C, 1.32 V)" in text
    assert "The rating is a lower bound" in text
    assert "at or above the input P1dB at every point" in text
    assert "zero or negative" not in text


def test_unmeasured_model_rows_are_printed_as_such(inputs, tmp_path):
    write_signoff(inputs / "build/signoff/lna/spec", lna_limits(inputs), LNA_POINTS, skip=("model_s21", "iip3"))
    text = build(inputs, tmp_path / "out").read_text()
    assert "| model S21 error | not measured | not measured | not measured | dB |" in text
    assert "no iip3 figure at typical (not measured)" in text


def test_pfsf_known_answer():
    assert series_resonance(L_FB, C_FB) == pytest.approx(1e9, rel=1e-9)
    assert parallel_resonance(L_FB, C_FB, C_MU) == pytest.approx(1e9 * math.sqrt(101), rel=1e-9)

    # 1/(100 fF (w_par^2 - w_ser^2)) for 8.7 and 1.1 GHz, worked by hand
    l_design = design_l_fb(C_MU, 8.7e9, 1.1e9)
    c_design = design_c_fb(l_design, 1.1e9)
    assert l_design == pytest.approx(3.4011e-9, rel=1e-4)
    assert c_design == pytest.approx(6.1553e-12, rel=1e-4)
    assert series_resonance(l_design, c_design) == pytest.approx(1.1e9, rel=1e-9)
    assert parallel_resonance(l_design, c_design, C_MU) == pytest.approx(8.7e9, rel=1e-9)

    values = pfsf_values(PFSF_ROW)
    assert values["f_ser_ghz"] == pytest.approx(1.0, rel=1e-6)
    assert values["f_par_ghz"] == pytest.approx(10.0499, rel=1e-4)
    assert values["r_total_ohm"] == pytest.approx(50.0)
    # 1/(w_ser^2 50 ohm 100 fF 10.1 pF)
    assert values["z_par_ohm"] == pytest.approx(501.60, rel=1e-4)
    assert values["beta"] == pytest.approx(100.0)


def test_pfsf_figures_land_in_the_datasheet(inputs, tmp_path):
    text = build(inputs, tmp_path / "out").read_text()
    assert "| f_ser | 1.000 | 1.000 | 1.000 | GHz |" in text
    assert "| f_par | 10.050 | 10.050 | 10.050 | GHz |" in text
    assert "| Z_par | 502 | 502 | 502 | ohm |" in text
    assert "w_ser unsquared" in text


def test_missing_file_stops_the_generator(inputs, tmp_path, capsys):
    post = inputs / "build/signoff/lna/spec/p1db" / end_folder("slow", -40, 1.32) / "post.log"
    post.unlink()
    with pytest.raises(DatasheetError, match="no such file") as error:
        build(inputs, tmp_path / "out")
    assert error.value.path == post

    assert main(["--root", str(inputs), "--out", str(tmp_path / "out")]) == 1
    message = capsys.readouterr().err
    assert str(post) in message and "no such file" in message
    assert not (tmp_path / "out/datasheet.md").exists()


def garble_values(root):
    path = root / "build/signoff/lna/spec/values.csv"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(lines[3].split(",")[2], "abc")
    path.write_text("\n".join(lines) + "\n")
    return path, "line 4: 'abc' is not a number"


def garble_post_log(root):
    path = root / "build/signoff/lna/spec/p1db" / end_folder("typ", 125, 1.08) / "post.log"
    path.write_text(path.read_text().replace("bv1_v = ", "bv1_v "))
    # line 1 is the post's note at a point where breakdown lies beyond the sweep
    return path, "line 6: 'bv1_v 1.600000' is not 'name = value'"


def garble_sweep(root):
    path = root / "doc/record/sweep_slow.csv"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].rsplit(",", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    return path, "line 5: 7 fields, not 8"


def garble_compression(root):
    path = root / "doc/record/compression_typ.csv"
    path.write_text(path.read_text().replace("# ip1db_dbm = -18.5\n", ""))
    return path, "no single comment line '# ip1db_dbm = <value>'"


def garble_iip3(root):
    path = root / "doc/record/iip3.csv"
    path.write_text(path.read_text().replace("fast,1.32,125,", "fast,1.2,125,"))
    return path, "fast, 1.2 V, 125 C is not one of the 12 points"


def garble_run_log(root):
    path = root / "build/signoff/lna/spec/powerup" / end_folder("fast", -40, 1.08) / "run.log"
    path.write_text(path.read_text().replace("ic2_ma = ", "ic2_ma "))
    return path, "no printed line 'ic2_ma = <value>'"


def garble_bound(root):
    path = root / "build/signoff/lna/spec/p1db" / end_folder("slow", 125, 1.08) / "post.log"
    path.write_text(path.read_text().replace("pin_bv_bound = 1.000000", "pin_bv_bound = 0.500000"))
    return path, "pin_bv_bound is 0.5, not 0 or 1"


def garble_old_post_log(root):
    path = root / "build/signoff/lna/spec/p1db" / end_folder("typ", -40, 1.32) / "post.log"
    lines = [line for line in path.read_text().splitlines() if " = " in line][:6] + ["pmax_dbm = -16.000000"]
    path.write_text("\n".join(lines) + "\n")
    return path, "no bv_sweep_v, pin_bv_dbm, pin_bv_bound, soa_margin_db"


def garble_noise_budget(root):
    path = root / "doc/record/noise_budget.csv"
    path.write_text(path.read_text().replace("nf bench,100.1,2.045,99.9,3.008", "nf bench,100.1,2.045,99.9,3.1"))
    return path, "the blocks sum to 3.01 dB at worst and the nf testbench gives 3.1 dB"


def garble_noise_shares(root):
    path = root / "doc/record/noise_budget.csv"
    path.write_text(path.read_text().replace("stage 2,30,", "stage 2,29,"))
    return path, "the blocks' shares at typ sum to 99 %, not 100 %"


def garble_reference_pin(root):
    path = root / "build/signoff/lna/spec/powerup" / end_folder("slow", 125, 1.32) / "run.log"
    path.write_text(path.read_text().replace("v_iref2_v = ", "v_iref2_v "))
    return path, "no printed line 'v_iref2_v = <value>'"


def garble_close_tones(root):
    path = root / "doc/record/iip3_10mhz_typ.csv"
    path.write_text(path.read_text().replace("600,800,", "300,400,"))
    return path, "not rows at typ in windows that start later from line to line"


def garble_electromigration(root):
    path = root / "doc/record/electromigration.csv"
    path.write_text(path.read_text().replace("R_C1,rppd,3.384,10,um,", "R_C1,rppd,3.384,10,"))
    return path, "line 3: 6 fields, not 7"


@pytest.mark.parametrize("garble", [garble_values, garble_post_log, garble_sweep, garble_compression, garble_iip3,
                                    garble_run_log, garble_bound, garble_old_post_log, garble_noise_budget,
                                    garble_noise_shares, garble_reference_pin, garble_close_tones,
                                    garble_electromigration])
def test_garbled_or_missing_figure_stops_the_generator(inputs, tmp_path, garble):
    path, reason = garble(inputs)
    with pytest.raises(DatasheetError) as error:
        build(inputs, tmp_path / "out")
    assert error.value.path == path
    assert reason in str(error.value)
    assert not (tmp_path / "out/datasheet.md").exists()


def test_missing_run_log_stops_the_generator(inputs, tmp_path):
    path = inputs / "build/signoff/lna/spec/powerup/typ/run.log"
    path.unlink()
    with pytest.raises(DatasheetError, match="no such file") as error:
        build(inputs, tmp_path / "out")
    assert error.value.path == path


def test_run_log_from_another_run_is_refused(inputs, tmp_path):
    end = ("slow", -40, 1.32)
    path = inputs / "build/signoff/lna/spec/powerup" / end_folder(*end) / "run.log"
    figures = powerup_figures(end)
    figures["ring_mv"] *= 1.01
    path.write_text(run_log(figures))
    with pytest.raises(DatasheetError, match=f"differs from the values.csv value at '{end_where(*end)}'"):
        build(inputs, tmp_path / "out")


def test_post_log_from_another_run_is_refused(inputs, tmp_path):
    end = ("fast", -40, 1.08)
    path = inputs / "build/signoff/lna/spec/p1db" / end_folder(*end) / "post.log"
    path.write_text(path.read_text().replace("ip1db_dbm = -19.9", "ip1db_dbm = -18.9"))
    with pytest.raises(DatasheetError, match=f"ip1db at '{end_where(*end)}'"):
        build(inputs, tmp_path / "out")


def test_enable_figures_and_timing_diagram_land_in_the_datasheet(inputs, tmp_path):
    text = build(inputs, tmp_path / "out").read_text()
    assert "## Power-down" in text
    # turn-on of 250 ns plus 0.01 ns a point misses 200 ns at every point, worst at the last point
    assert "| turn-on, until the gain stays within 0.1 dB and 1 degree | 250.0 | 250.1 | 200 | ns | fast, 125 C, 1.32 V | missed |" in text
    assert "| turn-off, until both stage currents stay below 1 % | 30.0 | 30.1 | 50 | ns | fast, 125 C, 1.32 V | met |" in text
    assert (tmp_path / "out/datasheet/enable.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_enable_post_log_from_another_run_is_refused(inputs, tmp_path):
    path = inputs / "build/signoff/lna/spec/enable" / end_folder("slow", 125, 1.08) / "post.log"
    path.write_text(path.read_text().replace("t_on_ns = ", "t_on_ns = 1"))
    with pytest.raises(DatasheetError, match="differs from the values.csv row turn_on"):
        build(inputs, tmp_path / "out")


def test_reference_current_note_comes_from_the_record(inputs, tmp_path):
    text = build(inputs, tmp_path / "out").read_text()
    assert "### Bias against the reference current" in text
    assert "![bias_curve](datasheet/bias_curve.png)" in text
    # 1 - 7.9 / 10.45, 20.5 - 19.4 and 2.3 - 2.15 from the case; 13 mW at 125 uA; -12 dBm at 125 + 25 x 0.6 / 0.7
    assert "75 uA saves 24% of it (7.90 mW) for 1.10 dB of gain and 0.15 dB of noise figure" in text
    assert ("13 mW limit of the specification near 125 uA, and the model's IIP3 (200 MHz spacing) reaches -12 dBm"
            " only near 146 uA") in text



def test_noise_budget_lands_in_the_datasheet(inputs, tmp_path):
    text = build(inputs, tmp_path / "out").read_text()
    section = text.split("## Noise budget\n", 1)[1].split("\n## ", 1)[0]

    assert "F - 1 is 0.600 at typical (typ, 27 C, 1.2 V) and 1.000 at slow, 125 C, 1.08 V" in section
    assert "The largest shares at typical are Q1 (40.0 %), stage 2 (30.0 %) and R_B1 and mirror 1 (20.0 %)." in section
    assert "| Q1 collector shot | 30.0 | 0.719 | 40.0 | 1.461 |" in section
    assert "| Q1, the rows above together | 40.0 |  | 45.0 |  |" in section
    assert "| NF, nf testbench |  | 2.045 |  | 3.008 |" in section
    assert "Source: make noise, extracted core (doc/record/noise_budget.csv)." in section


def test_abrupt_onset_is_rated_apart_from_the_settled_rating(inputs, tmp_path):
    text = build(inputs, tmp_path / "out").read_text()
    assert "| input power at rfin | -23.39 | dBm |" in text
    # margins of 0.30 V at the first point to 0.41 V at the last
    assert ("| input power at rfin, abrupt onset | -20.00 | dBm | tone switched on within one period and held. Each "
            "stage's peak V_CE stays at least 0.300 V under its breakdown (at typ, -40 C, 1.08 V). |") in text
    assert "### Abrupt onset" in text
    assert "Q1 peaks 0.30 to 0.41 ns after the tone is switched on" in text
    assert "| fast, 125 C, 1.32 V | 1.090 | 1.500 | 1.000 | 1.550 | 0.410 |" in text
    assert "| fast, -40 C, 1.32 V | -10.00 | 1.630 | 1.480 | 11.5 | 1.460 | 1.510 | 0.0 |" in text
    assert "| fast, 125 C, 1.32 V | -23.39 | 1.550 | 1.480 | 84.7 | 1.440 | 1.540 | 0.0 |" in text
    assert ("The tone at fast, 125 C, 1.32 V is the settled rating of this sign-off run. A stage goes over its "
            "breakdown in 2 of the record's 2 lines") in text
    assert "must stay at or below -20 dBm, the abrupt-onset rating" in text
    assert "| doc/onset-overshoot.csv | generated by python3 -m sweeps.onset_once" in text


def test_overshoot_record_at_another_rating_is_flagged(inputs, tmp_path):
    path = inputs / "doc/onset-overshoot.csv"
    path.write_text(path.read_text().replace("fast,1.32,125,-23.39,", "fast,1.32,125,-14.42,"))
    text = build(inputs, tmp_path / "out").read_text()
    assert ("The record's tone at fast, 125 C, 1.32 V is -14.42 dBm, while this sign-off run rates the input at "
            "-23.39 dBm there, so the record must be made again.") in text


def test_onset_over_breakdown_is_not_rated(inputs, tmp_path):
    end = ("slow", 125, 1.32)
    path = inputs / "build/signoff/lna/spec/onset" / end_folder(*end) / "post.log"
    path.write_text(onset_log(ENDS.index(end), margin=-0.05))
    values = inputs / "build/signoff/lna/spec/values.csv"
    old = f"onset,{end_where(*end)},{row_value('onset', ENDS.index(end)):.6g},"
    assert old in values.read_text()
    values.write_text(values.read_text().replace(old, f"onset,{end_where(*end)},-0.05,"))
    text = build(inputs, tmp_path / "out").read_text()
    assert ("| input power at rfin, abrupt onset | not rated | dBm | tone switched on within one period and held. At "
            "-20 dBm a stage's peak V_CE reaches its breakdown at 1 of the 12 points. |") in text
    assert "No power is rated for a tone that is switched on abruptly" in text


def test_onset_post_log_from_another_run_is_refused(inputs, tmp_path):
    end = ("typ", 125, 1.08)
    path = inputs / "build/signoff/lna/spec/onset" / end_folder(*end) / "post.log"
    path.write_text(onset_log(ENDS.index(end), margin=0.5))
    with pytest.raises(DatasheetError, match=f"differs from the values.csv row onset at '{end_where(*end)}'") as error:
        build(inputs, tmp_path / "out")
    assert error.value.path == path


def garble_onset(root):
    path = root / "build/signoff/lna/spec/onset" / end_folder("fast", -40, 1.08) / "post.log"
    path.write_text(path.read_text().replace("vce1_peak_v = ", "vce1_peak_v "))
    return path, "line 3: 'vce1_peak_v"


def garble_overshoot(root):
    path = root / "doc/onset-overshoot.csv"
    path.write_text(path.read_text().replace("fast,1.32,-40,", "fast,1.2,-40,"))
    return path, "fast, 1.2 V, -40 C is not one of the 12 points"


def missing_overshoot(root):
    path = root / "doc/onset-overshoot.csv"
    path.unlink()
    return path, "no such file"


@pytest.mark.parametrize("garble", [garble_onset, garble_overshoot, missing_overshoot])
def test_garbled_or_missing_onset_figure_stops_the_generator(inputs, tmp_path, garble):
    path, reason = garble(inputs)
    with pytest.raises(DatasheetError) as error:
        build(inputs, tmp_path / "out")
    assert error.value.path == path
    assert reason in str(error.value)
    assert not (tmp_path / "out/datasheet.md").exists()


def test_reference_pins_give_their_range_and_the_source_compliance(inputs, tmp_path):
    text = build(inputs, tmp_path / "out").read_text()
    # iref1 over 0.68 to 0.735 V, iref2 over 0.76 to 0.9 V; 1.077 - 0.9 V at slow, -40 C, 1.08 V
    assert "| iref1 | input | Reference current of the stage-1 mirror, 100 uA PTAT, fed from a source tied to vdd." \
           " The pin sits at 0.68 to 0.73 V. |" in text
    assert "The pin sits at 0.76 to 0.90 V. |" in text
    assert "with 0.177 V across it, the least of vdd on chip less the pin voltage over the 12 points (iref2 at " \
           "slow, -40 C, 1.08 V, where vdd on chip is 1.077 V)" in text


def test_least_reference_headroom_found_on_either_pin(inputs, tmp_path):
    end = ("fast", 125, 1.08)
    path = inputs / "build/signoff/lna/spec/powerup" / end_folder(*end) / "run.log"
    figures = powerup_figures(end)
    figures.update(v_iref1_v=0.93)
    path.write_text(run_log(figures))
    text = build(inputs, tmp_path / "out").read_text()
    # 1.076 - 0.93 V is under the 0.177 V of iref2
    assert "with 0.146 V across it" in text and "(iref1 at fast, 125 C, 1.08 V, where vdd on chip is 1.076 V)" in text


def test_every_iip3_figure_names_its_spacing(inputs, tmp_path):
    text = build(inputs, tmp_path / "out").read_text()
    assert "| IIP3 | -10.50 | -11.00 | -10.50 | dBm | tones at 8.6 and 8.8 GHz, 200 MHz apart |" in text
    # the later of the two windows
    assert "| IIP3, close tones | - | -13.38 | - | dBm | tones 10 MHz apart at 8.7 GHz, reltol 1e-4, typ only," \
           " transistors |" in text
    assert "give -13.38 dBm at typ, 1.2 V, 27 C" in text
    assert "(400 to 600 ns, 600 to 800 ns)" in text and "differ by 0.007 dB" in text
    assert "| point | IIP3 model, 200 MHz (dBm) | IIP3 transistors, 200 MHz (dBm) |" in text
    assert "IIP3, model, 200 MHz (dBm) | IIP3, transistors, 200 MHz (dBm) |" in text
    assert "The iip3 row takes the model's IIP3 with two tones 200 MHz apart." in text


def test_current_density_table(inputs, tmp_path):
    text = build(inputs, tmp_path / "out").read_text()
    assert "## Current density" in text
    assert "| R_C1 | rppd | 3.38 | 10.00 um | 12.00 | 0.28 |" in text
    assert "| R_C1 contacts at each end | Contact | 3.38 | 29 | 8.70 | 0.39 |" in text
    assert "| gnd bus | Metal4, Metal5 | 11.68 | 4.00 um | 16.00 | 0.73 |" in text
    assert "The highest ratio is 0.73 (gnd bus)" in text
    assert "so the table judges the 105 C rating" in text
    # the test's highest currents lie at slow, 125 C, 1.32 V, not at the table's point
    assert "point of fast, 125 C, 1.32 V, with no input" in text


def test_path_over_its_rating_is_named(inputs, tmp_path):
    path = inputs / "doc/record/electromigration.csv"
    path.write_text(path.read_text().replace("gnd bus,Metal4+Metal5,11.68,4,um,16,0.73",
                                             "gnd bus,Metal5,11.68,4,um,8,1.46"))
    text = build(inputs, tmp_path / "out").read_text()
    assert "1 paths are over their rating: gnd bus." in text


def test_electromigration_ratio_must_follow_its_rating(inputs, tmp_path):
    path = inputs / "doc/record/electromigration.csv"
    path.write_text(path.read_text().replace("16,0.73", "16,0.37"))
    with pytest.raises(DatasheetError, match="a ratio that is not the current over the rating") as error:
        build(inputs, tmp_path / "out")
    assert error.value.path == path


def test_reference_section_gives_the_cell_and_both_ways_to_bias(inputs, tmp_path):
    text = build(inputs, tmp_path / "out").read_text()
    section = text.split("## On-chip reference")[1].split("\n## ")[0]

    assert "| iref1 at 27 C | 90.8 | 99.9 | 111.2 | uA |" in section
    assert "| iref2 at 27 C | 90.6 | 100.3 | 111.7 | uA |" in section
    assert "| area | - | 36,576 | - | um2 |" in section
    # worst S21 on the bench's references and on lna_ref, and the area of both leaves
    assert "| worst S21 (dB) | 17.25 | 17.50 |" in section
    assert "| area (um2) | 71,628 | 108,205 |" in section
    assert (tmp_path / "out/datasheet/reference.png").read_bytes()[:4] == b"\x89PNG"


def test_reference_run_log_from_another_run_is_refused(inputs, tmp_path):
    log = inputs / "build/signoff/lna/spec/ref/slow/run.log"
    log.write_text(log.read_text().replace("iref1_ua = 9.08", "iref1_ua = 9.18"))
    with pytest.raises(DatasheetError, match="not from the same run"):
        build(inputs, tmp_path / "out")


def test_ground_section_asks_for_one_ground_node(inputs, tmp_path):
    text = build(inputs, tmp_path / "out").read_text()
    section = text.split("### Supply and ground")[1].split("\n### ")[0]
    assert ("Every figure holds only where gnd and the ground of both RF ports, the supply and the references "
            "are one node.") in section
    assert "ngspice takes a node named gnd as its global ground, subcircuit pins included" in section
    assert ("| gnd | ground | Ground of every emitter and the substrate. Must be the same node as the RF ports' "
            "ground. |") in text


def test_ngspice_shorts_a_subcircuit_pin_named_gnd(tmp_path):
    # the datasheet's ground section says so of the installed ngspice
    result = run_case("gnd_pin.sp", tmp_path)
    found = [line for line in result.stdout.splitlines() if line.strip().startswith("-i(v1)")]
    assert len(found) == 1, result.stdout + result.stderr
    assert float(found[0].split("=")[1]) == pytest.approx(1e-3, rel=1e-6)
