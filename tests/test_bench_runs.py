"""Rectifier benches run on the extracted layout through signoff."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def command(bench, corner, out, extra=()):
    return ["signoff", "sim", "signoff/rectifier.toml", bench, "--corner", corner, "-j", "1", "--out", str(out), *extra]


def simulate(bench, corner, out, environ=None, extra=()):
    print(f"signoff sim {bench} at {corner} into {out}")
    result = subprocess.run(command(bench, corner, out, extra), cwd=ROOT, capture_output=True, text=True,
                            timeout=600, env={**os.environ, **(environ or {})})
    print(result.stdout[-2000:])
    return result


def figures(text, bench):
    line = next(line for line in text.splitlines() if line.startswith(f"{bench} "))
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-0-9.eE+]+)", line.split(":", 1)[1])}


@pytest.fixture(scope="module")
def starts(tmp_path_factory):
    """Steady runs at tt from the settled table and from 1.1 and 0.9 times it, all three at once."""
    folder = tmp_path_factory.mktemp("starts")
    print("steady at tt from the settled table and from 1.1 and 0.9 times it, side by side")
    runs = {}
    for scale in ("1", "1.1", "0.9"):
        runs[scale] = subprocess.Popen(command("steady", "tt", folder / scale, ("--at", "freq=900e6", "--at", "cseries=0")),
                                       cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                       env={**os.environ, "RICKL_START_SCALE": scale})
    outputs = {scale: run.communicate(timeout=900) for scale, run in runs.items()}
    for scale, (stdout, stderr) in outputs.items():
        print(f"start at {scale}:\n{stdout[-1500:]}{stderr[-500:]}")
        assert runs[scale].returncode == 0, scale
    return {scale: figures(stdout, "steady") for scale, (stdout, _) in outputs.items()}


@pytest.mark.parametrize("scale", ["1.1", "0.9"])
def test_steady_start_does_not_matter(starts, scale):
    print(f"start at {scale} of the settled values: {starts[scale]} against {starts['1']}")
    for name in ("vout", "pce"):
        assert abs(starts[scale][name] / starts["1"][name] - 1) < 0.002, name


# A listed miss: from above and from below the accepted windows lie 0.24% apart in vout at tt
# (1.5145 and 1.5109 V, 24 December 2026), each within 0.2% of the settled run
@pytest.mark.xfail(strict=True, reason="listed miss: starts from above and below differ by more than 0.2% in vout")
def test_starts_from_above_and_below_agree(starts):
    high, low = starts["1.1"], starts["0.9"]
    print(f"from above {high}, from below {low}")
    for name in ("vout", "pce"):
        assert abs(high[name] / low[name] - 1) < 0.002, name


def test_warm_start_fails_the_startup_row(tmp_path):
    result = simulate("startup", "tt", tmp_path / "warm", {"RICKL_COLD_SCALE": "1"})
    assert result.returncode != 0
    assert "not at 0 V" in result.stdout
    assert "row startup_t90, met" not in result.stdout
