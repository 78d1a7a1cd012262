"""Kit devices of a SPICE netlist."""

import re
from dataclasses import dataclass

from rickl.benches.run import BenchError

KIT_PREFIX = "sky130_fd_pr__"
GROUND = ("0", "gnd")

# Passive elements, which carry the parasitics of an extracted netlist
PASSIVE_ELEMENTS = "cr"
DOT_CARDS = (".subckt", ".ends", ".global", ".param", ".end")
INLINE_COMMENT = re.compile(r"(;|\s\$|//).*$")


@dataclass
class Cell:
    """One .subckt: its ports and its element lines."""

    name: str
    ports: list
    lines: list


@dataclass
class Device:
    """A kit device of the flattened cell, its nodes named as ngspice names them."""

    path: str
    model: str
    nodes: list


def logical_lines(text):
    """Lines with comments dropped and continuations joined, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = INLINE_COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"line {number}: continuation with no line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def positional(line):
    """Words of a line ahead of its first parameter, lower case."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    result = []
    for word in words:
        if "=" in word:
            break
        if word.lower() != "params:":
            result.append(word.lower())
    return result


def read_cells(text):
    """Every .subckt of a netlist by name, and the names that .global makes global."""
    cells, globals_, current = {}, set(), None
    for number, line in logical_lines(text):
        words = positional(line)
        if not words:
            raise BenchError(f"line {number}: {line!r} is not read")
        keyword = words[0]
        if keyword.startswith(".") and keyword not in DOT_CARDS:
            raise BenchError(f"line {number}: {keyword} is not read in a cell netlist")

        # Open, close and fill subcircuits
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"line {number}: .subckt inside {current.name}; nested definitions are not read")
            if len(words) < 2:
                raise BenchError(f"line {number}: .subckt without a name")
            current = Cell(words[1], words[2:], [])
            if current.name in cells:
                raise BenchError(f"line {number}: subcircuit {current.name} defined twice")
            cells[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f"line {number}: .ends without .subckt")
            current = None
        elif keyword == ".global":
            globals_.update(words[1:])
        elif keyword == ".end":
            break
        elif current is not None and not keyword.startswith("."):
            current.lines.append((number, line))
    if current is not None:
        raise BenchError(f"subcircuit {current.name} has no .ends")
    return cells, globals_


def node_name(node, scope, mapping, globals_):
    """ngspice's name of a node seen inside the instance at scope."""
    if node in GROUND:
        return "0"
    if node in mapping:
        return mapping[node]
    if node in globals_:
        return node
    return f"{scope}.{node}"


def flatten(text, cell, nets, kept, passed_over, scope="xdut"):
    """Kit devices below one instance of cell, whose ports connect to nets.

    kept are the models to return and passed_over the model prefixes that are left out. Any other model
    that is neither a subcircuit of the netlist nor in either list fails.
    """
    cells, globals_ = read_cells(text)
    if cell not in cells:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    devices = []
    walk(cells, globals_, cells[cell], scope, [net.lower() for net in nets], kept, passed_over, devices, ())
    return devices


def walk(cells, globals_, cell, scope, nets, kept, passed_over, devices, parents):
    if len(nets) != len(cell.ports):
        raise BenchError(f"{scope} connects {len(nets)} nets to {cell.name}, which has {len(cell.ports)} ports")
    if cell.name in parents:
        raise BenchError(f"{cell.name} instantiates itself below {scope}")
    mapping = dict(zip(cell.ports, nets))
    for number, line in cell.lines:
        words = positional(line)
        name = words[0]
        if name[0] in PASSIVE_ELEMENTS:
            continue
        if name[0] != "x":
            raise BenchError(f"line {number}: {cell.name} holds {name}, an element that is not read")
        if len(words) < 3:
            raise BenchError(f"line {number}: {name} has no nodes or no model")

        # Descend into cells of the netlist, keep kit devices
        model = words[-1]
        outer = [node_name(node, scope, mapping, globals_) for node in words[1:-1]]
        path = f"{scope}.{name}"
        if model in cells:
            walk(cells, globals_, cells[model], path, outer, kept, passed_over, devices, parents + (cell.name,))
        elif model in kept:
            devices.append(Device(path, model, outer))
        elif model.startswith(passed_over):
            continue
        elif model.startswith(KIT_PREFIX):
            raise BenchError(f"line {number}: {name} is a {model}, a kit device that the bench does not know")
        else:
            raise BenchError(f"line {number}: {name} uses {model}, which is no subcircuit of the netlist")
    return devices
