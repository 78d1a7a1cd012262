"""Release slopes of the rectifier's cold start."""

import argparse
import datetime
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from rickl.benches import raw
from rickl.benches.run import ROOT, BenchError, conditions, start_state
from rickl.benches.start_table import specification
from rickl.benches.startup import DEFAULT_FREQ, ColdStart, first_crossing

COMMAND = "python -m rickl.benches.release_slopes"
CONFIG = "signoff/rectifier.toml"
LEVELS = (0.80, 0.85, 0.90, 0.95, 1.00, 1.05, 1.10)
WINDOW_CYCLES = 270
BLOCK_CYCLES = 27
LOAD = 1e6
LIGHT_LOAD = 20e6
LIGHT_CORNERS = ("ss_cold", "ff_cold")
OUT = ROOT / "build" / "release_slopes"
TABLE = ROOT / "benches" / "release_slopes.csv"
CHUNK = re.compile(r"^cold(\d+)\.raw$")


class SlopeError(Exception):
    """A trace that gives no slope at a level."""


def slope_at(times, values, crossing, period):
    """Slope in V/s over a window centred on a crossing, from whole-cycle means at its two ends."""
    window = WINDOW_CYCLES * period
    block = BLOCK_CYCLES * period
    start, stop = crossing - window / 2, crossing + window / 2
    if start < times[0] or stop > times[-1]:
        raise SlopeError(f"the window {1e6 * start:.4f} to {1e6 * stop:.4f} us lies outside the trace, "
                         f"{1e6 * times[0]:.4f} to {1e6 * times[-1]:.4f} us")
    first = raw.average(times, values, start, start + block)
    last = raw.average(times, values, stop - block, stop)
    return (last - first) / (window - block)


def slopes(times, values, period, levels=LEVELS):
    """Crossing time and slope at the first crossing of each level; a level never crossed fails."""
    found = {}
    for level in levels:
        crossing = first_crossing(times, values, level)
        if crossing is None:
            raise SlopeError(f"the output never reaches {level:.2f} V by {1e6 * times[-1]:.3f} us")
        found[level] = (crossing, slope_at(times, values, crossing, period))
    return found


def steepest(found):
    """Level and slope of the steepest crossing."""
    if not found:
        raise SlopeError("no crossing to choose from")
    level = max(found, key=lambda key: found[key][1])
    return level, found[level][1]


def steeper(by_load):
    """Load, level and slope of the steepest crossing over every load of one corner."""
    if not by_load:
        raise SlopeError("no load to choose from")
    picks = {load: steepest(found) for load, found in by_load.items()}
    load = max(picks, key=lambda key: picks[key][1])
    return load, *picks[load]


def chunks(folder):
    """Raw files of a cold start in the order of their chunks."""
    if not Path(folder).is_dir():
        raise SlopeError(f"no run folder {folder}")
    numbered = sorted((int(match.group(1)), path) for path in Path(folder).iterdir()
                      if (match := CHUNK.match(path.name)))
    if not numbered:
        raise SlopeError(f"no cold chunk in {folder}")
    if [number for number, _ in numbered] != list(range(1, len(numbered) + 1)):
        raise SlopeError(f"the cold chunks in {folder} are not numbered 1 to {len(numbered)}")
    return [path for _, path in numbered]


def trace(folder):
    """Output of a cold start from its chunks, each shifted to the end of the one before."""
    times, values = [], []
    for path in chunks(folder):
        data = raw.read(path)
        if "time" not in data or "v(out)" not in data:
            raise SlopeError(f"{path} holds no time or v(out)")
        offset = times[-1] if times else 0.0

        # The first point of a chunk repeats the last point of the one before
        skip = 1 if times else 0
        times += [offset + value for value in data["time"][skip:]]
        values += data["v(out)"][skip:]
    return times, values


class KeptColdStart(ColdStart):
    """The startup bench's cold start, keeping the raw file of every chunk."""

    def extend(self):
        super().extend()
        (self.run.folder / "result.raw").replace(self.run.folder / f"cold{self.chunks}.raw")


def folder_name(corner, load):
    return f"{corner}_{load / 1e6:g}M"


def cold_start(corner, load, source, folder, levels=LEVELS):
    """Run the cold start at one corner and load until half a window past the highest level."""
    began = time.monotonic()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    environ = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(source / "header.spice"),
               "SIGNOFF_NETLIST": str(source / "cells.spice"), "SIGNOFF_CORNER": corner,
               "SIGNOFF_LOAD": f"{load:g}"}
    run = conditions(environ, freq=DEFAULT_FREQ)
    settled = start_state(run.corner, run.freq, run.nodes, table=run.table)

    # Start cold, as the bench does, with every settled value scaled by 0
    cold = KeptColdStart(run, {node: 0.0 * value for node, value in settled.items()},
                         report=lambda line: print(f"{folder.name} {line}", flush=True))

    # Run on past the highest level by half a window, or to the bench's stop time
    crossing = cold.reach(max(levels))
    while crossing is not None and not cold.finished and cold.elapsed < crossing + WINDOW_CYCLES * run.period / 2:
        cold.extend()
    return time.monotonic() - began


