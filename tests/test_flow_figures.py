import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import flow_figures
from flow_figures import FlowReportError, antenna_violations, route_violations, timing

ROOT = Path(__file__).resolve().parents[1]
# logs and reports of the flow's own runs, with the run folder in each path cut to build/flow
CASES = ROOT / "tests" / "cases" / "flow"
RUN = Path("sky130hd/adc/base")


def case(name):
    return CASES / name


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_clean_route():
    assert route_violations(case("drc_clean.rpt"), case("route_clean.log")) == 0
    assert antenna_violations(case("antenna_clean.log"), case("route_clean.log")) == 0


# routed by the first pass alone, and checked against a met2 side-area ratio cut to 5
def test_violations_are_counted():
    assert route_violations(case("drc_violations.rpt"), case("route_violations.log")) == 24
    assert antenna_violations(case("antenna_violations.log"), case("route_violations.log")) == 3


def test_report_and_log_that_disagree_fail():
    with pytest.raises(FlowReportError):
        route_violations(case("drc_violations.rpt"), case("route_clean.log"))
    with pytest.raises(FlowReportError):
        route_violations(case("drc_clean.rpt"), case("route_violations.log"))
    with pytest.raises(FlowReportError):
        antenna_violations(case("antenna_clean.log"), case("route_violations.log"))


def test_missing_reports_fail(tmp_path):
    with pytest.raises(FlowReportError):
        route_violations(tmp_path / "5_route_drc.rpt", case("route_clean.log"))
    with pytest.raises(FlowReportError):
        antenna_violations(tmp_path / "drt_antennas.log", case("route_clean.log"))
    with pytest.raises(FlowReportError):
        route_violations(case("drc_clean.rpt"), tmp_path / "5_2_route.log")
    with pytest.raises(FlowReportError):
        timing(tmp_path / "timing_slow.rpt")


def test_truncated_drc_report_fails(tmp_path):
    text = case("drc_violations.rpt").read_text()
    cut = write(tmp_path / "drc.rpt", text[: text.index("bbox") + 12])
    with pytest.raises(FlowReportError):
        route_violations(cut, case("route_violations.log"))


def test_garbled_antenna_report_fails(tmp_path):
    text = case("antenna_violations.log").read_text().replace("Layer: met2", "Layr met2", 1)
    with pytest.raises(FlowReportError):
        antenna_violations(write(tmp_path / "antenna.log", text), case("route_violations.log"))


def test_log_without_counts_fails(tmp_path):
    lines = case("route_clean.log").read_text().splitlines(keepends=True)
    log = write(tmp_path / "route.log", "".join(line for line in lines if "DRT-0199" not in line))
    with pytest.raises(FlowReportError):
        route_violations(case("drc_clean.rpt"), log)
    log = write(tmp_path / "route.log", "".join(line for line in lines if "ANT-0002" not in line))
    with pytest.raises(FlowReportError):
        antenna_violations(case("antenna_clean.log"), log)


def test_timing_known_answers():
    slow = timing(case("timing_slow.rpt"))
    fast = timing(case("timing_fast.rpt"))
    assert slow["setup_ns"] == pytest.approx(9.3531, abs=1e-6)
    assert slow["hold_ns"] == pytest.approx(0.5819, abs=1e-6)
    assert slow["leakage_nw"] == pytest.approx(1037.438, rel=1e-6)
    assert fast["setup_ns"] == pytest.approx(9.7270, abs=1e-6)
    assert fast["hold_ns"] == pytest.approx(0.1217, abs=1e-6)
    assert fast["leakage_nw"] == pytest.approx(1.211203, rel=1e-6)


# the same routed netlist at ff_100C_1v95 leaks some 1600 times what it leaks at ff_n40C_1v95
def test_leakage_corner_known_answer():
    hot = timing(case("timing_leakage.rpt"))
    assert hot["leakage_nw"] == pytest.approx(1982.493, rel=1e-6)
    assert hot["setup_ns"] == pytest.approx(9.7804, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    late = timing(case("timing_late.rpt"))
    assert late["setup_ns"] == pytest.approx(-3.4406, abs=1e-6)
    assert late["hold_ns"] == pytest.approx(0.5819, abs=1e-6)


def test_unconstrained_input_fails():
    with pytest.raises(FlowReportError, match="check_setup"):
        timing(case("timing_loose.rpt"))


@pytest.mark.parametrize("old, new", [
    ("== power", "== energy"),
    ("worst slack min 0.1217\n", ""),
    ("worst slack max 9.7270", "worst slack max INF"),
    ("1.211203e-09", "nan"),
    ("Found 1 unannotated drivers.\n clkload0/X", "Found 2 unannotated drivers.\n clkload0/X\n _104_/Y"),
    ("Found 0 partially", "Found 3 partially"),
])
def test_garbled_timing_report_fails(tmp_path, old, new):
    text = case("timing_fast.rpt").read_text()
    assert old in text
    with pytest.raises(FlowReportError):
        timing(write(tmp_path / "timing_fast.rpt", text.replace(old, new)))


def run_tree(tmp_path):
    orfs = tmp_path / "orfs"
    reports = orfs / "reports" / RUN
    reports.mkdir(parents=True)
    shutil.copy(case("drc_violations.rpt"), reports / "5_route_drc.rpt")
    shutil.copy(case("antenna_violations.log"), reports / "drt_antennas.log")
    (orfs / "logs" / RUN).mkdir(parents=True)
    shutil.copy(case("route_violations.log"), orfs / "logs" / RUN / "5_2_route.log")
    for corner in ("slow", "fast", "leakage"):
        shutil.copy(case(f"timing_{corner}.rpt"), tmp_path / f"timing_{corner}.rpt")
    return orfs


def test_command_prints_every_figure(tmp_path, capsys):
    orfs = run_tree(tmp_path)
    assert flow_figures.main([str(orfs), str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 27",
        "setup_slack_slow_ns = 9.3531",
        "hold_slack_slow_ns = 0.5819",
        "setup_slack_fast_ns = 9.727",
        "hold_slack_fast_ns = 0.1217",
        "leakage_nw = 1982.49",
    ]


def test_leakage_comes_from_the_hot_liberty(tmp_path, capsys):
    orfs = run_tree(tmp_path)
    shutil.copy(case("timing_slow.rpt"), tmp_path / "timing_leakage.rpt")
    assert flow_figures.main([str(orfs), str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "leakage_nw = 1037.44"


@pytest.mark.parametrize("report", ["timing_fast.rpt", "timing_leakage.rpt"])
def test_command_exits_nonzero_without_a_report(tmp_path, report):
    orfs = run_tree(tmp_path)
    (tmp_path / report).unlink()
    script = ROOT / "benches" / "flow_figures.py"
    result = subprocess.run([sys.executable, str(script), str(orfs), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert report in result.stderr
