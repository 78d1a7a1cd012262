"""Energy balance of the rectifier."""

import argparse
import dataclasses
import math
import re
import sys
import time
from dataclasses import dataclass

from rickl.benches import raw, steady
from rickl.benches.run import (BENCHES, BenchError, conditions, read_size, simulate, size_argument, start_state,
                               write_bench)

BALANCE_LIMIT = 2.0

# The steady bench must repeat its PCE within 0.2% from different starts, so a larger step error would
# dominate the figure
STEP_LIMIT = 0.2
CLOSURE_LIMIT = 0.01
FINE_STEP = steady.WINDOW_STEP / 2

# Tighten reltol in the fine run only. At the default 1e-3 the output sags over a window at 5 ps and below,
# the more the smaller the step, and that error works against the step error being measured.
FINE_OPTIONS = "reltol=1e-5"

CELL = "rectifier"
TOP_NETS = ("rf", "out", "0")
KIT_PREFIX = "sky130_fd_pr__"
FET_TERMINALS = "dgsb"
VERDICT = "verdict"


@dataclass
class Primitive:
    """A kit instance of the flattened cell; nets hold None for ground."""

    path: str
    model: str
    nets: list
    currents: list
    senses: list

    @property
    def transistor(self):
        return "fet" in self.model

    @property
    def capacitor(self):
        return "cap" in self.model

    @property
    def storage(self):
        return self.capacitor and "v(out)" in self.nets


@dataclass
class Balance:
    """Average powers over one window, in watts."""

    source: float
    load: float
    storage: float
    devices: float

    @property
    def percent(self):
        return 100 * (self.source - self.load - self.storage - self.devices) / self.source


def step_percent(pce_coarse, pce_fine):
    return 100 * (pce_fine - pce_coarse) / pce_fine


def step_holds(step_pct):
    return abs(step_pct) <= STEP_LIMIT


def passes(balance_pct, step_pct):
    return abs(balance_pct) <= BALANCE_LIMIT and step_holds(step_pct)


# Netlist

def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_instance(line):
    """Positional words of an instance line, and the parameter text after them."""
    words = list(re.finditer(r"\S+", line))
    for index, word in enumerate(words):
        if "=" in word.group():
            if word.group().startswith("=") and index > 0:
                index -= 1
            return [item.group() for item in words[:index]], line[words[index].start():]
    return [item.group() for item in words], ""


