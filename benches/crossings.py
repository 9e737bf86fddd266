#!/usr/bin/env python3
"""Crossings outside CI: benches at process, temperature, supply and passive ends beyond the sign-off corners."""

import argparse
import csv
import io
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/nepta.toml")
LIMITS = Path("signoff/nepta.limits.toml")

# the sweep: function and headroom at every process corner, temperature end and supply end
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 125)
SUPPLIES = (1.62, 1.98)
SWEEP_BENCHES = ("function", "headroom")

# each block's shortest bench at the crossings that the specification's ranges allow
BLOCK_BENCHES = ("gm_cell", "bias_dac", "headroom", "function", "cmfb", "cutoff")
BLOCK_CROSSINGS = (("ss", -40, 1.62), ("ff", 125, 1.62), ("ss_rc_low", 27, 1.8), ("ff_rc_high", 27, 1.8))

# one bench at a crossing where it missed a row
SINGLE_CASES = (("ss_rc_low", -40, 1.62, "cmfb"),)

# the thd row's mismatch samples where no row runs them: cold, typical and fast
SAMPLED_BENCH = "thd"
SAMPLES = 5
SAMPLED_CROSSINGS = (("tt", -40, 1.62), ("tt", -40, 1.98), ("ff", -40, 1.62))

# Corners that the sign-off lacks. sf and fs take the typical resistors and capacitors, and the two
# passive crossings put the transistors against the opposite resistor and capacitor corner.
ADDED_CORNERS = {
    "sf": {"process": "sf"},
    "fs": {"process": "fs"},
    "ss_rc_low": {"process": "ss", "res": "low", "cap": "low"},
    "ff_rc_high": {"process": "ff", "res": "high", "cap": "high"},
}

# longest first, so that the last runs are short ones
COST_ORDER = ("thd", "function", "bias_dac", "cmfb", "cutoff", "headroom", "gm_cell")

ROW_LINE = re.compile(r"^row (?P<name>\S+), (?P<status>[^:]+): (?P<rest>.*)$")
JUDGED = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^()]*?))? \((?P<limit>[^)]*)\) at (?P<where>.+)$")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+|nan|inf)")
EXTRACTED_LINE = "* gm_cell, extracted by Magic"
# printed figures without a row that the documents' table shows
TABLE_EXTRAS = ("cm_offset_lo_mv", "cm_offset_hi_mv", "cm_offset_mv")
COLUMNS = ("process", "passives", "temp", "vdd", "bench", "row", "figure", "value", "unit", "limit", "status", "note",
           "command")


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    corner: str
    temp: float
    vdd: float
    bench: str
    samples: int = 0

    @property
    def folder(self):
        name = f"{self.bench}_samples" if self.samples else self.bench
        return Path("build/crossings") / f"{self.corner}_{self.temp:g}_{self.vdd:g}" / name

    @property
    def label(self):
        return f"{self.bench}, {self.samples} samples" if self.samples else self.bench


def configured(table):
    """{name: entry} of one list of tables ("corner", "spec") in the locked limits and the configuration."""
    found = {}
    for path in (ROOT / LIMITS, ROOT / CONFIG):
        for entry in tomllib.loads(path.read_text()).get(table, []):
            found[entry["name"]] = entry
    return found


def project_corners():
    """{name: corner} of the locked limits and of the project's configuration."""
    return configured("corner")


def corners():
    """{name: corner} of the sign-off's corners and the added ones."""
    found = project_corners()
    for name, keys in ADDED_CORNERS.items():
        if name in found:
            if any(found[name].get(key, "typical") != value for key, value in keys.items()):
                raise CrossingError(f"the project already has a corner {name}, unlike the crossings' own")
            continue
        found[name] = {"name": name, **keys}
    return found


def sweep_corner(process):
    """The corner that the sweep runs a process at: the sign-off's own where it has one."""
    signed = {entry["process"]: entry["name"] for entry in tomllib.loads((ROOT / LIMITS).read_text())["corner"]}
    return signed.get(process, process)


