"""Start table of the steady bench."""

import argparse
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from rickl import sizes
from rickl.benches.run import FEED_NODES, ROOT, chain_nodes

CONFIG = "signoff/rectifier.toml"
LINE = re.compile(r"^(?:settle|refine) (\S+)((?: \w+=\S+)*): (.*)$")
COMMAND = "python -m rickl.benches.start_table"


class TableError(Exception):
    """The settling runs did not give a full table."""


def rounded(value):
    return float(f"{value:.6g}")


def specification(config=CONFIG):
    """Corners and rows of a configuration and every file that it includes."""
    corners, rows = [], []
    pending = [config]
    while pending:
        path = ROOT / pending.pop(0)
        spec = tomllib.loads(path.read_text())
        include = spec.get("include", [])
        pending += include if isinstance(include, list) else [include]
        corners += [corner["name"] for corner in spec.get("corner", [])]
        rows += spec.get("spec", [])
    return corners, rows


def steady_conditions(config=CONFIG):
    """Every (corner, frequency, cseries) that a steady row asks for; cseries 0 is the straight feed."""
    corners, rows = specification(config)
    wanted = set()
    for row in rows:
        if not row.get("figure", "").startswith("steady."):
            continue
        at = {name.lower(): value if isinstance(value, list) else [value]
              for name, value in row.get("at", {}).items()}
        if "freq" not in at:
            raise TableError(f"steady row {row.get('name')} gives no freq")
        row_corners = row.get("corners", corners)
        if unknown := sorted(set(row_corners) - set(corners)):
            raise TableError(f"steady row {row.get('name')} names unknown corners {', '.join(unknown)}")
        for corner in row_corners:
            for freq in at["freq"]:
                for series in at.get("cseries", [0.0]):
                    wanted.add((corner, rounded(number(freq, f"freq of {row.get('name')}")),
                                rounded(number(series, f"cseries of {row.get('name')}"))))
    if not wanted:
        raise TableError(f"{config} and its includes hold no steady row at any corner")
    return wanted


def groups(wanted):
    """One settling command for each cseries and set of corners, with its frequencies."""
    corners_of = {}
    for corner, freq, series in wanted:
        corners_of.setdefault((series, freq), set()).add(corner)
    grouped = {}
    for (series, freq), corners in sorted(corners_of.items()):
        grouped.setdefault((series, tuple(sorted(corners))), []).append(freq)
    return [(series, list(corners), frequencies) for (series, corners), frequencies in grouped.items()]


def number(text, what):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise TableError(f"garbled {what}: {text!r}") from None


def parse(text, nodes):
    """Rows (corner, freq, cseries, node voltages) from what `signoff sim ... settle` printed."""
    rows = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        corner, changes, figures = match.groups()
        at = {}
        for word in changes.split():
            name, _, value = word.partition("=")
            at[name] = number(value, f"{name} at {corner}")
        if "freq" not in at:
            raise TableError(f"settle line at {corner} gives no freq")
        series = at.get("cseries", 0.0)
        values = {}
        for item in figures.split(","):
            name, _, value = item.strip().partition("=")
            values[name] = number(value, f"figure {item.strip()} at {corner}")

        # Keep the feed nodes only behind a series capacitor; a straight feed's rf is just the source
        wanted = nodes + list(FEED_NODES) if series > 0 else nodes
        if missing := [node for node in wanted if node not in values]:
            raise TableError(f"{corner} {changes.strip()}: no value for {', '.join(missing)}")
        rows.append((corner, rounded(at["freq"]), rounded(series), {node: values[node] for node in wanted}))
    return rows


