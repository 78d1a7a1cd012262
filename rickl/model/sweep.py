"""Transistor-level figures of the diode chain."""

import argparse
import concurrent.futures
import csv
import datetime
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from rickl.benches import ngspice
from rickl.benches.steady import STORAGE_LIMIT
from rickl.params import Rectifier

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "doc" / "studies" / "dickson"
CHAIN_CSV = "chain_figures.csv"
DIODE_CSV = "diode_figures.csv"

DEVICE = "sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 nf=2"
PUMP = 1e-12
STORAGE = 2e-12
FREQ = 900e6

SETTLE_STEP = 100e-12
SETTLE_CYCLES = 7200
EXTENSION_CYCLES = 3600
EXTENSIONS = 6
SETTLE_DRIFT = 1e-3

WINDOW_STEP = 25e-12
WINDOW_CYCLES = 500
AVERAGE_CYCLES = 10

DIODE_CURRENTS = (1e-6, 10e-6)
DIODE_REVERSE = 0.1
JOBS = 3

CORNERS = {
    "tt": ("tt", 27),
    "tt_cold": ("tt", -40),
    "tt_hot": ("tt", 125),
    "ss_cold": ("ss", -40),
    "ff_hot": ("ff", 125),
    "ss_hot": ("ss", 125),
    "ff_cold": ("ff", -40),
}

SETTINGS = ("set ng_nomodcheck", "set rndseed=1")
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)")


class SweepError(Exception):
    """A run failed or printed an incomplete set of figures."""


@dataclass(frozen=True)
class Point:
    corner: str
    stages: int
    load: float
    amplitude: float
    freq: float = FREQ

    @property
    def process(self):
        return CORNERS[self.corner][0]

    @property
    def temp(self):
        return CORNERS[self.corner][1]

    @property
    def name(self):
        return f"{self.corner}-n{self.stages}-{self.load / 1e3:g}k-{self.amplitude * 1e3:g}mv"


POINTS = (
    [Point("tt", 15, 1e6, amplitude) for amplitude in (0.30, 0.35, 0.40)]
    + [Point("tt", 15, load, 0.35) for load in (250e3, 500e3, 2e6)]
    + [Point("tt", stages, 1e6, 0.35) for stages in (9, 13, 17)]
    + [Point("tt", 15, 1e6, amplitude) for amplitude in (0.25, 0.50)]
    + [Point(corner, 15, 1e6, 0.35) for corner in CORNERS if corner != "tt"]
)


def library(process):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}"


def chain_nodes(stages):
    return ["rf"] + Rectifier(stages=stages).chain_nodes


def chain_netlist(point):
    """Diodes, pump and coupling capacitors, storage, load and source of one point."""
    params = Rectifier(stages=point.stages)
    nodes = chain_nodes(point.stages)
    lines = [f"xd{index} {anode} {anode} {cathode} 0 {DEVICE}"
             for index, (anode, cathode) in enumerate(zip(nodes, nodes[1:]), start=1)]
    for index, node in enumerate(params.chain_nodes, start=1):
        if node in params.pumped_nodes:
            lines.append(f"cp{index} {node} 0 {PUMP:g}")
        elif node in params.coupled_nodes:
            lines.append(f"cc{index} {node} rf {PUMP:g}")
    lines.append(f"cstore out 0 {STORAGE:g}")
    lines.append(f"rload out 0 {point.load:g}")
    lines.append(f"vsrc rf 0 sin(0 {point.amplitude:g} {point.freq:g})")
    return lines


def header(title, point):
    return [title, library(point.process), f".temp {point.temp}", ".option method=gear"]


def initial_conditions(initial):
    if not initial:
        return []
    return [".ic " + " ".join(f"v({node})={value:.9g}" for node, value in initial.items())]


def settle_deck(point, start_cycles, cycles, initial):
    """Coarse run from rest or from the end of the previous run, with its drift figures."""
    period = 1 / point.freq
    stop = cycles * period
    total = start_cycles + cycles
    early_end = round(0.9 * total) - start_cycles
    if early_end < AVERAGE_CYCLES:
        raise SweepError(f"{point.name}: run of {cycles} cycles is shorter than the last tenth")
    lines = header(f"Diode chain settling, {point.name}", point)
    lines += chain_netlist(point) + initial_conditions(initial)
    lines += [".control", "set num_threads=1",
              f"tran {SETTLE_STEP:g} {stop:.12g} 0 {SETTLE_STEP:g}",
              f"meas tran early avg v(out) from={(early_end - AVERAGE_CYCLES) * period:.12g} "
              f"to={early_end * period:.12g}",
              f"meas tran late avg v(out) from={(cycles - AVERAGE_CYCLES) * period:.12g} to={stop:.12g}"]
    lines += node_values("end", chain_nodes(point.stages)[1:], "length(time) - 1")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_values(prefix, nodes, index):
    """Print node voltages at one sample index.

    A find at the stop time can fall just past the last sample and fail, so the vectors are indexed instead.
    """
    lines = []
    for node in nodes:
        lines += [f"let {prefix}_{node} = v({node})[{index}]", f"print {prefix}_{node}"]
    return lines


