"""Energy balance check of the rectifier."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rickl.benches import raw, steady
from rickl.benches.run import BenchError, Conditions, write_bench
from rickl.checks import energy

CASES = Path("tests/cases/energy")


def chain():
    return energy.primitives((CASES / "chain.spice").read_text())


def test_balance_hand_example():
    print("10 uW in, 2.4 uW load, 0.05 uW storage, 7.4 uW devices: 0.15 uW or 1.5% unaccounted")
    balance = energy.Balance(source=10e-6, load=2.4e-6, storage=0.05e-6, devices=7.4e-6)
    assert balance.percent == pytest.approx(1.5)
    print("pce 23.0% at the bench's step against 23.2% at the fine step: +0.862%")
    assert energy.step_percent(23.0, 23.2) == pytest.approx(100 * 0.2 / 23.2)


@pytest.mark.parametrize("scale", [0.995, 1.005])
@pytest.mark.parametrize("sign", [1, -1])
def test_balance_limit(scale, sign):
    balance_pct = sign * scale * energy.BALANCE_LIMIT
    print(f"balance {balance_pct:+.3f}% against {energy.BALANCE_LIMIT}%")
    assert energy.passes(balance_pct, 0.0) is (scale < 1)


@pytest.mark.parametrize("scale", [0.995, 1.005])
@pytest.mark.parametrize("sign", [1, -1])
def test_step_limit(scale, sign):
    step_pct = sign * scale * energy.STEP_LIMIT
    print(f"step {step_pct:+.4f}% against {energy.STEP_LIMIT}%")
    assert energy.passes(0.0, step_pct) is (scale < 1)


def test_balance_sign_follows_the_missing_power():
    print("devices short of the source give a positive balance, devices over it a negative one")
    assert energy.Balance(10e-6, 2e-6, 0.0, 7e-6).percent == pytest.approx(10.0)
    assert energy.Balance(10e-6, 2e-6, 0.0, 9e-6).percent == pytest.approx(-10.0)


def test_primitives_of_the_chain():
    print("two diodes, a pump array and the storage capacitor, with their nets seen from the deck")
    found = {primitive.path: primitive for primitive in chain()}
    assert list(found) == ["xdut.xd1.xm1", "xdut.xp1.xc1", "xdut.xd2.xm1", "xdut.xc1"]
    first = found["xdut.xd1.xm1"]
    assert first.transistor and not first.capacitor
    assert first.nets == ["v(rf)", "v(rf)", "v(xdut.n1)", None]
    assert first.currents[2] == "i(v.xdut.xd1.vsense_xm1_s)"
    assert first.senses[0] == "xdut.xd1.sense_xm1_d"
    assert found["xdut.xc1"].storage
    assert found["xdut.xp1.xc1"].capacitor and not found["xdut.xp1.xc1"].storage


def test_probed_netlist_rewires_every_kit_terminal():
    text = energy.probed_netlist((CASES / "chain.spice").read_text())
    print(text)
    assert "vsense_xm1_d a sense_xm1_d 0" in text
    assert "vsense_xm1_b b sense_xm1_b 0" in text
    assert "vsense_xc1_1 out sense_xc1_1 0" in text
    assert re.search(r"^XM1 sense_xm1_d sense_xm1_g sense_xm1_s sense_xm1_b sky130_fd_pr__nfet_03v3_nvt "
                     r"L=0\.9 .*ad='int\(\(nf\+1\)/2\) \* W/nf \* 0\.29' mult=1 m=1$", text, re.MULTILINE)
    assert "probe" not in text


def test_probed_netlist_loads_the_sense_nodes():
    state = {"n1": 0.4, "out": 1.5}
    cards = energy.probe_cards(chain(), state)
    print(cards)
    assert ".ic v(xdut.xd1.sense_xm1_d)=0\n" in cards
    assert ".ic v(xdut.xd1.sense_xm1_s)=0.4\n" in cards
    assert ".ic v(xdut.sense_xc1_1)=1.5\n" in cards
    assert ".save v(out) v(rf) v(xdut.n1)\n" in cards
    with pytest.raises(BenchError):
        energy.probe_cards(chain(), {"out": 1.5})


@pytest.mark.parametrize("line", ["R1 out vss 1k", "xd3 n1 out vss someone_elses_cell"])
def test_elements_without_probes_are_refused(line):
    print(f"adding {line!r} to the rectifier must stop the check")
    text = (CASES / "chain.spice").read_text().replace("xd2 n1 out vss diode", f"xd2 n1 out vss diode\n{line}")
    with pytest.raises(BenchError):
        energy.primitives(text)


def test_powers_of_the_synthetic_window():
    print("xd1: 1.2 V x 3 uA - 1.0 V x 2.5 uA = 1.1 uW; xd2: 1.0 V x 2 uA - 0.8 V x 1.9 uA = 0.48 uW")
    data = raw.read(CASES / "window.raw")
    found = chain()
    assert energy.average_power(data, found[0], 0.0, 2e-9) == pytest.approx(1.1e-6)
    devices, storage, capacitors = energy.split_powers(data, found, 0.0, 2e-9)
    assert devices == pytest.approx(1.58e-6)
    assert storage == pytest.approx(0.04e-6)
    assert capacitors == pytest.approx(0.2e-6)


def test_missing_probe_current_is_refused():
    print("the window lacks the source current of xd2")
    data = raw.read(CASES / "missing_probe.raw")
    with pytest.raises(BenchError, match="vsense_xm1_s"):
        energy.split_powers(data, chain(), 0.0, 2e-9)


def test_garbled_raw_is_refused():
    print("a value of xd2's source current reads -1.9x-06")
    with pytest.raises(raw.RawError):
        raw.read(CASES / "garbled.raw")


def window(pce, drift=0.0):
    """An accepted window of 10 uW input at the given PCE."""
    return steady.Window(vout=1.1, load_power=pce * 1e-7, input_power=1e-5, storage_power=0.0,
                         drift=drift, slope=0.0)


def step_run(monkeypatch, tmp_path, coarse, fine):
    """Run the step check on made-up windows; the window start is read from a real bench.spice."""
    shutil.copy(CASES / "window_start.spice", tmp_path / "bench.spice")
    run = Conditions(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 900e6,
                     nodes=["n1", "out", "rf", "return"])
    monkeypatch.setattr(energy, "conditions", lambda size: run)
    monkeypatch.setattr(energy, "start_state", lambda corner, freq, nodes, table: {node: 0.0 for node in nodes})
    monkeypatch.setattr(steady, "steady", lambda run_, state, report, step: (coarse, 1))

    def fine_window(run_, state, step, label, options):
        assert state == {"n1": 0.52, "out": 1.1, "rf": 0.0, "return": 0.0}
        assert (step, options) == (steady.WINDOW_STEP / 2, energy.FINE_OPTIONS)
        if isinstance(fine, Exception):
            raise fine
        return fine, None

    monkeypatch.setattr(energy, "run_window", fine_window)
    code = energy.main(["--step-only"])
    return code, (tmp_path / energy.VERDICT).read_text().strip()


@pytest.mark.parametrize("scale", [0.995, 1.005])
@pytest.mark.parametrize("sign", [1, -1])
def test_step_only_limit(monkeypatch, tmp_path, capsys, scale, sign):
    step_pct = sign * scale * energy.STEP_LIMIT
    fine = 22.0
    coarse = fine * (1 - step_pct / 100)
    print(f"pce {coarse:.4f}% at the bench's step against {fine}% at half of it: {step_pct:+.4f}%")
    code, verdict = step_run(monkeypatch, tmp_path, window(coarse), window(fine))
    out = capsys.readouterr().out
    print(out, verdict)
    assert f"pce_step_pct = {step_pct:.6g}" in out
    assert f"fine_step_ps = {steady.WINDOW_STEP * 1e12 / 2:.6g}" in out
    assert (code, verdict.split(":")[0]) == ((0, "pass") if scale < 1 else (1, "fail"))


@pytest.mark.parametrize("case", ["fine run fails", "no accepted window", "no pce"])
def test_step_only_cannot_decide(monkeypatch, tmp_path, case):
    print(f"{case}: exit 2")
    coarse, fine = window(22.0), window(22.0)
    if case == "fine run fails":
        fine = BenchError("fine: ngspice failed")
    elif case == "no accepted window":
        coarse = window(22.0, drift=1e-3)
    else:
        fine = window(math.nan)
    code, verdict = step_run(monkeypatch, tmp_path, coarse, fine)
    print(verdict)
    assert code == 2 and verdict.startswith("error:")


def test_step_only_without_signoff(monkeypatch):
    print("outside signoff the run folder and netlist are unknown: exit 2")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_FREQ"):
        monkeypatch.delenv(name, raising=False)
    assert energy.main(["--step-only"]) == 2


def test_fine_bench_carries_its_options(tmp_path):
    print("the fine run's bench.spice holds reltol ahead of .tran, and its start reads back")
    run = Conditions(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 900e6,
                     nodes=["n1", "out", "rf", "return"])
    state = {"n1": 0.52, "out": 1.1, "rf": 0.0, "return": 0.0}
    write_bench(run, state, energy.FINE_STEP, 1e-7, 0.0, options=energy.FINE_OPTIONS)
    lines = (tmp_path / "bench.spice").read_text().splitlines()
    print("\n".join(lines))
    step = f"{energy.FINE_STEP:.6g}"
    assert lines[-2:] == [f".option {energy.FINE_OPTIONS}", f".tran {step} 1e-07 0 {step} uic"]
    assert energy.window_start(tmp_path, run.nodes) == state


def test_window_start_reads_the_ic_cards(tmp_path):
    shutil.copy(CASES / "window_start.spice", tmp_path / "bench.spice")
    state = energy.window_start(tmp_path, ["n1", "out", "rf", "return"])
    print(state)
    assert state == {"n1": 0.52, "out": 1.1, "rf": 0.0, "return": 0.0}


@pytest.mark.parametrize("name", ["window_start_garbled.spice", "window_start_short.spice", "none.spice"])
def test_window_start_refuses_bad_benches(tmp_path, name):
    print(f"{name} as the window's bench.spice must stop the check")
    if (CASES / name).is_file():
        shutil.copy(CASES / name, tmp_path / "bench.spice")
    with pytest.raises(BenchError):
        energy.window_start(tmp_path, ["n1", "out", "rf", "return"])


def test_check_at_tt_900_mhz(tmp_path):
    print("signoff sim of the energy bench at tt, 900 MHz, from the schematic's start table; about 60 s")
    result = subprocess.run(["signoff", "sim", "signoff/rectifier.toml", "energy", "--schematic",
                             "--corner", "tt", "--at", "freq=900e6", "--out", str(tmp_path)],
                            capture_output=True, text=True, timeout=300, env={**os.environ, "RICKL_START": "schematic"})
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    verdicts = list(tmp_path.glob("spec/energy/*/verdict"))
    assert len(verdicts) == 1 and verdicts[0].read_text().strip() == "pass"
    figures = dict(re.findall(r"(\w+)=([-+0-9.e]+)", result.stdout))
    assert abs(float(figures["closure_pct"])) < energy.CLOSURE_LIMIT
    assert abs(float(figures["balance_pct"])) <= energy.BALANCE_LIMIT
