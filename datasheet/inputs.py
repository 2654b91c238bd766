import csv
import json
import math
import re
import tomllib
from pathlib import Path

import numpy as np

from rfmeas import files, wrdata
from rfmeas.budget import NF_TOLERANCE_DB

CORNERS = ("typ", "slow", "fast")
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-40, 125)
NOMINAL = {"typ": ("tt", 1.2, 27), "slow": ("ss/wcs", 1.08, -40), "fast": ("ff/bcs", 1.32, 125)}
ENDS = [(corner, temp, vdd) for corner in CORNERS for temp in TEMPERATURES for vdd in SUPPLIES]
TYPICAL = ("typ", NOMINAL["typ"][2], NOMINAL["typ"][1])
SAMPLES = 20

SWEEP_COLUMNS = ["f_ghz", "s11_db", "s21_db", "s22_db", "mu", "s11_model_db", "s21_model_db", "s22_model_db"]
NF_COLUMNS = ["f_ghz", "nf_db", "nf_model_db"]
IIP3_COLUMNS = ["corner", "vdd", "temp", "iip3_dbm", "iip3_transistor_dbm", "s21_model_db", "s21_db"]
IIP3_CLOSE_COLUMNS = ["corner", "vdd", "temp", "spacing_mhz", "pin_dbm", "from_ns", "to_ns", "iip3_transistor_dbm"]
ELECTROMIGRATION_COLUMNS = ["path", "element", "current_ma", "size", "unit", "rating_ma", "ratio"]
COMPRESSION_COLUMNS = ["pin_dbm", "pout_dbm", "gain_db"]
BIAS_CURVE_COLUMNS = ["iref_ua", "s21_db", "nf_db", "ip1db_dbm", "iip3_dbm", "iip3_transistor_dbm", "power_mw",
                      "ic1_ma", "ic2_ma", "pin_bv_dbm", "pin_bv_bound"]
NOISE_BUDGET_COLUMNS = ["block", "share_typ_pct", "nf_added_typ_db", "share_worst_pct", "nf_added_worst_db"]
NOISE_BUDGET_TOTALS = ("sum of blocks", "nf bench")
PFSF_COLUMNS = ["corner", "c_mu_ff", "g_m_ms", "r_pi_ohm", "c_pi_ff", "l_fb_nh", "r_lfb_ohm", "c_fb_pf", "r_fb_ohm"]
P1DB_NAMES = ["ip1db_dbm", "op1db_dbm", "vce1_peak_v", "vce2_peak_v", "bv1_v", "bv2_v", "bv_sweep_v", "pin_bv_dbm",
              "pin_bv_bound", "soa_margin_db"]
POWERUP_NAMES = ["power_mw", "ring_mv", "ic1_ma", "ic2_ma", "vdd_chip_v", "v_iref1_v", "v_iref2_v"]
ENABLE_NAMES = ["t_on_ns", "t_on_bound", "t_off_ns", "gain_on_db"]
ONSET_NAMES = ["onset_margin_v", "bv1_v", "vce1_peak_v", "vce1_peak_ns", "vce1_over_ns", "bv2_v", "vce2_peak_v",
               "vce2_peak_ns", "vce2_over_ns", "bv_sweep_v", "pin_dbm"]
OVERSHOOT_COLUMNS = ["corner", "vdd", "temp", "pin_dbm", "bv1_v", "vce1_peak_v", "vce1_peak_ns", "vce1_over_ns",
                     "bv2_v", "vce2_peak_v", "vce2_peak_ns", "vce2_over_ns", "onset_margin_v"]
# the point whose waveforms draw the enable timing diagram
ENABLE_DIAGRAM = ("slow", -40, 1.08)
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
COILS = ("l_b", "l_fb", "l_c1", "l_c2")


class DatasheetError(ValueError):
    def __init__(self, reason, path=None):
        self.reason = reason
        self.path = path
        super().__init__(f"{path}: {reason}" if path is not None else reason)


def end_where(corner, temp, vdd):
    return f"{corner} temp={temp:g} vdd={vdd:g}"


