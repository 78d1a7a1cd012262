"""Write the reference cells, or a block of a parameter file, as GDS."""

import argparse
import sys
from pathlib import Path

from rickl.layout.detector import detector
from rickl.layout.draw import new_layout
from rickl.layout.guard_ring import guard_ring
from rickl.layout.mim_array import mim_array
from rickl.layout.mos import mos
from rickl.layout.native_diode import native_diode
from rickl.layout.pnp_array import pnp_array
from rickl.layout.poly_string import poly_string
from rickl.layout.rectifier import rectifier
from rickl import sizes
from rickl.params import MOS_REFERENCES, Detector, GuardRing, MimArray, NativeDiode, PnpArray, PolyString


def build_native_diode(layout):
    return native_diode(layout, NativeDiode(w=3.0, l=0.9, fingers=2))


def build_native_diode_ring(layout):
    return guard_ring(build_native_diode(layout), GuardRing(), name="native_diode_ring")


def build_mim_array(layout):
    return mim_array(layout, MimArray(unit_w=11.0, unit_l=11.0, rows=2, columns=2))


# String cells of the reference cells, with their parameter sets
STRINGS = {"poly_string": {"poly_string_core": PolyString(width=0.35, length=58.75, segments=60, taps=(10,))}}


def build_poly_string(layout):
    (name, params), = STRINGS["poly_string"].items()
    return guard_ring(poly_string(layout, params, name=name), GuardRing(), name="poly_string")


def build_pnp_array(layout):
    return pnp_array(layout, PnpArray(unit=0.68, rows=3, columns=3))


def build_detector(layout):
    return detector(layout, Detector())


def build_rectifier(layout):
    return rectifier(layout, sizes.baseline().params)


CELLS = {
    "native_diode": build_native_diode,
    "native_diode_ring": build_native_diode_ring,
    "mim_array": build_mim_array,
    "rectifier": build_rectifier,
    "poly_string": build_poly_string,
    "pnp_array": build_pnp_array,
    "detector": build_detector,
}


def reference_mos(name):
    def build(layout):
        return mos(layout, MOS_REFERENCES[name], name=name)
    return build


CELLS.update({name: reference_mos(name) for name in MOS_REFERENCES})


def write(name, folder):
    layout = new_layout()
    top = CELLS[name](layout)
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    top.write(str(path))
    return path


def write_size(size, folder):
    layout = new_layout()
    top = rectifier(layout, size.params, name=size.name)
    path = Path(folder) / f"{size.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    top.write(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.build")
    parser.add_argument("cells", nargs="*", help="cells to write (default: all)")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--size", help="parameter file of a block to write in place of the reference cells")
    args = parser.parse_args(argv)
    if args.size:
        if args.cells:
            parser.error("give either cells or --size")
        try:
            size = sizes.read(args.size)
        except sizes.SizeError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        print(f"writing {write_size(size, args.out)}")
        return 0
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; known: {', '.join(CELLS)}")
    for name in args.cells or CELLS:
        print(f"writing {write(name, args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