def window_deck(point, initial):
    """Fine run over exactly WINDOW_CYCLES carrier cycles from the settled state."""
    period = 1 / point.freq
    stop = WINDOW_CYCLES * period
    span = AVERAGE_CYCLES * period
    lines = header(f"Diode chain efficiency window, {point.name}", point)
    lines += chain_netlist(point) + initial_conditions(initial)
    lines += [".control", "set num_threads=1",
              f"tran {WINDOW_STEP:g} {stop:.12g} 0 {WINDOW_STEP:g}",
              "let psource = -v(rf) * i(vsrc)",
              f"let pload = v(out) * v(out) / {point.load:g}",
              f"meas tran pin avg psource from=0 to={stop:.12g}",
              f"meas tran pout avg pload from=0 to={stop:.12g}",
              f"meas tran vout avg v(out) from=0 to={stop:.12g}",
              f"meas tran first avg v(out) from=0 to={span:.12g}",
              f"meas tran last avg v(out) from={stop - span:.12g} to={stop:.12g}"]
    lines += node_values("start", chain_nodes(point.stages)[1:], "0")
    lines += node_values("end", chain_nodes(point.stages)[1:], "length(time) - 1")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def diode_deck(process, temp):
    """Native diode forced at the two chord currents, and a second one held off for its capacitance."""
    low, high = DIODE_CURRENTS
    lines = [f"Native diode chord and capacitance, {process} {temp} C", library(process), f".temp {temp}",
             f"xd a a 0 0 {DEVICE}", f"iforce 0 a dc {low:g}",
             f"xc anode anode cathode 0 {DEVICE}",
             "vanode anode 0 dc 0 ac 1", f"vcathode cathode 0 dc {DIODE_REVERSE:g}",
             ".control", "set num_threads=1",
             f"dc iforce {low:g} {high:g} {high - low:g}",
             f"meas dc v_low find v(a) at={low:g}",
             f"meas dc v_high find v(a) at={high:g}",
             f"ac lin 1 {FREQ:g} {FREQ:g}",
             f"let cj = imag(i(vcathode)) / (2 * pi * {FREQ:g})",
             "print cj",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, deck, names):
    """Run one deck in its own folder and return the named figures."""
    folder.mkdir(parents=True, exist_ok=False)
    (folder / "deck.sp").write_text(deck)
    try:
        text = ngspice.run(folder, settings=SETTINGS)
    except ngspice.NgspiceError as error:
        raise SweepError(str(error)) from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SweepError(f"{folder}: {match.group(1)} is not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise SweepError(f"{folder}: ngspice printed no {', '.join(missing)}")
    return figures


def run_point(point, runs):
    """Settle one point, extending a fixed number of times, then measure its window."""
    nodes = chain_nodes(point.stages)[1:]
    period = 1 / point.freq
    initial = None
    done = 0
    cycles = SETTLE_CYCLES

    # Settle at the coarse step
    for extension in range(EXTENSIONS + 1):
        folder = runs / f"{point.name}-settle{extension}"
        print(f"  {point.name}: settling run {extension}, {cycles} cycles", flush=True)
        figures = simulate(folder, settle_deck(point, done, cycles, initial),
                           ["early", "late"] + [f"end_{node}" for node in nodes])
        initial = {node: figures[f"end_{node}"] for node in nodes}
        early_time = (round(0.9 * (done + cycles)) - AVERAGE_CYCLES / 2) * period
        done += cycles
        late_time = (done - AVERAGE_CYCLES / 2) * period
        drift = (figures["late"] - figures["early"]) / figures["late"]
        slope = (figures["late"] - figures["early"]) / (late_time - early_time)
        storage = STORAGE * figures["late"] * slope / (figures["late"] ** 2 / point.load)
        settled = abs(drift) < SETTLE_DRIFT and abs(storage) < STORAGE_LIMIT
        if settled:
            break
        cycles = EXTENSION_CYCLES

    # Measure the window at the fine step
    folder = runs / f"{point.name}-window"
    print(f"  {point.name}: window run, {WINDOW_CYCLES} cycles", flush=True)
    names = ["pin", "pout", "vout", "first", "last"]
    names += [f"start_{node}" for node in nodes] + [f"end_{node}" for node in nodes]
    window = simulate(folder, window_deck(point, initial), names)
    duration = WINDOW_CYCLES * period

    # Add the power the capacitors took over the window to the load power
    energy = 0.0
    for node in nodes:
        capacitance = STORAGE if node == "out" else PUMP
        energy += 0.5 * capacitance * (window[f"end_{node}"] ** 2 - window[f"start_{node}"] ** 2)
    stored = 0.5 * STORAGE * (window["end_out"] ** 2 - window["start_out"] ** 2) / duration
    delivered = window["pout"] + energy / duration

    return {
        "corner": point.corner, "process": point.process, "temp": point.temp,
        "freq": f"{point.freq:g}", "load": f"{point.load:g}", "stages": point.stages,
        "amplitude": f"{point.amplitude:g}",
        "vout": f"{window['vout']:.5f}",
        "pce": f"{100 * delivered / window['pin']:.3f}",
        "pin": f"{window['pin']:.6g}",
        "pload": f"{window['pout']:.6g}",
        "settle_cycles": done,
        "extensions": extension,
        "settle_drift": f"{drift:.2e}",
        "settle_storage": f"{storage:.2e}",
        "window_drift": f"{(window['last'] - window['first']) / window['vout']:.2e}",
        "window_storage": f"{stored / window['pout']:.2e}",
        "capacitor_term": f"{energy / duration / window['pout']:.2e}",
        "settled": "yes" if settled else "no",
        "run": folder.parent.name + "/" + point.name,
    }


def run_diode(process, temp, runs):
    folder = runs / f"diode-{process}-{temp}"
    print(f"  diode {process} {temp} C", flush=True)
    figures = simulate(folder, diode_deck(process, temp), ["v_low", "v_high", "cj"])
    low, high = DIODE_CURRENTS
    rs = (figures["v_high"] - figures["v_low"]) / (high - low)
    return {"process": process, "temp": temp, "i_low": f"{low:g}", "i_high": f"{high:g}",
            "v_low": f"{figures['v_low']:.5f}", "v_high": f"{figures['v_high']:.5f}",
            "vth": f"{figures['v_low'] - low * rs:.5f}", "rs": f"{rs:.1f}",
            "reverse": f"{DIODE_REVERSE:g}", "cj": f"{figures['cj']:.4g}"}


def write_table(path, rows, command, stamp, version):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command} on {stamp} with {version}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def ngspice_version():
    output = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-\S+", output)
    return match.group(0) if match else "ngspice"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.model.sweep",
                                     description="Transistor-level figures of the diode chain")
    parser.add_argument("--runs", type=Path, default=Path(os.environ.get("DICKSON_RUNS", "build/dickson_runs")),
                        help="folder for the run folders")
    parser.add_argument("--out", type=Path, default=STUDY, help="folder for the CSV tables")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice processes at once, at most {JOBS}")
    parser.add_argument("--only", choices=("chain", "diode"), help="run one of the two tables")
    parser.add_argument("--points", nargs="*", help="point names to run, all by default")
    args = parser.parse_args(argv)

    jobs = max(1, min(args.jobs, JOBS))
    began = time.monotonic()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    runs = args.runs / datetime.datetime.now().strftime("%Y%m%d-%H%M%S")
    command = "python -m rickl.model.sweep " + " ".join(argv if argv is not None else sys.argv[1:])
    version = ngspice_version()
    args.out.mkdir(parents=True, exist_ok=True)
    print(f"{version}, {jobs} jobs, runs in {runs}", flush=True)

    # Pick the points
    points = list(POINTS)
    if args.points:
        known = {point.name: point for point in POINTS}
        unknown = [name for name in args.points if name not in known]
        if unknown:
            print(f"unknown points: {', '.join(unknown)}", file=sys.stderr)
            return 2
        points = [known[name] for name in args.points]

    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            # Sweep the native diode at each process and temperature
            if args.only != "chain":
                corners = [(process, temp) for process in ("tt", "ss", "ff") for temp in (-40, 27, 125)]
                rows = list(pool.map(lambda corner: run_diode(*corner, runs), corners))
                write_table(args.out / DIODE_CSV, rows, command.strip(), stamp, version)
                print(f"wrote {args.out / DIODE_CSV}", flush=True)

            # Run every chain point
            if args.only != "diode":
                rows = list(pool.map(lambda point: run_point(point, runs), points))
                for row in rows:
                    print(f"  {row['run']}: vout {row['vout']} V, pce {row['pce']}%, settled {row['settled']}")
                write_table(args.out / CHAIN_CSV, rows, command.strip(), stamp, version)
                print(f"wrote {args.out / CHAIN_CSV}", flush=True)
    except SweepError as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        return 1

    print(f"sweep took {time.monotonic() - began:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