def end_folder(corner, temp, vdd):
    return f"{corner}_temp_{temp:g}_vdd_{vdd:g}"


# where each row is judged, as the sign-off writes it
ROW_POINTS = {
    **{name: [end_where(*end) for end in ENDS]
       for name in ("s21", "nf", "s11", "mu", "ip1db", "function", "stability")},
    "s21_drift": [f"{corner} vdd=1.2" for corner in CORNERS],
    "power": ["typ"],
    "function_typ": ["typ"],
    "nf_typ": ["typ"],
    "iip3": ["typ"],
    "model_s21": list(CORNERS),
    "s21_mismatch": [f"typ sample {n}" for n in range(1, SAMPLES + 1)],
    "power_mismatch": [f"typ sample {n}" for n in range(1, SAMPLES + 1)],
}
CORE_POINTS = {"function_core": list(CORNERS)}
ENABLE_POINTS = {name: [end_where(*end) for end in ENDS] for name in ("off_current", "turn_on", "turn_off")}
ONSET_POINTS = {"onset": [end_where(*end) for end in ENDS]}
SELFBIASED_ROWS = ("s21_sb", "nf_sb", "s11_sb", "mu_sb", "function_sb", "stability_sb", "off_current_sb", "turn_on_sb",
                   "turn_off_sb")
REFERENCE_POINTS = {
    **{name: list(CORNERS) for name in ("ref_current_1", "ref_current_2", "ptat_error", "supply_change")},
    **{name: [f"typ sample {n}" for n in range(1, SAMPLES + 1)] for name in ("ref_mismatch_1", "ref_mismatch_2")},
    **{name: [end_where(*end) for end in ENDS] for name in ("ref_start", "startup", *SELFBIASED_ROWS)},
    "power_sb": ["typ"],
}
REFERENCE_NAMES = ["iref1_ua", "iref2_ua", "ptat_error_pct", "ref_supply_ua"]


def read_text(path):
    try:
        return files.read_text(path)
    except files.MeasurementError as error:
        raise DatasheetError(error.reason, error.path) from None


def parse_number(text, path, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number", path) from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number", path)
    return value


def read_limits(path):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            limits = tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError("no such file", path) from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"not TOML ({error})", path) from None
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    if None in rows or not rows:
        raise DatasheetError("no named [[spec]] rows", path)
    for name, row in rows.items():
        if not row.get("about"):
            raise DatasheetError(f"row {name} has no 'about' text", path)
    return rows


def cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"line 1: header is not '| {' | '.join(TABLE_HEADER)} |'", path)
    if len(lines) < 2 or not set(lines[1].replace("|", "").strip()) <= set("-: "):
        raise DatasheetError("line 2: no separator row under the header", path)
    if len(lines) < 3:
        raise DatasheetError("no rows under the header", path)
    rows = {}
    for line_number, line in enumerate(lines[2:], start=3):
        fields = cells(line)
        if fields is None or len(fields) != len(TABLE_HEADER):
            raise DatasheetError(f"line {line_number}: not a table row of {len(TABLE_HEADER)} cells", path)
        row = dict(zip(TABLE_HEADER, fields))
        if not row["Status"]:
            raise DatasheetError(f"line {line_number}: row '{row['Row']}' has no status", path)
        rows[row["Row"]] = row
    return rows


def read_values(path):
    path = Path(path)
    lines = read_text(path).splitlines()
    header = ["row", "where", "value", "unit", "netlist"]
    if [field.strip() for field in lines[0].split(",")] != header:
        raise DatasheetError(f"line 1: header is not '{','.join(header)}'", path)
    values = {}
    for line_number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"line {line_number}: {len(fields)} fields, not {len(header)}", path)
        name, where, value, unit, _ = (field.strip() for field in fields)
        if not name or not where:
            raise DatasheetError(f"line {line_number}: no row name or no point", path)
        if (name, where) in values:
            raise DatasheetError(f"line {line_number}: row {name} at '{where}' is given twice", path)
        values[name, where] = (parse_number(value, path, f"line {line_number}"), unit)
    return values


