import math
import os
import re
from pathlib import Path

import numpy as np

from rfmeas.budget import NF_TOLERANCE_DB

from . import plots
from .inputs import CORNERS, ENABLE_DIAGRAM, ENDS, SUPPLIES, TYPICAL, read_inputs
from .pfsf import BARE_STAGE_EDGE, F_PAR, F_SER, pfsf_values

SIGNOFF = "signoff run signoff/lna.toml, extracted core"
SIGNOFF_CORE = "signoff run signoff/lna_core.toml, extracted core"
SIGNOFF_REF = "signoff run signoff/lna.toml, extracted core and extracted lna_ref"
SIGNOFF_REF_CELL = "signoff run signoff/lna_ref.toml, extracted lna_ref"
SIGNOFF_MODEL = "signoff run signoff/lna.toml, model"
RECORD = "make record, extracted core"
TONE_SPACING_MHZ = 200
EM_POINT = ("fast", 125, 1.32)
ELECTROMIGRATION = "make em, extracted core and drawn layout"
MODEL = "make record, model"
BIAS_CURVE = "make bias-curve, extracted core (IIP3 from the model)"
NOISE = "make noise, extracted core"
POWER_LIMIT_MW = 13
CITATION = ('Gerlich, "Fully Monolithically Integrated X-Band Amplifiers with Frequency Selective Feedback", '
            "doctoral thesis, 2016, section 3.3")
COIL_Q = 12
COIL_END_FF_PER_NH = 5
BOND_WIRE = (1e-9, 0.5)


def close_tones(close):
    """The record's last window at close spacing, and its condition."""
    last = int(np.argmax(close["from_ns"]))
    spacing = close["spacing_mhz"][last]
    text = f"tones {spacing:g} MHz apart at 8.7 GHz, reltol 1e-4"
    return float(close["iip3_transistor_dbm"][last]), text


def point_text(corner, temp, vdd):
    return f"{corner}, {temp:g} C, {vdd:g} V"


def where_text(where):
    match = re.fullmatch(r"(\w+)(?: temp=(\S+))?(?: vdd=(\S+))?", where)
    if not match or not (match.group(2) or match.group(3)):
        return where
    corner, temp, vdd = match.groups()
    return ", ".join([corner] + ([f"{temp} C"] if temp else []) + ([f"{vdd} V"] if vdd else []))


def value_text(value, digits=2):
    if value is None:
        return "not measured"
    if isinstance(value, str):
        return value
    return f"{value:.{digits}f}"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def span_text(values, digits, unit):
    low, high = min(values), max(values)
    if f"{low:.{digits}f}" == f"{high:.{digits}f}":
        return f"{low:.{digits}f} {unit}"
    return f"{low:.{digits}f} to {high:.{digits}f} {unit}"


def points_text(count):
    return "every point" if count == len(ENDS) else f"{count} of the {len(ENDS)} points"


def least(values):
    return None if values is None else min(values.values())


def greatest(values):
    return None if values is None else max(values.values())


def at_frequency(table, column, freq):
    return float(np.interp(freq, table["f_ghz"], table[column]))


def band_worst(table, column, lo=8.4, hi=9.0):
    f = table["f_ghz"]
    grid = np.concatenate([[lo], f[(f > lo) & (f < hi)], [hi]])
    return float(np.max(np.interp(grid, f, table[column])))


def ptat(current, temp):
    return current * (temp + 273.15) / 300.15


# sections

def description(data):
    rows = data["rows"]
    powerup = data["powerup"]
    breakdowns = [figures[f"bv{stage}_v"] for figures in data["p1db"].values() for stage in (1, 2)]
    return [
        "dockradar-lna is a two-stage low-noise amplifier for 8.7 GHz in IHP SG13G2, made for the receive "
        "channel of an X-band radar sensor. It runs from one 1.2 V rail (1.08 to 1.32 V) from -40 to 125 C and "
        f"draws {powerup[TYPICAL]['power_mw']:.2f} mW at typical and "
        f"{span_text([powerup[end]['power_mw'] for end in ENDS], 2, 'mW')} over process, supply and "
        f"temperature. Over the same range it gives at least {value_text(least(rows['s21']))} dB of gain and at most "
        f"{value_text(greatest(rows['nf']))} dB of noise figure at 8.7 GHz between 50 ohm ports. Both stages are "
        "single common-emitter npn13G2 arrays without a cascode, because a cascode leaves no headroom under the "
        f"stages' breakdown at this supply ({span_text(breakdowns, 2, 'V')} with the base networks as drawn). The input stage is stabilised and neutralised by passive "
        "frequency-selective feedback (PFSF), a series C_FB, R_FB, L_FB branch from base to collector whose "
        "parallel resonance with C_mu lies at 8.7 GHz. Each stage has its own bias mirror fed by a 100 uA PTAT "
        "reference, and its collector is fed from vdd through a resistor (R_C1, R_C2) to the decoupled supply end "
        "of its coil, which lowers V_CE most where the bias current is highest and the breakdown lowest. The four "
        "coils are placed outside the drawn core.",
    ]


def block_diagram(data, out):
    image = Path(os.path.relpath(data["core_png"], out)).as_posix()
    return [
        "```",
        data["diagram"],
        "```",
        "",
        f"![drawn core]({image})",
        "",
        "The drawn core (lna_core) contains both HBT stages, the PFSF and shunt parts, the bias mirrors, the "
        "collector feed resistors with their decoupling, and the damped supply decoupling. Its picture is made from the drawn layout by `make core-png`.",
    ]


def reference_pins(powerup):
    """Each reference pin's voltage range over the 12 points, and the least headroom that a source
    feeding it from vdd gets, with its pin and point."""
    ranges = {}
    headroom = {}
    for pin in ("iref1", "iref2"):
        volts = [powerup[end][f"v_{pin}_v"] for end in ENDS]
        ranges[pin] = (min(volts), max(volts))
        for end in ENDS:
            headroom[pin, end] = powerup[end]["vdd_chip_v"] - powerup[end][f"v_{pin}_v"]
    pin, end = min(headroom, key=headroom.get)
    return ranges, (headroom[pin, end], pin, end, powerup[end]["vdd_chip_v"])


def pins(data):
    ranges, (compliance, pin, end, vdd_chip) = reference_pins(data["powerup"])

    def reference(stage, name):
        low, high = ranges[name]
        return (f"Reference current of the stage-{stage} mirror, 100 uA PTAT, fed from a source tied to vdd. "
                f"The pin sits at {low:.2f} to {high:.2f} V.")

    lna = [
        ("rfin", "input", "RF input, 50 ohm, through L_B to inb. It carries no DC, because C_in blocks it."),
        ("rfout", "output", "RF output, 50 ohm, behind the series C_M of the output L-match."),
        ("en", "input", "Enable, 1.2 V CMOS level, high for on. Low grounds both mirrors' reference nodes."),
        ("vdd", "supply", "1.2 V rail (1.08 to 1.32 V)."),
        ("gnd", "ground", "Ground of every emitter and the substrate. Must be the same node as the RF "
                          "ports' ground."),
        ("iref1", "input", reference(1, "iref1")),
        ("iref2", "input", reference(2, "iref2")),
    ]
    core = [
        ("inb", "L_B from rfin. C_in leads on to the stage-1 base (b1)."),
        ("fb", "L_FB to c1. The PFSF branch reaches it from b1 through C_FB and R_FB."),
        ("c1", "Stage-1 collector. L_C1 to vc1 and L_FB to fb."),
        ("c2", "Stage-2 collector. L_C2 to vc2."),
        ("out", "Output side of C_M, tied to rfout."),
        ("vc1", "Supply end of L_C1, fed from vdd through R_C1 and decoupled to gnd inside the core."),
        ("vc2", "Supply end of L_C2, fed from vdd through R_C2 and decoupled to gnd inside the core."),
    ]
    lines = ["### Pins of the LNA", ""]
    lines += markdown_table(["pin", "type", "description"], lna)
    lines += ["", f"A reference source must deliver its current with {compliance:.3f} V across it, the least of vdd on "
              f"chip less the pin voltage over the 12 points ({pin} at {point_text(*end)}, where vdd on chip is "
              f"{vdd_chip:.3f} V). The pin voltages are the means from 0.9 to 1 us after power-up with no input. "
              f"Source: {SIGNOFF}, powerup testbench at each point."]
    lines += ["", "### Coil ports of the core", "",
              "The core (lna_core) has vdd, gnd, iref1 and iref2 as above, and the following ports for the coils "
              "that are placed outside it.", ""]
    lines += markdown_table(["port", "connection"], core)
    return lines


