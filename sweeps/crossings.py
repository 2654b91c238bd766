import argparse
import concurrent.futures
import math
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

from sim.run import ROOT, SCHEMATIC, RunError, deck, run

BENCH = ROOT / "benches/sp.sp"
LIMITS = ROOT / "signoff/lna.limits.toml"
FOLDER = ROOT / "build/crossings"
RECORD = ROOT / "doc/crossings.txt"
ROWS = ("s21", "s11", "mu")
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-40, 125)
PROCESSES = 3

# the mos corner follows the hbt, and the lna holds no mos device
DEVICES = {
    "slow": dict(process="ss", hbt="wcs", res="wcs", cap="wcs"),
    "fast": dict(process="ff", hbt="bcs", res="bcs", cap="bcs"),
    "hbt_wcs_rc_bcs": dict(process="ss", hbt="wcs", res="bcs", cap="bcs"),
    "hbt_bcs_rc_wcs": dict(process="ff", hbt="bcs", res="wcs", cap="wcs"),
}

WHY = [
    "Supply and temperature are taken at their ends (1.08 and 1.32 V, -40 and 125 C), over which "
    "every binding row of the specification must hold. The locked slow corner pairs slow devices "
    "with cold and low supply alone, and the fast corner pairs fast devices with hot and high supply "
    "alone. The slow set (ss, with HBT, resistors and capacitors at wcs) and the fast set (ff, all "
    "three at bcs) are therefore run at all four ends, which includes slow and hot, and fast and hot "
    "at low supply. The sign-off runs the S21, S11 and mu rows at these ends too, so these eight "
    "lines repeat points of its grid. They are kept so that the record stands alone and is rerun "
    "unchanged on the extracted core.",

    "The HBT, the rppd and rsil resistors and the MIM capacitors come from separate process steps, "
    "so the kit lets their corners part. Two sets cross them: a wcs HBT with bcs resistors and "
    "capacitors (rppd at 234 ohm/sq, capacitance 0.9 times typical), and a bcs HBT with wcs resistors "
    "and capacitors (rppd at 286 ohm/sq, capacitance 1.1 times typical). The resistors set the bias "
    "of both mirrors, the PFSF damping (R_FB), the shunt feedback (R_F) and the output-stage "
    "degeneration (R_E). The capacitors set C_in, C_FB, C_12, C_F, the output match (C_M) and the "
    "wire loads. Each set is run at all four ends, because one run of the sp bench takes seconds. The MOS corner follows the "
    "HBT and has no effect, since the LNA holds no MOS device.",

    "Not crossed here: resistors against capacitors, and the typical set, which the sign-off runs "
    "at the four ends.",
]


def crossings():
    return [dict(devices=name, **models, vdd=vdd, temp=temp)
            for name, models in DEVICES.items() for vdd in SUPPLIES for temp in TEMPERATURES]


def folder_name(crossing):
    return f"{crossing['devices']}_{crossing['vdd']:g}v_{crossing['temp']:g}c"


def spec_rows(path=LIMITS):
    with open(path, "rb") as stream:
        rows = {row["name"]: row for row in tomllib.load(stream).get("spec", [])}
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise ValueError(f"{path}: no [[spec]] row {', '.join(missing)}")
    for name in ROWS:
        row = rows[name]
        if not row.get("figure", "").startswith("sp.") or not ("min" in row or "max" in row):
            raise ValueError(f"{path}: row {name} is not a limit on a figure of the sp bench")
    return [rows[name] for name in ROWS]


def figure_name(row):
    return row["figure"].partition(".")[2]


def limit_text(row):
    bounds = [f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row]
    return " and ".join(bounds) + f" {row.get('unit', '')}".rstrip()


def met(value, row):
    return (math.isfinite(value) and ("min" not in row or value >= row["min"])
            and ("max" not in row or value <= row["max"]))


