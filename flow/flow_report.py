#!/usr/bin/env python3
"""The flow bench's figures, read from the stock flow's and the timing runs' own reports.

flow/flow.sh calls it once the flow and both timing runs (flow/time_corner.tcl) are done:

  flow_report.py --route ROUTE_LOG --slow SLOW_REPORT --fast FAST_REPORT --time TIME_FILE
                 --drc DRC_DB

  ROUTE_LOG    the detailed router's log (5_2_route.log): the last "Number of violations = N"
               is the routed block's count (the router prints one a pass).
  *_REPORT     one timing run's output (openroad on 6_final.odb with its SPEF, one corner's
               Liberty): "worst slack max X" / "worst slack min X" (report_worst_slack; the
               least of each kind if there are several), the unconstrained endpoints of
               check_setup ("There are N unconstrained endpoints", none printed when there are
               none, which only the line "harx_timing check_setup done" after it vouches for),
               "harx_timing cells N", "Design area A um^2 ...", and "harx_timing done" at its end.
  TIME_FILE    /usr/bin/time -f "%e %U %S" of the flow: wall, user and system seconds.
  DRC_DB       the platform's KLayout DRC deck's report on 6_final.gds (6_drc.lyrdb, XML): its
               items counted, and those of rules that are not density or coverage rules (by
               the rule's description).

Prints route_violations, setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns,
hold_slack_fast_ns, unconstrained_endpoints (the larger of the two corners'), cells,
design_area_um2, flow_wall_s, flow_cpu_s, drc_violations and drc_non_density_violations, one
`name = value` a line, then one `drc rule RULE: N items` line a rule that fired. Any missing file,
missing line, unreadable number or INF slack is an error: nothing is printed, exit 1.
"""
import argparse
import math
import re
import sys
import xml.etree.ElementTree as ET

NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def _read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.read()
    except OSError as e:
        raise ReportError(f"{path}: cannot read ({e.strerror})")


def _number(text, what):
    try:
        v = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number")
    if not math.isfinite(v):
        raise ReportError(f"{what}: '{text}' is not a finite number")
    return v


def route_violations(text, name="route log"):
    """The last "Number of violations = N" of the detailed router's log."""
    found = None
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        m = re.search(r"Number of violations\s*=\s*(\S+?)\.?\s*$", line)
        if not m or not re.fullmatch(r"\d+", m.group(1)):
            raise ReportError(f"{name}: unreadable line '{line.strip()}'")
        found = int(m.group(1))
    if found is None:
        raise ReportError(f"{name}: no 'Number of violations' line")
    if "DRT-0198" not in text or not re.search(r"^Elapsed time: ", text, re.M):
        raise ReportError(f"{name}: the router's log does not end its routing "
                          "(no 'Complete detail routing' and the step's elapsed time)")
    return found


def timing(text, name="timing report"):
    """Worst setup and hold slack, unconstrained endpoints, cells and area of one timing run."""
    if "harx_timing done" not in text:
        raise ReportError(f"{name}: the timing run did not finish ('harx_timing done' missing)")
    if "harx_timing check_setup done" not in text:
        raise ReportError(f"{name}: no check_setup in the run")
    slack = {"max": [], "min": []}
    unconstrained = 0
    cells = None
    area = None
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("worst slack"):
            m = re.fullmatch(r"worst slack (max|min) (\S+)", s)
            if not m:
                raise ReportError(f"{name}: unreadable line '{s}'")
            slack[m.group(1)].append(_number(m.group(2), f"{name}: worst slack {m.group(1)}"))
        elif "unconstrained endpoint" in s:
            m = re.search(r"There (?:are|is) (\d+) unconstrained endpoints?\.?$", s)
            if not m:
                raise ReportError(f"{name}: unreadable line '{s}'")
            unconstrained = max(unconstrained, int(m.group(1)))
        elif s.startswith("harx_timing cells"):
            m = re.fullmatch(r"harx_timing cells (\d+)", s)
            if not m:
                raise ReportError(f"{name}: unreadable line '{s}'")
            cells = int(m.group(1))
        elif s.startswith("Design area"):
            m = re.fullmatch(r"Design area " + NUM + r" um?\^2 .*", s)
            if not m:
                raise ReportError(f"{name}: unreadable line '{s}'")
            area = _number(m.group(1), f"{name}: design area")
    for kind, what in (("max", "setup"), ("min", "hold")):
        if not slack[kind]:
            raise ReportError(f"{name}: no 'worst slack {kind}' line ({what})")
    if cells is None:
        raise ReportError(f"{name}: no 'harx_timing cells' line")
    if area is None:
        raise ReportError(f"{name}: no 'Design area' line")
    return {"setup": min(slack["max"]), "hold": min(slack["min"]),
            "unconstrained": unconstrained, "cells": cells, "area": area}


