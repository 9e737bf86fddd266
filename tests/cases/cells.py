"""A gm_cell characterisation made from known model parameters, as the fit should read it."""

import numpy as np

from nepta import model
from nepta.model import COMPRESSION_VOLTS, DETAIL_CODES, Characterisation, Detail

# Values near the extracted cell's at tt, but rounded, so that a recovered value is plainly this one
PARAMS = {
    "ib_ref": 10e-6, "vib_ref": 0.64, "vib_slope": 0.057,
    "gm_ref": 190e-6, "gm_slope": 0.53, "gm_bend": -0.065,
    "mirror_hi": 3.98, "sink_ratio": 2.0,
    "iq_ref": 40e-6, "iq_slope": 0.89, "iq_bend": -0.09,
    "gd_ref": 270e-6, "gd_slope": 0.62, "gd_bend": -0.03,
    "vsg_ref": 0.685, "vsg_slope": 0.19, "vsg_bend": 0.014,
    "gcm_ref": 80e-6, "gcm_slope": 0.65, "gcm_bend": 0.15,
    "gc_ref": 200e-6, "gc_slope": 0.48, "gc_bend": -0.12,
    "vc_ref": 0.76, "vc_slope": 0.11, "vc_bend": 0.007,
    "ilim_ref": 105e-6, "ilim_slope": 1.16, "ilim_bend": 0.02,
    "cin_ref": 240e-15, "cin_slope": 0.05, "cin_bend": -0.004,
    "tau_lo_ref": 0.7e-9, "tau_lo_slope": -0.42, "tau_lo_bend": 0.11,
    "go_lo_ref": 0.6e-6, "go_lo_slope": 1.34, "go_lo_bend": 0.91,
    "co_lo_ref": 167e-15, "co_lo_slope": 0.09, "co_lo_bend": 0.1,
    "cc_lo": 72e-15,
    "tau_hi_ref": 1.45e-9, "tau_hi_slope": -0.42, "tau_hi_bend": 0.04,
    "go_hi_ref": 2.4e-6, "go_hi_slope": 1.34, "go_hi_bend": 0.91,
    "co_hi_ref": 171e-15, "co_hi_slope": 0.16, "co_hi_bend": 0.16,
    "cc_hi": 263e-15,
}


def quantity(params, name, x):
    return model.law(params[f"{name}_ref"], params[f"{name}_slope"], params[f"{name}_bend"], x)


def characterisation(params=PARAMS, freq=None):
    """What the cell's benches would measure on a cell that follows the model exactly, with the
    DAC's currents at 0.5 x 4^(code/15) of ib_ref / 4^(8/15)."""
    reference = params["ib_ref"]
    currents = reference * 0.5 * 4 ** (np.arange(16) / 15) / (0.5 * 4 ** (8 / 15))
    x = np.log(currents / reference)
    pin_volts = params["vib_ref"] + params["vib_slope"] * x
    gm_lo = quantity(params, "gm", x)
    freq = np.geomspace(*model.SWEEP[:2], 41) if freq is None else freq
    omega = 2 * np.pi * freq

    details, compression = {}, {}
    for band in model.BANDS:
        mirror = params["mirror_hi"] if band == "hi" else 1
        for code in DETAIL_CODES:
            position = x[code]
            gm_eq = quantity(params, "gm", position)
            tau = quantity(params, f"tau_{band}", position)
            gm = -mirror * gm_eq / (1 + 1j * omega * tau / 2) ** 2
            values = {name: quantity(params, name, position) for name in ("vsg", "vc", "cin", "gcm", "gc", "gd")}
            values["icmfb"] = quantity(params, "iq", position) / params["sink_ratio"]
            values["go"] = quantity(params, f"go_{band}", position)
            values["co"] = quantity(params, f"co_{band}", position)
            values["cc"] = params[f"cc_{band}"]
            values["sink"] = params["sink_ratio"] * mirror
            details[band, code] = Detail(currents[code], pin_volts[code], freq, gm, values)
            if band == "lo":
                limit = quantity(params, "ilim", position)
                compression[code] = -limit / 2 * np.tanh(2 * gm_eq * np.array(COMPRESSION_VOLTS) / limit)
    return Characterisation(currents, pin_volts, gm_lo, details, compression)
