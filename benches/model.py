#!/usr/bin/env python3
"""model bench: gm_cell's Verilog-A model fitted at the run's corner and held against the transistors, and the records run on it."""

import csv
import json
import os
import subprocess
import sys
from pathlib import Path

from nepta import measure, model, raw, trim
from nepta.bench import TARGETS, BenchError, Filter, Run
from nepta.measure import MeasureError
from nepta.ngspice import SimulationError
from nepta.raw import RawFileError

COMPARED_CODES = (0, 8, 15)

# records, on the model at each corner
SWINGS_MVPP = (50, 100, 150, 200, 300, 400)
TONES = {"lo": 1e6, "hi": 4e6}
FREQUENCY_SWING_MVPP = 100
FREQUENCIES = {"lo": (0.5e6, 1e6, 1.5e6, 2e6, 3e6), "hi": (2e6, 4e6, 6e6, 8e6, 12e6)}
# Steps of a 250th of a period, as the thd bench takes at 1 MHz, and four periods after a first
PER_PERIOD = 250
PERIODS = 4
RESPONSE = (100e3, 1e9, 10)
# The transistors' THD beside the model's, at typical and fewer swings, since each costs a minute
TRANSISTOR_CORNER = "tt"
TRANSISTOR_SWINGS_MVPP = (100, 200, 400)
RECORD_FILE = "model_records.json"
# the sources that a record's commit must hold unchanged
SOURCES = ("model", "nepta", "benches/model.py", "benches/fixture.sp", "spice", "xschem", "layout", "mk/model.mk")


def fitted(run):
    """The model's parameters at the run's corner, printed, and the run's cells with the model as gm_cell."""
    data = model.characterise(run.header, run.netlist, run.folder, run.vdd)
    params = model.fit(data)
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    code, error = model.gm_law_error(data, params)
    print(f"gm_law_err_pct = {error:.4f}")
    print(f"gm law's worst code: {code}")
    return params, model.model_netlist(run.netlist, params, run.folder / "model_cells.spice")


def cutoff(circuit, band, code):
    circuit.set(code_lo=code, code_hi=code, range_hi=int(band == "hi"))
    freq, response = circuit.response(TARGETS[band] / 100, TARGETS[band] * 3, 200, "dec")
    return measure.cutoff(freq, response)


def main():
    run = Run.from_environment()
    _, netlist = fitted(run)

    # both biquads at the same codes
    found = {}
    for label, cells in (("transistors", run.netlist), ("model", netlist)):
        with Filter(run.header, cells, run.folder, label, run.vdd) as circuit:
            for band in TARGETS:
                for code in COMPARED_CODES:
                    found[label, band, code] = cutoff(circuit, band, code)

    for band in TARGETS:
        errors = {}
        for code in COMPARED_CODES:
            transistors, modelled = found["transistors", band, code], found["model", band, code]
            errors[code] = model.error_pct(modelled, transistors)
            print(f"fc_{band}{code}_transistors_mhz = {transistors / 1e6:.4f}")
            print(f"fc_{band}{code}_model_mhz = {modelled / 1e6:.4f}")
            print(f"fc_{band}{code}_err_pct = {errors[code]:.4f}")
        code, error = model.worst_error(errors)
        print(f"fc_{band}_err_pct = {error:.4f}")
        print(f"worst {band} code: {code}")
    return 0


# ---- records

def harmonic_distortion(circuit, band, code, tone, swing_mvpp):
    """THD in dBc of the differential output for a differential tone of swing_mvpp peak to peak."""
    circuit.set(code_lo=code, code_hi=code, range_hi=int(band == "hi"))
    # each side carries a quarter of the peak-to-peak differential swing
    amplitude = swing_mvpp / 1e3 / 4
    step = 1 / (PER_PERIOD * tone)
    path = circuit.raw()
    circuit.run(f"alter @vsp[sin] = [ 0 {amplitude} {tone} ]\nalter @vsn[sin] = [ 0 {-amplitude} {tone} ]\n"
                f"tran {step} {(PERIODS + 1) / tone} 0 {step}\nset filetype=ascii\nlet d = v(outp) - v(outn)\n"
                f"write {path.name} d")
    plot = raw.read_plot(path)
    return measure.thd(plot.scale.real, plot["d"].real, tone, periods=PERIODS)


def attempt(failures, case, action):
    """The action's result, or None with the case and its failure noted, so that one case cannot end the record."""
    try:
        return action()
    except (MeasureError, SimulationError, RawFileError, BenchError, trim.TrimError) as error:
        failures.append({**case, "failure": str(error).splitlines()[0][:300]})
        print(f"failed: {case}: {error}")
        return None


def calibration(circuit, failures):
    rows, codes = [], {}
    for band, target in TARGETS.items():
        for code in trim.CODES:
            found = attempt(failures, {"record": "calibration", "range": band, "code": code},
                            lambda: cutoff(circuit, band, code))
            if found is not None:
                rows.append({"range": band, "code": code, "fc_mhz": found / 1e6,
                             "error_pct": 100 * (found / target - 1), "picked": 0})
                print(f"fc_{band}{code}_mhz = {found / 1e6:.4f}")
        result = attempt(failures, {"record": "calibration", "range": band, "code": "trim"}, lambda: circuit.trim(band))
        if result is not None:
            codes[band] = result.code
            print(f"code_{band} = {result.code}")
            print(f"trimmed_{band}_err_pct = {result.error_pct:.4f}")
            for row in rows:
                if row["range"] == band and row["code"] == result.code:
                    row["picked"] = 1
    return rows, codes


