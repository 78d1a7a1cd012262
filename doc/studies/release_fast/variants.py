"""Fast-ramp release of detector variants: a study, not a check.

Takes the run folders of `signoff sim signoff/detector.toml release_fast --schematic --out DIR`
(DIR/spec/release_fast/CORNER/ with header.spice and cells.spice), changes the detector's netlist
for each variant, ramps the rail to 3 V at the corner's slope from benches/release_slopes.csv,
and prints, for each variant and corner, the rail at which v(nn) last rises above v(p), at which
o3 and e3 last fall through half of vloc, and at which valid first rises through half the rail
above a rail of 0.1 V. Added capacitors are ideal, so a variant shows feasibility only.
"""

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SLOPES = Path(__file__).resolve().parents[3] / "benches" / "release_slopes.csv"
CORNERS = ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TOP = 3.0
STEP = 5e-9
FLOOR = 0.1
NODES = ("vdd", "valid", "xdut.vloc", "xdut.o3", "xdut.e3", "xdut.nn", "xdut.p")


def resize(text, names, w, l):
    """Set w and l of the named instances."""
    lines = []
    for line in text.split("\n"):
        if line.split()[:1] and line.split()[0] in names:
            line = re.sub(r"\bl=[\d.]+", f"l={l}", line)
            line = re.sub(r"\bw=[\d.]+", f"w={w}", line)
        lines.append(line)
    return "\n".join(lines)


def small_pair(text):
    """Main pair 2 um x 1 um and the conduction pair at half that width, against 8 x 4 and 4 x 4."""
    text = resize(text, {"XM1", "XM2"}, 2, 1)
    return resize(text, {"XME1", "XME2A", "XME2B", "XME2C"}, 1, 1)


def half_divider(text):
    """R1 and R2 from segments of half the length, so the same ratio at half the resistance."""
    block = re.search(r"\.subckt poly_string .*?\.ends poly_string\n", text, re.S).group(0)
    text = text.replace(block, block + block.replace("poly_string", "poly_half").replace("l=58.75", "l=29.375"))
    r2 = re.search(r"\.subckt detector_r2 .*?\.ends detector_r2\n", text, re.S).group(0)
    text = text.replace(r2, r2.replace("l=58.75", "l=29.375"))
    text, count = re.subn(r"^(XR1[AB] .*) poly_string$", r"\1 poly_half", text, flags=re.M)
    if count != 2:
        raise ValueError("the netlist does not hold XR1A and XR1B on poly_string")
    return text


def added(text, lines):
    """Elements added inside the detector, after its bias string."""
    anchor = "XRB nb vloc tb vss poly_string"
    if anchor not in text:
        raise ValueError(f"the netlist holds no line {anchor!r}")
    return text.replace(anchor, anchor + "\n" + "\n".join(lines))


VARIANTS = {
    "as built": lambda text: text,
    "A: small pair": small_pair,
    "B: A and half-length divider": lambda text: half_divider(small_pair(text)),
    "C: B and 1 pF from the rail into nb": lambda text: added(half_divider(small_pair(text)), ["CBOOST vdd nb 1p"]),
    "D: B and 3 pF from the rail into nb": lambda text: added(half_divider(small_pair(text)), ["CBOOST vdd nb 3p"]),
    "E: A, 2 pF into nb, 1 pF across each R1, 5.45 pF across R2": lambda text: added(
        small_pair(text), ["CBOOST vdd nb 2p", "CF1 vdd p 1p", "CF2 vdd nn 1p", f"CF3 nn e8 {60 / 11:.4f}p"]),
}


def slopes():
    with open(SLOPES, newline="") as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        return {row["corner"]: float(row["slope"]) * 1e6 for row in rows}


def deck(slope):
    stop = TOP / slope
    vectors = " ".join(f"v({node})" for node in NODES)
    return f"""fast release of a detector variant
.include header.spice
.include cells.spice
.option method=gear
vramp vdd 0 pwl(0 0 {stop:.9g} {TOP})
xdut vdd valid 0 detector
.control
set num_threads=1
set wr_singlescale
tran {STEP} {stop:.9g} 0 {STEP}
wrdata wave.txt {vectors}
.endc
.end
"""


def last_cross(rail, signal, reference, rising):
    """Rail at the last crossing of signal through reference in the given sense, or None."""
    found = None
    for index in range(1, len(rail)):
        before = signal[index - 1] - reference[index - 1]
        after = signal[index] - reference[index]
        if (before <= 0 < after) if rising else (before >= 0 > after):
            found = rail[index]
    return found


