#!/usr/bin/env python3
"""SAR logic through the stock OpenROAD flow on sky130hd, with its figures."""
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STAGES = Path("sky130hd") / "sar10_logic" / "base"
POWER_CORNER = "fast"


class ReportError(Exception):
    """A report that is missing or holds no figure we can read."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror})") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not finite")
    return value


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} lines found where one was expected")
    return found[0]


# Timing paths

def path_slacks(text, path_type, corner):
    """Slack in ns of each path of one type ("max" or "min") in a report_checks -format full text.

    Every such path must be at `corner`. A latch that borrows reads zero slack,
    so it is judged by the time left before it closes: its slack plus the
    borrow it has not used.
    """
    slacks = []
    for block in text.split("Startpoint:")[1:]:
        if one_match(r"^Path Type: (\S+)$", block, "path type") != path_type:
            continue
        found = one_match(r"^Corner: (\S+)$", block, "path corner")
        if found != corner:
            raise ReportError(f"a {path_type} path at corner {found}, where only {corner} was asked for")
        slack = number(one_match(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)$", block, "slack"), "slack")
        if path_type == "max" and "Time Borrowing Information" in block:
            most = number(one_match(r"^max time borrow\s+(\S+)$", block, "max time borrow"), "max time borrow")
            used = number(one_match(r"^actual time borrow\s+(\S+)$", block, "actual time borrow"),
                          "actual time borrow")
            slack += most - used
        slacks.append(slack)
    if not slacks:
        raise ReportError(f"no {path_type} path at corner {corner}")
    return slacks


# Power

def corner_power_w(text, corner):
    """Total power in W at one corner, from the report_power tables of the flow's final report."""
    sections = re.split(r"^\S+ report_power$", text, flags=re.MULTILINE)
    if len(sections) != 2:
        raise ReportError(f"{len(sections) - 1} report_power sections where one was expected")
    tables = re.split(r"^Corner: (\S+)$", sections[1], flags=re.MULTILINE)
    tables = dict(zip(tables[1::2], tables[2::2]))
    if corner not in tables:
        raise ReportError(f"no power table for corner {corner}")
    total = one_match(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", tables[corner], f"total power at {corner}")
    return number(total, f"total power at {corner}")


# Metrics

def metric_count(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{key}: {value!r} is not a count")
    return value


def figures(work):
    logs = Path(work) / "logs" / STAGES
    reports = Path(work) / "reports" / STAGES
    checks = read_text(reports / "6_corner_checks.rpt")
    final = read_text(reports / "6_finish.rpt")
    return {
        "setup_slack_ns": min(path_slacks(checks, "max", "slow")),
        "hold_slack_ns": min(path_slacks(checks, "min", "fast")),
        "route_violations": metric_count(read_json(logs / "5_2_route.json"), "detailedroute__route__drc_errors"),
        "logic_power_uw": corner_power_w(final, POWER_CORNER) * 1e6,
        "logic_power_slow_uw": corner_power_w(final, "slow") * 1e6,
        "cells": metric_count(read_json(logs / "6_report.json"), "finish__design__instance__count"),
    }


# Flow

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("flow: FLOW_HOME is not set, so the OpenROAD flow cannot run")

    # A stale run would satisfy make's targets, so every run starts empty
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    log = work / "flow.log"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1"]
    with log.open("w") as output:
        status = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        errors = [line for line in log.read_text(errors="replace").splitlines() if "ERROR" in line]
        last = f" ({errors[-1].strip()})" if errors else ""
        raise SystemExit(f"flow: make stopped with status {status}{last}, log in {log}")


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"
    run_flow(work)
    try:
        values = figures(work)
    except ReportError as error:
        raise SystemExit(f"flow: {error}") from None

    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"route_violations = {values['route_violations']}")
    print(f"logic_power_uw = {values['logic_power_uw']:.1f}")
    print(f"logic_power_slow_uw = {values['logic_power_slow_uw']:.1f}")
    print(f"# logic_power_uw is the {POWER_CORNER} corner's (ff, -40 C, 1.95 V), vectorless at 8 MHz")
    print(f"cells = {values['cells']}")


if __name__ == "__main__":
    main()
