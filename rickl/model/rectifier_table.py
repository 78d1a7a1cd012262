"""Table of extracted rectifier points for the behavioural model."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from rickl import sizes
from rickl.benches.run import ROOT, chain_nodes
from rickl.benches.steady import DRIFT_LIMIT, STORAGE_LIMIT
from rickl.model import runs

TABLE = ROOT / "benches" / "model_rectifier.csv"
CONFIG = "signoff/rectifier.toml"
COMMAND = "python -m rickl.model.rectifier_table"
FREQ = 900e6

AMPLITUDES = (0.25, 0.30, 0.35, 0.40, 0.50)
LOADS = (250e3, 500e3, 1e6, 2e6, 5e6)
CORNER_LOADS = (500e3, 1e6, 2e6, 5e6)
CORNER_AMPLITUDES = {"ss_cold": (0.30, 0.40), "ff_hot": (0.30, 0.40)}
CORNERS = ("tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# Points kept out of the fit and only checked
HELD_OUT = {("tt", 0.30, 500e3), ("tt", 0.40, 500e3)} | {(corner, 0.35, 2e6) for corner in CORNERS}

LINE = re.compile(r"^(point|point_startup) (\S+)((?: \w+=\S+)*): (.*)$")
FIGURES = ("vout", "pce", "pin", "storage_pct", "drift_pct", "attempts")
COLUMNS = ["corner", "amplitude", "load", "use", "vout", "pin", "pce", "t90", "attempts"]


class TableError(Exception):
    """The runs did not give a full, settled table."""


def key(corner, amplitude, load):
    return corner, round(amplitude, 6), round(load, 3)


def grid():
    """Every (corner, amplitude, load) of the table."""
    points = [key("tt", amplitude, load) for amplitude in AMPLITUDES for load in LOADS]
    points += [key(corner, 0.35, load) for corner in CORNERS for load in CORNER_LOADS]
    points += [key(corner, amplitude, 1e6) for corner, amplitudes in CORNER_AMPLITUDES.items()
               for amplitude in amplitudes]
    return points


def held_out(point):
    return point in {key(*entry) for entry in HELD_OUT}


def commands(points):
    """One signoff sim per corner group and amplitude set, with its loads."""
    groups = {}
    for corner, amplitude, load in points:
        groups.setdefault((amplitude, load), set()).add(corner)
    merged = {}
    for (amplitude, load), corners in groups.items():
        merged.setdefault((tuple(sorted(corners)), amplitude), []).append(load)
    by_loads = {}
    for (corners, amplitude), loads in merged.items():
        by_loads.setdefault((corners, tuple(sorted(loads))), []).append(amplitude)
    return [(list(corners), sorted(amplitudes), list(loads)) for (corners, loads), amplitudes in sorted(by_loads.items())]


def number(text, what):
    return runs.number(text, what, TableError)


def parse(text, bench):
    """{point: figures} from what signoff sim printed for one bench."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        _, corner, changes, figures = match.groups()
        at = {}
        for word in changes.split():
            name, _, value = word.partition("=")
            at[name] = number(value, f"{name} at {corner}")
        if "amplitude" not in at or "load" not in at:
            raise TableError(f"{bench} line at {corner} gives no amplitude or load: {line.strip()}")
        values = {}
        for item in figures.split(","):
            name, _, value = item.strip().partition("=")
            values[name] = number(value, f"figure {item.strip()} at {corner}")
        point = key(corner, at["amplitude"], at["load"])
        if point in found:
            raise TableError(f"{bench} printed {point} twice")
        found[point] = values
    return found


def settled(point, values, nodes):
    """Check one steady point against the bench's own rule and keep its figures and nodes."""
    if missing := [name for name in FIGURES + tuple(nodes) if name not in values]:
        raise TableError(f"{point} did not settle or printed no {', '.join(missing)}")
    if abs(values["storage_pct"]) >= 100 * STORAGE_LIMIT or abs(values["drift_pct"]) >= 100 * DRIFT_LIMIT:
        raise TableError(f"{point} is not settled: storage {values['storage_pct']}%, drift {values['drift_pct']}%")
    return values


