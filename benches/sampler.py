#!/usr/bin/env python3
"""Figures of the clocked-sampler deck, and their record in doc/sampler_run.csv."""

import csv
import json
import os
import subprocess
import sys
from pathlib import Path

from nepta import raw, sampler

# the last microsecond of clocking in sampler.sp, short of the record's end, and the tone's differential peak
WINDOW = (1.5e-6, 2.49e-6)
TONES = {0: ("lo", 1e6), 1: ("hi", 4e6)}
AMPLITUDE = 0.05
# what the run simulates and measures, for the commit in the record's header
SOURCES = ("benches/sampler.sp", "benches/fixture.sp", "benches/leaves.sp", "benches/sampler.py", "spice", "xschem",
           "rtl", "synth", "nepta/sampler.py", "nepta/raw.py")
FIGURES = ("edges", "held_step_mv", "kickback_mv", "kickback_common_mv", "error_mv", "error_pct", "gain_db",
           "phase_deg", "residual_mv")


def read(path):
    plot = raw.read_plot(path)
    return sampler.Record(plot.scale.real, plot["v(outp)"].real, plot["v(outn)"].real, plot["v(lp)"].real,
                          plot["v(ln)"].real, plot["v(strk)"].real)


def figures(folder, tone):
    found = sampler.measure(read(folder / "sampler_clocked.raw"), read(folder / "sampler_track.raw"), *WINDOW)
    worst = sampler.summary(found)
    gain_db, phase_deg, residual = sampler.response(found, tone)
    return {"edges": worst["edges"],
            "held_step_mv": 1e3 * worst["held_step"],
            "kickback_mv": 1e3 * worst["kickback"],
            "kickback_common_mv": 1e3 * worst["kickback_common"],
            "error_mv": 1e3 * worst["error"],
            "error_pct": 100 * worst["error"] / AMPLITUDE,
            "gain_db": gain_db,
            "phase_deg": phase_deg,
            "residual_mv": 1e3 * residual}


def post():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    setting = os.environ.get("SIGNOFF_RANGE_HI", "")
    try:
        band, tone = TONES[int(float(setting))]
    except (ValueError, KeyError):
        raise SystemExit(f"sampler: SIGNOFF_RANGE_HI is {setting!r}; run with --at range_hi=0,1") from None
    found = figures(folder, tone)
    for name in FIGURES:
        print(f"{name} = {found[name]:.4g}")
    (folder / "sampler.json").write_text(json.dumps({"range": band, "tone_mhz": tone / 1e6, "corner": os.environ.get("SIGNOFF_CORNER"),
                                                     **found}))
    return 0


def netlists(folder):
    """Which of the project's cells the run simulated as extracted and which from schematics."""
    names = [path.name for path in (folder / "netlists").glob("*.spice")]
    if not names:
        raise SystemExit(f"sampler: no netlists in {folder / 'netlists'}")
    own = [name for name in names if not name.startswith("sky130_fd_sc_")]
    extracted = sorted(name.removesuffix(".spice") for name in own if not name.endswith(".schematic.spice"))
    drawn = sorted(name.removesuffix(".schematic.spice") for name in own if name.endswith(".schematic.spice"))
    if not extracted:
        return "every cell from its schematic"
    return f"{', '.join(extracted)} extracted, {', '.join(drawn) or 'no other cell'} from schematics"


def record(target, command, folder):
    """Both ranges' figures in one CSV, headed by the command, corner, netlists and commit of the run."""
    folder = Path(folder)
    rows = [json.loads(path.read_text()) for path in sorted(folder.glob("spec/sampler/*/sampler.json"))]
    if sorted(row["range"] for row in rows) != ["hi", "lo"]:
        raise SystemExit(f"sampler: expected one run of each range, found {[row['range'] for row in rows]}")
    corners = {row["corner"] for row in rows}
    if len(corners) != 1:
        raise SystemExit(f"sampler: the runs come from corners {sorted(corners, key=str)}")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], capture_output=True, text=True,
                             check=True).stdout.strip()
    with open(target, "w", newline="") as stream:
        stream.write(f"# command: {command}\n# corner: {corners.pop()}\n# netlist: {netlists(folder)}\n")
        stream.write(f"# commit: {commit}{' with uncommitted changes' if changed else ''}\n")
        writer = csv.writer(stream)
        writer.writerow(["range", "tone_mhz", *FIGURES])
        for row in sorted(rows, key=lambda row: row["range"] != "lo"):
            writer.writerow([row["range"], row["tone_mhz"], row["edges"], *(f"{row[name]:.4g}" for name in FIGURES[1:])])
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["record"] and len(sys.argv) == 5:
        sys.exit(record(*sys.argv[2:]))
    if len(sys.argv) > 1:
        raise SystemExit("usage: sampler.py, as the deck's post step; or sampler.py record CSV COMMAND RUN_FOLDER")
    sys.exit(post())
