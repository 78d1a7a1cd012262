"""Tracking of the behavioural models against the extracted tables."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from rickl.benches import ngspice, raw
from rickl.benches import detector_currents as currents_bench
from rickl.benches import power_cycle as cycle_bench
from rickl.benches import release as release_bench
from rickl.benches.startup import first_crossing
from rickl.model import detector_table, osdi, rectifier_table
from rickl.model.osdi import BUILT, OsdiError, ROOT

RECTIFIER_CARDS = ROOT / "veriloga" / "rectifier_models.spice"
DETECTOR_CARDS = ROOT / "veriloga" / "detector_models.spice"
PENDING = ROOT / "signoff" / "pending"
WORK = ROOT / "build" / "model" / "tracking"

# Tolerances: relative unless in V
VOUT = 0.05
PIN = 0.10
T90 = 0.10
THRESHOLD = 5e-3
CURRENT = 0.10
FAST = 0.10
RESIMULATION = 0.005

# Rail at the end of the power cycle's return, as in signoff/detector.toml
CYCLE_TOP = 3.0

CARRIER_POINT = ("tt", 0.35, 1e6)
COLD_START_POINT = ("tt", 0.35, 1e6)
RESIMULATED = (("tt", 0.25, 5e6), ("tt", 0.5, 250e3))
CARRIER_STEP = 20e-12
CARRIER_CYCLES = 2000
CARRIER_WINDOW = 1000
FREQ = 900e6


class TrackingError(Exception):
    """The check cannot be run: a missing or garbled input, or a failed simulation."""


@dataclass
class Result:
    name: str
    model: float
    table: float
    limit: float
    relative: bool
    misses: tuple = None

    @property
    def error(self):
        return self.model / self.table - 1 if self.relative else self.model - self.table

    @property
    def passed(self):
        if self.misses is not None:
            return not self.misses
        return abs(self.error) <= self.limit

    def line(self):
        verdict = "PASS" if self.passed else "MISS"
        if self.misses is not None:
            return f"{verdict} {self.name}: " + ("; ".join(self.misses) if self.misses else "none")
        if self.relative:
            return (f"{verdict} {self.name}: simulated {self.model:.6g}, table {self.table:.6g}, "
                    f"{100 * self.error:+.2f}% against {100 * self.limit:g}%")
        return (f"{verdict} {self.name}: simulated {self.model:.6g}, table {self.table:.6g}, "
                f"{1e3 * self.error:+.2f} mV against {1e3 * self.limit:g} mV")


def relative(name, model, table, limit):
    if not (math.isfinite(model) and math.isfinite(table)) or table == 0:
        raise TrackingError(f"{name}: no comparison of {model!r} with {table!r}")
    return Result(name, model, table, limit, True)


def absolute(name, model, table, limit):
    if not (math.isfinite(model) and math.isfinite(table)):
        raise TrackingError(f"{name}: no comparison of {model!r} with {table!r}")
    return Result(name, model, table, limit, False)


def breaches(name, misses):
    """A model run judged by its bench's own rules: it holds only with no miss."""
    return Result(name, len(misses), 0.0, 0.0, False, tuple(misses))


def cards(path, block):
    """Names of the .model cards of a block in a generated card file, by corner or set."""
    if not Path(path).is_file():
        raise TrackingError(f"no model cards {path}")
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].lower() == ".model":
            if words[2] != block or not words[1].startswith(f"{block}_"):
                raise TrackingError(f"{path}: card {words[1]} is not a {block} card")
            found[words[1][len(block) + 1:]] = words[1]
    if not found:
        raise TrackingError(f"{path} holds no {block} card")
    return found


def matched_cards(card_file, block, keys):
    """The block's cards, which must be exactly one for each corner or set that the table names."""
    names = cards(card_file, block)
    if unknown := sorted(set(keys) - set(names)):
        raise TrackingError(f"the table's {', '.join(unknown)} have no card in {card_file}")
    if unused := sorted(set(names) - set(keys)):
        raise TrackingError(f"cards {', '.join(unused)} of {card_file} have nothing in the table")
    return names


def point_name(row):
    return f"rectifier {row['corner']} {row['amplitude']:g} V {row['load']:g} Ohm ({row['use']})"


