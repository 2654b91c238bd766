import io

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from .inputs import CORNERS, NOMINAL

COLOURS = {"typ": "black", "slow": "tab:blue", "fast": "tab:red"}
BAND = (8.4, 9.0)
SIZE = (6.4, 4.0)
DPI = 100


def corner_label(corner):
    process, vdd, temp = NOMINAL[corner]
    return f"{corner} ({process}, {vdd:g} V, {temp:g} C)"


def new_axes():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return figure, axes


def save(figure, path, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # a 128-colour palette keeps a plot near 15 kB instead of 50 kB, and the file carries no date stamp
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=128, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE).save(path, optimize=True)
    return path


def sweep_plot(path, sweeps, column, ylabel, title, source):
    figure, axes = new_axes()
    axes.axvspan(*BAND, color="0.9", zorder=0)
    for corner in CORNERS:
        sweep = sweeps[corner]
        axes.plot(sweep["f_ghz"], sweep[column], color=COLOURS[corner], linewidth=1.2, label=corner_label(corner))
    axes.set_xlim(0, 40)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8)
    return save(figure, path, source)


def mu_plot(path, sweeps, source):
    figure, axes = new_axes()
    axes.axvspan(*BAND, color="0.9", zorder=0)
    axes.axhline(1.0, color="0.3", linestyle=":", linewidth=1.0, label="mu = 1")
    for corner in CORNERS:
        sweep = sweeps[corner]
        axes.plot(sweep["f_ghz"], sweep["mu"], color=COLOURS[corner], linewidth=1.2, label=corner_label(corner))
    top = max(float(np.max(sweeps[corner]["mu"])) for corner in CORNERS)
    axes.set_ylim(min(0.9, min(float(np.min(sweeps[corner]["mu"])) for corner in CORNERS) - 0.05), top * 1.05)
    axes.set_xlim(0, 40)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Rollett mu")
    axes.set_title("Stability factor mu", fontsize=10)
    axes.legend(fontsize=8)
    return save(figure, path, source)


def nf_plot(path, noise, source):
    figure, axes = new_axes()
    for corner in CORNERS:
        axes.plot(noise[corner]["f_ghz"], noise[corner]["nf_db"], color=COLOURS[corner], linewidth=1.2,
                  label=corner_label(corner))
    axes.axvline(8.7, color="0.5", linestyle=":", linewidth=1.0)
    axes.set_xlim(8.0, 9.5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    axes.set_title("Noise figure", fontsize=10)
    axes.legend(fontsize=8)
    return save(figure, path, source)


def compression_plot(path, compression, source):
    pin = compression["pin_dbm"]
    ip1db = compression["ip1db_dbm"]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI,
                                         gridspec_kw={"height_ratios": (3, 2)})
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.4, alpha=0.6)
        axes.axvline(ip1db, color="tab:red", linestyle=":", linewidth=1.0)
    top.plot(pin, compression["pout_dbm"], color="black", marker=".", markersize=4, linewidth=1.2,
             label="output power")
    small_signal = compression["gain_db"][0]
    top.plot(pin, pin + small_signal, color="0.5", linestyle="--", linewidth=0.8, label="small-signal gain line")
    op1db = float(np.interp(ip1db, pin, compression["pout_dbm"]))
    top.plot([ip1db], [op1db], "o", color="tab:red", label=f"IP1dB {ip1db:.2f} dBm")
    top.set_ylabel("Pout (dBm)")
    top.set_title(f"Compression at {corner_label('typ')}", fontsize=10)
    top.legend(fontsize=8)
    bottom.plot(pin, compression["gain_db"], color="black", marker=".", markersize=4, linewidth=1.2)
    bottom.set_xlabel("available input power (dBm)")
    bottom.set_ylabel("gain (dB)")
    return save(figure, path, source)


