"""Parameter files."""

import re
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from rickl import size_signoff, sizes
from rickl.layout.draw import new_layout
from rickl.layout.rectifier import rectifier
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
    ("garbled_name", "name"),
    ("library_name", "name"),
    ("subcell_name", "name"),
    ("schematic_name", "name"),
    ("clashing_subcell", "name"),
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


@pytest.mark.parametrize("case, says", [
    ("library_name", "'mim_array' is already a library cell"),
    ("subcell_name", "'rectifier_capacitor' is already a cell of the library's rectifier"),
    ("schematic_name", "'detector_r2' is already a cell of the library's detector"),
    ("clashing_subcell", "'native' would name its subcell native_diode, which the library's native_diode"),
])
def test_library_names_refused(case, says):
    path = CASES / f"{case}.toml"
    print(f"reading {path.name}; its name must be refused")
    with pytest.raises(sizes.SizeError, match=re.escape(says)):
        sizes.read(path)


def test_name_unlike_a_library_cell():
    print("mim_array2 is no library cell and is accepted")
    assert sizes.read(CASES / "near_name.toml").name == "mim_array2"


def makefile_cells():
    """The Makefile's CELLS with $(MOS) written out."""
    text = (ROOT / "Makefile").read_text()
    values = dict(re.findall(r"^(MOS|CELLS) := (.*)$", text, re.MULTILINE))
    return values["CELLS"].replace("$(MOS)", values["MOS"]).split()


def test_every_makefile_cell_refused(tmp_path):
    baseline = sizes.BASELINE.read_text()
    cells = [cell for cell in makefile_cells() if cell != "rectifier"]
    print(f"giving a copy of the baseline each name of the Makefile's CELLS but rectifier: {' '.join(cells)}")
    assert len(cells) >= 12
    for cell in cells:
        path = tmp_path / f"{cell}_size.toml"
        path.write_text(baseline.replace('block = "rectifier"\n', f'block = "rectifier"\nname = "{cell}"\n'))
        with pytest.raises(sizes.SizeError, match=f"^{re.escape(str(path))}: name: "):
            sizes.read(path)


@pytest.mark.parametrize("shared", [False, True])
def test_own_cells_match_the_layout(shared):
    size = sizes.read(CASES / "at_limits.toml")
    params = replace(size.params, coupling=size.params.pump) if shared else size.params
    print(f"drawing a 3-stage rectifier named tiny, pump and coupling {'shared' if shared else 'apart'}")
    layout = new_layout()
    rectifier(layout, params, name="tiny")
    assert {cell.name for cell in layout.each_cell()} == sizes.own_cells("tiny", params)


def test_missing_size_named_by_make():
    print("make size and make size-signoff with SIZE=no_such_size must name the file and fail")
    for target in ("size", "size-signoff"):
        result = subprocess.run(["make", "-s", target, "SIZE=no_such_size"], capture_output=True, text=True,
                                timeout=60, cwd=ROOT)
        assert result.returncode != 0
        assert f"make {target}: no parameter file cells/sizes/no_such_size.toml" in result.stderr