def operating_conditions():
    rows = [
        ("supply voltage (vdd)", "1.08", "1.2", "1.32", "V", ""),
        ("temperature", "-40", "27", "125", "C", ""),
        ("reference current (iref1, iref2)", f"{ptat(100, -40):.1f}", "100", f"{ptat(100, 125):.1f}", "uA",
         "PTAT, 100 uA at 27 C, each"),
        ("source and load impedance", "", "50", "", "ohm", "rfin and rfout"),
        ("frequency", "8.4", "8.7", "9.0", "GHz", "band of the S11 figure"),
    ]
    lines = markdown_table(["parameter", "min", "typ", "max", "unit", "condition"], rows)
    lines += ["", "The corners are typ (tt, 1.2 V, 27 C), slow (ss with wcs resistors, capacitors and HBT, 1.08 V, "
              "-40 C) and fast (ff with bcs resistors, capacitors and HBT, 1.32 V, 125 C). These are the nominal "
              "points of the record. The sign-off runs each corner at both supply ends and both temperature ends, "
              "which gives its 12 points."]
    return lines


def characteristics(data):
    rows = data["rows"]
    records = data["records"]
    sweep = records["sweep"]
    compression = records["compression"]
    p1db = data["p1db"]
    powerup = data["powerup"]
    core = data["core_rows"]["function_core"]
    from_record = f"{SIGNOFF} (typ: {RECORD})"
    from_powerup = f"{SIGNOFF}, powerup testbench"

    op1db = [figures["op1db_dbm"] for figures in p1db.values()]
    s22 = {corner: band_worst(sweep[corner], "s22_db") for corner in CORNERS}
    iip3 = [point["iip3_dbm"] for point in records["iip3"].values()]
    close_iip3, close_text = close_tones(records["iip3_close"])

    def mean(values):
        return None if values is None else float(np.mean(list(values.values())))

    def over_ends(name):
        figures = [powerup[end][name] for end in ENDS]
        return min(figures), powerup[TYPICAL][name], max(figures)

    def single(values, where):
        return None if values is None else values[where]

    table = [
        ("S21", least(rows["s21"]), at_frequency(sweep["typ"], "s21_db", 8.7), greatest(rows["s21"]), 2, "dB",
         "8.7 GHz", from_record),
        ("NF", least(rows["nf"]), single(rows["nf_typ"], "typ"), greatest(rows["nf"]), 2, "dB",
         "8.7 GHz, from .noise", SIGNOFF),
        ("S11", least(rows["s11"]), band_worst(sweep["typ"], "s11_db"), greatest(rows["s11"]), 2, "dB",
         "worst from 8.4 to 9.0 GHz", from_record),
        ("S22", min(s22.values()), s22["typ"], max(s22.values()), 2, "dB",
         "worst from 8.4 to 9.0 GHz, three nominal corners", RECORD),
        ("Rollett mu", least(rows["mu"]), float(np.min(sweep["typ"]["mu"])), greatest(rows["mu"]), 4, "",
         "least from 0.1 to 40 GHz", from_record),
        ("S21 change, -40 to 125 C", least(rows["s21_drift"]), single(rows["s21_drift"], "typ vdd=1.2"),
         greatest(rows["s21_drift"]), 2, "dB", "8.7 GHz, 1.2 V, at each corner", SIGNOFF),
        ("input P1dB", least(rows["ip1db"]), compression["ip1db_dbm"], greatest(rows["ip1db"]), 2, "dBm",
         "8.7 GHz, steps held until the bias settles", from_record),
        ("output P1dB", min(op1db), float(np.interp(compression["ip1db_dbm"], compression["pin_dbm"],
                                                    compression["pout_dbm"])),
         max(op1db), 2, "dBm", "8.7 GHz, at the input P1dB", from_record),
        ("IIP3", min(iip3), single(rows["iip3"], "typ"), max(iip3), 2, "dBm",
         f"tones at 8.6 and 8.8 GHz, {TONE_SPACING_MHZ} MHz apart", f"{MODEL} (typ: {SIGNOFF_MODEL})"),
        ("IIP3, close tones", "-", close_iip3, "-", 2, "dBm", f"{close_text}, typ only, transistors", RECORD),
        ("tone gain", least(rows["function"]), single(rows["function_typ"], "typ"), greatest(rows["function"]),
         2, "dB", "8.7 GHz tone at -40 dBm, transient", SIGNOFF),
        ("tone gain, core's own sign-off", least(core), single(core, "typ"), greatest(core), 2, "dB",
         "as above, three nominal corners", SIGNOFF_CORE),
        ("supply power", *over_ends("power_mw"), 2, "mW",
         "both references included, 0.9 to 1 us after power-up, no input", from_powerup),
        ("stage-1 collector current I_C1", *over_ends("ic1_ma"), 2, "mA",
         "DC current of L_C1, 0.9 to 1 us after power-up, no input", from_powerup),
        ("stage-2 collector current I_C2", *over_ends("ic2_ma"), 2, "mA",
         "DC current of L_C2, 0.9 to 1 us after power-up, no input", from_powerup),
        ("ringing after power-up", least(rows["stability"]), "-", greatest(rows["stability"]), None, "mV",
         "largest peak-to-peak of rfout, on-chip vdd and c1, 0.8 to 1 us after a 1 ns supply ramp, no input",
         SIGNOFF),
        ("S21, mismatch", least(rows["s21_mismatch"]), mean(rows["s21_mismatch"]), greatest(rows["s21_mismatch"]),
         2, "dB", "8.7 GHz, 20 samples at typ, typ is their mean", SIGNOFF),
        ("supply power, mismatch", least(rows["power_mismatch"]), mean(rows["power_mismatch"]),
         greatest(rows["power_mismatch"]), 2, "mW", "20 samples at typ, typ is their mean", SIGNOFF),
        ("model S21 error", least(rows["model_s21"]), single(rows["model_s21"], "typ"), greatest(rows["model_s21"]),
         2, "dB", "8.7 GHz, model against the extracted core, three nominal corners", SIGNOFF_MODEL),
    ]

    def cell(value, digits):
        if digits is None and isinstance(value, float):
            return f"{value:.2g}"
        return value_text(value, digits)

    lines = [
        "Min and max are the least and greatest values over the 12 points of the sign-off unless the condition "
        "names other points. The sign-off judges only the supply and temperature ends, so the typ values of S21, "
        "S11, mu, input P1dB and output P1dB are read from the record at typ, 1.2 V and 27 C. For S21 that is the "
        "sweep's 8.7 GHz value, interpolated between its points. The powerup testbench also runs at typ, 1.2 V "
        "and 27 C, and gives the typ values of supply power and both collector currents. A dash marks a figure "
        "that is not defined for the row. The mismatch rows vary the bias mirrors over 20 fixed-seed samples.",
        "",
    ]
    lines += markdown_table(["parameter", "min", "typ", "max", "unit", "condition", "source"],
                            [(name, cell(low, digits), cell(typ, digits), cell(high, digits), unit, condition, source)
                             for name, low, typ, high, digits, unit, condition, source in table])

    lines += ["", "Supply power and collector currents at each point of the powerup testbench follow. The supply "
              "ramps up in 1 ns with no input, and every figure is the mean from 0.9 to 1 us. I_C1 and I_C2 are "
              "the DC currents of the collector coils L_C1 and L_C2.", ""]
    lines += markdown_table(["point", "supply power (mW)", "I_C1 (mA)", "I_C2 (mA)"],
                            [(point_text(*point), f"{powerup[point]['power_mw']:.2f}",
                              f"{powerup[point]['ic1_ma']:.2f}", f"{powerup[point]['ic2_ma']:.2f}")
                             for point in [TYPICAL] + ENDS])
    lines += ["", f"Source: {SIGNOFF} (powerup testbench at each point)."]
    return lines