# None where the sign-off reports the row as not measured
def row_values(values, table, limits, name, points, path):
    if name not in limits:
        raise DatasheetError(f"no [[spec]] row {name} in the limits", path)
    about = limits[name]["about"]
    if about not in table:
        raise DatasheetError(f"no row '{about}' ({name}), so it is not from signoff/lna*.toml as it stands",
                             path.parent / "table.md")
    status = table[about]["Status"]
    present = [where for where in points if (name, where) in values]
    if not present and status.startswith("not measured"):
        return None
    missing = [where for where in points if (name, where) not in values]
    if missing:
        raise DatasheetError(f"row {name} has {len(present)} of its {len(points)} points"
                             f" (missing '{missing[0]}') while the table says '{status}'", path)
    return {where: values[name, where][0] for where in points}


def read_signoff(folder, limits, expected):
    folder = Path(folder)
    table = read_table(folder / "table.md")
    values = read_values(folder / "values.csv")
    rows = {name: row_values(values, table, limits, name, points, folder / "values.csv")
            for name, points in expected.items()}
    return rows, list(table.values())


def read_post_figures(path, names, note=None):
    """The 'name = value' lines of a post, past the post's own note lines, with every name of names."""
    figures = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or (note and line.strip().startswith(note)):
            continue
        name, equals, value = line.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name.strip()):
            raise DatasheetError(f"line {line_number}: '{line.strip()}' is not 'name = value'", path)
        figures[name.strip()] = parse_number(value.strip(), path, f"line {line_number}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"no {', '.join(missing)}", path)
    return figures


# the post's own note that pin_bv_dbm is a lower bound, which pin_bv_bound also gives
def read_post_log(path):
    figures = read_post_figures(path, P1DB_NAMES, "rfmeas p1db: note: ")
    if figures["pin_bv_bound"] not in (0, 1):
        raise DatasheetError(f"pin_bv_bound is {figures['pin_bv_bound']:g}, not 0 or 1", path)
    return figures


def read_p1db(folder, ip1db):
    figures = {}
    for end in ENDS:
        path = Path(folder) / end_folder(*end) / "post.log"
        figures[end] = read_post_log(path)
        where = end_where(*end)
        # a post.log left from another run would pair the wrong breakdown with the row
        if ip1db is not None and abs(figures[end]["ip1db_dbm"] - ip1db[where]) > 1e-3:
            raise DatasheetError(f"ip1db_dbm {figures[end]['ip1db_dbm']:g} differs from the values.csv row"
                                 f" ip1db at '{where}' ({ip1db[where]:g}), so it is not from the same run", path)
    return figures


# the printed lines of the deck, not its meas lines, which go on with 'from=' or 'at='
def read_run_log(path, names=POWERUP_NAMES):
    text = read_text(path)
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise DatasheetError(f"no printed line '{name} = <value>'", path)
        if len(found) > 1:
            raise DatasheetError(f"{len(found)} printed lines '{name} = <value>', not one", path)
        figures[name] = parse_number(found[0], path, name)
    return figures


# the post's own note that t_on_ns is a lower bound, which t_on_bound also gives
def read_enable_post(path):
    return read_post_figures(path, ENABLE_NAMES, "rfmeas enable: note: ")


def read_enable(folder, off_folder, rows):
    """Each point's enable and off-current figures, checked against the rows of the same run, and the
    diagram's records."""
    figures = {}
    for end in ENDS:
        subfolder = Path(folder) / end_folder(*end)
        figures[end] = read_enable_post(subfolder / "post.log")
        figures[end].update(read_run_log(Path(off_folder) / end_folder(*end) / "run.log", ["ic_off_ua"]))
        where = end_where(*end)
        for name, figure in (("turn_on", "t_on_ns"), ("turn_off", "t_off_ns"), ("off_current", "ic_off_ua")):
            if rows.get(name) is not None and not same_figure(figures[end][figure], rows[name][where]):
                raise DatasheetError(f"{figure} {figures[end][figure]:g} differs from the values.csv row {name} at"
                                     f" '{where}' ({rows[name][where]:g}), so it is not from the same run", subfolder)
    diagram = Path(folder) / end_folder(*ENABLE_DIAGRAM)
    records = {}
    for name in ("enable_ref", "enable_on", "enable_off"):
        try:
            records[name] = wrdata.read_wrdata(diagram / f"{name}.dat")
        except files.MeasurementError as error:
            raise DatasheetError(error.reason, error.path) from None
    return figures, records


def read_onset(folder, margins):
    """Each point's onset figures, checked against the onset row of the same run."""
    figures = {}
    for end in ENDS:
        path = Path(folder) / end_folder(*end) / "post.log"
        figures[end] = read_post_figures(path, ONSET_NAMES)
        where = end_where(*end)
        if margins is not None and not same_figure(figures[end]["onset_margin_v"], margins[where]):
            raise DatasheetError(f"onset_margin_v {figures[end]['onset_margin_v']:g} differs from the values.csv row"
                                 f" onset at '{where}' ({margins[where]:g}), so it is not from the same run", path)
    powers = [figures[end]["pin_dbm"] for end in ENDS]
    if max(powers) - min(powers) > 0.005:
        raise DatasheetError(f"the tone runs at {min(powers):g} to {max(powers):g} dBm, not one power at every point",
                             folder)
    return figures


def read_overshoot(path):
    """The once-only record of a tone switched on at the settled rating, a row for each point it ran."""
    table, comments = read_record(path, OVERSHOOT_COLUMNS, ("corner",))
    return rows_by_point(table, OVERSHOOT_COLUMNS[3:], path), comments


def same_figure(first, second):
    return abs(first - second) <= 1e-5 * max(abs(first), abs(second))


def read_powerup(folder, power, ring):
    points = [(TYPICAL, "typ", "typ", "power_mw", power)]
    points += [(end, end_folder(*end), end_where(*end), "ring_mv", ring) for end in ENDS]
    figures = {}
    for point, subfolder, where, figure, row in points:
        path = Path(folder) / subfolder / "run.log"
        figures[point] = read_run_log(path)
        # a run.log left from another run would show currents that the rows never judged
        if row is not None and not same_figure(figures[point][figure], row[where]):
            raise DatasheetError(f"{figure} {figures[point][figure]:g} differs from the values.csv value at"
                                 f" '{where}' ({row[where]:g}), so it is not from the same run", path)
    return figures


def read_reference(folder, rows):
    """lna_ref's printed figures and its temperature sweep at each corner, checked against the rows of the
    same run."""
    figures = {}
    sweeps = {}
    for corner in CORNERS:
        subfolder = Path(folder) / corner
        figures[corner] = read_run_log(subfolder / "run.log", REFERENCE_NAMES)
        for output, row in ((1, "ref_current_1"), (2, "ref_current_2")):
            if rows.get(row) is not None and not same_figure(figures[corner][f"iref{output}_ua"], rows[row][corner]):
                raise DatasheetError(f"iref{output}_ua {figures[corner][f'iref{output}_ua']:g} differs from the"
                                     f" values.csv row {row} at '{corner}', so it is not from the same run", subfolder)
        # wrdata without wr_singlescale: temperature and first output, temperature and second output
        path = subfolder / "ref_temperature.dat"
        try:
            sweep = np.loadtxt(read_text(path).splitlines(), ndmin=2)
        except ValueError:
            sweep = None
        if sweep is None or sweep.shape[1] != 4 or len(sweep) < 2 or not np.array_equal(sweep[:, 0], sweep[:, 2]):
            raise DatasheetError("not a temperature sweep of two outputs (4 columns, one temperature scale)", path)
        sweeps[corner] = {"temp": sweep[:, 0], "iref1_ua": np.abs(sweep[:, 1]) * 1e6,
                          "iref2_ua": np.abs(sweep[:, 3]) * 1e6}
    return figures, sweeps


def read_area(path, cell):
    path = Path(path)
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"not JSON ({error})", path) from None
    area = report.get("figures", {}).get(f"{cell}.area_um2")
    if not isinstance(area, (int, float)):
        raise DatasheetError(f"no figure {cell}.area_um2", path)
    return float(area)


