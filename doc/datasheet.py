#!/usr/bin/env python3
"""Datasheet tables and plots from a sign-off run of signoff/nepta.toml and the model records.

Usage: datasheet.py RUN_FOLDER GM_CELL_RUN_FOLDER LABEL
The tables go to doc/datasheet_tables.rst and the plots to doc/datasheet/.
"""

import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from statistics import mean, stdev

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nepta import raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
PLOTS = DOC / "datasheet"
# the specification's rows, then the project's own
LIMITS = (ROOT / "signoff" / "nepta.limits.toml", ROOT / "signoff" / "nepta.toml")
CORNER_COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}


class DatasheetError(Exception):
    pass


# characteristics: label, rows, condition, source
CHARACTERISTICS = [
    ("Cutoff error after trim, low range", ["cutoff_typ_lo", "cutoff_lo", "cutoff_lo_corners"],
     "against 5 MHz, 27 C, 1.62 to 1.98 V, every process corner and 10 mismatch samples", "extracted"),
    ("Cutoff error after trim, high range", ["cutoff_typ_hi", "cutoff_hi", "cutoff_hi_corners"],
     "against 20 MHz, same conditions", "extracted"),
    ("Cutoff error, code held, low range", ["cutoff_temp_lo"], "trimmed at 27 C, measured at -40 and 125 C",
     "extracted"),
    ("Cutoff error, code held, high range", ["cutoff_temp_hi"], "trimmed at 27 C, measured at -40 and 125 C",
     "extracted"),
    ("High-range cutoff at the top code", ["cutoff_top"], "code 15, tt", "extracted"),
    ("DC gain, low range", ["dc_gain_lo", "dc_gain_lo_corners"], "-40, 27 and 125 C, trimmed code", "extracted"),
    ("DC gain, high range", ["dc_gain_hi", "dc_gain_hi_corners"], "-40, 27 and 125 C, trimmed code", "extracted"),
    ("THD, 100 mVpp", ["thd", "thd_corners", "thd_ff_cold"], "1 MHz differential, low range, trimmed code",
     "extracted"),
    ("THD, 100 mVpp, over mismatch cold", ["thd_cold_samples"], "as above, 5 samples at ss and ff, -40 C",
     "extracted"),
    ("THD, 200 mVpp", ["thd_200"], "1 MHz differential, low range, trimmed code", "extracted"),
    ("Input-referred noise", ["noise"], "1 kHz to 20 MHz, high range, -40 to 125 C", "extracted"),
    ("Stopband rejection", ["function_tt", "function"], "passband tone over a tone at ten times the cutoff",
     "extracted"),
    ("Gain at the passband edge", ["function_passband"], "4.5 MHz (low range), 10 MHz (high range)", "extracted"),
    ("Power", ["power"], "high range, trimmed code, tt", "extracted"),
    ("Start-up", ["startup", "startup_slow_ramp", "startup_late_iref"],
     "1 us and 100 us supply ramps, iref 2 us late", "extracted"),
    ("CMFB phase margin", ["cmfb_pm", "cmfb_pm_rc_low"],
     "each integrator node, both ranges, codes 0 and 15, every corner", "extracted"),
    ("Saturation margin of the signal path", ["headroom"], "100 and 200 mVpp tones, codes 0 and 15", "extracted"),
    ("Mirror ratio, high over low range", ["mirror_ratio"], "one gm_cell at code 8", "extracted"),
    ("Bias DAC largest step", ["dac_step", "dac_step_samples"], "all 16 codes", "schematic"),
    ("Bias DAC ratio at code 0", ["dac_ratio_lo"], "ib over iref, 10 samples", "schematic"),
    ("Bias DAC ratio at code 15", ["dac_ratio_hi"], "ib over iref, 10 samples", "schematic"),
    ("Bias DAC output match", ["dac_match"], "ib1 to ib4 over the codes, 10 samples", "schematic"),
    ("Model cutoff against the transistors, low range", ["model_lo"], "codes 0, 8 and 15", "model, extracted"),
    ("Model cutoff against the transistors, high range", ["model_hi"], "codes 0, 8 and 15", "model, extracted"),
    ("Decoder routing and antenna violations", ["flow_violations"], "routed on sky130hd", "routed layout"),
    ("Decoder slack, slow corner", ["flow_slack_slow"], "5% derate", "routed layout"),
    ("Decoder slack, fast corner", ["flow_slack_fast"], "5% derate", "routed layout"),
]