def rectifier_deck(rows, names, card_file, envelope=1):
    lines = ["Rectifier model at the table's points", f".include {Path(card_file).resolve()}"]
    for index, row in enumerate(rows):
        lines += [f"va{index} a{index} 0 {row['amplitude']:.9g}",
                  f"n{index} a{index} o{index} 0 {names[row['corner']]} envelope={envelope}",
                  f"rl{index} o{index} 0 {row['load']:.9g}"]
    lines += [".temp 27", ".control", "op"]
    for index in range(len(rows)):
        lines += [f"print v(o{index})", f"print i(va{index})"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def rectifier_points(rows, card_file=RECTIFIER_CARDS, built=BUILT, work=WORK):
    """The model's output and input power at every row, in envelope mode."""
    names = matched_cards(card_file, "rectifier", {row["corner"] for row in rows})
    text = osdi.run(Path(work) / "rectifier_points", rectifier_deck(rows, names, card_file),
                    [Path(built) / "rectifier.osdi"])
    found = []
    for index, row in enumerate(rows):
        try:
            values = ngspice.figures(text, rf"v\(o{index}\)|i\(va{index}\)", [f"v(o{index})", f"i(va{index})"])
        except ngspice.FigureError as error:
            raise TrackingError(f"{point_name(row)}: {error}") from None
        found.append((values[f"v(o{index})"], -row["amplitude"] * values[f"i(va{index})"]))
    return found


def compare_rectifier(rows, found):
    if len(rows) != len(found):
        raise TrackingError(f"{len(found)} model points for {len(rows)} rows of the table")
    results = []
    for row, (vout, pin) in zip(rows, found):
        results.append(relative(f"{point_name(row)} vout", vout, row["vout"], VOUT))
        results.append(relative(f"{point_name(row)} pin", pin, row["pin"], PIN))
    return results


def find_row(rows, point):
    corner, amplitude, load = point
    found = [row for row in rows if row["corner"] == corner and math.isclose(row["amplitude"], amplitude)
             and math.isclose(row["load"], load)]
    if len(found) != 1:
        raise TrackingError(f"the table has {len(found)} rows for {point}")
    return found[0]


def carrier_point(rows, start, card_file=RECTIFIER_CARDS, built=BUILT, work=WORK):
    """Output and input power in carrier mode, from the envelope mode's own output, over whole cycles."""
    row = find_row(rows, CARRIER_POINT)
    names = cards(card_file, "rectifier")
    period = 1 / FREQ
    stop = CARRIER_CYCLES * period
    begin = (CARRIER_CYCLES - CARRIER_WINDOW) * period
    deck = "\n".join([
        "Rectifier model on the carrier", f".include {Path(card_file).resolve()}",
        f"vs src 0 sin(0 {row['amplitude']:.9g} {FREQ:.9g})",
        f"n1 src out 0 {names[row['corner']]} envelope=0", f"rl out 0 {row['load']:.9g}",
        f".ic v(out)={start:.9g}", ".temp 27",
        f".tran {CARRIER_STEP:.6g} {stop:.12g} 0 {CARRIER_STEP:.6g} uic",
        ".control", "set filetype=ascii", "run", "write result.raw", ".endc", ".end"]) + "\n"
    folder = Path(work) / "rectifier_carrier"
    osdi.run(folder, deck, [Path(built) / "rectifier.osdi"])
    try:
        data = raw.read(folder / "result.raw")
        times = data["time"]
        vout = raw.average(times, data["v(out)"], begin, stop)
        power = raw.average(times, [-volts * amps for volts, amps in zip(data["v(src)"], data["i(vs)"])], begin, stop)
    except (raw.RawError, KeyError) as error:
        raise TrackingError(f"carrier mode: {error}") from None
    values = {"vout": vout, "power": power}
    return [relative(f"{point_name(row)} carrier vout", values["vout"], row["vout"], VOUT),
            relative(f"{point_name(row)} carrier pin", values["power"], row["pin"], PIN)]


def cold_start(rows, final, card_file=RECTIFIER_CARDS, built=BUILT, work=WORK):
    """t90 of the model's cold start in envelope mode, to the startup bench's target."""
    row = find_row(rows, COLD_START_POINT)
    if row["t90"] is None:
        raise TrackingError(f"{point_name(row)} has no t90 in the table")
    names = cards(card_file, "rectifier")
    deck = "\n".join([
        "Rectifier model cold start", f".include {Path(card_file).resolve()}",
        f"va src 0 pwl(0 0 1n {row['amplitude']:.9g})",
        f"n1 src out 0 {names[row['corner']]} envelope=1", f"rl out 0 {row['load']:.9g}",
        ".temp 27", ".tran 10n 50.5u 0 10n uic",
        ".control", "set filetype=ascii", "run", "write result.raw", ".endc", ".end"]) + "\n"
    folder = Path(work) / "rectifier_cold_start"
    osdi.run(folder, deck, [Path(built) / "rectifier.osdi"])
    try:
        data = raw.read(folder / "result.raw")
        times, values = data["time"], data["v(out)"]
    except (raw.RawError, KeyError) as error:
        raise TrackingError(f"cold start: {error}") from None
    level = 0.9 * max(final, 1.0)
    crossing = first_crossing(times, values, level)
    if crossing is None:
        return [Result(f"{point_name(row)} t90", math.inf, row["t90"], T90, True)]
    return [relative(f"{point_name(row)} t90", 1e6 * crossing, row["t90"], T90)]


def resimulate(rows, table=rectifier_table.TABLE, work=WORK, points=RESIMULATED, jobs=2):
    """Two points at transistor level on the extracted netlist, from the table's own node voltages."""
    results = []
    for index, point in enumerate(points, 1):
        row = find_row(rows, point)
        command = ["signoff", "sim", rectifier_table.CONFIG, "point", "--corner", point[0],
                   "--at", f"freq={FREQ:g}", "--at", f"amplitude={point[1]:g}", "--at", f"load={point[2]:g}",
                   "-j", "1", "--out", str(Path(work) / f"resimulated{index}")]
        print("tracking: " + " ".join(command), flush=True)
        environ = dict(os.environ, RICKL_POINT_TABLE=str(Path(table).resolve()))
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environ)
        print(result.stdout, flush=True)
        figures = rectifier_table.parse(result.stdout, "point")
        key = rectifier_table.key(*point)
        if result.returncode != 0 or key not in figures:
            raise TrackingError(f"the transistor-level run of {point} failed:\n{result.stderr[-2000:]}")
        results.append(relative(f"{point_name(row)} resimulated vout", figures[key]["vout"], row["vout"],
                                RESIMULATION))
        results.append(relative(f"{point_name(row)} resimulated pin", figures[key]["pin"], row["pin"],
                                RESIMULATION))
    return results


