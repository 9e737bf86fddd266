#!/usr/bin/env python3
"""Table rows for the thd_cold_samples records, from the sample runs of one signoff sim thd run."""

import re
import statistics
import sys
from pathlib import Path

LIMIT = -40.0


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M)}


def main(out):
    corners = {}
    for run in sorted(Path(out, "spec", "thd").iterdir()):
        corner, _, sample = run.name.partition("_sample_")
        values = figures(run / "command.log")
        corners.setdefault(corner, {"nominal": None, "samples": []})
        if sample:
            corners[corner]["samples"].append((int(sample), values))
        else:
            corners[corner]["nominal"] = values

    print("| corner | worst THD (dBc) | samples outside | offset sigma (mV) | worst offset (mV) | no mismatch (dBc) | codes |")
    for corner, runs in corners.items():
        failed = [number for number, values in runs["samples"] if "thd_dbc" not in values]
        samples = [(number, values) for number, values in runs["samples"] if "thd_dbc" in values]
        thd = [values["thd_dbc"] for _, values in samples]
        offset = [values["offset_mv"] for _, values in samples]
        codes = sorted({int(values["code_lo"]) for _, values in samples})
        worst = max(samples, key=lambda item: item[1]["thd_dbc"])
        nominal = runs["nominal"].get("thd_dbc", float("nan")) if runs["nominal"] else float("nan")
        print(f"| {corner} | {max(thd):.2f} (sample {worst[0]}) | {sum(value > LIMIT for value in thd)} of {len(thd)} "
              f"| {statistics.stdev(offset):.1f} | {max(offset, key=abs):.1f} | {nominal:.2f} "
              f"| {codes[0]} to {codes[-1]} |" + (f" no value from sample {failed}" if failed else ""))


if __name__ == "__main__":
    main(sys.argv[1])
