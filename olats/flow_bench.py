# ----------------------------------------------------------------------------
# flow_bench.py    olats_decim through the stock OpenROAD flow
# ----------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

from .measure import MeasureError

CONFIG = "flow/config.mk"
DESIGN = "olats_decim"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CORES = 2

ROUTE_LOG = f"logs/{PLATFORM}/{DESIGN}/base/5_2_route.log"
SLACK_REPORT = f"reports/{PLATFORM}/{DESIGN}/base/6_corner_slack.rpt"
FINAL_REPORT = f"reports/{PLATFORM}/{DESIGN}/base/6_finish.rpt"
ELECTRICAL = ("slew", "fanout", "cap")

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


# ----------------------------------------------------------------------------
# Routing log
# ----------------------------------------------------------------------------

def last_count(text, pattern, what, source="routing log"):
    found = re.findall(pattern, text)
    if not found:
        raise MeasureError(f"the {source} has no {what}")
    return int(found[-1])


def route_violations(text):
    """Detailed-routing DRC violations after the last iteration, and antenna violations after routing."""
    return {
        "drc": last_count(text, r"Number of violations = (\d+)\.", "count of detailed-routing violations"),
        "antenna_nets": last_count(text, r"ANT-0002\] Found (\d+) net violations", "antenna check of nets"),
        "antenna_pins": last_count(text, r"ANT-0001\] Found (\d+) pin violations", "antenna check of pins"),
    }


def electrical_violations(text):
    """Slew, fanout and capacitance violations of the final report."""
    return {
        kind: last_count(text, rf"max {kind} violation count (\d+)", f"max {kind} violation count", "final report")
        for kind in ELECTRICAL
    }


# ----------------------------------------------------------------------------
# Slack report
# ----------------------------------------------------------------------------

def sections(text):
    """Report sections by the name on their '=== NAME' line."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("=== "):
            name = line[4:].strip()
            if name in found:
                raise MeasureError(f"the slack report has two sections '{name}'")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def worst_slack(lines, name):
    slacks = []
    for line in lines:
        if "slack (" not in line:
            continue
        match = re.fullmatch(rf"\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            raise MeasureError(f"section '{name}' has a slack line that cannot be read: {line.strip()}")
        value, verdict = float(match.group(1)), match.group(2)
        if (value < 0 and verdict == "MET") or (value > 0 and verdict == "VIOLATED"):
            raise MeasureError(f"section '{name}' gives slack {value} as {verdict}")
        slacks.append(value)
    if not slacks:
        raise MeasureError(f"section '{name}' holds no path")
    paths = sum(line.startswith("Path Group:") for line in lines)
    if paths != len(slacks):
        raise MeasureError(f"section '{name}' holds {paths} paths but {len(slacks)} slacks")
    return min(slacks)


def corner_slacks(text):
    """Worst setup and hold slack in ns at each corner."""
    found = sections(text)
    units = found.get("units")
    if units is None:
        raise MeasureError("the slack report has no units section")
    if not any(line.split() == ["time", "1ns"] for line in units):
        raise MeasureError("the slack report is not in ns")

    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            name = f"{corner} {check}"
            if name not in found:
                raise MeasureError(f"the slack report has no section '{name}'")
            lines = found[name]
            others = {line.split(":", 1)[1].strip() for line in lines if line.startswith("Corner:")}
            if others - {corner}:
                raise MeasureError(f"section '{name}' holds paths of corner {', '.join(sorted(others - {corner}))}")
            slacks[corner, check] = worst_slack(lines, name)
    return slacks


def figures(route_log, final_report, slack_report):
    violations = route_violations(route_log)
    electrical = electrical_violations(final_report)
    slacks = corner_slacks(slack_report)
    values = {
        "route_violations": sum(violations.values()),
        "drc_violations": violations["drc"],
        "antenna_violations": violations["antenna_nets"] + violations["antenna_pins"],
        "electrical_violations": sum(electrical.values()),
    }
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
        values[f"worst_slack_{corner}_ns"] = min(slacks[corner, check] for check in CHECKS)
    return values


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run_folder(root):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    (root / "build" / "flow").mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="run-", dir=root / "build" / "flow"))


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None


def run_flow(root, folder):
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise MeasureError("FLOW_HOME is not set")
    # Yosys's abc can hang with a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = [
        "make", "-f", f"{flow}/Makefile",
        f"DESIGN_CONFIG={root / CONFIG}", f"WORK_HOME={folder}", f"NUM_CORES={CORES}",
    ]
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"the flow stopped with exit code {done.returncode}; see {folder / 'flow.log'}")


def main():
    root = Path.cwd()
    try:
        folder = run_folder(root)
        run_flow(root, folder)
        values = figures(read(folder / ROUTE_LOG), read(folder / FINAL_REPORT), read(folder / SLACK_REPORT))
    except (MeasureError, OSError) as error:
        print(f"Error: flow_bench: {error}")
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
