"""Wake-up of the tag on one rail."""

import argparse
import json
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rickl.benches import raw

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[2]
WORK = ROOT / "build" / "studies" / "system"
INPUTS = WORK / "inputs"
RUNS = WORK / "runs"

CORNERS = ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FREQ = 9e8
CORE_LOAD = 1e6
STEP = 100e-12
GRID = 10e-9
WINDOW = 2e-6

# Rail below which a crossing of valid is not counted, as on the release bench
RAIL_FLOOR = 0.1

# Run kinds: deck, detector netlist, probe
KINDS = {
    "system": ("system.sp", "detector_linear.spice", False),
    "probe": ("system.sp", "detector_linear.spice", True),
    "kit": ("system.sp", "detector_kit.spice", False),
    "alone": ("alone.sp", None, False),
    "loaded": ("loaded.sp", "detector_linear.spice", False),
}


def millivolts(amplitude):
    return f"{1e3 * amplitude:.3f}".rstrip("0").rstrip(".")


def folder_name(kind, corner, amplitude, stop):
    return f"{kind}_{corner}_{millivolts(amplitude)}mV_{1e6 * stop:g}us"


def write_case(folder, amplitude, stop, probe):
    """Write the run's parameters, windows and analysis."""
    lines = [
        f".param amp={amplitude:.6g} freq={FREQ:.6g} rcore={CORE_LOAD:.6g}",
        f".csparam probe={int(probe)} finish={stop:.9g} window_start={stop - WINDOW:.9g}",
        f".csparam before_start={stop - 3 * WINDOW:.9g} before_end={stop - 2 * WINDOW:.9g}",
        f".tran {GRID:.6g} {stop:.9g} 0 {STEP:.6g} uic",
    ]
    (folder / "case.spice").write_text("\n".join(lines) + "\n")


def prepare(kind, corner, amplitude, stop):
    """Fill a fresh run folder from the inputs that run.sh took from signoff."""
    deck, detector, probe = KINDS[kind]
    folder = RUNS / folder_name(kind, corner, amplitude, stop)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(INPUTS / f"header_{corner}.spice", folder / "header.spice")
    shutil.copy(INPUTS / "rectifier.spice", folder / "rectifier.spice")
    if detector:
        shutil.copy(INPUTS / detector, folder / "detector.spice")
    shutil.copy(STUDY / deck, folder / "deck.sp")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    write_case(folder, amplitude, stop, probe)
    return folder


def measures(log):
    """Figures that the deck's meas lines printed."""
    found = {}
    for match in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", log, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def crossings(data):
    """Every crossing of valid through half the rail above the floor: (direction, time, rail)."""
    times, rail, valid = data["time"], data["v(out)"], data["v(valid)"]
    found = []
    previous = None
    for index, (level, output) in enumerate(zip(valid, rail)):
        difference = level - output / 2
        if output < RAIL_FLOOR:
            previous = None
            continue
        if previous is not None and (previous < 0) != (difference < 0):
            weight = previous / (previous - difference)
            at = times[index - 1] + weight * (times[index] - times[index - 1])
            level_at = rail[index - 1] + weight * (rail[index] - rail[index - 1])
            found.append(("rise" if difference > 0 else "fall", at, level_at))
        previous = difference
    return found


def simulate(kind, corner, amplitude, stop):
    """Run one case and keep its figures in figures.json of its folder."""
    folder = prepare(kind, corner, amplitude, stop)
    label = folder.name
    print(f"{label}: started", flush=True)
    began = time.time()
    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    elapsed = time.time() - began
    if status.returncode != 0:
        print(f"{label}: ngspice failed after {elapsed:.0f} s, see {folder}/ngspice.log", flush=True)
        return None
    return collect(folder, kind, corner, amplitude, stop, elapsed)


