"""column_logic through the kit's stock OpenROAD flow, and its sign-off figures (command bench logic_flow)."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "flow/config.mk"
REPORT = "flow/report.tcl"
DESIGN = "column_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
THREADS = 2

# The flow takes about 2 CPU minutes; past this wall time it has hung.
FLOW_TIMEOUT_S = 900
REPORT_TIMEOUT_S = 300

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class FlowError(Exception):
    pass


def work_folder():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "flow" if base else ROOT / "build" / "flow"


def figures(text, names):
    """Values of the lines 'name = number' for every name asked for; a missing, repeated or garbled one fails."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise FlowError(f"figure {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"unreadable figure: {name} = {value}") from None
        # OpenSTA gives an unconstrained design an infinite or huge slack.
        if not abs(found[name]) < 1e6:
            raise FlowError(f"{name} = {value} is no timing figure")
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"the report printed no {', '.join(missing)}")
    return found


def worst(values):
    """The lowest of the per-corner slacks."""
    if not values:
        raise FlowError("no corner to judge")
    return min(values)


def routing_violations(text):
    """Violations in a detailed router's DRC report; an empty report has none."""
    count = len(re.findall(r"(?im)^\s*violation type:", text))
    if count == 0 and text.strip():
        raise FlowError("the DRC report holds text but no violation entries")
    return count


def between(text, name):
    """The text that the report printed between the markers name_begin and name_end."""
    match = re.search(rf"(?ms)^{name}_begin\n(.*?)^{name}_end$", text)
    if not match:
        raise FlowError(f"the report holds no {name} section")
    return match.group(1)


def fanout_violations(section):
    """Pins that report_check_types lists as violating their fanout limit."""
    return len(re.findall(r"\(VIOLATED\)", section))


def power_entries(section):
    """Entries of a JSON power report; OpenSTA escapes brackets in names with a backslash that JSON rejects."""
    cleaned = re.sub(r'\\(?=[^"\\/bfnrtu])', "", section)
    try:
        entries = json.loads(cleaned)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable power report: {error}") from None
    return entries


def instances_power(section):
    """Total power in watts of the instances of a JSON power report."""
    entries = power_entries(section)
    if not isinstance(entries, list) or not entries:
        raise FlowError("the instance power report lists no instance")
    try:
        return sum(float(entry["total"]) for entry in entries)
    except (KeyError, TypeError, ValueError):
        raise FlowError("an instance power entry has no total") from None


def design_power(section):
    """Total power in watts of the design's JSON power report."""
    groups = power_entries(section)
    try:
        return float(groups["Total"]["total"])
    except (KeyError, TypeError, ValueError):
        raise FlowError("the design power report has no total") from None


def judge(report_text, drc_text):
    """Sign-off figures from the report script's output and the router's DRC report."""
    names = [f"{kind}_slack_{corner}" for kind in ("setup", "hold") for corner in CORNERS]
    names += ["slew_violations", "capacitance_violations", "antenna_violations"]
    values = figures(report_text, names)
    parts = {
        "routing_drc": routing_violations(drc_text),
        "antenna": int(values["antenna_violations"]),
        "slew": int(values["slew_violations"]),
        "capacitance": int(values["capacitance_violations"]),
        "fanout": fanout_violations(between(report_text, "check_types")),
    }
    result = {
        "setup_slack_ns": worst([values[f"setup_slack_{corner}"] for corner in CORNERS]),
        "hold_slack_ns": worst([values[f"hold_slack_{corner}"] for corner in CORNERS]),
        "violations": sum(parts.values()),
        "counter_power_uw": instances_power(between(report_text, "counter_power")) * 1e6,
        "logic_power_uw": design_power(between(report_text, "design_power")) * 1e6,
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = values[f"setup_slack_{corner}"]
        result[f"hold_slack_{corner}_ns"] = values[f"hold_slack_{corner}"]
    for name, count in parts.items():
        result[f"{name}_violations"] = count
    return result


def flow_environment(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    environment = dict(os.environ, PROJECT_ROOT=str(ROOT), NUM_CORES=str(THREADS))
    return flow_home, environment


def run(command, log, environment, timeout, cwd=None):
    try:
        done = subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} ran past {timeout} s; see {log}") from None
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} ended with status {done.returncode}; see {log}")
    return done.stdout


def run_flow():
    work = work_folder()
    flow_home, environment = flow_environment(work)

    # Stale results from an earlier run must never be judged.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / CONFIG}", f"WORK_HOME={work}"],
        work / "flow.log", environment, FLOW_TIMEOUT_S)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    drc = reports / "5_route_drc.rpt"
    if not drc.is_file():
        raise FlowError(f"the flow wrote no {drc}")
    environment = dict(environment, PLATFORM_DIR=str(Path(flow_home) / "platforms" / PLATFORM),
                       FLOW_RESULTS=str(results))
    report = run(["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(ROOT / REPORT)],
                 work / "report.log", environment, REPORT_TIMEOUT_S, cwd=work)
    return judge(report, drc.read_text())


def main():
    try:
        result = run_flow()
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
