"""Release threshold and supply current of the detector against a hand calculation and an operating point."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from rickl.benches import ngspice
from rickl.checks.pnp_array import BOLTZMANN, CHARGE, EMISSION, KELVIN
from rickl.layout.poly_string import resistance
from rickl.params import Detector

ROOT = Path(__file__).resolve().parents[2]
REFERENCE_CURRENT = 20e-9
ROOM = 27
VRELEASE_TOLERANCE = 0.05
IQ_TOLERANCE = 0.02
PNP_HEADER = ("temp_C", "veb_sch_V", "veb_ext_V", "vt_ln8_mV", "delta_hand_mV", "delta_sch_mV", "delta_ext_mV")
SUPPLY = "vdd"


class CheckError(Exception):
    """An input that the check cannot read."""


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def hand_vrel(veb, delta, ratio, r2, celsius=ROOM):
    """Rail at which both branches carry delta / r2: VBE of the single unit at that current plus ratio x delta.

    veb is the single unit's VBE at 20 nA and delta the VBE difference of one and eight units at equal current.
    """
    if not (veb > 0 and delta > 0 and ratio > 0 and r2 > 0):
        raise CheckError(f"hand vrel needs positive inputs, got veb {veb}, delta {delta}, ratio {ratio}, r2 {r2}")
    current = delta / r2
    veb_at_current = veb + EMISSION * thermal_voltage(celsius) * math.log(current / REFERENCE_CURRENT)
    return veb_at_current + ratio * delta


def read_pnp_report(path, celsius=ROOM):
    """Schematic VBE (V) and delta-VBE (V) at one temperature from the PNP array's characterisation report."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no PNP report {path}; run make characterise-pnp-array first")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != PNP_HEADER:
        raise CheckError(f"{path} does not start with the columns {' '.join(PNP_HEADER)}")
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(PNP_HEADER) or not re.fullmatch(r"-?\d+", words[0]):
            continue
        if int(words[0]) == celsius:
            try:
                return float(words[1]), float(words[5]) / 1000
            except ValueError:
                raise CheckError(f"{path}: garbled line {line!r}") from None
    raise CheckError(f"{path} has no line at {celsius} C")


def read_figure(path, row, where):
    """One value of a signoff values.csv by row and place."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no values table {path}")
    with open(path, newline="") as handle:
        found = [line for line in csv.DictReader(handle) if line.get("row") == row and line.get("where") == where]
    if len(found) != 1:
        raise CheckError(f"{path} holds {len(found)} values of row {row} at {where}, not one")
    try:
        return float(found[0]["value"])
    except (TypeError, ValueError):
        raise CheckError(f"{path}: row {row} at {where} is not a number: {found[0].get('value')!r}") from None


def split_supply(text, cell="detector"):
    """The cell's netlist with a 0 V source in every branch that leaves the supply, and the sources' names."""
    lines, sources, inside = [], [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
            lines.append(line)
            continue
        if inside and words[:1] == [".ends"]:
            lines += [f"v{name} {SUPPLY} {SUPPLY}_{name} 0" for name in sources]
            inside = False
        elif inside and words and words[0][0].lower() in "xmr" and SUPPLY in words[1:]:
            name = words[0].lower()
            end = next((index for index, word in enumerate(words[1:], 1) if "=" in word), len(words))
            words = [f"{SUPPLY}_{name}" if (index < end - 1 and word == SUPPLY) else word
                     for index, word in enumerate(words)]
            sources.append(name)
            line = " ".join(words)
        lines.append(line)
    if not sources:
        raise CheckError(f"no branch of .subckt {cell} leaves {SUPPLY}")
    return "\n".join(lines) + "\n", sources


def branch_currents(netlist, header, folder, vdd):
    """Current of every supply branch at a DC operating point, in amperes, by instance name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, sources = split_supply(Path(netlist).read_text())
    (folder / "cells.spice").write_text(text)
    prints = "\n".join(f"print i(v.xdut.v{name})" for name in sources)
    deck = (f"Detector supply branches at {vdd} V\n.include {Path(header).resolve()}\n.include cells.spice\n"
            f"vsupply vdd 0 {vdd}\nxdut vdd valid 0 detector\n"
            f".control\nset num_threads=1\nop\n{prints}\n.endc\n.end\n")
    (folder / "deck.sp").write_text(deck)
    output = ngspice.run(folder, timeout=300)
    currents = {}
    for name in sources:
        match = re.search(rf"^i\(v\.xdut\.v{re.escape(name)}\)\s*=\s*(\S+)", output, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise CheckError(f"the operating point printed no current for branch {name}")
        currents[name] = float(match.group(1))
    return currents


def within(measured, expected, tolerance):
    return abs(measured / expected - 1) <= tolerance


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.checks.detector")
    parser.add_argument("values", help="spec/values.csv of a detector run on the schematic")
    parser.add_argument("--pnp", default="build/characterise/pnp_array/report.txt")
    parser.add_argument("--netlist", default="cells/detector.spice")
    parser.add_argument("--header", help="model header of a tt run (default: the release run's own)")
    parser.add_argument("--run", default="build/characterise/detector")
    args = parser.parse_args(argv)
    params = Detector()
    try:
        # Release threshold against the hand value at tt
        veb, delta = read_pnp_report(args.pnp)
        r2 = resistance(params.r2, temp=ROOM)
        expected = hand_vrel(veb, delta, params.ratio, r2)
        measured = read_figure(args.values, "release", "tt")
        vrel_ok = within(measured, expected, VRELEASE_TOLERANCE)
        print(f"detector: hand vrel {expected:.4f} V from veb {1000 * veb:.1f} mV, delta {1000 * delta:.2f} mV, "
              f"R1/R2 {params.ratio:.4g}, R2 {r2 / 1e6:.3f} MOhm")
        print(f"detector: vrel {'PASS' if vrel_ok else 'FAIL'}: {measured:.4f} V at tt, "
              f"{100 * (measured / expected - 1):+.2f}% against the hand value, limit {100 * VRELEASE_TOLERANCE:.0f}%")

        # Quiescent current against the branch currents of an operating point at tt
        header = Path(args.header) if args.header else Path(args.values).parent / "release" / "tt" / "header.spice"
        if not header.is_file():
            raise CheckError(f"no model header {header}")
        iq = read_figure(args.values, "quiescent", "tt") * 1e-9
        currents = branch_currents(args.netlist, header, args.run, 1.2)
        total = sum(currents.values())
        for name, current in sorted(currents.items(), key=lambda item: -item[1]):
            print(f"detector: branch {name} {1e9 * current:.2f} nA")
        iq_ok = within(iq, total, IQ_TOLERANCE)
        print(f"detector: iq {'PASS' if iq_ok else 'FAIL'}: {1e9 * iq:.2f} nA from the release bench against "
              f"{1e9 * total:.2f} nA, the sum of {len(currents)} branches at an operating point, "
              f"limit {100 * IQ_TOLERANCE:.0f}%")
    except (CheckError, ngspice.NgspiceError, OSError) as error:
        print(f"detector: ERROR {error}")
        return 2
    return 0 if vrel_ok and iq_ok else 1


if __name__ == "__main__":
    sys.exit(main())
