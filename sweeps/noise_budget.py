import argparse
import re
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model.extract import ModelError, spice_lines
from model.record import shown, write_csv
from rfmeas.budget import (NF_TOLERANCE_DB, UNCOUNTED, group_noise, noise_budget, primitives, read_contributions,
                           rule_of)
from rfmeas.files import MeasurementError
from sim.run import CORNERS, ROOT, RunError, deck, printed, run
from sweeps.settled import POINTS, bench_post

NETLIST = ROOT / "build/extracted/lna_core.spice"
SOURCE = "make noise (sweeps/noise_budget.py)"
BENCH = ROOT / "benches/nf.sp"
FREQUENCY = 8.7e9
TYPICAL = ("typ", CORNERS["typ"]["vdd"], CORNERS["typ"]["temp"])
# the core's instance path in the nf bench
CORE = "xlna.xcore"
CONTRIBUTIONS = "contributions.txt"
COLUMNS = ["block", "share_typ_pct", "nf_added_typ_db", "share_worst_pct", "nf_added_worst_db"]

BLOCKS = ["source", "L_B", "C_in", "R_B1 and mirror 1", "R_FB and C_FB", "L_FB", "Q1 collector shot", "Q1 base shot",
          "Q1 base resistance", "Q1 emitter resistance", "Q1 other", "L_C1", "R_C1 and C_V1", "stage 2",
          "output match", "supply", "other"]
Q1 = [block for block in BLOCKS if block.startswith("Q1 ")]

# Q1's VBIC sources as ngspice names them; rbp, ibep and iccp belong to the parasitic substrate pnp, and the kit
# places a substrate resistor (rsub) and a thermal node's resistor (rt) beside the transistor
Q1_SOURCES = {
    "q*_ic": "Q1 collector shot",
    "q*_ib": "Q1 base shot",
    "q*_rb": "Q1 base resistance",
    "q*_rbi": "Q1 base resistance",
    "q*_re": "Q1 emitter resistance",
    **{f"q*_{name}": "Q1 other" for name in ("rbp", "ibep", "iccp", "rc", "rci", "1overfbe", "1overfbep")},
    "rsub_*": "Q1 other",
    "rt_*": "Q1 other",
}

# core devices by kit device and the nets they touch, the rest by instance path
RULES = [
    dict(block="source", name="rsrc"),
    dict(block="L_B", name="xlna.xlb.*"),
    dict(block="C_in", kind="cap_cmim", nets="b1 inb"),

    # ballast, reference device and its resistors
    dict(block="R_B1 and mirror 1", kind="rppd", nets="iref1 b1"),
    dict(block="R_B1 and mirror 1", kind="rppd", nets="iref1 xbias_r1b"),
    dict(block="R_B1 and mirror 1", kind="npn13g2", nets="iref1 xbias_r1b xbias_r1c"),
    dict(block="R_B1 and mirror 1", kind="rsil", nets="xbias_r1c gnd"),
    dict(block="R_B1 and mirror 1", kind="cap_cmim", nets="iref1 gnd"),

    dict(block="R_FB and C_FB", kind="rppd", nets="xin_fbm fb"),
    dict(block="R_FB and C_FB", kind="cap_cmim", nets="b1 xin_fbm"),
    dict(block="L_FB", name="xlna.xlfb.*"),
    dict(sources=Q1_SOURCES, kind="npn13g2", nets="c1 b1 gnd"),
    dict(block="L_C1", name="xlna.xlc1.*"),
    dict(block="R_C1 and C_V1", kind="rppd", nets="vdd vc1"),
    dict(block="R_C1 and C_V1", kind="cap_cmim", nets="vc1 gnd"),

    # Q2, R_E, R_F with C_F, C_12 and mirror 2
    dict(block="stage 2", kind="npn13g2", nets="c2 b2 e2"),
    dict(block="stage 2", kind="rppd", nets="e2 gnd"),
    dict(block="stage 2", kind="rppd", nets="xout_fm b2"),
    dict(block="stage 2", kind="cap_cmim", nets="xout_fm c2"),
    dict(block="stage 2", kind="cap_cmim", nets="c1 b2"),
    dict(block="stage 2", kind="rppd", nets="iref2 b2"),
    dict(block="stage 2", kind="rppd", nets="iref2 xbias_r2b"),
    dict(block="stage 2", kind="npn13g2", nets="iref2 xbias_r2b xbias_r2e"),
    dict(block="stage 2", kind="rppd", nets="xbias_r2e gnd"),
    dict(block="stage 2", kind="cap_cmim", nets="iref2 gnd"),

    dict(block="output match", name="xlna.xlc2.*"),
    dict(block="output match", kind="cap_cmim", nets="c2 out"),
    dict(block="output match", kind="rppd", nets="vdd vc2"),
    dict(block="output match", kind="cap_cmim", nets="vc2 gnd"),
    dict(block="output match", name="rload"),

    # decoupling with its damping resistor, and the bond wire
    dict(block="supply", kind="cap_cmim", nets="vdd gnd"),
    dict(block="supply", kind="cap_cmim", nets="vdd dm"),
    dict(block="supply", kind="rppd", nets="dm gnd"),
    dict(block="supply", name="rbond"),

    # enable inverter and switches, the extraction's ties of floating metal and its wiring capacitance
    dict(block="other", kind="sg13_lv_pmos"),
    dict(block="other", kind="sg13_lv_nmos"),
    dict(block="other", name=f"{CORE}.rfloat*"),
    dict(block="other", kind="c"),
]