def run(config, bench, corners, amplitudes, loads, jobs, out, table=None):
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "--at", f"freq={FREQ:g}",
               "--at", "amplitude=" + ",".join(f"{value:g}" for value in amplitudes),
               "--at", "load=" + ",".join(f"{value:g}" for value in loads), "-j", str(jobs), "--out", out]
    print(f"{COMMAND}: " + " ".join(command), flush=True)
    environ = dict(os.environ)
    environ.pop("RICKL_POINT_TABLE", None)
    if table:
        environ["RICKL_POINT_TABLE"] = str(table)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environ)
    print(result.stdout, flush=True)

    # A point that does not settle makes signoff sim fail, and the table with it
    if result.returncode != 0:
        raise TableError(f"signoff sim failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def write(rows, nodes, path, stamp):
    lines = [f"# {stamp}",
             "# steady: the point bench (steady --point), settled by the steady bench's rule; t90: point_startup, "
             "blank where the cold start does not reach its target; pin in W, t90 in us; use is fit or held",
             ",".join(COLUMNS + nodes)]
    for point in sorted(rows):
        values = rows[point]
        cells = [point[0], f"{point[1]:g}", f"{point[2]:g}", "held" if held_out(point) else "fit",
                 f"{values['vout']:.6f}", f"{values['pin']:.6e}", f"{values['pce']:.4f}",
                 "" if values.get("t90") is None else f"{values['t90']:.3f}", f"{values['attempts']:g}"]
        cells += [f"{values[node]:.6f}" for node in nodes]
        lines.append(",".join(cells))
    Path(path).write_text("\n".join(lines) + "\n")


def read(path=TABLE):
    """Rows of the committed table as dicts of numbers, with corner and use kept as text."""
    found = []
    for index, row in enumerate(runs.rows(path, COLUMNS, TableError), 2):
        if row["use"] not in ("fit", "held") or not row["corner"]:
            raise TableError(f"{path} row {index}: bad corner or use")
        entry = {"corner": row["corner"], "use": row["use"]}
        for name, text in row.items():
            if name in ("corner", "use"):
                continue
            entry[name] = None if name == "t90" and text == "" else number(text, f"{name} in {path} row {index}")
        found.append(entry)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("-j", "--jobs", default="4")
    parser.add_argument("--out", default=str(TABLE))
    args = parser.parse_args(argv)
    size = sizes.read(sizes.BASELINE)
    nodes = ["out"] + [node for node in chain_nodes(size.params) if node != "out"]
    work = ROOT / "build" / "model" / "table"
    points = grid()
    try:
        # Settle every point, then write a draft that the cold starts take their warm runs from
        rows = {}
        for index, (corners, amplitudes, loads) in enumerate(commands(points), 1):
            text = run(CONFIG, "point", corners, amplitudes, loads, args.jobs, str(work / f"steady{index}"))
            rows.update({point: settled(point, values, nodes) for point, values in parse(text, "point").items()})
        if sorted(rows) != sorted(points):
            raise TableError(f"{len(rows)} settled points for {len(points)} in the grid")
        draft = work / "draft.csv"
        write(rows, nodes, draft, "draft")

        # Cold starts, each with its warm run from its own settled point
        for index, (corners, amplitudes, loads) in enumerate(commands(points), 1):
            text = run(CONFIG, "point_startup", corners, amplitudes, loads, args.jobs,
                       str(work / f"startup{index}"), draft)
            for point, values in parse(text, "point_startup").items():
                if point not in rows or "t90_reached" not in values or "t90" not in values:
                    raise TableError(f"cold start of {point} printed no t90")
                rows[point]["t90"] = values["t90"] if values["t90_reached"] == 1 else None
        if missing := [point for point in points if "t90" not in rows[point]]:
            raise TableError(f"no cold start for {missing}")
    except (TableError, OSError) as error:
        print(f"{COMMAND}: ERROR {error}", file=sys.stderr)
        return 1
    stamp = runs.stamp(f"{COMMAND} -j {args.jobs}", "extracted rectifier") + f", {FREQ / 1e6:g} MHz"
    write(rows, nodes, args.out, stamp)
    print(f"{COMMAND}: wrote {len(rows)} points to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
