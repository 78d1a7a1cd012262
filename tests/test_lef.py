"""LEF abstracts."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import pytest

from rickl import lef
from rickl.layout import rules
from rickl.layout.draw import box, label, new_layout

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lef"


def pair_gds(folder, off_metal=False):
    """Two labelled met1 boxes and a bare met2 box, written as pair.gds."""
    layout = new_layout()
    cell = layout.create_cell("pair")
    box(cell, rules.MET1, 0, 0, 1000, 400)
    box(cell, rules.MET1, 0, 1000, 1000, 1400)
    box(cell, rules.MET2, 1500, -200, 1800, 1600)
    label(cell, rules.MET1_LABEL, "a", 500, 200)
    label(cell, rules.MET1_LABEL, "b", 500, 1200 if not off_metal else 700)
    path = Path(folder) / "pair.gds"
    layout.write(str(path))
    return path


def sections(text):
    """{PIN name or OBS: {layer: [rect lines]}}."""
    found, current, layer = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"] or words[:1] == ["OBS"]:
            current = words[1] if words[0] == "PIN" else "OBS"
            found[current] = {}
        elif words[:1] == ["LAYER"] and current:
            layer = words[1]
            found[current][layer] = []
        elif words[:1] == ["RECT"]:
            found[current][layer].append(" ".join(words[1:5]))
    return found


def test_pair_abstract(tmp_path):
    print("writing the LEF of a two-pin cell")
    gds = pair_gds(tmp_path)
    out = tmp_path / "pair.lef"
    assert lef.main([str(gds), "pair", str(out)]) == 0
    text = out.read_text()

    # Outline from every layer
    assert "  CLASS BLOCK ;" in text
    assert "  ORIGIN 0.000 0.200 ;" in text
    assert "  SIZE 1.800 BY 1.800 ;" in text
    assert "  SYMMETRY X Y ;" in text
    assert "date" not in text.lower()

    # Pins on met1, the bare met2 in OBS
    found = sections(text)
    print(f"sections: {found}")
    assert found == {
        "a": {"met1": ["0.000 0.000 1.000 0.400"]},
        "b": {"met1": ["0.000 1.000 1.000 1.400"]},
        "OBS": {"met2": ["1.500 -0.200 1.800 1.600"]},
    }
    assert re.search(r"PIN a\n    DIRECTION INOUT ;\n    USE SIGNAL ;", text)


def test_pair_repeatable(tmp_path):
    gds = pair_gds(tmp_path)
    first, second = tmp_path / "first.lef", tmp_path / "second.lef"
    for out in (first, second):
        print(f"writing {out.name}")
        assert lef.main([str(gds), "pair", str(out)]) == 0
    assert first.read_bytes() == second.read_bytes()
    print("comparing with the committed pair.lef")
    assert first.read_bytes() == (CASES / "pair.lef").read_bytes()


def test_pin_mapping(tmp_path):
    print("giving a a direction and b a use")
    gds = pair_gds(tmp_path)
    _, text = lef.write(gds, "pair", tmp_path / "pair.lef",
                        {"a": ("INPUT", None), "b": ("OUTPUT", "ANALOG")})
    assert re.search(r"PIN a\n    DIRECTION INPUT ;\n    USE SIGNAL ;", text)
    assert re.search(r"PIN b\n    DIRECTION OUTPUT ;\n    USE ANALOG ;", text)
    with pytest.raises(lef.LefError, match="no label c"):
        lef.write(gds, "pair", tmp_path / "pair.lef", {"c": ("INPUT", None)})


def test_supply_uses():
    print("vss and vdd take GROUND and POWER")
    assert lef.Pin("vss").use == "GROUND"
    assert lef.Pin("vdd").use == "POWER"
    assert lef.Pin("out").use == "SIGNAL"


def test_use_on_the_command_line(tmp_path):
    print("--pin b=output:power makes b an output of USE POWER; an unknown use is refused")
    gds = pair_gds(tmp_path)
    out = tmp_path / "pair.lef"
    assert lef.main([str(gds), "pair", str(out), "--pin", "b=output:power"]) == 0
    text = out.read_text()
    assert re.search(r"PIN a\n    DIRECTION INOUT ;\n    USE SIGNAL ;", text)
    assert re.search(r"PIN b\n    DIRECTION OUTPUT ;\n    USE POWER ;", text)
    with pytest.raises(argparse.ArgumentTypeError, match="USE one of"):
        lef.pin_option("b=output:rail")
    with pytest.raises(argparse.ArgumentTypeError, match="NAME=DIRECTION"):
        lef.pin_option("b=output:")


def test_rectifier_out_is_the_detector_rail():
    print("the committed rectifier LEF gives out the USE of the detector's vdd, POWER")
    rectifier = (ROOT / "lef" / "rectifier.lef").read_text()
    detector = (ROOT / "lef" / "detector.lef").read_text()
    assert re.search(r"PIN out\n    DIRECTION OUTPUT ;\n    USE POWER ;", rectifier)
    assert re.search(r"PIN vdd\n    DIRECTION INOUT ;\n    USE POWER ;", detector)


def refused(capsys, argv):
    """Run the command, expecting a refusal, and report its message."""
    assert lef.main(argv) == 1
    message = capsys.readouterr().err.strip()
    with capsys.disabled():
        print(f"refused: {message}")
    return message


def test_label_off_metal(tmp_path, capsys):
    gds = pair_gds(tmp_path, off_metal=True)
    out = tmp_path / "pair.lef"
    assert "label b at (0.500, 0.700) is on no met1 shape" in refused(capsys, [str(gds), "pair", str(out)])
    assert not out.exists()


def test_missing_cell_and_gds(tmp_path, capsys):
    gds = pair_gds(tmp_path)
    message = refused(capsys, [str(gds), "other", str(tmp_path / "other.lef")])
    assert "holds no cell other (top cells: pair)" in message
    message = refused(capsys, [str(tmp_path / "none.gds"), "pair", str(tmp_path / "none.lef")])
    assert "no GDS at" in message


def test_command_line(tmp_path):
    print("running python -m rickl.lef")
    gds = pair_gds(tmp_path)
    done = subprocess.run([sys.executable, "-m", "rickl.lef", str(gds), "pair", str(tmp_path / "pair.lef"),
                           "--pin", "a=input"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "2 pins" in done.stdout
    refused = subprocess.run([sys.executable, "-m", "rickl.lef", str(gds), "pair", str(tmp_path / "pair.lef"),
                              "--pin", "a=sideways"], capture_output=True, text=True)
    assert refused.returncode != 0
    assert "NAME=DIRECTION" in refused.stderr