def parse_figures(text, names, source):
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise RunError(f"{source}: unparsed line '{line.strip()}'")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise RunError(f"{source}: {name} is not a number: '{word}'") from None
        if not math.isfinite(value):
            raise RunError(f"{source}: {name} is {word}")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{source}: no value of {', '.join(missing)}")
    return figures


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def measure(path, names):
    result = subprocess.run([sys.executable, "-m", "rfmeas", "sp", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode:
        reason = result.stderr.strip().splitlines()[-1:] or [f"exit status {result.returncode}"]
        raise RunError(f"rfmeas sp on {shown(path)}: {reason[0]}")
    return parse_figures(result.stdout, names, f"rfmeas sp on {shown(path)}")


def log_error(log):
    # the deck's own operating-point check and ngspice's errors both print a line starting "error"
    text = log.read_text() if log.is_file() else ""
    lines = [line.strip() for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    return f"{lines[0] if lines else 'ngspice failed'}; see {shown(log)}"


def simulate(crossing, netlist, folder, names):
    shutil.rmtree(folder, ignore_errors=True)
    models = {key: crossing[key] for key in ("process", "hbt", "res", "cap", "vdd", "temp")}
    try:
        run(deck(BENCH, netlist, **models), folder, "sp")
    except RunError:
        raise RunError(log_error(folder / "sp.log")) from None
    return measure(folder / "lna.s2p", names)


def sweep(netlist, folder, rows):
    names = [figure_name(row) for row in rows]
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        jobs = [(crossing, pool.submit(simulate, crossing, netlist, folder / folder_name(crossing), names))
                for crossing in crossings()]
    results = []
    for crossing, job in jobs:
        try:
            results.append(dict(crossing, figures=job.result(), error=None))
        except (RunError, OSError) as error:
            results.append(dict(crossing, figures=None, error=str(error)))
    return results


def verdicts(result, rows):
    if result["error"]:
        return ["failed"] * len(rows)
    return ["met" if met(result["figures"][figure_name(row)], row) else "missed" for row in rows]


def record(results, rows, netlist):
    columns = [f"{row['name']}/{row['unit']}" if row.get("unit") else row["name"] for row in rows]
    lines = ["# generated by sweeps/crossings.py (make crossings)",
             f"sp bench at the crossings of device corner, supply and temperature, on {shown(netlist)}",
             "",
             f"{'devices':<15} {'hbt':<4}{'res':<4}{'cap':<4}{'vdd/V':>6}{'temp/C':>7}"
             + "".join(f"{column:>17}" for column in columns)]
    for result in results:
        cells = []
        for row, verdict in zip(rows, verdicts(result, rows)):
            value = "-" if result["error"] else f"{result['figures'][figure_name(row)]:.4f}"
            cells.append(f"{value:>10} {verdict:<6}")
        lines.append(f"{result['devices']:<15} {result['hbt']:<4}{result['res']:<4}{result['cap']:<4}"
                     f"{result['vdd']:>6.2f}{result['temp']:>7g}" + "".join(cells))

    missed = [result for result in results if not result["error"] and "missed" in verdicts(result, rows)]
    failed = [result for result in results if result["error"]]
    lines += ["", "rows (the specification's binding rows that the sp bench measures):"]
    lines += [f"  {row['name']}: {row['figure']} {limit_text(row)}" for row in rows]
    lines += ["", f"{len(results)} crossings: {len(results) - len(missed) - len(failed)} met every row, "
              f"{len(missed)} missed a row, {len(failed)} failed to run"]
    for result in failed:
        lines.append(f"  failed: {result['devices']}, {result['vdd']:g} V, {result['temp']:g} C: {result['error']}")

    lines += ["", "why these crossings:"]
    for paragraph in WHY:
        lines += [""] + textwrap.wrap(paragraph, 100)
    return "\n".join(line.rstrip() for line in lines) + "\n", bool(missed or failed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweeps.crossings")
    parser.add_argument("--netlist", type=Path, default=SCHEMATIC, help="core netlist (default: the xschem netlist)")
    parser.add_argument("--out", type=Path, default=FOLDER, help="run folders (default build/crossings)")
    parser.add_argument("--record", type=Path, default=RECORD, help="table (default doc/crossings.txt)")
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        sys.exit(f"crossings: no netlist {args.netlist}")

    rows = spec_rows()
    text, faulty = record(sweep(args.netlist, args.out.resolve(), rows), rows, args.netlist)
    args.record.write_text(text)
    print(text, end="")
    return 1 if faulty else 0


if __name__ == "__main__":
    sys.exit(main())
