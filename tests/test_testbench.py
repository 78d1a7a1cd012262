"""Example testbench of the rectifier."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "scripts" / "netlist.sh"
TESTBENCH = ROOT / "xschem" / "rectifier_tb.sch"
GROUND = "GND"


def run_netlist(out_dir, schematic=TESTBENCH, testbench=True):
    assert shutil.which("xschem"), "xschem is not on PATH"
    print(f"netlisting {schematic.name} into {out_dir}")
    return subprocess.run(
        ["bash", str(NETLIST)] + (["--testbench"] if testbench else []) + ["rectifier_tb", str(out_dir), str(schematic)],
        capture_output=True, text=True, timeout=120, cwd=ROOT,
    )


def netlist_text(out_dir, schematic=TESTBENCH):
    result = run_netlist(out_dir, schematic)
    assert result.returncode == 0, result.stderr
    text = (out_dir / "rectifier_tb.spice").read_text()
    assert "IS MISSING" not in text
    return text


def logical_lines(text):
    """Netlist lines with continuations joined, split into words."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined if line.strip() and not line.startswith("*")]


def top_instances(text):
    """Subcircuit instances of the top level, outside every .subckt and the .control block."""
    instances, inside = [], False
    for words in logical_lines(text):
        keyword = words[0].lower()
        if keyword in (".subckt", ".control"):
            inside = True
        elif keyword in (".ends", ".endc"):
            inside = False
        elif not inside and keyword.startswith("x"):
            instances.append(words)
    return instances


def ports(text, cell):
    for words in logical_lines(text):
        if words[:2] == [".subckt", cell]:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"the netlist has no .subckt {cell}")


def pins(text, cell):
    """Nets on the ports of the one top-level instance of cell, by port name."""
    found = [words for words in top_instances(text) if cell in words[1:]]
    assert len(found) == 1, f"{len(found)} top-level instances of {cell}"
    names = ports(text, cell)
    nets = found[0][1:1 + len(names)]
    assert found[0][1 + len(names)] == cell, f"{found[0][0]} does not fit the ports of {cell}"
    return dict(zip(names, nets))


def check_connections(text):
    dut = pins(text, "rectifier")
    print(f"  DUT: {dut}")
    assert dut == {"rf": "rf", "out": "out", "vss": GROUND}
    diode = pins(text, "native_diode")
    print(f"  return diode: {diode}")
    assert diode == {"a": GROUND, "k": "rf", "b": GROUND}


def test_testbench_netlists(tmp_path):
    text = netlist_text(tmp_path)
    print("checking the DUT and the return diode")
    check_connections(text)


def test_testbench_is_not_a_cell(tmp_path):
    result = run_netlist(tmp_path, testbench=False)
    print(result.stderr)
    assert result.returncode != 0
    assert "no .subckt rectifier_tb" in result.stderr


def test_missing_symbol_is_refused(tmp_path):
    text = TESTBENCH.read_text()
    renamed = text.replace("C {rectifier.sym}", "C {no_such_rectifier.sym}")
    assert renamed != text
    copy = tmp_path / "rectifier_tb.sch"
    copy.write_text(renamed)
    result = run_netlist(tmp_path / "netlist", copy)
    print(result.stderr)
    assert result.returncode != 0
    assert "IS MISSING" in result.stderr
    assert not (tmp_path / "netlist" / "rectifier_tb.spice").exists()


def test_garbled_schematic_is_refused(tmp_path):
    copy = tmp_path / "rectifier_tb.sch"
    copy.write_text("this is not an xschem file\n{{\n")
    result = run_netlist(tmp_path / "netlist", copy)
    print(result.stderr)
    assert result.returncode != 0
    assert "no testbench deck with devices" in result.stderr
    assert not (tmp_path / "netlist" / "rectifier_tb.spice").exists()


def test_open_pin_is_refused(tmp_path):
    text = TESTBENCH.read_text()
    turned = text.replace("C {native_diode.sym} 160 0 2 0", "C {native_diode.sym} 160 0 0 0")
    assert turned != text
    copy = tmp_path / "rectifier_tb.sch"
    copy.write_text(turned)
    print("netlisting a copy whose return diode leaves its body pin open")
    result = run_netlist(tmp_path / "netlist", copy)
    print(result.stderr)
    assert result.returncode != 0
    assert "xschem failed on" in result.stderr
    assert not (tmp_path / "netlist" / "rectifier_tb.spice").exists()


def test_flipped_return_diode_is_caught(tmp_path):
    text = TESTBENCH.read_text()
    flipped = text.replace("C {native_diode.sym} 160 0 2 0", "C {native_diode.sym} 160 0 0 1")
    assert flipped != text
    copy = tmp_path / "rectifier_tb.sch"
    copy.write_text(flipped)
    netlist = netlist_text(tmp_path / "netlist", copy)
    print("checking a copy with the return diode turned over")
    with pytest.raises(AssertionError):
        check_connections(netlist)


def test_swapped_dut_ports_are_caught(tmp_path):
    text = netlist_text(tmp_path)
    swapped = text.replace("xdut rf out GND rectifier", "xdut out rf GND rectifier")
    assert swapped != text
    print("checking a netlist with rf and out of the DUT swapped")
    with pytest.raises(AssertionError):
        check_connections(swapped)
