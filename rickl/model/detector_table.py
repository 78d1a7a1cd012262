"""Table of extracted detector figures for the behavioural model."""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

from rickl.benches.release import read_slope
from rickl.benches.run import ROOT
from rickl.model import runs

TABLE = ROOT / "benches" / "model_detector.csv"
SAMPLES = ROOT / "benches" / "model_detector_samples.csv"
SAMPLE_ROWS = {"tt_cold": "release_mc_cold", "tt_hot": "release_mc_hot"}
CONFIG = "signoff/detector.toml"
COMMAND = "python -m rickl.model.detector_table"
BENCHES = ("release", "release_fast", "currents")
CYCLE = "power_cycle"

# Time off of the power cycle that the table keeps, the shorter of its row's two, with valid unloaded as the
# model's valid drives its load from an ideal source
OFF = 5e-05
LOAD = 0.0

# Parameter set of each corner: process and passives; each set is fitted at -40 and 125 C
SETS = {"tt": "tt", "tt_cold": "tt", "tt_hot": "tt", "ss_cold": "ss_low", "ss_hot": "ss_high",
        "ff_cold": "ff_high", "ff_hot": "ff_low"}
COLD, HOT = -40.0, 125.0
NATIVE = {"tt": 27.0, "tt_cold": COLD, "tt_hot": HOT, "ss_cold": COLD, "ss_hot": HOT, "ff_cold": COLD, "ff_hot": HOT}

# Figures kept from each bench, with the table's column names
FIGURES = {"release": {"vrel": "vrel", "hyst": "hyst"}, "release_fast": {"vrel": "vrel_fast"},
           "currents": {"ipre_0v6": "ipre_0v6", "ipre_0v8": "ipre_0v8", "iq_1v2": "iq_1v2", "iq_1v5": "iq_1v5"},
           CYCLE: {"vfall": "vfall", "misses": "cycle_misses"}}
VALUES = ["vrel", "hyst", "vrel_fast", "slope", "ipre_0v6", "ipre_0v8", "iq_1v2", "iq_1v5", "vfall", "cycle_misses"]
COLUMNS = ["set", "corner", "temp", "use"] + VALUES
LINE = re.compile(r"^(release|release_fast|currents|power_cycle) (\S+)((?: \w+=\S+)*): (.*)$")


class TableError(Exception):
    """The runs did not give a full table."""


def conditions():
    """Every (corner, temperature) of the table: each set at -40 and 125 C, and tt at 27 C."""
    points = {("tt", 27.0), ("tt_cold", COLD), ("tt_hot", HOT)}
    points |= {(corner, temp) for corner in ("ss_cold", "ss_hot", "ff_cold", "ff_hot") for temp in (COLD, HOT)}
    return sorted(points)


def use(corner, temp):
    """tt at 27 C is held out of the fit; the rest are the fit's own points."""
    return "held" if (corner, temp) == ("tt", 27.0) else "fit"


def number(text, what):
    return runs.number(text, what, TableError)


def whole_fall(values, where):
    """Misses of a power cycle; its vfall is kept only where valid fell and then got low, whatever the return did."""
    if "misses" not in values:
        raise TableError(f"{CYCLE} at {where} printed no misses")
    if "vfall" not in values or "tlow" not in values:
        raise TableError(f"{CYCLE} at {where} printed no whole fall (vfall and tlow), so it has no vfall that "
                         f"the model may track")


def parse(text):
    """{(corner, temp): {column: value}} from what signoff sim printed; every bench must give each point."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        bench, corner, changes, figures = match.groups()
        if corner not in SETS:
            raise TableError(f"unknown corner {corner} in {line.strip()}")
        temp, off, load = NATIVE[corner], None, None
        for word in changes.split():
            name, _, value = word.partition("=")
            if name == "temp":
                temp = number(value, f"temp at {corner}")
            elif name == "off":
                off = number(value, f"off at {corner}")
            elif name == "cload":
                load = number(value, f"cload at {corner}")
        where = f"{corner}, {temp:g} C"
        values = dict(item.strip().partition("=")[::2] for item in figures.split(","))

        # Refuse a cycle at another time off or load, or without a whole fall, before its figures are read
        if bench == CYCLE:
            if off is None or not math.isclose(off, OFF):
                raise TableError(f"{CYCLE} at {where} ran at off={off}, the table keeps off={OFF:g}")
            if load != LOAD:
                raise TableError(f"{CYCLE} at {where} ran at cload={load}, the table keeps cload={LOAD:g}")
            whole_fall(values, where)
        values = {name: number(value, f"figure {name}={value} at {where}") for name, value in values.items()}

        entry = found.setdefault((corner, temp), {})
        for figure, column in FIGURES[bench].items():
            if figure not in values:
                raise TableError(f"{bench} at {where} printed no {figure}")
            if column in entry:
                raise TableError(f"{column} at {where} printed twice")
            entry[column] = values[figure]

    # Check that each point has every bench's figures
    wanted = [column for columns in FIGURES.values() for column in columns.values()]
    for (corner, temp), entry in found.items():
        if missing := [column for column in wanted if column not in entry]:
            raise TableError(f"{corner} at {temp:g} C has no {', '.join(missing)} in what signoff sim printed")
    return found


def run(benches, corners, temps, jobs, out, at=()):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--samples", "0", "-j", str(jobs),
               "--out", out]
    command += [item for name, value in at for item in ("--at", f"{name}={value:g}")]
    if temps:
        command += ["--at", "temp=" + ",".join(f"{temp:g}" for temp in temps)]
    print(f"{COMMAND}: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, flush=True)

    # release_fast misses its project row at every corner, so signoff sim's verdict is not read; parse judges
    # each power cycle by its own misses
    if "Traceback" in result.stderr or not result.stdout.strip():
        raise TableError(f"signoff sim failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def worst_samples(values_csv):
    """The sample of highest release at each of tt_cold and tt_hot, with the corner's own release."""
    if not Path(values_csv).is_file():
        raise TableError(f"no figures {values_csv}")
    with open(values_csv, newline="") as handle:
        rows = list(csv.DictReader(handle))
    found = []
    for corner, name in SAMPLE_ROWS.items():
        nominal = [row for row in rows if row.get("row") == "release" and row.get("where") == corner]
        sampled = [row for row in rows if row.get("row") == name and (row.get("where") or "").startswith(f"{corner} sample ")]
        if len(nominal) != 1 or not sampled:
            raise TableError(f"{values_csv} has {len(nominal)} release rows and {len(sampled)} samples at {corner}")
        worst = max(sampled, key=lambda row: number(row.get("value"), f"{name} at {row.get('where')}"))
        found.append((corner, NATIVE[corner], worst["where"].split()[-1], number(worst["value"], name),
                      number(nominal[0]["value"], f"release at {corner}"), len(sampled)))
    return found