def model_plot(path, sweeps, source):
    figure, axes = new_axes()
    axes.axvspan(*BAND, color="0.9", zorder=0)
    for corner in CORNERS:
        sweep = sweeps[corner]
        axes.plot(sweep["f_ghz"], sweep["s21_db"], color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner_label(corner)}, transistors")
        axes.plot(sweep["f_ghz"], sweep["s21_model_db"], color=COLOURS[corner], linewidth=1.2, linestyle="--",
                  label=f"{corner}, model")
    axes.set_xlim(0, 40)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 (dB)")
    axes.set_title("S21 of the model (dashed) against the extracted transistors", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    return save(figure, path, source)


def enable_plot(path, records, point, source):
    """Turn-on gain against the gain with en held high, and the stage currents through turn-off."""
    from rfmeas.enable import reference_gain, windowed_gains
    from rfmeas.wrdata import column, scale

    reference = reference_gain(records["enable_ref"], 8.7e9, 8.0, 17, 0.1, 1.0)
    on = records["enable_on"]
    ends, gains = windowed_gains(scale(on, "time"), column(on, "v(src)"), column(on, "v(rfout)"), 8.7e9,
                                 2e-9, 17, 1e-9)
    off = records["enable_off"]
    time = scale(off, "time")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=DPI)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.4, alpha=0.6)
    upper.plot((ends - 2e-9) * 1e9, 20 * np.log10(np.abs(gains / reference)), color="black")
    upper.axhspan(-0.1, 0.1, color="0.85", zorder=0)
    upper.set_ylim(-3, 0.5)
    upper.set_xlabel("time after en rises (ns)")
    upper.set_ylabel("gain change (dB)")
    upper.set_title(f"Turn-on and turn-off at {point}")
    for name, label, colour in (("i(l.xlna.xlc1.lcoil)", "I_C1", "tab:blue"), ("i(l.xlna.xlc2.lcoil)", "I_C2", "tab:red")):
        lower.plot((time - 2e-9) * 1e9, column(off, name) * 1e3, color=colour, label=label, linewidth=0.8)
    lower.set_xlabel("time after en falls (ns)")
    lower.set_ylabel("collector coil current (mA)")
    lower.legend(loc="upper right", fontsize=8)
    return save(figure, path, source)


def bias_curve_plot(path, curve, source):
    iref = curve["iref_ua"]
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=(SIZE[0], 5.2), dpi=DPI)
    panels = [
        (axes[0, 0], "S21 at 8.7 GHz (dB)", [("s21_db", "S21", "black", "-")]),
        (axes[0, 1], "NF at 8.7 GHz (dB)", [("nf_db", "NF", "black", "-")]),
        (axes[1, 0], "input power (dBm)", [("ip1db_dbm", "IP1dB", "black", "-"),
                                            ("iip3_dbm", "IIP3, model, 200 MHz spacing", "tab:blue", "-"),
                                            ("iip3_transistor_dbm", "IIP3, transistors, 200 MHz spacing",
                                             "tab:blue", "--")]),
        (axes[1, 1], "supply power (mW)", [("power_mw", "supply power", "black", "-")]),
    ]
    for panel, ylabel, lines in panels:
        panel.grid(True, linewidth=0.4, alpha=0.6)
        panel.axvline(100, color="0.5", linestyle=":", linewidth=1.0)
        for column, label, colour, style in lines:
            panel.plot(iref, curve[column], color=colour, linestyle=style, marker=".", markersize=5,
                       linewidth=1.2, label=label)
        panel.set_ylabel(ylabel, fontsize=9)
        if len(lines) > 1:
            panel.legend(fontsize=7)
    for panel in axes[1]:
        panel.set_xlabel("reference current at 27 C (uA)", fontsize=9)
    figure.suptitle(f"Against the reference current (iref1 and iref2) at {corner_label('typ')}", fontsize=10)
    return save(figure, path, source)


def reference_plot(path, sweeps, source):
    """Both outputs of lna_ref against temperature at the three corners, with 100 uA PTAT."""
    figure, axes = new_axes()
    for corner in CORNERS:
        sweep = sweeps[corner]
        for name, style in (("iref1_ua", "-"), ("iref2_ua", "--")):
            label = f"{corner_label(corner)}, {name[:5]}" if name == "iref1_ua" else None
            axes.plot(sweep["temp"], sweep[name], style, color=COLOURS[corner], linewidth=1.0, label=label)
    temp = np.linspace(-40, 125, 50)
    axes.plot(temp, 100 * (temp + 273.15) / 300.15, ":", color="0.4", linewidth=1.0, label="100 uA PTAT")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("output current (uA)")
    axes.set_title("lna_ref outputs into the mirrors (solid iref1, dashed iref2)", fontsize=10)
    axes.legend(fontsize=7)
    return save(figure, path, source)
