"""Schematic netlists."""

import re
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

from rickl import sizes
from rickl.schematic.__main__ import write as write_schematic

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
SIZE_FILES = ["rectifier", "rectifier_s5", "rectifier_s21"]


def run_netlist(cell, out_dir, schematic=None):
    print(f"netlisting {cell} into {out_dir}")
    return subprocess.run(
        ["bash", str(NETLIST), cell, str(out_dir)] + ([str(schematic)] if schematic else []),
        capture_output=True, text=True, timeout=120, cwd=ROOT,
    )


def generated_netlist(size, folder):
    """Write the schematic of a parameter file and netlist it, as make does."""
    write_schematic(size, folder)
    result = run_netlist(size.name, folder, folder / f"{size.name}.sch")
    assert result.returncode == 0, result.stderr
    return (folder / f"{size.name}.spice").read_text()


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
            return [word for word in words[2:] if "=" not in word]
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
        if cell == "rectifier":
            texts[cell] = generated_netlist(sizes.baseline(), ROOT / "build" / "xschem")
            continue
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


def subckt_defaults(text, cell):
    """Default parameters on a .subckt line."""
    for words in logical_lines(text):
        if words[:2] == [".subckt", cell]:
            return dict(word.split("=", 1) for word in words[2:] if "=" in word)
    return None


def test_ring_holds_diode(netlists):
    print("checking that native_diode_ring carries native_diode at the reference size")
    text = netlists["native_diode_ring"]
    assert subckt_ports(text, "native_diode") == PORTS["native_diode"]
    assert re.search(r"^x\S*\s+a k vss native_diode W=6 L=0.9 nf=2\s*$", text, re.MULTILINE)


@pytest.mark.parametrize("cell", DIODE_CELLS)
def test_device(netlists, cell):
    print(f"checking the transistor in {cell} and the defaults of native_diode")
    devices = parse_devices(netlists[cell])
    assert len(devices) == 1
    _, pins, params = devices[0]
    assert pins == ["a", "a", "k", "b"]
    assert (params["L"], params["W"], params["nf"]) == ("L", "W", "nf")
    assert subckt_defaults(netlists[cell], "native_diode") == {"W": "6", "L": "0.9", "nf": "2"}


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
    assert (params["W"], params["L"], params["MF"], params["m"]) == ("W", "L", "MF", "MF")
    assert subckt_defaults(netlists["mim_array"], "mim_array") == {"W": "11", "L": "11", "MF": "4"}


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


def instance_sizes(words):
    return {word.split("=", 1)[0]: float(word.split("=", 1)[1]) for word in words if "=" in word}


def check_chain(text, size):
    """Every diode, pump, coupling and storage instance of a generated netlist, with its sizes."""
    params, cell = size.params, size.name
    assert subckt_ports(text, "native_diode") == PORTS["native_diode"]
    assert subckt_ports(text, "mim_array") == PORTS["mim_array"]
    body = subckt_body(text, cell)
    assert body is not None

    # Sort the instances by cell
    diodes = [words for words in body if words[4:5] == ["native_diode"]]
    arrays = [words for words in body if words[3:4] == ["mim_array"]]
    assert len(diodes) + len(arrays) == len(body), "an instance that is neither diode nor MiM array"

    # Check the diode chain and its sizes
    stages = params.stages
    nodes = ["rf"] + params.chain_nodes
    print(f"  {len(diodes)} diodes from rf to out")
    assert sorted(words[1:4] for words in diodes) == sorted([nodes[i], nodes[i + 1], "vss"] for i in range(stages))
    diode = params.diode
    for words in diodes:
        assert instance_sizes(words[5:]) == pytest.approx(
            {"W": diode.w * diode.fingers, "L": diode.l, "nf": diode.fingers}), words

    # Check the pump, coupling and storage plates and their units
    expected = [(["n" + str(i), "vss"], params.pump) for i in range(1, stages, 2)]
    expected += [(["rf", "n" + str(i)], params.coupling) for i in range(2, stages, 2)]
    expected += [(["out", "vss"], params.storage)]
    print(f"  {len(expected)} MiM arrays: pump, coupling and storage")
    found = sorted((words[1:3], instance_sizes(words[4:])) for words in arrays)
    wanted = sorted((plates, {"W": array.unit_w, "L": array.unit_l, "MF": array.units}) for plates, array in expected)
    assert found == wanted

    # Check that no project cell is multiplied
    # Every diode and MiM array is its own instance, so a multiplier here would hide devices from LVS and layout.
    for words in body:
        assert "m" not in instance_sizes(words), words


