"""The tag's wake-up with both behavioural models."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from rickl.benches import raw
from rickl.benches import release as release_bench
from rickl.model import detector_table, osdi, runs, tracking
from rickl.model.detector_table import NATIVE, SETS
from rickl.model.osdi import BUILT, OsdiError, ROOT

SAMPLES = ROOT / "benches" / "model_detector_samples.csv"
STUDY = ROOT / "doc" / "studies" / "system" / "results.csv"
STUDY_COLUMNS = ["kind", "corner", "amplitude", "rise", "rail"]

# Models against the transistor-level study: time of valid's first rise, settled rail, loaded rail
STUDY_TIME = 0.10
STUDY_RAIL = 0.02
STUDY_LOADED = 10e-3
WORK = ROOT / "build" / "model" / "wakeup"

CORE = 1e6
LOW, HIGH = 0.10, 0.50
RESOLUTION = 0.5e-3
NOMINAL = 0.35
RUN = 300e-6
SETTLED = 20e-6
STEP = 50e-9
FALL_MARGIN = 10e-3
RELEASE_MARGIN = 30e-3


class WakeupError(Exception):
    """The check cannot be run."""


@dataclass
class Case:
    name: str
    corner: str
    temp: float
    offset: float = 0.0


@dataclass
class Clause:
    """A figure of the row against its bounds."""

    name: str
    value: float
    least: float
    most: float = math.inf
    unit: str = "V"

    @property
    def passed(self):
        return self.least <= self.value <= self.most

    def line(self):
        bounds = f"at least {self.least:g}" + ("" if math.isinf(self.most) else f", at most {self.most:g}")
        return f"{'PASS' if self.passed else 'MISS'} {self.name}: {self.value:.6g} {self.unit} ({bounds})"


@dataclass
class Run:
    edges: list
    rail: float


def parameters(path, name):
    """Parameters of one .model card as {key: value}."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].lower() == ".model" and words[1] == name:
            values = {}
            for word in words[3:]:
                key, _, value = word.partition("=")
                try:
                    values[key] = float(value)
                except ValueError:
                    raise WakeupError(f"{path}: {name} has a garbled {word!r}") from None
            return values
    raise WakeupError(f"{path} has no card {name}")


def falling(card, temp):
    """Falling threshold of a detector card at a temperature."""
    weight = (temp + 40) / 165
    vrel = card["vrel_cold"] + weight * (card["vrel_hot"] - card["vrel_cold"])
    hyst = card["hyst_cold"] + weight * (card["hyst_hot"] - card["hyst_cold"])
    return max(vrel, 0.8) - hyst


