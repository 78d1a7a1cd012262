"""Rectifier runs under signoff."""

import csv
import json
import math
import os
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from rickl import sizes
from rickl.benches import ngspice, raw
from rickl.layout.mim_array import capacitance
from rickl.params import Rectifier

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
START_TABLE = BENCHES / "steady_start.csv"

# Amplitude of every start-table row
TABLE_AMPLITUDE = 0.35

SHORT = 1e-3
OPEN = 1e12


class BenchError(Exception):
    """A run that cannot give a figure."""


@dataclass
class Conditions:
    """What signoff asks of one run."""

    folder: Path
    header: Path
    netlist: Path
    corner: str
    freq: float
    amplitude: float = 0.35
    load: float = 1e6
    nodes: list = field(default_factory=list)
    series: float = 0.0
    storage: float = 0.0
    table: Path = START_TABLE

    @property
    def feed(self):
        """Resistor and capacitor values of the feed: straight, or series capacitor and return."""
        if self.series > 0:
            return {"rfeed": OPEN, "cfeed": self.series, "rreturn": SHORT}
        return {"rfeed": SHORT, "cfeed": 1e-18, "rreturn": OPEN}

    @property
    def period(self):
        return 1.0 / self.freq


def storage_capacitance(params=Rectifier()):
    """Nominal capacitance of the storage array in farads."""
    return capacitance(params.storage)


# Nodes of the deck itself; the rest lie inside the rectifier
FEED_NODES = ("rf", "return")
DECK_NODES = ("out",) + FEED_NODES


def chain_nodes(params=Rectifier()):
    return list(params.chain_nodes)


def probe(node):
    return f"v({node})" if node in DECK_NODES else f"v(xdut.{node})"


def size_argument(parser):
    """The --size option of every rectifier bench."""
    parser.add_argument("--size", default=str(sizes.BASELINE),
                        help="parameter file of the rectifier under test (default: the baseline)")


def read_size(path):
    try:
        return sizes.read(path)
    except sizes.SizeError as error:
        raise BenchError(str(error)) from None


def conditions(environ=os.environ, size=None, freq=None):
    """Read the run's conditions from signoff's environment; freq is the default carrier.

    The parameter file gives the chain's nodes, the storage capacitance, the default load and the start table.
    """
    size = size or read_size(sizes.BASELINE)
    params = size.params
    try:
        folder = Path(environ["SIGNOFF_DIR"])
        header = Path(environ["SIGNOFF_HEADER"])
        netlist = Path(environ["SIGNOFF_NETLIST"])
        corner = environ["SIGNOFF_CORNER"]
        freq = float(environ["SIGNOFF_FREQ"] if freq is None else environ.get("SIGNOFF_FREQ", freq))
    except KeyError as missing:
        raise BenchError(f"signoff did not set {missing.args[0]}") from None
    except ValueError:
        raise BenchError(f"SIGNOFF_FREQ is not a number: {environ.get('SIGNOFF_FREQ')!r}") from None
    try:
        amplitude = float(environ.get("SIGNOFF_AMPLITUDE", 0.35))
        load = float(environ.get("SIGNOFF_LOAD", size.load))
        series = float(environ.get("SIGNOFF_CSERIES", 0.0))
    except ValueError:
        raise BenchError("amplitude, load or cseries is not a number") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing input {path}")
    if not (freq > 0 and amplitude > 0 and load > 0 and series >= 0):
        raise BenchError("frequency, amplitude and load must be positive, cseries not negative")
    nodes = chain_nodes(params) + list(FEED_NODES)

    # The schematic settles a little higher than the layout, so its runs start from a table of their own
    try:
        table = sizes.start_table(size, environ.get("RICKL_START", "extracted"))
    except sizes.SizeError as error:
        raise BenchError(f"RICKL_START: {error}") from None
    return Conditions(folder, header, netlist, corner, freq, amplitude, load, nodes, series,
                      storage_capacitance(params), table)


TEMPERATURE_SUFFIXES = {-40.0: "_cold", 27.0: "", 125.0: "_hot"}


def nearest_table_corner(process, temp, table=START_TABLE):
    """The start table's corner of the same process and temperature, else tt at that temperature.

    For corners that the table does not hold, such as the crossings of the specification's ranges,
    whose passives differ from the locked corner of the same process and temperature.
    """
    if not Path(table).is_file():
        raise BenchError(f"no start table {table}")
    try:
        suffix = TEMPERATURE_SUFFIXES[float(temp)]
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"the start table has no corners at {temp!r} C") from None
    with open(table, newline="") as handle:
        corners = {row.get("corner") for row in csv.DictReader(line for line in handle if not line.startswith("#"))}
    for name in (f"{process}{suffix}", f"tt{suffix}"):
        if name in corners:
            return name
    raise BenchError(f"start table {table} has neither {process}{suffix} nor tt{suffix}")