def all_cases():
    cases = [Case(sweep_corner(process), temp, vdd, bench)
             for process in PROCESSES for temp in TEMPS for vdd in SUPPLIES for bench in SWEEP_BENCHES]
    for corner, temp, vdd in BLOCK_CROSSINGS:
        cases += [Case(corner, temp, vdd, bench) for bench in BLOCK_BENCHES if Case(corner, temp, vdd, bench) not in cases]
    cases += [Case(*case) for case in SINGLE_CASES if Case(*case) not in cases]
    cases += [Case(corner, temp, vdd, SAMPLED_BENCH, SAMPLES) for corner, temp, vdd in SAMPLED_CROSSINGS]
    return cases


def chosen_cases(texts, benches=()):
    """The cases of the CORNER:TEMP:VDD crossings named, or every case, for these benches or all."""
    cases = [case for case in all_cases() if not benches or case.bench in benches]
    if not cases:
        raise CrossingError(f"no case runs {', '.join(benches)}")
    if not texts:
        return cases
    chosen = []
    for text in texts:
        parts = text.split(":")
        try:
            corner, temp, vdd = parts[0], float(parts[1]), float(parts[2])
        except (IndexError, ValueError):
            raise CrossingError(f"'{text}' is not CORNER:TEMP:VDD") from None
        found = [case for case in cases if (case.corner, case.temp, case.vdd) == (corner, temp, vdd)]
        if len(parts) != 3 or not found:
            raise CrossingError(f"'{text}' is no crossing of the sweep")
        chosen += [case for case in found if case not in chosen]
    return chosen


