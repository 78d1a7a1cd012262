"""Extracted against schematic release, netlist variants."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from rickl.benches import raw
from rickl.benches.release import SLOW_SLOPE, Ramp, fall_rail, release_rail

TOP = 3.0
HOLD_LEVEL = 1.2


def strip_capacitors(text):
    return "\n".join(line for line in text.split("\n") if not line.startswith("C"))


def zero_junctions(text):
    return re.sub(r"\b(ad|as|pd|ps)=('[^']*'|\S+)", r"\1=0", text)


def one_finger(text):
    return re.sub(r" nf=\d+ ", " nf=1 ", text)


VARIANTS = {
    "extracted": ("extracted", []),
    "extracted, no capacitors": ("extracted", [strip_capacitors]),
    "extracted, no capacitors or junctions": ("extracted", [strip_capacitors, zero_junctions]),
    "schematic": ("schematic", []),
    "schematic, nf=1": ("schematic", [one_finger]),
    "schematic, nf=1, no junctions": ("schematic", [one_finger, zero_junctions]),
}


def run(source, folder, edits):
    """Copy one signoff sim run folder, edit its netlist and run its deck again."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    cells = folder / "cells.spice"
    text = cells.read_text()
    for edit in edits:
        text = edit(text)
    cells.write_text(text)
    (folder / "result.raw").unlink(missing_ok=True)
    with open(folder / "ngspice.log", "w") as log:
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    data = raw.read(folder / "result.raw")
    peak = Ramp(TOP, HOLD_LEVEL, SLOW_SLOPE).peak
    return release_rail(data, peak), fall_rail(data, peak)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/studies/detector_extraction/variants.py")
    parser.add_argument("runs", help="folder with extracted/ and schematic/ signoff sim runs")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    root = Path(args.runs)
    for corner in args.corners:
        for name, (netlist, edits) in VARIANTS.items():
            source = root / netlist / "spec" / "release" / corner
            if not source.is_dir():
                print(f"no run folder {source}", file=sys.stderr)
                return 2
            folder = root / "variants" / corner / re.sub(r"\W+", "_", name).strip("_")
            vrel, vfall = run(source, folder, edits)
            print(f"{corner:8s} {name:40s} vrel {vrel:.4f} V, hyst {1000 * (vrel - vfall):.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