def status_tables(data):
    lines = ["Every row of the specification as the sign-off judged it. A stretch row gates nothing.", ""]
    for title, rows in (("signoff run signoff/lna.toml", data["status"]),
                        ("signoff run signoff/lna_core.toml", data["core_status"]),
                        ("signoff run signoff/lna_ref.toml", data["ref_status"])):
        lines += [f"{title}:", ""]
        lines += markdown_table(["row", "limit", "worst", "unit", "where", "status"],
                                [(row["Row"], row["Limit"], row["Worst"] or "-", row["Unit"] or "-",
                                  where_text(row["Where"]) or "-", row["Status"]) for row in rows])
        lines.append("")
    if "iip3" in data["limits"]:
        lines.append(f"The iip3 row takes the model's IIP3 with two tones {TONE_SPACING_MHZ} MHz apart.")
        return lines
    return lines[:-1]


# a crossing at the same power as a bound sets the rating, because it is exact
def rating_point(p1db):
    return min(ENDS, key=lambda end: (p1db[end]["pin_bv_dbm"], p1db[end]["pin_bv_bound"]))


def maximum_ratings(data):
    p1db = data["p1db"]
    lowest = rating_point(p1db)
    rating = p1db[lowest]["pin_bv_dbm"]
    bounds = [end for end in ENDS if p1db[end]["pin_bv_bound"] == 1]
    breakdown = min(((p1db[end][f"bv{stage}_v"], stage, end) for end in ENDS for stage in (1, 2)))
    above = [end for end in ENDS
             if p1db[end]["vce1_peak_v"] > p1db[end]["bv1_v"] or p1db[end]["vce2_peak_v"] > p1db[end]["bv2_v"]]
    narrowest = min(ENDS, key=lambda end: p1db[end]["soa_margin_db"])
    margin = p1db[narrowest]["soa_margin_db"]
    short = [end for end in ENDS if p1db[end]["soa_margin_db"] <= 0]

    if lowest in bounds:
        where = "any point" if len(bounds) == len(ENDS) else point_text(*lowest)
        condition = (f"last step of the sweep, which reaches no breakdown at {where}, so the power at breakdown "
                     "is at least this at all 12 points")
    else:
        condition = f"a stage's peak V_CE reaches its breakdown at this power at {point_text(*lowest)}"
    corner, temp, _ = breakdown[2]
    ratings = [
        ("supply voltage (vdd)", f"{max(SUPPLIES):g}", "V",
         f"highest supply of the sign-off. Stage breakdown with the base networks as drawn is "
         f"{breakdown[0]:.3f} V at its lowest (Q{breakdown[1]}, {corner}, {temp:g} C).", SIGNOFF),
        ("input power at rfin", f"{rating:.2f}", "dBm", condition, SIGNOFF),
        onset_rating(data),
    ]
    lines = markdown_table(["parameter", "max", "unit", "condition", "source"], ratings)
    lines += [
        "",
        "The input power rating is the least pin_bv_dbm of the p1db testbench over the 12 points. At each point, "
        "pin_bv_dbm is the input power at which either stage's peak V_CE first reaches its breakdown in the "
        "stepped-power transient, interpolated in dB between the steps around the crossing. Where no step "
        "reaches breakdown it is the power of the last step, which is only a lower bound (pin_bv_bound = 1). "
        "A stage's breakdown is taken where its DC base current reverses in a collector sweep with its base "
        "network as drawn (bv1 for Q1, bv2 for Q2). That sweep reached "
        f"{span_text([p1db[end]['bv_sweep_v'] for end in ENDS], 3, 'V')} of V_CE (bv_sweep_v). The SOA "
        "margin (soa_margin_db) is pin_bv_dbm less the input P1dB of the same point. Peak V_CE in the table is "
        "taken at the compression step.",
        "",
    ]
    if len(bounds) == len(ENDS):
        lines += ["No step reaches breakdown at any of the 12 points, so pin_bv_dbm and the SOA margin are lower "
                  "bounds throughout, marked \"at least\" in the table below.", ""]
    elif bounds:
        lines += [f"No step reaches breakdown at {len(bounds)} of the 12 points, where pin_bv_dbm and the SOA "
                  "margin are lower bounds and marked \"at least\" in the table below.", ""]
    if margin > 0:
        lines += [f"Breakdown lies above the input P1dB at every point, by at least {margin:.2f} dB (at "
                  f"{point_text(*narrowest)}).", ""]
    else:
        lines += [f"The SOA margin is zero or negative at {points_text(len(short))}, down to {margin:.2f} dB at "
                  f"{point_text(*narrowest)}. The amplifier must not be driven into compression there.", ""]
    if above:
        counts = [(stage, sum(p1db[end][f"vce{stage}_peak_v"] > p1db[end][f"bv{stage}_v"] for end in ENDS))
                  for stage in (1, 2)]
        stages = " and ".join(f"Q{stage} at {count}" for stage, count in counts if count)
        lines += [f"Note that at {len(above)} of the 12 points, marked in the table below, the compression step "
                  f"drives a stage above its breakdown ({stages}). The gain of each compression step was compared "
                  "with a 1 us hold at the same power at all 12 points (make settled, "
                  "doc/settled-compression.txt).", ""]

    def bounded(end, name):
        text = f"{p1db[end][name]:.2f}"
        return f"at least {text}" if end in bounds else text

    table = []
    for end in ENDS:
        figures = p1db[end]
        table.append((point_text(*end), f"{figures['ip1db_dbm']:.2f}", bounded(end, "pin_bv_dbm"),
                      bounded(end, "soa_margin_db"), f"{figures['vce1_peak_v']:.3f}", f"{figures['bv1_v']:.3f}",
                      f"{figures['vce2_peak_v']:.3f}", f"{figures['bv2_v']:.3f}",
                      "no" if end in above else "yes"))
    lines += markdown_table(["point", "input P1dB (dBm)", "pin_bv (dBm)", "SOA margin (dB)", "Q1 peak V_CE (V)",
                             "bv1 (V)", "Q2 peak V_CE (V)", "bv2 (V)", "below breakdown at P1dB"], table)
    lines += ["", f"Source: {SIGNOFF} (p1db testbench at each point).", ""]
    return lines + abrupt_onset(data)


def onset_power(onset):
    return onset[ENDS[0]]["pin_dbm"]


def dbm_text(value):
    return f"{round(value, 2):g} dBm"


def onset_short(onset, limit):
    return [end for end in ENDS if onset[end]["onset_margin_v"] < limit]


def onset_rating(data):
    onset = data["onset"]
    short = onset_short(onset, data["onset_limit"])
    narrowest = min(ENDS, key=lambda end: onset[end]["onset_margin_v"])
    text = "tone switched on within one period and held"
    if short:
        return ("input power at rfin, abrupt onset", "not rated", "dBm",
                f"{text}. At {dbm_text(onset_power(onset))} a stage's peak V_CE reaches its breakdown at "
                f"{points_text(len(short))}.", SIGNOFF)
    return ("input power at rfin, abrupt onset", f"{onset_power(onset):.2f}", "dBm",
            f"{text}. Each stage's peak V_CE stays at least {onset[narrowest]['onset_margin_v']:.3f} V under its "
            f"breakdown (at {point_text(*narrowest)}).", SIGNOFF)


