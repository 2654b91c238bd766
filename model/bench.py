import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from model import cascade, extract, stage
from model.extract import ModelError


def evaluate(header, netlist, folder, temp_c, nf_sweep=None, overrides=None):
    """Block simulations and the whole amplifier on the transistors, then the model beside them.
    overrides replace the benches' own parameters (iref) in every deck that reads them."""
    folder = Path(folder)
    core = extract.read_core(netlist)
    top, supply = extract.read_top(), extract.read_supply()
    voltages = extract.operating_point(header, netlist, folder, overrides)
    blocks = extract.blocks(header, core, voltages, folder)
    transfers = {base: extract.transfer(header, core, voltages, base, folder / base) for base in ("b1", "b2")}
    transistors = extract.transistors(header, netlist, folder, nf_sweep, overrides)
    iip3_transistor = extract.two_tones(header, netlist, folder, overrides)
    values = cascade.corner_values(core, top, supply, blocks, transfers, voltages, temp_c)

    start = time.perf_counter()
    s_model = cascade.s_parameters(values, transistors["f"])
    nf_model, stages, dropped = cascade.noise_figure(values, cascade.FREQUENCY)
    iip3 = cascade.iip3_dbm(values)
    model_seconds = time.perf_counter() - start

    at = np.argmin(abs(transistors["f"] - cascade.FREQUENCY))
    if abs(transistors["f"][at] - cascade.FREQUENCY) > 1e3:
        raise ModelError(f"the sp bench has no point at {cascade.FREQUENCY:g} Hz")
    nf_at = np.argmin(abs(transistors["nf_f"] - cascade.FREQUENCY))
    s21_model = 20 * np.log10(abs(s_model[at, 1, 0]))
    s21_transistor = 20 * np.log10(abs(transistors["s"][at, 1, 0]))
    return {
        "values": values, "transistors": transistors, "s_model": s_model, "stages": stages, "dropped": dropped,
        "figures": {
            "s21_model_db": s21_model,
            "s21_transistor_db": s21_transistor,
            "s21_error_db": abs(s21_model - s21_transistor),
            "nf_model_db": nf_model,
            "nf_transistor_db": transistors["nf_db"][nf_at],
            "iip3_dbm": iip3,
            "iip3_transistor_dbm": iip3_transistor,
            "model_seconds": model_seconds,
            "ac_seconds": transistors["seconds"],
            "time_ratio": model_seconds / transistors["seconds"],
        },
    }


def stage_table(values):
    """Hybrid-pi and noise values of the two stage arrays, in the units of the datasheet."""
    table = {}
    for array in values["arrays"]:
        if array["base"] in ("b1", "b2"):
            p, k = array["params"], array["base"][1]
            f_min, r_n, _ = stage.noise_parameters(p, 2 * np.pi * cascade.FREQUENCY, values["temp"],
                                                    array["i_b"], array["i_c"])
            table.update({f"nf_min{k}_db": 10 * np.log10(f_min), f"r_n{k}_ohm": r_n})
            table.update({f"g_m{k}_ms": p["g_m"] * 1e3, f"r_pi{k}_ohm": p["r_pi_low"], f"c_pi{k}_ff": p["c_pi"] * 1e15,
                          f"c_mu{k}_ff": p["c_mu"] * 1e15, f"c_cs{k}_ff": p["c_cs"] * 1e15, f"r_b{k}_ohm": p["r_b"],
                          f"r_o{k}_ohm": p["r_o"], f"ic{k}_ma": array["i_c"] * 1e3})
    return table


def save(result, table, path):
    values = result["values"]
    record = {"figures": result["figures"], "stages": table,
              "passives": [{k: v for k, v in part.items()} for part in values["passives"]],
              "third": values["third"]}
    Path(path).write_text(json.dumps(record, indent=1, default=float) + "\n")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set: run the model through signoff, or give --header, --netlist and --dir")
    return value


def header_temperature(header, given=None):
    """The header's .temp in degrees C, checked against a (source, value) also given."""
    temps = []
    for count, line in extract.spice_lines(header):
        fields = line.replace("=", " ").split()
        if fields[0].lower() == ".temp":
            if len(fields) != 2:
                raise ModelError(f"{header}:{count}: cannot read '{line}'")
            temps.append(extract.number(fields[1], f"{header}:{count}"))
    if not temps:
        raise ModelError(f"{header}: no .temp line, so the simulation temperature is unknown")
    if len(set(temps)) > 1:
        raise ModelError(f"{header}: .temp lines disagree ({', '.join(f'{temp:g}' for temp in temps)})")
    if given and abs(given[1] - temps[0]) > 1e-6:
        raise ModelError(f"{header}: .temp is {temps[0]:g} C but {given[0]} gives {given[1]:g} C")
    return temps[0]


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    parser.add_argument("--temp", type=float)
    args = parser.parse_args(argv)
    try:
        header = args.header or environment("SIGNOFF_HEADER")
        netlist = args.netlist or environment("SIGNOFF_NETLIST")
        folder = Path(args.dir or environment("SIGNOFF_DIR"))
        given = None
        if args.temp is not None:
            given = ("--temp", args.temp)
        elif os.environ.get("SIGNOFF_TEMP"):
            given = ("SIGNOFF_TEMP", extract.number(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP"))
        temp = header_temperature(header, given)
        result = evaluate(header, netlist, folder, temp)
        table = stage_table(result["values"])
        save(result, table, folder / "model.json")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in {**result["figures"], **table}.items():
        print(f"{name} = {value:.6g}")
    return 0
