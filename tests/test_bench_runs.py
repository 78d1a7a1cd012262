"""Rectifier benches run on the extracted layout through signoff."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def simulate(bench, corner, out, environ=None, extra=()):
    print(f"signoff sim {bench} at {corner} into {out}")
    result = subprocess.run(
        ["signoff", "sim", "signoff/rectifier.toml", bench, "--corner", corner,
         "-j", "1", "--out", str(out), *extra],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
        env={**os.environ, **(environ or {})})
    print(result.stdout[-2000:])
    return result


def figures(text, bench):
    line = next(line for line in text.splitlines() if line.startswith(f"{bench} "))
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-0-9.eE+]+)", line.split(":", 1)[1])}


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    return simulate("steady", "tt", tmp_path_factory.mktemp("table"), extra=("--at", "freq=900e6", "--at", "cseries=0"))


@pytest.mark.parametrize("scale", ["1.1", "0.9"])
def test_steady_start_does_not_matter(tmp_path, reference, scale):
    shifted = simulate("steady", "tt", tmp_path / "shifted", {"RICKL_START_SCALE": scale},
                       ("--at", "freq=900e6", "--at", "cseries=0"))
    assert reference.returncode == 0 and shifted.returncode == 0
    first, second = figures(reference.stdout, "steady"), figures(shifted.stdout, "steady")
    print(f"start at {scale} of the settled values: {second} against {first}")
    for name in ("vout", "pce"):
        assert abs(second[name] / first[name] - 1) < 0.002, name


def test_warm_start_fails_the_startup_row(tmp_path):
    result = simulate("startup", "tt", tmp_path / "warm", {"RICKL_COLD_SCALE": "1"})
    assert result.returncode != 0
    assert "not at 0 V" in result.stdout
    assert "row startup_t90, met" not in result.stdout