def abrupt_onset(data):
    onset = data["onset"]
    overshoot, comments = data["overshoot"]
    source = comments[0].removeprefix("generated by ")
    power = onset_power(onset)
    peaks = [onset[end]["vce1_peak_ns"] for end in ENDS]
    lines = ["### Abrupt onset", "",
             "The input power rating above holds for a tone whose power rises in steps that the stage-1 bias "
             "follows, as the p1db testbench drives it. A tone switched on abruptly, as the transmitter's leakage "
             "is at the start of each frame, swings the collectors before the bias settles, and its first crests "
             "come higher still. The onset testbench sweeps bv1 and bv2 as the p1db testbench does, then switches on "
             f"a {dbm_text(power)} tone within one period and holds it for four time constants of the stage-1 bias. "
             "Its figure onset_margin_v is the least over the run of each stage's breakdown less its peak V_CE, and "
             f"the row onset in signoff/lna.toml holds it at {data['onset_limit']:g} V or more at every point. Q1 "
             f"peaks {span_text(peaks, 2, 'ns')} after the tone is switched on.", ""]
    lines += markdown_table(["point", "Q1 peak V_CE (V)", "bv1 (V)", "Q2 peak V_CE (V)", "bv2 (V)",
                             "onset_margin_v (V)"],
                            [(point_text(*end), f"{onset[end]['vce1_peak_v']:.3f}", f"{onset[end]['bv1_v']:.3f}",
                              f"{onset[end]['vce2_peak_v']:.3f}", f"{onset[end]['bv2_v']:.3f}",
                              f"{onset[end]['onset_margin_v']:.3f}") for end in ENDS])
    lines += ["", f"Source: {SIGNOFF} (onset testbench at each point).", "",
              "The onset testbench was also run once outside the sign-off, with its tone raised to the settled "
              "rating and above. The time over breakdown runs from the first to the last sample at or above it.", ""]
    lines += markdown_table(["point", "tone (dBm)", "Q1 peak V_CE (V)", "bv1 (V)", "Q1 over bv1 (ns)",
                             "Q2 peak V_CE (V)", "bv2 (V)", "Q2 over bv2 (ns)"],
                            [(point_text(*end), f"{row['pin_dbm']:.2f}", f"{row['vce1_peak_v']:.3f}",
                              f"{row['bv1_v']:.3f}", f"{row['vce1_over_ns']:.1f}", f"{row['vce2_peak_v']:.3f}",
                              f"{row['bv2_v']:.3f}", f"{row['vce2_over_ns']:.1f}")
                             for end, row in ((end, overshoot[end]) for end in ENDS if end in overshoot)])
    lowest = rating_point(data["p1db"])
    rating = data["p1db"][lowest]["pin_bv_dbm"]
    if lowest not in overshoot:
        check = (f"The record has no line at {point_text(*lowest)}, where this sign-off run sets the settled "
                 "rating, so it must be made again.")
    elif abs(overshoot[lowest]["pin_dbm"] - rating) > 0.005:
        check = (f"The record's tone at {point_text(*lowest)} is {dbm_text(overshoot[lowest]['pin_dbm'])}, while this "
                 f"sign-off run rates the input at {dbm_text(rating)} there, so the record must be made again.")
    else:
        check = f"The tone at {point_text(*lowest)} is the settled rating of this sign-off run."
    over = [end for end in overshoot if overshoot[end]["onset_margin_v"] < 0]
    if over:
        check += (f" A stage goes over its breakdown in {len(over)} of the record's {len(overshoot)} lines, so the "
                  "settled rating does not hold for a tone switched on abruptly.")
    else:
        check += " No stage goes over its breakdown in the record."
    lines += ["", f"{check} Source: {source} (doc/onset-overshoot.csv)."]
    return lines


def current_density(data):
    table = data["records"]["electromigration"]
    corner, temp, vdd = EM_POINT
    rows = []
    for k, path in enumerate(table["path"]):
        size = table["size"][k]
        size_text = f"{size:.2f} um" if table["unit"][k] == "um" else f"{size:.0f}"
        rows.append((path, table["element"][k].replace("+", ", "), f"{table['current_ma'][k]:.2f}", size_text,
                     f"{table['rating_ma'][k]:.2f}", f"{table['ratio'][k]:.2f}"))
    worst = int(np.argmax(table["ratio"]))
    over = [path for path, ratio in zip(table["path"], table["ratio"]) if ratio > 1]
    powerup = data["powerup"]
    highest = all(max(ENDS, key=lambda end: powerup[end][name]) == EM_POINT for name in ("ic1_ma", "ic2_ma"))
    where = ", where both stage currents are highest" if highest else ""
    lines = [f"Every high-current path of the core is held to the current ratings of the SG13G2 Process "
             f"Specification (section 2.8 for rppd, section 2.15 for metal, contacts and vias) at the DC operating "
             f"point of {point_text(corner, temp, vdd)}{where}, with no input. A "
             "collector carries its coil's current and an emitter its collector's and at most its reference "
             "current. The vdd line carries both collector currents and the gnd bus the whole supply current, as "
             "if each were connected at one end. Stacked layers joined by vias share the current by their sheet "
             "resistance (section 2.13). The rating is the path current at which its most loaded layer, or the most "
             "loaded level of a via stack, reaches its rated density. The size is the width of the narrowest layer "
             "or of the rppd body, or the count of contacts or of vias in that level.", ""]
    lines += markdown_table(["path", "element", "current (mA)", "width or count", "rating (mA)", "ratio"], rows)
    lines += ["", "The ratings hold for 11 years at 105 C (SG13G2 Process Specification, section 4, measurement "
              "condition A.v). The document gives none at 125 C, so the table judges the 105 C rating, and a part "
              "that spends its life at 125 C has less margin than the ratio shows."]
    if over:
        lines += ["", f"{len(over)} paths are over their rating: {', '.join(over)}."]
    else:
        lines += ["", f"Every path is within its rating. The highest ratio is {table['ratio'][worst]:.2f} "
                  f"({table['path'][worst]})."]
    lines += ["", f"Source: {ELECTROMIGRATION} (doc/record/electromigration.csv)."]
    return lines


def worst_row(rows, name, pick):
    values = rows[name]
    if values is None:
        return None, None
    where = pick(values, key=values.get)
    return values[where], where


