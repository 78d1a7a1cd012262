"""Detector release bench."""

import os
import shutil
import tomllib
from pathlib import Path

import pytest

from rickl.benches import netlist, raw, release
from rickl.benches import run as bench_run
from rickl.benches.release import Ramp, ReleaseFault
from rickl.benches.run import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "release"
SLOW = Ramp(1.5, 1.2, release.SLOW_SLOPE)

# Hand values of the stand-in detector: the divider, the hysteresis resistor and the NMOS drain's pull-up
R1, R2, R3, RLOAD = 10e6, 7.5e6, 30e6, 2e6
K_LOW = (R2 * R3 / (R2 + R3)) / (R1 + R2 * R3 / (R2 + R3))
K_HIGH = R2 / (R2 + R1 * R3 / (R1 + R3))

# Gate voltage at which the stand-in's NMOS (W/L 10/1) conducts 0.4 to 0.5 uA, half the rail over its pull-up,
# from a DC sweep of the kit's tt model at 27 C (ngspice-45, 2026-12-23)
SWITCH_VGS = 0.73


def ramp_data(ramp=SLOW, rises=(1.0,), falls=(0.9,), floating=0.0, currents=(500e-9, 100e-9)):
    """Made-up run at 1 mV of rail per point below the knee: valid toggles each time the rail passes a level.

    Below floating, valid sits at the rail. The rail current is currents[0] until the last 100 us of the hold
    and currents[1] after.
    """
    corners = ramp.points
    step = 1e-3 / ramp.slope
    count = round(ramp.stop / step)
    times = [index * step for index in range(count + 1)]
    rail = [raw.interpolate([time for time, _ in corners], [volts for _, volts in corners], time) for time in times]
    up, down, high = list(rises), list(falls), False
    valid = []
    for time, volts in zip(times, rail):
        pending = up if time <= ramp.peak else down
        while pending and (volts >= pending[0] if pending is up else volts <= pending[0]):
            high = not high
            pending.pop(0)
        valid.append(volts if high or volts < floating else 0.0)
    # Switch the current half a point early, because the window's start need not fall on a point
    start = ramp.hold_end - release.IQ_WINDOW
    current = [currents[0] if time < start - step / 2 else currents[1] for time in times]
    return {"time": times, "v(vdd)": rail, "v(valid)": valid, "i(vrail)": current}


