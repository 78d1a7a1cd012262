"""Batch ngspice runner."""

import shutil
import time

import pytest

from rickl.benches import ngspice

CASES = "tests/cases/ngspice"


def prepare(tmp_path, name):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(f"{CASES}/{name}", folder / "deck.sp")
    return folder


def test_divider_runs_and_keeps_its_log(tmp_path):
    print("1 V over two 1 kOhm resistors prints v(b) = 0.5 V")
    folder = prepare(tmp_path, "divider.sp")
    text = ngspice.run(folder, settings=("set ng_nomodcheck", "set rndseed=1"))
    assert "v(b) = 5.000000e-01" in text
    assert (folder / "ngspice.log").read_text() == text
    assert (folder / ".spiceinit").read_text().splitlines() == [
        "set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set rndseed=1"]


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("an empty PATH hides ngspice")
    folder = prepare(tmp_path, "divider.sp")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ngspice.NgspiceError, match="ngspice is not on PATH"):
        ngspice.run(folder)


@pytest.mark.parametrize("name, code", [("unknown_model.sp", "exit 1"), ("bad_expression.sp", "exit 0")])
def test_deck_with_an_error_fails(tmp_path, name, code):
    print(f"{name} must fail, although ngspice ends with {code}")
    folder = prepare(tmp_path, name)
    with pytest.raises(ngspice.NgspiceError, match=rf"ngspice failed on .*deck\.sp \({code}\), see .*ngspice\.log"):
        ngspice.run(folder, log="ngspice.log")
    assert "Error" in (folder / "ngspice.log").read_text()


def test_time_out_fails(tmp_path):
    print("a transient of a billion steps is stopped after 2 s")
    folder = prepare(tmp_path, "endless.sp")
    began = time.monotonic()
    with pytest.raises(ngspice.NgspiceError, match=r"ngspice did not finish .*deck\.sp in 2 s"):
        ngspice.run(folder, timeout=2)
    assert time.monotonic() - began < 60
    assert (folder / "ngspice.log").is_file()


def test_figures_reads_the_named_lines():
    print("figures of one prefix are read, other lines are passed over")
    text = "noise\nc_top = 1.0e3\nr_other = 5\n  c_both =  16.5\n"
    assert ngspice.figures(text, r"c_\w+", ("c_top", "c_both")) == {"c_top": 1000.0, "c_both": 16.5}


@pytest.mark.parametrize("text, message", [
    ("c_top = 1.0e3\n", "missing figures: c_both"),
    ("c_top = 1\nc_both = 2\nc_top = 3\n", "c_top printed twice"),
    ("c_top = 1\nc_both = high\n", "c_both is not a number"),
    ("", "missing figures: c_top, c_both"),
])
def test_figures_refuses_missing_repeated_or_garbled(text, message):
    print(f"figures from {text!r} must fail with {message!r}")
    with pytest.raises(ngspice.FigureError, match=message):
        ngspice.figures(text, r"c_\w+", ("c_top", "c_both"))