def detector_run(row, names, mode, built=BUILT, work=WORK, card_file=DETECTOR_CARDS):
    """One ramp of the detector's model, as the benches drive the extracted detector."""
    folder = Path(work) / f"detector_{row['corner']}_{row['temp']:g}_{mode}"
    if mode == "fast":
        ramp = release_bench.Ramp(3.0, 3.0, 1e6 * row["slope"], rising_only=True)
        points, step, stop = ramp.points, ramp.step, ramp.stop
    elif mode == "slow":
        ramp = release_bench.Ramp(3.0, 1.2, release_bench.SLOW_SLOPE)
        points, step, stop = ramp.points, ramp.step, ramp.stop
    elif mode == "cycle":
        cycle = cycle_bench.Cycle(detector_table.OFF, 1e6 * row["slope"], CYCLE_TOP)
        points, step, stop = cycle.points, cycle_bench.MAX_STEP, cycle.stop
    elif mode == "currents":
        points, ends = currents_bench.steps()
        step = release_bench.RESOLUTION / release_bench.SLOW_SLOPE
        stop = points[-1][0]
    else:
        raise TrackingError(f"no detector mode {mode!r}")
    pairs = [f"{time:.12g} {volts:.9g}" for time, volts in points]
    source = ["vramp ramp 0 pwl("] + ["+ " + " ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    deck = "\n".join([
        "Detector model on a rail ramp", f".include {Path(card_file).resolve()}",
        *source, "+ )", "vrail ramp vdd 0", f"n1 vdd valid 0 {names[row['set']]}",
        f".temp {row['temp']:g}", f".tran {step:.6g} {stop:.12g} 0 {step:.6g}",
        ".control", "set filetype=ascii", "run", "write result.raw", ".endc", ".end"]) + "\n"
    osdi.run(folder, deck, [Path(built) / "detector.osdi"])
    try:
        data = raw.read(folder / "result.raw")
    except raw.RawError as error:
        raise TrackingError(str(error)) from None
    try:
        if mode == "fast":
            return {"vrel_fast": release_bench.release_rail(data, ramp.peak)}
        if mode == "slow":
            vrel = release_bench.release_rail(data, ramp.peak)
            return {"vrel": vrel, "hyst": 1e3 * (vrel - release_bench.fall_rail(data, ramp.peak))}
        if mode == "cycle":
            misses, figures = cycle_bench.judge(data, cycle)
            return {"cycle_misses": misses, **{key: value for key, value in figures.items() if key == "vfall"}}
        return currents_bench.hold_currents(data, ends)
    except release_bench.BenchError as error:
        raise TrackingError(f"detector model at {row['corner']}, {row['temp']:g} C: {error}") from None


