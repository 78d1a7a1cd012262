"""Batch ngspice runner."""

import shutil
import time

import pytest

from rickl.benches import ngspice

CASES = "tests/cases/ngspice"

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def prepare(tmp_path, name):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(f"{CASES}/{name}", folder / "deck.sp")
    return folder


@needs_ngspice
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


@needs_ngspice
@pytest.mark.parametrize("name, code", [("unknown_model.sp", "exit 1"), ("bad_expression.sp", "exit 0")])
def test_deck_with_an_error_fails(tmp_path, name, code):
    print(f"{name} must fail, although ngspice ends with {code}")
    folder = prepare(tmp_path, name)
    with pytest.raises(ngspice.NgspiceError, match=rf"ngspice failed on .*deck\.sp \({code}\), see .*ngspice\.log"):
        ngspice.run(folder, log="ngspice.log")
    assert "Error" in (folder / "ngspice.log").read_text()


@needs_ngspice
def test_time_out_fails(tmp_path):
    print("a transient of a billion steps is stopped after 2 s")
    folder = prepare(tmp_path, "endless.sp")
    began = time.monotonic()
    with pytest.raises(ngspice.NgspiceError, match=r"ngspice did not finish .*deck\.sp in 2 s"):
        ngspice.run(folder, timeout=2)
    assert time.monotonic() - began < 60
    assert (folder / "ngspice.log").is_file()