def read_record(path, columns, text_columns=()):
    path = Path(path)
    lines = read_text(path).splitlines()
    comments = []
    while lines and lines[0].startswith("#"):
        comments.append(lines.pop(0)[1:].strip())
    if not comments:
        raise DatasheetError("line 1: no '#' comment line naming its generator and run", path)
    first = len(comments) + 1
    if not lines or [field.strip() for field in lines[0].split(",")] != columns:
        raise DatasheetError(f"line {first}: header is not '{','.join(columns)}'", path)
    data = {name: [] for name in columns}
    for line_number, line in enumerate(lines[1:], start=first + 1):
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(columns):
            raise DatasheetError(f"line {line_number}: {len(fields)} fields, not {len(columns)}", path)
        for name, field in zip(columns, fields):
            if name in text_columns:
                data[name].append(field)
            else:
                data[name].append(parse_number(field, path, f"line {line_number}"))
    if not data[columns[0]]:
        raise DatasheetError("no data under the header", path)
    table = {name: (column if name in text_columns else np.array(column)) for name, column in data.items()}
    return table, comments


def check_frequencies(table, path, start, stop):
    f = table["f_ghz"]
    if np.any(np.diff(f) <= 0):
        raise DatasheetError("f_ghz does not rise from line to line", path)
    if f[0] > start * 1.01 or f[-1] < stop * 0.99:
        raise DatasheetError(f"spans {f[0]:g} to {f[-1]:g} GHz, not {start:g} to {stop:g} GHz", path)


