"""Schematic netlists."""

import re
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "scripts" / "netlist.sh"
CELLS = ROOT / "cells"

PORTS = {
    "native_diode": ["a", "k", "b"],
    "native_diode_ring": ["a", "k", "vss"],
    "mim_array": ["top", "bot"],
    "rectifier": ["rf", "out", "vss"],
    "poly_string": ["p", "n", "t10", "vss"],
}
DIODE_CELLS = ["native_diode", "native_diode_ring"]
DEVICE = "sky130_fd_pr__nfet_03v3_nvt"
STAGES = 15


def run_netlist(cell, out_dir):
    print(f"netlisting {cell} into {out_dir}")
    return subprocess.run(
        ["bash", str(NETLIST), cell, str(out_dir)],
        capture_output=True, text=True, timeout=120,
    )


def logical_lines(text):
    """Netlist lines with continuations joined, split into words; quoted values stay whole."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [shlex.split(line, comments=False) if not line.startswith("*") else line.split()
            for line in joined]


def subckt_ports(text, cell):
    for words in logical_lines(text):
        if words[:2] == [".subckt", cell]:
            return words[2:]
    return None


def parse_devices(text):
    devices = []
    for words in logical_lines(text):
        if len(words) > 5 and words[5] == DEVICE:
            params = dict(word.split("=", 1) for word in words[6:])
            devices.append((words[0], words[1:5], params))
    return devices


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out_dir = tmp_path_factory.mktemp("netlist")
    texts = {}
    for cell in PORTS:
        result = run_netlist(cell, out_dir)
        assert result.returncode == 0, result.stderr
        texts[cell] = (out_dir / f"{cell}.spice").read_text()
    return texts


def test_xschem_installed():
    print("looking for xschem on PATH")
    assert shutil.which("xschem"), "xschem is not on PATH"


@pytest.mark.parametrize("cell", PORTS)
def test_netlist_matches_committed(netlists, cell):
    print(f"comparing {cell} with cells/{cell}.spice")
    assert netlists[cell] == (CELLS / f"{cell}.spice").read_text()


@pytest.mark.parametrize("cell", PORTS)
def test_subckt_ports(netlists, cell):
    print(f"checking the ports of {cell}")
    assert subckt_ports(netlists[cell], cell) == PORTS[cell]


def test_ring_holds_diode(netlists):
    print("checking that native_diode_ring carries native_diode")
    text = netlists["native_diode_ring"]
    assert subckt_ports(text, "native_diode") == PORTS["native_diode"]
    assert re.search(r"^x\S*\s+a k vss native_diode\s*$", text, re.MULTILINE)


@pytest.mark.parametrize("cell", DIODE_CELLS)
def test_device(netlists, cell):
    print(f"checking the transistor in {cell}")
    devices = parse_devices(netlists[cell])
    assert len(devices) == 1
    _, pins, params = devices[0]
    assert pins == ["a", "a", "k", "b"]
    assert float(params["L"]) == 0.9
    assert float(params["W"]) == 6
    assert int(params["nf"]) == 2


def test_poly_string_chain(netlists):
    print("walking the 60 resistors of poly_string from p, with t10 after 10 of them")
    resistors = [words for words in logical_lines(netlists["poly_string"])
                 if len(words) > 4 and words[4] == "sky130_fd_pr__res_xhigh_po_0p35"]
    assert len(resistors) == 60
    for words in resistors:
        assert words[3] == "vss"
        assert float(dict(word.split("=", 1) for word in words[5:])["L"]) == 58.75

    # Follow the chain node by node
    node, seen, order = "p", set(), []
    while node != "n":
        step = [words for words in resistors if node in words[1:3] and words[0] not in seen]
        assert len(step) == 1, f"node {node} does not lead to exactly one new resistor"
        seen.add(step[0][0])
        node = step[0][2] if step[0][1] == node else step[0][1]
        order.append(node)
    assert len(order) == 60
    assert order.index("t10") == 9


def test_missing_schematic_fails(tmp_path):
    print("netlisting a cell with no schematic")
    result = run_netlist("no_such_cell", tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "no_such_cell.spice").exists()


def test_mim_units(netlists):
    print("checking the MiM units of mim_array")
    lines = logical_lines(netlists["mim_array"])
    units = [words for words in lines if len(words) > 3 and words[3] == "sky130_fd_pr__cap_mim_m3_1"]
    assert len(units) == 1
    assert units[0][1:3] == ["top", "bot"]
    params = dict(word.split("=", 1) for word in units[0][4:])
    assert (float(params["W"]), float(params["L"]), int(params["m"])) == (11.0, 11.0, 4)


def subckt_body(text, cell):
    body = []
    inside = False
    for words in logical_lines(text):
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return body
        elif inside and words and not words[0].startswith("*"):
            body.append(words)
    return None


def test_rectifier_chain(netlists):
    print("checking the rectifier chain, its capacitors and the storage device")
    text = netlists["rectifier"]
    assert subckt_ports(text, "native_diode") == PORTS["native_diode"]
    assert subckt_ports(text, "mim_array") == PORTS["mim_array"]
    body = subckt_body(text, "rectifier")
    assert body is not None

    # Sort the instances by cell
    diodes = [words[1:-1] for words in body if "native_diode" in words]
    caps = [words[1:-1] for words in body if "mim_array" in words]
    storage = [words for words in body if len(words) > 3 and words[3] == "sky130_fd_pr__cap_mim_m3_1"]
    assert len(diodes) + len(caps) + len(storage) == len(body)

    # Check the diode chain
    nodes = ["rf"] + [f"n{i}" for i in range(1, STAGES)] + ["out"]
    print(f"  {len(diodes)} diodes from rf to out")
    assert sorted(diodes) == sorted([[nodes[i], nodes[i + 1], "vss"] for i in range(STAGES)])

    # Check the pump and coupling plates
    pump = [[f"n{i}", "vss"] for i in range(1, STAGES, 2)]
    coupling = [["rf", f"n{i}"] for i in range(2, STAGES, 2)]
    print(f"  {len(pump)} pump and {len(coupling)} coupling capacitors")
    assert sorted(caps) == sorted(pump + coupling)

    # Check the storage capacitor
    assert len(storage) == 1
    assert storage[0][1:3] == ["out", "vss"]
    params = dict(word.split("=", 1) for word in storage[0][4:])
    assert (float(params["W"]), float(params["L"]), int(params["m"])) == (20.0, 20.0, 25)

    # Check that no project cell is multiplied
    # Every diode and MiM array is its own instance, so a multiplier here would hide devices from LVS and layout.
    for words in body:
        if "native_diode" in words or "mim_array" in words:
            assert words[-1] in ("native_diode", "mim_array"), words
