import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import minimize

from rfmeas.files import MeasurementError
from rfmeas.noise import measure_nf
from rfmeas.sparam import measure_sp, mu
from rfmeas.touchstone import read_s2p
from sim.run import CORNERS, ROOT, SCHEMATIC, RunError, deck, run
from sweeps.loads import LOADED, loaded_schematic

# the worst points of the specification's rows on the first circuit
POINTS = {
    "typ": dict(CORNERS["typ"]),
    "slow_hot": dict(CORNERS["slow"], temp=125),
    "slow": dict(CORNERS["slow"]),
    "fast": dict(CORNERS["fast"]),
    "fast_cold": dict(CORNERS["fast"], vdd=1.08, temp=-40),
    "fast_cold_high": dict(CORNERS["fast"], temp=-40),
}

# name: (kind, netlist instance or top-level parameter, first circuit's value, low, high)
KNOBS = {
    "l_b": ("param", "l_b", 0.5e-9, 0.2e-9, 2e-9),
    "c_in": ("mim", "Xcin", 34e-6, 15e-6, 60e-6),
    "r_fb": ("rppd", "Xrfb", 2.1e-6, 0.5e-6, 5e-6),
    "l_c1": ("param", "l_c1", 1.3e-9, 0.8e-9, 2.2e-9),
    "c_12": ("mim", "Xc12", 14e-6, 8e-6, 30e-6),
    "l_c2": ("param", "l_c2", 2.15e-9, 1e-9, 3.5e-9),
    "c_m": ("mim", "Xcm", 30e-6, 15e-6, 50e-6),
}
SUFFIX = {"n": 1e-9, "u": 1e-6}

# soft targets inside the limits, from the plan's budget for the worst corner, and the noise goals;
# mu is judged above 1 GHz because below that it tends to 1/|S22| of a nearly lossless output
# whatever the tuning
S21_TARGET = 15.5
S11_TARGET = -9.0
NF_TARGET = 2.7
NF_TYP_TARGET = 1.8
# the input P1dB is least at fast, -40 C, 1.32 V, where stage 2 compresses first, and falls dB for dB
# with the gain there: -23.85 dBm at 22.14 dB of S21, from a p1db run on the schematic with the
# retuned R_FB, R_B1 and R_E before this search
IP1DB_REFERENCE = (-23.85, 22.14)
IP1DB_TARGET = -24.0
MU_TARGET = 1.05
MU_FROM = 1e9


def spice_number(text):
    return float(text[:-1]) * SUFFIX[text[-1]] if text[-1] in SUFFIX else float(text)


def design_values():
    """The values that the schematic and the top level hold now."""
    top, core = (ROOT / "spice/lna.spice").read_text(), SCHEMATIC.read_text()
    values = {}
    for name, (kind, target, *_) in KNOBS.items():
        pattern = rf"^\.param {target}=(\S+)" if kind == "param" else rf"^{target} .*?\b{'l' if kind == 'rppd' else 'w'}=(\S+)"
        found = re.findall(pattern, top if kind == "param" else core, re.M)
        if len(found) != 1:
            raise RunError(f"{target} not found once in the design")
        values[name] = spice_number(found[0])
    return values


def core_netlist(text, values):
    for name, (kind, target, *_) in KNOBS.items():
        if kind == "param":
            continue
        value = f"{values[name]:.3g}"
        pattern = rf"^({target} .*?\bl=)\S+" if kind == "rppd" else rf"^({target} .*?\bw=)\S+( l=)\S+"
        replace = rf"\g<1>{value}" if kind == "rppd" else rf"\g<1>{value}\g<2>{value}"
        text, count = re.subn(pattern, replace, text, flags=re.M)
        if count != 1:
            raise RunError(f"{target} not found once in the core netlist")
    return text


def bench_deck(bench, netlist, point, values):
    text = deck(ROOT / "benches" / bench, netlist, **POINTS[point])
    params = "".join(f".param {target}={values[name]:.4g}\n"
                     for name, (kind, target, *_) in KNOBS.items() if kind == "param")
    return text.replace(".control", params + ".control", 1)


def figures(values, folder):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "lna_core.spice"
    netlist.write_text(core_netlist(LOADED.read_text(), values))

    def one(point):
        where = folder / point
        run(bench_deck("sp.sp", netlist, point, values), where, "sp")
        run(bench_deck("nf.sp", netlist, point, values), where, "nf")
        try:
            row = measure_sp(where / "lna.s2p")
            row["mu_high"] = mu_above(where / "lna.s2p", MU_FROM)
            row.update(measure_nf(where / "nf.dat"))
        except MeasurementError as error:
            raise RunError(str(error)) from None
        return point, row

    with ThreadPoolExecutor(len(POINTS)) as pool:
        return dict(pool.map(one, POINTS))


