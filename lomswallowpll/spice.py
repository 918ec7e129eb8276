"""Runs the project's ngspice decks inside a signoff command bench."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULT = re.compile(r"^\s*result\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
FATAL = re.compile(r"(^\s*error|fatal|aborted|timestep too small|singular matrix|no such vector|"
                   r"could not find|unknown (subckt|model|parameter)|simulation interrupted)", re.IGNORECASE)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


def corner():
    """The corner that signoff asked for, as numbers."""
    return {
        "name": environment("SIGNOFF_CORNER"),
        "vdd": float(environment("SIGNOFF_VDD")),
        "temp": float(environment("SIGNOFF_TEMP")),
        "rscale": float(os.environ.get("SIGNOFF_RSCALE", "1")),
        "cscale": float(os.environ.get("SIGNOFF_CSCALE", "1")),
        "wire_div": float(os.environ.get("SIGNOFF_WIRE_DIV", "1")),
    }


def osdi_line():
    pdk = environment("PDK_ROOT")
    path = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.exists():
        raise BenchError(f"BSIM-CMG model library missing: {path}")
    return f"osdi {path}\n"


def prepare(folder, include_top=True):
    """A run folder with the corner's header, the cells and the project's upper levels."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(environment("SIGNOFF_HEADER"))
    if header.resolve() != (folder / "header.spice").resolve():
        shutil.copyfile(header, folder / "header.spice")
    # signoff may write the cells into this very folder, so the top is appended at most once
    cells = Path(environment("SIGNOFF_NETLIST")).read_text()
    if include_top and ".subckt pll_top " not in cells:
        cells += "\n" + (ROOT / "spice" / "pll_top.sp").read_text()
    (folder / "cells.spice").write_text(cells)
    (folder / ".spiceinit").write_text(osdi_line() + "set num_threads=1\n")
    return folder


def subfolder(folder, name):
    """A run folder inside folder, with its header, cells and .spiceinit."""
    target = Path(folder) / name
    target.mkdir(exist_ok=True)
    for item in ("header.spice", ".spiceinit", "cells.spice"):
        source = Path(folder) / item
        if not source.exists():
            raise BenchError(f"{source}: missing; prepare the run folder first")
        shutil.copyfile(source, target / item)
    return target


STALL_TEXT = "timestep too small"


def stalled(log):
    """True where a run's log shows ngspice's time step collapsing."""
    log = Path(log)
    return log.exists() and STALL_TEXT in log.read_text().lower()


def write_params(folder, params):
    lines = [f".param {key}={value}" for key, value in params.items()]
    (Path(folder) / "params.spice").write_text("\n".join(lines) + "\n")


def run(deck, folder, params=None, timeout=None, name=None):
    """Run one deck in folder; return its 'result NAME = VALUE' lines as floats.

    No wall-clock limit by default: a loaded machine stretches wall time, and the bench's own
    time-out in signoff bounds the whole run.
    """
    folder = Path(folder)
    deck = Path(deck)
    if not deck.is_absolute():
        deck = ROOT / deck
    write_params(folder, params or {})
    target = folder / (name or deck.name)
    shutil.copyfile(deck, target)
    log = target.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", target.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{deck.name}: ngspice ran past {timeout} s") from error
    except FileNotFoundError as error:
        raise BenchError("ngspice is not installed") from error
    text = done.stdout + "\n" + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited {done.returncode}; see {log}")
    for line in text.splitlines():
        if FATAL.search(line) and "warning" not in line.lower():
            raise BenchError(f"{deck.name}: {line.strip()} (see {log})")
    return results(text, deck.name)


def results(text, source):
    """The 'result NAME = VALUE' lines of an ngspice log as floats."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if match:
            key, value = match.groups()
            try:
                found[key] = float(value)
            except ValueError as error:
                raise BenchError(f"{source}: result {key} is not a number: {value}") from error
    return found


def need(results, *keys):
    missing = [key for key in keys if key not in results]
    if missing:
        raise BenchError("measure found nothing: " + ", ".join(missing))
    return [results[key] for key in keys]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main_guard(function):
    """Exit non-zero with a clear message when a bench cannot finish."""
    try:
        function()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
