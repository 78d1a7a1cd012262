"""Parameter sets of the rectifier's behavioural model from the extracted table."""

import argparse
import datetime
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy

from rickl.model import rectifier_model as model
from rickl.model import runs
from rickl.model.rectifier_table import TABLE, TableError, read

CARDS = Path(__file__).resolve().parents[2] / "veriloga" / "rectifier_models.spice"
COMMAND = "python -m rickl.model.rectifier_fit"

# The cold start that the tracking check judges is kept out of the fit of cout
T90_POINT = ("tt", 0.35, 1e6)
ITERATIONS = 60


class FitError(Exception):
    """The table cannot give a parameter set."""


def fit_points(rows, corner):
    return [row for row in rows if row["corner"] == corner and row["use"] == "fit"]


def per_amplitude(rows):
    """Open-circuit voltage, output resistance and diode voltage at each amplitude with three loads or more.

    The drop from the open-circuit voltage is linear in the three for a fixed saturation current.
    """
    found = {}
    for amp in sorted({row["amplitude"] for row in rows}):
        points = [row for row in rows if row["amplitude"] == amp]
        if len(points) < 3:
            continue
        currents = numpy.array([row["vout"] / row["load"] for row in points])
        matrix = numpy.column_stack([numpy.ones(len(points)), -currents, -numpy.log1p(currents / model.ISAT)])
        solution, *_ = numpy.linalg.lstsq(matrix, numpy.array([row["vout"] for row in points]), rcond=None)
        voc, rout, vd = solution.tolist()
        if voc <= 0 or rout <= 0 or vd <= 0:
            raise FitError(f"no open-circuit voltage, output resistance and diode voltage at {amp:g} V")
        found[amp] = (voc, rout, vd)
    return found


def residuals(values, names, base, rows):
    """Relative output errors of a set whose named parameters take values."""
    p = replace(base, **dict(zip(names, values)))
    errors = []
    for row in rows:
        try:
            vout = model.steady(p, row["amplitude"], row["load"])[0]
        except (model.ModelError, OverflowError, ValueError):
            vout = 0.0
        errors.append(vout / row["vout"] - 1)
    return numpy.array(errors)


def least_squares(names, base, rows):
    """Levenberg-Marquardt on the named parameters of base."""
    values = numpy.array([getattr(base, name) for name in names], dtype=float)
    error = residuals(values, names, base, rows)
    damping = 1e-3
    for _ in range(ITERATIONS):
        jacobian = numpy.empty((len(rows), len(names)))
        for index in range(len(names)):
            shifted = values.copy()
            delta = 1e-6 * max(1.0, abs(values[index]))
            shifted[index] += delta
            jacobian[:, index] = (residuals(shifted, names, base, rows) - error) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        step = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal) + 1e-12), -gradient)
        trial = values + step
        trial_error = residuals(trial, names, base, rows)
        if trial_error @ trial_error < error @ error:
            values, error = trial, trial_error
            damping = max(damping / 3, 1e-9)
        else:
            damping *= 5
        if numpy.linalg.norm(step) < 1e-10:
            break
    return replace(base, **dict(zip(names, values.tolist())))


def fit_power(p, rows, names):
    """kin and the loss terms by linear least squares on the relative input power."""
    matrix, target = [], []
    for row in rows:
        amp = model.amplitude(row["amplitude"])
        x = amp - model.AREF
        delivered = model.current(p, amp, row["vout"]) * model.open_circuit(p, amp)
        terms = {"kin": delivered, "gloss0": 0.5 * amp * amp, "gloss1": 0.5 * amp * amp * x}
        fixed = sum(getattr(p, name) * terms[name] for name in terms if name not in names)
        matrix.append([terms[name] / row["pin"] for name in names])
        target.append(1 - fixed / row["pin"])
    solution, *_ = numpy.linalg.lstsq(numpy.array(matrix), numpy.array(target), rcond=None)
    return replace(p, **dict(zip(names, solution.tolist())))


