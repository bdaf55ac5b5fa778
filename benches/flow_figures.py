#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow_figures.py    slack and violations from the flow's reports
# ---------------------------------------------------------------------------

import argparse
import json
import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")

# The corner report is written with four decimals and the final metrics
# with about three, so the two may differ by this much.
AGREEMENT_NS = 0.002

CORNER_LINE = re.compile(r"^corner\s+(\S+)\s+setup\s+(\S+)\s+hold\s+(\S+)$")


class ReportError(Exception):
    pass


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


def metrics(path):
    try:
        with open(path) as stream:
            data = json.load(stream)
    except FileNotFoundError:
        raise ReportError(f"missing {path}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} does not parse: {error}") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path} holds no metrics")
    return data


def metric(data, key, path):
    if key not in data:
        raise ReportError(f"{path} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is not a number")
    return number(value, f"{path}: {key}")


def count(data, key, path):
    value = metric(data, key, path)
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: {key} = {value} is not a count")
    return int(value)


def corner_slacks(path):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ReportError(f"missing {path}") from None
    slacks = {}
    for line in lines:
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}: unparsed line '{line}'")
        corner, setup, hold = match.groups()
        if corner in slacks:
            raise ReportError(f"{path}: corner {corner} given twice")
        slacks[corner] = (number(setup, f"{path}: {corner} setup"),
                          number(hold, f"{path}: {corner} hold"))
    if sorted(slacks) != sorted(CORNERS):
        raise ReportError(f"{path}: corners {sorted(slacks)}, expected {sorted(CORNERS)}")
    return slacks


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------


def figures(reports, logs):
    reports = pathlib.Path(reports)
    logs = pathlib.Path(logs)

    corner_path = reports / "6_corner_slack.rpt"
    slacks = corner_slacks(corner_path)
    setup = min(value[0] for value in slacks.values())
    hold = min(value[1] for value in slacks.values())

    final_path = logs / "6_report.json"
    final = metrics(final_path)
    for name, mine, key in (("setup", setup, "finish__timing__setup__ws"),
                            ("hold", hold, "finish__timing__hold__ws")):
        theirs = metric(final, key, final_path)
        if abs(theirs - mine) > AGREEMENT_NS:
            raise ReportError(f"worst {name} slack {mine} of {corner_path} "
                              f"disagrees with {key} = {theirs}")

    route_path = logs / "5_2_route.json"
    route = metrics(route_path)
    drc = count(route, "detailedroute__route__drc_errors", route_path)
    antenna = count(route, "detailedroute__antenna__violating__nets", route_path)

    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": drc + antenna,
        "corners": slacks,
        "drc": drc,
        "antenna": antenna,
        "area_um2": metric(final, "finish__design__instance__area__stdcell", final_path),
        "cells": count(final, "finish__design__instance__count__stdcell", final_path),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reports", required=True)
    parser.add_argument("--logs", required=True)
    arguments = parser.parse_args()

    try:
        result = figures(arguments.reports, arguments.logs)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Details go to stderr, so that stdout holds only the figures.
    for corner, (setup, hold) in sorted(result["corners"].items()):
        print(f"flow: {corner} setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)
    print(f"flow: {result['drc']} routing and {result['antenna']} antenna violations, "
          f"{result['cells']} cells in {result['area_um2']:.1f} um2", file=sys.stderr)

    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