def printed(text):
    figures = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("*"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def shown(capsys):
    """What the bench printed, passed on to the terminal as the test's progress."""
    output = capsys.readouterr()
    with capsys.disabled():
        print(output.out + output.err, end="")
    return output


def signoff_environment(monkeypatch, tmp_path, netlist_file, corner="tt", vdd="1.2"):
    header = tmp_path / "header.spice"
    if not header.exists():
        header.write_text("* made-up header\n")
    for name, value in (("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist_file), ("SIGNOFF_CORNER", corner), ("SIGNOFF_VDD", vdd)):
        monkeypatch.setenv(name, str(value))


def tenth(monkeypatch):
    """Read the slope from a table of 0.1 V/us at every corner in place of the committed one."""
    read = release.read_slope
    monkeypatch.setattr(release, "read_slope", lambda corner: read(corner, CASES / "slopes_tenth.csv"))


def stub_run(monkeypatch, tmp_path, data, netlist_file=CASES / "extracted.spice", vdd="1.2"):
    """Point the bench at a made-up run; every device node reads half the rail."""
    signoff_environment(monkeypatch, tmp_path, netlist_file, vdd=vdd)
    data = dict(data)
    for name in release.probes(release.kit_devices(netlist_file)):
        data[name] = [volts / 2 for volts in data["v(vdd)"]]
    monkeypatch.setattr(release, "simulate", lambda run, deck, label: data)


# Rising edge

@pytest.mark.parametrize("level", [0.799, 0.7995])
def test_release_just_below_the_low_rail_fails(level):
    print(f"valid rises at {level} V, below 0.8 V")
    with pytest.raises(ReleaseFault, match="below 0.8 V"):
        release.release_rail(ramp_data(rises=(level,)), SLOW.peak)


@pytest.mark.parametrize("level", [0.801, 1.0, 1.101])
def test_release_gives_its_rail(level):
    print(f"valid rises at {level} V")
    assert release.release_rail(ramp_data(rises=(level,)), SLOW.peak) == pytest.approx(level, abs=1e-3)


def test_release_above_the_row_is_printed(monkeypatch, tmp_path, capsys):
    print("a release at 1.101 V is printed with exit 0; the row, not the bench, judges it")
    stub_run(monkeypatch, tmp_path, ramp_data(rises=(1.101,), falls=(1.0,)))
    assert release.main(["--top", "1.5"]) == 0
    figures = printed(shown(capsys).out)
    assert figures["vrel"] == pytest.approx(1.101, abs=1e-3)
    assert figures["hyst"] == pytest.approx(101, abs=2)
    assert figures["iq"] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("floating, fails", [(0.099, False), (0.102, True)])
def test_floating_output_below_the_floor_is_not_judged(floating, fails):
    print(f"valid at the rail up to {floating} V, with the floor at {release.FLOOR} V")
    data = ramp_data(floating=floating)
    if fails:
        with pytest.raises(ReleaseFault, match="above half the rail"):
            release.release_rail(data, SLOW.peak)
    else:
        assert release.release_rail(data, SLOW.peak) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("rises, times", [((0.9, 0.95), 2), ((0.9, 0.95, 1.0), 3)])
def test_double_toggle_on_the_way_up_fails(rises, times):
    print(f"valid toggles at {rises} V on the way up")
    with pytest.raises(ReleaseFault, match=f"{times} times on the way up"):
        release.release_rail(ramp_data(rises=rises), SLOW.peak)


def test_double_toggle_on_the_way_down_fails():
    print("valid falls at 1.0 V, rises at 0.95 V and falls at 0.9 V on the way down")
    with pytest.raises(ReleaseFault, match="3 times on the way down"):
        release.fall_rail(ramp_data(falls=(1.0, 0.95, 0.9)), SLOW.peak)


def test_missing_rise_fails():
    print("valid never rises")
    with pytest.raises(ReleaseFault, match="does not rise"):
        release.release_rail(ramp_data(rises=(), falls=()), SLOW.peak)


@pytest.mark.parametrize("falls", [(), (0.05,), (0.395,)])
def test_missing_fall_fails(falls):
    print(f"valid falls at {falls} V, never, only below the floor or only past the run's stop at 0.4 V")
    with pytest.raises(ReleaseFault, match="does not fall"):
        release.fall_rail(ramp_data(falls=falls), SLOW.peak)


def test_fall_just_above_the_stop_rail_is_read():
    print("valid falls at 0.405 V, just above the rail where the run stops")
    assert release.fall_rail(ramp_data(falls=(0.405,)), SLOW.peak) == pytest.approx(0.405, abs=1e-3)


def test_hysteresis_and_quiescent_current():
    print("rise at 1.0 V, fall at 0.93 V, 100 nA over the last 100 us of the hold")
    data = ramp_data(falls=(0.93,))
    assert release.fall_rail(data, SLOW.peak) == pytest.approx(0.93, abs=1e-3)
    assert release.quiescent(data, SLOW) == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("rises, message", [((0.799,), "below 0.8 V"), ((0.9, 0.95), "2 times"), ((), "does not rise")])
def test_failed_release_prints_no_figure(monkeypatch, tmp_path, capsys, rises, message):
    print(f"valid toggles at {rises} V: exit 1 and no vrel")
    stub_run(monkeypatch, tmp_path, ramp_data(rises=rises))
    assert release.main(["--top", "1.5"]) == 1
    output = shown(capsys)
    assert message in output.err
    assert "vrel" not in printed(output.out)


# Raw files

@pytest.mark.parametrize("name", ["garbled.raw", "truncated.raw"])
def test_bad_raw_file_fails(monkeypatch, tmp_path, capsys, name):
    print(f"ngspice leaves {name}: exit 2 and no vrel")
    signoff_environment(monkeypatch, tmp_path, CASES / "extracted.spice")
    monkeypatch.setattr(bench_run.ngspice, "run",
                        lambda folder, log, timeout: shutil.copy(CASES / name, Path(folder) / "result.raw"))
    assert release.main(["--top", "1.5"]) == 2
    output = shown(capsys)
    assert "release: ERROR" in output.err and "vrel" not in printed(output.out)


def test_failed_simulation_fails(monkeypatch, tmp_path, capsys):
    print("ngspice leaves no raw file: exit 2")
    signoff_environment(monkeypatch, tmp_path, CASES / "extracted.spice")
    monkeypatch.setattr(bench_run.ngspice, "run", lambda folder, log, timeout: "")
    assert release.main(["--top", "1.5"]) == 2
    assert "no raw file" in shown(capsys).err


# Device voltages

def device_data(first, second):
    """Two 5 V devices whose largest terminal voltages are first and second, at different points."""
    return {
        "time": [0.0, 1.0, 2.0],
        "v(xdut.d1)": [0.0, first, 0.2],
        "v(xdut.g1)": [0.0, 0.0, 0.2],
        "v(xdut.d2)": [0.0, 0.5, -0.3],
        "v(xdut.g2)": [0.0, 0.5, second - 0.3],
    }


@pytest.mark.parametrize("order", ["first larger", "second larger"])
def test_worst_device_voltage_in_both_orders(order):
    values = (1.7, 1.6) if order == "first larger" else (1.6, 1.7)
    print(f"device 1 peaks at {values[0]} V between d and g, device 2 at {values[1]} V between b and g")
    devices = [netlist.Device("xdut.m1", "sky130_fd_pr__nfet_g5v0d10v5", ["xdut.d1", "xdut.g1", "0", "0"]),
               netlist.Device("xdut.m2", "sky130_fd_pr__pfet_g5v0d10v5", ["xdut.d2", "xdut.g2", "0", "xdut.d2"])]
    worst = release.worst_voltages(device_data(*values), devices)
    print(worst)
    assert worst["5v0"][0] == pytest.approx(1.7)
    assert worst["5v0"][1] == ("xdut.m1" if values[0] > values[1] else "xdut.m2")
    assert worst["1v8"] == (0.0, None) and worst["3v3"] == (0.0, None)


def test_worst_device_voltage_needs_its_vectors():
    devices = [netlist.Device("xdut.m1", "sky130_fd_pr__nfet_01v8", ["xdut.d1", "xdut.missing", "0", "0"])]
    with pytest.raises(BenchError, match="saved no v"):
        release.worst_voltages(device_data(1.0, 1.0), devices)


# Netlists

def test_hierarchical_netlist_gives_ngspice_names():
    print("two levels, ports mapped to the parent's nets, vss and gnd to ground, PNP and resistor left out")
    devices = release.kit_devices(CASES / "hierarchical.spice")
    for device in devices:
        print(device)
    assert [(device.path, device.nodes) for device in devices] == [
        ("xdut.xa.xn", ["xdut.xa.mid", "xdut.xa.mid", "xdut.p", "0"]),
        ("xdut.xb.xn", ["xdut.xb.mid", "xdut.xb.mid", "xdut.n", "0"]),
        ("xdut.x1.xm1", ["xdut.stage", "xdut.p", "vdd", "vdd"]),
        ("xdut.x1.xm2", ["xdut.stage", "xdut.p", "0", "0"]),
        ("xdut.x2.xm1", ["valid", "xdut.stage", "vdd", "vdd"]),
        ("xdut.x2.xm2", ["valid", "xdut.stage", "0", "0"]),
        ("xdut.xbig", ["valid", "0", "0", "0"]),
    ]
    assert release.probes(devices) == ["v(xdut.n)", "v(xdut.p)", "v(xdut.stage)", "v(xdut.xa.mid)",
                                       "v(xdut.xb.mid)"]


def test_extracted_netlist_gives_ngspice_names():
    print("flat extracted detector with parasitic capacitors and Magic's net names")
    devices = release.kit_devices(CASES / "extracted.spice")
    assert [(device.path, device.model[14:], device.nodes) for device in devices] == [
        ("xdut.x0", "nfet_01v8_lvt", ["xdut.a_n7_n300#", "vdd", "0", "0"]),
        ("xdut.x1", "pfet_01v8_lvt", ["valid", "xdut.a_n7_n300#", "vdd", "vdd"]),
        ("xdut.x4", "nfet_05v0_nvt", ["valid", "xdut.a_n7_n300#", "0", "0"]),
    ]


@pytest.mark.parametrize("name, message", [
    ("unknown_model.spice", "sky130_fd_pr__pfet_01v8_hvt, a kit device that the bench does not know"),
    ("unresolved.spice", "comparator, which is no subcircuit"),
    ("ideal_source.spice", "vbias, an element that is not read"),
    ("port_count.spice", "connects 3 nets to inverter, which has 4 ports"),
    ("no_ends.spice", "has no .ends"),
    ("include.spice", ".include is not read"),
    ("three_terminals.spice", "has 3 terminals"),
    ("missing.spice", "No such file"),
])
def test_netlist_that_cannot_be_read_fails(name, message):
    print(f"{name} must fail with {message!r}")
    with pytest.raises((BenchError, OSError), match=message):
        release.kit_devices(CASES / name)


def test_unreadable_netlist_fails_the_run(monkeypatch, tmp_path, capsys):
    print("the full ramp reads the netlist before it simulates: exit 2")
    signoff_environment(monkeypatch, tmp_path, CASES / "unresolved.spice")
    monkeypatch.setattr(release, "simulate", lambda run, deck, label: pytest.fail("simulated"))
    assert release.main(["--top", "1.5"]) == 2
    assert "comparator" in shown(capsys).err


# Slopes and the bench file

def test_slope_table_holds_every_corner():
    corners = [corner["name"] for corner in
               tomllib.loads((ROOT / "signoff" / "detector.limits.toml").read_text())["corner"]]
    print(f"corners {corners}")
    for corner in corners:
        assert release.read_slope(corner) > 0


def test_slope_is_read_in_volts_per_microsecond():
    assert release.read_slope("ss_cold", CASES / "slopes_units.csv") == pytest.approx(0.25e6)


@pytest.mark.parametrize("name, message", [
    ("slopes_missing_corner.csv", "no row for corner ss_cold"),
    ("slopes_garbled.csv", "not a number: 'fast'"),
    ("slopes_zero.csv", "must be positive"),
    ("slopes_twice.csv", "2 rows for corner ss_cold"),
    ("missing.csv", "no slope table"),
])
def test_bad_slope_table_fails(name, message):
    print(f"{name} at ss_cold must fail with {message!r}")
    with pytest.raises(BenchError, match=message):
        release.read_slope("ss_cold", CASES / name)


def test_fast_ramp_without_a_slope_row_fails(monkeypatch, tmp_path, capsys):
    print("a corner that the slope table lacks: exit 2 and no vrel")
    signoff_environment(monkeypatch, tmp_path, CASES / "extracted.spice", corner="fs_hot")
    assert release.main(["--fast", "--top", "1.5"]) == 2
    output = shown(capsys)
    assert "no row for corner fs_hot" in output.err and "vrel" not in printed(output.out)


def test_fast_ramp_rises_at_the_table_slope(monkeypatch, tmp_path, capsys):
    print("0.1 V/us to 1.5 V: a 15 us ramp at a 40 ns step, vrel only")
    ramp = Ramp(1.5, 1.5, 0.1e6, rising_only=True)
    stub_run(monkeypatch, tmp_path, ramp_data(ramp, rises=(1.05,), falls=()))
    tenth(monkeypatch)
    assert release.main(["--fast", "--top", "1.5"]) == 0
    assert printed(shown(capsys).out) == {"vrel": pytest.approx(1.05, abs=1e-3)}
    bench = (tmp_path / "run" / "bench.spice").read_text().splitlines()
    print("\n".join(bench))
    assert bench[0] == ".param t1=1.5e-05 t2=3e-05 t3=4.5e-05 t4=6e-05 t5=7.5e-05"
    assert bench[-1] == ".tran 4e-08 1.5e-05 0 4e-08"


def test_slow_ramp_bench_file(monkeypatch, tmp_path, capsys):
    print("1 V/ms to 1.3 V, 10 V/ms to 1.5 V and down to 1.2 V, 200 us hold, 1 V/ms down to 0.4 V, at a 4 us step")
    stub_run(monkeypatch, tmp_path, ramp_data())
    assert release.main(["--top", "1.5"]) == 0
    bench = (tmp_path / "run" / "bench.spice").read_text().splitlines()
    print("\n".join(bench))
    assert bench[:3] == [".param t1=0.0013 t2=0.00132 t3=0.00135 t4=0.00155 t5=0.00275",
                         ".param v1=1.3 v2=1.5 v3=1.2 v4=1.2 v5=0", ".save v(vdd) v(valid) i(vrail)"]
    assert bench[3] == ".save v(xdut.a_n7_n300#)"
    assert bench[-1] == ".tran 4e-06 0.00235 0 4e-06"


def test_slow_ramp_keeps_1_v_per_ms_where_valid_can_cross():
    ramp = Ramp(3.0, 1.2, release.SLOW_SLOPE)
    times, levels = zip(*ramp.points)
    slopes = [(levels[index + 1] - levels[index]) / (times[index + 1] - times[index]) for index in range(5)]
    print(f"ramp to 3 V of the signoff run: corners {ramp.points}, slopes {slopes} V/s")
    assert levels == pytest.approx((0.0, 1.3, 3.0, 1.2, 1.2, 0.0))
    assert slopes == pytest.approx([1e3, 10e3, -10e3, 0.0, -1e3])
    assert ramp.hold_end - ramp.hold_start == pytest.approx(release.HOLD)
    assert ramp.stop == pytest.approx(2.65e-3)
    assert ramp.points[-1][0] - ramp.stop == pytest.approx(release.STOP_RAIL / release.SLOW_SLOPE)


@pytest.mark.parametrize("top", ["1.3", "1.2", "0.9"])
def test_top_must_lie_above_the_knee(monkeypatch, tmp_path, capsys, top):
    print(f"--top {top} V with the hold at 1.2 V and the knee at 1.3 V: exit 2")
    signoff_environment(monkeypatch, tmp_path, CASES / "extracted.spice")
    assert release.main(["--top", top]) == 2
    assert "must lie above SIGNOFF_VDD" in shown(capsys).err


# End to end

def test_stand_in_detector_against_its_hand_values(monkeypatch, tmp_path, capsys):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = tmp_path / "header.spice"
    header.write_text(f'* tt\n.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt\n.temp 27\n')
    signoff_environment(monkeypatch, tmp_path, CASES / "standin_detector.spice", vdd="2.2")
    vrel_hand = SWITCH_VGS / K_LOW
    vfall_hand = SWITCH_VGS / K_HIGH

    # Run the full ramp
    print(f"full ramp to 2.6 V, hold at 2.2 V: hand values vrel {vrel_hand:.3f} V, fall {vfall_hand:.3f} V")
    assert release.main(["--top", "2.6"]) == 0
    output = shown(capsys).out
    figures = printed(output)
    vfall = figures["vrel"] - figures["hyst"] / 1e3
    assert figures["vrel"] == pytest.approx(vrel_hand, rel=0.05)
    assert vfall == pytest.approx(vfall_hand, rel=0.05)
    assert vfall / figures["vrel"] == pytest.approx(K_LOW / K_HIGH, rel=0.05)

    # Check the hold current: the pull-up with its drain low, and r1 and r3 with valid at the rail
    iq_hand = 1e9 * (2.2 / RLOAD + 2.2 * (1 - K_HIGH) * (1 / R1 + 1 / R3))
    print(f"iq {figures['iq']:.1f} nA against {iq_hand:.1f} nA by hand")
    assert figures["iq"] == pytest.approx(iq_hand, rel=0.01)
    assert figures["vmax_5v0"] == pytest.approx(2.6, abs=5e-3)
    assert figures["vmax_1v8"] == 0 and figures["vmax_3v3"] == 0

    # Run the fast ramp at 0.1 V/us
    # At 0.1 V/us the chain wakes late, and valid is pulled above half the rail for a moment near 0.77 V.
    print("rising ramp to 2.6 V at 0.1 V/us must fail on the stand-in's glitch below 0.8 V")
    tenth(monkeypatch)
    assert release.main(["--fast", "--top", "2.6"]) == 1
    output = shown(capsys)
    assert "above half the rail below 0.8 V" in output.err
    assert printed(output.out) == {}


# Mismatch samples

SAMPLE = Ramp(1.3, 1.3, release.SLOW_SLOPE, rising_only=True)


def test_sample_stops_at_the_knee_and_prints_vrel_alone(monkeypatch, tmp_path, capsys):
    print("sample 7: 1 V/ms to the knee at 1.3 V and no further, vrel only")
    stub_run(monkeypatch, tmp_path, ramp_data(SAMPLE, rises=(1.0,), falls=()))
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert release.main(["--top", "3.0"]) == 0
    assert printed(shown(capsys).out) == {"vrel": pytest.approx(1.0, abs=1e-3)}
    bench = (tmp_path / "run" / "bench.spice").read_text().splitlines()
    print("\n".join(bench))
    assert bench[0] == ".param t1=0.0013 t2=0.0026 t3=0.0039 t4=0.0052 t5=0.0065"
    assert bench[-1] == ".tran 4e-06 0.0013 0 4e-06"


def test_empty_seed_runs_the_whole_ramp(monkeypatch, tmp_path, capsys):
    print("an empty SIGNOFF_SEED is a corner run: every figure")
    ramp = Ramp(3.0, 1.2, release.SLOW_SLOPE)
    stub_run(monkeypatch, tmp_path, ramp_data(ramp))
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert release.main(["--top", "3.0"]) == 0
    assert set(printed(shown(capsys).out)) == {"vrel", "hyst", "iq", "vmax_1v8", "vmax_3v3", "vmax_5v0"}


def test_sample_releasing_past_the_knee_fails(monkeypatch, tmp_path, capsys):
    print("sample 3 releases at 1.35 V, past the knee where its run stops")
    stub_run(monkeypatch, tmp_path, ramp_data(SAMPLE, rises=(1.35,), falls=()))
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert release.main(["--top", "3.0"]) == 1
    assert "vrel" not in printed(shown(capsys).out)


def test_fast_sample_keeps_the_fast_ramp(monkeypatch, tmp_path, capsys):
    print("a sample of the fast bench still rises at the table slope to the top")
    ramp = Ramp(1.5, 1.5, 0.1e6, rising_only=True)
    stub_run(monkeypatch, tmp_path, ramp_data(ramp, rises=(1.05,), falls=()))
    tenth(monkeypatch)
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    assert release.main(["--fast", "--top", "1.5"]) == 0
    bench = (tmp_path / "run" / "bench.spice").read_text().splitlines()
    assert bench[-1] == ".tran 4e-08 1.5e-05 0 4e-08"