def reference_section(data, out):
    own = data["own_rows"]
    limits = data["own_limits"]
    rows = data["rows"]
    figures, sweeps = data["reference"]
    folder = out / "datasheet"
    folder.mkdir(parents=True, exist_ok=True)

    def worst(name, pick, digits):
        value, where = worst_row(own, name, pick)
        if value is None:
            return "not measured", "-"
        return f"{value:.{digits}f}", where_text(where)

    def limit_text(name):
        row = limits[name]
        bounds = [f"at least {row['min']:g}"] if "min" in row else []
        bounds += [f"at most {row['max']:g}"] if "max" in row else []
        return ", ".join(bounds)

    def met(name, pick):
        value, _ = worst_row(own, name, pick)
        row = limits[name]
        if value is None:
            return "not measured"
        return "met" if row.get("min", -math.inf) <= value <= row.get("max", math.inf) else "missed"

    lines = ["lna_ref is an optional on-chip PTAT reference, drawn as a second leaf cell, that feeds both bias "
             "mirrors so that the LNA runs from vdd, gnd and en alone. A loop amplifier (an NMOS pair with a PMOS "
             "mirror load, its tail a copy of the cell's own current) holds the drains of two npn13G2 groups of 2 "
             "and 16 devices at one voltage, so that their difference in V_BE at equal currents falls across an "
             "rppd resistor with a short rsil part in series. The rsil part cancels the drift of the HBT's "
             "ideality with temperature. sg13_lv_pmos mirrors copy ten times the core current to iref1 and iref2. "
             "A start-up path pulls the PMOS gate line down while the cell draws no current and lets go once a "
             "copy of the cell current passes a weak pull-up, and its injector returns through its own pin, "
             "gnd_start. lna_ref takes no en and runs whenever vdd is up, so a frame's turn-on never restarts it. "
             "The top level lna_selfbiased (spice/lna.spice) ties its outputs to the LNA's iref1 and iref2 and "
             "gnd_start to gnd.", ""]
    lines += markdown_table(["pin", "type", "description"], [
        ("vdd, gnd", "supply", "the LNA's rail and ground"),
        ("iref1, iref2", "output", "PTAT current into the mirrors' reference nodes, 100 uA at 27 C each"),
        ("gnd_start", "ground", "return of the start-up injector alone, tied to gnd"),
    ])
    image = Path(os.path.relpath(data["ref_png"], out)).as_posix()
    lines += ["", f"![drawn reference]({image})", "",
              f"The drawn lna_ref, {data['ref_area']:,.0f} um2. The two npn13G2 groups are interdigitated around a "
              "common centroid and the output mirrors are interleaved unit by unit. "
              f"Source: `make ref-png`, drawn layout; area from {SIGNOFF_REF_CELL}."]

    typ = figures["typ"]
    table = [
        ("iref1 at 27 C", f"{figures['slow']['iref1_ua']:.1f}", f"{typ['iref1_ua']:.1f}",
         f"{figures['fast']['iref1_ua']:.1f}", "uA", "slow, typ and fast, each at its own supply", SIGNOFF_REF),
        ("iref2 at 27 C", f"{figures['slow']['iref2_ua']:.1f}", f"{typ['iref2_ua']:.1f}",
         f"{figures['fast']['iref2_ua']:.1f}", "uA", "as above", SIGNOFF_REF),
        ("departure from PTAT, -40 to 125 C", "-", f"{typ['ptat_error_pct']:.2f}",
         f"{max(f['ptat_error_pct'] for f in figures.values()):.2f}", "%", "largest of either output, three corners",
         SIGNOFF_REF),
        ("current drawn from vdd, outputs included", f"{min(f['ref_supply_ua'] for f in figures.values()):.0f}",
         f"{typ['ref_supply_ua']:.0f}", f"{max(f['ref_supply_ua'] for f in figures.values()):.0f}", "uA",
         "27 C, three corners; flows on with en low", SIGNOFF_REF),
        ("area", "-", f"{data['ref_area']:,.0f}", "-", "um2", "drawn cell", SIGNOFF_REF_CELL),
    ]
    lines += ["", "### Characteristics of lna_ref", ""]
    lines += markdown_table(["parameter", "min", "typ", "max", "unit", "condition", "source"], table)

    own_rows = [("ref_current_1", min, 1), ("ref_current_1", max, 1), ("ref_current_2", min, 1),
                ("ref_current_2", max, 1), ("ref_mismatch_1", min, 1), ("ref_mismatch_2", min, 1),
                ("ref_mismatch_1", max, 1), ("ref_mismatch_2", max, 1), ("ptat_error", max, 2),
                ("supply_change", max, 2), ("ref_start", max, 3), ("startup", max, 3)]
    table = []
    for name, pick, digits in own_rows:
        value, where = worst(name, pick, digits)
        table.append((name, limits[name]["about"], limit_text(name), value, limits[name].get("unit", ""), where,
                      met(name, pick)))
    lines += ["", "The rows of the project's own on lna_ref, each judged on the extracted reference into the extracted "
              "core's mirrors. The reference currents are taken at 27 C at each corner's supply, from a temperature "
              "sweep in the testbench, and the mismatch rows over 20 fixed-seed samples at typ. t_start is judged "
              "against 100 uA x (T + 273.15)/300.15 x 260 ohm/rsh, where rsh is rppd's sheet resistance at the "
              "corner and the run's temperature, measured in the testbench on two replica resistors.", ""]
    lines += markdown_table(["row", "figure", "limit", "worst", "unit", "where", "status"], table)
    lines += ["", f"Source: {SIGNOFF_REF} (ref, ref_supply and ref_start testbenches)."]

    path = plots.reference_plot(folder / "reference.png", sweeps, f"{SIGNOFF_REF}, ref testbench")
    image = Path(os.path.relpath(path, out)).as_posix()
    lines += ["", f"![reference]({image})", "",
              "Both outputs of lna_ref into the mirrors against temperature at the three nominal corners' supplies, "
              "with 100 uA PTAT dotted. The corners move the current with rppd's sheet resistance (286 and 234 ohm "
              f"at wcs and bcs against 260 ohm). Source: {SIGNOFF_REF}, ref testbench."]

    def pair(bench_row, sb_row, pick, digits, bench_rows=rows):
        bench = worst_row(bench_rows, bench_row, pick)[0]
        selfbiased = worst_row(own, sb_row, pick)[0]
        return value_text(bench, digits), value_text(selfbiased, digits)

    enable = data["enable"][0]
    turn_on = max(figures_at["t_on_ns"] for figures_at in enable.values())
    compare = [
        ("worst S21 (dB)", *pair("s21", "s21_sb", min, 2)),
        ("worst NF (dB)", *pair("nf", "nf_sb", max, 2)),
        ("worst S11 (dB)", *pair("s11", "s11_sb", max, 2)),
        ("least mu", *pair("mu", "mu_sb", min, 4)),
        ("least tone gain (dB)", *pair("function", "function_sb", min, 2)),
        ("supply power at typ (mW)", *pair("power", "power_sb", max, 2)),
        ("worst turn-on (ns)", f"{turn_on:.0f}", value_text(worst_row(own, "turn_on_sb", max)[0], 0)),
        ("worst turn-off (ns)", value_text(worst_row(own, "turn_off", max)[0], 1),
         value_text(worst_row(own, "turn_off_sb", max)[0], 1)),
        ("supply current with en low (uA)", "the two sources' own, 200 at 27 C", f"{typ['ref_supply_ua']:.0f} at typ"),
        ("reference pins", "two PTAT sources tied to vdd", "none"),
        ("area (um2)", f"{data['core_area']:,.0f}", f"{data['core_area'] + data['ref_area']:,.0f}"),
    ]
    lines += ["", "### Two ways to bias the LNA", "",
              "The LNA can take its references from two external PTAT sources at iref1 and iref2, as every "
              "testbench of the specification's rows does, or from lna_ref through lna_selfbiased. lna_ref needs "
              "no pins and no source that works with a fraction of a volt across it, but its current follows "
              "rppd's sheet resistance over the process corners, so the LNA runs at about 9 % less current at the "
              "slow corner and 11 % more at the fast one, and with en low it draws its own current. The table "
              "gives the worst figure of each row over the 12 points, on the bench's references and on lna_ref.",
              ""]
    lines += markdown_table(["figure", "external references", "lna_ref"], compare)
    lines += ["", f"Source: {SIGNOFF_REF} (sp, nf, tone, powerup and enable testbenches and their lna_selfbiased "
              "forms). On lna_selfbiased the powerup testbench runs 5 us and reads power and ringing in its last "
              "0.2 us, after the reference has started and the stage-1 bias has settled."]
    return lines


def pfsf_section(data):
    measured = data["records"]["pfsf"]
    values = {corner: pfsf_values(measured[corner]) for corner in CORNERS}
    lines = [
        "A series branch of C_FB, R_FB and L_FB runs from the stage-1 base (b1) to its collector (c1). Below its "
        "series resonance f_ser the branch is capacitive, and above it the branch is inductive and resonates in "
        "parallel with the device's C_mu at f_par, where it cancels the intrinsic feedback. The design places "
        f"f_ser at {F_SER / 1e9:g} GHz, below {BARE_STAGE_EDGE / 1e9:g} GHz where the bare stage first turns "
        f"negative (at slow), and f_par at {F_PAR / 1e9:g} GHz. The method is that of {CITATION}. Its equation "
        "for C_FB prints w_ser unsquared, which is a misprint, and C_FB = 1/(w_ser^2 L_FB) is used here.",
        "",
        "The device values are those of the input array at bias, as the model's block simulations extract them "
        "at each corner. L_FB is the coil as drawn with its series loss, and C_FB and R_FB take the corner's "
        f"values. Source: {MODEL} (doc/record/pfsf.csv).",
        "",
    ]
    lines += markdown_table(
        ["corner", "C_mu (fF)", "g_m (mS)", "r_pi (kohm)", "C_pi (fF)", "L_FB (nH)", "coil loss (ohm)",
         "C_FB (pF)", "R_FB (ohm)"],
        [(corner, f"{row['c_mu_ff']:.1f}", f"{row['g_m_ms']:.1f}", f"{row['r_pi_ohm'] / 1e3:.2f}",
          f"{row['c_pi_ff']:.0f}", f"{row['l_fb_nh']:.2f}", f"{row['r_lfb_ohm']:.1f}", f"{row['c_fb_pf']:.2f}",
          f"{row['r_fb_ohm']:.1f}") for corner, row in ((corner, measured[corner]) for corner in CORNERS)])
    recomputed = [
        ("f_ser", "f_ser_ghz", 3, "GHz",
         "1/(2 pi sqrt(L_FB C_FB)) as drawn. Below it the branch is capacitive and R_FB damps the stage."),
        ("f_par", "f_par_ghz", 3, "GHz",
         "1/(2 pi sqrt(L_FB C_FB C_mu / (C_FB + C_mu))) as drawn, the parallel resonance of the inductive branch "
         "with C_mu."),
        ("L_FB for the design", "l_fb_design_nh", 3, "nH",
         f"1/(C_mu (w_par^2 - w_ser^2)) with f_par = {F_PAR / 1e9:g} GHz and f_ser = {F_SER / 1e9:g} GHz at the "
         "corner's C_mu."),
        ("C_FB for the design", "c_fb_design_pf", 3, "pF", "1/(w_ser^2 L_FB) with the L_FB above."),
        ("R_FB in total", "r_total_ohm", 1, "ohm", "R_FB plus the coil's series loss, which damp f_ser together."),
        ("Z_par", "z_par_ohm", 0, "ohm",
         "L_FB C_FB / (R_FB C_mu (C_FB + C_mu)) with R_FB in total, the branch at f_par across the intrinsic "
         "feedback."),
        ("beta", "beta", 0, "", "g_m r_pi of the input array."),
    ]
    lines += ["", "Recomputed from these values:", ""]
    lines += markdown_table(["quantity"] + list(CORNERS) + ["unit", "reason"],
                            [(name, *(f"{values[corner][key]:.{digits}f}" for corner in CORNERS), unit, reason)
                             for name, key, digits, unit, reason in recomputed])
    typ = values["typ"]
    lines += ["", f"L_FB and C_FB are drawn once. With them f_par is {typ['f_par_ghz']:.2f} GHz at typ, "
              f"{values['slow']['f_par_ghz']:.2f} GHz at slow and {values['fast']['f_par_ghz']:.2f} GHz at fast, "
              "because C_mu changes with the corner."]
    return lines