def rows_by_point(table, names, path):
    """A record's lines keyed by (corner, temp, vdd), each one of the 12 points and given once."""
    rows = {}
    for index, corner in enumerate(table["corner"]):
        end = (corner, float(table["temp"][index]), float(table["vdd"][index]))
        if end not in ENDS:
            raise DatasheetError(f"{corner}, {end[2]:g} V, {end[1]:g} C is not one of the 12 points", path)
        if end in rows:
            raise DatasheetError(f"{corner}, {end[2]:g} V, {end[1]:g} C is given twice", path)
        rows[end] = {name: float(table[name][index]) for name in names}
    return rows


def read_records(folder):
    folder = Path(folder)
    records = {"sweep": {}, "nf": {}, "comments": {}}
    for corner in CORNERS:
        path = folder / f"sweep_{corner}.csv"
        records["sweep"][corner], records["comments"][path.name] = read_record(path, SWEEP_COLUMNS)
        check_frequencies(records["sweep"][corner], path, 0.1, 40.0)
        path = folder / f"nf_{corner}.csv"
        records["nf"][corner], records["comments"][path.name] = read_record(path, NF_COLUMNS)
        check_frequencies(records["nf"][corner], path, 8.0, 9.5)

    path = folder / "iip3.csv"
    table, records["comments"][path.name] = read_record(path, IIP3_COLUMNS, ("corner",))
    records["iip3"] = rows_by_point(table, IIP3_COLUMNS[3:], path)
    if len(records["iip3"]) != len(ENDS):
        missing = next(end for end in ENDS if end not in records["iip3"])
        raise DatasheetError(f"{len(records['iip3'])} of the 12 points (missing {missing[0]},"
                             f" {missing[2]:g} V, {missing[1]:g} C)", path)

    path = folder / "iip3_10mhz_typ.csv"
    table, records["comments"][path.name] = read_record(path, IIP3_CLOSE_COLUMNS, ("corner",))
    if set(table["corner"]) != {"typ"} or np.any(np.diff(table["from_ns"]) <= 0):
        raise DatasheetError("not rows at typ in windows that start later from line to line", path)
    if np.any(table["to_ns"] <= table["from_ns"]):
        raise DatasheetError("a window that ends before it starts", path)
    records["iip3_close"] = table

    path = folder / "electromigration.csv"
    table, records["comments"][path.name] = read_record(path, ELECTROMIGRATION_COLUMNS, ("path", "element", "unit"))
    if np.any(table["current_ma"] <= 0) or np.any(table["rating_ma"] <= 0) or np.any(table["size"] <= 0):
        raise DatasheetError("a current, size or rating that is not positive", path)
    if np.any(np.abs(table["current_ma"] / table["rating_ma"] - table["ratio"]) > 1e-4 * table["ratio"]):
        raise DatasheetError("a ratio that is not the current over the rating", path)
    records["electromigration"] = table

    path = folder / "compression_typ.csv"
    table, comments = read_record(path, COMPRESSION_COLUMNS)
    records["comments"][path.name] = comments
    if np.any(np.diff(table["pin_dbm"]) <= 0):
        raise DatasheetError("pin_dbm does not rise from line to line", path)
    ip1db = parse_number(comment_value(comments, "ip1db_dbm", path), path, "comment ip1db_dbm")
    if not table["pin_dbm"][0] <= ip1db <= table["pin_dbm"][-1]:
        raise DatasheetError(f"ip1db_dbm {ip1db:g} lies outside the swept input power", path)
    records["compression"] = dict(table, ip1db_dbm=ip1db)

    path = folder / "noise_budget.csv"
    records["noise_budget"], records["comments"][path.name] = read_noise_budget(path)

    path = folder / "pfsf.csv"
    table, records["comments"][path.name] = read_record(path, PFSF_COLUMNS, ("corner",))
    if sorted(table["corner"]) != sorted(CORNERS):
        raise DatasheetError(f"corners {', '.join(table['corner'])}, not one row each of typ, slow and fast", path)
    records["pfsf"] = {}
    for index, corner in enumerate(table["corner"]):
        row = {name: float(table[name][index]) for name in PFSF_COLUMNS[1:]}
        negative = [name for name, value in row.items() if value <= 0]
        if negative:
            raise DatasheetError(f"{corner}: {negative[0]} is {row[negative[0]]:g}, not a positive value", path)
        records["pfsf"][corner] = row
    return records