def read_values(run):
    """Every figure of the run's rows, as {row: [(where, value, unit)]}."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run signoff run signoff/nepta.toml first")
    found = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if not record.get("value"):
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}: row {record['row']} has value {record['value']!r}") from None
            found.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return found


def typical_conditions(where):
    """(at tt, 27 C and 1.8 V, a sample number or None) for a values.csv 'where'."""
    words = where.split()
    found = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    sample = int(words[words.index("sample") + 1]) if "sample" in words else None
    nominal = (words[0] == "tt" and float(found.get("temp", 27)) == 27 and float(found.get("vdd", 1.8)) == 1.8)
    return nominal, sample


def typical(entries):
    """The typical figure: tt at 27 C and 1.8 V, else the mean of tt's samples there."""
    nominal = [value for where, value, _ in entries if typical_conditions(where) == (True, None)]
    if nominal:
        return nominal[0], ""
    samples = [value for where, value, _ in entries
               if typical_conditions(where)[0] and typical_conditions(where)[1] is not None]
    if samples:
        return mean(samples), " (mean of samples)"
    return None, ""


def limits_of(rows):
    found = [spec for path in LIMITS for spec in tomllib.loads(path.read_text()).get("spec", [])
             if spec["name"] in rows]
    low = [spec["min"] for spec in found if "min" in spec]
    high = [spec["max"] for spec in found if "max" in spec]
    return (max(low) if low else None), (min(high) if high else None)


def number(value):
    if value is None:
        return "-"
    return f"{value:.4g}"


def characteristics_table(values, label):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 26 30 8 8 8 10 8 12", "",
             "   * - parameter", "     - condition", "     - min", "     - typ", "     - max", "     - limit",
             "     - unit", "     - source"]
    for name, rows, condition, source in CHARACTERISTICS:
        entries = [entry for row in rows for entry in values.get(row, [])]
        low, high = limits_of(rows)
        limit = " to ".join(number(v) for v in (low, high) if v is not None)
        if low is not None and high is None:
            limit = f">= {number(low)}"
        if high is not None and low is None:
            limit = f"<= {number(high)}"
        if entries:
            figures = [value for _, value, _ in entries]
            typ, note = typical(entries)
            unit = entries[0][2]
            cells = [number(min(figures)), number(typ) + note, number(max(figures))]
        else:
            unit = ""
            cells = ["not measured", "-", "-"]
        lines += [f"   * - {name}", f"     - {condition}", *(f"     - {cell}" for cell in cells),
                  f"     - {limit}", f"     - {unit}", f"     - {source}"]
    return "\n".join(lines)


def untrimmed_spread(run):
    """Cutoff error at code 8 in each cutoff run at 27 C, as {band: (least, greatest)}."""
    spread = {}
    for log in sorted((Path(run) / "spec" / "cutoff").glob("*temp_27*/command.log")):
        text = log.read_text()
        for band in ("lo", "hi"):
            found = re.search(rf"(?m)^fc_{band}8_err_pct = (\S+)$", text)
            if not found:
                raise DatasheetError(f"{log}: no fc_{band}8_err_pct")
            spread.setdefault(band, []).append(float(found[1]))
    if not spread:
        raise DatasheetError(f"no cutoff runs at 27 C under {run}/spec/cutoff")
    return {band: (min(found), max(found)) for band, found in spread.items()}


def mismatch_table(run):
    """Worst THD and the offset's sigma over each set of the thd bench's mismatch samples."""
    corners = {entry["name"]: entry for path in LIMITS for entry in tomllib.loads(path.read_text()).get("corner", [])}
    groups = {}
    for log in sorted((Path(run) / "spec" / "thd").glob("*_sample_*/command.log")):
        text = log.read_text()
        thd = re.search(r"(?m)^thd_dbc = (\S+)$", text)
        offset = re.search(r"(?m)^offset_mv = (\S+)$", text)
        if not thd or not offset:
            raise DatasheetError(f"{log}: no thd_dbc or offset_mv")
        groups.setdefault(log.parent.name.rsplit("_sample_", 1)[0], []).append((float(thd[1]), float(offset[1])))
    if not groups:
        raise DatasheetError(f"no thd runs over mismatch samples under {run}/spec/thd")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - temperature (C)", "     - supply (V)",
             "     - samples", "     - worst THD (dBc)", "     - offset sigma (mV)", "     - largest offset (mV)"]
    for name, found in groups.items():
        conditions = dict(re.findall(r"_(temp|vdd)_([-0-9.]+)", name))
        corner = corners.get(name.split("_temp_")[0].split("_vdd_")[0])
        if corner is None:
            raise DatasheetError(f"thd run {name} is at no corner of the configuration")
        offsets = [offset for _, offset in found]
        cells = [corner["name"], f"{float(conditions.get('temp', corner['temp'])):g}",
                 f"{float(conditions.get('vdd', corner['vdd'])):g}", str(len(found)),
                 f"{max(thd for thd, _ in found):.2f}", f"{stdev(offsets):.1f}" if len(found) > 1 else "-",
                 f"{max(offsets, key=abs):+.1f}"]
        lines += [f"   * - {cells[0]}", *(f"     - {cell}" for cell in cells[1:])]
    return "\n".join(lines)


