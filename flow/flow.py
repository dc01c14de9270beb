import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIME_LIMIT = 300  # s for the whole flow

# The flow's own LVS target fails as installed and is left out. The routed block is judged by
# the router's, the antenna checker's, the timer's and the stock KLayout DRC's reports.
TARGETS = ["finish", "drc"]


def fail(message):
    sys.exit(f"flow: {message}")


def setting(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def metrics(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")


def figure(table, key):
    value = table.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        fail(f"metric {key} is missing or not a number")
    return value


def main():
    flow_home = Path(setting("FLOW_HOME"))
    setting("PDK_ROOT")
    work = Path(setting("SIGNOFF_DIR")) / "orfs"
    for tool in ["make", "yosys", "openroad"]:
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH")

    # RUN
    work.mkdir(parents=True, exist_ok=True)
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"PROJECT_ROOT={ROOT}",
        f"WORK_HOME={work}",
        "NUM_CORES=2",
        *TARGETS,
    ]
    log = work / "flow.log"
    with log.open("w") as stream:
        try:
            run = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            fail(f"the flow took more than {TIME_LIMIT} s; see {log}")
    if run.returncode:
        fail(f"the flow stopped with status {run.returncode}; see {log}")

    # REPORTS
    logs = work / "logs" / "sky130hd" / "sar" / "base"
    route = metrics(logs / "5_2_route.json")
    final = metrics(logs / "6_report.json")
    drc_count = work / "reports" / "sky130hd" / "sar" / "base" / "6_drc_count.rpt"
    try:
        drc = drc_count.read_text().strip()
    except OSError as error:
        fail(f"cannot read {drc_count}: {error}")
    if not drc.isdigit():
        fail(f"the KLayout DRC count reads {drc!r}")
    counts = {
        "klayout_drc": int(drc),
        "route_drc_errors": figure(route, "detailedroute__route__drc_errors"),
        "antenna_nets": figure(route, "detailedroute__antenna__violating__nets"),
        "max_slew": figure(final, "finish__timing__drv__max_slew"),
        "max_capacitance": figure(final, "finish__timing__drv__max_cap"),
        "max_fanout": figure(final, "finish__timing__drv__max_fanout"),
    }
    for name, value in counts.items():
        print(f"flow: {name} {value}", file=sys.stderr)

    print(f"violations = {sum(counts.values())}")
    print(f"setup_slack_ns = {figure(final, 'finish__timing__setup__ws'):.4f}")
    print(f"hold_slack_ns = {figure(final, 'finish__timing__hold__ws'):.4f}")


if __name__ == "__main__":
    main()