def comment_value(comments, name, path):
    stated = [line.partition("=")[2].strip() for line in comments if line.partition("=")[0].strip() == name]
    if len(stated) != 1:
        raise DatasheetError(f"no single comment line '# {name} = <value>'", path)
    return stated[0]


def read_noise_budget(path):
    """The blocks' shares of F - 1 and their totals at typical and at the worst point, with the budget's own
    check that the blocks sum to the nf testbench."""
    table, comments = read_record(path, NOISE_BUDGET_COLUMNS, ("block",))
    rows = {}
    for index, block in enumerate(table["block"]):
        if block in rows:
            raise DatasheetError(f"block '{block}' is given twice", path)
        rows[block] = {name: float(table[name][index]) for name in NOISE_BUDGET_COLUMNS[1:]}
    missing = [name for name in NOISE_BUDGET_TOTALS if name not in rows]
    if missing:
        raise DatasheetError(f"no row '{missing[0]}'", path)
    blocks = {block: row for block, row in rows.items() if block not in NOISE_BUDGET_TOTALS}
    if not blocks:
        raise DatasheetError("no block rows", path)
    for point in ("typ", "worst"):
        share = sum(row[f"share_{point}_pct"] for row in blocks.values())
        if abs(share - 100) > 0.01:
            raise DatasheetError(f"the blocks' shares at {point} sum to {share:.4g} %, not 100 %", path)
        summed, bench = rows["sum of blocks"][f"nf_added_{point}_db"], rows["nf bench"][f"nf_added_{point}_db"]
        if abs(summed - bench) > NF_TOLERANCE_DB:
            raise DatasheetError(f"the blocks sum to {summed:g} dB at {point} and the nf testbench gives {bench:g} dB",
                                 path)
    points = {point: comment_value(comments, point, path) for point in ("typ", "worst")}
    excess = {point: parse_number(comment_value(comments, f"f_minus_1_{point}", path), path, f"f_minus_1_{point}")
              for point in ("typ", "worst")}
    return {"blocks": blocks, "totals": {name: rows[name] for name in NOISE_BUDGET_TOTALS}, "points": points,
            "f_minus_1": excess}, comments