def output_offset(run):
    """(mean, sigma, count) of the thd bench's differential output offset over its tt samples, in mV."""
    found = []
    for log in sorted((Path(run) / "spec" / "thd").glob("tt_sample_*/command.log")):
        match = re.search(r"(?m)^offset_mv = (\S+)$", log.read_text())
        if not match:
            raise DatasheetError(f"{log}: no offset_mv")
        found.append(float(match[1]))
    if len(found) < 2:
        raise DatasheetError(f"{len(found)} thd samples with an offset under {run}/spec/thd")
    return mean(found), stdev(found), len(found)


# Footprint of one device, for the area estimate: the gate or body plus a contact row at each
# end and spacing on each side (um). The sum is scaled by the drawn gm_cell's own ratio of area to
# footprint, which takes in its wiring and guard rings.
def footprint(width, length):
    return (width + 1.0) * (length + 1.5)


def footprints(netlist):
    """Summed device footprint of a netlist, from each device's W and L."""
    total = 0.0
    count = 0
    for line in Path(netlist).read_text().splitlines():
        if not re.match(r"(?i)^x\S*\s.*sky130_fd_pr__(n|p)fet|^x\S*\s.*sky130_fd_pr__res", line):
            continue
        size = dict(re.findall(r"(?i)\b([wl])=([0-9.]+)\b", line))
        size = {key.lower(): float(value) for key, value in size.items()}
        if "w" not in size or "l" not in size:
            raise DatasheetError(f"{netlist}: no W or L in {line[:60]!r}")
        total += footprint(size["w"], size["l"])
        count += 1
    if not count:
        raise DatasheetError(f"{netlist}: no devices")
    return total


# MIM units as nepta_lpf places them: count and side (um), with 1.2 um around each for the bottom
# plate's enclosure and the spacing between units
MIM_UNITS = ((12, 25.22), (18, 24.9))
MIM_MARGIN = 1.2


def area_table(gm_area, flow_die):
    scale = gm_area / footprints(ROOT / "build" / "layout" / "gm_cell.schematic.spice")
    dac = scale * footprints(ROOT / "build" / "xschem" / "bias_dac.spice")
    mim = sum(count * (side + MIM_MARGIN) ** 2 for count, side in MIM_UNITS)
    rows = [("gm_cell, four times", 4 * gm_area, "drawn (signoff run signoff/gm_cell.toml)"),
            ("C1 and C2, 30 MIM units", mim, "estimate: units with 1.2 um around each"),
            ("bias_dac", dac, f"estimate: device footprints times gm_cell's drawn ratio ({scale:.2f})"),
            ("trim_dec", flow_die, "routed die of the decoder flow"),
            ]
    total = sum(area for _, area, _ in rows)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - part", "     - area (um2)", "     - source"]
    for name, area, source in rows:
        lines += [f"   * - {name}", f"     - {area:.0f}", f"     - {source}"]
    lines += ["   * - IP, parts only (estimate)", f"     - {total:.0f}",
              "     - sum of the above, without the wiring between the parts"]
    return "\n".join(lines)


# cutoff runs at 27 C and 1.8 V: the typical part, and the slow and fast corners
RESPONSE_RUNS = {"tt": ("tt", "tt_temp_27", "tt_temp_27.0", "tt_temp_27_vdd_1.8", "tt_temp_27.0_vdd_1.8"),
                 "ss": ("ss_temp_27_vdd_1.8",),
                 "ff": ("ff_temp_27_vdd_1.8",)}