def mu_above(path, start):
    network = read_s2p(path)
    return float(mu(network.s)[network.f >= start].min())


def margin(rows):
    s21 = min(row["s21_db"] for row in rows.values()) - S21_TARGET
    ip1db = ip1db_estimate(rows["fast_cold_high"]["s21_db"]) - IP1DB_TARGET
    s11 = S11_TARGET - max(row["s11_db"] for row in rows.values())
    nf = NF_TARGET - max(row["nf_db"] for row in rows.values())
    nf_typ = NF_TYP_TARGET - rows["typ"]["nf_db"]
    stability = 10 * (min(row["mu_high"] for row in rows.values()) - MU_TARGET)
    if min(row["mu_min"] for row in rows.values()) <= 1:
        stability = min(stability, -10)
    return min(s21, ip1db, s11, nf, nf_typ, stability)


def ip1db_estimate(s21_db):
    return IP1DB_REFERENCE[0] + IP1DB_REFERENCE[1] - s21_db


def to_values(x):
    return {name: math.exp(xi) for name, xi in zip(KNOBS, x)}


def search(evaluations, folder, first):
    start = np.log([first[name] for name in KNOBS])
    low = np.log([knob[3] for knob in KNOBS.values()])
    high = np.log([knob[4] for knob in KNOBS.values()])
    # the first simplex steps each knob by 15 %, a fixed start in place of a seed
    simplex = np.vstack([start] + [start + 0.15 * np.eye(len(start))[i] for i in range(len(start))])
    history = []

    def cost(x):
        x = np.clip(x, low, high)
        rows = figures(to_values(x), folder / "search")
        history.append((margin(rows), x.copy()))
        print(f"evaluation {len(history)}: margin {history[-1][0]:.3f}", file=sys.stderr, flush=True)
        return -history[-1][0]

    minimize(cost, start, method="Nelder-Mead",
             options=dict(initial_simplex=simplex, maxfev=evaluations, xatol=0.01, fatol=0.01))
    best = max(history, key=lambda entry: entry[0])
    return to_values(np.clip(best[1], low, high)), len(history)


def report(values, rows, evaluations, start):
    lines = ["# generated by sweeps/tune.py (make tune) from the schematic netlist with the loads of sweeps/wire_loads.txt",
             f"Nelder-Mead over {len(KNOBS)} values, {evaluations} evaluations, from {start}",
             "", "value   result"]
    for name, (kind, target, *_) in KNOBS.items():
        unit, scale = ("nH", 1e9) if kind == "param" else ("um", 1e6)
        lines.append(f"{name:<7} {values[name] * scale:.3g} {unit} ({target}{', plate side' if kind == 'mim' else ''}"
                     f"{', rppd length' if kind == 'rppd' else ''})")
    lines += ["", "point      vdd/V temp/C  s21/dB  s11/dB    mu_min  mu above 1 GHz  nf/dB"]
    for point, row in rows.items():
        lines.append(f"{point:<10} {POINTS[point]['vdd']:5.2f} {POINTS[point]['temp']:6g}  {row['s21_db']:6.2f}"
                     f"  {row['s11_db']:6.2f}  {row['mu_min']:8.5f}  {row['mu_high']:14.3f}  {row['nf_db']:5.2f}")
    lines.append(f"\ninput P1dB at fast, -40 C, 1.32 V from the gain there: {ip1db_estimate(rows['fast_cold_high']['s21_db']):.2f} dBm")
    lines.append(f"least margin to S21 {S21_TARGET} dB, input P1dB {IP1DB_TARGET} dBm, S11 {S11_TARGET} dB, NF {NF_TARGET} dB"
                 f" ({NF_TYP_TARGET} dB at typ) and 10 x (mu above 1 GHz - {MU_TARGET}): {margin(rows):.2f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="python3 -m sweeps.tune")
    parser.add_argument("--evaluations", type=int, default=120)
    parser.add_argument("--check", action="store_true", help="only evaluate the schematic's own values")
    parser.add_argument("--from-first", action="store_true",
                        help="start from the first circuit's values rather than the design's own")
    args = parser.parse_args()
    folder = ROOT / "build" / "tune"
    loaded_schematic()

    if args.check:
        values, evaluations = design_values(), 0
    else:
        first = {name: knob[2] for name, knob in KNOBS.items()} if args.from_first else design_values()
        values, evaluations = search(args.evaluations, folder, first)
    try:
        rows = figures(values, folder / "result")
    except RunError as error:
        sys.exit(f"tune: {error}")
    start = "the first circuit's values" if args.from_first else "the design's values before the search"
    print(report(values, rows, evaluations, start), end="")


if __name__ == "__main__":
    main()