def collect(folder, kind, corner, amplitude, stop, elapsed):
    """Read a finished run's log and waveform into figures.json."""
    label = folder.name
    text = (folder / "ngspice.log").read_text()
    if re.search(r"^\s*Error", text, re.MULTILINE):
        print(f"{label}: ngspice reported an error, see {folder}/ngspice.log", flush=True)
        return None
    data = raw.read(folder / "result.raw")
    figures = {"kind": kind, "corner": corner, "amplitude": amplitude, "stop": stop, "wall": elapsed,
               "end": data["time"][-1], "rail_last": data["v(out)"][-1]}
    figures.update(measures(text))
    if "v(valid)" in data:
        figures["crossings"] = crossings(data)
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    print(f"{label}: {summary(figures)}", flush=True)
    return figures


def summary(figures):
    """One line of a run's figures."""
    parts = [f"{figures['wall']:.0f} s"]
    for direction, at, rail in figures.get("crossings", []):
        parts.append(f"{direction} {1e6 * at:.2f} us at {rail:.4f} V")
    if "rail_end" in figures:
        drift = (figures["rail_end"] - figures["rail_before"]) / (2 * WINDOW) * 1e-3
        parts.append(f"rail {figures['rail_end']:.4f} V, drift {drift:.3f} mV/us")
    else:
        parts.append(f"stopped at {1e6 * figures['end']:.2f} us, rail {figures['rail_last']:.4f} V")
    if "detector_current" in figures:
        parts.append(f"detector {1e9 * figures['detector_current']:.1f} nA")
    return ", ".join(parts)


def parse_case(text):
    """KIND:CORNER:MILLIVOLTS:MICROSECONDS"""
    kind, corner, amplitude, stop = text.split(":")
    if kind not in KINDS or corner not in CORNERS:
        raise argparse.ArgumentTypeError(f"unknown kind or corner in {text}")
    return kind, corner, float(amplitude) * 1e-3, float(stop) * 1e-6


def run_cases(cases, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda case: simulate(*case), cases))


def load(folder):
    path = folder / "figures.json"
    return json.loads(path.read_text()) if path.is_file() else None


def rose(figures, horizon=None):
    """Whether valid rose, or rose within the horizon."""
    return any(direction == "rise" and (horizon is None or at <= horizon)
               for direction, at, _ in figures.get("crossings", []))


def known(corner, horizon):
    """Amplitudes at this corner that a finished run or probe has judged: {amplitude: rose}."""
    judged = {}
    for folder in sorted(RUNS.glob(f"*_{corner}_*mV_*us")):
        figures = load(folder)
        if not figures or figures["kind"] not in ("system", "probe") or figures["corner"] != corner:
            continue
        # A run without a rise judges only if it lasted the whole horizon
        if not rose(figures, horizon) and figures["end"] < 0.999 * horizon:
            continue
        judged[round(figures["amplitude"], 6)] = rose(figures, horizon)
    return judged


def bisect(corner, resolution, stop, jobs, step, low=None):
    """Lowest amplitude at which valid rises from a cold start, from the runs already made at this corner."""
    judged = known(corner, stop)
    risen = [amplitude for amplitude, up in judged.items() if up]
    if not risen:
        print(f"bisect {corner}: no run at this corner has risen yet", flush=True)
        return None
    high = min(risen)
    quiet = [amplitude for amplitude, up in judged.items() if not up and amplitude < high]
    if low is not None:
        quiet.append(low)
    low = max(quiet) if quiet else None
    print(f"bisect {corner}: rises at {millivolts(high)} mV, "
          f"{'no lower bound yet' if low is None else f'not at {millivolts(low)} mV'}", flush=True)

    # Step down with probes, which stop at the first rise, until one stays low
    while low is None:
        points = [high - step * (index + 1) for index in range(jobs)]
        results = run_cases([("probe", corner, point, stop) for point in points], jobs)
        for point, figures in zip(points, results):
            if figures is None:
                raise SystemExit(f"bisect {corner}: probe at {millivolts(point)} mV failed")
            if rose(figures):
                high = min(high, point)
            else:
                low = point if low is None else max(low, point)
        print(f"bisect {corner}: bracket {millivolts(low) if low else '?'} to {millivolts(high)} mV", flush=True)

    # Split the bracket with whole runs, so that the lowest waking amplitude has its full run
    while high - low > resolution + 1e-9:
        parts = jobs + 1
        while parts > 2 and (high - low) / parts < resolution / 2:
            parts -= 1
        points = sorted({round(low + (high - low) * index / parts, 6) for index in range(1, parts)})
        results = run_cases([("system", corner, point, stop) for point in points], jobs)
        for point, figures in zip(points, results):
            if figures is None:
                raise SystemExit(f"bisect {corner}: run at {millivolts(point)} mV failed")
            if rose(figures):
                high = min(high, point)
            else:
                low = max(low, point)
        print(f"bisect {corner}: bracket {millivolts(low)} to {millivolts(high)} mV", flush=True)
    (WORK / f"lowest_{corner}.txt").write_text(f"{high:.6f} {low:.6f}\n")
    print(f"bisect {corner}: lowest waking amplitude {millivolts(high)} mV, "
          f"{millivolts(low)} mV does not wake", flush=True)
    return high


