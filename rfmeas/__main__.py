import argparse
import sys

from .files import MeasurementError
from .enable import SETTLED_WINDOWS, measure_enable
from .noise import measure_nf
from .power import available_power_dbm, measure_onset, measure_p1db, measure_tone
from .sparam import measure_sp, measure_tempco


def dbm_list(text):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a comma-separated list of dBm values: '{text}'") from None


def run_sp(args):
    return measure_sp(args.file, args.freq, args.band_lo, args.band_hi)


def run_nf(args):
    return measure_nf(args.file, args.freq, args.rs)


def run_tone(args):
    pin_dbm = args.pin_dbm if args.vs_peak is None else float(available_power_dbm(args.vs_peak, args.rs))
    return measure_tone(args.file, args.freq, pin_dbm, args.from_ns, args.to_ns, args.rl, args.out)


def run_p1db(args):
    figures = measure_p1db(args.file, args.freq, args.powers, args.step_ns, args.settle_ns,
                           args.start_ns, args.rl, args.out, args.vce, args.breakdown, args.max_drift_db)
    if figures.get("pin_bv_bound"):
        print(f"rfmeas p1db: note: no step reaches breakdown, so pin_bv_dbm is the sweep's end,"
              f" {figures['pin_bv_dbm']:g} dBm, a lower bound", file=sys.stderr)
    return figures


def run_onset(args):
    return measure_onset(args.file, args.breakdown, args.vce, args.amplitude, args.rs)


def run_enable(args):
    figures = measure_enable(args.reference, args.on, args.off, args.freq, args.edge_ns, args.from_ns, args.periods,
                             args.step_ns, args.tolerance_db, args.tolerance_deg, args.currents, args.fraction)
    if figures["t_on_bound"]:
        print(f"rfmeas enable: note: the gain left the window within {SETTLED_WINDOWS} windows of the record's end,"
              f" so t_on_ns, {figures['t_on_ns']:g} ns, is a lower bound", file=sys.stderr)
    if figures["t_off_bound"]:
        print(f"rfmeas enable: note: a stage current is still over its share of the on current at the record's end,"
              f" so t_off_ns, {figures['t_off_ns']:g} ns, is a lower bound", file=sys.stderr)
    return figures


