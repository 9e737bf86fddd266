"""Writes the trim decoder flow's reports: OpenSTA's report_checks text and the route stage's metrics."""

import json

RULE = "-" * 79


def _time(value, text):
    return f"{value:41.4f}   {text}"


def path_text(endpoint, kind, arrival, required, slack=None, status=None):
    """One path as report_checks -format full prints it, from its arrival and required times in ns."""
    if slack is None:
        slack = required - arrival if kind == "max" else arrival - required
    if status is None:
        status = "MET" if slack >= 0 else "VIOLATED"
    lines = ["Startpoint: trim_lo[0] (input port clocked by sample)",
             f"Endpoint: {endpoint} (output port clocked by sample)",
             "Path Group: sample", f"Path Type: {kind}", "",
             "      Cap      Slew     Delay      Time   Description", RULE,
             "             0.0000    0.0000    0.0000   clock sample (rise edge)",
             f"   0.0600    0.4670 {arrival:9.4f} {arrival:9.4f} ^ {endpoint} (out)",
             _time(arrival, "data arrival time"), "",
             f"             0.0000 {required:9.4f} {required:9.4f}   clock sample (rise edge)",
             _time(required, "data required time"), RULE,
             _time(required, "data required time"),
             _time(-arrival, "data arrival time"), RULE,
             _time(slack, f"slack ({status})"), "", ""]
    return "\n".join(lines)


def write_report(path, paths, head=""):
    """paths: (endpoint, kind, arrival, required) tuples, or path_text's own arguments."""
    path.write_text(head + "".join(path_text(*fields) for fields in paths))
    return path


def write_metrics(path, drc_errors=0, antenna_nets=0, **others):
    metrics = {"detailedroute__route__drc_errors": drc_errors,
               "detailedroute__antenna__violating__nets": antenna_nets,
               "detailedroute__antenna__violating__pins": antenna_nets}
    metrics.update(others)
    path.write_text(json.dumps(metrics))
    return path