def figures(folder):
    rows = [list(map(float, line.split())) for line in (folder / "wave.txt").read_text().split("\n")[1:] if line.strip()]
    if not rows:
        raise ValueError(f"{folder}: no waveform")
    columns = list(zip(*rows))
    rail, valid, vloc, o3, e3, nn, p = columns[1:8]
    half_rail = [volts / 2 for volts in rail]
    half_vloc = [volts / 2 for volts in vloc]
    release = next((rail[index] for index in range(1, len(rail))
                    if rail[index] > FLOOR and valid[index] > half_rail[index]), None)
    return {"inputs": last_cross(rail, nn, p, True), "o3": last_cross(rail, o3, half_vloc, False),
            "e3": last_cross(rail, e3, half_vloc, False), "valid": release}


def run(source, target, variant, slope):
    target.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", ".spiceinit"):
        (target / name).write_text((source / name).read_text())
    (target / "cells.spice").write_text(VARIANTS[variant]((source / "cells.spice").read_text()))
    (target / "deck.sp").write_text(deck(slope))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=target, capture_output=True, text=True, timeout=1800)
    (target / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {target}")
    return figures(target)


DIVIDER = """divider of the detector alone
.include header.spice
.include cells.spice
vramp ramp 0 pwl(0 0 {stop:.9g} 3)
vdd vdd ramp dc 0
XR1A p vdd t1a 0 poly_string
XR1B nn vdd th 0 poly_string
XR2 nn e8 0 detector_r2
XQ p e8 0 0 pnp_array
.control
set num_threads=1
dc vdd 0.5 1.5 0.001
meas dc sweep when v(nn)=v(p)
tran {step} {stop:.9g} 0 {step}
meas tran tx when v(nn)=v(p) rise=last
meas tran ramp find v(vdd) at=tx
.endc
.end
"""


def ideal_segments(text):
    """Every poly segment as a 330 kOhm resistor without the kit's capacitance to the substrate."""
    text, count = re.subn(r"sky130_fd_pr__res_xhigh_po_0p35 l=58\.75 mult=1 m=1", "ideal_segment", text)
    if not count:
        raise ValueError("the netlist holds no poly segment")
    return text + "\n.subckt ideal_segment r0 r1 sub\nR1 r0 r1 330k\n.ends\n"


def divider(source, target, slope):
    """Rail at which the divider alone crosses on the fast ramp and in a DC sweep, with kit and ideal segments."""
    found = {}
    for name, change in (("kit segments", lambda text: text), ("ideal segments", ideal_segments)):
        folder = target / name.replace(" ", "_")
        folder.mkdir(parents=True, exist_ok=True)
        for file in ("header.spice", ".spiceinit"):
            (folder / file).write_text((source / file).read_text())
        (folder / "cells.spice").write_text(change((source / "cells.spice").read_text()))
        (folder / "deck.sp").write_text(DIVIDER.format(stop=TOP / slope, step=STEP))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        (folder / "ngspice.log").write_text(result.stdout + result.stderr)
        values = dict(re.findall(r"^(ramp|sweep)\s*=\s*(\S+)", result.stdout, re.M))
        if result.returncode != 0 or set(values) != {"ramp", "sweep"}:
            raise RuntimeError(f"the divider run in {folder} failed or printed no crossing")
        found[name] = {key: float(value) for key, value in values.items()}
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/studies/release_fast/variants.py")
    parser.add_argument("base", type=Path, help="--out folder of signoff sim ... release_fast --schematic")
    parser.add_argument("--out", type=Path, default=Path("build/release_fast_study"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    rate = slopes()
    jobs = [(variant, corner) for variant in VARIANTS for corner in CORNERS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(args.base / "spec" / "release_fast" / job[1],
                                                args.out / f"v{list(VARIANTS).index(job[0])}" / job[1],
                                                job[0], rate[job[1]]), jobs))
    corner = "ff_hot"
    for name, values in divider(args.base / "spec" / "release_fast" / corner, args.out / "divider", rate[corner]).items():
        print(f"divider alone at {corner}, {name}: crosses at {values['ramp']:.3f} V on the ramp, "
              f"{values['sweep']:.3f} V in a DC sweep")
    print("variant | corner | inputs cross (V) | o3 falls (V) | e3 falls (V) | valid rises (V)")
    for (variant, corner), result in zip(jobs, results):
        cells = [f"{result[key]:.3f}" if result[key] is not None else "none" for key in ("inputs", "o3", "e3", "valid")]
        print(" | ".join([variant, corner] + cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