def read_samples(path=SAMPLES):
    """The worst cold and hot samples: (corner, temp, seed, vrel, vrel of the corner)."""
    if not Path(path).is_file():
        raise WakeupError(f"no sample table {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    found = []
    for row in rows:
        try:
            found.append((row["corner"], float(row["temp"]), row["sample"], float(row["vrel"]),
                          float(row["corner_vrel"])))
        except (KeyError, TypeError, ValueError):
            raise WakeupError(f"{path}: garbled row {row}") from None
    if sorted(row[0] for row in found) != ["tt_cold", "tt_hot"]:
        raise WakeupError(f"{path} must hold one tt_cold and one tt_hot sample")
    return found


def cases(samples):
    found = [Case(corner, corner, NATIVE[corner]) for corner in SETS]
    found += [Case(f"{corner} sample {seed}", corner, temp, vrel - corner_vrel)
              for corner, temp, seed, vrel, corner_vrel in samples]
    return found


MODES = ("off", "on", "switched")


def deck(case, amplitude, mode, stop=RUN):
    """Both models on one rail from a cold start; the core's 1 MOhm is off, on, or switched on by valid."""
    if mode not in MODES:
        raise WakeupError(f"no core mode {mode!r}")
    detector = f"detector_{SETS[case.corner]}"
    lines = ["Tag wake-up with the behavioural models",
             f".include {tracking.RECTIFIER_CARDS.resolve()}", f".include {tracking.DETECTOR_CARDS.resolve()}"]
    if case.offset:
        card = parameters(tracking.DETECTOR_CARDS, detector)
        card["vrel_cold"] += case.offset
        card["vrel_hot"] += case.offset
        detector = "detector_sample"
        lines.append(".model detector_sample detector " + " ".join(f"{key}={value:.9g}" for key, value in card.items()))
    lines += [f"va rf 0 pwl(0 0 1n {amplitude:.9g})",
              f"n1 rf vdd 0 rectifier_{case.corner} envelope=1",
              f"n2 vdd valid 0 {detector}"]
    if mode == "on":
        lines.append(f"rcore vdd 0 {CORE:g}")
    elif mode == "switched":
        lines += ["bhalf half 0 v=v(vdd)/2", "s1 vdd core valid half coreswitch", f"rcore core 0 {CORE:g}",
                  ".model coreswitch sw vt=0 vh=0 ron=1 roff=1e13"]
    lines += [f".temp {case.temp:g}", f".tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g} uic",
              ".control", "set filetype=ascii", "run", "write result.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(case, amplitude, mode, work=WORK, built=BUILT, stop=RUN):
    folder = Path(work) / case.name.replace(" ", "_") / f"{amplitude:.5f}_{mode}"
    osdi.run(folder, deck(case, amplitude, mode, stop), [Path(built) / "rectifier.osdi",
                                                              Path(built) / "detector.osdi"])
    try:
        data = raw.read(folder / "result.raw")
        times, rail, valid = data["time"], data["v(vdd)"], data["v(valid)"]
    except (raw.RawError, KeyError) as error:
        raise WakeupError(f"{case.name} at {amplitude:g} V: {error}") from None
    edges = edges_of(times, rail, valid)
    try:
        settled = raw.average(times, rail, times[-1] - SETTLED, times[-1])
    except raw.RawError as error:
        raise WakeupError(str(error)) from None
    return Run(edges, settled)


def edges_of(times, rail, valid):
    """(time, rail, rising) of each crossing of valid through half the rail."""
    return [(crossing.time, crossing.rail, crossing.rising)
            for crossing in release_bench.crossings(rail, valid, times)]


def lowest_waking(case, work=WORK, built=BUILT, low=LOW, high=HIGH):
    """Lowest amplitude at which valid rises with the core off, bisected to RESOLUTION."""
    if not any(edge[2] for edge in simulate(case, high, "off", work, built).edges):
        raise WakeupError(f"{case.name}: valid does not rise at {high:g} V")
    if any(edge[2] for edge in simulate(case, low, "off", work, built).edges):
        raise WakeupError(f"{case.name}: valid rises already at {low:g} V")
    while high - low > RESOLUTION:
        middle = 0.5 * (low + high)
        if any(edge[2] for edge in simulate(case, middle, "off", work, built).edges):
            high = middle
        else:
            low = middle
    return high


def judge(case, switched, loaded, fall, worst, nominal):
    """Results of one case: one rising edge and the loaded margin at the waking amplitude, and the 350 mV margin."""
    rises = sum(edge[2] for edge in switched.edges)
    falls = len(switched.edges) - rises
    return [Clause(f"{case.name} rises", rises, 1, 1, "rising edges at the lowest waking amplitude"),
            Clause(f"{case.name} falls", falls, 0, 0, "falling edges at the lowest waking amplitude"),
            Clause(f"{case.name} fall margin", loaded.rail - fall, FALL_MARGIN,
                   unit="V of loaded rail over the falling threshold at the lowest waking amplitude"),
            Clause(f"{case.name} 350 mV margin", nominal.rail - worst, RELEASE_MARGIN,
                   unit="V of loaded rail at 350 mV over the worst release")]


def read_study(path=STUDY):
    """Rows of the study's figures: kind wake (350 mV, core switched by valid) or loaded (core on throughout)."""
    found = []
    for index, row in enumerate(runs.rows(path, STUDY_COLUMNS, WakeupError), 2):
        if row["kind"] not in ("wake", "loaded") or row["corner"] not in SETS:
            raise WakeupError(f"{path} row {index}: bad kind or corner")
        entry = {"kind": row["kind"], "corner": row["corner"]}
        for name in ("amplitude", "rail") + (("rise",) if row["kind"] == "wake" else ()):
            entry[name] = runs.number(row[name], f"{name} in {path} row {index}", WakeupError)
        found.append(entry)
    if not any(row["kind"] == "wake" for row in found) or not any(row["kind"] == "loaded" for row in found):
        raise WakeupError(f"{path} needs wake and loaded rows")
    return found


def against_study(rows, work=WORK, built=BUILT):
    """Both models against the study: first rise and settled rail at 350 mV, loaded rail at the low amplitude."""
    results = []
    for row in rows:
        case = Case(row["corner"], row["corner"], NATIVE[row["corner"]])
        name = f"study {row['corner']} {row['amplitude']:g} mV"
        if row["kind"] == "wake":
            run = simulate(case, 1e-3 * row["amplitude"], "switched", work, built)
            rises = [edge for edge in run.edges if edge[2]]
            if not rises:
                results.append(tracking.Result(f"{name} rise", math.inf, row["rise"], STUDY_TIME, True))
            else:
                results.append(tracking.relative(f"{name} rise", 1e6 * rises[0][0], row["rise"], STUDY_TIME))
            results.append(tracking.relative(f"{name} rail", run.rail, row["rail"], STUDY_RAIL))
        else:
            run = simulate(case, 1e-3 * row["amplitude"], "on", work, built)
            results.append(tracking.absolute(f"{name} loaded rail", run.rail, row["rail"], STUDY_LOADED))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.model.wakeup")
    parser.parse_args(argv)
    try:
        rows = detector_table.read()
        samples = read_samples()
        releases = [row["vrel"] for row in rows if row["temp"] == NATIVE[row["corner"]]]
        worst = max(releases + [sample[3] for sample in samples])
        results = []
        for case in cases(samples):
            card = parameters(tracking.DETECTOR_CARDS, f"detector_{SETS[case.corner]}")
            fall = falling(card, case.temp) + case.offset
            amplitude = lowest_waking(case)
            switched = simulate(case, amplitude, "switched")
            loaded = simulate(case, amplitude, "on")
            nominal = simulate(case, NOMINAL, "on")
            print(f"wakeup: {case.name}: wakes from {1e3 * amplitude:.1f} mV; there valid "
                  + (", ".join(f"{'rises' if rising else 'falls'} at {1e6 * time:.1f} us ({volts:.3f} V)"
                               for time, volts, rising in switched.edges) or "never crosses")
                  + f"; the rail with the core on settles at {loaded.rail:.4f} V against a falling threshold of "
                  f"{fall:.4f} V; at 350 mV it settles at {nominal.rail:.4f} V against the worst release {worst:.4f} V",
                  flush=True)
            results += judge(case, switched, loaded, fall, worst, nominal)
        lines, holds = tracking.verdict(results, tracking.listed(row="rickl:check:wakeup"), "wakeup")
    except (WakeupError, OsdiError, tracking.TrackingError, detector_table.TableError) as error:
        print(f"wakeup: ERROR {error}")
        return 2
    print("\n".join(lines))
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