def table():
    """Every finished system run with the rail of the same rectifier alone."""
    rows = []
    for folder in sorted(RUNS.glob("*")):
        figures = load(folder)
        if not figures or figures["kind"] not in ("system", "kit"):
            continue
        alone = [load(other) for other in RUNS.glob(f"alone_{figures['corner']}_{millivolts(figures['amplitude'])}mV_*")]
        alone = [other for other in alone if other]
        rail_alone = f"{alone[0]['rail_end']:.4f} V" if alone else "not run"
        crossings_text = "; ".join(f"{direction} {1e6 * at:.2f} us {rail:.4f} V"
                                   for direction, at, rail in figures.get("crossings", [])) or "none"
        load_state = "on" if figures.get("valid_end", 0) > figures.get("rail_end", 1) / 2 else "off"
        rows.append(f"{figures['kind']:6s} {figures['corner']:8s} {millivolts(figures['amplitude']):>6s} mV "
                    f"{1e6 * figures['stop']:5.0f} us | {crossings_text} | rail {figures['rail_end']:.4f} V, "
                    f"load {load_state} | detector {1e9 * figures['detector_current']:.1f} nA | "
                    f"alone {rail_alone} | {figures['wall'] / 60:.1f} min")
    print("\n".join(rows))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/studies/system/system.py")
    commands = parser.add_subparsers(dest="command", required=True)
    runs = commands.add_parser("run", help="run cases KIND:CORNER:MILLIVOLTS:MICROSECONDS")
    runs.add_argument("cases", nargs="+", type=parse_case)
    runs.add_argument("-j", "--jobs", type=int, default=3)
    search = commands.add_parser("bisect", help="lowest amplitude at which valid rises")
    search.add_argument("--corner", default="ss_cold", choices=CORNERS)
    search.add_argument("--resolution", type=float, default=0.5, help="mV")
    search.add_argument("--step", type=float, default=10, help="mV, below the lowest rise while no bound is known")
    search.add_argument("--stop", type=float, default=150, help="us, horizon of a run that does not rise")
    search.add_argument("--low", type=float, help="mV, an amplitude already known not to wake")
    search.add_argument("-j", "--jobs", type=int, default=3)
    again = commands.add_parser("collect", help="read a run folder whose ngspice finished outside this script")
    again.add_argument("case", type=parse_case)
    again.add_argument("--wall", type=float, default=0, help="s, wall time of the run")
    commands.add_parser("table", help="print every finished run")
    args = parser.parse_args(argv)
    if args.command == "run":
        results = run_cases(args.cases, args.jobs)
        return 0 if all(results) else 1
    if args.command == "bisect":
        low = None if args.low is None else 1e-3 * args.low
        found = bisect(args.corner, 1e-3 * args.resolution, 1e-6 * args.stop, args.jobs, 1e-3 * args.step, low)
        return 0 if found else 1
    if args.command == "collect":
        kind, corner, amplitude, stop = args.case
        folder = RUNS / folder_name(kind, corner, amplitude, stop)
        return 0 if collect(folder, kind, corner, amplitude, stop, args.wall) else 1
    table()
    return 0


if __name__ == "__main__":
    sys.exit(main())
