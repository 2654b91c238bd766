import argparse
import sys
from pathlib import Path

from . import plots
from .inputs import DatasheetError, read_bias_curve

ROOT = Path(__file__).resolve().parents[1]
SOURCE = "make bias-curve, extracted core (IIP3 from the model)"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m datasheet.bias_curve",
                                     description="plot of the bias-curve record against the reference current")
    parser.add_argument("--record", type=Path, default=ROOT / "doc/record/bias_curve_typ.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet/bias_curve.png")
    args = parser.parse_args(argv)
    try:
        curve, _ = read_bias_curve(args.record)
    except DatasheetError as error:
        print(f"datasheet.bias_curve: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    print(f"{plots.bias_curve_plot(args.out, curve, SOURCE)} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