def model_section(data):
    rows = data["rows"]
    records = data["records"]
    sweep = records["sweep"]
    noise = records["nf"]
    lines = []
    if rows["model_s21"] is None:
        lines += ["The sign-off run has no model_s21 figure (not measured), so the model's agreement is shown "
                  "from the record alone.", ""]
    else:
        error = max(abs(value) for value in rows["model_s21"].values())
        lines += [f"The sign-off's model_s21 row finds the model's S21 at 8.7 GHz within {error:.2f} dB of the "
                  f"extracted core at the three nominal corners ({SIGNOFF_MODEL}).", ""]
    table = []
    for corner in CORNERS:
        s21 = at_frequency(sweep[corner], "s21_db", 8.7)
        s21_model = at_frequency(sweep[corner], "s21_model_db", 8.7)
        f = sweep[corner]["f_ghz"]
        band = (f >= 8.4) & (f <= 9.0)
        spread = float(np.max(np.abs(sweep[corner]["s21_model_db"][band] - sweep[corner]["s21_db"][band]))) \
            if np.any(band) else abs(s21_model - s21)
        nf = at_frequency(noise[corner], "nf_db", 8.7)
        nf_model = at_frequency(noise[corner], "nf_model_db", 8.7)
        error = value_text(None if rows["model_s21"] is None else rows["model_s21"][corner])
        table.append((corner, f"{s21:.2f}", f"{s21_model:.2f}", f"{s21_model - s21:+.2f}", f"{spread:.2f}",
                      error, f"{nf:.2f}", f"{nf_model:.2f}", f"{nf_model - nf:+.2f}"))
    lines += markdown_table(["corner", "S21 (dB)", "S21 model (dB)", "difference (dB)",
                             "largest S21 difference, 8.4 to 9.0 GHz (dB)", "model_s21 (dB)", "NF (dB)",
                             "NF model (dB)", "difference (dB)"], table)
    lines += ["", f"Values at 8.7 GHz, interpolated, at the nominal points. Sources: {RECORD} (S21, NF), "
              f"{MODEL} (model columns) and {SIGNOFF_MODEL} (model_s21, at most "
              f"{data['limits']['model_s21']['max']:g} dB).", ""]

    iip3 = records["iip3"]
    lines += ["IIP3 is a figure of the model, which predicts it from the third-order coefficients of both "
              "stages at each point. Beside it stands the transistors' IIP3 from two -35 dBm tones at 8.6 and "
              f"8.8 GHz ({TONE_SPACING_MHZ} MHz apart) in transient on the extracted core. Every IIP3 figure of "
              f"this datasheet is taken at this spacing unless it names another.", ""]
    lines += markdown_table(["point", f"IIP3 model, {TONE_SPACING_MHZ} MHz (dBm)",
                             f"IIP3 transistors, {TONE_SPACING_MHZ} MHz (dBm)", "S21 model (dB)", "S21 (dB)"],
                            [(point_text(*end), f"{iip3[end]['iip3_dbm']:.2f}",
                              f"{iip3[end]['iip3_transistor_dbm']:.2f}", f"{iip3[end]['s21_model_db']:.2f}",
                              f"{iip3[end]['s21_db']:.2f}") for end in ENDS])
    lines += ["", f"Source: {MODEL} and {RECORD} (doc/record/iip3.csv).", ""]
    close = records["iip3_close"]
    figure, _ = close_tones(close)
    spacing = close["spacing_mhz"][-1]
    windows = ", ".join(f"{start:g} to {stop:g} ns" for start, stop in zip(close["from_ns"], close["to_ns"]))
    spread = float(np.ptp(close["iip3_transistor_dbm"]))
    tones = f"{8.7 - spacing / 2000:.3f} and {8.7 + spacing / 2000:.3f} GHz"
    lines += [f"IIP3 depends on the tone spacing, because the difference frequency meets the collector feeds' "
              f"decoupling. With two -35 dBm tones {spacing:g} MHz apart at {tones} the transistors give "
              f"{figure:.2f} dBm at typ, 1.2 V, 27 C. That run uses reltol 1e-4 and a 1 nV vntol, because the "
              "default tolerances leave a numerical floor beside the tones at close spacing. Its fit windows "
              f"({windows}) are whole periods of the spacing, and their figures differ by {spread:.3f} dB, so the "
              f"bias had settled. Source: {RECORD} (doc/record/iip3_10mhz_typ.csv)."]
    typ = rows["iip3"]
    if typ is None:
        lines += ["", "The sign-off run has no iip3 figure at typical (not measured)."]
    else:
        lines += ["", f"At typical the model gives {typ['typ']:.2f} dBm in the sign-off's iip3 row, a stretch row "
                  f"of at least {data['limits']['iip3']['min']:g} dBm ({SIGNOFF_MODEL})."]
    return lines


def noise_section(data):
    budget = data["records"]["noise_budget"]
    blocks, totals, points = budget["blocks"], budget["totals"], budget["points"]
    q1 = [block for block in blocks if block.startswith("Q1 ")]
    shares = {block: row["share_typ_pct"] for block, row in blocks.items() if block not in q1}
    if q1:
        shares["Q1"] = sum(blocks[block]["share_typ_pct"] for block in q1)
    largest = sorted(shares, key=shares.get, reverse=True)[:3]
    lines = ["The noise figure is divided among the blocks with ngspice's .noise at 8.7 GHz, which gives the output "
             "noise of every device of the whole LNA in the nf testbench. A block's share is its output noise over "
             "that of the 50 ohm source at 290 K, as a part of F - 1, and the NF added is the figure that the block "
             f"alone would give. F - 1 is {budget['f_minus_1']['typ']:.3f} at typical ({points['typ']}) and "
             f"{budget['f_minus_1']['worst']:.3f} at {points['worst']}, the point of the worst NF of the 12 points. "
             "The largest shares at typical are "
             + ", ".join(f"{block} ({shares[block]:.1f} %)" for block in largest[:-1])
             + f" and {largest[-1]} ({shares[largest[-1]]:.1f} %).", ""]
    rows = [(block, f"{row['share_typ_pct']:.1f}", f"{row['nf_added_typ_db']:.3f}", f"{row['share_worst_pct']:.1f}",
             f"{row['nf_added_worst_db']:.3f}") for block, row in blocks.items()]
    if q1:
        rows.append(("Q1, the rows above together", f"{shares['Q1']:.1f}", "",
                     f"{sum(blocks[block]['share_worst_pct'] for block in q1):.1f}", ""))
    rows += [("NF, sum of the blocks", "", f"{totals['sum of blocks']['nf_added_typ_db']:.3f}", "",
              f"{totals['sum of blocks']['nf_added_worst_db']:.3f}"),
             ("NF, nf testbench", "", f"{totals['nf bench']['nf_added_typ_db']:.3f}", "",
              f"{totals['nf bench']['nf_added_worst_db']:.3f}")]
    lines += markdown_table(["block", "share at typical (%)", "NF added at typical (dB)",
                             f"share at {points['worst']} (%)", f"NF added at {points['worst']} (dB)"], rows)
    lines += ["", "Q1 is divided by the noise sources of its VBIC model. Its other sources are the parasitic "
              "substrate transistor, the collector resistances, flicker noise and the kit's substrate resistor. "
              "Stage 2 holds Q2, R_E, R_F with C_F, C_12 and mirror 2, the output match holds L_C2, C_M and R_C2 "
              "with C_V2, and other holds the enable's MOS devices and the extraction's ties of floating metal. "
              "The load is noiseless, as the noise figure defines it. The blocks must sum to the nf testbench's "
              f"figure within {NF_TOLERANCE_DB:g} dB at both points, or the budget is not written.", "",
              f"Source: {NOISE} (doc/record/noise_budget.csv)."]
    return lines


