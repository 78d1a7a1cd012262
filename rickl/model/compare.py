"""Reported rectifier figures against the fitted Dickson model."""

import argparse
import csv
import datetime
import json
import math
import sys
from pathlib import Path

from rickl.model import dickson
from rickl.model.fit import FIT_FILE

# Relative error bands, set from the fit point before any prediction was compared
VOUT_BAND = 0.15
PCE_BAND = 0.25

COLUMNS = ("corner", "process", "temp", "freq", "load", "stages", "amplitude", "vout", "pce")
NUMBERS = ("temp", "freq", "load", "stages", "amplitude", "vout", "pce")
OPTIONAL = ("pce",)


class InputError(Exception):
    """The figures or the fit file cannot be read."""


def load_fit(path=FIT_FILE):
    try:
        record = json.loads(Path(path).read_text())
        fit = {key: record[key] for key in ("vth", "rs", "cj", "corners", "fit_point")}
    except (OSError, ValueError, KeyError) as error:
        raise InputError(f"cannot read fit file {path}: {error}") from None
    return fit


def read_figures(path):
    """Rows of reported figures with every number parsed; lines starting with # are comments."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    reader = csv.DictReader(lines)
    missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise InputError(f"{path}: missing columns {', '.join(missing)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        point = {"corner": row["corner"].strip(), "process": row["process"].strip()}
        for column in NUMBERS:
            text = (row[column] or "").strip()
            if not text and column in OPTIONAL:
                point[column] = None
                continue
            try:
                value = float(text)
            except ValueError:
                raise InputError(f"{path} row {number}: {column} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise InputError(f"{path} row {number}: {column} is not finite: {text!r}")
            point[column] = value
        if point["stages"] != int(point["stages"]):
            raise InputError(f"{path} row {number}: stages is not a whole number")
        point["stages"] = int(point["stages"])
        rows.append(point)
    if not rows:
        raise InputError(f"{path}: no figures")
    return rows


def corner_offsets(fit, process, temp):
    """Chord shift and scales at a process and temperature, linear in temperature between table rows."""
    rows = sorted((row for row in fit["corners"] if row["process"] == process), key=lambda row: row["temp"])
    if not rows:
        raise InputError(f"no diode data for process {process!r}")
    if not rows[0]["temp"] <= temp <= rows[-1]["temp"]:
        raise InputError(f"temperature {temp} C is outside the diode data ({rows[0]['temp']} to {rows[-1]['temp']} C)")
    for below, above in zip(rows, rows[1:] + rows[-1:]):
        if below["temp"] <= temp <= above["temp"]:
            span = above["temp"] - below["temp"]
            weight = (temp - below["temp"]) / span if span else 0.0
            return {key: below[key] + weight * (above[key] - below[key])
                    for key in ("vth_shift", "rs_scale", "cj_scale")}
    raise InputError(f"no diode data at {process}, {temp} C")


def predict_point(fit, point):
    """Predicted vout in V and pce in % of one reported point."""
    offsets = corner_offsets(fit, point["process"], point["temp"])
    vout, efficiency = dickson.predict(point["stages"], point["load"], fit["rs"] * offsets["rs_scale"],
                                       fit["cj"] * offsets["cj_scale"], fit["vth"] + offsets["vth_shift"],
                                       point["amplitude"], point["freq"])
    return vout, 100 * efficiency


def is_fit_point(fit, point):
    return all(point[key] == value if key == "process" else math.isclose(point[key], value, rel_tol=1e-6)
               for key, value in fit["fit_point"].items())


def judge(fit, point):
    """Prediction, relative errors and verdict of one point."""
    result = dict(point, role="fit" if is_fit_point(fit, point) else "predicted")
    try:
        result["vout_model"], result["pce_model"] = predict_point(fit, point)
    except ValueError as error:
        result.update(vout_model=math.nan, pce_model=math.nan, vout_error=math.inf, pce_error=math.inf,
                      verdict="MISS", note=f"no prediction: {error}")
        return result
    result["vout_error"] = result["vout_model"] / point["vout"] - 1 if point["vout"] else math.inf
    if point["pce"] is None:
        # A row that reports only the output is judged on the output
        result["pce_error"] = 0.0
    else:
        result["pce_error"] = result["pce_model"] / point["pce"] - 1 if point["pce"] else math.inf
    inside = abs(result["vout_error"]) <= VOUT_BAND and abs(result["pce_error"]) <= PCE_BAND
    result["verdict"] = "PASS" if inside else "MISS"
    result["note"] = ""
    return result


def severity(result):
    return max(abs(result["vout_error"]) / VOUT_BAND, abs(result["pce_error"]) / PCE_BAND)


def describe(result):
    return (f"{result['corner']} {result['process']} {result['temp']:g} C, {result['freq'] / 1e6:g} MHz, "
            f"{result['load'] / 1e3:g} kOhm, {result['stages']} stages, {1e3 * result['amplitude']:g} mV")


def line(result):
    if result["pce"] is None:
        efficiency = f"pce not reported, model {result['pce_model']:6.2f}%"
    else:
        efficiency = (f"pce {result['pce']:6.2f}% model {result['pce_model']:6.2f}% "
                      f"{100 * result['pce_error']:+7.1f}%")
    text = (f"{describe(result):60s} vout {result['vout']:.4f} V model {result['vout_model']:.4f} V "
            f"{100 * result['vout_error']:+7.1f}%  {efficiency}  {result['verdict']}")
    if result["role"] == "fit":
        text += " (fit point)"
    if result["note"]:
        text += f" ({result['note']})"
    return text


def compare(fit, rows):
    results = [judge(fit, point) for point in rows]
    worst = max(results, key=severity)
    return results, worst


def write_comparison(path, results, command, stamp):
    fields = list(COLUMNS) + ["role", "vout_model", "vout_error", "pce_model", "pce_error", "verdict"]
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command} on {stamp}; "
                     f"bands: vout {100 * VOUT_BAND:g}%, pce {100 * PCE_BAND:g}% relative\n")
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        for result in results:
            row = dict(result)
            row.update(temp=f"{result['temp']:g}", freq=f"{result['freq']:g}", load=f"{result['load']:g}",
                       amplitude=f"{result['amplitude']:g}", vout=f"{result['vout']:.5f}",
                       pce="" if result["pce"] is None else f"{result['pce']:.3f}", vout_model=f"{result['vout_model']:.5f}",
                       pce_model=f"{result['pce_model']:.3f}", vout_error=f"{100 * result['vout_error']:+.1f}",
                       pce_error="" if result["pce"] is None else f"{100 * result['pce_error']:+.1f}")
            writer.writerow(row)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.model.compare",
                                     description="Compare reported vout and pce with the fitted Dickson model")
    parser.add_argument("figures", type=Path, help="CSV with columns " + ", ".join(COLUMNS))
    parser.add_argument("--fit", type=Path, default=FIT_FILE, help="fit file")
    parser.add_argument("--csv", type=Path, help="also write the comparison to this CSV")
    args = parser.parse_args(argv)

    try:
        fit = load_fit(args.fit)
        rows = read_figures(args.figures)
        print(f"model: Vth {fit['vth']:.4f} V, Rs {fit['rs']:.0f} Ohm, Cj {fit['cj'] * 1e15:.3f} fF; "
              f"bands: vout {100 * VOUT_BAND:g}%, pce {100 * PCE_BAND:g}%", flush=True)
        results, worst = compare(fit, rows)
    except InputError as error:
        print(f"compare failed: {error}", file=sys.stderr)
        return 2

    # Report every point, then the worst and the count
    for result in results:
        print(line(result), flush=True)
    misses = [result for result in results if result["verdict"] == "MISS"]
    print(f"worst: {describe(worst)}, vout {100 * worst['vout_error']:+.1f}%, pce {100 * worst['pce_error']:+.1f}%")
    if args.csv:
        command = "python -m rickl.model.compare " + " ".join(argv if argv is not None else sys.argv[1:])
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        write_comparison(args.csv, results, command, stamp)
        print(f"wrote {args.csv}")
    print(f"{len(results)} points, {len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
