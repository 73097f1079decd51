import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import seq_flow  # noqa: E402

REPORT = """clock_gate = ok
Startpoint: power_down (input port clocked by clk)
endpoints = 29
setup_slack_ns = 28.3110
hold_slack_ns = 0.2744
"""


def make_flow(tmp_path, route=None):
    results = tmp_path / "results"
    logs = tmp_path / "logs"
    results.mkdir()
    logs.mkdir()
    for name in ("6_final.odb", "6_final.spef"):
        (results / name).write_text("stand-in\n")
    metrics = {"detailedroute__route__drc_errors__iter:0": 2, "detailedroute__route__drc_errors": 0}
    (logs / "5_2_route.json").write_text(route if route is not None else json.dumps(metrics))
    for name in ("slow.lib", "fast.lib", "flow.sdc", "timing.tcl"):
        (tmp_path / name).write_text("stand-in\n")
    return results, logs


def fake_openroad(tmp_path, report, code=0):
    script = tmp_path / "openroad"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{report}END\nexit {code}\n")
    script.chmod(0o755)
    return script


def run_main(tmp_path, results, logs, openroad):
    return seq_flow.main([
        "--results", str(results), "--logs", str(logs), "--sdc", str(tmp_path / "flow.sdc"),
        "--script", str(tmp_path / "timing.tcl"), "--slow", str(tmp_path / "slow.lib"),
        "--fast", str(tmp_path / "fast.lib"), "--log-dir", str(tmp_path / "run"), "--openroad", str(openroad)])


def test_worst_of_setup_and_hold():
    assert seq_flow.parse_timing(REPORT) == pytest.approx(0.2744)
    assert seq_flow.parse_timing(REPORT.replace("28.3110", "-0.0500")) == pytest.approx(-0.05)


@pytest.mark.parametrize("report, message", [
    (REPORT.replace("hold_slack_ns = 0.2744\n", ""), "no hold_slack_ns"),
    (REPORT.replace("0.2744", "0.27x"), "not a number"),
    (REPORT.replace("28.3110", "1000000043329398871556523614962693701632.0000"), "no path was timed"),
    (REPORT.replace("clock_gate = ok\n", ""), "clock gate"),
    (REPORT + "[WARNING STA-0366] port 'nothing' not found.\n", "warned"),
])
def test_incomplete_report_fails(report, message):
    with pytest.raises(seq_flow.FlowError, match=message):
        seq_flow.parse_timing(report)


def test_route_violations_known_answer(tmp_path):
    _, logs = make_flow(tmp_path)
    assert seq_flow.read_route_violations(logs / "5_2_route.json") == 0


@pytest.mark.parametrize("route", ["{\"detailedroute__route__drc_errors\": ", "{}",
                                   "{\"detailedroute__route__drc_errors\": \"none\"}"])
def test_garbled_route_log_fails(tmp_path, route):
    _, logs = make_flow(tmp_path, route)
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_route_violations(logs / "5_2_route.json")


def test_figures_from_both_corners(tmp_path, capsys):
    results, logs = make_flow(tmp_path)
    assert run_main(tmp_path, results, logs, fake_openroad(tmp_path, REPORT)) == 0
    assert capsys.readouterr().out.splitlines() == [
        "slack_slow_ns = 0.2744", "slack_fast_ns = 0.2744", "route_violations = 0"]


def test_missing_spef_prints_no_figure(tmp_path, capsys):
    results, logs = make_flow(tmp_path)
    (results / "6_final.spef").unlink()
    assert run_main(tmp_path, results, logs, fake_openroad(tmp_path, REPORT)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_final.spef" in captured.err


def test_failing_openroad_prints_no_figure(tmp_path, capsys):
    results, logs = make_flow(tmp_path)
    assert run_main(tmp_path, results, logs, fake_openroad(tmp_path, REPORT, code=1)) == 1
    assert capsys.readouterr().out == ""


def test_layout_older_than_its_sources_fails(tmp_path, capsys):
    results, logs = make_flow(tmp_path)
    source = tmp_path / "gersa_seq.sv"
    source.write_text("module gersa_seq; endmodule\n")
    layout = (results / "6_final.odb").stat()
    os.utime(source, (layout.st_atime, layout.st_mtime + 10))
    code = seq_flow.main([
        "--results", str(results), "--logs", str(logs), "--sdc", str(tmp_path / "flow.sdc"),
        "--script", str(tmp_path / "timing.tcl"), "--slow", str(tmp_path / "slow.lib"),
        "--fast", str(tmp_path / "fast.lib"), "--log-dir", str(tmp_path / "run"),
        "--openroad", str(fake_openroad(tmp_path, REPORT)), "--built-from", str(source)])
    assert code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "older than" in captured.err