def write_samples(found, path, stamp):
    lines = [f"# {stamp}", "# the sample of highest release of each sampled row, and the corner's own release, in V",
             "corner,temp,sample,vrel,corner_vrel,samples"]
    lines += [f"{corner},{temp:g},{seed},{vrel:.6g},{nominal:.6g},{count}"
              for corner, temp, seed, vrel, nominal, count in found]
    Path(path).write_text("\n".join(lines) + "\n")


def write(rows, path, stamp):
    lines = [f"# {stamp}",
             "# vrel, vrel_fast in V and hyst in mV from release and release_fast; slope of the fast ramp in V/us; "
             "currents in nA from the currents bench; vfall in V, the rail at which valid falls through half of it "
             f"on the power cycle's decay with {CYCLE} off={OFF:g}, and cycle_misses that run's misses, all on the "
             "return where it has a vfall; use is fit or held",
             ",".join(COLUMNS)]
    for (corner, temp), values in sorted(rows.items()):
        cells = [SETS[corner], corner, f"{temp:g}", use(corner, temp)] + [f"{values[name]:.6g}" for name in VALUES]
        lines.append(",".join(cells))
    Path(path).write_text("\n".join(lines) + "\n")


def read(path=TABLE):
    """Rows of the committed table, numbers as floats."""
    found = []
    for index, row in enumerate(runs.rows(path, COLUMNS, TableError), 2):
        if row["corner"] not in SETS or row["set"] != SETS[row["corner"]] or row["use"] not in ("fit", "held"):
            raise TableError(f"{path} row {index}: bad set, corner or use")
        entry = {"set": row["set"], "corner": row["corner"], "use": row["use"]}
        for name in ["temp"] + VALUES:
            entry[name] = number(row[name], f"{name} in {path} row {index}")
        found.append(entry)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("-j", "--jobs", default="4")
    parser.add_argument("--out", default=str(TABLE))
    parser.add_argument("--samples", default=str(SAMPLES))
    parser.add_argument("--samples-only", action="store_true", help="rebuild the sample table alone")
    args = parser.parse_args(argv)
    work = ROOT / "build" / "model" / "detector_table"
    wanted = conditions()
    rows = None
    try:
        if not args.samples_only:
            rows = {}
            for name, corners, temps in (("native", ["tt", "tt_cold", "tt_hot"], []),
                                         ("sets", ["ss_cold", "ss_hot", "ff_cold", "ff_hot"], [COLD, HOT])):
                # Run the power cycle on its own, because signoff sim would set off on the other benches too
                text = run(BENCHES, corners, temps, args.jobs, str(work / name))
                text += run([CYCLE], corners, temps, args.jobs, str(work / f"{name}_cycle"),
                            [("off", OFF), ("cload", LOAD)])
                rows.update(parse(text))
            if sorted(rows) != wanted:
                raise TableError(f"runs gave {sorted(rows)}, the table needs {wanted}")
            for (corner, temp), values in rows.items():
                values["slope"] = read_slope(corner) / 1e6
                if missing := [name for name in VALUES if name not in values]:
                    raise TableError(f"{corner} at {temp:g} C has no {', '.join(missing)}")

        # The sampled rows, whose worst samples the wake-up case takes
        command = ["signoff", "sim", CONFIG, "release", "--corner", ",".join(SAMPLE_ROWS), "-j", str(args.jobs),
                   "--out", str(work / "samples")]
        print(f"{COMMAND}: " + " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(result.stdout, flush=True)
        samples = worst_samples(work / "samples" / "spec" / "values.csv")
    except (TableError, OSError) as error:
        print(f"{COMMAND}: ERROR {error}", file=sys.stderr)
        return 1
    stamp = runs.stamp(f"{COMMAND} -j {args.jobs}", "extracted detector")
    if rows is not None:
        write(rows, args.out, stamp)
    write_samples(samples, args.samples, stamp)
    print(f"{COMMAND}: wrote {len(rows or [])} rows to {args.out} and the worst samples to {args.samples}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