def point_name(corner, vdd, temp):
    return f"{corner}_{vdd:g}v_{temp:g}c"


def point_text(corner, vdd, temp):
    return f"{corner}, {temp:g} C, {vdd:g} V"


def subcircuits(path):
    cells, body = {}, None
    for count, line in spice_lines(path):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            body = cells[fields[1]] = {"ports": [field for field in fields[2:] if "=" not in field], "lines": []}
        elif fields[0] == ".ends":
            body = None
        elif body is not None:
            body["lines"].append((count, fields))
    return cells


def core_devices(path, cell="lna_core", prefix=CORE):
    """Every element of the core, flattened as the extraction names it (x1/n becomes x1_n), with its
    instance path in the nf bench, its kit device (or element letter) and its nets."""
    cells = subcircuits(path)
    if cell not in cells:
        raise RunError(f"{path}: no subcircuit {cell}")
    devices = []

    def expand(name, outer, path_prefix, net_prefix):
        body = cells[name]
        nets = dict(zip(body["ports"], outer))

        def flat(net):
            return nets.get(net, net if net == "0" else net_prefix + net)

        for count, fields in body["lines"]:
            head = fields[0]
            if head.startswith("."):
                continue
            if head[0] == "x":
                split = next((k for k, field in enumerate(fields) if "=" in field), len(fields))
                if split < 3:
                    raise RunError(f"{path}:{count}: cannot read '{' '.join(fields)}'")
                kind, nodes = fields[split - 1], [flat(net) for net in fields[1:split - 1]]
                if kind in cells:
                    expand(kind, nodes, f"{path_prefix}{head}.", f"{net_prefix}{head}_")
                    continue
            elif head[0] in "rcl" and len(fields) >= 4:
                kind, nodes = head[0], [flat(net) for net in fields[1:3]]
            else:
                raise RunError(f"{path}:{count}: cannot read '{' '.join(fields)}'")
            devices.append({"path": f"{prefix}.{path_prefix}{head}", "kind": kind, "nets": tuple(nodes)})

    expand(cell, cells[cell]["ports"], "", "")
    return devices