def signoff_runs(corners, jobs, out):
    """Run the startup bench at every corner; returns the folder of each corner's run."""
    command = ["signoff", "sim", CONFIG, "startup", "--corner", ",".join(corners), "-j", str(jobs),
               "--out", str(out)]
    print("release_slopes: " + " ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("signoff is not on PATH") from None
    print(result.stdout, flush=True)
    if result.returncode != 0:
        raise BenchError(f"signoff sim failed:\n{result.stderr}")
    return {corner: out / "spec" / "startup" / corner for corner in corners}


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-\S+", text)
    if not match:
        raise BenchError(f"ngspice printed no version: {text.strip()!r}")
    return match.group(0)


def write(picks, path, command, version, light):
    loads = f"{LOAD / 1e6:g} MOhm"
    if light:
        loads += f", or {LIGHT_LOAD / 1e6:g} MOhm at {' and '.join(light)} where that is steeper"
    lines = [f"# written by {command} on {datetime.date.today().isoformat()} with {version}: steepest dV/dt of out "
             f"(V/us) where the cold start of signoff sim {CONFIG} startup crosses {LEVELS[0]:.2f} to "
             f"{LEVELS[-1]:.2f} V, extracted rectifier, 350 mV, {DEFAULT_FREQ / 1e6:g} MHz, 20 pF, {loads}",
             "corner,slope"]
    lines += [f"{corner},{1e-6 * slope:.4f}" for corner, (_, _, slope) in picks.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--corner", help="corners, with commas between them (default: every corner of the sign-off)")
    parser.add_argument("--light-corners", default=",".join(LIGHT_CORNERS),
                        help=f"corners that also run at {LIGHT_LOAD / 1e6:g} MOhm")
    parser.add_argument("--runs", type=Path, help="folder of an earlier signoff sim startup run to take the "
                        "extracted netlist and headers from, in place of a new run")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--table", type=Path, default=TABLE, help="slope table to write")
    parser.add_argument("--slopes-only", action="store_true", help="read the chunks of an earlier run under --out")
    args = parser.parse_args(argv)

    try:
        corners = args.corner.split(",") if args.corner else specification(CONFIG)[0]
        light = [corner for corner in args.light_corners.split(",") if corner]
        if unknown := sorted(set(light) - set(corners)):
            raise BenchError(f"light-load corners {', '.join(unknown)} are not among the corners run")
        cases = [(corner, LOAD) for corner in corners] + [(corner, LIGHT_LOAD) for corner in light]
        version = ngspice_version()

        # Run the cold starts, at most jobs at once
        if not args.slopes_only:
            if args.runs:
                sources = {corner: args.runs / "spec" / "startup" / corner for corner in corners}
            else:
                sources = signoff_runs(corners, args.jobs, ROOT / "build" / "signoff" / "release_slopes")
            for corner, source in sources.items():
                for name in ("header.spice", "cells.spice"):
                    if not (source / name).is_file():
                        raise BenchError(f"no {name} in {source}")
            with ProcessPoolExecutor(max_workers=args.jobs) as pool:
                futures = {(corner, load): pool.submit(cold_start, corner, load, sources[corner],
                                                       args.out / folder_name(corner, load))
                           for corner, load in cases}
                for (corner, load), future in futures.items():
                    print(f"release_slopes: {folder_name(corner, load)} ran in {future.result():.0f} s", flush=True)

        # Read the slopes of every case from its raw files
        found = {}
        for corner, load in cases:
            times, values = trace(args.out / folder_name(corner, load))
            found.setdefault(corner, {})[load] = slopes(times, values, 1 / DEFAULT_FREQ)
            for level, (crossing, slope) in found[corner][load].items():
                print(f"{folder_name(corner, load)}: {level:.2f} V at {1e6 * crossing:.3f} us, "
                      f"{1e-6 * slope:.4f} V/us", flush=True)
        picks = {corner: steeper(found[corner]) for corner in corners}
    except (BenchError, SlopeError, raw.RawError, OSError) as error:
        print(f"release_slopes: ERROR {error}", file=sys.stderr)
        return 1

    for corner, (load, level, slope) in picks.items():
        print(f"release_slopes: {corner} steepest {1e-6 * slope:.4f} V/us at {level:.2f} V, "
              f"{load / 1e6:g} MOhm", flush=True)
    command = " ".join([COMMAND] + (sys.argv[1:] if argv is None else list(argv)))
    write(picks, args.table, command, version, light)
    print(f"release_slopes: wrote {len(picks)} corners to {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