def read_cells(text):
    """Subcircuits of a netlist as {name: (ports, body lines)}."""
    cells, current = {}, None
    for line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            positional, _ = split_instance(line)
            current = positional[1].lower()
            cells[current] = ([port.lower() for port in positional[2:]], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(line)
    return cells


def terminal_labels(model, count):
    if "fet" in model and count == len(FET_TERMINALS):
        return list(FET_TERMINALS)
    return [str(index) for index in range(1, count + 1)]


def kit_instance(positional):
    return (len(positional) >= 3 and positional[0].lower().startswith("x")
            and positional[-1].lower().startswith(KIT_PREFIX))


def walk(cells, cell, path, nets, found):
    """Collect the kit instances below one subcircuit instance."""
    ports, body = cells[cell]
    if len(ports) != len(nets):
        raise BenchError(f"{path} connects {len(nets)} nets to {cell}, which has {len(ports)} ports")
    mapping = dict(zip(ports, nets))
    for line in body:
        positional, _ = split_instance(line)
        name = positional[0].lower()
        if name.startswith("."):
            continue

        # Refuse elements that take no probe, so that no dissipation goes uncounted
        if not name.startswith("x") or len(positional) < 3:
            raise BenchError(f"{cell} holds {positional[0]}, which the check cannot probe")
        model = positional[-1].lower()
        outer = [node if node == "0" else mapping.get(node, f"{path}.{node}")
                 for node in (word.lower() for word in positional[1:-1])]
        child = f"{path}.{name}"
        if model in cells:
            walk(cells, model, child, outer, found)
        elif kit_instance(positional):
            labels = terminal_labels(model, len(outer))
            found.append(Primitive(child, model,
                                   [None if net == "0" else f"v({net})" for net in outer],
                                   [f"i(v.{path}.vsense_{name}_{label})" for label in labels],
                                   [f"{path}.sense_{name}_{label}" for label in labels]))
        else:
            raise BenchError(f"{cell} uses {model}, which is neither a cell of the netlist nor a kit device")
    return found


def primitives(text, cell=CELL):
    """Every kit instance of the cell as the deck places it, xdut on rf, out and ground."""
    cells = read_cells(text)
    if cell not in cells:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    found = walk(cells, cell, "xdut", list(TOP_NETS), [])
    if not any(primitive.transistor for primitive in found):
        raise BenchError(f"{cell} holds no transistor")
    return found


def probed_netlist(text):
    """The netlist with a 0 V source in series with every terminal of every kit instance."""
    lines = []
    for line in logical_lines(text):
        positional, parameters = split_instance(line)
        if not kit_instance(positional):
            lines.append(line)
            continue

        # Name the new nodes sense_*: ngspice 45 rewrites the word probe inside .ic cards
        name, nodes, model = positional[0], positional[1:-1], positional[-1]
        labels = terminal_labels(model.lower(), len(nodes))
        senses = [f"sense_{name.lower()}_{label}" for label in labels]
        lines += [f"vsense_{name.lower()}_{label} {node} {sense} 0"
                  for label, node, sense in zip(labels, nodes, senses)]
        lines.append(" ".join([name] + senses + [model, parameters]).rstrip())
    return "\n".join(lines) + "\n"


def initial_voltage(net, state):
    """Start voltage of a net: the state's chain nodes, 0 V for ground and for rf at the sine's zero."""
    if net in (None, "v(rf)"):
        return 0.0
    node = net[2:-1].removeprefix("xdut.")
    if node not in state:
        raise BenchError(f"no start voltage for {net}")
    return state[node]


def probe_cards(found, state):
    """Saves of every vector of the balance, and initial voltages of the sense nodes."""
    nets = sorted({net for primitive in found for net in primitive.nets if net})
    lines = [".save " + " ".join(nets)]
    lines += [".save " + " ".join(primitive.currents) for primitive in found]

    # Start each sense node at its net's voltage; under uic a node without .ic starts at 0 V
    # and every capacitor behind a probe would lose its charge in the first step
    for primitive in found:
        for net, sense in zip(primitive.nets, primitive.senses):
            lines.append(f".ic v({sense})={initial_voltage(net, state):.9g}")
    return "\n".join(lines) + "\n"


# Powers

def average_power(data, primitive, start, stop):
    """Average over [start, stop] of the sum of terminal voltage times current into the terminal."""
    try:
        times = data["time"]
        total = [0.0] * len(times)
        for net, current in zip(primitive.nets, primitive.currents):
            if net is None:
                continue
            total = [sum_ + volts * amps for sum_, volts, amps in zip(total, data[net], data[current])]
    except KeyError as missing:
        raise BenchError(f"the run saved no {missing.args[0]}") from None
    try:
        return raw.average(times, total, start, stop)
    except raw.RawError as error:
        raise BenchError(str(error)) from None


def split_powers(data, found, start, stop):
    """Average power into the transistors, the storage capacitor and the other capacitors."""
    devices = storage = capacitors = 0.0
    for primitive in found:
        power = average_power(data, primitive, start, stop)
        if primitive.storage:
            storage += power
        elif primitive.capacitor:
            capacitors += power
        else:
            devices += power
    return devices, storage, capacitors


# Runs

def window_bounds(period):
    return steady.LEAD_CYCLES * period, (steady.LEAD_CYCLES + steady.WINDOW_CYCLES) * period


def window_start(folder, nodes):
    """Initial node voltages of the last window that steady() ran.

    steady() returns no state, so read the .ic cards it left in bench.spice.
    """
    state = {}
    try:
        lines = (folder / "bench.spice").read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the window's start: {error}") from None
    for line in lines:
        match = re.match(r"\.ic v\((?:xdut\.)?(\w+)\)=(\S+)$", line.strip())
        if not match:
            continue
        try:
            state[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{folder / 'bench.spice'} holds an unreadable start: {line.strip()}") from None
    if set(state) != set(nodes):
        raise BenchError(f"{folder / 'bench.spice'} does not hold the start of every chain node")
    return state


def source_power(data, start, stop):
    """Average power delivered into rf."""
    try:
        product = [-volts * amps for volts, amps in zip(data["v(rf)"], data["i(vsrc)"])]
        return raw.average(data["time"], product, start, stop)
    except KeyError as missing:
        raise BenchError(f"the run saved no {missing.args[0]}") from None
    except raw.RawError as error:
        raise BenchError(str(error)) from None


def run_window(run, state, step, label, options=""):
    """The steady bench's window from a state at one step limit; returns its figures and raw data."""
    start, stop = window_bounds(run.period)
    write_bench(run, state, step, stop, 0.0, options=options)
    data = simulate(run, BENCHES / "steady.sp", label)
    return steady.measure(data, start, stop, run.period, run.load, run.storage), data


def accepted_window(run, report=print):
    """The steady bench's accepted window at its own step, and the node voltages it started from."""
    window, attempts = steady.steady(run, start_state(run.corner, run.freq, run.nodes, table=run.table), report=report,
                                     step=steady.WINDOW_STEP)
    if not window.accepted:
        raise BenchError(f"no window settled within {attempts} attempts")
    return window, attempts, window_start(run.folder, run.nodes)


def step_figures(window, fine):
    """PCE of the window at the bench's step and at the fine step, and their difference."""
    if not all(math.isfinite(pce) and pce > 0 for pce in (window.pce, fine.pce)):
        raise BenchError(f"no step difference from pce {window.pce} and {fine.pce}")
    return {
        "step_ps": steady.WINDOW_STEP * 1e12,
        "fine_step_ps": FINE_STEP * 1e12,
        "pce": window.pce,
        "pce_fine": fine.pce,
        "pce_step_pct": step_percent(window.pce, fine.pce),
    }


def step_check(run, report=print):
    """PCE of the accepted window at the bench's step and again at the fine step; returns the figures."""
    window, attempts, state = accepted_window(run, report)

    # Rerun the window from the same start at the fine step
    report(f"* same window at {FINE_STEP * 1e12:g} ps")
    fine, _ = run_window(run, state, FINE_STEP, "fine", FINE_OPTIONS)
    report(f"* fine window: vout {fine.vout:.5f} V, pce {fine.pce:.3f}%")
    return {"vout": window.vout, "vout_fine": fine.vout, **step_figures(window, fine), "attempts": attempts}


def check(run, report=print):
    """Balance of the accepted window and its PCE at the fine step; returns the figures."""
    if run.series > 0:
        raise BenchError("the balance counts the power into rf, so it needs rf fed straight, not through cseries")
    netlist = run.netlist.read_text()
    found = primitives(netlist)
    report(f"* {sum(p.transistor for p in found)} transistors and "
           f"{sum(p.capacitor for p in found)} capacitors to probe")

    # Find the steady bench's accepted window
    window, attempts, state = accepted_window(run, report)

    # Probe the same window; the saves and sense .ic cards ride in the netlist so that the deck stays steady.sp
    probed = run.folder / "probed.spice"
    probed.write_text(f"* {run.netlist.name} with a 0 V source on every kit terminal\n"
                      + probed_netlist(netlist) + probe_cards(found, state))
    probed_window, data = run_window(dataclasses.replace(run, netlist=probed), state, steady.WINDOW_STEP, "probed")
    report(f"* probed window: vout {probed_window.vout:.5f} V, pce {probed_window.pce:.3f}%")
    start, stop = window_bounds(run.period)
    source = source_power(data, start, stop)
    devices, stored, capacitors = split_powers(data, found, start, stop)
    del data
    balance = Balance(source, probed_window.load_power, probed_window.storage_power, devices)
    closure = 100 * (source - balance.load - devices - stored - capacitors) / source
    if abs(closure) > CLOSURE_LIMIT:
        raise BenchError(f"the probed powers leave {closure:+.4f}% of the source power unaccounted; "
                         "a device is missing from the sums")

    # Rerun the window from the same start at the fine step
    report(f"* same window at {FINE_STEP * 1e12:g} ps")
    fine, data = run_window(run, state, FINE_STEP, "fine", FINE_OPTIONS)
    return {
        "vout": window.vout,
        "p_source": balance.source,
        "p_load": balance.load,
        "p_storage": balance.storage,
        "p_devices": balance.devices,
        "balance_pct": balance.percent,
        "p_capacitors": capacitors,
        "p_storage_probed": stored,
        "closure_pct": closure,
        **step_figures(window, fine),
        "p_source_fine": source_power(data, start, stop),
        "attempts": attempts,
    }


def write_verdict(folder, text):
    try:
        (folder / VERDICT).write_text(text + "\n")
    except OSError:
        pass


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.checks.energy")
    parser.add_argument("--step-only", action="store_true",
                        help="compare the PCE at the bench's step and at half of it, on any netlist and corner")
    size_argument(parser)
    args = parser.parse_args(argv)
    name = "step" if args.step_only else "energy"
    began = time.monotonic()
    try:
        run = conditions(size=read_size(args.size))
    except BenchError as error:
        print(f"{name}: ERROR {error}", file=sys.stderr)
        return 2
    try:
        figures = step_check(run) if args.step_only else check(run)
    except (BenchError, OSError) as error:
        write_verdict(run.folder, f"error: {error}")
        print(f"{name}: ERROR {error}", file=sys.stderr)
        return 2

    # Report and judge
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    print(f"run_time_s = {time.monotonic() - began:.0f}")
    reason = f"step {figures['pce_step_pct']:+.3f}% against {STEP_LIMIT}%"
    if args.step_only:
        holds = step_holds(figures["pce_step_pct"])
    else:
        holds = passes(figures["balance_pct"], figures["pce_step_pct"])
        reason = f"balance {figures['balance_pct']:+.3f}% against {BALANCE_LIMIT}%, {reason}"
    if holds:
        write_verdict(run.folder, "pass")
        return 0
    write_verdict(run.folder, f"fail: {reason}")
    print(f"{name}: FAIL {reason}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