def budget_deck(text):
    """The nf bench with a summary of every device's noise at its one frequency, printed to a file."""
    lines = re.findall(r"^noise\s.*$", text, re.M | re.I)
    if len(lines) != 1 or not re.fullmatch(r"noise\s+\S+\s+\S+\s+lin\s+1\s+(\S+)\s+\1\s*", lines[0], re.I):
        raise RunError(f"{BENCH}: expected one 'noise OUT SOURCE lin 1 F F' line, found {lines}")
    ends = list(re.finditer(r"^\.endc\s*$", text, re.M | re.I))
    if not ends or ends[-1].start() < text.index(lines[0]):
        raise RunError(f"{BENCH}: no .endc line after the noise analysis")
    last = ends[-1].start()
    text = text[:last] + f"print all > {CONTRIBUTIONS}\n" + text[last:]
    return text.replace(lines[0], lines[0].rstrip() + " 1")


def nf_post(folder):
    """nf_db from the nf bench's own post as signoff/lna.toml gives it."""
    words = shlex.split(bench_post("nf").replace("$SIGNOFF_DIR", str(folder)))
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise RunError(f"{folder / 'post.log'}: the nf post failed: {(result.stdout + result.stderr).strip()}")
    return printed(result.stdout, "nf_db")


def settings(point):
    corner, vdd, temp = point
    return dict(CORNERS[corner], vdd=vdd, temp=temp)


def nf_point(point, netlist, build):
    folder = build / point_name(*point) / "nf"
    shutil.rmtree(folder, ignore_errors=True)
    run(deck(BENCH, netlist, **settings(point)), folder)
    return nf_post(folder)


def budget_point(point, netlist, build, devices):
    folder = build / point_name(*point) / "budget"
    shutil.rmtree(folder, ignore_errors=True)
    run(budget_deck(deck(BENCH, netlist, **settings(point))), folder)
    frequency, densities = read_contributions(folder / CONTRIBUTIONS)
    if abs(frequency - FREQUENCY) > 1e-9 * FREQUENCY:
        raise RunError(f"{folder / CONTRIBUTIONS}: noise at {frequency:g} Hz, not {FREQUENCY:g} Hz")
    powers, mapping = group_noise(primitives(densities), devices, RULES, BLOCKS)
    return noise_budget(powers, "source"), mapping


def write_mapping(path, devices, mapping):
    uncounted = ", ".join(f"{letter}*_{name}" for letter, names in UNCOUNTED.items() for name in sorted(names))
    lines = ["# block of every core device and of every noise source that ngspice printed, from make noise",
             f"# {uncounted} is printed by ngspice but left out of its device's total and of onoise_spectrum,"
             " so it is in no block",
             "", "core devices (instance path, kit device or element, nets, block):"]
    for device in devices:
        rule = rule_of(device, RULES)
        block = rule.get("block") or "by noise source, below"
        lines.append(f"  {device['path']}  {device['kind']}  {' '.join(device['nets'])}  {block}")
    lines += ["", "noise sources (primitive, source where split, block):"]
    lines += [f"  {name}  {key or '-'}  {block}" for name, key, block in mapping]
    path.write_text("\n".join(lines) + "\n")


def report(points, budgets, bench):
    width = 26
    lines = [f"noise budget at {FREQUENCY / 1e9:g} GHz, shares of F - 1 and the NF that each block alone adds",
             "".ljust(width) + "".join(point_text(*point).rjust(26) for point in points),
             "block".ljust(width) + "".join(f"{'share %':>13}{'NF added dB':>13}" for _ in points)]
    lines.append("source, 50 ohm at 290 K".ljust(width) + "".join(f"{'reference':>13}{'':13}" for _ in points))
    for block in BLOCKS[1:]:
        lines.append(block.ljust(width) + "".join(
            f"{100 * budgets[point]['share'][block]:13.2f}{budgets[point]['nf_added_db'][block]:13.3f}"
            for point in points))
    lines.append("Q1, its five together".ljust(width) + "".join(
        f"{100 * sum(budgets[point]['share'][block] for block in Q1):13.2f}{'':13}" for point in points))
    lines.append("F - 1, sum of blocks".ljust(width) + "".join(
        f"{budgets[point]['f_minus_1']:13.4f}{budgets[point]['nf_db']:13.3f}" for point in points))
    lines.append("nf bench, rfmeas nf".ljust(width) + "".join(
        f"{10 ** (bench[point] / 10) - 1:13.4f}{bench[point]:13.3f}" for point in points))
    lines.append("sum less nf bench, dB".ljust(width) + "".join(
        f"{'':13}{budgets[point]['nf_db'] - bench[point]:13.5f}" for point in points))
    return lines


