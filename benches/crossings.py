#!/usr/bin/env python3
"""Crossing sweep: the function and headroom benches at every process corner, temperature end and supply end."""

import argparse
import csv
import itertools
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "nepta.toml"
LIMITS = ROOT / "signoff" / "nepta.limits.toml"
BENCHES = ("function", "headroom")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 125)
SUPPLIES = (1.62, 1.98)
COLUMNS = ("process", "temp", "vdd", "row", "value", "unit", "status", "note")


def configuration(folder):
    """A configuration that includes the project's and adds the processes that its corners lack.

    The added corners take the typical resistors and capacitors; temperature and supply come from
    each run's --at.
    """
    present = {corner["process"] for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    lines = [f'include = "{CONFIG.relative_to(ROOT)}"']
    for process in PROCESSES:
        if process not in present:
            lines += ["", "[[corner]]", f'name = "{process}"', f'process = "{process}"', "vdd = 1.8", "temp = 27"]
    path = folder / "crossings.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def corner_names():
    names = {corner["process"]: corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    return {process: names.get(process, process) for process in PROCESSES}


def table(path):
    """Rows of signoff's spec/table.md as dicts keyed by its header."""
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no table")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    header = cells[0]
    return [dict(zip(header, row)) for row in cells[2:]]


def worst_device(out):
    found = []
    for log in sorted(out.glob("spec/headroom/*/post.log")):
        match = re.search(r"^worst device: (.+)$", log.read_text(errors="replace"), re.MULTILINE)
        if match:
            found.append(match[1])
    return "; ".join(found)


def crossing(config, process, temp, vdd, out, cores):
    """Run both benches at one crossing and return its CSV rows, failures included."""
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *BENCHES, "--corner", corner_names()[process],
               "--at", f"temp={temp}", "--at", f"vdd={vdd}", "-j", str(cores), "--out", str(out.relative_to(ROOT))]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    where = dict(process=process, temp=temp, vdd=vdd)
    summary = out / "spec" / "table.md"
    if not summary.exists():
        reason = (done.stderr or done.stdout).strip().splitlines()
        return [dict(where, row="-", value="", unit="", status="not run", note=reason[-1] if reason else f"exit {done.returncode}")]
    notes = {"headroom": worst_device(out)}
    return [dict(where, row=entry["Row"], value=entry["Worst"], unit=entry["Unit"], status=entry["Status"],
                 note=notes.get(entry["Row"], "")) for entry in table(summary)]


def parse_crossings(texts):
    """process:temp:vdd triples, or the whole sweep when none is given."""
    if not texts:
        return list(itertools.product(PROCESSES, TEMPS, SUPPLIES))
    chosen = []
    for text in texts:
        parts = text.split(":")
        if len(parts) != 3 or parts[0] not in PROCESSES:
            raise SystemExit(f"crossings: '{text}' is not PROCESS:TEMP:VDD with PROCESS one of {', '.join(PROCESSES)}")
        chosen.append((parts[0], float(parts[1]), float(parts[2])))
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("--csv", default="doc/crossings.csv")
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("crossings", nargs="*", help="PROCESS:TEMP:VDD, default every crossing")
    args = parser.parse_args(argv)

    folder = ROOT / args.folder
    folder.mkdir(parents=True, exist_ok=True)
    config = configuration(folder)
    chosen = parse_crossings(args.crossings)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    rows = []
    for process, temp, vdd in chosen:
        out = folder / f"{process}_{temp:g}_{vdd:g}"
        rows += crossing(config, process, temp, vdd, out, args.cores)

    path = ROOT / args.csv
    with open(path, "w", newline="") as stream:
        stream.write(f"# command: make crossings ({' '.join(['benches/crossings.py', *(argv or sys.argv[1:])])})\n")
        stream.write(f"# commit: {commit or 'unknown'}\n")
        stream.write("# schematic, function and headroom benches; values are each row's worst at the crossing\n")
        writer = csv.DictWriter(stream, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    failed = [row for row in rows if not row["status"].startswith("met")]
    print(f"crossings: {len(chosen)} crossings, {len(rows)} rows, {len(failed)} not met; written to {args.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
