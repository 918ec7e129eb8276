import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "pll_controller"
PLATFORM = "asap7"
THREADS = 2
# flow corner and the ORFS variable that lists its Liberty
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
CORNER_FIGURES = ("setup_slack", "hold_slack", "setup_violations", "hold_violations", "slew_violations",
                  "capacitance_violations", "fanout_violations")
FIGURE = re.compile(r"^figure (\w+) (\S+)\s*$")
# a pattern in the SDC that matches nothing must not pass as a constraint
UNMATCHED = re.compile(r"^\[(WARNING|ERROR) STA-\d+\] (pin|port|cell|instance|net|clock|lib cell|library) '.*' not found",
                       re.IGNORECASE)
# check_setup: unconstrained endpoints, unclocked registers, ports without delays, loops
SETUP_WARNING = re.compile(r"^Warning: There (is|are) \d+ ")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
DRC_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


# ORFS

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise FlowError(f"FLOW_HOME does not hold the ORFS flow: {home!r}")
    return Path(home)


def make_command(work, *targets):
    return ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
            f"NUM_CORES={THREADS}", *targets]


def run_logged(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited {result.returncode}; see {log}")
    return Path(log).read_text(errors="replace")


def library_files(work, variable, log):
    """The Liberty files that the flow itself lists for a corner."""
    text = run_logged(make_command(work, f"print-{variable}"), log)
    for line in text.splitlines():
        if line.startswith(f"{variable}:"):
            files = line.split(":", 1)[1].split()
            break
    else:
        raise FlowError(f"the flow printed no {variable}")
    if not files:
        raise FlowError(f"{variable} is empty")
    missing = [name for name in files if not Path(name).exists()]
    if missing:
        raise FlowError(f"{variable} names missing files: {', '.join(missing)}")
    return files


# REPORTS

def read_figures(text, names):
    """Figures printed by timing.tcl; a missing, doubled or unreadable one raises."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"figure {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise FlowError(f"figure {name} is not a number: {value!r}") from error
        if figures[name] != figures[name] or abs(figures[name]) == float("inf"):
            raise FlowError(f"figure {name} is {value}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"the timing run printed no {', '.join(missing)}")
    return figures


def unmatched_patterns(text):
    return [line.strip() for line in text.splitlines() if UNMATCHED.search(line.strip())]


def setup_warnings(text):
    return [line.strip() for line in text.splitlines() if SETUP_WARNING.match(line.strip())]


def count_drc(report):
    """Violations in the detailed router's final report."""
    report = Path(report)
    if not report.exists():
        raise FlowError(f"no detailed-route DRC report: {report}")
    return sum(1 for line in report.read_text(errors="replace").splitlines() if DRC_ENTRY.match(line))


def drc_metric(path):
    """The detailed router's own count, from its metrics."""
    path = Path(path)
    if not path.exists():
        raise FlowError(f"no detailed-route metrics: {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"detailed-route metrics are garbled: {error}") from error
    value = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"detailed-route metrics lack a count {DRC_METRIC}: {value!r}")
    return value


def route_violations(reports, logs):
    counted = count_drc(reports / "5_route_drc.rpt")
    reported = drc_metric(logs / "5_2_route.json")
    if counted != reported:
        raise FlowError(f"the DRC report holds {counted} violations and the router reported {reported}")
    return counted


# TIMING

def judge_corner(corner, libraries, results, folder):
    """One corner alone, so that no clock latency mixes corners."""
    reports = folder / corner
    reports.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ,
                       TIMING_LIBRARIES=" ".join(libraries),
                       TIMING_ODB=str(results / "6_final.odb"),
                       TIMING_SPEF=str(results / "6_final.spef"),
                       TIMING_SDC=str(FLOW / "constraint.sdc"),
                       TIMING_REPORTS=str(reports),
                       TIMING_ANTENNAS="1" if corner == "slow" else "0")
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(FLOW / "timing.tcl")]
    text = run_logged(command, folder / f"timing_{corner}.log", environment)
    unmatched = unmatched_patterns(text)
    if unmatched:
        raise FlowError(f"the SDC names objects that are not in the routed design: {unmatched[0]}")
    warnings = setup_warnings(text)
    if warnings:
        raise FlowError(f"check_setup at {corner}: {'; '.join(warnings)}")
    names = CORNER_FIGURES + (("antenna_violations",) if corner == "slow" else ())
    return read_figures(text, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="controller through ORFS on ASAP7, timed at slow and fast")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder).resolve()
    work = folder / "orfs"
    try:
        # FLOW
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        run_logged(make_command(work, "finish"), folder / "flow.log")
        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).exists():
                raise FlowError(f"the flow wrote no {name}")
        drc = route_violations(reports, logs)

        # CORNERS
        figures = {}
        for corner, variable in CORNERS.items():
            libraries = library_files(work, variable, folder / f"libraries_{corner}.log")
            figures[corner] = judge_corner(corner, libraries, results, folder)
    except Exception as error:
        print(f"flow bench could not run: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    # FIGURES
    for corner, values in figures.items():
        for name in CORNER_FIGURES:
            value = values[name]
            text = f"{value * 1e9:.4f}" if name.endswith("slack") else f"{value:.0f}"
            print(f"{name}_{corner}{'_ns' if name.endswith('slack') else ''} = {text}")
    antennas = figures["slow"]["antenna_violations"]
    electrical = sum(values[name] for values in figures.values()
                     for name in ("slew_violations", "capacitance_violations", "fanout_violations"))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas:.0f}")
    print(f"electrical_violations = {electrical:.0f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"setup_slack_ns = {min(values['setup_slack'] for values in figures.values()) * 1e9:.4f}")
    print(f"hold_slack_ns = {min(values['hold_slack'] for values in figures.values()) * 1e9:.4f}")
    print(f"violations = {drc + antennas:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