def flow_time(text, name="time file"):
    """Wall and CPU (user + system) seconds from /usr/bin/time -f "%e %U %S"."""
    lines = [l for l in text.splitlines() if l.strip()]
    if any(l.startswith("Command ") for l in lines):
        raise ReportError(f"{name}: the flow did not exit cleanly ('{lines[0].strip()}')")
    for l in lines:
        if re.fullmatch(r"\s*" + NUM + r"\s+" + NUM + r"\s+" + NUM + r"\s*", l):
            wall, user, sys_ = (float(x) for x in l.split())
            return wall, user + sys_
    raise ReportError(f"{name}: no line 'wall user system'")


def drc(text, name="DRC report"):
    """Items of a KLayout report database, and those of rules not on density or coverage."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise ReportError(f"{name}: not a readable report database ({e})")
    if root.tag != "report-database" or root.find("categories") is None \
            or root.find("items") is None:
        raise ReportError(f"{name}: no categories or items in the report database")
    desc = {}
    for c in root.find("categories").iter("category"):
        n = (c.findtext("name") or "").strip().strip("'")
        if not n:
            raise ReportError(f"{name}: a rule without a name")
        desc[n] = (c.findtext("description") or "").lower()
    by_rule = {}
    for it in root.find("items").findall("item"):
        n = (it.findtext("category") or "").strip().strip("'")
        if n not in desc:
            raise ReportError(f"{name}: an item of an unknown rule '{n}'")
        by_rule[n] = by_rule.get(n, 0) + 1
    total = sum(by_rule.values())
    other = sum(v for k, v in by_rule.items()
                if "density" not in desc[k] and "coverage" not in desc[k])
    return total, other, by_rule


def figures(route_text, slow_text, fast_text, time_text, drc_text):
    route = route_violations(route_text)
    slow = timing(slow_text, "slow timing report")
    fast = timing(fast_text, "fast timing report")
    wall, cpu = flow_time(time_text)
    drc_total, drc_other, drc_rules = drc(drc_text)
    if slow["cells"] != fast["cells"]:
        raise ReportError(f"the two timing runs read different blocks ({slow['cells']} and "
                          f"{fast['cells']} cells)")
    return [
        ("route_violations", str(route)),
        ("setup_slack_slow_ns", f"{slow['setup']:.3f}"),
        ("hold_slack_slow_ns", f"{slow['hold']:.3f}"),
        ("setup_slack_fast_ns", f"{fast['setup']:.3f}"),
        ("hold_slack_fast_ns", f"{fast['hold']:.3f}"),
        ("unconstrained_endpoints", str(max(slow["unconstrained"], fast["unconstrained"]))),
        ("cells", str(slow["cells"])),
        ("design_area_um2", f"{slow['area']:.0f}"),
        ("flow_wall_s", f"{wall:.0f}"),
        ("flow_cpu_s", f"{cpu:.0f}"),
        ("drc_violations", str(drc_total)),
        ("drc_non_density_violations", str(drc_other)),
    ], sorted(drc_rules.items())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--route", required=True)
    ap.add_argument("--slow", required=True)
    ap.add_argument("--fast", required=True)
    ap.add_argument("--time", required=True)
    ap.add_argument("--drc", required=True)
    a = ap.parse_args(argv)
    try:
        out, rules = figures(_read(a.route), _read(a.slow), _read(a.fast), _read(a.time),
                             _read(a.drc))
    except ReportError as e:
        print(f"flow_report: {e}", file=sys.stderr)
        return 1
    for k, v in out:
        print(f"{k} = {v}")
    for k, v in rules:
        print(f"drc rule {k}: {v} items")
    return 0


if __name__ == "__main__":
    sys.exit(main())