def compare_detector(row, figures):
    name = f"detector {row['corner']} {row['temp']:g} C ({row['use']})"
    if "cycle_misses" not in figures:
        raise TrackingError(f"{name}: the model's power cycle gave no verdict")
    results = [absolute(f"{name} vrel", figures["vrel"], row["vrel"], THRESHOLD),
               absolute(f"{name} hyst", 1e-3 * figures["hyst"], 1e-3 * row["hyst"], THRESHOLD),
               relative(f"{name} vrel_fast", figures["vrel_fast"], row["vrel_fast"], FAST)]
    for column in ("iq_1v2", "iq_1v5", "ipre_0v6", "ipre_0v8"):
        results.append(relative(f"{name} {column}", figures[column], row[column], CURRENT))

    # Judge the power cycle by its own rules, and take a fall that never came as a miss of vfall
    results.append(breaches(f"{name} power_cycle misses", figures["cycle_misses"]))
    if "vfall" in figures:
        results.append(relative(f"{name} vfall", figures["vfall"], row["vfall"], FAST))
    else:
        results.append(Result(f"{name} vfall", math.inf, row["vfall"], FAST, True))
    return results


def detector_figures(row, names, built=BUILT, work=WORK, card_file=DETECTOR_CARDS):
    """The model's figures of one table row on the slow ramp, the fast ramp, the held rails and the power cycle."""
    figures = {}
    for mode in ("slow", "fast", "currents", "cycle"):
        figures.update(detector_run(row, names, mode, built, work, card_file))
    return figures


def detector_points(rows, card_file=DETECTOR_CARDS, built=BUILT, work=WORK):
    names = matched_cards(card_file, "detector", {row["set"] for row in rows})
    return [result for row in rows
            for result in compare_detector(row, detector_figures(row, names, built, work, card_file))]


def listed(path=PENDING, row="rickl:check:model_tracking"):
    """Names of misses that signoff/pending lists in brackets on one row."""
    if not Path(path).is_file():
        raise TrackingError(f"no pending list {path}")
    names = []
    for line in Path(path).read_text().splitlines():
        if line.split(maxsplit=1)[:1] == [row]:
            names += re.findall(r"\[([^\]]+)\]", line)
    return names


def verdict(results, allowed, word="tracking"):
    """Lines to print and whether the check holds: every miss must be listed."""
    lines = [result.line() for result in results]
    unlisted = [result.name for result in results if not result.passed and result.name not in allowed]
    listed_misses = [result.name for result in results if not result.passed and result.name in allowed]
    stale = [name for name in allowed if name not in {result.name for result in results if not result.passed}]
    lines.append(f"{word}: {sum(result.passed for result in results)} of {len(results)} within tolerance, "
                 f"{len(listed_misses)} listed misses, {len(unlisted)} unlisted")
    lines += [f"{word}: listed in signoff/pending but not missed: {name}" for name in stale]
    return lines, not unlisted and not stale


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.model.tracking")
    parser.add_argument("--no-resimulation", action="store_true",
                        help="leave out the two transistor-level runs, while working on a model")
    args = parser.parse_args(argv)

    # The wake-up check imports this module, so it is imported here
    from rickl.model import wakeup
    try:
        rows = rectifier_table.read()
        found = rectifier_points(rows)
        results = compare_rectifier(rows, found)
        start = found[rows.index(find_row(rows, CARRIER_POINT))][0]
        results += carrier_point(rows, start)
        results += cold_start(rows, found[rows.index(find_row(rows, COLD_START_POINT))][0])
        results += detector_points(detector_table.read())

        # Both models against the transistor-level wake-up study
        results += wakeup.against_study(wakeup.read_study())
        if not args.no_resimulation:
            results += resimulate(rows)
        lines, holds = verdict(results, listed())
    except (TrackingError, OsdiError, rectifier_table.TableError, detector_table.TableError,
            wakeup.WakeupError) as error:
        print(f"tracking: ERROR {error}")
        return 2
    print("\n".join(lines))
    if args.no_resimulation:
        print("tracking: the transistor-level runs were left out, so this is no verdict")
        return 2
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
