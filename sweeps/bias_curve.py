import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model.bench import evaluate
from model.extract import ModelError
from model.record import shown, write_csv
from rfmeas.files import MeasurementError
from rfmeas.noise import measure_nf
from rfmeas.sparam import measure_sp
from sim.run import CORNERS, ROOT, RunError, deck, header, overridden, printed, run
from sweeps.settled import p1db_options, p1db_post

NETLIST = ROOT / "build/extracted/lna_core.spice"
SOURCE = "make bias-curve (sweeps/bias_curve.py)"
CORNER = "typ"
# the input P1dB moves by 6 dB between 50 and 75 uA, so that span has 5 uA steps
POINTS_UA = (50, 55, 60, 65, 70, 75, 100, 125, 150)
FREQUENCY = 8.7e9
# benches that hold the reference sources and their iref default
REFERENCES = ("benches/supply.spice", "benches/powerup.sp")
COLUMNS = ["iref_ua", "s21_db", "nf_db", "ip1db_dbm", "iip3_dbm", "iip3_transistor_dbm", "power_mw", "ic1_ma",
           "ic2_ma", "pin_bv_dbm", "pin_bv_bound"]


def overrides(iref_ua):
    return {"iref": f"{iref_ua:g}u"}


def reference_deck(bench, iref_ua):
    """The bench's own parameters and reference sources, each source into a 0 V meter."""
    bench = Path(bench)
    lines = [line.strip() for line in bench.read_text().splitlines()
             if re.match(r"\s*(\.param\s|bref[12]\s)", line, re.I)]
    defaults = [line for line in lines if re.match(r"\.param\s+iref\s*=", line, re.I)]
    sources = sorted(line.split()[0].lower() for line in lines if not line.startswith("."))
    if len(defaults) != 1 or sources != ["bref1", "bref2"]:
        raise RunError(f"{bench}: expected one '.param iref=' line and the sources bref1 and bref2")
    text = "\n".join([f"* dockradar-lna reference currents of {bench.name}", header(**CORNERS[CORNER]).rstrip(),
                      *lines, "vsup vdds 0 {vdd}", "vtie vdds vdd 0", "vmeter1 iref1 0 0", "vmeter2 iref2 0 0",
                      ".control", "op", "let iref1_ua = i(vmeter1)*1e6", "let iref2_ua = i(vmeter2)*1e6",
                      "print iref1_ua iref2_ua", ".endc", ".end"]) + "\n"
    return overridden(text, overrides(iref_ua))


def check_reference(printed_ua, iref_ua, where):
    if abs(printed_ua - iref_ua) > 1e-6 * iref_ua:
        raise RunError(f"{where}: the reference reads {printed_ua:.6g} uA where {iref_ua:g} uA was set")
    return printed_ua


def check_references(iref_ua, folder):
    """Each reference source of each bench at typ, where PTAT gives exactly the value at 27 C."""
    for bench in REFERENCES:
        name = Path(bench).stem
        output = run(reference_deck(ROOT / bench, iref_ua), folder, name)
        for source in ("iref1_ua", "iref2_ua"):
            check_reference(printed(output, source), iref_ua, f"{folder / name}.log, {source}")


def model_point(iref_ua, folder, netlist):
    settings = CORNERS[CORNER]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(header(**settings))
    figures = evaluate(path, netlist, folder, settings["temp"], overrides=overrides(iref_ua))["figures"]
    return {"s21_db": measure_sp(folder / "lna.s2p", FREQUENCY)["s21_db"],
            "nf_db": measure_nf(folder / "nf.dat", FREQUENCY)["nf_db"],
            "iip3_dbm": figures["iip3_dbm"], "iip3_transistor_dbm": figures["iip3_transistor_dbm"]}


def p1db_point(iref_ua, folder, netlist):
    run(deck(ROOT / "benches/p1db.sp", netlist, overrides(iref_ua), **CORNERS[CORNER]), folder, timeout=3600)
    options = p1db_options(p1db_post(), folder)
    figures = options.run(options)
    return {name: figures[name] for name in ("ip1db_dbm", "pin_bv_dbm", "pin_bv_bound")}


def powerup_point(iref_ua, folder, netlist):
    output = run(deck(ROOT / "benches/powerup.sp", netlist, overrides(iref_ua), **CORNERS[CORNER]), folder)
    return {name: printed(output, name) for name in ("power_mw", "ic1_ma", "ic2_ma")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweeps.bias_curve",
                                     description="figures against the reference current at typ")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=ROOT / "doc/record/bias_curve_typ.csv")
    parser.add_argument("--build", type=Path, default=ROOT / "build/bias-curve")
    parser.add_argument("--points", default=",".join(f"{point:g}" for point in POINTS_UA),
                        help="reference currents at 27 C, uA, comma-separated (default %(default)s)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        print(f"sweeps.bias_curve: {args.netlist}: no such netlist", file=sys.stderr)
        return 1
    try:
        points = sorted(float(point) for point in args.points.split(","))
    except ValueError:
        print(f"sweeps.bias_curve: '{args.points}' is not a comma-separated list of uA", file=sys.stderr)
        return 1

    # known answer first, so that a parameter that does not reach the sources stops the sweep early
    folders = {point: args.build / f"iref_{point:g}ua" for point in points}
    try:
        for point in points:
            check_references(point, folders[point] / "reference")
            print(f"iref {point:g} uA reaches bref1 and bref2 of {' and '.join(REFERENCES)}", flush=True)
        with ThreadPoolExecutor(args.jobs) as pool:
            jobs = {point: [pool.submit(p1db_point, point, folders[point] / "p1db", args.netlist)] for point in points}
            for point in points:
                jobs[point].append(pool.submit(model_point, point, folders[point] / "model", args.netlist))
                jobs[point].append(pool.submit(powerup_point, point, folders[point] / "powerup", args.netlist))
            rows = []
            for point in points:
                figures = {"iref_ua": point}
                for job in jobs[point]:
                    figures.update(job.result())
                rows.append([float(figures[name]) for name in COLUMNS])
                print(", ".join(f"{name} = {figures[name]:.6g}" for name in COLUMNS), flush=True)
    except (ModelError, RunError, MeasurementError) as error:
        print(f"sweeps.bias_curve: {error}", file=sys.stderr)
        return 1

    settings = CORNERS[CORNER]
    where = f"{CORNER} ({settings['process']}, {settings['vdd']} V, {settings['temp']} C)"
    kind = "extracted core" if args.netlist.resolve() == NETLIST else "core netlist as given"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    write_csv(args.out,
              [f"generated by {SOURCE} at {where} on {shown(args.netlist)}, {kind}",
               "iref_ua: iref1 and iref2 at 27 C, PTAT; s21_db, nf_db: the sp and nf benches at 8.7 GHz",
               "ip1db_dbm, pin_bv_dbm, pin_bv_bound: the p1db bench and its post as in signoff/lna.toml",
               "iip3_dbm: the Python model; iip3_transistor_dbm: two -35 dBm tones at 8.6 and 8.8 GHz in transient",
               "power_mw, ic1_ma, ic2_ma: the powerup bench, averaged over 0.9 to 1 us"],
              COLUMNS, rows)
    print(shown(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
