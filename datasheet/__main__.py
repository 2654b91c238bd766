import argparse
import sys
from pathlib import Path

from . import DatasheetError, build

ROOT = Path(__file__).resolve().parents[1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m datasheet",
                                     description="doc/datasheet.md and its plots from the sign-off and the record")
    parser.add_argument("--root", type=Path, default=ROOT, help="project folder that holds build/ and doc/record/")
    parser.add_argument("--out", type=Path, help="folder for datasheet.md and datasheet/ (default ROOT/doc)")
    args = parser.parse_args(argv)
    try:
        path = build(args.root, args.out or args.root / "doc")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"{path} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