def read_bias_curve(path):
    table, comments = read_record(path, BIAS_CURVE_COLUMNS)
    iref = table["iref_ua"]
    if len(iref) < 2:
        raise DatasheetError(f"{len(iref)} point, so there is no curve", path)
    if np.any(np.diff(iref) <= 0) or iref[0] <= 0:
        raise DatasheetError("iref_ua is not positive and rising from line to line", path)
    if not set(table["pin_bv_bound"]) <= {0.0, 1.0}:
        raise DatasheetError("pin_bv_bound is not 0 or 1 on every line", path)
    return table, comments


def read_diagram(path):
    blocks = re.findall(r"^```[^\n]*\n(.*?)^```", read_text(path), re.MULTILINE | re.DOTALL)
    diagram = next((block for block in blocks if "rfin" in block and "rfout" in block), None)
    if diagram is None:
        raise DatasheetError("no fenced block diagram with rfin and rfout", path)
    return diagram.rstrip("\n")


def read_coils(path):
    text = read_text(path)
    scale = {"": 1.0, "n": 1e-9, "p": 1e-12, "u": 1e-6}
    coils = {}
    for name in COILS:
        found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise DatasheetError(f"no single '.param {name}=' line", path)
        match = re.fullmatch(r"([0-9.eE+-]+)([npu]?)", found[0])
        if not match:
            raise DatasheetError(f".param {name}: '{found[0]}' is not an inductance", path)
        coils[name] = parse_number(match.group(1), path, f".param {name}") * scale[match.group(2)]
    return coils


def check_png(path):
    path = Path(path)
    try:
        head = path.read_bytes()[:8]
    except FileNotFoundError:
        raise DatasheetError("no such file", path) from None
    if head != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError("not a PNG image", path)
    return path


def read_inputs(root):
    root = Path(root)
    limits = read_limits(root / "signoff/lna.limits.toml")
    core_limits = read_limits(root / "signoff/lna_core.limits.toml")
    signoff = root / "build/signoff"
    rows, status = read_signoff(signoff / "lna/spec", limits, ROW_POINTS)
    core_rows, core_status = read_signoff(signoff / "lna_core/spec", core_limits, CORE_POINTS)
    own_limits = read_limits(root / "signoff/lna.toml")
    own_rows, _ = read_signoff(signoff / "lna/spec", own_limits, {**ENABLE_POINTS, **ONSET_POINTS, **REFERENCE_POINTS})
    ref_limits = read_limits(root / "signoff/lna_ref.toml")
    ref_rows, ref_status = read_signoff(signoff / "lna_ref/spec", ref_limits, {"iref1": list(CORNERS)})
    return {
        "limits": limits,
        "rows": rows,
        "status": status,
        "core_rows": core_rows,
        "core_status": core_status,
        "p1db": read_p1db(signoff / "lna/spec/p1db", rows["ip1db"]),
        "powerup": read_powerup(signoff / "lna/spec/powerup", rows["power"], rows["stability"]),
        "enable": read_enable(signoff / "lna/spec/enable", signoff / "lna/spec/enable_off", own_rows),
        "onset": read_onset(signoff / "lna/spec/onset", own_rows["onset"]),
        "onset_limit": own_limits["onset"]["min"],
        "overshoot": read_overshoot(root / "doc/onset-overshoot.csv"),
        "records": read_records(root / "doc/record"),
        "diagram": read_diagram(root / "README.md"),
        "coils": read_coils(root / "spice/lna.spice"),
        "core_png": check_png(root / "doc/lna_core.png"),
        "bias_curve": read_bias_curve(root / "doc/record/bias_curve_typ.csv")[0],
        "own_rows": own_rows,
        "own_limits": own_limits,
        "reference": read_reference(signoff / "lna/spec/ref", own_rows),
        "ref_rows": ref_rows,
        "ref_status": ref_status,
        "ref_area": read_area(signoff / "lna_ref/report.json", "lna_ref"),
        "core_area": read_area(signoff / "lna_core/report.json", "lna_core"),
        "ref_png": check_png(root / "doc/lna_ref.png"),
    }