def test_rectifier_chain(netlists):
    print("checking the baseline rectifier chain, its capacitors and the storage array")
    check_chain(netlists["rectifier"], sizes.baseline())


@pytest.mark.parametrize("stem", SIZE_FILES)
def test_generated_sizes(tmp_path, stem):
    print(f"writing and netlisting the schematic of cells/sizes/{stem}.toml")
    size = sizes.read(ROOT / "cells" / "sizes" / f"{stem}.toml")
    text = generated_netlist(size, tmp_path)
    check_chain(text, size)
    assert text.splitlines()[0].startswith("* generated by scripts/netlist.sh from ")


def test_generated_files_say_so(tmp_path):
    print("reading the first lines of a generated schematic and symbol")
    for path in write_schematic(sizes.baseline(), tmp_path):
        lines = path.read_text().splitlines()
        assert lines[0].startswith("v {xschem version=")
        assert lines[1] == ("* generated by python -m rickl.schematic from cells/sizes/rectifier.toml; "
                            "edit the parameter file, not this one")


def test_chain_check_catches_a_missing_pump(tmp_path):
    print("dropping one pump array from a generated netlist; the chain check must fail")
    size = sizes.baseline()
    text = generated_netlist(size, tmp_path)
    broken = re.sub(r"^xp3 .*\n", "", text, flags=re.MULTILINE)
    assert broken != text
    with pytest.raises(AssertionError):
        check_chain(broken, size)


def test_chain_check_catches_a_wrong_finger_count(tmp_path):
    print("giving one diode three fingers at equal total width; the chain check must fail")
    size = sizes.baseline()
    text = generated_netlist(size, tmp_path)
    broken = text.replace("xd8 n7 n8 vss native_diode W=6 L=0.9 nf=2", "xd8 n7 n8 vss native_diode W=6 L=0.9 nf=3")
    assert broken != text
    with pytest.raises(AssertionError):
        check_chain(broken, size)


def test_detector_netlist(tmp_path):
    print("writing and netlisting the detector from Detector(); every device, its model and the divider")
    from rickl.schematic.__main__ import write_detector
    write_detector(tmp_path)
    result = run_netlist("detector", tmp_path, tmp_path / "detector.sch")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "detector.spice").read_text()
    assert subckt_ports(text, "detector") == ["vdd", "valid", "vss"]
    body = subckt_body(text, "detector")
    models = {}
    for words in body:
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), words[-1])
        models[model] = models.get(model, 0) + 1
    print(f"  {models}")
    assert models == {"sky130_fd_pr__nfet_03v3_nvt": 3, "sky130_fd_pr__nfet_g5v0d10v5": 2,
                      "sky130_fd_pr__nfet_01v8_lvt": 22, "sky130_fd_pr__pfet_01v8_lvt": 11,
                      "sky130_fd_pr__pfet_g5v0d10v5": 1, "sky130_fd_pr__nfet_05v0_nvt": 2,
                      "poly_string": 4, "detector_r2": 1, "pnp_array": 1}
    lines = {words[0]: words for words in body}
    assert lines["XQ"][1:5] == ["p", "e8", "vss", "vss"]
    assert lines["XR1A"][1:3] == ["p", "vdd"] and lines["XR1B"][1:4] == ["nn", "vdd", "th"]
    assert lines["XR2"][1:3] == ["nn", "e8"]
    assert lines["XMH"][1:4] == ["th", "o5", "nn"]
    assert lines["XMV"][1:5] == ["vss", "valid", "vss", "vss"]
    assert lines["XMK"][1:5] == ["vk", "nk", "vss", "vss"] and lines["XMKC"][1:5] == ["valid", "nk", "vk", "vss"]
    assert lines["XMG5"][1:5] == ["o5", "nk", "vss", "vss"]
    assert lines["XMS"][1:5] == ["nb", "vloc", "nk", "vss"] and lines["XMN"][1:5] == ["vss", "nk", "vss", "vss"]
    assert subckt_body(text, "detector_r2") is not None and len(subckt_body(text, "detector_r2")) == 11
