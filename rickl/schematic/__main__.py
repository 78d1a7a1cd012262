"""Write a block's schematic and symbol from its parameter file."""

import argparse
import sys
from pathlib import Path

from rickl import sizes
from rickl.schematic import detector
from rickl.schematic.rectifier import schematic, symbol


def source_name(path):
    """The parameter file as the generated files name it, relative to the project where it lies inside."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(sizes.ROOT))
    except ValueError:
        return path.name


def write(size, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = source_name(size.path)
    written = []
    for suffix, text in ((".sch", schematic(size.params, source)), (".sym", symbol(size.params, source))):
        path = folder / f"{size.name}{suffix}"
        path.write_text(text)
        written.append(path)
    return written


def write_detector(folder):
    """The detector's views from Detector(), with its generated divider string."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in detector.views().items():
        path = folder / name
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.schematic")
    parser.add_argument("--size", default=str(sizes.BASELINE), help="parameter file (default: the baseline)")
    parser.add_argument("--detector", action="store_true", help="write the detector's views from Detector()")
    parser.add_argument("--out", default="build/xschem", help="folder for the .sch and .sym")
    args = parser.parse_args(argv)
    if args.detector:
        for path in write_detector(args.out):
            print(f"writing {path}")
        return 0
    try:
        size = sizes.read(args.size)
    except sizes.SizeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for path in write(size, args.out):
        print(f"writing {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
