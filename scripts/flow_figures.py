#!/usr/bin/env python3
"""Figures of the controller's flow, read from its route reports and the timing reports of flow/sta.tcl."""
import argparse
import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations", "unrouted_nets",
          "cells", "fill_cells", "decap_cells", "flip_flops", "latches")
NUMBER = r"-?\d+(?:\.\d+)?"


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def timing_report(text, name="timing report"):
    """Slacks in ns and counts from a report of flow/sta.tcl; every line must be known and the last is 'end'."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise ReportError(f"{name} is cut short (no 'end' line)")
    figures = {}
    for line in lines[:-1]:
        slack = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line)
        count = re.fullmatch(r"([a-z_]+) (\d+)", line)
        if slack:
            key = "setup_slack_ns" if slack.group(1) == "max" else "hold_slack_ns"
            value = float(slack.group(2))
        elif count and count.group(1) in COUNTS:
            key, value = count.group(1), int(count.group(2))
        else:
            raise ReportError(f"{name}: unexpected line {line!r}")
        if key in figures:
            raise ReportError(f"{name}: {key} given twice")
        figures[key] = value
    missing = [key for key in ("setup_slack_ns", "hold_slack_ns") + COUNTS if key not in figures]
    if missing:
        raise ReportError(f"{name}: no {', '.join(missing)}")
    return figures


def derate_pct(sdc_text, name="constraints"):
    """Smallest design-wide derate, in percent, that covers cell and net delays both early and late."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            continue  # on named objects only, or unreadable: it covers no whole design
        if set(flags) - {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check"}:
            continue  # -clock, -data, -rise or -fall cover part of the paths
        sides = [flag[1:] for flag in flags if flag in ("-early", "-late")]
        if len(sides) != 1:
            raise ReportError(f"{name}: derate without one of -early and -late: {line.strip()!r}")
        kinds = [flag[1:] for flag in flags if flag in ("-cell_delay", "-net_delay")]
        if "-cell_check" in flags and not kinds:
            continue
        for kind in kinds or ["cell_delay", "net_delay"]:
            factors[(sides[0], kind)] = float(values[0])
    needed = [(side, kind) for side in ("early", "late") for kind in ("cell_delay", "net_delay")]
    missing = [f"{side} {kind}" for side, kind in needed if (side, kind) not in factors]
    if missing:
        raise ReportError(f"{name}: no design-wide derate for {', '.join(missing)}")
    margins = []
    for (side, kind), factor in factors.items():
        margin = (1 - factor) if side == "early" else (factor - 1)
        margins.append(100 * margin)
    return round(min(margins), 3)


def route_violations(drc_text):
    """Violations listed in the detailed router's final report."""
    return len(re.findall(r"^violation type:", drc_text, flags=re.M))


def antenna_nets(metrics_text, name="route metrics"):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError:
        raise ReportError(f"{name} is not JSON")
    value = metrics.get("detailedroute__antenna__violating__nets")
    if not isinstance(value, int) or value < 0:
        raise ReportError(f"{name}: no antenna count")
    return value


def figures(logs, reports, sta):
    result = {}
    corners = {}
    for corner in CORNERS:
        corners[corner] = timing_report(read(os.path.join(sta, f"sta_{corner}.rpt")), f"sta_{corner}.rpt")
        result[f"setup_slack_{corner}_ns"] = corners[corner]["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = corners[corner]["hold_slack_ns"]
    derates = [derate_pct(read(os.path.join(sta, f"sta_{corner}.sdc")), f"sta_{corner}.sdc") for corner in CORNERS]
    result["derate_pct"] = min(derates)

    route = route_violations(read(os.path.join(reports, "5_route_drc.rpt")))
    antenna = antenna_nets(read(os.path.join(logs, "5_2_route.json")), "5_2_route.json")
    electrical = sum(corners[corner][key] for corner in CORNERS
                     for key in ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations"))
    unrouted = corners["slow"]["unrouted_nets"]
    result["route_drc_violations"] = route
    result["antenna_violations"] = antenna
    result["electrical_violations"] = electrical
    result["unrouted_nets"] = unrouted
    result["violations"] = route + antenna + electrical + unrouted
    for key in ("cells", "flip_flops", "latches", "fill_cells", "decap_cells"):
        result[key] = corners["slow"][key]
    for key, value in result.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise ReportError(f"{key} is not a number")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logs", required=True, help="the flow's log folder")
    parser.add_argument("--reports", required=True, help="the flow's report folder")
    parser.add_argument("--sta", required=True, help="folder of the sta_CORNER reports")
    args = parser.parse_args()
    try:
        result = figures(args.logs, args.reports, args.sta)
    except ReportError as error:
        sys.exit(f"flow_figures: {error}")
    for key, value in result.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
