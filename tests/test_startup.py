from pathlib import Path

import pytest

from lomswallowpll.spice import BenchError
from lomswallowpll.startup import release_step, start_time, start_times

CASES = Path(__file__).parent / "cases"
CORNER = 4e3  # Hz, about 40 us


# START-UP

def test_start_time_starve_node_last():
    # every node is averaged over 2 ns, so each step reads settled 2 ns after it
    times = start_times(CASES / "startup_starve_last.txt")
    assert times["nbias"] == pytest.approx(32e-9, abs=0.15e-9)
    assert times["pbias"] == pytest.approx(12e-9, abs=0.15e-9)
    assert times["vmid"] == pytest.approx(7e-9, abs=0.15e-9)
    assert times["starve"] == pytest.approx(62e-9, abs=0.15e-9)
    assert start_time(CASES / "startup_starve_last.txt") == pytest.approx(62e-9, abs=0.15e-9)


def test_start_time_bias_last():
    times = start_times(CASES / "startup_nbias_last.txt")
    assert times["starve"] == pytest.approx(22e-9, abs=0.15e-9)
    assert start_time(CASES / "startup_nbias_last.txt") == pytest.approx(72e-9, abs=0.15e-9)


def test_start_time_stuck_bias_fails():
    with pytest.raises(BenchError, match="did not start"):
        start_time(CASES / "startup_stuck.txt")


def test_start_time_stopped_ring_fails():
    with pytest.raises(BenchError, match="ring does not run"):
        start_time(CASES / "startup_ring_stopped.txt")


@pytest.mark.parametrize("name", ["startup_short.txt", "startup_garbled.txt", "startup_truncated.txt",
                                  "startup_missing.txt", "spur_empty.txt"])
def test_start_time_bad_file_fails(name):
    with pytest.raises(BenchError):
        start_time(CASES / name)


# RELEASE

def test_release_faster():
    step = release_step(CASES / "release_faster.txt", CASES / "release_settled.txt", CORNER)
    assert step["step"] == pytest.approx(0.01, abs=5e-4)
    assert step["drift"] == pytest.approx(0.01, abs=5e-4)
    assert step["tau"] == pytest.approx(39.79e-6, rel=1e-3)
    assert step["bias_ring_step"] == pytest.approx(-1e-3, abs=1e-5)


def test_release_slower():
    step = release_step(CASES / "release_slower.txt", CASES / "release_settled.txt", CORNER)
    assert step["step"] == pytest.approx(-0.02, abs=5e-4)
    assert step["drift"] == pytest.approx(0.04, abs=5e-4)


def test_release_bad_inputs_fail():
    with pytest.raises(BenchError):
        release_step(CASES / "release_faster.txt", CASES / "release_settled.txt", 0.0)
    with pytest.raises(BenchError):
        release_step(CASES / "startup_garbled.txt", CASES / "release_settled.txt", CORNER)
    with pytest.raises(BenchError):
        release_step(CASES / "release_missing.txt", CASES / "release_settled.txt", CORNER)


# RELEASE RERUN

def prepared(folder):
    for item in ("header.spice", ".spiceinit", "cells.spice"):
        (folder / item).write_text("* empty\n")
    return folder


def stalling_run(calls, stall):
    def run(deck, target, params=None, timeout=None, name=None):
        calls.append(Path(deck))
        if len(calls) == 1:
            (Path(target) / "ring_release.log").write_text(
                "Error: Transient op failed, timestep too small\n" if stall else "Error: something else\n")
            raise BenchError("ring_release.sp: Error")
        return {"filter_corner": CORNER}
    return run


def test_release_reruns_a_stalled_run_on_klu(tmp_path, monkeypatch):
    from lomswallowpll import startup
    calls = []
    monkeypatch.setattr(startup.spice, "run", stalling_run(calls, stall=True))
    monkeypatch.setattr(startup, "release_step", lambda *arguments: {"corner": arguments[2]})
    assert startup.ring_release(prepared(tmp_path)) == {"corner": CORNER}
    assert calls[1].name == "ring_release_klu.sp"
    assert ".options method=trap klu\n" in calls[1].read_text()


def test_release_other_failures_are_not_rerun(tmp_path, monkeypatch):
    from lomswallowpll import startup
    calls = []
    monkeypatch.setattr(startup.spice, "run", stalling_run(calls, stall=False))
    with pytest.raises(BenchError):
        startup.ring_release(prepared(tmp_path))
    assert len(calls) == 1
