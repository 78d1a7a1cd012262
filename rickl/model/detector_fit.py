"""Parameter sets of the detector's behavioural model from the extracted table."""

import argparse
import datetime
import math
import sys
from pathlib import Path

from rickl.benches.power_cycle import TAU as DECAY
from rickl.benches.release import SLOW_SLOPE
from rickl.model import detector_table, runs, tracking
from rickl.model.detector_table import COLD, HOT, TABLE, TableError
from rickl.model.osdi import OsdiError

CARDS = Path(__file__).resolve().parents[2] / "veriloga" / "detector_models.spice"
COMMAND = "python -m rickl.model.detector_fit"
ROUNDS = 6
ENDS = {COLD: "cold", HOT: "hot"}


class FitError(Exception):
    """The table cannot give a parameter set."""


def fall_delay(vrel, hyst, vfall):
    """Time from the slow ramp's falling threshold to valid's fall on the power cycle's decay, in s.

    vrel and vfall in V, hyst in mV.
    """
    threshold = vrel - 1e-3 * hyst
    if not (threshold > 0 and vfall > 0):
        raise FitError(f"no fall delay from a falling threshold of {threshold} V and vfall of {vfall} V")
    return DECAY * math.log(threshold / vfall)


def first_guess(row):
    """Parameters at one temperature from the slow and fast ramps, the power cycle and the held currents."""
    tau = max((row["vrel_fast"] - row["vrel"]) / (1e6 * row["slope"] * math.log(2)), 1e-9)
    tau_fall = max(fall_delay(row["vrel"], row["hyst"], row["vfall"]) / math.log(2), 1e-9)
    delay = SLOW_SLOPE * tau * math.log(2)
    late = SLOW_SLOPE * tau_fall * math.log(2)
    guess = {"vrel": row["vrel"] - delay, "hyst": max(1e-3 * row["hyst"] - delay - late, 0.0),
             "iq": 1e-9 * row["iq_1v2"], "nq": math.log(row["iq_1v5"] / row["iq_1v2"]) / math.log(1.5 / 1.2),
             "tau": tau, "tau_fall": tau_fall, "targets": (row["ipre_0v6"], row["ipre_0v8"])}
    guess.update(line_through(*guess["targets"]))
    return guess


def line_through(low, high):
    """Slope and knee of the current before release through its values in nA at 0.6 and 0.8 V."""
    if not 0 < low < high:
        raise FitError(f"the current before release must rise from 0.6 to 0.8 V, got {low} and {high} nA")
    slope = 1e-9 * (high - low) / 0.2
    return {"gpre": slope, "vpre": 0.8 - 1e-9 * high / slope}


def sets_of(rows):
    """{set: {temp: row}} of the fit's rows, each set at -40 and 125 C."""
    found = {}
    for row in rows:
        if row["use"] == "fit":
            found.setdefault(row["set"], {})[row["temp"]] = row
    for name, temps in found.items():
        if sorted(temps) != [COLD, HOT]:
            raise FitError(f"set {name} has fit rows at {sorted(temps)} C, not at {COLD:g} and {HOT:g} C")
    if not found:
        raise FitError("the table has no fit rows")
    return found


def card(name, parameters):
    values = []
    for key in ("vrel", "hyst", "iq", "nq", "gpre", "vpre", "tau", "tau_fall"):
        for temp, end in ENDS.items():
            values.append(f"{key}_{end}={parameters[temp][key]:.8g}")
    return f".model detector_{name} detector " + " ".join(values)


def write(sets, path, stamp):
    lines = [f"* {stamp}",
             "* vq = 1.2 V, vknee = 50 mV, vwidth = 1 mV, vfloor = 0.8 V, swidth = 0.01 and owidth = 0.05 are the "
             "model's defaults"]
    lines += [card(name, parameters) for name, parameters in sorted(sets.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def correct(parameters, row, figures):
    """Move one temperature's parameters by what the model missed on the benches' ramps."""
    parameters["vrel"] -= figures["vrel"] - row["vrel"]
    parameters["hyst"] = max(parameters["hyst"] - 1e-3 * (figures["hyst"] - row["hyst"]), 0.0)
    delay = figures["vrel_fast"] - figures["vrel"]
    wanted = row["vrel_fast"] - row["vrel"]
    if delay > 0 and wanted > 0:
        parameters["tau"] *= wanted / delay

    # Scale the falling delay by the power cycle's, each taken from its own slow falling threshold
    if "vfall" not in figures:
        raise FitError(f"the model's power cycle gave no vfall: {'; '.join(figures.get('cycle_misses', []))}")
    delay = fall_delay(figures["vrel"], figures["hyst"], figures["vfall"])
    wanted = fall_delay(row["vrel"], row["hyst"], row["vfall"])
    if delay > 0 and wanted > 0:
        parameters["tau_fall"] *= wanted / delay
    parameters["iq"] *= row["iq_1v2"] / figures["iq_1v2"]
    found = math.log(figures["iq_1v5"] / figures["iq_1v2"]) / math.log(1.5 / 1.2)
    wanted = math.log(row["iq_1v5"] / row["iq_1v2"]) / math.log(1.5 / 1.2)
    parameters["nq"] += wanted - found

    # Move the points that the line before release passes through by what the model missed
    low, high = parameters["targets"]
    parameters["targets"] = (low + row["ipre_0v6"] - figures["ipre_0v6"], high + row["ipre_0v8"] - figures["ipre_0v8"])
    parameters.update(line_through(*parameters["targets"]))


def fit(rows, path, work):
    sets = {name: {temp: first_guess(row) for temp, row in temps.items()} for name, temps in sets_of(rows).items()}

    # Simulate the fitted rows and correct, since the delay moves the slow ramp's crossings too
    for round_ in range(1, ROUNDS + 1):
        write(sets, path, f"round {round_} of {COMMAND}")
        names = tracking.cards(path, "detector")
        for name, temps in sets_of(rows).items():
            for temp, row in temps.items():
                correct(sets[name][temp], row, tracking.detector_figures(row, names, work=work, card_file=path))
        print(f"{COMMAND}: round {round_} done", flush=True)
    return sets


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--out", default=str(CARDS))
    args = parser.parse_args(argv)
    try:
        rows = detector_table.read(args.table)
        sets = fit(rows, args.out, tracking.WORK / "detector_fit")
    except (TableError, FitError, OsdiError, tracking.TrackingError, ValueError, ZeroDivisionError) as error:
        print(f"{COMMAND}: ERROR {error}", file=sys.stderr)
        return 1
    write(sets, args.out, f"generated by {COMMAND} on {datetime.date.today().isoformat()} from "
                          f"{Path(args.table).name} ({runs.source(args.table)})")
    print(f"{COMMAND}: wrote {len(sets)} sets to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