def settle(corners, frequencies, series, jobs, out, config=CONFIG, netlist="extracted", bench="settle"):
    """Run the settle or refine bench once over these corners and frequencies; returns what signoff printed."""
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners),
               "--at", "freq=" + ",".join(f"{freq:g}" for freq in frequencies),
               "--at", f"cseries={series:g}", "-j", str(jobs), "--out", out]
    if netlist == "schematic":
        command.append("--schematic")
    print("start_table: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, flush=True)
    if result.returncode != 0:
        raise TableError(f"signoff sim failed:\n{result.stderr}")
    return result.stdout


def chosen(wanted, frequencies=None, series=None):
    """The conditions at the given frequencies and cseries, or all of them."""
    frequencies = None if frequencies is None else {rounded(freq) for freq in frequencies}
    kept = {condition for condition in wanted
            if (frequencies is None or condition[1] in frequencies)
            and (series is None or condition[2] == rounded(series))}
    if not kept:
        raise TableError(f"no steady condition at freq {sorted(frequencies or [])} and cseries {series}")
    return kept


def read_rows(path, nodes):
    """Rows of an existing table, as parse() gives them."""
    if not Path(path).is_file():
        raise TableError(f"no table {path} to update")
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        rows = []
        for row in reader:
            try:
                key = (row["corner"], rounded(float(row["freq"])), rounded(float(row["cseries"])))
                values = {node: float(row[node]) for node in nodes + list(FEED_NODES) if row.get(node)}
            except (KeyError, TypeError, ValueError):
                raise TableError(f"garbled row in {path}: {row}") from None
            if missing := [node for node in nodes if node not in values]:
                raise TableError(f"row {key} of {path} has no value for {', '.join(missing)}")
            rows.append(key + (values,))
    return rows


def merged(old, new):
    """The old rows with every condition that the new rows hold replaced."""
    keys = {row[:3] for row in new}
    return [row for row in old if row[:3] not in keys] + new


def write(rows, nodes, path, command, netlist="extracted", kept=(), refined=False):
    """Write the table; kept holds the comment lines of an updated table, which gain one of their own."""
    columns = nodes + list(FEED_NODES)
    source = "the extracted layout" if netlist == "extracted" else "the schematic"
    made = "rows replaced" if kept else "generated"
    runs = (f"ends of accepted 10 ps windows of the steady bench on {source} from the table's own rows" if refined
            else f"coarse 100 ps runs of {source} from 0 V")
    lines = list(kept) + [f"# {made} by {command} on {datetime.date.today().isoformat()}; "
                          f"{runs}, feed nodes only behind a series capacitor",
                          ",".join(["corner", "freq", "cseries"] + columns)]
    for corner, freq, series, values in sorted(rows, key=lambda row: row[:3]):
        cells = [f"{values[node]:.6f}" if node in values else "" for node in columns]
        lines.append(",".join([corner, f"{freq:.6g}", f"{series:.6g}"] + cells))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("-j", "--jobs", default="8")
    parser.add_argument("--config", default=CONFIG, help="configuration whose settle bench runs and whose rows count")
    parser.add_argument("--size", default=str(sizes.BASELINE), help="parameter file of the settled rectifier")
    parser.add_argument("--out", help="table to write (default: the start table of the parameter file)")
    parser.add_argument("--schematic", action="store_true", help="settle the schematic, not the extracted layout")
    parser.add_argument("--freq", type=float, action="append",
                        help="settle only the conditions at this frequency; may be given again")
    parser.add_argument("--cseries", type=float, help="settle only the conditions at this series capacitance")
    parser.add_argument("--refine", action="store_true",
                        help="replace rows by the end of the steady bench's accepted window from them; needs --update")
    parser.add_argument("--update", action="store_true",
                        help="replace only the settled conditions' rows of the existing table")
    args = parser.parse_args(argv)
    netlist = "schematic" if args.schematic else "extracted"
    if args.refine and not args.update:
        print("start_table: ERROR --refine starts from the existing rows, so it needs --update", file=sys.stderr)
        return 1
    try:
        size = sizes.read(args.size)
        out = args.out or str(sizes.start_table(size, netlist))
    except sizes.SizeError as error:
        print(f"start_table: ERROR {error}", file=sys.stderr)
        return 1
    nodes = chain_nodes(size.params)
    try:
        wanted = chosen(steady_conditions(args.config), args.freq, args.cseries)
        old = read_rows(out, nodes) if args.update else []
        rows = []
        for index, (series, corners, frequencies) in enumerate(groups(wanted), 1):
            text = settle(corners, frequencies, series, args.jobs,
                          f"build/signoff/start_table/{size.stem}/{netlist}{index}", args.config, netlist,
                          "refine" if args.refine else "settle")
            rows += parse(text, nodes)

        # Check the set of rows against the conditions, one row each
        found = [row[:3] for row in rows]
        if len(found) != len(set(found)) or set(found) != wanted:
            raise TableError(f"{len(rows)} rows for {len(wanted)} conditions")
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"start_table: ERROR {error}", file=sys.stderr)
        return 1
    words = [COMMAND] if args.config == CONFIG else [COMMAND, "--config", args.config, "--size", args.size]
    if args.schematic:
        words.append("--schematic")
    words += [f"--freq {freq:g}" for freq in args.freq or []]
    if args.cseries is not None:
        words.append(f"--cseries {args.cseries:g}")
    words += [flag for flag, given in (("--refine", args.refine), ("--update", args.update)) if given]
    kept = [line for line in Path(out).read_text().splitlines() if line.startswith("#")] if args.update else ()
    write(merged(old, rows), nodes, out, " ".join(words), netlist, kept, args.refine)
    print(f"start_table: wrote {len(rows)} rows to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
