import json
import sys
from pathlib import Path

ROWS = [("S21 at 8.7 GHz", "s21_model_db", "s21_transistor_db", "dB"),
        ("NF at 8.7 GHz", "nf_model_db", "nf_transistor_db", "dB"),
        ("IIP3 at 8.7 GHz", "iip3_dbm", "iip3_transistor_dbm", "dBm"),
        ("one evaluation", "model_seconds", "ac_seconds", "s")]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m model.report FOLDER/model.json", file=sys.stderr)
        return 2
    path = Path(argv[0])
    try:
        figures = json.loads(path.read_text())["figures"]
        lines = [f"{'':18}{'model':>10}{'transistors':>13}"]
        for label, model, transistors, unit in ROWS:
            lines.append(f"{label:18}{figures[model]:10.3f}{figures[transistors]:13.3f}  {unit}")
        lines.append(f"S21 error {figures['s21_error_db']:.3f} dB; the model takes {figures['time_ratio']:.3f}"
                     " of the time of the transistor AC run (400 points, 0.1 to 40 GHz)")
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"model.report: {path}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
