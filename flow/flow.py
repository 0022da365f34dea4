# ==========================================================================
# flow.py
# Stock OpenROAD flow of the calibration logic
# ==========================================================================

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
CONFIG = FLOW_DIR / "config.mk"
CORNER_STA = FLOW_DIR / "corner_sta.tcl"
SDC = FLOW_DIR / "constraint.sdc"

PLATFORM = "ihp-sg13g2"
DESIGN = "cal_sar"
CORES = 2
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Slack beyond this is OpenSTA's infinity: no path was timed.
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


# --------------------------------------------------------------------------
# Report parsers
# --------------------------------------------------------------------------

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def parse_route_violations(path):
    """DRC violations left by the detailed router, from its metrics file."""
    text = read_report(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics {path}: {error}") from None
    key = "detailedroute__route__drc_errors"
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"no count {key} in {path}")
    return value


def parse_drc_report(path):
    """Violations listed in the detailed router's DRC report."""
    text = read_report(path)
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError(f"unreadable DRC report {path}")
    return count


def parse_corner_slack(path, corner):
    """Worst of setup and hold slack in ns from one corner's report."""
    text = read_report(path)
    fields = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2:
            raise FlowError(f"unparsed line in {path}: {line!r}")
        fields[parts[0]] = parts[1]
    if fields.get("corner") != corner:
        raise FlowError(f"{path} is not the {corner} corner's report")
    slacks = []
    for key in ("setup_slack", "hold_slack"):
        try:
            value = float(fields[key])
        except (KeyError, ValueError):
            raise FlowError(f"no {key} in {path}") from None
        if not abs(value) < UNTIMED_NS:
            raise FlowError(f"{key} in {path} is {fields[key]}: no path was timed")
        slacks.append(value)
    return min(slacks)


# --------------------------------------------------------------------------
# Flow
# --------------------------------------------------------------------------

def work_home():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        home = Path(signoff_dir).resolve() / "orfs"
    else:
        home = Path(tempfile.mkdtemp(prefix="cal_sar_flow_"))
    if home == Path("/opt") or Path("/opt") in home.parents:
        raise FlowError(f"work folder {home} lies under /opt")
    if home.exists():
        shutil.rmtree(home)
    home.mkdir(parents=True)
    return home


def tool(name):
    found = shutil.which(name)
    if not found:
        raise FlowError(f"{name} is not on the PATH")
    return found


def run(command, env, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, env=env, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} failed with code {result.returncode}, see {log}:\n" + "\n".join(tail))


def run_flow(home, flow_home):
    env = dict(os.environ)
    env.update({
        "FLOW_HOME":    str(flow_home),
        "WORK_HOME":    str(home),
        "NUM_CORES":    str(CORES),
        "OPENROAD_EXE": tool("openroad"),
        "OPENSTA_EXE":  tool("sta"),
        "YOSYS_EXE":    tool("yosys"),
    })

    # make runs from the work folder, so that tools writing to their
    # working directory leave nothing in the installed flow
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}"]
    run(command, env, home / "make.log", cwd=home)


def run_corner_sta(home, flow_home, corner):
    results = home / "results" / PLATFORM / DESIGN / "base"
    report = home / "reports" / PLATFORM / DESIGN / "base" / f"corner_{corner}.rpt"
    env = dict(os.environ)
    env.update({
        "CORNER_NAME":      corner,
        "CORNER_LIB_FILES": str(flow_home / "platforms" / PLATFORM / "lib" / CORNERS[corner]),
        "CORNER_REPORT":    str(report),
        "FINAL_ODB":        str(results / "6_final.odb"),
        "FINAL_SPEF":       str(results / "6_final.spef"),
        "CAL_SAR_SDC":      str(SDC),
    })
    command = [tool("openroad"), "-no_init", "-no_splash", "-threads", "1", "-exit", str(CORNER_STA)]
    run(command, env, home / f"sta_{corner}.log", cwd=home)
    return report


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(flow_home)
    home = work_home()

    start = time.monotonic()
    run_flow(home, flow_home)
    reports = {corner: run_corner_sta(home, flow_home, corner) for corner in CORNERS}
    elapsed = time.monotonic() - start

    logs = home / "logs" / PLATFORM / DESIGN / "base"
    drc = home / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    violations = parse_route_violations(logs / "5_2_route.json")
    listed = parse_drc_report(drc)
    if listed != violations:
        raise FlowError(f"{drc} lists {listed} violations, the router's metrics {violations}")
    slow = parse_corner_slack(reports["slow"], "slow")
    fast = parse_corner_slack(reports["fast"], "fast")

    print(f"flow work folder {home}, {elapsed:.0f} s")
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
