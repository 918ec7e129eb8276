from pathlib import Path

import pytest

from lomswallowpll import flow

CASES = Path(__file__).resolve().parent / "cases"
SLOW = flow.CORNER_FIGURES + ("antenna_violations",)


# TIMING FIGURES

def test_figures_of_a_complete_run():
    figures = flow.read_figures((CASES / "flow_timing_slow.log").read_text(), SLOW)
    assert figures["setup_slack"] == pytest.approx(1.2345e-10)
    assert figures["hold_slack"] == pytest.approx(2.1e-11)
    assert figures["antenna_violations"] == 0


@pytest.mark.parametrize("case, message", [
    ("flow_timing_missing.log", "printed no hold_slack"),
    ("flow_timing_garbled.log", "is INF"),
    ("flow_timing_doubled.log", "printed twice"),
    ("flow_timing_word.log", "not a number"),
])
def test_a_bad_timing_log_raises(case, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.read_figures((CASES / case).read_text(), flow.CORNER_FIGURES)


def test_an_empty_log_raises():
    with pytest.raises(flow.FlowError, match="printed no setup_slack"):
        flow.read_figures("", flow.CORNER_FIGURES)


def test_antennas_are_asked_of_the_slow_run_only():
    text = (CASES / "flow_timing_slow.log").read_text().replace("figure antenna_violations 0\n", "")
    assert "antenna_violations" not in flow.read_figures(text, flow.CORNER_FIGURES)
    with pytest.raises(flow.FlowError, match="antenna_violations"):
        flow.read_figures(text, SLOW)


def test_an_sdc_pattern_that_matches_nothing_is_caught():
    text = ("[WARNING STA-0366] pin 'lock_monitor.gray_meta*/D' not found.\n"
            "[WARNING STA-1111] cell A -> Y timing group combinational not found in cell B.\n"
            "figure setup_slack 1e-10\n")
    unmatched = flow.unmatched_patterns(text)
    assert len(unmatched) == 1
    assert "gray_meta" in unmatched[0]
    assert flow.unmatched_patterns((CASES / "flow_timing_slow.log").read_text()) == []


def test_check_setup_warnings_are_caught():
    text = ("Warning: There are 2 unconstrained endpoints.\n"
            "Warning: There is 1 input port missing set_input_delay.\n"
            "figure setup_slack 1e-10\n")
    assert len(flow.setup_warnings(text)) == 2
    assert flow.setup_warnings((CASES / "flow_timing_slow.log").read_text()) == []


# ROUTING

def test_drc_report_counts_each_violation():
    assert flow.count_drc(CASES / "flow_drc_two.rpt") == 2
    assert flow.count_drc(CASES / "flow_drc_clean.rpt") == 0


def test_missing_drc_report_raises(tmp_path):
    with pytest.raises(flow.FlowError, match="no detailed-route DRC report"):
        flow.count_drc(tmp_path / "5_route_drc.rpt")


@pytest.mark.parametrize("case, message", [
    ("flow_route_no_count.json", "lack a count"),
    ("flow_route_garbled.json", "garbled"),
    ("absent.json", "no detailed-route metrics"),
])
def test_bad_route_metrics_raise(case, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.drc_metric(CASES / case)


def test_report_and_metrics_must_agree(tmp_path):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "5_route_drc.rpt").write_text((CASES / "flow_drc_two.rpt").read_text())
    (logs / "5_2_route.json").write_text((CASES / "flow_route_two.json").read_text())
    assert flow.route_violations(reports, logs) == 2
    (logs / "5_2_route.json").write_text((CASES / "flow_route_clean.json").read_text())
    with pytest.raises(flow.FlowError, match="holds 2 violations and the router reported 0"):
        flow.route_violations(reports, logs)


# SETUP

def test_flow_home_must_hold_the_flow(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError, match="does not hold the ORFS flow"):
        flow.flow_home()
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(flow.FlowError):
        flow.flow_home()


def test_a_failing_command_raises(tmp_path):
    with pytest.raises(flow.FlowError, match="exited 3"):
        flow.run_logged(["sh", "-c", "echo partial; exit 3"], tmp_path / "run.log")
    assert "partial" in (tmp_path / "run.log").read_text()
