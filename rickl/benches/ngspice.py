"""Batch runs of ngspice."""

import re
import shutil
import subprocess
from pathlib import Path

SPICEINIT = ("set num_threads=1", "set ngbehavior=hsa")
ERROR_LINE = re.compile(r"^\s*Error", re.MULTILINE)


class NgspiceError(Exception):
    """ngspice could not run the deck to its end."""


class FigureError(Exception):
    """What ngspice printed does not give the figures asked for."""


def figures(text, pattern, names):
    """Read 'name = number' lines whose name matches pattern; each of names must appear, and none twice."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*({pattern})\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"figure {name} is not a number: {value!r}") from None
        if name in found:
            raise FigureError(f"figure {name} printed twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"missing figures: {', '.join(missing)}")
    return found


def run(folder, deck="deck.sp", log="ngspice.log", timeout=600, settings=()):
    """Run one deck in batch mode in its folder and return what ngspice printed.

    settings are extra .spiceinit lines after the project's own.
    """
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    log_file = folder / log
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT + tuple(settings)) + "\n")

    # Run, keeping what a killed run printed
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        log_file.write_text(printed(expired.stdout) + printed(expired.stderr))
        raise NgspiceError(f"ngspice did not finish {folder / deck} in {timeout} s, see {log_file}") from None
    text = result.stdout + result.stderr
    log_file.write_text(text)

    # Judge the exit and the log; ngspice can exit 0 after an error in the deck
    if result.returncode != 0 or ERROR_LINE.search(text):
        raise NgspiceError(f"ngspice failed on {folder / deck} (exit {result.returncode}), see {log_file}")
    return text


def run_on(deck, netlist, folder, name, timeout=600):
    """Copy a deck and the netlist that it includes as name into folder, then run it."""
    for path in (deck, netlist):
        if not Path(path).is_file():
            raise NgspiceError(f"missing input {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck, folder / "deck.sp")
    shutil.copy(netlist, folder / name)
    return run(folder, timeout=timeout)


def printed(output):
    if output is None:
        return ""
    return output.decode(errors="replace") if isinstance(output, bytes) else output