def record(path, netlist, points, budgets, bench):
    kind = "extracted core" if netlist.resolve() == NETLIST else "core netlist as given"
    worst = points[1]
    rows = [[block] + [value for point in points for value in
                       (100 * budgets[point]["share"][block], budgets[point]["nf_added_db"][block])]
            for block in BLOCKS[1:]]
    rows.append(["sum of blocks"] + [value for point in points for value in (100.0, budgets[point]["nf_db"])])
    rows.append(["nf bench"] + [value for point in points for value in
                                (100 * (10 ** (bench[point] / 10) - 1) / budgets[point]["f_minus_1"], bench[point])])
    path.parent.mkdir(parents=True, exist_ok=True)
    write_csv(path,
              [f"generated by {SOURCE} on {shown(netlist)}, {kind}, from .noise at 8.7 GHz in the nf bench",
               "share_pct: the block's output noise over the 290 K source's, as a share of F - 1;"
               " nf_added_db: 10 log10(1 + that ratio), the block alone",
               "sum of blocks: 100 % and the NF of all blocks; nf bench: its F - 1 against the sum, and nf_db"
               " of python3 -m rfmeas nf on the unchanged nf bench at the same point",
               f"typ = {point_text(*points[0])}",
               f"worst = {point_text(*worst)}",
               f"f_minus_1_typ = {budgets[points[0]]['f_minus_1']:.6f}",
               f"f_minus_1_worst = {budgets[worst]['f_minus_1']:.6f}"],
              COLUMNS, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweeps.noise_budget",
                                     description="noise budget by block at typ and at the worst of the 12 points")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=ROOT / "doc/record/noise_budget.csv")
    parser.add_argument("--build", type=Path, default=ROOT / "build/noise")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        print(f"sweeps.noise_budget: {args.netlist}: no such netlist", file=sys.stderr)
        return 1

    try:
        devices = core_devices(args.netlist)
        for device in devices:
            rule_of(device, RULES)
        with ThreadPoolExecutor(args.jobs) as pool:
            search = [TYPICAL] + POINTS
            bench = dict(zip(search, pool.map(lambda point: nf_point(point, args.netlist, args.build), search)))
            for point in POINTS:
                print(f"nf bench at {point_text(*point)}: nf_db = {bench[point]:.4f}", flush=True)
            worst = max(POINTS, key=bench.get)
            print(f"worst NF of the 12 points: {point_text(*worst)}, nf_db = {bench[worst]:.4f}")
            points = [TYPICAL, worst]
            results = dict(zip(points, pool.map(lambda point: budget_point(point, args.netlist, args.build,
                                                                            devices), points)))
    except (ModelError, RunError, MeasurementError) as error:
        print(f"sweeps.noise_budget: {error}", file=sys.stderr)
        return 1

    budgets = {point: result[0] for point, result in results.items()}
    write_mapping(args.build / "blocks.txt", devices, results[TYPICAL][1])
    print("\n".join(report(points, budgets, bench)))
    print(f"block of every device: {shown(args.build / 'blocks.txt')}")
    missed = [point for point in points if abs(budgets[point]["nf_db"] - bench[point]) > NF_TOLERANCE_DB]
    for point in missed:
        print(f"sweeps.noise_budget: at {point_text(*point)} the blocks sum to {budgets[point]['nf_db']:.4f} dB"
              f" and the nf bench gives {bench[point]:.4f} dB, more than {NF_TOLERANCE_DB:g} dB apart", file=sys.stderr)
    if missed:
        return 1
    record(args.out, args.netlist, points, budgets, bench)
    print(shown(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