def run_tempco(args):
    return measure_tempco(args.files, args.freq)


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m rfmeas",
                                     description="figures from ngspice bench output, as 'name = value' lines")
    commands = parser.add_subparsers(dest="command", required=True)

    sp = commands.add_parser("sp", help="gain, match and stability from a wrs2p Touchstone file")
    sp.add_argument("file", metavar="FILE")
    sp.add_argument("--freq", type=float, default=8.7e9, help="Hz, for s21_db (default 8.7e9)")
    sp.add_argument("--band-lo", type=float, default=8.4e9, help="Hz, for s11_db and s22_db (default 8.4e9)")
    sp.add_argument("--band-hi", type=float, default=9.0e9, help="Hz, for s11_db and s22_db (default 9.0e9)")
    sp.set_defaults(run=run_sp)

    nf = commands.add_parser("nf", help="noise figure from a wrdata file of inoise_spectrum")
    nf.add_argument("file", metavar="FILE")
    nf.add_argument("--rs", type=float, default=50.0, help="source resistance, ohm (default 50)")
    nf.add_argument("--freq", type=float, default=8.7e9, help="Hz (default 8.7e9)")
    nf.set_defaults(run=run_nf)

    tone = commands.add_parser("tone", help="gain from a single-tone transient record")
    tone.add_argument("file", metavar="FILE")
    tone.add_argument("--freq", type=float, default=8.7e9, help="Hz (default 8.7e9)")
    drive = tone.add_mutually_exclusive_group(required=True)
    drive.add_argument("--pin-dbm", type=float, help="available source power, dBm")
    drive.add_argument("--vs-peak", type=float, help="peak source EMF, V (available power taken with --rs)")
    tone.add_argument("--from-ns", type=float, required=True, help="fit window start, ns")
    tone.add_argument("--to-ns", type=float, required=True, help="fit window end, ns")
    tone.add_argument("--rs", type=float, default=50.0, help="source resistance, ohm (default 50)")
    tone.add_argument("--rl", type=float, default=50.0, help="load resistance, ohm (default 50)")
    tone.add_argument("--out", default="v(rfout)", help="output column (default v(rfout))")
    tone.set_defaults(run=run_tone)

    p1db = commands.add_parser("p1db", help="1 dB compression from a stepped-power transient record")
    p1db.add_argument("file", metavar="FILE")
    p1db.add_argument("--freq", type=float, default=8.7e9, help="Hz (default 8.7e9)")
    p1db.add_argument("--step-ns", type=float, required=True, help="length of each power step, ns")
    p1db.add_argument("--settle-ns", type=float, required=True, help="start of each step left out of the fit, ns")
    p1db.add_argument("--powers", type=dbm_list, required=True,
                      help="available source power of each step, dBm, comma-separated and rising")
    p1db.add_argument("--start-ns", type=float, default=0.0, help="start of the first step, ns (default 0)")
    p1db.add_argument("--rl", type=float, default=50.0, help="load resistance, ohm (default 50)")
    p1db.add_argument("--out", default="v(rfout)", help="output column (default v(rfout))")
    p1db.add_argument("--vce", nargs="+", action="extend", default=[], metavar="COLUMN",
                      help="V_CE column of each stage in order, reported as vceN_peak_v over the compressed step")
    p1db.add_argument("--breakdown", metavar="FILE",
                      help="wrdata file of a collector sweep with columns vceN and driveN for each stage;"
                           " adds bvN_v, bv_sweep_v (the highest V_CE it reached), pin_bv_dbm (the input power"
                           " at which a stage's peak V_CE first reaches its bvN_v; the last step's power and"
                           " pin_bv_bound = 1 where none does), and soa_margin_db = pin_bv_dbm - ip1db_dbm")
    p1db.add_argument("--max-drift-db", type=float,
                      help="largest gain change allowed between the halves of a step's fit window, dB")
    p1db.set_defaults(run=run_p1db)

    onset = commands.add_parser("onset", help="breakdown margin under a tone switched on within the record")
    onset.add_argument("file", metavar="FILE", help="wrdata of the tone's source envelope and each stage's V_CE")
    onset.add_argument("--breakdown", metavar="FILE", required=True,
                       help="wrdata file of a collector sweep with columns vceN and driveN for each stage")
    onset.add_argument("--vce", nargs="+", action="extend", required=True, metavar="COLUMN",
                       help="V_CE column of each stage in order")
    onset.add_argument("--amplitude", default="v(amp)",
                       help="column of the source EMF's envelope, zero before the onset (default v(amp))")
    onset.add_argument("--rs", type=float, default=50.0, help="source resistance, ohm (default 50)")
    onset.set_defaults(run=run_onset)

    enable = commands.add_parser("enable", help="turn-on and turn-off times from three transient records")
    enable.add_argument("reference", metavar="REFERENCE", help="wrdata of v(src) and v(rfout) with en held high")
    enable.add_argument("on", metavar="ON", help="wrdata of v(src) and v(rfout) with en rising at the edge")
    enable.add_argument("off", metavar="OFF", help="wrdata of the stage currents with en falling at the edge")
    enable.add_argument("--freq", type=float, default=8.7e9, help="Hz (default 8.7e9)")
    enable.add_argument("--edge-ns", type=float, required=True, help="time of en's edge in ON and OFF, ns")
    enable.add_argument("--from-ns", type=float, required=True, help="start of the reference's windows, ns")
    enable.add_argument("--periods", type=int, default=17, help="periods of the tone in a gain window (default 17)")
    enable.add_argument("--step-ns", type=float, default=1.0, help="step between gain windows, ns (default 1)")
    enable.add_argument("--tolerance-db", type=float, default=0.1, help="gain window, dB (default 0.1)")
    enable.add_argument("--tolerance-deg", type=float, default=1.0, help="phase window, degrees (default 1)")
    enable.add_argument("--currents", nargs="+", required=True, metavar="COLUMN", help="stage current columns of OFF")
    enable.add_argument("--fraction", type=float, default=0.01,
                        help="share of the on current below which a stage is off (default 0.01)")
    enable.set_defaults(run=run_enable)

    tempco = commands.add_parser("tempco", help="spread of S21 over Touchstone files at several temperatures")
    tempco.add_argument("files", nargs="+", metavar="FILE")
    tempco.add_argument("--freq", type=float, default=8.7e9, help="Hz (default 8.7e9)")
    tempco.set_defaults(run=run_tempco)
    return parser


def glue_powers(argv):
    # argparse reads a list such as "-40,-30" as an unknown option, so join it to its flag
    glued = []
    for token in argv:
        if glued and glued[-1] == "--powers":
            glued[-1] = f"--powers={token}"
        else:
            glued.append(token)
    return glued


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = build_parser().parse_args(glue_powers(argv))
    try:
        figures = args.run(args)
    except MeasurementError as error:
        print(f"rfmeas {args.command}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