def power_down(data, out):
    (out / "datasheet").mkdir(parents=True, exist_ok=True)
    figures, records = data["enable"]
    rows = [("ic_off_ua", "stage collector current with en low (larger of the two)", "uA", 1, max),
            ("t_on_ns", "turn-on, until the gain stays within 0.1 dB and 1 degree", "ns", 200, max),
            ("t_off_ns", "turn-off, until both stage currents stay below 1 %", "ns", 50, max)]
    table = []
    for name, text, unit, limit, pick in rows:
        values = {end: figures[end][name] for end in ENDS}
        worst = pick(values, key=values.get)
        least = min(values.values())
        met = values[worst] <= limit
        table.append((text, f"{least:.4g}" if name == "ic_off_ua" else f"{least:.1f}",
                      f"{values[worst]:.4g}" if name == "ic_off_ua" else f"{values[worst]:.1f}",
                      f"{limit:g}", unit, point_text(*worst), "met" if met else "missed"))
    lines = ["en high turns the amplifier on. With en low an inverter in lna_bias drives two sg13_lv_nmos switches "
             "that ground both mirrors' reference nodes, so both bases fall to 0 V and the stage currents stop, "
             "while the reference currents flow on to ground. The enable testbench drives en through 50 ohm with "
             "100 ps edges under a -40 dBm tone. It takes the off currents from the operating point with en low, "
             "judges turn-on against the gain and phase that it measures with en held high from the start, and "
             "judges turn-off against the currents before en falls.", ""]
    lines += markdown_table(["figure", "least", "worst", "limit", "unit", "worst at", "status"], table)
    lines += ["", "The limits are the project's own rows in signoff/lna.toml. Turn-on misses its limit at every "
              "point, because the stage-1 bias settles through C_FB, which the collector feed multiplies at b1, "
              "behind the mirror's own impedance. The amplifier reaches full gain only after the times listed, so "
              "a frame must leave that long after en rises.", "",
              f"Source: {SIGNOFF} (enable testbench at each point).", ""]
    path = plots.enable_plot(out / "datasheet" / "enable.png", records, point_text(*ENABLE_DIAGRAM),
                             f"{SIGNOFF}, enable testbench")
    image = Path(os.path.relpath(path, out)).as_posix()
    lines += [f"![enable]({image})", "",
              f"Timing diagram at {point_text(*ENABLE_DIAGRAM)}: the gain after en rises, relative to the gain with "
              "en held high (the grey band is 0.1 dB), and the collector coil currents after en falls, which "
              f"carry C_FB's and C_12's displacement current as well. Source: {SIGNOFF}, enable testbench."]
    return lines


def curves(data, out):
    folder = out / "datasheet"
    folder.mkdir(parents=True, exist_ok=True)
    records = data["records"]
    sweep = records["sweep"]
    figures = [
        (plots.sweep_plot(folder / "s21.png", sweep, "s21_db", "S21 (dB)", "Gain S21", RECORD),
         "S21 from 0.1 to 40 GHz at the three nominal corners. The grey band is 8.4 to 9.0 GHz.", RECORD),
        (plots.sweep_plot(folder / "s11.png", sweep, "s11_db", "S11 (dB)", "Input match S11", RECORD),
         "S11 from 0.1 to 40 GHz at the three nominal corners.", RECORD),
        (plots.sweep_plot(folder / "s22.png", sweep, "s22_db", "S22 (dB)", "Output match S22", RECORD),
         "S22 from 0.1 to 40 GHz at the three nominal corners.", RECORD),
        (plots.mu_plot(folder / "mu.png", sweep, RECORD),
         "Rollett mu from 0.1 to 40 GHz at the three nominal corners, with the line mu = 1.", RECORD),
        (plots.nf_plot(folder / "nf.png", records["nf"], RECORD),
         "Noise figure from 8 to 9.5 GHz at the three nominal corners.", RECORD),
        (plots.compression_plot(folder / "compression.png", records["compression"], RECORD),
         "Output power and gain against available input power at typ, 1.2 V, 27 C, with the input P1dB marked.",
         RECORD),
        (plots.bias_curve_plot(folder / "bias_curve.png", data["bias_curve"], BIAS_CURVE),
         "S21, NF, input P1dB, IIP3 and supply power against both reference currents together at typ, 1.2 V, 27 C.",
         BIAS_CURVE),
        (plots.model_plot(folder / "model_s21.png", sweep, "make record, model and extracted core"),
         "S21 of the model (dashed) against the extracted transistors (solid) at the three nominal corners.",
         "make record, model and extracted core"),
    ]
    lines = []
    for number, (path, caption, source) in enumerate(figures, start=1):
        image = Path(os.path.relpath(path, out)).as_posix()
        lines += [f"![{path.stem}]({image})", "", f"Figure {number}. {caption} Source: {source}.", ""]
    return lines[:-1]


def application_notes(data):
    coils = data["coils"]
    places = {"l_b": ("L_B", "rfin to inb", "noise and input match with C_in and C_pi"),
              "l_fb": ("L_FB", "fb to c1", "PFSF branch, f_par with C_mu and f_ser with C_FB"),
              "l_c1": ("L_C1", "vc1 to c1", "stage-1 tank with the interstage load"),
              "l_c2": ("L_C2", "vc2 to c2", "shunt arm of the output L-match with C_M")}
    table = []
    for name, (symbol, between, role) in places.items():
        inductance = coils[name]
        resistance = 2 * math.pi * 8.7e9 * inductance / COIL_Q
        table.append((symbol, between, f"{inductance * 1e9:.2f}", f"{resistance:.1f}",
                      f"{COIL_END_FF_PER_NH * inductance * 1e9:.1f}", role))
    wire, wire_loss = BOND_WIRE
    lines = ["### Coils", "",
             f"The four coils are not part of the drawn core and must be placed beside it. Each was simulated as "
             f"its inductance in series with a loss for a Q of {COIL_Q} at 8.7 GHz, which also carries the DC "
             f"collector current, and with {COIL_END_FF_PER_NH} fF per nH from each end to ground. A coil of "
             "lower Q costs gain and noise figure. L_FB and its loss set f_par and the damping of the PFSF "
             "branch, so it must keep the value and loss listed here.", ""]
    lines += markdown_table(["coil", "between", "L (nH)", "series loss (ohm)", "end capacitance (fF)", "sets"],
                            table)
    lines += ["", "Source: spice/lna.spice, the top level of every testbench, and its coil model."]
    lines += ["", "### Reference currents", "",
              f"iref1 and iref2 each take 100 uA at 27 C, proportional to absolute temperature "
              f"({ptat(100, -40):.1f} uA at -40 C and {ptat(100, 125):.1f} uA at 125 C). The testbenches draw "
              "them from vdd, so the supply power includes them. Every figure here was simulated with these "
              "PTAT references, and none with a reference of another temperature law.",
              "", "### Supply and ground", "",
              f"Every testbench feeds vdd through a bond wire of {wire * 1e9:g} nH and {wire_loss:g} ohm. vdd is "
              "not an RF ground behind it at 8.7 GHz. The collector coils return to vc1 and vc2, which are decoupled "
              "inside the core and fed from vdd through R_C1 and R_C2, and the figures hold for this supply path. A different bond wire or package must be simulated with the LNA. Ground is "
              "taken as an ideal plane, because the extraction contains capacitance only, so emitter inductance "
              "to ground is not included in any figure. Every figure holds only where gnd and the ground of both "
              "RF ports, the supply and the references are one node. Even a short package ground path between them "
              "lowers mu below 1 and raises S11 above its limit. ngspice takes a node named gnd as its global "
              "ground, subcircuit pins included, so such a path placed at the LNA's gnd pin is shorted without "
              "warning. To simulate it, the net must be renamed in the netlists.",
              "", "### Input power", ""]
    lines.append(input_power_note(data["p1db"], data["onset"], data["onset_limit"]))
    lines += ["", "### Bias against the reference current", ""] + reference_note(data["bias_curve"])
    return lines


