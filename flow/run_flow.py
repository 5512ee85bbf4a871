#!/usr/bin/env python3
# ==============================================================================
# run_flow.py : stock OpenROAD flow of the logic block, with figures
# ==============================================================================
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

FLOW_SOURCE = Path(__file__).resolve().parent
PROJECT = FLOW_SOURCE.parent
DESIGN = "mixer_logic"
PLATFORM = "sky130hd"
VARIANT = "base"
CORNERS = ("slow", "fast")
STAGES = ("logs", "objects", "reports", "results")

# A slack this large means that no constrained path was found.
UNCONSTRAINED_NS = 1.0e6

# The flow takes about a minute on two cores.
FLOW_TIMEOUT_S = 900


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Flow run
# ------------------------------------------------------------------------------
def stage_folder(work, stage):
    return Path(work) / stage / PLATFORM / DESIGN / VARIANT


def check_work_folder(work, flow_home):
    work = Path(work).resolve()
    build = PROJECT / "build"
    if work == flow_home or flow_home in work.parents:
        raise FlowError(f"work folder {work} is under FLOW_HOME")
    in_project = work == PROJECT or PROJECT in work.parents
    in_build = work == build or build in work.parents
    if in_project and not in_build:
        raise FlowError(f"work folder {work} is in the project's sources, not under build/")
    return work


def run_flow(work, cores):
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    work = check_work_folder(work, flow_home)

    # Results of an earlier run would let make skip steps.
    for stage in STAGES:
        shutil.rmtree(work / stage, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # The calling make's flags and variables must not reach the flow's own make.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment["NUM_CORES"] = str(cores)

    # Yosys's abc hangs where TMPDIR is long and TERM is unset or dumb, so its
    # temporary files go to /tmp.
    environment["TMPDIR"] = "/tmp"
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={FLOW_SOURCE / 'config.mk'}",
               f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", "finish"]

    log_path = work / "flow.log"
    start_wall = time.monotonic()
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            returncode = process.wait(timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"flow did not end within {FLOW_TIMEOUT_S} s, see {log_path}") from None
    end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start_wall
    cpu = (end_cpu.ru_utime - start_cpu.ru_utime) + (end_cpu.ru_stime - start_cpu.ru_stime)

    if returncode != 0:
        raise FlowError(f"flow failed with exit code {returncode}, see {log_path}")
    final = stage_folder(work, "results") / "6_final.odb"
    if not final.is_file():
        raise FlowError(f"flow ended without {final}")
    return wall, cpu


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------
def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def parse_route_violations(metrics_text, drc_text, source="route metrics"):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source} is not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool):
        raise FlowError(f"{source} holds no detailedroute__route__drc_errors count")

    # The router writes one entry for each violation left after its last pass.
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"{source} gives {count} route violations, the DRC report lists {listed}")
    return count


def parse_derate_pct(sdc_text):
    early = []
    late = []
    for line in sdc_text.replace("\\\n", " ").splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        numbers = [word for word in words[1:] if re.fullmatch(r"[0-9.]+", word)]
        if len(numbers) != 1:
            raise FlowError(f"unread derate line: {line.strip()}")
        value = float(numbers[0])
        if "-early" in words:
            early.append(1.0 - value)
        elif "-late" in words:
            late.append(value - 1.0)
        else:
            raise FlowError(f"derate line without -early or -late: {line.strip()}")
    if not early or not late:
        raise FlowError("the final SDC holds no early and late set_timing_derate")
    return 100.0 * min(early + late)


def parse_corner_slack(report_text):
    slack = {}
    pattern = re.compile(r"^worst slack (setup|hold)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
    for check, corner, value in pattern.findall(report_text):
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"unread {check} slack at corner {corner}: {value}") from None
        if not abs(number) < UNCONSTRAINED_NS:
            raise FlowError(f"no constrained {check} path at corner {corner}")
        slack[(check, corner)] = number
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (check, corner) not in slack:
                raise FlowError(f"corner report has no {check} slack at corner {corner}")
    return slack


def read_figures(work):
    logs = stage_folder(work, "logs")
    reports = stage_folder(work, "reports")
    results = stage_folder(work, "results")
    figures = {}

    figures["route_violations"] = parse_route_violations(
        read_text(logs / "5_2_route.json"), read_text(reports / "5_route_drc.rpt"),
        str(logs / "5_2_route.json"))

    # The final SDC is written by the timer's own write_sdc after routing, so
    # it shows the derate that the flow held, not a copy of constraint.sdc.
    figures["derate_pct"] = parse_derate_pct(read_text(results / "6_final.sdc"))

    slack = parse_corner_slack(read_text(reports / "6_finish_corners.rpt"))
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slack[("setup", corner)]
        figures[f"hold_slack_{corner}_ns"] = slack[("hold", corner)]
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(arguments):
    if len(arguments) != 1:
        print("usage: run_flow.py WORK_FOLDER", file=sys.stderr)
        return 2
    cores = os.environ.get("NUM_CORES", "2")
    try:
        wall, cpu = run_flow(arguments[0], cores)
        figures = read_figures(Path(arguments[0]).resolve())
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    print(f"run_flow: wall {wall:.1f} s, CPU {cpu:.1f} s, NUM_CORES {cores}", file=sys.stderr)
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
