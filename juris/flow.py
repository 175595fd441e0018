import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
REPORT_SCRIPT = ROOT / "flow/report.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "juris_sar"
CORNERS = ("slow", "fast")
CORES = 2
FLOW_TIMEOUT_S = 600


class ReportError(ValueError):
    """A flow report that is missing, garbled or incomplete."""


# REPORT PARSERS

def last_count(text, pattern, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise ReportError(f"no {what} in the report")
    return int(found[-1])


def route_violations(log_text):
    """Violations left by the last pass of the detailed router."""
    return last_count(log_text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                      "detailed-route violation count")


def antenna_violations(log_text):
    """Nets that the final antenna check of the routed design reports."""
    return last_count(log_text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$",
                      "antenna check")


def drc_markers(rpt_text):
    """Violations written to the router's DRC report, one 'violation type' a marker."""
    return len(re.findall(r"^\s*violation type:", rpt_text, flags=re.MULTILINE))


def corner_report(text):
    """Figures that flow/report.tcl prints for one corner."""
    patterns = {
        "corner": r"^corner (\S+)\s*$",
        "setup": r"^worst slack max (\S+)\s*$",
        "hold": r"^worst slack min (\S+)\s*$",
        "slew": r"^max slew violation count (\S+)\s*$",
        "fanout": r"^max fanout violation count (\S+)\s*$",
        "cap": r"^max cap violation count (\S+)\s*$",
    }
    figures = {}
    for key, pattern in patterns.items():
        found = re.findall(pattern, text, flags=re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{len(found)} lines of '{pattern}' in the slack report, not one")
        figures[key] = found[0]

    corner = figures.pop("corner")
    try:
        slacks = {key: float(figures.pop(key)) for key in ("setup", "hold")}
        counts = {key: int(value) for key, value in figures.items()}
    except ValueError as error:
        raise ReportError(f"slack report of {corner}: {error}") from None
    for key, value in slacks.items():
        # An infinite slack means that no path was timed.
        if not math.isfinite(value):
            raise ReportError(f"{key} slack at {corner} is {value}")
    return {"corner": corner, **slacks, "electrical": sum(counts.values())}


def worst_of(reports):
    """Worst setup and hold slack, and all electrical violations, over the corners."""
    if not reports:
        raise ReportError("no corner was reported")
    corners = [report["corner"] for report in reports]
    if len(set(corners)) != len(corners):
        raise ReportError(f"a corner is reported twice: {corners}")
    return {
        "setup": min(report["setup"] for report in reports),
        "hold": min(report["hold"] for report in reports),
        "electrical": sum(report["electrical"] for report in reports),
    }


def figures(route_log, drc_report, slack_logs):
    """The bench's figures from the route log, the router's DRC report and one slack log a corner."""
    routing = route_violations(route_log)
    markers = drc_markers(drc_report)
    if markers != routing:
        raise ReportError(f"the router logged {routing} violations and wrote {markers} to its DRC report")
    antennas = antenna_violations(route_log)

    if sorted(slack_logs) != sorted(CORNERS):
        raise ReportError(f"slack logs of {sorted(slack_logs)}, not of {sorted(CORNERS)}")
    corners = []
    for corner, text in slack_logs.items():
        report = corner_report(text)
        if report["corner"] != corner:
            raise ReportError(f"the slack log of {corner} reports corner {report['corner']}")
        corners.append(report)
    worst = worst_of(corners)

    return {
        "corners": corners,
        "routing": routing,
        "antennas": antennas,
        "violations": routing + antennas + worst["electrical"],
        "setup": worst["setup"],
        "hold": worst["hold"],
    }


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


# FLOW

def make(work, *targets, **variables):
    flow_home = Path(os.environ["FLOW_HOME"])
    settings = {
        "FLOW_HOME": flow_home,
        "DESIGN_CONFIG": CONFIG,
        "WORK_HOME": work,
        "NUM_CORES": CORES,
        **variables,
    }
    command = ["make", "-f", str(flow_home / "Makefile"),
               *(f"{name}={value}" for name, value in settings.items()), *targets]

    # Yosys keeps a history and Qt a runtime folder, both under HOME unless told otherwise.
    environment = dict(os.environ)
    for name in ("RUNTIME", "STATE", "CONFIG", "CACHE"):
        folder = work / "home" / name.lower()
        folder.mkdir(mode=0o700, parents=True, exist_ok=True)
        environment[f"XDG_{name}_DIR" if name == "RUNTIME" else f"XDG_{name}_HOME"] = str(folder)

    with open(work / "flow.log", "a") as log:
        log.write(f"$ {' '.join(command)}\n")
        log.flush()
        status = subprocess.run(command, cwd=work, env=environment, stdout=log,
                                stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S).returncode
    if status != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise RuntimeError(f"make {' '.join(targets)} exited with {status}; see {work / 'flow.log'}")


def run(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    # Route and the final report only; the flow's own LVS fails as installed.
    make(work, str(logs / "6_report.log"))
    for corner in CORNERS:
        make(work, "run", RUN_SCRIPT=REPORT_SCRIPT, RUN_LOG_NAME_STEM=f"7_slack_{corner}",
             JURIS_CORNER=corner)

    route_log = read(logs / "5_2_route.log")
    drc_report = read(reports / "5_route_drc.rpt")
    slack_logs = {corner: read(logs / f"7_slack_{corner}.log") for corner in CORNERS}
    result = figures(route_log, drc_report, slack_logs)

    for report in result["corners"]:
        print(f"{report['corner']}: setup slack {report['setup']:.4f} ns, hold slack {report['hold']:.4f} ns, "
              f"{report['electrical']} slew, capacitance and fanout violations")
    print(f"routing: {result['routing']} detailed-route violations, {result['antennas']} antenna nets")
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup']:.4f}")
    print(f"hold_slack_ns = {result['hold']:.4f}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    run(work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
