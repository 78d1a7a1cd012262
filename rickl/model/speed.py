"""CPU time of the rectifier's model against the extracted rectifier."""

import argparse
import resource
import shutil
import sys
from pathlib import Path

from rickl.benches import ngspice
from rickl.model import osdi, tracking, wakeup
from rickl.model.osdi import BUILT, ROOT

WORK = ROOT / "build" / "model" / "speed"
AMPLITUDE = 0.35
LOAD = 1e6
STOP = 50e-6


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(run):
    before = child_seconds()
    run()
    return child_seconds() - before


def transistor_deck():
    return "\n".join([
        "Extracted rectifier cold start", ".include header.spice", ".include cells.spice", ".option method=gear",
        f"vsrc src 0 sin(0 {AMPLITUDE} 900e6)", "xdut src out 0 rectifier", f"rload out 0 {LOAD:g}",
        f".tran 100p {STOP:g} 0 100p uic", ".control", "run", "meas tran vend find v(out) at=50u", ".endc",
        ".end"]) + "\n"


def model_deck(envelope):
    source = f"pwl(0 0 1n {AMPLITUDE})" if envelope else f"sin(0 {AMPLITUDE} 900e6)"
    step = "10n" if envelope else "20p"
    return "\n".join([
        "Rectifier model cold start", f".include {tracking.RECTIFIER_CARDS.resolve()}", f"vsrc src 0 {source}",
        f"n1 src out 0 rectifier_tt envelope={1 if envelope else 0}", f"rload out 0 {LOAD:g}", ".temp 27",
        f".tran {step} {STOP:g} 0 {step} uic", ".control", "run", "meas tran vend find v(out) at=50u", ".endc",
        ".end"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.model.speed")
    parser.add_argument("folder", help="a run folder of the extracted rectifier at tt, with header.spice and cells.spice")
    args = parser.parse_args(argv)
    source = Path(args.folder)
    folder = WORK / "transistor"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        if not (source / name).is_file():
            print(f"speed: ERROR no {name} in {source}")
            return 2
        shutil.copy(source / name, folder / name)
    (folder / "deck.sp").write_text(transistor_deck())
    rectifier = [BUILT / "rectifier.osdi"]

    # Time the three cold starts one after another on the same core
    print("speed: extracted rectifier, 50 us at 100 ps", flush=True)
    transistor = timed(lambda: ngspice.run(folder, timeout=3600))
    print("speed: model on the carrier, 50 us at 20 ps", flush=True)
    carrier = timed(lambda: osdi.run(WORK / "carrier", model_deck(False), rectifier))
    print("speed: model in envelope mode, 50 us at 10 ns", flush=True)
    envelope = timed(lambda: osdi.run(WORK / "envelope", model_deck(True), rectifier))

    # Time the wake-up case with both models at tt
    case = wakeup.Case("tt", "tt", 27.0)
    both = timed(lambda: wakeup.simulate(case, AMPLITUDE, "switched", WORK / "wakeup", stop=150e-6))
    print(f"speed: CPU time of the extracted rectifier {transistor:.2f} s, model on the carrier {carrier:.3f} s "
          f"(ratio {transistor / carrier:.1f}), model in envelope mode {envelope:.3f} s "
          f"(ratio {transistor / envelope:.0f}); wake-up with both models, 150 us at tt, {both:.3f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