def trimmed_response(run, corner, band):
    """The cutoff bench's sweep at the trimmed code, as (frequency, gain in dB, code)."""
    for name in RESPONSE_RUNS[corner]:
        folder = Path(run) / "spec" / "cutoff" / name
        if (folder / "command.log").is_file():
            break
    else:
        raise DatasheetError(f"no cutoff run at {corner}, 27 C, 1.8 V under {run}/spec/cutoff")
    log = (folder / "command.log").read_text()
    sweep = re.search(rf"(?m)^trimmed response {band}: (\S+)$", log)
    code = re.search(rf"(?m)^code_{band} = (\d+)$", log)
    if not sweep or not code:
        raise DatasheetError(f"{folder}/command.log: no trimmed response or code for the {band} range")
    plot = raw.read_plot(folder / sweep[1])
    gain = np.abs(np.asarray(plot["h"]))
    return plot.scale.real, 20 * np.log10(gain), int(code[1])


def response_plot(run, label):
    figure, axes = plt.subplots(figsize=(6.4, 4))
    for band, style in (("lo", "-"), ("hi", "--")):
        for corner, colour in CORNER_COLOURS.items():
            freq, gain, code = trimmed_response(run, corner, band)
            axes.semilogx(freq, gain, style, color=colour, label=f"{band}, {corner}, code {code}")
    axes.axhline(-3, color="grey", linewidth=0.6)
    axes.set_ylim(-40, 3)
    finish(figure, axes, "response.png", "frequency (Hz)", "gain (dB)",
           "Trimmed response at 27 C, 1.8 V, trimmed there\n"
           f"extracted gm_cell, cutoff bench, {label}")