def test_size_signoff_commands():
    print("make -n -B size-signoff SIZE=rectifier_s21 writes the configuration, then the start table from it")
    result = subprocess.run(["make", "-n", "-B", "size-signoff", "SIZE=rectifier_s21"], capture_output=True, text=True,
                            timeout=60, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    write = next(index for index, line in enumerate(lines) if "-m rickl.size_signoff" in line)
    table = next(index for index, line in enumerate(lines) if "-m rickl.benches.start_table" in line)
    assert write < table
    assert lines[write].endswith("cells/sizes/rectifier_s21.toml --out signoff/size_rectifier_s21.toml")
    assert lines[table].endswith("--config signoff/size_rectifier_s21.toml --size cells/sizes/rectifier_s21.toml")


def test_signoff_config(tmp_path):
    out = tmp_path / "size_at_limits.toml"
    print(f"writing the sign-off configuration of at_limits.toml to {out.name}")
    assert size_signoff.main([str(CASES / "at_limits.toml"), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("# Generated by python -m rickl.size_signoff from tests/cases/sizes/at_limits.toml")
    data = tomllib.loads(text)

    # Locked rows, the size's views and its benches
    assert data["include"] == "signoff/rectifier.limits.toml"
    assert data["cell"] == [{
        "name": "rectifier", "ports": "rf out vss",
        "layout": "build/sizes/at_limits/gds/rectifier.gds",
        "schematic": "build/sizes/at_limits/netlist/rectifier.spice",
        "lef": ["build/sizes/at_limits/lef/rectifier.lef"],
    }]
    benches = {bench["name"]: bench for bench in data["bench"]}
    assert sorted(benches) == ["refine", "settle", "startup", "steady"]
    for bench in benches.values():
        assert bench["command"].endswith(" --size tests/cases/sizes/at_limits.toml"), bench
        assert bench["cell"] == "rectifier"
    assert benches["settle"]["command"].startswith("python3 -m rickl.benches.steady --settle ")
    assert benches["refine"]["command"].startswith("python3 -m rickl.benches.steady --refine ")
    assert "benches/steady_start_at_limits.csv" in text

    # The series-fed row, as signoff/rectifier.toml gives it
    project = tomllib.loads((ROOT / "signoff" / "rectifier.toml").read_text())
    assert data["spec"] == project["spec"]
    assert [row["name"] for row in data["spec"]] == ["vout_900_series"]

    print("signoff validate on the written configuration")
    result = subprocess.run(["signoff", "validate", str(out)], capture_output=True, text=True, timeout=120, cwd=ROOT)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("stem, says", [
    ("rectifier_s5", "rectifier_s5.toml: name: the locked rows of signoff/rectifier.limits.toml name the cell "
                     "rectifier, so a size signed off against them must be named rectifier or give no name, "
                     "got 'rectifier_s5'"),
    ("rectifier", "rectifier.toml: the baseline is signed off by signoff/rectifier.toml"),
])
def test_signoff_config_refused(tmp_path, capsys, stem, says):
    out = tmp_path / f"size_{stem}.toml"
    print(f"cells/sizes/{stem}.toml must get no sign-off configuration")
    assert size_signoff.main([str(ROOT / "cells" / "sizes" / f"{stem}.toml"), "--out", str(out)]) == 2
    message = capsys.readouterr().err
    with capsys.disabled():
        print(f"refused: {message.strip()}")
    assert says in message
    assert not out.exists()


def test_signoff_config_of_a_bad_size(tmp_path, capsys):
    print("a garbled or missing parameter file gets no sign-off configuration")
    for case, says in (("garbled", "not a TOML file"), ("no_such_size", "no such parameter file")):
        out = tmp_path / f"size_{case}.toml"
        assert size_signoff.main([str(CASES / f"{case}.toml"), "--out", str(out)]) == 2
        assert says in capsys.readouterr().err
        assert not out.exists()


@pytest.mark.parametrize("project, says", [
    (None, "signoff/rectifier.toml: cannot be read"),
    ("[[cell]]\nname = = 1\n", "signoff/rectifier.toml: cannot be read"),
    ('[[cell]]\nname = "rectifier"\nports = "rf out vss"\n', "no [[bench]] with a command named steady"),
])
def test_signoff_config_of_a_bad_project(tmp_path, project, says):
    print(f"a missing or garbled signoff/rectifier.toml must be refused ({says})")
    if project is not None:
        (tmp_path / "signoff").mkdir()
        (tmp_path / "signoff" / "rectifier.toml").write_text(project)
    size = sizes.read(CASES / "at_limits.toml")
    with pytest.raises(size_signoff.ConfigError, match=re.escape(says)):
        size_signoff.config(size, root=tmp_path)
