#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys

DESIGN = "gansa_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class FlowError(Exception):
    pass


def read_figures(path):
    """The name = number lines that figures.tcl writes."""
    try:
        with open(path) as report:
            lines = report.read().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            raise FlowError(f"unreadable line in {path}: {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{name} in {path} is not a number: {text!r}")
        if not math.isfinite(value):
            raise FlowError(f"{name} in {path} is {text}")
        if name in figures:
            raise FlowError(f"{name} appears twice in {path}")
        figures[name] = value
    return figures


def read_drc(path):
    """Violations left after the last iteration of detailed routing."""
    try:
        with open(path) as metrics:
            value = json.load(metrics).get("detailedroute__route__drc_errors")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")
    except (json.JSONDecodeError, AttributeError):
        raise FlowError(f"{path} is not a metrics file")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"no count of routing violations in {path}")
    return value


def count(figures, name):
    value = figures[name]
    if value < 0 or value != int(value):
        raise FlowError(f"{name} is not a count: {value}")
    return int(value)


def summary(figures, drc):
    """The bench's figures, worst of the corners first."""
    needed = [f"{check}_slack_{corner}_ns" for check in ("setup", "hold") for corner in CORNERS]
    needed += ["antenna_violations", "cell_count"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise FlowError(f"the timing report lacks {' '.join(missing)}")
    antenna = count(figures, "antenna_violations")
    rows = [
        ("setup_slack_ns", min(figures[f"setup_slack_{corner}_ns"] for corner in CORNERS)),
        ("hold_slack_ns", min(figures[f"hold_slack_{corner}_ns"] for corner in CORNERS)),
        ("route_violations", drc + antenna),
    ]
    rows += [(name, figures[name]) for name in needed[:4]]
    rows += [("drc_violations", drc), ("antenna_violations", antenna),
             ("cell_count", count(figures, "cell_count"))]
    return rows


def run(step, command, log, root, environment):
    log.write(f"$ {' '.join(command)}\n")
    log.flush()
    result = subprocess.run(command, cwd=root, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{step} failed with exit code {result.returncode}, see {log.name}")


def main():
    root = os.getcwd()
    work = os.path.join(root, "build", "flow")
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise FlowError("FLOW_HOME is not set")

        # A parent make's flags would reach the flow's own make.
        environment = {name: value for name, value in os.environ.items()
                       if not name.startswith("MAKE") and name != "MFLAGS"}

        # Every run starts from an empty WORK_HOME, because the flow's make
        # does not track config.mk or the hook scripts.
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)

        # The final report's layout images start Qt, which wants a private runtime folder.
        runtime = os.path.join(work, "runtime")
        os.makedirs(runtime, mode=0o700)
        environment["XDG_RUNTIME_DIR"] = runtime

        orfs = ["make", "-f", os.path.join(flow_home, "Makefile"),
                f"DESIGN_CONFIG={os.path.join(root, 'flow', 'config.mk')}", f"WORK_HOME={work}"]
        with open(os.path.join(work, "harden.log"), "w") as log:
            run("make logic", ["make", "logic"], log, root, environment)
            run("the flow", orfs + ["finish"], log, root, environment)
            run("the timing report", orfs + ["run", f"RUN_SCRIPT={os.path.join(root, 'flow', 'figures.tcl')}",
                                             "RUN_LOG_NAME_STEM=7_figures"], log, root, environment)

        variant = os.path.join(PLATFORM, DESIGN, "base")
        figures = read_figures(os.path.join(work, "reports", variant, "gansa_figures.txt"))
        drc = read_drc(os.path.join(work, "logs", variant, "5_2_route.json"))
        rows = summary(figures, drc)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
