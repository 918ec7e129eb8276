from pathlib import Path

import pytest

from lomswallowpll import spice, startup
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


# STALL RETRY

def fake_runs(tmp_path, monkeypatch, stall_text):
    decks = []

    def run(deck, folder, params=None, timeout=None, name=None):
        decks.append((Path(deck).read_text(), name))
        if len(decks) == 1:
            (Path(folder) / "model_start.log").write_text(stall_text)
            raise BenchError("ngspice exited 1")
        return {}

    monkeypatch.setattr(spice, "run", run)
    return decks


def test_stalled_start_reruns_with_klu(tmp_path, monkeypatch):
    decks = fake_runs(tmp_path, monkeypatch, "doAnalyses: TRAN:  Timestep too small; trouble with node vdd")
    startup.run_start(startup.START_DECK, tmp_path)
    assert len(decks) == 2
    assert startup.STALL_OPTIONS + " klu" in decks[1][0] and decks[1][1] == "model_start_klu.sp"


def test_other_failure_is_not_retried(tmp_path, monkeypatch):
    decks = fake_runs(tmp_path, monkeypatch, "Error: unknown subckt")
    with pytest.raises(BenchError):
        startup.run_start(startup.START_DECK, tmp_path)
    assert len(decks) == 1


def test_wake_deck_takes_the_retry_options():
    for deck in (startup.START_DECK, startup.WAKE_DECK):
        assert startup.STALL_OPTIONS in (spice.ROOT / deck).read_text()
