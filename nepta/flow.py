"""Figures of the trim decoder's OpenROAD flow: routing violations and slack at each corner."""

import json
import re
from pathlib import Path

ROUTE_METRICS = "logs/sky130hd/trim_dec/base/5_2_route.json"
VIOLATIONS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
CORNERS = ("slow", "fast")

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
TIME = re.compile(r"^\s*(-?\d+\.\d+)\s+data (arrival|required) time\s*$", re.M)
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$", re.M)

# Every time in the report has four decimals, so a slack may differ from its own required and
# arrival times by two roundings.
ROUNDING = 2e-4


class FlowError(Exception):
    pass


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror or error}") from None


def violations(path):
    """Routing DRC errors plus nets that break the antenna rule, from the route stage's metrics.

    We read the metrics rather than the DRC and antenna reports, because those are empty on a clean
    run and an empty file can't tell a clean route from a lost one.
    """
    try:
        metrics = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: no metrics")
    total = 0
    for key in VIOLATIONS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def _path_slack(path, block):
    endpoint = re.search(r"^Endpoint: (\S+)", block, re.M)
    name = endpoint[1] if endpoint else "a path"
    kinds = PATH_TYPE.findall(block)
    slacks = SLACK.findall(block)
    times = {}
    for value, kind in TIME.findall(block):
        times.setdefault(kind, value)
    if len(kinds) != 1 or len(slacks) != 1 or set(times) != {"arrival", "required"}:
        raise FlowError(f"{path}: {name} has no path type, times and slack that can be read")

    kind, (text, status) = kinds[0], slacks[0]
    slack = float(text)
    arrival, required = float(times["arrival"]), float(times["required"])
    expected = required - arrival if kind == "max" else arrival - required
    if abs(slack - expected) > ROUNDING:
        raise FlowError(f"{path}: {name} has a slack of {slack}, where its times give {expected:.4f}")
    if (status == "MET" and slack < 0) or (status == "VIOLATED" and slack > 0):
        raise FlowError(f"{path}: {name} is {status} at a slack of {slack}")
    return kind, slack


def slacks(path):
    """Worst slack in ns of each path type ('max' for setup, 'min' for hold) in a report_checks report.

    The report must hold paths of both types and nothing ahead of its first path, where the timer's
    check_setup warnings (an unconstrained endpoint, a port without a delay) would stand.
    """
    head, *blocks = re.split(r"^(?=Startpoint: )", _read(path), flags=re.M)
    if head.strip():
        raise FlowError(f"{path}: the timer warns: {head.strip().splitlines()[0]}")
    worst = {}
    for block in blocks:
        kind, slack = _path_slack(path, block)
        worst[kind] = min(slack, worst.get(kind, slack))
    missing = {"max", "min"} - set(worst)
    if missing:
        raise FlowError(f"{path}: no {' or '.join(sorted(missing))} paths")
    return worst


def figures(work):
    """The flow bench's figures from a work folder of mk/flow.mk."""
    work = Path(work)
    result = {"violations": violations(work / ROUTE_METRICS)}
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = min(slacks(work / f"sta_{corner}.rpt").values())
    return result