def configuration(folder):
    """A configuration that includes the project's and adds the corners that it lacks."""
    lines = [f'include = "{CONFIG}"']
    own = project_corners()
    for name, keys in ADDED_CORNERS.items():
        if name in own:
            continue
        lines += ["", "[[corner]]", f'name = "{name}"'] + [f'{key} = "{value}"' for key, value in keys.items()]
        lines += ["vdd = 1.8", "temp = 27"]
    path = folder / "crossings.toml"
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["signoff", "validate", str(path.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError(f"signoff refuses {path}: {(done.stdout + done.stderr).strip()}")
    return path


def command(config, case, jobs=1):
    return ["signoff", "sim", str(config.relative_to(ROOT)), case.bench, "--corner", case.corner,
            "--at", f"temp={case.temp:g}", "--at", f"vdd={case.vdd:g}", "--samples", str(case.samples), "-j", str(jobs),
            "--out", str(case.folder)]


def spec_rows():
    """{row name: row} of the configuration, limits included."""
    return configured("spec")


def outside(row, case):
    """Why a row's own temperature or supply list leaves this case out, or None."""
    conditions = row.get("at", {})
    for key, value, unit in (("temp", case.temp, "C"), ("vdd", case.vdd, "V")):
        allowed = conditions.get(key)
        if allowed is None:
            continue
        allowed = allowed if isinstance(allowed, list) else [allowed]
        if not any(abs(float(level) - value) < 1e-9 for level in allowed):
            return f"the row is defined at {', '.join(f'{level:g}' for level in allowed)} {unit}"
    return None


def parse_output(text, bench):
    """The rows that signoff judged and the figures that the bench printed, from signoff sim's output."""
    rows, figures = [], {}
    for line in text.splitlines():
        # a summary over mismatch samples prints ranges, which its rows judge
        if line.startswith(f"{bench} ") and not line.split(":", 1)[0].endswith(" mismatch"):
            figures.update((name, float(value)) for name, value in FIGURE.findall(line.split(":", 1)[-1]))
        match = ROW_LINE.match(line)
        if not match:
            continue
        status, rest = match["status"], match["rest"]
        if status.startswith(("met", "missed")):
            judged = JUDGED.match(rest.split(";")[0])
            if not judged:
                raise CrossingError(f"unparsed row line: {line}")
            rows.append(dict(row=match["name"], value=judged["value"], unit=judged["unit"] or "",
                             limit=judged["limit"], status=status.split()[0], note=""))
        else:
            rows.append(dict(row=match["name"], value="", unit="", limit="", status=status, note=rest))
    return rows, figures


def notes(folder):
    """The lines of a run's bench logs that name its worst case."""
    found = []
    for log in sorted(folder.glob("spec/*/*/*.log")):
        if log.name in ("command.log", "post.log"):
            found += re.findall(r"^((?:worst|startup not measured) .+)$", log.read_text(errors="replace"), re.MULTILINE)
    return "; ".join(found)


def extracted(folder):
    """Whether every simulation of the run had gm_cell as extracted."""
    netlists = list(folder.glob("spec/*/*/cells.spice"))
    return bool(netlists) and all(EXTRACTED_LINE in path.read_text().splitlines()[:3] for path in netlists)


def run_case(config, case, corner):
    line = command(config, case)
    folder = ROOT / case.folder
    started = time.monotonic()
    done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    output = done.stdout + done.stderr
    (folder / "sim.log").write_text(output)
    minutes = (time.monotonic() - started) / 60
    passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap") if key in corner) or "typical"
    where = dict(process=corner["process"], passives=passives, temp=f"{case.temp:g}", vdd=f"{case.vdd:g}",
                 bench=case.label, command=" ".join(line))
    print(f"{case.folder}: exit {done.returncode}, {minutes:.1f} min", flush=True)
    try:
        return [dict(where, **row) for row in case_rows(case, done, folder)]
    except (CrossingError, KeyError, ValueError, OSError) as error:
        return [dict(where, row="-", figure="", value="", unit="", limit="", status="error",
                     note=f"{type(error).__name__}: {error}")]


def judge_again(case, corner):
    """The CSV rows of a case from its earlier run's saved output, with today's row definitions."""
    folder = ROOT / case.folder
    log = folder / "sim.log"
    if not log.is_file():
        raise CrossingError(f"{log} is missing: run the case first")
    passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap") if key in corner) or "typical"
    where = dict(process=corner["process"], passives=passives, temp=f"{case.temp:g}", vdd=f"{case.vdd:g}",
                 bench=case.label, command=" ".join(command(folder.parent.parent / "crossings.toml", case)))
    done = subprocess.CompletedProcess([], 0, stdout=log.read_text(), stderr="")
    return [dict(where, **row) for row in case_rows(case, done, folder)]


def case_rows(case, done, folder):
    """The CSV rows of one finished signoff sim run, without the case's own columns."""
    rows, figures = parse_output(done.stdout, case.bench)
    if not rows:
        said = [line for line in (done.stdout + done.stderr).strip().splitlines() if not line.startswith("Not a sign-off")]
        raise CrossingError(said[-1] if said else f"signoff exited with {done.returncode} and judged no row")
    if not extracted(folder):
        raise CrossingError("gm_cell was not simulated as extracted")

    definitions = spec_rows()
    found = []
    for row in rows:
        definition = definitions[row["row"]]
        row = dict(row, figure=definition["figure"].split(".", 1)[1])
        reason = outside(definition, case)
        if reason:
            row = dict(row, status="not applicable", note=f"{reason}; signoff: {row['status']}")
        found.append(row)
    # the bench's other figures, among them those whose rows run over mismatch samples only, which
    # --samples 0 leaves out
    judged = {row["figure"] for row in found}
    sampled = {row["figure"].split(".", 1)[1]: name for name, row in definitions.items()
               if row["figure"].startswith(f"{case.bench}.") and "samples" in row}
    for figure, value in figures.items():
        if figure not in judged:
            note = f"row {sampled[figure]} runs over mismatch samples" if figure in sampled else "no row"
            found.append(dict(row="-", figure=figure, value=f"{value:g}", unit="", limit="", status="printed", note=note))
    worst = notes(folder)
    if worst:
        found = [dict(row, note="; ".join(filter(None, [row["note"], worst]))) for row in found]
    return found


def case_summary(rows):
    """(figures, status) of one case's rows for the documents' table."""
    counted = [row for row in rows if row["status"] not in ("not applicable", "printed")]
    extra = [row for row in rows if row["status"] == "printed" and row["figure"] in TABLE_EXTRAS]
    # function_tt and function judge one figure, which is shown once
    shown = {}
    for row in counted + extra:
        if row["value"]:
            shown.setdefault(row["figure"], f"{row['figure']} {float(row['value']):.4g} {row['unit']}".rstrip())
    failed = [f"{row['row']} {row['status']}" for row in counted if row["status"] != "met"]
    return ", ".join(shown.values()), "; ".join(failed) or "met"


def rst_table(rows):
    """One line a case: process, temperature, supply, bench, figures, status, command."""
    cases = {}
    for row in rows:
        cases.setdefault(tuple(row[key] for key in ("process", "passives", "temp", "vdd", "bench", "command")), []).append(row)
    lines = [".. csv-table::", "   :header: process, temperature, supply, bench, figures, status, command",
             "   :widths: 10, 6, 6, 8, 30, 14, 26", ""]
    for (process, passives, temp, vdd, bench, line), found in cases.items():
        figures, status = case_summary(found)
        process = process if passives == "typical" else f"{process} ({passives})"
        text = io.StringIO()
        csv.writer(text, lineterminator="").writerow([process, f"{temp} C", f"{vdd} V", bench, figures or "-", status,
                                                      f"``{line}``"])
        lines.append(f"   {text.getvalue()}")
    return "\n".join(lines) + "\n"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                             text=True).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    return f"{head or 'unknown'}" + (f" with local changes in {', '.join(changed)}" if changed else "")


def write_csv(path, rows, argv, judged_again=False):
    with open(path, "w", newline="") as stream:
        under_make = "make crossings, which runs " if os.environ.get("MAKELEVEL") else ""
        stream.write(f"# command: {under_make}{' '.join(['benches/crossings.py', *argv])}\n")
        stream.write(f"# commit: {commit()}\n")
        if judged_again:
            stream.write("# the simulations are those of the previous run in build/crossings, judged again with this "
                         "commit's rows\n")
        stream.write("# gm_cell as extracted by Magic in every bench, bias_dac and trim_dec from their schematics; "
                     "each row's worst over its run, as signoff sim printed it\n")
        writer = csv.DictWriter(stream, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("--csv", default="doc/crossings.csv")
    parser.add_argument("--jobs", type=int, default=3, help="signoff sim runs at a time, each one ngspice")
    parser.add_argument("--rst", default="build/crossings/crossings.rst")
    parser.add_argument("--bench", action="append", default=[], help="only this bench, default all")
    parser.add_argument("--table", metavar="CSV", help="only write the table of an earlier run's CSV to --rst")
    parser.add_argument("--judge-again", action="store_true",
                        help="judge the earlier runs in build/crossings again with today's rows, without simulating")
    parser.add_argument("crossings", nargs="*", help="CORNER:TEMP:VDD, default every crossing")
    args = parser.parse_args(argv)

    if args.table:
        with open(ROOT / args.table, newline="") as stream:
            rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
        (ROOT / args.rst).write_text(rst_table(rows))
        return 0

    try:
        cases = chosen_cases(args.crossings, args.bench)
        folder = ROOT / "build" / "crossings"
        folder.mkdir(parents=True, exist_ok=True)
        config = configuration(folder)
        known = corners()
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    if args.judge_again:
        try:
            rows = [row for case in cases for row in judge_again(case, known[case.corner])]
        except CrossingError as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 1
    else:
        order = sorted(cases, key=lambda case: COST_ORDER.index(case.bench))
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = dict(zip(order, pool.map(lambda case: run_case(config, case, known[case.corner]), order)))
        rows = [row for case in cases for row in results[case]]

    write_csv(ROOT / args.csv, rows, argv, judged_again=args.judge_again)
    (ROOT / args.rst).write_text(rst_table(rows))
    counted = [row for row in rows if row["status"] not in ("not applicable", "printed")]
    failed = [row for row in counted if row["status"] != "met"]
    print(f"crossings: {len(cases)} cases, {len(counted)} rows judged, {len(failed)} not met; "
          f"written to {args.csv} and {args.rst}")
    for row in failed:
        print(f"  {row['process']} ({row['passives']}), {row['temp']} C, {row['vdd']} V, {row['bench']}: "
              f"{row['row']} {row['status']} {row['value']} {row['unit']} {row['note']}".rstrip())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