def finish(figure, axes, name, xlabel, ylabel, title, dpi=100):
    """Labels, grid, legend and title, then the PNG in doc/datasheet/."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / name, dpi=dpi)
    plt.close(figure)


def plain_log_axis(axis, ticks):
    """Log axis labelled with plain numbers at these ticks."""
    axis.set_major_formatter(ScalarFormatter())
    axis.set_minor_formatter(NullFormatter())
    axis.set_ticks(ticks)


def record(name):
    """A committed model record: its comment lines and its rows."""
    path = DOC / name
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: make model_records")
    lines = path.read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows:
        raise DatasheetError(f"{path} has no rows")
    return comments, rows


def record_source(comments):
    """The record's command and commit, for a plot's title."""
    commit = next((line for line in comments if line.startswith("commit:")), None)
    if commit is None:
        raise DatasheetError("a model record has no commit line")
    return f"make model_records, {commit}"


def transistor_cutoffs(run):
    """The transistor biquad's cutoff at the model bench's codes, as {(corner, band, code): MHz}."""
    found = {}
    for log in sorted((Path(run) / "spec" / "model").glob("*/command.log")):
        corner = log.parent.name.split("_temp_")[0]
        for band, code, value in re.findall(r"(?m)^fc_(lo|hi)(\d+)_transistors_mhz = (\S+)$", log.read_text()):
            found[corner, band, int(code)] = float(value)
    if not found:
        raise DatasheetError(f"no model bench runs with transistor cutoffs under {run}/spec/model")
    return found


def cutoff_code_plot(run, label):
    comments, rows = record("model_calibration.csv")
    points = transistor_cutoffs(run)
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for corner, colour in CORNER_COLOURS.items():
        for band, style in (("lo", "-"), ("hi", "--")):
            chosen = sorted((int(row["code"]), float(row["fc_mhz"]), row["picked"] == "1") for row in rows
                            if row["corner"] == corner and row["range"] == band)
            if not chosen:
                continue
            axes.semilogy([c for c, _, _ in chosen], [f for _, f, _ in chosen], style, color=colour,
                          label=f"{corner}, {band}, model")
            picked = [(c, f) for c, f, mark in chosen if mark]
            if picked:
                axes.plot(*zip(*picked), "o", color=colour, fillstyle="none")
            measured = sorted((code, value) for (where, kind, code), value in points.items()
                              if where == corner and kind == band)
            if measured:
                axes.plot(*zip(*measured), "x", color=colour)
    for target in (5, 20):
        axes.axhline(target, color="grey", linewidth=0.6)
    plain_log_axis(axes.yaxis, [3, 4, 5, 6, 8, 10, 15, 20, 30, 40])
    finish(figure, axes, "cutoff_code.png", "trim code", "cutoff (MHz)",
           "Cutoff against code at tt 27 C 1.8 V, ss -40 C 1.62 V, ff 125 C 1.98 V\n"
           "lines: model, o: its trimmed code, " + record_source(comments) + "\n"
           f"x: transistors, extracted gm_cell, model bench, {label}")


def thd_plot():
    comments, rows = record("model_thd.csv")
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for corner, colour in CORNER_COLOURS.items():
        for band, style in (("lo", "-"), ("hi", "--")):
            for circuit, marker in (("model", ""), ("transistors", "x")):
                chosen = sorted((float(row["swing_mvpp"]), float(row["thd_dbc"])) for row in rows
                                if row["corner"] == corner and row["range"] == band and row["circuit"] == circuit
                                and row["thd_dbc"] and float(row["tone_mhz"]) == (1.0 if band == "lo" else 4.0))
                if chosen:
                    name = "extracted" if circuit == "transistors" else circuit
                    axes.plot(*zip(*chosen), (style if circuit == "model" else "") + marker, color=colour,
                              label=f"{corner}, {band}, {name}")
    axes.axhline(-40, color="grey", linewidth=0.6)
    finish(figure, axes, "thd_amplitude.png", "differential input (mVpp)", "THD (dBc)",
           "THD against amplitude, 1 MHz (low range), 4 MHz (high range), trimmed codes,\n"
           "tt 27 C 1.8 V, ss -40 C 1.62 V, ff 125 C 1.98 V; x: extracted gm_cell\n"
           f"{record_source(comments)}")


def stopband_plot():
    comments, rows = record("model_response.csv")
    figure, axes = plt.subplots(figsize=(6.4, 4))
    for band, colour in (("lo", "tab:blue"), ("hi", "tab:red")):
        for circuit, style in (("model", "--"), ("transistors", "-")):
            chosen = sorted((float(row["freq_mhz"]), float(row["gain_db"])) for row in rows
                            if row["corner"] == "tt" and row["range"] == band and row["circuit"] == circuit)
            if chosen:
                axes.semilogx([1e6 * f for f, _ in chosen], [g for _, g in chosen], style, color=colour,
                              label=f"{band}, {'extracted gm_cell' if circuit == 'transistors' else 'model'}")
    finish(figure, axes, "response_1ghz.png", "frequency (Hz)", "gain (dB)",
           f"Response to 1 GHz at tt, trimmed codes\n{record_source(comments)}")


def noise_plot(run, label):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    shown = 0
    for corner, temp in (("tt", 27), ("ss", 27), ("ff", 27), ("ff", 125)):
        folder = Path(run) / "spec" / "noise" / f"{corner}_temp_{temp}"
        log = folder / "command.log"
        if not log.is_file():
            raise DatasheetError(f"{log} is missing")
        found = re.search(r"(?m)^noise density: (\S+)$", log.read_text())
        if not found:
            raise DatasheetError(f"{log}: the noise bench wrote no density")
        plot = raw.read_plot(folder / Path(found[1]).name, "Noise Spectral")
        style = "--" if temp == 125 else "-"
        axes.loglog(plot.scale.real, 1e9 * plot["inoise_spectrum"].real, style, color=CORNER_COLOURS[corner],
                    label=f"{corner}, {temp} C")
        shown += 1
    plain_log_axis(axes.yaxis, [30, 40, 60, 100, 200, 300, 600])
    finish(figure, axes, "noise_density.png", "frequency (Hz)", "input noise (nV/rtHz)",
           f"Input-referred noise, high range, trimmed code\nextracted gm_cell, noise bench, {label}")
    return shown


def layout_plot(label):
    picture = DOC / "gm_cell_layout.png"
    if not picture.is_file():
        raise DatasheetError(f"{picture} is missing: make layout_png")
    image = plt.imread(picture)
    height, width = image.shape[:2]
    figure, axes = plt.subplots(figsize=(8, 8 * height / width + 0.6))
    axes.imshow(image)
    axes.set_axis_off()
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(picture)], capture_output=True, text=True,
                            cwd=ROOT).stdout.strip()
    if not commit:
        raise DatasheetError(f"{picture} is not committed")
    axes.set_title("gm_cell layout, drawn by layout/gm_cell.tcl with the kit's generators,\n"
                   f"rendered by make layout_png at commit {commit}", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "gm_cell_layout.png", dpi=60)
    plt.close(figure)


def model_parameters(run):
    """Every fitted parameter of the model at tt, from the model bench's log, with the law it enters."""
    names = re.findall(r"(?m)^\s*parameter real (\w+)", (ROOT / "model" / "gm_cell.va").read_text())
    log = Path(run) / "spec" / "model" / "tt" / "command.log"
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
    fitted = [(name, float(printed[name])) for name in names if name in printed]
    if not fitted:
        raise DatasheetError(f"{log}: the model bench printed no parameter")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - parameter", "     - value at tt"]
    for name, value in fitted:
        lines += [f"   * - {name}", f"     - {value:.4g}"]
    return "\n".join(lines)


