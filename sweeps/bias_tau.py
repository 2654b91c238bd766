import argparse
import sys

import numpy as np

from rfmeas.files import MeasurementError
from rfmeas.wrdata import column, read_wrdata, scale
from sim.run import CORNERS, ROOT, RunError, deck, run

# the settling of the collector current is dominated by one pole, so its time constant follows from the
# frequency where the response to the reference current has fallen by 3 dB
DROP = 1 / np.sqrt(2)


def time_constant(frequency, response):
    """tau of the dominant pole, from the first -3 dB crossing of a low-pass response"""
    below = np.flatnonzero(response <= DROP * response[0])
    if not below.size:
        raise MeasurementError(f"the response does not fall by 3 dB up to {frequency[-1]:g} Hz")
    i = below[0]
    if i == 0:
        raise MeasurementError(f"the response is already 3 dB down at {frequency[0]:g} Hz")
    if np.any(response[:i] > 1.05 * response[0]):
        raise MeasurementError("the response peaks before it falls, so it has no single dominant pole")

    # interpolate on log frequency and log magnitude
    x = np.log(frequency[i - 1:i + 1])
    y = np.log(response[i - 1:i + 1])
    corner = np.exp(x[0] + (np.log(DROP * response[0]) - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))
    return 1 / (2 * np.pi * corner)


def bias_tau(netlist, corner, folder):
    run(deck(ROOT / "sweeps/bias_tau.sp", netlist, **CORNERS[corner]), folder, "bias_tau")
    table = read_wrdata(folder / "bias_tau.dat")
    return time_constant(scale(table, "frequency"), column(table, "ic1"))


def main():
    parser = argparse.ArgumentParser(prog="python3 -m sweeps.bias_tau")
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/lna_core.spice"))
    parser.add_argument("--build", default=str(ROOT / "build/bias_tau"))
    args = parser.parse_args()
    print(f"stage-1 bias time constant, from the collector current's response to iref1 ({args.netlist})")
    try:
        for corner in CORNERS:
            tau = bias_tau(args.netlist, corner, ROOT / args.build / corner)
            print(f"{corner:5} vdd {CORNERS[corner]['vdd']:.2f} V, {CORNERS[corner]['temp']:g} C: tau {tau * 1e9:.1f} ns")
    except (RunError, MeasurementError) as error:
        sys.exit(f"bias_tau: {error}")


if __name__ == "__main__":
    main()
