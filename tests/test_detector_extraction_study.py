"""Netlist edits of the detector extraction study."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("variants", ROOT / "doc/studies/detector_extraction/variants.py")
variants = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(variants)

NETLIST = """.subckt detector vdd valid vss
X9 e3 e2 vloc vloc sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=4
XM1 o1 nn otail vss sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as=0.5
Cw0 e1 e2 6.30521e-15
.ends"""


def test_capacitors_go_and_devices_stay():
    text = variants.strip_capacitors(NETLIST)
    print(text)
    assert "Cw0" not in text
    assert "X9 " in text and "XM1 " in text and ".ends" in text


def test_junctions_zeroed_in_both_forms():
    text = variants.zero_junctions(NETLIST)
    print(text)
    assert "ad=0 pd=0 as=0 ps=0 w=6" in text
    assert "ad=0 as=0" in text and "int(" not in text


def test_one_finger():
    assert " nf=1 " in variants.one_finger(NETLIST) and " nf=2 " not in variants.one_finger(NETLIST)


def test_missing_run_folder_fails(tmp_path):
    assert variants.main([str(tmp_path), "tt"]) == 2