def distortion(circuit, codes, failures, swings=SWINGS_MVPP, frequencies=FREQUENCIES, label="model"):
    rows = []
    cases = [(band, TONES[band], swing) for band in TARGETS for swing in swings]
    cases += [(band, tone, FREQUENCY_SWING_MVPP) for band in TARGETS for tone in frequencies.get(band, ())
              if tone != TONES[band] or FREQUENCY_SWING_MVPP not in swings]
    for band, tone, swing in cases:
        code = codes.get(band, 8)
        case = {"record": "thd", "circuit": label, "range": band, "code": code, "tone_mhz": tone / 1e6,
                "swing_mvpp": swing}
        found = attempt(failures, case, lambda: harmonic_distortion(circuit, band, code, tone, swing))
        if found is not None:
            rows.append({**case, "thd_dbc": found})
            print(f"thd_{label}_{band}_{tone / 1e6:g}mhz_{swing}mvpp_dbc = {found:.3f}")
    return rows


def response(circuit, codes, failures, label):
    rows = []
    for band in TARGETS:
        code = codes.get(band, 8)

        def sweep():
            circuit.set(code_lo=code, code_hi=code, range_hi=int(band == "hi"))
            return circuit.response(*RESPONSE[:2], RESPONSE[2], "dec")

        found = attempt(failures, {"record": "response", "circuit": label, "range": band, "code": code}, sweep)
        if found is not None:
            freq, gain = found
            rows += [{"circuit": label, "range": band, "code": code, "freq_mhz": point / 1e6, "gain_db": level}
                     for point, level in zip(freq, measure.magnitude_db(gain))]
    return rows


def source_commit():
    """The commit that a record runs on, and whether its sources differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], capture_output=True, text=True,
                             check=True).stdout.strip()
    return f"{commit}{' with uncommitted changes' if changed else ''}"


def records():
    """Calibration, THD and the response to 1 GHz on the model at the run's corner, into the run's folder."""
    run = Run.from_environment()
    commit = source_commit()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    params, netlist = fitted(run)
    failures = []
    with Filter(run.header, netlist, run.folder, "model", run.vdd) as circuit:
        rows, codes = calibration(circuit, failures)
        thd_rows = distortion(circuit, codes, failures)
        response_rows = response(circuit, codes, failures, "model")
    with Filter(run.header, run.netlist, run.folder, "transistors", run.vdd) as circuit:
        response_rows += response(circuit, codes, failures, "transistors")
        if corner == TRANSISTOR_CORNER:
            thd_rows += distortion(circuit, codes, failures, TRANSISTOR_SWINGS_MVPP, {}, "transistors")
    record = {"corner": corner, "commit": commit, "temp": run.temp, "vdd": run.vdd, "params": params, "codes": codes,
              "calibration": rows, "thd": thd_rows, "response": response_rows, "failures": failures}
    (run.folder / RECORD_FILE).write_text(json.dumps(record))
    print(f"failed_cases = {len(failures)}")
    return 0


def write_csv(path, header, columns, rows):
    with open(path, "w", newline="") as stream:
        stream.write(header)
        writer = csv.DictWriter(stream, fieldnames=columns, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.5g}" if isinstance(value, float) else value for key, value in row.items()})


def collect(folder, command, corners):
    """The three records from every corner's run, as doc/model_calibration.csv, doc/model_thd.csv and
    doc/model_response.csv. A corner whose run left no record is written as a failure."""
    folder = Path(folder)
    found = {}
    for path in sorted(folder.glob(f"spec/model_records/*/{RECORD_FILE}")):
        entry = json.loads(path.read_text())
        found[entry["corner"]] = entry
    corners = [name.strip() for name in corners.split(",")]
    commits = {}
    for corner in corners:
        if corner in found:
            commits.setdefault(found[corner]["commit"], []).append(corner)
    runs = ", ".join(f"{commit} ({', '.join(names)})" for commit, names in commits.items())
    lines = [f"# command: {command}", f"# commit: {runs or 'none, no corner left a record'}",
             "# netlist: gm_cell as the Verilog-A model (model/gm_cell.va) fitted at each corner on the extracted "
             "cell; bias_dac and trim_dec from schematics"]
    for corner in corners:
        entry = found.get(corner)
        if entry is None:
            lines.append(f"# {corner}: failed, the run left no record (see {folder / 'spec' / 'model_records'})")
        else:
            codes = " and ".join(f"{code} ({band})" for band, code in entry["codes"].items()) or "none"
            lines.append(f"# {corner}: {entry['temp']:g} C, {entry['vdd']:g} V, trimmed codes {codes}, "
                         f"{len(entry['failures'])} failed cases")
            lines += [f"# {corner} failed: {json.dumps(failure)}" for failure in entry["failures"]]
    header = "\n".join(lines) + "\n"

    def rows(kind):
        return [{"corner": corner, **row} for corner in corners if corner in found for row in found[corner][kind]]

    write_csv("doc/model_calibration.csv", header, ["corner", "range", "code", "fc_mhz", "error_pct", "picked"],
              rows("calibration"))
    write_csv("doc/model_thd.csv", header, ["corner", "circuit", "range", "code", "tone_mhz", "swing_mvpp", "thd_dbc"],
              rows("thd"))
    write_csv("doc/model_response.csv", header, ["corner", "circuit", "range", "code", "freq_mhz", "gain_db"],
              rows("response"))
    missing = [corner for corner in corners if corner not in found]
    return 1 if missing else 0


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["records"]:
            sys.exit(records())
        if sys.argv[1:2] == ["collect"] and len(sys.argv) == 5:
            sys.exit(collect(*sys.argv[2:]))
        if len(sys.argv) > 1:
            raise SystemExit("usage: model.py, as the sign-off bench; model.py records, at one corner; "
                             "or model.py collect RUN_FOLDER COMMAND CORNERS")
        sys.exit(main())
    except (model.FitError, BenchError, SimulationError, MeasureError, RawFileError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
