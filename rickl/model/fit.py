"""Effective Dickson parameters from the chain figures."""

import argparse
import csv
import datetime
import json
import math
import sys
from pathlib import Path

from rickl.model import dickson
from rickl.model.sweep import CHAIN_CSV, DIODE_CSV, STUDY

FIT_FILE = Path(__file__).resolve().parent / "dickson_fit.json"
FIT_POINT = {"process": "tt", "temp": 27.0, "freq": 900e6, "load": 1e6, "stages": 15, "amplitude": 0.35}
CHECK_AMPLITUDES = (0.30, 0.40)
CJ_GRID = [10 ** (-17 + index / 10) for index in range(41)]
RS_RANGE = (1e-3, 1e9)
BISECTIONS = 80
VTH_SCAN = 50


class FitError(Exception):
    """The tables do not hold what the fit needs, or the fit has no solution."""


def read_table(path):
    """Rows of a generated CSV, skipping its comment line."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from None
    rows = list(csv.DictReader(lines))
    if not rows:
        raise FitError(f"{path} has no rows")
    return rows


def source_line(path):
    with open(path) as handle:
        first = handle.readline().strip()
    return first.lstrip("# ") if first.startswith("#") else "unknown"


def matches(row, point):
    return all(math.isclose(float(row[key]), value, rel_tol=1e-6)
               for key, value in point.items() if key != "process") and row["process"] == point["process"]


def find_row(rows, point):
    found = [row for row in rows if matches(row, point)]
    if len(found) != 1:
        raise FitError(f"expected one chain row for {point}, found {len(found)}")
    return float(found[0]["vout"]), float(found[0]["pce"]) / 100


def solve_rs(vth, vout, point):
    """Rs that gives vout at the point, for a given Vth; the output falls as Rs rises."""
    low, high = map(math.log, RS_RANGE)
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        predicted, _ = dickson.output_voltage(point["stages"], point["load"], math.exp(middle), vth,
                                              point["amplitude"])
        if predicted > vout:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


def solve_point(vout, pce, cj, point):
    """Vth and Rs that give exactly vout and pce at the point for a fixed Cj."""
    omega = 2 * math.pi * point["freq"]
    ceiling = point["amplitude"] - vout / point["stages"]

    def shortfall(vth):
        rs = solve_rs(vth, vout, point)
        return dickson.efficiency(point["stages"], point["load"], rs, cj, omega, vth, vout) - pce

    # Scan Vth up to where Rs would vanish and bisect the first crossing
    previous = 0.0
    if shortfall(previous) >= 0:
        raise FitError("the model reaches the efficiency at zero Vth; no positive Vth fits")
    for index in range(1, VTH_SCAN):
        vth = ceiling * index / VTH_SCAN
        if shortfall(vth) >= 0:
            low, high = previous, vth
            for _ in range(60):
                middle = 0.5 * (low + high)
                if shortfall(middle) >= 0:
                    high = middle
                else:
                    low = middle
            vth = 0.5 * (low + high)
            return vth, solve_rs(vth, vout, point)
        previous = vth
    raise FitError(f"no Vth reaches {100 * pce:.2f}% with Cj = {cj:.3g} F")


def amplitude_errors(vth, rs, cj, rows):
    """Relative vout and pce errors at the check amplitudes."""
    errors = {}
    for amplitude in CHECK_AMPLITUDES:
        point = dict(FIT_POINT, amplitude=amplitude)
        vout, pce = find_row(rows, point)
        predicted, efficiency = dickson.predict(point["stages"], point["load"], rs, cj, vth, amplitude,
                                                point["freq"])
        errors[amplitude] = (predicted / vout - 1, efficiency / pce - 1)
    return errors


def corner_table(diodes):
    """Shift of the diode chord and capacitance of each process and temperature against tt, 27 C."""
    reference = [row for row in diodes if row["process"] == "tt" and float(row["temp"]) == 27]
    if len(reference) != 1:
        raise FitError("diode table has no single tt, 27 C row")
    reference = reference[0]
    table = []
    for row in diodes:
        table.append({
            "process": row["process"],
            "temp": float(row["temp"]),
            "vth_shift": float(row["vth"]) - float(reference["vth"]),
            "rs_scale": float(row["rs"]) / float(reference["rs"]),
            "cj_scale": float(row["cj"]) / float(reference["cj"]),
        })
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.model.fit",
                                     description="Fit effective Vth and Rs to the chain at tt, 1 MOhm, 350 mV")
    parser.add_argument("--tables", type=Path, default=STUDY, help="folder with the sweep tables")
    parser.add_argument("--out", type=Path, default=FIT_FILE, help="fit file to write")
    args = parser.parse_args(argv)

    try:
        chain = read_table(args.tables / CHAIN_CSV)
        diodes = read_table(args.tables / DIODE_CSV)

        # Read the fit point and the kit capacitance
        vout, pce = find_row(chain, FIT_POINT)
        print(f"fit point: vout {vout:.5f} V, pce {100 * pce:.3f}%", flush=True)
        reference = [row for row in diodes if row["process"] == "tt" and float(row["temp"]) == 27]
        if len(reference) != 1:
            raise FitError("diode table has no single tt, 27 C row")
        cj = float(reference[0]["cj"])
        print(f"kit capacitance of one diode at {reference[0]['reverse']} V reverse: {cj * 1e15:.3f} fF",
              flush=True)

        # Try pinning Cj with the check amplitudes instead
        print("pinning Cj with the check amplitudes:", flush=True)
        trials = []
        for trial_cj in CJ_GRID:
            try:
                vth, rs = solve_point(vout, pce, trial_cj, FIT_POINT)
            except FitError:
                continue
            errors = amplitude_errors(vth, rs, trial_cj, chain)
            cost = sum(a ** 2 + b ** 2 for a, b in errors.values())
            trials.append((cost, trial_cj, vth, rs, errors))
        if not trials:
            raise FitError("no Cj of the grid fits the point")
        cost, best_cj, best_vth, best_rs, best_errors = min(trials)
        edge = "at the lower end of the grid" if best_cj == trials[0][1] else "inside the grid"
        print(f"  best Cj {best_cj * 1e15:.3g} fF ({edge}), Vth {best_vth:.4f} V, Rs {best_rs:.0f} Ohm", flush=True)
        for amplitude, (vout_error, pce_error) in best_errors.items():
            print(f"  {amplitude:.2f} V: vout {100 * vout_error:+.1f}%, pce {100 * pce_error:+.1f}%", flush=True)

        # Fit Vth and Rs with the kit capacitance
        vth, rs = solve_point(vout, pce, cj, FIT_POINT)
        errors = amplitude_errors(vth, rs, cj, chain)
        print(f"fitted with kit Cj: Vth {vth:.4f} V, Rs {rs:.1f} Ohm, Cj {cj * 1e15:.3f} fF", flush=True)
        for amplitude, (vout_error, pce_error) in errors.items():
            print(f"  {amplitude:.2f} V: vout {100 * vout_error:+.1f}%, pce {100 * pce_error:+.1f}%", flush=True)
        corners = corner_table(diodes)
    except (FitError, ValueError, KeyError) as error:
        print(f"fit failed: {error}", file=sys.stderr)
        return 1

    # Write the fit file
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    record = {
        "made_by": f"python -m rickl.model.fit on {stamp}",
        "chain_table": source_line(args.tables / CHAIN_CSV),
        "diode_table": source_line(args.tables / DIODE_CSV),
        "fit_point": FIT_POINT,
        "vth": vth,
        "rs": rs,
        "cj": cj,
        "corners": corners,
    }
    args.out.write_text(json.dumps(record, indent=2) + "\n")
    print(f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
