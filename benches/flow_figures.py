#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

DESIGN = "adc"
CORNERS = ("slow", "fast")
# leakage at ff_100C_1v95, the fast Liberty nearest above 85 C, so pessimistic for 85 C
LEAKAGE = "leakage"

DRC_LINE = re.compile(r"(violation type: .+|srcs: .*|bbox = \(.+\) - \(.+\) on Layer \S+)$")
ANTENNA_LINE = re.compile(r"(Net: |Pin: |Layer: |Partial |Cumulative |Required ratio: )")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
WORST = re.compile(r"worst slack (max|min) (-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)$")
NUMBER = r"(-?\d+\.\d+e[-+]\d+)"
POWER_TOTAL = re.compile(rf"Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%$")
UNANNOTATED = re.compile(r"Found (\d+) unannotated drivers\.")
PARTLY = re.compile(r"Found (\d+) partially unannotated drivers\.")
# the clock tree builder's dummy loads leave their outputs open, so only those may lack parasitics
OPEN_OUTPUT = re.compile(r"clkload\d+/\S+$")


class FlowReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text()


def last_count(pattern, log, path, what):
    counts = pattern.findall(log)
    if not counts:
        raise FlowReportError(f"no {what} count in {path}")
    return int(counts[-1])


def route_violations(report_path, log_path):
    """Violations in the detailed router's DRC report, which must agree with its log."""
    entries = 0
    for line in read(report_path).splitlines():
        line = line.strip()
        if not line:
            continue
        if not DRC_LINE.match(line):
            raise FlowReportError(f"unread line in {report_path}: {line!r}")
        entries += line.startswith("violation type:")
    logged = last_count(ROUTE_COUNT, read(log_path), log_path, "detailed route violation")
    if entries != logged:
        raise FlowReportError(f"{report_path} lists {entries} violations, {log_path} says {logged}")
    return entries


def antenna_violations(report_path, log_path):
    """Nets that break an antenna rule in check_antennas' report, which must agree with the log."""
    nets = 0
    for line in read(report_path).splitlines():
        line = line.strip()
        if not line:
            continue
        if not ANTENNA_LINE.match(line):
            raise FlowReportError(f"unread line in {report_path}: {line!r}")
        nets += line.startswith("Net: ")
    logged = last_count(ANTENNA_COUNT, read(log_path), log_path, "antenna net")
    if nets != logged:
        raise FlowReportError(f"{report_path} lists {nets} nets, {log_path} says {logged}")
    return nets


def sections(text, path):
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            found[name] = []
        elif name is not None:
            found[name].append(line)
    for name in ("parasitics", "constraints", "slack", "power"):
        if name not in found:
            raise FlowReportError(f"no {name} section in {path}")
    return found


def check_parasitics(lines, path):
    counts = [UNANNOTATED.match(line.strip()) for line in lines]
    partly = [PARTLY.match(line.strip()) for line in lines]
    counts = [match for match in counts if match]
    partly = [match for match in partly if match]
    if len(counts) != 1 or len(partly) != 1:
        raise FlowReportError(f"parasitic annotation not read in {path}")
    if int(partly[0].group(1)):
        raise FlowReportError(f"{path}: {partly[0].group(1)} drivers partly without parasitics")
    pins = [line.strip() for line in lines if line.startswith(" ") and line.strip()]
    if len(pins) != int(counts[0].group(1)):
        raise FlowReportError(f"{path}: unannotated drivers are not all listed")
    missing = [pin for pin in pins if not OPEN_OUTPUT.match(pin)]
    if missing:
        raise FlowReportError(f"{path}: no parasitics on {', '.join(missing)}")


def timing(path):
    """Worst setup and hold slack (ns) and leakage (nW) from one corner's OpenSTA report."""
    found = sections(read(path), path)
    check_parasitics(found["parasitics"], path)

    problems = [line for line in found["constraints"] if line.strip()]
    if problems:
        raise FlowReportError(f"{path}: check_setup reports {problems[0].strip()}")

    slack = {}
    for line in found["slack"]:
        match = WORST.match(line.strip())
        if match:
            if match.group(1) in slack:
                raise FlowReportError(f"{path}: two worst {match.group(1)} slacks")
            slack[match.group(1)] = float(match.group(2))
        elif line.strip():
            raise FlowReportError(f"unread line in {path}: {line.strip()!r}")
    if set(slack) != {"max", "min"}:
        raise FlowReportError(f"{path}: worst setup or hold slack missing")

    header = [line for line in found["power"] if line.split()[:1] == ["Group"]]
    if len(header) != 1 or header[0].split()[1:5] != ["Internal", "Switching", "Leakage", "Total"]:
        raise FlowReportError(f"{path}: power table header not read")
    totals = [POWER_TOTAL.match(line.strip()) for line in found["power"]]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise FlowReportError(f"{path}: no total row in the power table")
    return {"setup_ns": slack["max"], "hold_ns": slack["min"], "leakage_nw": float(totals[0].group(3)) * 1e9}


def figures(orfs, timing_dir, design=DESIGN):
    run = Path("sky130hd") / design / "base"
    reports = Path(orfs) / "reports" / run
    route_log = Path(orfs) / "logs" / run / "5_2_route.log"
    result = {
        "violations": route_violations(reports / "5_route_drc.rpt", route_log)
        + antenna_violations(reports / "drt_antennas.log", route_log)
    }
    corners = {corner: timing(Path(timing_dir) / f"timing_{corner}.rpt") for corner in CORNERS}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = corners[corner]["setup_ns"]
        result[f"hold_slack_{corner}_ns"] = corners[corner]["hold_ns"]
    result["leakage_nw"] = timing(Path(timing_dir) / f"timing_{LEAKAGE}.rpt")["leakage_nw"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="sign-off figures of the logic's flow")
    parser.add_argument("--design", default=DESIGN, help="the flow's DESIGN_NAME")
    parser.add_argument("orfs", help="the flow's WORK_HOME")
    parser.add_argument("timing", help="folder of timing_slow.rpt, timing_fast.rpt and timing_leakage.rpt")
    args = parser.parse_args(argv)
    try:
        result = figures(args.orfs, args.timing, args.design)
    except FlowReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
