#!/usr/bin/env python3
"""model bench: fit gm_cell's Verilog-A model at the run's corner, then the model biquad's cutoff against the transistors'."""

import sys

from nepta import measure, model
from nepta.bench import TARGETS, BenchError, Filter, Run
from nepta.measure import MeasureError
from nepta.ngspice import SimulationError
from nepta.raw import RawFileError

COMPARED_CODES = (0, 8, 15)


def cutoff(circuit, band, code):
    circuit.set(code_lo=code, code_hi=code, range_hi=int(band == "hi"))
    freq, response = circuit.response(TARGETS[band] / 100, TARGETS[band] * 3, 200, "dec")
    return measure.cutoff(freq, response)


def main():
    run = Run.from_environment()

    # fit on the transistor cell
    data = model.characterise(run.header, run.netlist, run.folder, run.vdd)
    params = model.fit(data)
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    code, error = model.gm_law_error(data, params)
    print(f"gm_law_err_pct = {error:.4f}")
    print(f"gm law's worst code: {code}")
    netlist = model.model_netlist(run.netlist, params, run.folder / "model_cells.spice")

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


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.FitError, BenchError, SimulationError, MeasureError, RawFileError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
