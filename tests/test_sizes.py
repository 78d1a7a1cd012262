"""Parameter files."""

import subprocess
import sys
from pathlib import Path

import pytest

from rickl import sizes
from rickl.params import Rectifier

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizes"


def test_baseline_is_the_default_parameter_set():
    print("reading cells/sizes/rectifier.toml against Rectifier()")
    size = sizes.baseline()
    assert size.params == Rectifier()
    assert (size.name, size.load) == ("rectifier", 1e6)


@pytest.mark.parametrize("stem, name, stages", [
    ("rectifier_s21", "rectifier", 21), ("rectifier_s5", "rectifier_s5", 5)])
def test_other_sizes(stem, name, stages):
    print(f"reading cells/sizes/{stem}.toml")
    size = sizes.read(ROOT / "cells" / "sizes" / f"{stem}.toml")
    assert (size.name, size.params.stages) == (name, stages)
    assert size.params.diode == Rectifier().diode


def test_values_at_their_limits():
    print("3 stages, l = 0.905 um, a 2 um pump unit and 1 kOhm are accepted")
    size = sizes.read(CASES / "at_limits.toml")
    assert (size.params.stages, size.params.diode.l, size.params.pump.unit_w, size.load) == (3, 0.905, 2.0, 1e3)


@pytest.mark.parametrize("case, field", [
    ("even_stages", "stages"),
    ("one_stage", "stages"),
    ("unknown_key", "colour"),
    ("unknown_part_key", "diode.width"),
    ("missing_field", "diode.fingers"),
    ("missing_table", "ring"),
    ("length_past_limit", "diode.l"),
    ("unit_past_limit", "pump.unit_w"),
    ("off_grid", "diode.w"),
    ("load_past_limit", "load"),
    ("fingers_float", "diode.fingers"),
    ("wrong_block", "block"),
    ("bad_name", "name"),
])
def test_bad_file_names_file_and_field(case, field):
    path = CASES / f"{case}.toml"
    print(f"reading {path.name}; the error must name the file and {field}")
    with pytest.raises(sizes.SizeError) as error:
        sizes.read(path)
    assert str(error.value).startswith(f"{path}: {field}: "), str(error.value)


def test_missing_file():
    print("reading a parameter file that does not exist")
    with pytest.raises(sizes.SizeError, match=r"no_such_size\.toml: no such parameter file"):
        sizes.read(CASES / "no_such_size.toml")


def test_garbled_file():
    print("reading a parameter file that is not TOML")
    with pytest.raises(sizes.SizeError, match=r"garbled\.toml: not a TOML file"):
        sizes.read(CASES / "garbled.toml")


def test_start_tables():
    print("the baseline keeps benches/steady_start.csv, other files get their own table")
    assert sizes.start_table(sizes.baseline()) == ROOT / "benches" / "steady_start.csv"
    other = sizes.read(ROOT / "cells" / "sizes" / "rectifier_s21.toml")
    assert sizes.start_table(other) == ROOT / "benches" / "steady_start_rectifier_s21.csv"


@pytest.mark.parametrize("module", ["rickl.sizes", "rickl.build", "rickl.schematic"])
def test_commands_refuse_a_bad_file(tmp_path, module):
    print(f"python -m {module} with an even stage count must exit non-zero and name the field")
    path = CASES / "even_stages.toml"
    command = [sys.executable, "-m", module]
    command += [str(path)] if module == "rickl.sizes" else ["--size", str(path), "--out", str(tmp_path)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert result.returncode != 0
    assert "even_stages.toml: stages:" in result.stderr
    assert not list(tmp_path.iterdir())