def start_state(corner, freq, nodes, series=0.0, table=START_TABLE):
    """Settled node voltages at this corner and cseries, nearest frequency; an empty feed node starts at 0 V."""
    if not Path(table).is_file():
        raise BenchError(f"no start table {table}")
    with open(table, newline="") as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                if row.get("corner") == corner]
    if not rows:
        raise BenchError(f"start table {table} has no row for corner {corner}")
    try:
        fitting = [row for row in rows if math.isclose(float(row["cseries"]), series, rel_tol=1e-6, abs_tol=1e-18)]
        row = min(fitting, key=lambda row: abs(float(row["freq"]) - freq)) if fitting else None
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"start table {table} has no readable cseries or freq at {corner}") from None
    if row is None:
        raise BenchError(f"start table {table} has no row for {corner} at cseries {series:g}; "
                         "run make start-table after adding a steady row")
    return row_state(row, nodes, f"start table row for {corner} at cseries {series:g}")


def row_state(row, nodes, where):
    """Node voltages of a table row; an empty feed node starts at 0 V."""
    state = {}
    for node in nodes:
        text = row.get(node)
        if node in FEED_NODES and not text:
            state[node] = 0.0
            continue
        try:
            state[node] = float(text)
        except (TypeError, ValueError):
            raise BenchError(f"{where} has no voltage for {node}: {text!r}") from None
    return state


def table_point(corner, amplitude, load, nodes, table):
    """Settled node voltages of one point of the model table; an empty feed node starts at 0 V."""
    if not Path(table).is_file():
        raise BenchError(f"no model table {table}")
    with open(table, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    try:
        found = [row for row in rows if row["corner"] == corner
                 and math.isclose(float(row["amplitude"]), amplitude, rel_tol=1e-6)
                 and math.isclose(float(row["load"]), load, rel_tol=1e-6)]
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"model table {table} has a row without a readable corner, amplitude or load") from None
    if len(found) != 1:
        raise BenchError(f"model table {table} has {len(found)} rows for {corner} at {amplitude:g} V, {load:g} Ohm")
    return row_state(found[0], nodes, f"model table row for {corner} at {amplitude:g} V, {load:g} Ohm")


def dickson_output(stages, amplitude, load):
    """Output of the Dickson model fitted at tt, for scaling a start state only."""
    from rickl.model import dickson
    from rickl.model.fit import FIT_FILE
    fit = json.loads(Path(FIT_FILE).read_text())
    try:
        return dickson.output_voltage(stages, load, fit["rs"], fit["vth"], amplitude)[0]
    except ValueError as error:
        raise BenchError(f"no start guess at {amplitude:g} V, {load:g} Ohm: {error}") from None


def point_state(run, size, table=None):
    """Start of a point at any amplitude and load.

    From the point's own row of a model table, or else from the start table's row at 350 mV and the
    size's load, scaled by the ratio of the Dickson model's outputs at the two points.
    """
    if table:
        return table_point(run.corner, run.amplitude, run.load, run.nodes, table)
    settled = start_state(run.corner, run.freq, run.nodes, run.series, run.table)
    stages = size.params.stages
    ratio = dickson_output(stages, run.amplitude, run.load) / dickson_output(stages, TABLE_AMPLITUDE, size.load)
    return {node: value if node in FEED_NODES else value * ratio for node, value in settled.items()}


def write_bench(conditions, state, step, stop, start, name="bench.spice", options=""):
    """Write the run's parameters, initial conditions, simulator options and analysis."""
    feed = " ".join(f"{name}={value:.6g}" for name, value in conditions.feed.items())
    lines = [
        f".param freq={conditions.freq:.9g} amp={conditions.amplitude:.6g} rload={conditions.load:.6g} {feed}",
        ".save v(src) v(return) i(vsrc) " + " ".join(probe(node) for node in conditions.nodes),
    ]
    lines += [f".ic {probe(node)}={value:.9g}" for node, value in state.items()]
    if options:
        lines.append(f".option {options}")
    lines.append(f".tran {step:.6g} {stop:.12g} {start:.12g} {step:.6g} uic")
    (conditions.folder / name).write_text("\n".join(lines) + "\n")


def simulate(conditions, deck, label, timeout=600):
    """Run one deck in the run folder and return its raw data."""
    folder = conditions.folder
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck, folder / "deck.sp")
    for source, name in ((conditions.header, "header.spice"), (conditions.netlist, "cells.spice")):
        if Path(source).resolve() != (folder / name).resolve():
            shutil.copy(source, folder / name)
    result_file = folder / "result.raw"
    result_file.unlink(missing_ok=True)
    try:
        ngspice.run(folder, log=f"{label}.log", timeout=timeout)
        return raw.read(result_file)
    except (ngspice.NgspiceError, raw.RawError) as error:
        raise BenchError(f"{label}: {error}") from None


def final_state(data, nodes):
    """Node voltages at the last point of a run."""
    state = {}
    for node in nodes:
        key = probe(node)
        if key not in data:
            raise BenchError(f"the run saved no {key}")
        state[node] = data[key][-1]
    return state