def crossing(x, y, level):
    """First x at which y, interpolated linearly, reaches level, or None."""
    for k in range(len(x) - 1):
        if (y[k] - level) * (y[k + 1] - level) <= 0 and y[k + 1] != y[k]:
            return x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
    return None


def reference_note(curve):
    iref = list(curve["iref_ua"])
    at = {value: k for k, value in enumerate(iref)}
    nominal, low = at.get(100.0), at.get(75.0)
    rows = [(f"{curve['iref_ua'][k]:g}", f"{curve['power_mw'][k]:.2f}", f"{curve['s21_db'][k]:.2f}",
             f"{curve['nf_db'][k]:.2f}", f"{curve['ip1db_dbm'][k]:.2f}", f"{curve['iip3_dbm'][k]:.2f}",
             f"{curve['iip3_transistor_dbm'][k]:.2f}") for k in range(len(iref))]
    lines = ["Both mirrors follow their references, so iref1 and iref2 moved together set the gain, noise figure, "
             "linearity and supply power. The table is the record of `make bias-curve` at typ, 1.2 V, 27 C on the "
             "extracted core, with both references PTAT and given at 27 C.", ""]
    lines += markdown_table(["iref (uA)", "supply power (mW)", "S21 (dB)", "NF (dB)", "input P1dB (dBm)",
                             f"IIP3, model, {TONE_SPACING_MHZ} MHz (dBm)",
                             f"IIP3, transistors, {TONE_SPACING_MHZ} MHz (dBm)"], rows)
    if nominal is None or low is None:
        return lines
    power = crossing(iref, curve["power_mw"], POWER_LIMIT_MW)
    stretch = crossing(iref, curve["iip3_dbm"], -12.0)
    above = [k for k in range(len(iref)) if iref[k] >= 100]
    p1db_span = [curve["ip1db_dbm"][k] for k in above]
    text = (f"Where less power is wanted, 75 uA saves {1 - curve['power_mw'][low] / curve['power_mw'][nominal]:.0%} "
            f"of it ({curve['power_mw'][low]:.2f} mW) for {curve['s21_db'][nominal] - curve['s21_db'][low]:.2f} dB "
            f"of gain and {curve['nf_db'][low] - curve['nf_db'][nominal]:.2f} dB of noise figure. Below that the gain "
            f"falls faster, to {curve['s21_db'][0]:.2f} dB at {iref[0]:g} uA, close to the 15 dB limit even at "
            "typical, so a lower reference must be run through the sign-off corners before it is used. ")
    text += (f"Above 100 uA the input P1dB stays between {min(p1db_span):.2f} and {max(p1db_span):.2f} dBm, so a "
             "higher reference buys gain, noise figure and IIP3 but no compression headroom. ")
    if power is not None:
        text += f"The supply power reaches the {POWER_LIMIT_MW} mW limit of the specification near {power:.0f} uA"
        text += (f", and the model's IIP3 ({TONE_SPACING_MHZ} MHz spacing) reaches -12 dBm only near {stretch:.0f} uA. "
                 if stretch is not None
                 else ". ")
    text += (f"More compression headroom comes only from a lower reference ({curve['ip1db_dbm'][0]:.2f} dBm at "
             f"{iref[0]:g} uA), where IIP3 falls, so the compression point must then be simulated at the chosen "
             "reference rather than read from this table. Only the typical corner was simulated at references "
             f"other than 100 uA. Source: {BIAS_CURVE}.")
    return lines + ["", text]


def input_power_note(p1db, onset, onset_limit):
    lowest = rating_point(p1db)
    rating = p1db[lowest]["pin_bv_dbm"]
    text = "The input power must stay below its maximum rating. "
    if p1db[lowest]["pin_bv_bound"] == 1:
        text += ("The rating is a lower bound, because the p1db testbench ended its sweep there without reaching "
                 "breakdown. Higher input power was not simulated. ")
    else:
        text += f"Above it, a stage's collector swings past its breakdown at {point_text(*lowest)}. "
    over = [end for end in ENDS if rating < p1db[end]["ip1db_dbm"]]
    if over:
        text += (f"The rating lies below the input P1dB at {points_text(len(over))}, so the amplifier must not be "
                 "driven into compression there.")
    else:
        text += "The rating lies at or above the input P1dB at every point, so the amplifier compresses below it."
    short = onset_short(onset, onset_limit)
    if short:
        return (text + " No power is rated for a tone that is switched on abruptly, because at "
                f"{dbm_text(onset_power(onset))} such a tone drives a stage to its breakdown at "
                f"{points_text(len(short))}.")
    return (text + " A tone that can be switched on abruptly, such as the transmitter's leakage at the start of a "
            f"frame, must stay at or below {dbm_text(onset_power(onset))}, the abrupt-onset rating, because its first "
            "crests drive the collectors higher than the settled swing.")


def comment_cell(comments):
    return "<br>".join(comment.replace("|", "/") for comment in comments)


def sources(data):
    lines = ["| input | written by |", "|---|---|",
             f"| build/signoff/lna/spec/ (table.md, values.csv, p1db/*/post.log, powerup/*/run.log) | {SIGNOFF} |",
             f"| build/signoff/lna/spec/onset/*/post.log | {SIGNOFF} |",
             f"| build/signoff/lna_core/spec/ (table.md, values.csv) | {SIGNOFF_CORE} |",
             f"| build/signoff/lna/spec/ref/*/ (run.log, ref_temperature.dat) | {SIGNOFF_REF} |",
             f"| build/signoff/lna_ref/ (report.json, spec/) | {SIGNOFF_REF_CELL} |",
             f"| doc/onset-overshoot.csv | {comment_cell(data['overshoot'][1])} |"]
    for name, comments in data["records"]["comments"].items():
        lines.append(f"| doc/record/{name} | {comment_cell(comments)} |")
    lines += ["| spice/lna.spice | coil values of the top level |",
              "| doc/lna_core.png | `make core-png`, drawn layout |",
              "| doc/lna_ref.png | `make ref-png`, drawn layout |"]
    return lines


def render(out, data):
    sections = [
        ("Block diagram", block_diagram(data, out)),
        ("Pins", pins(data)),
        ("Operating conditions", operating_conditions()),
        ("Electrical characteristics", characteristics(data)),
        ("Sign-off status", status_tables(data)),
        ("Maximum ratings", maximum_ratings(data)),
        ("Current density", current_density(data)),
        ("Power-down", power_down(data, out)),
        ("On-chip reference", reference_section(data, out)),
        ("PFSF network", pfsf_section(data)),
        ("Noise budget", noise_section(data)),
        ("Model agreement and IIP3", model_section(data)),
        ("Curves", curves(data, out)),
        ("Application notes", application_notes(data)),
        ("Sources", sources(data)),
    ]
    lines = ["# dockradar-lna", "",
             "Generated by `make datasheet` (datasheet/) from the files listed under Sources. Do not edit it by hand.",
             ""]
    lines += description(data)
    for title, body in sections:
        lines += ["", f"## {title}", ""] + body
    return "\n".join(lines) + "\n"


def build(root, out):
    root = Path(root)
    out = Path(out)
    data = read_inputs(root)
    out.mkdir(parents=True, exist_ok=True)
    text = render(out, data)
    path = out / "datasheet.md"
    path.write_text(text)
    return path
