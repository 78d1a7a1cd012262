"""ngspice runs of the behavioural models."""

import re
import shutil
import subprocess
from pathlib import Path

from rickl.benches import ngspice

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ROOT / "veriloga"
BUILT = ROOT / "build" / "osdi"
MODELS = ("rectifier", "detector")
UNRECOGNIZED = re.compile(r"unrecognized parameter", re.IGNORECASE)
INSTANCE_TEMP = re.compile(r"^\s*n\S*\s.*\btemp\s*=", re.IGNORECASE | re.MULTILINE)


class OsdiError(Exception):
    """A model does not compile or a deck that loads one does not run cleanly."""


def compile_models(names=MODELS, sources=SOURCES, built=BUILT):
    """Compile each model with openvaf; returns the compiled files."""
    if shutil.which("openvaf") is None:
        raise OsdiError("openvaf is not on PATH")
    built = Path(built)
    built.mkdir(parents=True, exist_ok=True)
    files = []
    for name in names:
        source = Path(sources) / f"{name}.va"
        target = built / f"{name}.osdi"
        if not source.is_file():
            raise OsdiError(f"no model source {source}")
        result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
        if result.returncode != 0 or not target.is_file():
            raise OsdiError(f"openvaf failed on {source}:\n{result.stdout}{result.stderr}")
        files.append(target)
    return files


def run(folder, deck, osdi_files, log="ngspice.log", timeout=600):
    """Run a deck that loads compiled models; a misspelt parameter or an instance temp= fails it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if ".temp" not in deck.lower():
        raise OsdiError("a deck with a behavioural model must set its temperature with .temp")
    if INSTANCE_TEMP.search(deck):
        raise OsdiError("an OSDI instance reads temp= in kelvin; set the temperature with .temp")
    for path in osdi_files:
        if not Path(path).is_file():
            raise OsdiError(f"no compiled model {path}; run make osdi")
    (folder / "deck.sp").write_text(deck)
    settings = tuple(f"osdi {Path(path).resolve()}" for path in osdi_files)
    try:
        text = ngspice.run(folder, log=log, timeout=timeout, settings=settings)
    except ngspice.NgspiceError as error:
        raise OsdiError(str(error)) from None
    if UNRECOGNIZED.search(text):
        raise OsdiError(f"ngspice ignored a model parameter, see {folder / log}")
    return text


def main():
    try:
        for path in compile_models():
            print(f"built {path.relative_to(ROOT)}")
    except OsdiError as error:
        print(f"osdi: ERROR {error}")
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