def sampler_table():
    path = DOC / "sampler_run.csv"
    lines = path.read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows:
        raise DatasheetError(f"{path} has no rows")
    table = [".. list-table::", "   :header-rows: 1", "", "   * - range", "     - tone (MHz)",
             "     - kick at the return to track (mV)", "     - settled error at the end of track (%)",
             "     - gain (dB)"]
    for row in rows:
        table += [f"   * - {row['range']}", f"     - {row['tone_mhz']}", f"     - {row['kickback_mv']}",
                  f"     - {row['error_pct']}", f"     - {row['gain_db']}"]
    source = "; ".join(comments)
    return "\n".join(table) + f"\n\nSource: ``doc/sampler_run.csv`` ({source}), extracted gm_cell."


def stopband_table():
    comments, rows = record("model_response.csv")
    table = [".. list-table::", "   :header-rows: 1", "", "   * - range", "     - circuit",
             "     - highest gain from 250 to 500 MHz (dB)", "     - gain at 1 GHz (dB)"]
    for band in ("lo", "hi"):
        for circuit in ("transistors", "model"):
            chosen = [(float(row["freq_mhz"]), float(row["gain_db"])) for row in rows
                      if row["corner"] == "tt" and row["range"] == band and row["circuit"] == circuit]
            if not chosen:
                continue
            band_gain = max(g for f, g in chosen if 250 <= f <= 500)
            top = max(chosen)[1]
            name = "extracted gm_cell" if circuit == "transistors" else "model"
            table += [f"   * - {band}", f"     - {name}", f"     - {band_gain:.1f}", f"     - {top:.1f}"]
    return "\n".join(table) + f"\n\nSource: ``doc/model_response.csv`` ({record_source(comments)}), tt."


def section(name, text):
    return [f".. begin {name}", "", text, "", f".. end {name}", ""]


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    run, gm_run, label = Path(argv[1]), Path(argv[2]), argv[3]
    PLOTS.mkdir(exist_ok=True)
    values = read_values(run)
    report = json.loads((gm_run / "report.json").read_text())
    area = report["figures"].get("gm_cell.area_um2")
    if area is None:
        raise DatasheetError(f"{gm_run}/report.json has no gm_cell.area_um2")
    spread = untrimmed_spread(run)
    offset = output_offset(run)
    flow_report = ROOT / "build" / "flow" / "logs" / "sky130hd" / "trim_dec" / "base" / "6_report.json"
    if not flow_report.is_file():
        raise DatasheetError(f"{flow_report} is missing: make flow")
    flow_die = json.loads(flow_report.read_text()).get("finish__design__die__area")
    if flow_die is None:
        raise DatasheetError(f"{flow_report} has no die area")
    tables = [f".. Generated by doc/datasheet.py from {label}. Do not edit.", "",
              f".. |untrimmed_lo| replace:: {spread['lo'][0]:+.1f}% to {spread['lo'][1]:+.1f}%",
              f".. |untrimmed_hi| replace:: {spread['hi'][0]:+.1f}% to {spread['hi'][1]:+.1f}%",
              f".. |gm_cell_area| replace:: {area:.0f} um2", f".. |run| replace:: {label}",
              f".. |offset| replace:: mean {offset[0]:+.1f} mV, sigma {offset[1]:.1f} mV over {offset[2]} samples", "",
              *section("characteristics", characteristics_table(values, label)),
              *section("mismatch", mismatch_table(run)),
              *section("area", area_table(area, float(flow_die))),
              *section("model", model_parameters(run)),
              *section("sampler", sampler_table()),
              *section("stopband", stopband_table())]
    (DOC / "datasheet_tables.rst").write_text("\n".join(tables))
    response_plot(run, label)
    cutoff_code_plot(run, label)
    thd_plot()
    stopband_plot()
    noise_plot(run, label)
    layout_plot(label)
    print(f"datasheet: tables and plots from {run} ({label})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (DatasheetError, raw.RawFileError) as error:
        sys.exit(f"datasheet: {error}")
