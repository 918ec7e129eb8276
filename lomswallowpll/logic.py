import argparse
import json
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("pll_controller_pkg.sv", "pll_divider_counter.sv", "pll_band_search.sv", "pll_lock_monitor.sv",
           "pll_registers.sv", "pll_controller.sv")
TOP = "pll_controller"


class LogicError(Exception):
    pass


def simulate(folder):
    """Build the controller in Icarus and run the cocotb cases; return the results record."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "logic_results.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel=TOP, build_dir=folder / "sim",
                 timescale=("1ns", "1ps"), build_args=["-g2012"], always=True, log_file=folder / "build.log")
    python_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    runner.test(hdl_toplevel=TOP, test_module="lomswallowpll.logic_cases", build_dir=folder / "sim",
                test_dir=folder, extra_env={"LOGIC_RESULTS": str(results), "PYTHONPATH": python_path},
                seed=1, log_file=folder / "test.log")
    return read_results(results, folder / "test.log")


def read_results(path, log=None):
    """The bench's record; a missing, garbled or partial one raises."""
    path = Path(path)
    if not path.exists():
        raise LogicError(f"the simulation wrote no results; see {log or path.parent}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LogicError(f"results are garbled: {error}") from error
    if not isinstance(record, dict):
        raise LogicError("results are not a record")
    for key in ("failures", "figures", "checks", "cases", "expected_cases"):
        if key not in record:
            raise LogicError(f"results lack {key}")
    if "reset_unknowns" not in record["figures"]:
        raise LogicError("the reset test did not finish")
    if not record["expected_cases"]:
        raise LogicError("no case was started")
    missing = [name for name in record["expected_cases"] if name not in record["cases"]]
    if missing:
        raise LogicError(f"cases did not finish: {', '.join(missing)}")
    failures = sum(1 for entry in record["checks"] if not entry["passed"])
    if failures != record["failures"]:
        raise LogicError(f"failure count {record['failures']} does not match the checks ({failures})")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description="controller logic bench and reset test")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    arguments = parser.parse_args(argv)
    try:
        record = simulate(arguments.folder)
    except Exception as error:
        print(f"logic bench could not run: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    # CHECKS
    for entry in record["checks"]:
        if not entry["passed"]:
            print(f"FAIL {entry['case']}: {entry['check']} {entry['detail']}")
    for name, figures in record["cases"].items():
        if isinstance(figures, dict):
            print(f"case {name}: " + ", ".join(f"{key} {value}" for key, value in figures.items()))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"checks = {len(record['checks'])}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"failures = {record['failures']}")
    print(f"reset_unknowns = {record['figures']['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