def fit_cout(p, rows):
    """Output capacitance that matches the cold starts of the points, by bisection on their mean error."""
    timed = [row for row in rows if row["t90"] is not None
             and (row["corner"], row["amplitude"], row["load"]) != T90_POINT]
    if not timed:
        return p

    def error(cout):
        candidate = replace(p, cout=cout)
        total = 0.0
        for row in timed:
            found = model.t90(candidate, row["amplitude"], row["load"])
            total += math.log((found if found else 1e-3) / (1e-6 * row["t90"]))
        return total / len(timed)

    low, high = 1e-12, 200e-12
    for _ in range(30):
        middle = math.sqrt(low * high)
        if error(middle) < 0:
            low = middle
        else:
            high = middle
    return replace(p, cout=math.sqrt(low * high))


def start(rows):
    """A first set from the per-amplitude figures of the rows."""
    found = per_amplitude(rows)
    if len(found) < 2:
        raise FitError("the first set needs two amplitudes with three loads or more")
    amps = numpy.array(sorted(found)) - model.AREF
    voc = numpy.array([found[amp][0] for amp in sorted(found)])
    rout = numpy.log([found[amp][1] for amp in sorted(found)])
    vd = numpy.array([found[amp][2] for amp in sorted(found)])
    degree = min(2, len(amps) - 1)
    voc_fit = numpy.polyfit(amps, voc, degree)[::-1].tolist() + [0.0] * (2 - degree)
    rout_fit = numpy.polyfit(amps, rout, degree)[::-1].tolist() + [0.0] * (2 - degree)
    vd_fit = numpy.polyfit(amps, vd, 1)[::-1].tolist()
    return model.Parameters(*voc_fit, *rout_fit, *vd_fit)


def fit_set(rows, corner, base=None):
    """Fit one corner's set; a set with one amplitude keeps base's amplitude terms."""
    points = fit_points(rows, corner)
    amplitudes = {row["amplitude"] for row in points}
    if len({row["load"] for row in points}) < 2:
        raise FitError(f"{corner}: the fit needs two loads or more")
    if len(points) < 3:
        raise FitError(f"{corner}: the fit needs three points or more")
    if base is None:
        first = start(points)
        names = ["voc0", "voc1", "voc2", "lrout0", "lrout1", "lrout2", "vd0", "vd1"]
        power = ["kin", "gloss0", "gloss1"]
    else:
        first = base
        names = ["voc0", "voc1", "lrout0", "lrout1", "vd0"] if len(amplitudes) > 1 else ["voc0", "lrout0", "vd0"]
        power = ["kin", "gloss0", "gloss1"] if len(amplitudes) > 1 else ["kin", "gloss0"]
    fitted = least_squares(names, first, points)
    fitted = fit_power(fitted, points, power)
    return fit_cout(fitted, [row for row in rows if row["corner"] == corner])


def fit_all(rows):
    corners = sorted({row["corner"] for row in rows})
    if "tt" not in corners:
        raise FitError("the table has no tt points")
    sets = {"tt": fit_set(rows, "tt")}
    for corner in corners:
        if corner != "tt":
            sets[corner] = fit_set(rows, corner, sets["tt"])
    return sets


def write(sets, path, stamp):
    lines = [f"* {stamp}",
             f"* isat = {model.ISAT:g} A and amin = {model.AMIN} V are fixed; aref = {model.AREF} V"]
    lines += [p.card(f"rectifier_{corner}") for corner, p in sorted(sets.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--out", default=str(CARDS))
    args = parser.parse_args(argv)
    try:
        rows = read(args.table)
        sets = fit_all(rows)
    except (TableError, FitError, numpy.linalg.LinAlgError) as error:
        print(f"{COMMAND}: ERROR {error}", file=sys.stderr)
        return 1
    stamp = (f"generated by {COMMAND} on {datetime.date.today().isoformat()} from {Path(args.table).name} "
             f"({runs.source(args.table)})")
    write(sets, args.out, stamp)
    for corner, p in sorted(sets.items()):
        print(f"{corner}: {p}")
    print(f"{COMMAND}: wrote {len(sets)} sets to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
