"""Saturation margins from ngspice's vds and vdsat vectors, and the check for a latched filter."""

import re

import numpy as np

from nepta import worst
from nepta.measure import MeasureError

# @m.<path>.m<model>[vds], as ngspice names a saved device parameter of a kit subcircuit. Its raw
# files write the name inside v( ).
PARAMETER = re.compile(r"^(?:v\()?@m\.(?P<device>.+)\.msky130_fd_pr__\w+\[(?P<name>vds|vdsat)\]\)?$")


def device_vectors(names):
    """{device path: {"vds": vector name, "vdsat": vector name}} of the saved device parameters."""
    found = {}
    for name in names:
        match = PARAMETER.match(name.lower())
        if match:
            pair = found.setdefault(match["device"], {})
            if match["name"] in pair:
                raise MeasureError(f"{match['device']} is saved twice, as {pair[match['name']]} and {name}")
            pair[match["name"]] = name
    incomplete = sorted(device for device, pair in found.items() if len(pair) != 2)
    if incomplete:
        raise MeasureError(f"vds or vdsat missing for {', '.join(incomplete)}")
    return found


def margins(plot, devices):
    """{device: least |vds| - |vdsat| over the run} for each of the devices, in volts."""
    available = device_vectors(plot.names)
    missing = [device for device in devices if device not in available]
    if missing:
        raise MeasureError(f"{len(missing)} devices not saved, first {missing[0]}")
    result = {}
    for device in devices:
        vds = np.asarray(plot[available[device]["vds"]].real, dtype=float)
        vdsat = np.asarray(plot[available[device]["vdsat"]].real, dtype=float)
        if vds.size == 0 or vds.shape != vdsat.shape:
            raise MeasureError(f"{device}: vds and vdsat hold {vds.size} and {vdsat.size} points")
        if not (np.all(np.isfinite(vds)) and np.all(np.isfinite(vdsat))):
            raise MeasureError(f"{device}: vds or vdsat holds NaN")
        # ngspice saves zeros for a device that the circuit does not hold
        if not (np.any(vds) or np.any(vdsat)):
            raise MeasureError(f"{device}: vds and vdsat are zero throughout, so the device is not in the circuit")
        result[device] = float(np.min(np.abs(vds) - np.abs(vdsat)))
    return result


def least(margins_by_device):
    """(device, margin) of the device with the least margin."""
    return worst.pick(margins_by_device)


def off_level(levels, target, band):
    """{node: level} of the nodes more than band from target. A missing or NaN level counts as off."""
    if not levels:
        raise MeasureError("no levels to check")
    return {node: level for node, level in levels.items()
            if level is None or not np.isfinite(level) or abs(level - target) > band}
