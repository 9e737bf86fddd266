#!/usr/bin/env python3
"""headroom bench: the least saturation margin of the four cells' conducting devices under a tone.

gm_cell is simulated as it is drawn and extracted, so its devices are found in the run's netlist
by their nets, not by schematic names. The range switches are judged by the function bench, and a
device that carries no current (a dummy, or a mirror unit switched off) has no margin to keep.
"""

import sys

import numpy as np

from nepta import headroom, raw, worst
from nepta.bench import Run, deck, pin_commands
from nepta.devices import transistors
from nepta.ngspice import run as ngspice_run

# (code, range, swing in mVpp), in the order that the deck runs them
CASES = [(code, band, swing) for code in (0, 15) for band in (0, 1) for swing in (100, 200)]
CELLS = ("xip.xg1", "xip.xg2", "xip.xg3", "xip.xg4")
SWITCH_GATES = {"rng", "rng_b"}
CONDUCTING_A = 0.2e-6
VCM, STATE_BAND = 0.9, 0.1
STATE_NODES = ("v(outp)", "v(outn)", "v(xip.xp)", "v(xip.xn)")
COMMON_NODES = {"x": ("v(xip.xp)", "v(xip.xn)"), "y": ("v(outp)", "v(outn)")}
LATCHED_MV = -1000

# The pins are set by altering their sources, since an alterparam and reset would reload the whole
# IP for each case. KLU factors its matrix faster, and noopiter skips the direct Newton step that
# fails on every operating point of the IP before gmin stepping finds it. No tolerance changes.
OPTIONS = ".option klu noopiter"

# 100 points a period find each device's least margin within 0.02 mV of 200 points (tt, code 15,
# high range, 200 mVpp), well inside ngspice's own accuracy on a drain voltage.
POINTS_PER_PERIOD = 100


def save_lines(devices):
    saved = [device.parameter(cell, name) for cell in CELLS for device in devices for name in ("vds", "vdsat", "id")]
    lines = [f"save {' '.join(saved[k:k + 24])}" for k in range(0, len(saved), 24)]
    return lines + [f"save {' '.join(STATE_NODES)}"]


def case_lines(vdd, code, band, swing):
    # The THD rows' swings: 1 MHz in the low range, 10 MHz (inside the passband at both codes)
    # in the high range. Each case starts from its own operating point.
    tone = 1e6 + 9e6 * band
    amplitude = swing / 4000
    step = 1 / (POINTS_PER_PERIOD * tone)
    return [*pin_commands(vdd, code, code, band).splitlines(),
            f"alter @vsp[sin] = [ 0 {amplitude} {tone} ]", f"alter @vsn[sin] = [ 0 {-amplitude} {tone} ]",
            f"tran {step} {0.5e-6 + 1 / tone} 0 {step}",
            f"write headroom_{code}_{band}_{swing}.raw", "destroy all"]


def conducting(plot, devices):
    """The device paths whose mean |id| over the run is above CONDUCTING_A."""
    found = []
    for cell in CELLS:
        for device in devices:
            current = np.asarray(plot[f"i({device.parameter(cell, 'id')})"].real, dtype=float)
            if current.size == 0 or not np.all(np.isfinite(current)):
                raise headroom.MeasureError(f"{cell}.{device.path}: no current saved")
            if np.mean(np.abs(current)) > CONDUCTING_A:
                found.append(f"{cell}.{device.path}")
    return found


def describe(path, devices):
    """A device path with its model and nets, since Magic numbers the devices of an extracted cell."""
    for cell in CELLS:
        for device in devices:
            if path == f"{cell}.{device.path}":
                return f"{path} ({device.model}, drain {device.drain}, gate {device.gate}, source {device.source})"
    return path


def main():
    run = Run.from_environment()
    devices = [device for device in transistors(run.netlist, "gm_cell") if device.gate not in SWITCH_GATES]
    lines = [OPTIONS, "vsp sp vref dc 0 sin(0 0 1meg)", "vsn sn vref dc 0 sin(0 0 1meg)", ".control", "set num_threads=1",
             *save_lines(devices)]
    for case in CASES:
        lines += case_lines(run.vdd, *case)
    ngspice_run(deck(run.header, run.netlist, lines + [".endc"], "nepta headroom"), run.folder, "headroom", timeout_s=1800)

    cases, common = {}, {}
    for code, band, swing in CASES:
        label = f"{swing} mVpp, code {code}, {('low', 'high')[band]} range"
        plot = raw.read_plot(run.folder / f"headroom_{code}_{band}_{swing}.raw")
        levels = {node: float(plot[node].real[0]) for node in STATE_NODES}

        # output common mode of X and Y at the operating point, every code and range
        for node, (plus, minus) in COMMON_NODES.items():
            offset = 1e3 * ((levels[plus] + levels[minus]) / 2 - VCM)
            common[f"{node} at {label}"] = abs(offset)
            if swing == CASES[0][2]:
                print(f"common mode of {node} at code {code}, {('low', 'high')[band]} range: {offset:+.2f} mV from vcm")
        off = headroom.off_level(levels, VCM, STATE_BAND)
        if off:
            print(f"{label}: latched operating point, {off}")
            cases[(label, "")] = LATCHED_MV
            continue
        judged = conducting(plot, devices)
        device, margin = headroom.least(headroom.margins(plot, judged))
        print(f"margin_{code}_{('lo', 'hi')[band]}_{swing}_mv = {1e3 * margin:.2f}")
        print(f"least margin at {label}: {device} of {len(judged)} conducting devices")
        cases[(label, device)] = 1e3 * margin

    where, value = worst.pick(common, lowest=False)
    print(f"cm_offset_mv = {value:.2f}")
    print(f"largest common-mode offset: {where}")

    (label, device), value = worst.pick(cases)
    print(f"sat_margin_mv = {value:.2f}")
    print(f"worst device: {describe(device, devices) if device else 'none, latched'} at {label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
